"""``busizer synth``: RTL -> Yosys mapping -> dual rail -> balanced stages
-> structural Verilog, checked by the balance checker before it is written."""
from __future__ import annotations

import os
import tempfile
from dataclasses import dataclass
from pathlib import Path

from .. import names
from ..errors import BusizerError
from . import area, balance, check, netlist, yosys


@dataclass
class SynthResult:
    top: str
    text: str
    balanced: balance.Balanced
    cells: dict[str, int]
    area_um2: float
    checked: check.CheckResult

    def report(self) -> str:
        b = self.balanced
        logic = {k: v for k, v in self.cells.items() if k != names.pfal("buf")}
        lines = ["cells: " + ", ".join(f"{names.full(k)} {v}" for k, v in sorted(self.cells.items()))
                 + f" ({sum(self.cells.values())} instances)"]
        lines.append(f"  logic {sum(v for k, v in logic.items() if k.startswith('pfal_'))} PFAL gates, "
                     f"{self.cells.get(names.pfal('buf'), 0)} balancing buffers")
        lines.append(f"stages: {b.depth} PFAL stages after stage 0 (conv or the input ports, PC0); "
                     f"the last on PC{b.depth % 4}; latency {b.latency_periods} power-clock periods"
                     + ("" if b.depth == b.stats["depth_asap"]
                        else f" (the fan-out limit added {b.depth - b.stats['depth_asap']} stages)"))
        lines.append(f"fan-out limit: {b.fanout_max} input pairs per dual-rail output "
                     f"(largest used {self.checked.max_fanout}; {b.moved} readers moved a stage later for it)")
        saved = b.buffers_full - b.buffers
        lines.append(f"buffers inserted: {b.buffers}; full path balancing (ASAP stages, every edge padded "
                     f"alone, no fan-out limit) would insert {b.buffers_full}: "
                     + (f"{saved} fewer ({100 * saved / b.buffers_full:.0f} %)" if b.buffers_full
                        else "the same") + f"; one shared chain per signal on ASAP stages: {b.buffers_shared_asap}")
        lines.append(f"area: {self.area_um2:.1f} um2 of cells (widths from the LEF, rows "
                     f"{area.ROW_HEIGHT_UM:.2f} um)")
        lines.append(f"check: {self.checked.summary()}")
        return "\n".join(lines)


def synthesize(rtl, top: str, dual_rail_ports: bool = False, slang: bool = False) -> SynthResult:
    rtl = Path(rtl)
    net = yosys.map_rtl(rtl, top, area.pfal_widths_um(), slang=slang)
    bal = balance.balance(net, dual_rail_ports)
    cells = dict(netlist.cell_counts(bal, dual_rail_ports))
    w = area.widths_um()
    area_um2 = sum(w[c] * n for c, n in cells.items()) * area.ROW_HEIGHT_UM
    mode = "dual-rail ports" if dual_rail_ports else "static ports: conv in, sense out"
    header = [f"{top}: PFAL netlist written by busizer synth from {rtl.name} ({mode})",
              f"{bal.depth} stages after stage 0 (PC0), latency {bal.latency_periods} periods, "
              f"fan-out <= {bal.fanout_max}, {bal.buffers} balancing buffers",
              "stage k runs on PC(k mod 4); inversions are exchanged rails"]
    text = netlist.write(bal, dual_rail_ports, header)
    # the netlist is checked as a stranger's would be before anyone sees it
    checked = check.check_text(text, f"synthesized {top}")
    if checked.depth != bal.depth:
        raise BusizerError(f"internal: checker found {checked.depth} stages, synthesis {bal.depth}")
    return SynthResult(top, text, bal, cells, area_um2, checked)


def write_atomic(path: Path, text: str) -> None:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    fd, tmp = tempfile.mkstemp(prefix=f".{path.name}.", dir=path.parent)
    try:
        with os.fdopen(fd, "w") as f:
            f.write(text)
        os.replace(tmp, path)
    except BaseException:
        if os.path.exists(tmp):
            os.unlink(tmp)
        raise


def run(rtl, top: str, out, dual_rail_ports: bool = False, slang: bool = False) -> SynthResult:
    res = synthesize(rtl, top, dual_rail_ports, slang)
    write_atomic(Path(out), res.text)
    print(f"busizer synth: {top} from {Path(rtl).name} -> {out}")
    print(res.report())
    return res
