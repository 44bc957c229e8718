"""Command line: ``busizer tree|cells|cdl ...``. Errors: one stderr line, exit 2."""
from __future__ import annotations

import argparse
import os
import sys
from pathlib import Path

from . import cdl, evaluate, names, pfal, slx, trees
from .algebra import H, L
from .cells import COMPLEMENTS, INTERFACE_SUMMARY, PFAL_CELLS, STATIC_CELLS, PfalCell
from .errors import BusizerError
from .interface_cells import INTERFACE_CELLS
from .expr import parse, truth_table

# Transistor counts the references give for the same functions. They are
# single-rail pass networks with variable sources and no latch, so they are
# a floor for the tree alone, not for a dual-rail PFAL gate.
REFERENCE_COUNTS = {
    "and2": "2 (Pedram-Wu Fig. 9b, single rail)",
    "or2": "2 (Pedram-Wu Fig. 9c, single rail)",
    "xor2": "2 (Pedram-Wu Fig. 9a, single rail)",
    "fa": "12 (Hu-Smith Fig. 5) / 14 (Pedram-Wu Fig. 10a), single rail",
}


def cmd_tree(args) -> int:
    f = parse(args.expr)
    names = f.variables()
    if not names:
        raise BusizerError(f"expression {args.expr!r} is constant: a tie cell gives it, not a tree")
    spec = PfalCell("expr", tuple(names), (("Y", args.expr),), "")
    gate = pfal.gates(spec)[0]
    circ = pfal.pfal_circuit_from(spec)
    print(f"function      : Y = {args.expr}")
    print(f"variable order: {', '.join(gate.order)}")
    print(f"switch level  : Y = {gate.slx}")
    print("tree (PC side -> rail side, gate):")
    for u, v, d in sorted(gate.tree.edges(data=True), key=lambda e: (e[0] != "PC", e[0], e[1], e[2]["gate"])):
        print(f"  {u:>4} -> {v:<4} {d['gate']}")
    ntree = gate.tree.number_of_edges()
    print(f"transistors   : {ntree} in the tree, {len(circ.devices)} with the PFAL latch; "
          f"depth {trees.tree_depth(gate.tree, ('Y', 'Y_N'))}")
    want = truth_table(f, names)
    rows = evaluate.truth_table(circ, names, ["Y"])
    bad = 0
    print(" ".join(names) + " | F | Y Y_N (hold) | Y Y_N (reset)")
    for vec, hold, reset in rows:
        bits = tuple(1 if v is H else 0 for v in vec)
        ok = hold["Y"] is (H if want[bits] else L) and hold["Y_N"] is (L if want[bits] else H) \
            and reset["Y"] is L and reset["Y_N"] is L
        bad += not ok
        print(" ".join(str(b) for b in bits) + f" | {want[bits]} | {hold['Y']} {hold['Y_N']}"
              f"          | {reset['Y']} {reset['Y_N']}" + ("" if ok else "   <-- MISMATCH"))
    print("checked: " + ("every vector matches" if not bad else f"{bad} vectors differ"))
    return 0 if not bad else 1


def cmd_cells(args) -> int:
    from .layout.cells import EXTRA_CELLS
    w = 24
    print(f"{'cell':<{w}} {'kind':<7} function")
    for c in PFAL_CELLS.values():
        fn = "; ".join(f"{y} = {e}" for y, e in c.outputs)
        drives = [d for d in EXTRA_CELLS if (names.pfal_base(d) or ("", 0))[0] == c.name]
        more = f"; also {', '.join(names.full(d) for d in drives)}" if drives else ""
        print(f"{names.full(names.pfal(c.name)):<{w}} {'pfal':<7} {fn}  ({c.summary}{more})")
    for alias, base in COMPLEMENTS.items():
        print(f"{names.full(names.pfal(alias)):<{w}} {'pfal':<7} {names.full(names.pfal(base))} with Y and Y_N "
              f"exchanged (no layout of its own; also {names.full(names.pfal(alias, 2))})")
    for name, fn in INTERFACE_SUMMARY.items():
        print(f"{names.full(name):<{w}} {'iface':<7} {fn}")
    for name, fn in STATIC_CELLS.items():
        print(f"{names.full(name):<{w}} {'static':<7} {fn}")
    return 0


