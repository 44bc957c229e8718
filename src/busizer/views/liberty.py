"""Minimal Liberty for place and route, rendered from the cell views.

Enough for OpenROAD/OpenSTA to read the netlist, place and route: area,
pg_pins, pin directions, functions derived from the circuits (switch-level
evaluation for static cells, the cell description's expression for PFAL
cells), input capacitance from gate area, and placeholder scalar timing.
PFAL cells carry PC as a ``clock : true`` pin and their outputs time from
the rising edge of PC. NOT characterised: every delay/transition is a
fixed placeholder until the characterised Liberty exists.
"""
from __future__ import annotations

from pathlib import Path

from .. import names
from ..cdl import write_atomic
from .cellview import CLOCK_NETS, POWER_NETS, CellView
from .functions import cell_function, sop  # noqa: F401  (sop re-exported)

VDD = 1.8
COX_FF_PER_UM2 = 8.5          # thin-oxide gate capacitance, placeholder for C_in
PLACEHOLDER_DELAY_NS = 0.1
PLACEHOLDER_SLEW_NS = 0.05

_PG = {"VPWR": "primary_power", "VGND": "primary_ground",
       "VPB": "backup_power", "VNB": "backup_ground"}


def is_pfal(cv: CellView) -> bool:
    return "PC" in cv.pins


def functions(cv: CellView) -> dict[str, str]:
    return cell_function(cv.circuit).outputs


def _q(s: str) -> str:
    return f'"{s}"'


def _timing(related: str, kind: str | None, indent: str) -> list[str]:
    i2 = indent + "  "
    out = [f"{indent}timing () {{", f"{i2}related_pin : {_q(related)} ;"]
    if kind:
        out.append(f"{i2}timing_type : {kind} ;")
    else:
        out.append(f"{i2}timing_sense : non_unate ;")
    for t in ("cell_rise", "cell_fall"):
        out.append(f"{i2}{t} (scalar) {{ values ({_q(str(PLACEHOLDER_DELAY_NS))}) ; }}")
    for t in ("rise_transition", "fall_transition"):
        out.append(f"{i2}{t} (scalar) {{ values ({_q(str(PLACEHOLDER_SLEW_NS))}) ; }}")
    out.append(f"{indent}}}")
    return out


def cell_liberty(cv: CellView) -> str:
    L = [f"  cell ({_q(cv.name)}) {{", f"    area : {cv.area_um2:.4f} ;"]
    if not cv.signal_pins():
        L.append("    dont_touch : true ;")
        L.append("    dont_use : true ;")
    fn = functions(cv) if cv.signal_pins() else {}
    if cell_function(cv.circuit).kind == "sense":
        # set by the true rail, reset by the false rail, holds when both are 0
        L += ['    latch ("IQ", "IQN") {', '      preset : "A" ;', '      clear : "A_N" ;',
              '      clear_preset_var1 : X ;', '      clear_preset_var2 : X ;', "    }"]
    for name, p in cv.pins.items():
        if name in POWER_NETS:
            L += [f"    pg_pin ({_q(name)}) {{", f"      pg_type : {_PG[name]} ;",
                  f"      voltage_name : {_q(name)} ;", "    }"]
    for p in cv.signal_pins():
        L.append(f"    pin ({_q(p.name)}) {{")
        if p.direction == "INPUT":
            L.append("      direction : input ;")
            cap_pf = max(p.antenna_gate_um2 * COX_FF_PER_UM2 / 1000, 0.0005)
            L.append(f"      capacitance : {cap_pf:.5f} ;")
            if p.name in CLOCK_NETS:
                L.append("      clock : true ;")
        elif p.direction == "OUTPUT":
            L.append("      direction : output ;")
            L.append(f"      function : {_q(fn[p.name])} ;")
            L.append("      max_capacitance : 0.2 ;")
            if is_pfal(cv):
                L += _timing("PC", "rising_edge", "      ")
            else:
                for q in cv.signal_pins():
                    if q.direction == "INPUT":
                        L += _timing(q.name, None, "      ")
        else:
            L.append("      direction : inout ;")
        L.append("    }")
    L.append("  }")
    return "\n".join(L) + "\n"


def library_head(name: str, comment: str, opcond: str, process, temp, max_transition,
                 vdd: float = VDD) -> str:
    """The library group's opening, shared by the placeholder and the
    characterised Liberty: units, supplies, one operating condition, the
    thresholds the characteriser measures with (charz.measure)."""
    from ..charz.measure import DELAY_FRAC, SLEW_HI, SLEW_LO
    lo, hi, mid = (f"{x * 100:g}" for x in (SLEW_LO, SLEW_HI, DELAY_FRAC))
    return f"""/* {comment} */
library ({name}) {{
  delay_model : table_lookup ;
  time_unit : "1ns" ;
  voltage_unit : "1V" ;
  current_unit : "1mA" ;
  pulling_resistance_unit : "1kohm" ;
  leakage_power_unit : "1nW" ;
  capacitive_load_unit (1, pf) ;
  nom_process : {process} ;
  nom_temperature : {temp} ;
  nom_voltage : {vdd} ;
  voltage_map (VPWR, {vdd}) ;
  voltage_map (VPB, {vdd}) ;
  voltage_map (VGND, 0) ;
  voltage_map (VNB, 0) ;
  default_operating_conditions : {opcond} ;
  operating_conditions ({opcond}) {{
    process : {process} ;
    temperature : {temp} ;
    voltage : {vdd} ;
  }}
  slew_lower_threshold_pct_fall : {lo} ;
  slew_lower_threshold_pct_rise : {lo} ;
  slew_upper_threshold_pct_fall : {hi} ;
  slew_upper_threshold_pct_rise : {hi} ;
  input_threshold_pct_fall : {mid} ;
  input_threshold_pct_rise : {mid} ;
  output_threshold_pct_fall : {mid} ;
  output_threshold_pct_rise : {mid} ;
  default_max_transition : {max_transition} ;
  default_fanout_load : 1 ;
  default_input_pin_cap : 0.002 ;
  default_output_pin_cap : 0 ;
  default_inout_pin_cap : 0.002 ;
  default_leakage_power_density : 0 ;
"""


def library_liberty(cells: list[CellView], name: str = "busizer") -> str:
    head = library_head(name, "busizer minimal Liberty for place and route; generated, do not edit.\n"
                        "   NOT characterised: delays and transitions are placeholders.",
                        "typical", 1, 25, 1.5)
    return head + "".join(cell_liberty(c) for c in cells + complement_views(cells)) + "}\n"


def complement_views(cells: list[CellView]) -> list[CellView]:
    """NAND2 and its kin for synthesis: the base cell's data under the alias's
    name, functions with the rails exchanged (cell_function knows the alias).
    No LEF macro: the P&R flow maps them back to the base cell."""
    import dataclasses
    from ..cells import COMPLEMENTS
    by_name = {c.name: c for c in cells}
    out = []
    from ..sizing import DRIVES
    for k in DRIVES:                 # every drive: busizer__pfal_nand2_1, .._2
        for alias, base in COMPLEMENTS.items():
            cv = by_name.get(names.full(names.pfal(base, k)))
            if cv is not None:
                name = names.full(names.pfal(alias, k))
                out.append(dataclasses.replace(cv, name=name, circuit=dataclasses.replace(cv.circuit, name=name)))
    return out


def write_liberty(cells: list[CellView], path, name: str = "busizer") -> Path:
    path = Path(path)
    write_atomic(path, library_liberty(cells, name))
    return path
