"""KLayout batch DRC with the kit's sky130A_mr.drc deck plus the kit's
pin_label_purposes_overlapping_drawing.rb.drc; counts come from the
report databases (.lyrdb XML), never from exit codes or logs."""
from __future__ import annotations

import os
import xml.etree.ElementTree as ET
from pathlib import Path

from .common import CheckResult, run_tool, tech_dir, work_dir, write_report

# Every rule group on. Without these the deck runs and checks nothing.
RULE_GROUPS = ("feol", "beol", "offgrid", "seal", "floating_met")


def mr_deck() -> Path:
    return tech_dir() / "klayout" / "drc" / "sky130A_mr.drc"


def pin_deck() -> Path:
    return tech_dir() / "klayout" / "drc" / "pin_label_purposes_overlapping_drawing.rb.drc"


def default_threads() -> int:
    """The CPUs this process may run on (a worker pinned to one CPU gets one
    thread), at most 8."""
    return max(1, min(8, len(os.sched_getaffinity(0))))


def parse_lyrdb(path) -> dict:
    """Return {'top': str, 'categories': {name: description}, 'counts': {name: n}, 'total': n}.

    Item categories are written like 'm1.2' (quoted, dotted for sub-categories)."""
    root = ET.parse(path).getroot()
    top = (root.findtext("top-cell") or "").strip()
    cats: dict[str, str] = {}

    def walk(el, prefix=""):
        for c in el.findall("category"):
            name = (c.findtext("name") or "").strip().strip("'")
            full = f"{prefix}{name}"
            cats[full] = (c.findtext("description") or "").strip()
            sub = c.find("categories")
            if sub is not None:
                walk(sub, full + ".")

    cs = root.find("categories")
    if cs is not None:
        walk(cs)
    counts: dict[str, int] = {}
    items = root.find("items")
    total = 0
    if items is not None:
        for it in items.findall("item"):
            cat = (it.findtext("category") or "").strip().replace("'", "")
            counts[cat] = counts.get(cat, 0) + 1
            total += 1
    return {"top": top, "categories": cats, "counts": counts, "total": total}


def _run_deck(deck: Path, gds: Path, top: str, report: Path, wd: Path, extra: dict, tag: str):
    if report.exists():
        report.unlink()
    argv = ["klayout", "-b", "-r", deck]
    for k, v in extra.items():
        argv += ["-rd", f"{k}={v}"]
    run = run_tool(argv, cwd=wd, log=wd / f"{tag}.log")
    parsed = None
    err = None
    if report.exists():
        try:
            parsed = parse_lyrdb(report)
        except ET.ParseError as e:  # truncated report = failed run
            err = f"unreadable report {report}: {e}"
    else:
        err = f"no report written (rc={run.returncode}); see {wd / (tag + '.log')}"
    if parsed and parsed["top"] != top:
        err = f"report top cell {parsed['top']!r} != {top!r}"
    return run, parsed, err


def klayout_drc(gds, top: str, threads: int | None = None) -> CheckResult:
    gds = Path(gds).resolve()
    thr = threads or default_threads()
    wd = work_dir("klayout_drc", top, gds, RULE_GROUPS)
    mr_rep = wd / f"{top}.mr.lyrdb"
    pin_rep = wd / f"{top}.pin.lyrdb"
    # NB: the deck reads $top_cell (not $topcell: an unknown -rd is silently ignored
    # and the deck then falls back to the layout's single top cell).
    mr_args = {"input": gds, "top_cell": top, "report": mr_rep, "thr": thr}
    mr_args.update({g: 1 for g in RULE_GROUPS})
    r1, p1, e1 = _run_deck(mr_deck(), gds, top, mr_rep, wd, mr_args, "mr")
    # the pin script reads $input $top_cell_name $report $threads
    r2, p2, e2 = _run_deck(pin_deck(), gds, top, pin_rep, wd,
                           {"input": gds, "top_cell_name": top, "report": pin_rep,
                            "threads": thr}, "pin")
    errors = [e for e in (e1, e2) if e]
    counts = {}
    for tag, p in (("mr", p1), ("pin", p2)):
        if p:
            for k, n in p["counts"].items():
                counts[f"{tag}:{k}"] = n
    total = sum(counts.values())
    res = CheckResult("klayout_drc", top, passed=not errors and total == 0, count=total,
                      seconds=r1.seconds + r2.seconds, workdir=wd,
                      details={"counts": counts, "errors": errors,
                               "seconds_mr": r1.seconds, "seconds_pin": r2.seconds,
                               "threads": thr,
                               "mr_report": mr_rep, "pin_report": pin_rep,
                               "descriptions": {**{f"mr:{k}": v for k, v in (p1 or {}).get("categories", {}).items()},
                                                **{f"pin:{k}": v for k, v in (p2 or {}).get("categories", {}).items()}}})
    lines = [f"sky130A_mr.drc ({r1.seconds:.1f}s, thr={thr}): "
             f"{p1['total'] if p1 else 'NO REPORT'} items; groups: {', '.join(RULE_GROUPS)}",
             f"pin_label_purposes_overlapping_drawing ({r2.seconds:.1f}s): "
             f"{p2['total'] if p2 else 'NO REPORT'} items"]
    lines += [f"ERROR: {e}" for e in errors]
    for k, n in sorted(counts.items()):
        lines.append(f"{n:6d}  {k}  {res.details['descriptions'].get(k, '')}")
    write_report(res, lines)
    return res
