"""Route a small block of busizer cells in OpenROAD and sign it off.

``run_block`` draws the cells, renders LEF/Liberty/CDL, runs the plain
OpenROAD Tcl flow (flow.tcl: floorplan on busizer_site, kit tracks, taps,
PDN, global + detailed placement, fillers/decaps, global + detailed route),
merges the routed DEF with the cell GDS in KLayout, and runs the sign-off
colleagues' checks on the merged block: Magic DRC, the KLayout kit deck,
Magic extraction and netgen LVS against a SPICE reference made from the
routed Verilog and our CDL. Each block runs in build/pnr/<top>/ (its own
views, logs and outputs); reports: build/reports/pnr.<top>.*.
"""
from __future__ import annotations

import math
import os
import re
import shutil
import time
from dataclasses import dataclass, field
from pathlib import Path

from .. import names, records, template as T
from ..layout.cells import TAP
from ..cdl import write_atomic
from ..errors import BusizerError
from ..signoff.common import build_dir, reports_dir, run_tool
from ..views.library import build_views
from .reports import antenna_nets, antenna_violations, merge_errors, route_violations
from .verilog import logical_connections, module_verilog, read_verilog, resolve_aliases, spice_reference

HERE = Path(__file__).resolve().parent
FLOW_TCL = HERE / "flow.tcl"
MERGE_PY = HERE / "merge_gds.py"

TAP_DISTANCE_UM = T.TAP_RECOMMENDED_DISTANCE / 1000
FILLERS = [names.full(c) for c in ("decap_8", "decap_4", "fill_4", "fill_2", "fill_1")]
TAP_CELL = names.full(TAP)
PHYSICAL = {TAP_CELL} | set(FILLERS)


def flow_home() -> Path:
    v = os.environ.get("FLOW_HOME")
    if not v:
        raise BusizerError("FLOW_HOME is not set (OpenROAD-flow-scripts flow/ directory)")
    return Path(v)


def platform_dir() -> Path:
    return flow_home() / "platforms" / "sky130hd"


def tech_lef() -> Path:
    p = platform_dir() / "lef" / "sky130_fd_sc_hd.tlef"
    if p.exists():
        return p
    return (Path(os.environ.get("PDK_ROOT", "")) / os.environ.get("PDK", "sky130A")
            / "libs.ref" / "sky130_fd_sc_hd" / "techlef" / "sky130_fd_sc_hd__nom.tlef")


@dataclass
class Stage:
    name: str
    seconds: float
    violations: int | None = None
    note: str = ""


@dataclass
class BlockResult:
    top: str
    stages: list[Stage] = field(default_factory=list)
    drt_violations: int | None = None
    unrouted_nets: int | None = None
    magic_drc: int | None = None
    klayout_drc: int | None = None
    lvs_match: bool = False
    antenna_violations: int | None = None      # a row of the unmet list, not a failure
    antenna_nets: list[str] = field(default_factory=list)
    lef_problems: list[str] = field(default_factory=list)
    netlist_problems: list[str] = field(default_factory=list)
    tap_problems: list[str] = field(default_factory=list)
    paths: dict[str, Path] = field(default_factory=dict)
    checks: dict = field(default_factory=dict)
    merge_errors: int | None = None

    def failures(self) -> list[str]:
        """Why the block fails, one line per gate; a count that is None (the
        step did not run or did not finish) fails like a count above zero."""
        why = []
        for what, n in (("detailed-route violations", self.drt_violations),
                        ("unrouted nets", self.unrouted_nets),
                        ("merge errors (empty or orphan cells)", self.merge_errors),
                        ("Magic DRC errors on the merged block", self.magic_drc),
                        ("KLayout DRC items on the merged block", self.klayout_drc)):
            if n != 0:
                why.append(f"{what}: {'not measured' if n is None else n}")
        if self.antenna_violations is None:
            # a count above 0 is a row of the unmet list; no count at all fails
            why.append("antenna check: not measured")
        if not self.lvs_match:
            why.append("block LVS: the extracted block does not match the routed netlist")
        for what, items in (("LEF-vs-GDS problems", self.lef_problems),
                            ("routed-vs-input netlist problems", self.netlist_problems),
                            ("tap distance problems", self.tap_problems)):
            if items:
                why.append(f"{what}: {len(items)}")
        return why

    @property
    def passed(self) -> bool:
        return not self.failures()

    def table(self) -> str:
        rows = [f"{'stage':<16}{'seconds':>9}  {'violations':>10}  note"]
        for s in self.stages:
            v = "-" if s.violations is None else str(s.violations)
            rows.append(f"{s.name:<16}{s.seconds:>9.2f}  {v:>10}  {s.note}")
        rows.append(f"{'total':<16}{sum(s.seconds for s in self.stages):>9.2f}  "
                    f"{'PASS' if self.passed else 'FAIL':>10}")
        return "\n".join(rows)


