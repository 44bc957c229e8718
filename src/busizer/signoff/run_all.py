"""Run every sign-off check on the cells of some GDS files.

    python -m busizer.signoff.run_all build/gds/busizer__inv_1.gds ... [--cdl FILE ...]

Per top cell: one Magic process (DRC + LVS/PEX extraction), KLayout DRC,
no-kit-cell, netgen LVS against the first reference CDL that defines the cell,
and (inverter/buffer/PFAL buffer cells) the extracted transient at tt and ss.
Writes build/reports/signoff_summary.txt.
"""
from __future__ import annotations

import argparse
import re
from pathlib import Path

import gdstk

from .common import reports_dir
from .klayout_drc import klayout_drc
from .lvs import lvs
from .magic import magic_drc_extract
from .no_kit_cell import no_kit_cell
from .spice import sim_pfal, sim_static


def find_ref(cdls, top):
    """(file, subckt name) of the reference; also accepts the short name (busizer.names)."""
    from ..names import short
    for n in dict.fromkeys([top, short(top)]):
        for f in cdls:
            if re.search(rf"^\.subckt\s+{re.escape(n)}\s", Path(f).read_text(), re.M | re.I):
                return Path(f), n
    return None, None


def _ref_has_devices(ref: Path, name: str) -> bool:
    m = re.search(rf"^\.subckt\s+{re.escape(name)}\s.*?^\.ends", ref.read_text(), re.M | re.S | re.I)
    return bool(m and re.search(r"^\s*[xXmM]\S*\s", m.group(0), re.M))


def sim_kind(top: str, ports: list[str]):
    if "PC" in ports and {"A", "A_N", "Y", "Y_N"} <= set(ports) and "pfal_buf_" in top:
        return "pfal"
    if set(ports) <= {"A", "Y", "VPWR", "VGND", "VPB", "VNB"} and {"A", "Y"} <= set(ports):
        return "inv" if "inv" in top else ("buf" if "buf" in top else None)
    return None


def run_cell(gds: Path, top: str, cdls) -> list:
    from .spice import subckt_ports
    out = []
    d, e = magic_drc_extract(gds, top)
    out += [d, e]
    out.append(klayout_drc(gds, top))
    out.append(no_kit_cell(gds, top))
    ref, ref_top = find_ref(cdls, top)
    if ref and e.passed and e.details.get("lvs_devices", 0) == 0 and not _ref_has_devices(ref, ref_top):
        print(f"lvs {top}: SKIPPED (no devices in layout nor reference; netgen cannot compare)")
        ref = None
    if e.passed and ref:
        out.append(lvs(e.details["lvs_spice"], top, ref, ref_top))
    if e.passed and e.details.get("pex_spice"):
        kind = sim_kind(top, subckt_ports(e.details["pex_spice"], top))
        if kind == "pfal":
            out.append(sim_pfal(e.details["pex_spice"], top))
        elif kind:
            out.append(sim_static(e.details["pex_spice"], top, kind=kind))
    return out


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument("gds", nargs="+")
    ap.add_argument("--cdl", nargs="*", default=[])
    ap.add_argument("--top", nargs="*", default=None, help="only these cells")
    a = ap.parse_args(argv)
    lines = []
    for g in a.gds:
        g = Path(g).resolve()
        tops = [c.name for c in gdstk.read_gds(str(g)).top_level()]
        for t in tops:
            if a.top and t not in a.top:
                continue
            for r in run_cell(g, t, a.cdl):
                s = r.summary()
                print(s, flush=True)
                lines.append(f"{g.name}: {s}")
    (reports_dir() / "signoff_summary.txt").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
