"""Prove a cell is not a kit standard cell: XOR of diff/poly/li1/met1 against
every sky130_fd_sc_hd cell of the same width (4 orientations)."""
from __future__ import annotations

import os
from pathlib import Path

from .common import HERE, CheckResult, pdk, pdk_root, run_tool, work_dir, write_report

SCRIPT = HERE / "no_kit_cell_kl.py"


def kit_gds(lib: str = "sky130_fd_sc_hd") -> Path:
    return pdk_root() / pdk() / "libs.ref" / lib / "gds" / f"{lib}.gds"


def no_kit_cell(gds, top: str, kit=None) -> CheckResult:
    """passed = no kit cell of equal width has identical diff, poly, li1 and met1
    (in any of the 4 orientations) AND at least the run completed."""
    gds = Path(gds).resolve()
    kit = Path(kit) if kit else kit_gds()
    wd = work_dir("no_kit_cell", top, gds, kit)
    run = run_tool(["klayout", "-b", "-r", SCRIPT, "-rd", f"gds={gds}", "-rd", f"top={top}",
                    "-rd", f"kit={kit}"], cwd=wd, log=wd / "klayout.log")
    equal, same_feol, errors = [], [], []
    compared, done, size = None, False, None
    for ln in run.stdout.splitlines():
        f = ln.split("\t")
        if f[0] == "BZ_EQUAL":
            equal.append((f[1], f[2]))
        elif f[0] == "BZ_SAME_FEOL":
            same_feol.append((f[1], f[2]))
        elif f[0] == "BZ_COMPARED":
            compared = int(f[1])
        elif f[0] == "BZ_SIZE":
            size = (int(f[1]) / 1000, int(f[2]) / 1000)
        elif f[0] == "BZ_ERROR":
            errors.append(f[1])
        elif f[0] == "BZ_DONE":
            done = True
    ok_run = done and compared is not None and not errors
    res = CheckResult("no_kit_cell", top, passed=ok_run and not equal, count=len(equal),
                      seconds=run.seconds, workdir=wd,
                      details={"equal": equal, "same_feol": same_feol, "compared": compared,
                               "size_um": size, "errors": errors, "kit": str(kit)})
    lines = [f"kit library: {kit.name}; cell size {size} um; compared against {compared} "
             f"kit cells of equal width (layers diff poly li1 met1; r0 mx my r180)"]
    lines += [f"ERROR: {e}" for e in errors]
    lines += [f"EQUAL to kit cell {k} ({t})" for k, t in equal]
    lines += [f"note: same diff+poly as {k} ({t}), different li1/met1" for k, t in same_feol]
    if ok_run and not equal:
        lines.append("no kit cell is equal to this cell")
    write_report(res, lines)
    return res
