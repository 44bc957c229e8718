"""netgen batch LVS against a reference netlist (X-instance CDL/SPICE)."""
from __future__ import annotations

import json
import re
from pathlib import Path

from .common import CheckResult, run_tool, tech_dir, work_dir, write_report

MATCH_LINE = "Final result: Circuits match uniquely."
# Text that makes a run fail even if some line above claims a match.
BAD_TEXT = ("Property errors were found", "Netlists do not match",
            "failed pin matching", "Final result: Top level cell failed pin matching",
            "have no pins", "contains no devices")


def netgen_setup() -> Path:
    return tech_dir() / "netgen" / "sky130A_setup.tcl"


def parse_netgen(report_text: str, js) -> dict:
    final = re.findall(r"^Final result:\s*(.*?)\s*$", report_text, re.M)
    # netgen prints "Final result: " and the verdict on the next line in the
    # console; in the report file it is on one line. Normalise both.
    flat = re.sub(r"Final result:\s*\n", "Final result: ", report_text)
    matched = MATCH_LINE in flat
    bad_text = [b for b in BAD_TEXT if b in flat]
    badnets = badelements = props = 0
    pins_ok = True
    cells = []
    for entry in js or []:
        if "name" not in entry:
            continue
        bn = entry.get("badnets", [])
        be = entry.get("badelements", [])
        pr = entry.get("properties", [])
        badnets += len(bn)
        badelements += len(be)
        props += len(pr) if isinstance(pr, list) else int(bool(pr))
        pins = entry.get("pins")
        if pins and len(pins) == 2 and sorted(map(str, pins[0])) != sorted(map(str, pins[1])):
            pins_ok = False
        cells.append({"name": entry["name"], "nets": entry.get("nets"),
                      "badnets": bn, "badelements": be, "properties": pr})
    return {"matched_line": matched, "final": final, "bad_text": bad_text,
            "badnets": badnets, "badelements": badelements, "property_errors": props,
            "pins_ok": pins_ok, "cells": cells, "json_ok": js is not None and bool(cells)}


def subckt_ports(netlist, top: str) -> list[str] | None:
    """Port names of `.subckt top` (continuation lines joined); None if absent."""
    text = re.sub(r"\n\+", " ", Path(netlist).read_text(errors="replace"))
    m = re.search(rf"^\.subckt[ \t]+{re.escape(top)}(?=\s)([^\n]*)$", text, re.M | re.I)
    return None if m is None else [t for t in m.group(1).split() if "=" not in t]


def port_differences(layout_ports, ref_ports) -> list[str]:
    """Ports on one side only. netgen drops a port that no device uses (a
    PFAL cell's VPWR) before it compares pin lists, so a reference without
    that port still matches: the names are compared here as well."""
    if layout_ports is None or ref_ports is None:
        return ["no .subckt of the top cell in " + ("layout" if layout_ports is None else "reference")]
    lay, ref = set(layout_ports), set(ref_ports)
    return ([f"layout only: {n}" for n in sorted(lay - ref)]
            + [f"reference only: {n}" for n in sorted(ref - lay)])


def verdict(p: dict) -> tuple[bool, int]:
    """(passed, count) of a parsed netgen report: every sign of a mismatch
    fails, whatever line claims a match."""
    passed = (p["matched_line"] and p["json_ok"] and not p["bad_text"] and p["badnets"] == 0
              and p["badelements"] == 0 and p["property_errors"] == 0 and p["pins_ok"])
    count = p["badnets"] + p["badelements"] + p["property_errors"] + (0 if p["pins_ok"] else 1)
    if not passed and count == 0:
        count = 1
    return passed, count


def lvs(layout_spice, layout_top: str, ref_cdl, ref_top: str) -> CheckResult:
    """Pass only if netgen prints 'Circuits match uniquely.' AND the JSON has no
    bad nets, bad elements, property errors or pin-list differences."""
    layout_spice = Path(layout_spice).resolve()
    ref_cdl = Path(ref_cdl).resolve()
    wd = work_dir("lvs", layout_top, layout_spice, ref_cdl, ref_top)
    out = wd / f"{layout_top}.lvs.out"
    jsf = out.with_suffix(".json")
    for f in (out, jsf):
        if f.exists():
            f.unlink()
    run = run_tool(["netgen", "-batch", "lvs", f"{layout_spice} {layout_top}",
                    f"{ref_cdl} {ref_top}", netgen_setup(), out.name, "-json"],
                   cwd=wd, log=wd / "netgen.log")
    text = out.read_text(errors="replace") if out.exists() else ""
    js = None
    if jsf.exists():
        try:
            js = json.loads(jsf.read_text())
        except json.JSONDecodeError:
            js = None
    p = parse_netgen(text, js)
    p["port_differences"] = port_differences(subckt_ports(layout_spice, layout_top),
                                             subckt_ports(ref_cdl, ref_top))
    if p["port_differences"]:
        p["pins_ok"] = False
    passed, count = verdict(p)
    res = CheckResult("lvs", layout_top, passed=passed, count=count, seconds=run.seconds,
                      workdir=wd, details={**p, "report_file": out, "json_file": jsf,
                                           "ref": str(ref_cdl), "ref_top": ref_top})
    lines = [f"layout: {layout_spice} ({layout_top})", f"reference: {ref_cdl} ({ref_top})",
             f"final result lines: {p['final']}",
             f"'{MATCH_LINE}' present: {p['matched_line']}",
             f"badnets={p['badnets']} badelements={p['badelements']} "
             f"property_errors={p['property_errors']} pins_ok={p['pins_ok']} json_ok={p['json_ok']}"]
    lines += [f"report says: {b}" for b in p["bad_text"]]
    lines += [f"port {d}" for d in p["port_differences"]]
    for c in p["cells"]:
        for k in ("badnets", "badelements", "properties"):
            if c[k]:
                lines.append(f"{c['name']} {k}: {json.dumps(c[k])[:2000]}")
    write_report(res, lines)
    return res
