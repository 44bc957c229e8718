# KLayout batch script (klayout -b -r merge_gds.py -rd ...): DEF + cell GDS -> one GDS.
# -rd: tech (the platform .lyt), lefs (space separated), def_file, gds (cell GDS
# files, space separated), top, out. Prints BZ_MERGE lines for the driver.
# Same method as the flow's def2stream: read the DEF with the LEFs, empty
# every cell but the top and the generated vias, then read the real cells.
import pya

tech_t = pya.Technology()
tech_t.load(tech)
opt = tech_t.load_layout_options
cfg = opt.lefdef_config
cfg.lef_files = lefs.split()
cfg.read_lef_with_def = False
opt.lefdef_config = cfg

ly = pya.Layout()
ly.read(def_file, opt)
top_idx = ly.cell(top).cell_index()
for c in ly.each_cell():
    if c.cell_index() != top_idx and not c.name.startswith("VIA_"):
        c.clear()
for f in gds.split():
    ly.read(f)

# A DEF PIN port is metal (the router treats it so): KLayout writes it on the
# pin purpose only, so put the same shape on the drawing purpose too.
top_cell = ly.cell(top)
for metal in (67, 68, 69, 70, 71, 72):
    pin_l = ly.find_layer(metal, 16)
    if pin_l is None:
        continue
    draw_l = ly.layer(metal, 20)
    for sh in top_cell.shapes(pin_l).each():
        if sh.is_box() or sh.is_polygon() or sh.is_path():
            top_cell.shapes(draw_l).insert(sh)

out_ly = pya.Layout()
out_ly.dbu = ly.dbu
t = out_ly.create_cell(top)
t.copy_tree(ly.cell(top))
errors = 0
for c in out_ly.each_cell():
    if c.is_empty():
        print("BZ_MERGE empty_cell", c.name)
        errors += 1
    elif c.name != top and c.parent_cells() == 0:
        print("BZ_MERGE orphan_cell", c.name)
        errors += 1
out_ly.write(out)
print("BZ_MERGE errors", errors)
print("BZ_MERGE cells", out_ly.cells())
