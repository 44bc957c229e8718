# KLayout batch script (run as: klayout -b -r no_kit_cell_kl.py -rd gds=.. -rd top=.. -rd kit=..)
# XOR of diff, poly, li1, met1 of `top` against every cell of the kit library
# whose width equals ours, with both aligned at the origin (lower-left of the
# cell boundary), in the 4 orientations (as is, mirrored in x, mirrored in y,
# rotated 180). Prints BZ_ lines parsed by busizer.signoff.no_kit_cell.
import klayout.db as db

LAYERS = [(65, 20), (66, 20), (67, 20), (68, 20)]          # diff poly li1 met1
BOUNDARY = [(81, 4), (235, 4), (236, 0)]                    # areaid.sc, prBoundary


def load(path):
    ly = db.Layout()
    ly.read(path)
    return ly


def boundary(ly, cell):
    for l, d in BOUNDARY:
        li = ly.find_layer(l, d)
        if li is not None:
            b = cell.bbox_per_layer(li)
            if not b.empty():
                return b
    b = db.Box()
    for l, d in LAYERS:
        li = ly.find_layer(l, d)
        if li is not None:
            b = b + cell.bbox_per_layer(li)
    return b


def regions(ly, cell):
    """Merged, origin-aligned regions per layer (database units of 1 nm)."""
    b = boundary(ly, cell)
    scale = ly.dbu / 0.001
    t = db.ICplxTrans(scale, 0, False, 0, 0) * db.ICplxTrans(db.Vector(-b.left, -b.bottom))
    out = []
    for l, d in LAYERS:
        li = ly.find_layer(l, d)
        r = db.Region() if li is None else db.Region(cell.begin_shapes_rec(li))
        out.append(r.transformed(t).merged())
    w = round(b.width() * scale)
    h = round(b.height() * scale)
    return out, w, h


def variants(regs, w, h):
    yield "r0", regs
    yield "mx", [r.transformed(db.Trans(db.Trans.M90, db.Vector(w, 0))) for r in regs]   # x -> w-x
    yield "my", [r.transformed(db.Trans(db.Trans.M0, db.Vector(0, h))) for r in regs]    # y -> h-y
    yield "r180", [r.transformed(db.Trans(db.Trans.R180, db.Vector(w, h))) for r in regs]


ours = load(gds)
c = ours.cell(top)
if c is None:
    print("BZ_ERROR\tno cell %s" % top)
else:
    regs, w, h = regions(ours, c)
    print("BZ_SIZE\t%d\t%d\t%s" % (w, h, "\t".join(str(r.area()) for r in regs)))
    if all(r.is_empty() for r in regs):
        print("BZ_ERROR\tcell %s has no diff/poly/li1/met1" % top)
    kit_ly = load(kit)
    compared = 0
    for kc in kit_ly.each_cell():
        kb = boundary(kit_ly, kc)
        if kb.empty() or round(kb.width() * kit_ly.dbu / 0.001) != w:
            continue
        kregs, kw, kh = regions(kit_ly, kc)
        compared += 1
        for name, vr in variants(regs, w, h):
            diffs = [(a ^ b).area() for a, b in zip(vr, kregs)]
            if sum(diffs) == 0:
                print("BZ_EQUAL\t%s\t%s" % (kc.name, name))
            elif all(dd == 0 for dd in diffs[:2]):
                # same devices (diff+poly) but different wiring: worth knowing
                print("BZ_SAME_FEOL\t%s\t%s" % (kc.name, name))
    print("BZ_COMPARED\t%d" % compared)
print("BZ_DONE")
