"""Magic 8.3 batch DRC (drc(full)) and extraction (LVS + parasitic netlists).

One Magic process per cell does DRC and extraction together
(`magic_drc_extract`); `magic_drc` and `extract` are the single-check entry
points the brief asks for.
"""
from __future__ import annotations

import re
from pathlib import Path

from .common import (HERE, CheckResult, run_tool, tech_dir, work_dir, write_report)
from .pex import canonical, count_once, short_small_resistors

TCL = HERE / "magic_signoff.tcl"


def magicrc() -> Path:
    return tech_dir() / "magic" / "sky130A.magicrc"


def _tcl_quote(s: str) -> str:
    return "{" + s + "}"


def _run_magic(gds, top, do_drc: bool, do_ext: bool, do_pex: bool, check: str):
    gds = Path(gds).resolve()
    wd = work_dir(check, top, gds, do_drc, do_ext, do_pex)
    for old in list(wd.glob("*.ext")) + list(wd.glob("*.spice")):
        old.unlink()
    driver = wd / "run.tcl"
    driver.write_text(
        f"set bz_gds {_tcl_quote(str(gds))}\n"
        f"set bz_top {_tcl_quote(top)}\n"
        f"set bz_do_drc {int(do_drc)}\nset bz_do_ext {int(do_ext)}\nset bz_do_pex {int(do_pex)}\n"
        f"source {_tcl_quote(str(TCL))}\n")
    run = run_tool(["magic", "-dnull", "-noconsole", "-rcfile", magicrc(), driver.name],
                   cwd=wd, log=wd / "magic.log")
    return wd, run, parse_magic_output(run.stdout)


def parse_magic_output(text: str) -> dict:
    """Collect the BZ_ lines printed by magic_signoff.tcl."""
    out = {"rules": {}, "boxes": {}, "total": None, "lvs": None, "pex": None,
           "done": False, "errors": []}
    for line in text.splitlines():
        if not line.startswith("BZ_"):
            continue
        f = line.split("\t")
        tag = f[0]
        if tag == "BZ_DRC_RULE":
            out["rules"][f[2]] = out["rules"].get(f[2], 0) + int(f[1])
        elif tag == "BZ_DRC_BOX":
            out["boxes"].setdefault(f[1], []).append(f[2])
        elif tag == "BZ_DRC_TOTAL":
            out["total"] = int(f[1])
        elif tag == "BZ_EXT_LVS":
            out["lvs"] = f[1]
        elif tag == "BZ_EXT_CONLY":
            out["conly"] = f[1]
        elif tag == "BZ_EXT_PEX":
            out["pex"] = f[1]
            out["pex_cell"] = f[2] if len(f) > 2 else None
        elif tag == "BZ_DONE":
            out["done"] = True
        elif tag == "BZ_PEX_SKIPPED":
            out["pex_skipped"] = f[1] if len(f) > 1 else "yes"
        elif tag == "BZ_WARN":
            out.setdefault("warnings", []).append(f[1] if len(f) > 1 else line)
        elif tag == "BZ_ERROR":
            out["errors"].append(f[1] if len(f) > 1 else line)
    return out


def _drc_result(top, wd, run, p) -> CheckResult:
    ok_run = p["done"] and p["total"] is not None and not p["errors"] and run.returncode >= 0
    total = p["total"] if p["total"] is not None else -1
    res = CheckResult("magic_drc", top, passed=ok_run and total == 0, count=total,
                      seconds=run.seconds, workdir=wd,
                      details={"rules": p["rules"], "boxes": p["boxes"], "errors": p["errors"],
                               "complete": ok_run})
    lines = []
    if not ok_run:
        lines.append("INCOMPLETE RUN (no BZ_DONE / errors): see magic.log")
        lines += p["errors"]
    for why, n in sorted(p["rules"].items()):
        lines.append(f"{n:6d}  {why}")
        for b in p["boxes"].get(why, [])[:20]:
            lines.append(f"        at {b} um")
    if ok_run and total == 0:
        lines.append("no DRC errors (drc listall why empty)")
    write_report(res, lines)
    return res


def _ext_result(top, wd, run, p, pex: bool) -> CheckResult:
    lvs = wd / p["lvs"] if p["lvs"] else None
    pexf = wd / p["pex"] if p["pex"] else None
    pex_needed = pex and not p.get("pex_skipped")
    conly = wd / p["conly"] if p.get("conly") else None
    raw = None
    if pexf and pexf.exists() and p.get("pex_cell"):
        # name the flattened copy's subcircuits like the cell
        for f in (pexf, conly):
            if f and f.exists():
                f.write_text(canonical(re.sub(rf"\b{re.escape(p['pex_cell'])}\b", top, f.read_text())))
        if not (conly and conly.exists()):
            p["errors"].append("no C-only netlist to count the R+C capacitance once against")
        else:
            raw = pexf.with_name(pexf.name.replace(".pex.spice", ".pex.raw.spice"))
            pexf.replace(raw)
            pexf.write_text(short_small_resistors(count_once(raw.read_text(), conly.read_text())))
    ok = bool(p["done"] and not p["errors"] and lvs and lvs.exists()
              and (not pex_needed or (pexf and pexf.exists())))
    det = {"lvs_spice": lvs, "pex_spice": pexf, "pex_raw_spice": raw, "conly_spice": conly,
           "errors": p["errors"],
           "warnings": p.get("warnings", []), "pex_skipped": p.get("pex_skipped"),
           "magic_returncode": run.returncode}
    n_dev = n_r = n_c = 0
    if pexf and pexf.exists():
        for ln in pexf.read_text().splitlines():
            c = ln[:1].upper()
            n_dev += c == "X"
            n_r += c == "R"
            n_c += c == "C"
        det.update(pex_devices=n_dev, pex_resistors=n_r, pex_capacitors=n_c)
    if lvs and lvs.exists():
        det["lvs_devices"] = sum(1 for ln in lvs.read_text().splitlines() if ln[:1].upper() == "X")
    res = CheckResult("extract", top, passed=ok, count=det.get("lvs_devices", 0),
                      seconds=run.seconds, workdir=wd, details=det)
    lines = [f"lvs netlist: {lvs}", f"pex netlist: {pexf}"]
    lines += [f"{k}: {v}" for k, v in det.items() if k.startswith(("pex_", "lvs_dev"))]
    lines += [f"warning: {w}" for w in det["warnings"]]
    lines += [f"ERROR: {x}" for x in det["errors"]]
    if not ok:
        lines.append("EXTRACTION INCOMPLETE: see magic.log")
    write_report(res, lines)
    return res


def magic_drc(gds, top: str) -> CheckResult:
    """Magic drc(full) on the flattened top cell; errors counted from `drc listall why`."""
    wd, run, p = _run_magic(gds, top, True, False, False, "magic_drc")
    return _drc_result(top, wd, run, p)


def extract(gds, top: str, pex: bool = True) -> CheckResult:
    """Extract an LVS netlist (ext2spice lvs) and, if pex, an R+C netlist
    (coupling caps, extresist, cthresh 0) simulatable with the kit models.

    details['lvs_spice'], details['pex_spice'] are the netlist paths."""
    wd, run, p = _run_magic(gds, top, False, True, pex, "extract")
    return _ext_result(top, wd, run, p, pex)


def magic_drc_extract(gds, top: str, pex: bool = True) -> tuple[CheckResult, CheckResult]:
    """DRC and extraction in ONE Magic process; seconds are the shared wall time."""
    wd, run, p = _run_magic(gds, top, True, True, pex, "magic")
    return _drc_result(top, wd, run, p), _ext_result(top, wd, run, p, pex)