def _say(msg: str) -> None:
    print(f"[busizer.pnr] {msg}", flush=True)


def floorplan(cell_area_um2: float, utilization: float) -> tuple[list[float], list[float]]:
    """Die and core boxes (um): a square-ish core of whole rows and sites,
    two rows / twelve sites of margin for the IO pins."""
    area = cell_area_um2 / utilization
    h, w = T.CELL_HEIGHT / 1000, T.SITE_WIDTH / 1000
    rows = max(2, math.ceil(math.sqrt(area) / h))
    sites = max(20, math.ceil(area / (rows * h) / w))
    mx, my = 12 * w, 1 * h
    core = [mx, my, mx + sites * w, my + rows * h]
    die = [0.0, 0.0, core[2] + mx, core[3] + my]
    return [round(v, 3) for v in die], [round(v, 3) for v in core]


def parse_def_components(def_text: str) -> tuple[int, list[tuple[str, str, int, int, str]]]:
    units = int(re.search(r"UNITS\s+DISTANCE\s+MICRONS\s+(\d+)", def_text).group(1))
    sec = re.search(r"^COMPONENTS\s+\d+\s*;(.*?)^END COMPONENTS", def_text, re.M | re.S).group(1)
    comps = []
    for m in re.finditer(r"-\s+(\S+)\s+(\S+).*?\+\s+(?:PLACED|FIXED)\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)\s+(\S+)\s*;",
                         sec, re.S):
        comps.append((m.group(1), m.group(2), int(m.group(3)), int(m.group(4)), m.group(5)))
    return units, comps


def farthest_from_taps(x0: float, x1: float, taps: list[float]) -> float:
    """The largest distance from a point of [x0, x1] to its nearest tap
    centre: at an end of the span or halfway between two neighbouring taps
    inside it (a wide cell across a gap is as far as the gap's middle)."""
    if not taps:
        return math.inf
    ts = sorted(taps)
    points = [x0, x1] + [(a + b) / 2 for a, b in zip(ts, ts[1:]) if x0 < (a + b) / 2 < x1]
    return max(min(abs(t - p) for t in ts) for p in points)


def check_tap_distance(def_text: str, widths_nm: dict[str, int], tap: str, limit_nm: int) -> list[str]:
    """Every point of a cell with devices must lie within limit_nm
    (horizontally, same row) of a tap cell's centre: LU.2/LU.3 with the tap's
    own wells per row (the n-well band is shared with one neighbour row only,
    so rows are checked alone)."""
    units, comps = parse_def_components(def_text)
    scale = 1000 / units
    rows: dict[int, list] = {}
    for name, cell, x, y, _ in comps:
        rows.setdefault(int(y * scale), []).append((name, cell, int(x * scale)))
    bad = []
    for y, items in rows.items():
        taps = [x + widths_nm[tap] / 2 for _, c, x in items if c == tap]
        for name, cell, x in items:
            if cell == tap or cell.startswith(names.full("fill_")):
                continue
            w = widths_nm.get(cell, 0)
            far = farthest_from_taps(x, x + w, taps)
            if far > limit_nm:
                bad.append(f"{name} ({cell}) in row y={y / 1000:.2f}: {far / 1000:.2f} um from a tap")
    return bad


def run_dir(top: str) -> Path:
    """Every block routes in a folder of its own (its views, logs and outputs),
    so that routing one block never overwrites another's files."""
    return build_dir() / "pnr" / top


def tool_threads() -> int:
    """The CPUs this process may run on (its affinity), not the machine's count."""
    return max(1, len(os.sched_getaffinity(0)))