def cmd_cdl(args) -> int:
    out = Path(args.out)
    print(f"{'cell':<8} {'function':<34} {'tree':>4} {'total':>5} {'depth':>5}  reference count")
    for name, spec in PFAL_CELLS.items():
        gs = pfal.gates(spec)
        c = pfal.pfal_circuit(name)
        fn = "; ".join(f"{y}={e}" for y, e in spec.outputs)
        ntree = sum(g.tree.number_of_edges() for g in gs)
        depth = max(trees.tree_depth(g.tree, (g.y, g.y + "_N")) for g in gs)
        print(f"{name:<8} {fn:<34} {ntree:>4} {len(c.devices):>5} {depth:>5}  {REFERENCE_COUNTS.get(name, '-')}")
    for name, make in INTERFACE_CELLS.items():
        c = make()
        print(f"{name:<8} {'(' + INTERFACE_SUMMARY[name].split(' (')[0] + ')':<34} {'-':>4} {len(c.devices):>5}")
    # every drawn cell, PFAL ones under their library names with their drive's sizing
    from .layout.cells import LAYOUT_CELLS, circuit
    every = [circuit(n) for n in LAYOUT_CELLS]
    for c in every:
        cdl.write_atomic(out / f"{c.name}.cdl", cdl.library([c], c.name))
    cdl.write_atomic(out / f"{names.LIBRARY}.cdl", cdl.library(every, "busizer: every drawn cell"))
    print(f"wrote {len(every)} subcircuits to {out} ({names.LIBRARY}.cdl and one file per cell)")
    return 0


def cmd_check(args) -> int:
    from . import harness, tools
    tools.require("magic", "netgen", "klayout", "ngspice")
    rows = harness.run(args.cells or None, jobs=args.jobs, array=not args.no_array)
    return 0 if all(r.passed for r in rows) else 1


def cmd_views(args) -> int:
    from . import tools
    from .charz.clock import CORNERS
    from .views import release
    tools.require("magic", "ngspice")
    bad = [k for k in args.corners if k not in CORNERS]
    if bad:
        raise BusizerError(f"unknown corner(s) {bad}: choose from {list(CORNERS)}")
    if args.check:
        release.check(Path("."), args.corners, jobs=args.jobs)
    elif args.render_only:
        release.render(Path(args.out), args.corners)
    else:
        release.build(Path(args.out), args.corners, jobs=args.jobs)
    return 0


def cmd_release(args) -> int:
    from importlib.metadata import version
    from .views import release
    release.release(Path("."), args.version or version("busizer"), tag=not args.no_tag)
    return 0


