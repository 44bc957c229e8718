"""Small Magic / KLayout runners for layout checks (not the sign-off harness).

Magic: the GDS is read, the top cell flattened, and the full DRC style run;
errors are counted from ``drc listall why`` (``drc count`` can report 0 while
errors exist). KLayout: the PDK's sky130A_mr.drc deck; items in the report
are counted (the deck exits 0 even when it finds errors).
"""
from __future__ import annotations

import os
import re
import subprocess
import xml.etree.ElementTree as ET
from pathlib import Path


def pdk_tech() -> Path:
    root = os.environ.get("PDK_ROOT", "")
    pdk = os.environ.get("PDK", "sky130A")
    return Path(root) / pdk / "libs.tech"


_MAGIC_DRC = """
gds readonly true
gds read {gds}
load {top}
select top cell
flatten {top}_flat
load {top}_flat
select top cell
drc style drc(full)
drc check
drc catchup
select top cell
set res [drc listall why]
set total 0
puts "BUSIZER_DRC_BEGIN"
foreach {{why boxes}} $res {{
  set n [llength $boxes]
  incr total $n
  puts "WHY\\t$n\\t$why"
}}
puts "BUSIZER_DRC_TOTAL\\t$total"
quit -noprompt
"""


def _run_magic(script: str, cwd: Path, timeout: int = 3600) -> str:
    rc = pdk_tech() / "magic" / "sky130A.magicrc"
    cwd.mkdir(parents=True, exist_ok=True)
    tcl = cwd / "run.tcl"
    tcl.write_text(script)
    proc = subprocess.run(
        ["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(tcl)],
        cwd=cwd, capture_output=True, text=True, timeout=timeout, stdin=subprocess.DEVNULL)
    return proc.stdout + proc.stderr


def magic_drc(gds: Path, top: str, workdir: Path | None = None) -> tuple[int, dict[str, int], str]:
    """(total error count, {reason: count}, raw log)."""
    gds = Path(gds).resolve()
    workdir = Path(workdir or gds.parent / f"magic_{top}")
    log = _run_magic(_MAGIC_DRC.format(gds=gds, top=top), workdir)
    m = re.search(r"BUSIZER_DRC_TOTAL\t(\d+)", log)
    if not m:
        raise RuntimeError(f"magic DRC did not finish:\n{log[-3000:]}")
    why: dict[str, int] = {}
    for line in log.splitlines():
        if line.startswith("WHY\t"):
            _, n, w = line.split("\t", 2)
            why[w] = why.get(w, 0) + int(n)
    return int(m.group(1)), why, log


_MAGIC_EXT = """
gds readonly true
gds read {gds}
load {top}
select top cell
extract all
ext2spice lvs
ext2spice
quit -noprompt
"""


def magic_extract(gds: Path, top: str, workdir: Path | None = None) -> str:
    """Extract with Magic; returns the SPICE text."""
    gds = Path(gds).resolve()
    workdir = Path(workdir or gds.parent / f"ext_{top}")
    log = _run_magic(_MAGIC_EXT.format(gds=gds, top=top), workdir)
    sp = workdir / f"{top}.spice"
    if not sp.exists():
        raise RuntimeError(f"extraction failed:\n{log[-3000:]}")
    return sp.read_text()


def klayout_drc(gds: Path, top: str, report: Path | None = None, timeout: int = 3600) -> tuple[int, dict[str, int]]:
    """Run the PDK KLayout deck; (item count, {category: count})."""
    gds = Path(gds).resolve()
    report = Path(report or gds.with_suffix(".klayout.xml")).resolve()
    deck = pdk_tech() / "klayout" / "drc" / "sky130A_mr.drc"
    cmd = ["klayout", "-b", "-r", str(deck), "-rd", f"input={gds}", "-rd", f"topcell={top}",
           "-rd", f"report={report}", "-rd", "feol=1", "-rd", "beol=1", "-rd", "offgrid=1",
           "-rd", "seal=1", "-rd", "floating_met=1"]
    proc = subprocess.run(cmd, capture_output=True, text=True, timeout=timeout, stdin=subprocess.DEVNULL)
    if not report.exists():
        raise RuntimeError(f"klayout produced no report:\n{proc.stdout[-2000:]}{proc.stderr[-2000:]}")
    root = ET.parse(report).getroot()
    cats: dict[str, int] = {}
    items = root.find("items")
    n = 0
    if items is not None:
        for it in items.findall("item"):
            n += 1
            c = (it.findtext("category") or "").strip("'")
            cats[c] = cats.get(c, 0) + 1
    return n, cats
