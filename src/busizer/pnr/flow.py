"""Route a small block of busizer cells in OpenROAD and sign it off.

``run_block`` draws the cells, renders LEF/Liberty/CDL, runs the plain
OpenROAD Tcl flow (flow.tcl: floorplan on busizer_site, kit tracks, taps,
PDN, global + detailed placement, fillers/decaps, global + detailed route),
merges the routed DEF with the cell GDS in KLayout, and runs the sign-off
colleagues' checks on the merged block: Magic DRC, the KLayout kit deck,
Magic extraction and netgen LVS against a SPICE reference made from the
routed Verilog and our CDL. Reports: build/reports/pnr.<top>.*.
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
    lef_problems: list[str] = field(default_factory=list)
    netlist_problems: list[str] = field(default_factory=list)
    tap_problems: list[str] = field(default_factory=list)
    paths: dict[str, Path] = field(default_factory=dict)
    checks: dict = field(default_factory=dict)

    @property
    def passed(self) -> bool:
        return (self.drt_violations == 0 and self.unrouted_nets == 0 and self.magic_drc == 0
                and self.klayout_drc == 0 and self.lvs_match and not self.lef_problems
                and not self.netlist_problems and not self.tap_problems)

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


def check_tap_distance(def_text: str, widths_nm: dict[str, int], tap: str, limit_nm: int) -> list[str]:
    """Every cell with devices must lie within limit_nm (horizontally, same row)
    of a tap cell: LU.2/LU.3 with the tap's own wells per row (the n-well band
    is shared with one neighbour row only, so rows are checked alone)."""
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
            far = max(min(abs(t - x) for t in taps) if taps else math.inf,
                      min(abs(t - (x + w)) for t in taps) if taps else math.inf)
            if far > limit_nm:
                bad.append(f"{name} ({cell}) in row y={y / 1000:.2f}: {far / 1000:.2f} um from a tap")
    return bad


def _run_openroad(env_extra: dict, out: Path, threads: int):
    env = dict(os.environ)
    env.update({k: str(v) for k, v in env_extra.items()})
    run = run_tool(["openroad", "-exit", "-no_init", "-no_splash", FLOW_TCL], cwd=out,
                   env=env, log=out / "openroad.log", timeout=3600)
    stages, counts = [], {}
    for line in run.stdout.splitlines():
        f = line.split()
        if f[:1] == ["BZ_STAGE"]:
            stages.append(Stage(f[1], float(f[2])))
        elif f[:1] == ["BZ_COUNT"]:
            counts[f[1]] = int(f[2])
    # cross-check the report count with the router's own last summary line
    logged = re.findall(r"Number of violations = (\d+)", run.stdout)
    if logged and "drt_violations" in counts:
        counts["drt_violations"] = max(counts["drt_violations"], int(logged[-1]))
    done = any(line.strip() == "BZ_DONE" for line in run.stdout.splitlines())
    return run, stages, counts, done


def run_block(verilog, top: str | None = None, outdir=None, utilization: float = 0.35,
              density: float = 0.6, threads: int | None = None, signoff: bool = True) -> BlockResult:
    """Place, route and sign off one block; prints progress and a summary table."""
    verilog = Path(verilog).resolve()
    mod = read_verilog(verilog)
    top = top or mod.name
    out = Path(outdir) if outdir else build_dir() / "pnr"
    out = out.resolve()
    out.mkdir(parents=True, exist_ok=True)
    mapped = resolve_aliases(mod)
    if mapped.instances != mod.instances:
        # NAND2 and its kin have no layout: route their base cells, rails exchanged
        mod = mapped
        verilog = out / f"{top}.mapped.v"
        write_atomic(verilog, module_verilog(mod))
    threads = threads or max(1, min(8, os.cpu_count() or 1))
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
    for f in ("drt_drc.rpt", f"{top}.def", f"{top}.pnr.v"):
        if (out / f).exists():
            (out / f).unlink()
    _say(f"OpenROAD: {len(mod.instances)} instances, {area:.1f} um2, die {die}, core {core}")
    run, stages, counts, done = _run_openroad(env, out, threads)
    res.stages += [Stage(f"or:{s.name}", s.seconds) for s in stages]
    res.drt_violations = counts.get("drt_violations")
    res.unrouted_nets = counts.get("unrouted_nets")
    for s in res.stages:
        if s.name == "or:detail_route":
            s.violations = res.drt_violations
            s.note = f"unrouted nets: {res.unrouted_nets}"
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
    want = logical_connections(mod, PHYSICAL)
    got = logical_connections(routed, PHYSICAL)
    res.netlist_problems = [f"{k}: input {want.get(k)} routed {got.get(k)}"
                            for k in sorted(set(want) | set(got)) if want.get(k) != got.get(k)]
    widths = {n: v.width for n, v in views.cells.items()}
    res.tap_problems = check_tap_distance(def_path.read_text(), widths, TAP_CELL,
                                          T.TAP_MAX_PITCH // 2)
    res.stages.append(Stage("netlist+taps", 0.0, len(res.netlist_problems) + len(res.tap_problems),
                            "routed vs input netlist; LU tap distance"))

    # ---- merge
    t0 = time.monotonic()
    block_gds = out / "block.gds"
    if block_gds.exists():
        block_gds.unlink()
    mrun = run_tool(["klayout", "-b", "-r", MERGE_PY,
                     "-rd", f"tech={platform_dir() / 'sky130hd.lyt'}",
                     "-rd", f"lefs={tech_lef()} {views.lef}",
                     "-rd", f"def_file={def_path}", "-rd", f"gds={views.gds}",
                     "-rd", f"top={top}", "-rd", f"out={block_gds}"],
                    cwd=out, log=out / "merge.log")
    m = re.search(r"BZ_MERGE errors (\d+)", mrun.stdout)
    merge_err = int(m.group(1)) if m else -1
    res.stages.append(Stage("merge_gds", time.monotonic() - t0, merge_err, "empty/orphan cells"))
    res.paths["block_gds"] = block_gds
    if merge_err != 0 or not block_gds.exists():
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
    res.magic_drc = md.count if md.details.get("complete") else None
    res.stages.append(Stage("magic_drc", md.seconds, md.count, str(md.report)))
    _say("KLayout sky130A_mr.drc on the merged block")
    kd = klayout_drc(block_gds, top)
    res.klayout_drc = kd.count if not kd.details.get("errors") else None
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
            "lvs_match": res.lvs_match, "lvs_report": str(lv.details["report_file"]) if lv else None,
            "lvs_spice": str(ex.details["lvs_spice"]) if ex else None,
            "lef_problems": res.lef_problems, "netlist_problems": res.netlist_problems,
            "tap_problems": res.tap_problems, "paths": {k: str(v) for k, v in res.paths.items()}}


def _finish(res: BlockResult, rep: Path) -> None:
    lines = [f"busizer block {res.top}: {'PASS' if res.passed else 'FAIL'}", "", res.table(), "",
             f"detailed-route violations: {res.drt_violations}",
             f"unrouted nets: {res.unrouted_nets}",
             f"Magic DRC: {res.magic_drc}", f"KLayout DRC: {res.klayout_drc}",
             f"LVS match: {res.lvs_match}"]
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