def parse_openroad_output(stdout: str) -> tuple[list[Stage], dict[str, int], bool]:
    """flow.tcl's BZ_STAGE / BZ_COUNT / BZ_DONE lines: (stages, counts, finished)."""
    stages, counts = [], {}
    for line in stdout.splitlines():
        f = line.split()
        if f[:1] == ["BZ_STAGE"]:
            stages.append(Stage(f[1], float(f[2])))
        elif f[:1] == ["BZ_COUNT"]:
            counts[f[1]] = int(f[2])
    done = any(line.strip() == "BZ_DONE" for line in stdout.splitlines())
    return stages, counts, done


def netlist_problems(want_mod, routed_mod) -> list[str]:
    """Every logical connection that the routed netlist changed, added or lost
    (physical-only cells aside)."""
    want = logical_connections(want_mod, PHYSICAL)
    got = logical_connections(routed_mod, PHYSICAL)
    return [f"{k}: input {want.get(k)} routed {got.get(k)}"
            for k in sorted(set(want) | set(got)) if want.get(k) != got.get(k)]


def checked_count(check) -> int | None:
    """A sign-off count the block may trust: None when the run did not finish
    or reported errors of its own (a count of 0 from a broken run is no pass)."""
    if check.details.get("complete") is False or check.details.get("errors"):
        return None
    return check.count


def _run_openroad(env_extra: dict, out: Path, threads: int):
    env = dict(os.environ)
    env.update({k: str(v) for k, v in env_extra.items()})
    run = run_tool(["openroad", "-exit", "-no_init", "-no_splash", FLOW_TCL], cwd=out,
                   env=env, log=out / "openroad.log", timeout=3600)
    stages, counts, done = parse_openroad_output(run.stdout)
    return run, stages, counts, done


def merge_gds(def_path, lefs, gds_files, top: str, out_gds, cwd) -> tuple:
    """The routed DEF and the cells' GDS as one GDS (merge_gds.py in KLayout):
    (the tool run, its error count; -1 when it wrote no summary or no GDS)."""
    out_gds = Path(out_gds)
    if out_gds.exists():
        out_gds.unlink()
    run = run_tool(["klayout", "-b", "-r", MERGE_PY,
                    "-rd", f"tech={platform_dir() / 'sky130hd.lyt'}",
                    "-rd", f"lefs={' '.join(map(str, lefs))}",
                    "-rd", f"def_file={def_path}", "-rd", f"gds={' '.join(map(str, gds_files))}",
                    "-rd", f"top={top}", "-rd", f"out={out_gds}"],
                   cwd=cwd, log=Path(cwd) / "merge.log")
    n = merge_errors(run.stdout)
    return run, (n if n != 0 or out_gds.exists() else -1)