def cmd_size(args) -> int:
    from . import tools
    from .cells import PFAL_CELLS
    from .signoff.common import build_dir
    from .sizeloop import report, size_cells
    from .sizing import write_record
    tools.require("magic", "ngspice")
    cells = []
    from .sizing import DRIVES
    for c in args.cells or [names.pfal(n, k) for k in DRIVES for n in PFAL_CELLS]:
        bd = names.pfal_base(c) or names.pfal_base(names.pfal(c))
        if not bd or bd[0] not in PFAL_CELLS or bd[1] not in DRIVES:
            raise BusizerError(f"cannot size {c!r}: give PFAL cells such as pfal_xor2_1, pfal_xor2_2 or "
                               f"xor2 (functions: {', '.join(PFAL_CELLS)}; drives: "
                               f"{', '.join(map(str, DRIVES))})")
        cells.append(names.pfal(*bd))
    if args.max_points < 2:
        raise BusizerError("--max-points must be at least 2 (the start and one more point)")
    out = Path(args.out)
    work = build_dir() / "sizing"
    import time
    from .charz.bench import BUF_CELL
    t0 = time.monotonic()

    def record(rs):
        write_record({r["cell"]: (r["chosen"].sizing, f"busizer size: {len(r['points'])} points, "
                                  f"chosen {r['chosen'].key} over start {r['start'].key}")
                      for r in rs})

    # pfal_buf_1 is every bench's driver and load stage: with --write-record
    # it is sized first and recorded, and the other cells are sized among it
    phases = [[c for c in cells if c == BUF_CELL], [c for c in cells if c != BUF_CELL]] \
        if args.write_record else [cells]
    res = []
    for ph in (p for p in phases if p):
        rs = size_cells(ph, work, jobs=args.jobs, max_points=args.max_points,
                        constraints=not args.tt_only)
        if args.write_record:
            record(rs)
        res += rs
    wall = time.monotonic() - t0
    for r in res:
        report.write_csv(r, out / f"{r['cell']}.csv")
        report.write_png(r, out / f"{r['cell']}.png")
    print(report.table([out / f"{r['cell']}.csv" for r in res]))
    tab = report.table(report.cell_csvs(out))
    npts = sum(len(r["points"]) for r in res)
    print(f"{len(res)} cell(s), {npts} points in {wall:.0f} s on {args.jobs or len(os.sched_getaffinity(0))} worker(s)")
    if args.write_record:
        (out / "summary.md").write_text(
            "# Sizing loop: start versus chosen\n\nWritten by `busizer size --write-record` "
            "(busizer.sizeloop; the strategy is in search.py). Energies: post-layout, corrected bench, "
            "tt_025C_1v80, load stage (one PFAL buf per output pair for an x1 cell, four for an x2), "
            "mean over the bench's sequence in both contexts. "
            "Failing points: promised (corner, ramp, load) points at which the cell fails, "
            "over tt 1/3.16/10 ns with the load stage, tt 3.16/10 ns +10 fF, ss and ff 3.16/10 ns at "
            "both loads; every point is simulated at all of them. "
            "pfal_buf_1, every bench's driver and load stage, is sized first; the others among "
            f"its chosen point. Each row is the cell's last run (its CSV beside this file).\n\n{tab}\n")
        print(f"sizing record updated; per-cell CSV and PNG under {out}")
    return 0


def cmd_constraints(args) -> int:
    from .charz import constraints_record
    return constraints_record.main(args.cells, jobs=args.jobs, write=args.write_record)


def cmd_characterise(args) -> int:
    from . import tools
    from .charz import library_run
    tools.require("magic", "ngspice")
    return library_run.run(args.cells or None, jobs=args.jobs)


def cmd_block(args) -> int:
    from . import tools
    from .pnr.flow import run_block
    tools.require("openroad", "magic", "netgen", "klayout")
    if not Path(args.verilog).is_file():
        raise BusizerError(f"block netlist {args.verilog} not found: give a structural Verilog file of busizer cells")
    r = run_block(args.verilog, args.top)
    return 0 if r.passed else 1


def cmd_synth(args) -> int:
    from .synth.flow import run
    run(args.rtl, args.top, args.out, dual_rail_ports=args.dual_rail_ports, slang=args.slang)
    return 0


def cmd_balance(args) -> int:
    from .synth.check import check_file
    print(check_file(args.netlist).summary())
    return 0


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="busizer", description="adiabatic (PFAL) standard cells for SKY130")
    sub = ap.add_subparsers(dest="cmd", required=True)
    t = sub.add_parser("tree", help="derive, print and check the PFAL tree of an expression")
    t.add_argument("expr")
    t.set_defaults(fn=cmd_tree)
    c = sub.add_parser("cells", help="list the library's cells and their functions")
    c.set_defaults(fn=cmd_cells)
    d = sub.add_parser("cdl", help="write every PFAL cell's CDL (the LVS reference)")
    d.add_argument("-o", "--out", default="build/cdl")
    d.set_defaults(fn=cmd_cdl)
    k = sub.add_parser("check", help="draw cells and run every sign-off check (DRC x2, LVS, extracted sim)")
    k.add_argument("cells", nargs="*", help="cells to check (default: every drawn cell)")
    k.add_argument("-j", "--jobs", type=int, default=None, help="parallel workers (default: cores)")
    k.add_argument("--no-array", action="store_true", help="skip the abutment array")
    k.set_defaults(fn=cmd_check)
    v = sub.add_parser("views", help="render LEF, Liberty per corner, Verilog, datasheets and the reports "
                                      "from the drawn cells and the committed characterisation record")
    v.add_argument("-o", "--out", default=".", help="root of lib/, datasheets/, reports/ (default: .)")
    v.add_argument("--corners", nargs="*", default=["tt", "ss", "ff"],
                   help="tt = tt_025C_1v80, ss = ss_100C_1v60, ff = ff_n40C_1v95")
    v.add_argument("-j", "--jobs", type=int, default=None)
    v.add_argument("--render-only", action="store_true",
                   help="render without checking that the characterisation record is fresh")
    v.add_argument("--check", action="store_true",
                   help="render under build/views and compare with the committed views (make library)")
    v.set_defaults(fn=cmd_views)
    r = sub.add_parser("release", help="tag and pack LEF/Liberty/Verilog/CDL/GDS under build/release "
                                       "(refused while reports/unmet.md has a row)")
    r.add_argument("--version", default=None, help="default: the package version")
    r.add_argument("--no-tag", action="store_true", help="pack without a git tag")
    r.set_defaults(fn=cmd_release)
    z = sub.add_parser("size", help="the sizing loop: search widths on post-layout energy, settling and area")
    z.add_argument("cells", nargs="*", help="PFAL cells (default: every PFAL function at every drive)")
    z.add_argument("-j", "--jobs", type=int, default=None)
    z.add_argument("--max-points", type=int, default=24, help="evaluated points per cell (default 24)")
    z.add_argument("--tt-only", action="store_true",
                   help="simulate tt alone (no ss/ff, no second load point): a quick look, not a choice")
    z.add_argument("-o", "--out", default="reports/sizing", help="CSV and PNG per cell (default reports/sizing)")
    z.add_argument("--write-record", action="store_true",
                   help="write the chosen points into the sizing record (busizer/sizing_record.json)")
    z.set_defaults(fn=cmd_size)
    q = sub.add_parser("constraints", help="search setup/hold of the clocked cells against PC "
                                            "(every corner, tabled ramp; busizer.charz.constraints)")
    q.add_argument("cells", nargs="*", help="PFAL cells or conv_1 (default: every clocked cell)")
    q.add_argument("-j", "--jobs", type=int, default=1, help="ngspice runs at a time (default 1)")
    q.add_argument("--write-record", action="store_true",
                   help="merge the results into busizer/constraints_record.json")
    q.set_defaults(fn=cmd_constraints)
    ch = sub.add_parser("characterise", help="characterise every clocked cell at every corner, ramp, load and "
                                              "context, the static cells and the additivity block, and write "
                                              "the committed record (src/busizer/charz_record/)")
    ch.add_argument("cells", nargs="*", help="cells to characterise again (default: all; 'additivity' is the block)")
    ch.add_argument("-j", "--jobs", type=int, default=None, help="parallel workers (default: cores)")
    ch.set_defaults(fn=cmd_characterise)
    b = sub.add_parser("block", help="place and route a block in OpenROAD and sign off the merged GDS")
    b.add_argument("verilog")
    b.add_argument("--top", default=None)
    b.set_defaults(fn=cmd_block)
    s = sub.add_parser("synth", help="combinational RTL -> phase-balanced dual-rail PFAL netlist")
    s.add_argument("rtl", help="Verilog (or, with --slang, SystemVerilog) of combinational logic")
    s.add_argument("--top", required=True)
    s.add_argument("-o", "--out", required=True, help="structural Verilog to write")
    s.add_argument("--dual-rail-ports", action="store_true",
                   help="keep ports dual rail (x, x_n) for blocks that feed other PFAL blocks: no conv, no sense")
    s.add_argument("--slang", action="store_true", help="read the RTL with read_slang instead of read_verilog")
    s.set_defaults(fn=cmd_synth)
    bl = sub.add_parser("balance", help="check that a PFAL netlist is phase-balanced (busizer.synth.check)")
    bl.add_argument("netlist")
    bl.set_defaults(fn=cmd_balance)
    args = ap.parse_args(argv)
    try:
        return args.fn(args)
    except (BusizerError, slx.SlxError) as e:
        print(f"busizer: {e}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