def run_block(verilog, top: str | None = None, outdir=None, utilization: float = 0.35,
              density: float = 0.6, threads: int | None = None, signoff: bool = True) -> BlockResult:
    """Place, route and sign off one block; prints progress and a summary table."""
    verilog = Path(verilog).resolve()
    mod = read_verilog(verilog)
    top = top or mod.name
    out = Path(outdir) if outdir else run_dir(top)
    out = out.resolve()
    out.mkdir(parents=True, exist_ok=True)
    mapped = resolve_aliases(mod)
    if mapped.instances != mod.instances:
        # NAND2 and its kin have no layout: route their base cells, rails exchanged
        mod = mapped
        verilog = out / f"{top}.mapped.v"
        write_atomic(verilog, module_verilog(mod))
    threads = threads or tool_threads()
    res = BlockResult(top)
    rep = reports_dir()

    # ---- cells and views
    t0 = time.monotonic()
    _say("drawing cells and rendering LEF / Liberty / CDL")
    from ..layout.cells import LAYOUT_CELLS
    views = build_views(out / "lib", LAYOUT_CELLS)
    res.lef_problems = views.lef_problems
    res.paths.update(gds_cells=views.gds, lef=views.lef, lib=views.lib, cdl=views.cdl)
    res.stages.append(Stage("views", time.monotonic() - t0, len(views.lef_problems),
                            "LEF-vs-GDS problems"))
    unknown = {i.cell for i in mod.instances} - set(views.cells)
    if unknown:
        raise BusizerError(f"{verilog.name}: cells not in the library: {sorted(unknown)}")

    # ---- OpenROAD
    area = sum(views.cells[i.cell].area_um2 for i in mod.instances)
    die, core = floorplan(area, utilization)
    core_w = core[2] - core[0]
    pitch = min(27.14, round(core_w / 2, 2))
    env = {"BZ_TLEF": tech_lef(), "BZ_LEF": views.lef, "BZ_LIB": views.lib,
           "BZ_VERILOG": verilog, "BZ_TOP": top, "BZ_OUT": out, "BZ_PLATFORM": platform_dir(),
           "BZ_DIE": " ".join(map(str, die)), "BZ_CORE": " ".join(map(str, core)),
           "BZ_TAP_DISTANCE": TAP_DISTANCE_UM, "BZ_TAP": TAP_CELL,
           "BZ_FILLERS": " ".join(FILLERS), "BZ_THREADS": threads,
           "BZ_PDN_PITCH": pitch, "BZ_PDN_OFFSET": round(pitch / 2, 2), "BZ_DENSITY": density}
    for f in ("drt_drc.rpt", "antenna.rpt", f"{top}.def", f"{top}.pnr.v"):
        if (out / f).exists():
            (out / f).unlink()
    _say(f"OpenROAD: {len(mod.instances)} instances, {area:.1f} um2, die {die}, core {core}")
    run, stages, counts, done = _run_openroad(env, out, threads)
    res.stages += [Stage(f"or:{s.name}", s.seconds) for s in stages]
    res.paths.update(run_dir=out, openroad_log=out / "openroad.log")
    if any(s.name == "detail_route" for s in stages):
        rpt = out / "drt_drc.rpt"
        res.drt_violations = route_violations(rpt.read_text() if rpt.exists() else "", run.stdout)
    res.unrouted_nets = counts.get("unrouted_nets")
    ant = out / "antenna.rpt"
    if ant.exists():
        text = ant.read_text()
        res.antenna_nets = antenna_nets(text)
        res.antenna_violations = antenna_violations(text, run.stdout)
        shutil.copy(ant, rep / f"pnr.{top}.antenna.rpt")
    for s in res.stages:
        if s.name == "or:detail_route":
            s.violations = res.drt_violations
            s.note = f"unrouted nets: {res.unrouted_nets}; antenna nets: {res.antenna_violations}"
    if (out / "drt_drc.rpt").exists():
        shutil.copy(out / "drt_drc.rpt", rep / f"pnr.{top}.drt.rpt")
    if not done:
        errs = [ln for ln in (run.stdout + run.stderr).splitlines() if "[ERROR" in ln or "Error" in ln]
        res.stages.append(Stage("openroad", run.seconds, None, "INCOMPLETE: " + "; ".join(errs[:3])))
        _finish(res, rep)
        return res
    def_path = out / f"{top}.def"
    res.paths.update(def_=def_path, odb=out / f"{top}.odb", pnr_v=out / f"{top}.pnr.v")

    # ---- netlist and tap checks on the routed result
    routed = read_verilog(out / f"{top}.pnr.v")
    res.netlist_problems = netlist_problems(mod, routed)
    widths = {n: v.width for n, v in views.cells.items()}
    res.tap_problems = check_tap_distance(def_path.read_text(), widths, TAP_CELL,
                                          T.TAP_MAX_PITCH // 2)
    res.stages.append(Stage("netlist+taps", 0.0, len(res.netlist_problems) + len(res.tap_problems),
                            "routed vs input netlist; LU tap distance"))

    # ---- merge
    t0 = time.monotonic()
    block_gds = out / "block.gds"
    mrun, merge_err = merge_gds(def_path, [tech_lef(), views.lef], [views.gds], top, block_gds, out)
    res.merge_errors = merge_err
    res.paths["merge_log"] = out / "merge.log"
    res.stages.append(Stage("merge_gds", time.monotonic() - t0, merge_err, "empty/orphan cells"))
    res.paths["block_gds"] = block_gds
    if merge_err != 0:
        _finish(res, rep)
        return res
    if not signoff:
        _finish(res, rep)
        return res

    # ---- sign-off (the sign-off colleagues' functions)
    from ..signoff.klayout_drc import klayout_drc
    from ..signoff.lvs import lvs
    from ..signoff.magic import extract, magic_drc
    _say("Magic DRC (full) on the merged block")
    md = magic_drc(block_gds, top)
    res.magic_drc = checked_count(md)
    res.stages.append(Stage("magic_drc", md.seconds, md.count, str(md.report)))
    _say("KLayout sky130A_mr.drc on the merged block")
    kd = klayout_drc(block_gds, top, threads=threads)
    res.klayout_drc = checked_count(kd)
    res.stages.append(Stage("klayout_drc", kd.seconds, kd.count, str(kd.report)))
    _say("Magic extraction + netgen LVS")
    ex = extract(block_gds, top, pex=False)
    ref = out / f"{top}.ref.spice"
    circuits = {v.circuit.name: v.circuit for v in views.cells.values()}
    write_atomic(ref, views.cdl.read_text() + "\n" + spice_reference(routed, circuits))
    res.paths["ref_spice"] = ref
    if ex.passed:
        lv = lvs(ex.details["lvs_spice"], top, ref, top)
        res.lvs_match = lv.passed
        res.stages.append(Stage("extract+lvs", ex.seconds + lv.seconds, lv.count, str(lv.report)))
        res.checks["lvs"] = lv
    else:
        res.stages.append(Stage("extract", ex.seconds, None, "EXTRACTION FAILED " + str(ex.report)))
    res.checks.update(magic_drc=md, klayout_drc=kd, extract=ex)
    _finish(res, rep)
    return res


def record(res: BlockResult) -> dict:
    """What the tests read of a routed block (records.load('block.<top>'))."""
    kd, lv, ex = (res.checks.get(k) for k in ("klayout_drc", "lvs", "extract"))
    return {"top": res.top, "passed": res.passed, "drt_violations": res.drt_violations,
            "unrouted_nets": res.unrouted_nets, "magic_drc": res.magic_drc, "klayout_drc": res.klayout_drc,
            "klayout_counts": kd.details.get("counts") if kd else None,
            "klayout_errors": kd.details.get("errors") if kd else None,
            "lvs_match": res.lvs_match, "merge_errors": res.merge_errors,
            "antenna_violations": res.antenna_violations, "antenna_nets": res.antenna_nets,
            "failures": res.failures(), "lvs_report": str(lv.details["report_file"]) if lv else None,
            "lvs_spice": str(ex.details["lvs_spice"]) if ex else None,
            "lef_problems": res.lef_problems, "netlist_problems": res.netlist_problems,
            "tap_problems": res.tap_problems, "paths": {k: str(v) for k, v in res.paths.items()}}


def _finish(res: BlockResult, rep: Path) -> None:
    lines = [f"busizer block {res.top}: {'PASS' if res.passed else 'FAIL'}", "", res.table(), "",
             f"detailed-route violations: {res.drt_violations}",
             f"unrouted nets: {res.unrouted_nets}",
             f"Magic DRC: {res.magic_drc}", f"KLayout DRC: {res.klayout_drc}",
             f"LVS match: {res.lvs_match}",
             f"antenna violations (nets): {res.antenna_violations}"
             + (f" ({', '.join(res.antenna_nets[:20])})" if res.antenna_nets else "")]
    lines += [f"FAIL: {w}" for w in res.failures()]
    for title, items in (("LEF-vs-GDS", res.lef_problems), ("netlist", res.netlist_problems),
                         ("tap distance", res.tap_problems)):
        lines.append(f"{title} problems: {len(items)}")
        lines += [f"  {p}" for p in items[:50]]
    lines += [f"{k}: {v}" for k, v in res.paths.items()]
    path = rep / f"pnr.{res.top}.txt"
    path.write_text("\n".join(lines) + "\n")
    res.paths["report"] = path
    records.save(f"block.{res.top}", record(res))
    print(res.table(), flush=True)
    _say(f"report: {path}")


def main(argv=None) -> int:
    import argparse
    ap = argparse.ArgumentParser(description="place, route and sign off a busizer block")
    ap.add_argument("verilog")
    ap.add_argument("--top")
    ap.add_argument("--no-signoff", action="store_true")
    a = ap.parse_args(argv)
    r = run_block(a.verilog, a.top, signoff=not a.no_signoff)
    return 0 if r.passed else 1


if __name__ == "__main__":
    raise SystemExit(main())
