"""Characterised Liberty, one file per corner, from our own ngspice runs
as the committed characterisation record keeps them (charz.record,
written by `busizer characterise`).

PFAL cells and conv: PC is the clock pin (``clock : true``). Outputs time
from PC's rising edge (``rising_edge``): ``cell_rise`` is PC at 50 % to
the true rail Y at 50 %, ``cell_fall`` is PC at 50 % to the false rail Y_N
at 50 % (the moment the dual-rail output says 0); transitions 20-80 % of
the rail that rises. Y_N pins carry the same arcs with rise and fall
exchanged. Tables run over PC's transition (20-80 %, i.e. 0.6 x the ramp)
and the output load: the load stage (one PFAL buf's measured input
capacitance; four for an x2 cell, charz.bench.FANOUT) alone and with
LOADS_FF[1] more per rail. Only the specified
ramps (>= 3.16 ns) are tabled; every point tabled was functional in
simulation, or nothing is written. Each cell's tables are cut, per corner,
to what was measured to work: a ramp at which it fails with the load
stage alone leaves its PC-transition axis, a heavier load that fails at
any tabled ramp leaves its load axis and max_capacitance (the cut axes are
written as the table's own index_1 / index_2). Every cut point is a row of
reports/unmet.md.

Setup and hold of every data rail against PC's rise come from a search
(charz.constraints: the data edges moved until a vector of the bench's
sequence fails, plus a stated margin; committed as
src/busizer/constraints_record.json by `make constraints`, refused when
stale). Energy: the cell's dissipation per cycle (own PC and VPWR,
drawn minus returned, plus what flows in through its input pins, minus what
flows out through its outputs; charz.measure), over PC's transition and the
load like the delays, as internal_power on the output pins related to PC:
in every cycle exactly one rail of each output pair rises, so each rail's
rise_power is the dissipation over the output pairs and fall_power is 0.
PC carries none. Pin capacitances are the charge each rail drew while its
driver evaluated, over its swing. Leakage is the latched hold state's, mean
over vectors.

The sense latch: A sets Q (preset arc), A_N clears it (clear arc), tables
over the input rail's transition and Q's load. inv_1, buf_1, buf_4:
combinational arcs over input transition x load (charz.static).
"""
from __future__ import annotations

from pathlib import Path

from .. import names
from ..cdl import write_atomic
from ..cells import COMPLEMENTS
from ..charz.bench import BUF_CELL, LOADS_FF, SENSE_LOAD_FF, fanout
from ..charz.clock import SPECIFIED_RAMPS, pvt
from ..charz.measure import SLEW_HI, SLEW_LO
from ..charz.static import STATIC_CHARZ_CELLS
from ..errors import BusizerError
from .cellview import CLOCK_NETS, POWER_NETS, CellView
from .liberty import _PG, complement_views, functions, library_head

CORNER_PROCESS = {"tt": 1.0, "ss": 1.0, "ff": 1.0}   # nom_process label only, as the kit's files


SENSE = "sense_1"


def corner_tag(corner: str) -> str:
    return pvt(corner).tag


def liberty_name(corner: str) -> str:
    return f"{names.LIBRARY}__{corner_tag(corner)}"


def pc_slew_ns(ramp_s: float) -> float:
    return ramp_s * 1e9 * (SLEW_HI - SLEW_LO)


def _num(v: float) -> str:
    return f"{v:.5g}"


def _row(vals) -> str:
    return '"' + ", ".join(_num(v) for v in vals) + '"'


def _table(kind: str, tmpl: str, rows: list[list[float]], i: str, index_1=None, index_2=None) -> list[str]:
    """A table on template `tmpl`; index_1/index_2 override the template's
    axes where this cell's tables are cut to what was measured to work."""
    body = ", \\\n".join(f"{i}    {_row(r)}" for r in rows)
    idx = [f"{i}  index_{k} ({_row(v)}) ;" for k, v in ((1, index_1), (2, index_2)) if v is not None]
    return [f"{i}{kind} ({tmpl}) {{", *idx, f"{i}  values ( \\", f"{body} ) ;", f"{i}}}"]


# ---------------------------------------------------------------------------
# the data of one corner

class CornerData:
    """Characterisation results of one corner, looked up by library cell
    name: the committed record's (charz.record, src/busizer/charz_record/,
    or the record folder `root`)."""

    def __init__(self, corner: str, root: Path | None = None):
        from ..charz import record
        self.corner = corner
        self.root = Path(root) if root else record.RECORD_DIR
        self.pfal: dict[str, list] = {}
        self.static = {}
        for c in record.clocked_cells():
            if record.path(c, self.root).exists():
                self.pfal[c] = record.results(c, corner, self.root)
        for c in STATIC_CHARZ_CELLS:
            if record.path(c, self.root).exists():
                self.static[c] = record.static_result(c, corner, self.root)

    def point(self, cell: str, ramp: float, load: float):
        for r in self.pfal.get(cell, []):
            if abs(r.ramp_ns - ramp * 1e9) < 1e-6 and abs(r.extra_load_ff - load) < 1e-9:
                if not r.functional:
                    raise BusizerError(f"{cell} at {self.corner}, ramp {r.ramp_ns:.3g} ns, +{load:g} fF "
                                       f"is not functional ({r.violations[:2]}): fix the cell before "
                                       f"writing its Liberty")
                return r
        raise BusizerError(f"no characterisation of {cell} at {self.corner}, ramp {ramp * 1e9:.3g} ns, "
                           f"+{load:g} fF in the record {self.root.name}: run `make characterise`")

    def _ok(self, cell: str, ramp: float, load: float) -> bool:
        return any(abs(r.ramp_ns - ramp * 1e9) < 1e-6 and abs(r.extra_load_ff - load) < 1e-9
                   and r.functional for r in self.pfal.get(cell, []))

    def ramps_for(self, cell: str) -> list[float]:
        """The specified ramps tabled for `cell` at this corner: those at
        which it works with the load stage alone. A ramp that fails is left
        out of this corner's tables (and is a row of reports/unmet.md); a
        cell that works at none cannot be shipped."""
        out = [r for r in SPECIFIED_RAMPS if self._ok(cell, r, 0.0)]
        if not out:
            raise BusizerError(f"{cell} at {corner_tag(self.corner)} works at no specified ramp: "
                               "nothing to promise, fix the cell before writing its Liberty")
        return out

    def loads_for(self, cell: str) -> list[float]:
        """The extra loads tabled for `cell` at this corner: the load stage
        alone, plus every heavier point at which the cell works at every
        tabled ramp. A heavier point that fails is left out of this corner's
        tables and its max_capacitance (and is a row of reports/unmet.md)."""
        ramps = self.ramps_for(cell)
        return [cx for cx in LOADS_FF if cx == 0.0 or all(self._ok(cell, r, cx) for r in ramps)]

    def nominal(self, cell: str):
        """The result pin capacitances and leakage are read from: the first
        tabled ramp, the load stage alone."""
        return self.point(cell, self.ramps_for(cell)[0], 0.0)

    def stage_load_pf(self) -> float:
        """Input capacitance of one PFAL buf rail: the load stage of every table."""
        r = self.nominal(BUF_CELL)
        return sum(r.cin_ff.values()) / len(r.cin_ff) / 1000


# ---------------------------------------------------------------------------

def _head(name: str, corner: str, d: CornerData) -> str:
    slews = ", ".join(_num(pc_slew_ns(r)) for r in SPECIFIED_RAMPS)
    base = d.stage_load_pf()
    loads = ", ".join(_num(base + c / 1000) for c in LOADS_FF)
    sense = ", ".join(_num((SENSE_LOAD_FF + c) / 1000) for c in LOADS_FF)
    from ..charz.static import LOADS_FF as SL, SLEWS_NS
    c = pvt(corner)
    head = library_head(
        name, f"busizer characterised Liberty, corner {corner_tag(corner)} ({c.vdd:g} V, {c.temp_c:g} C), from\n"
        "   ngspice runs of the Magic-extracted (R+C) cells under the four-phase power\n"
        "   clock; generated by busizer.views.liberty_charz, do not edit.",
        corner_tag(corner), CORNER_PROCESS[corner], f"{c.temp_c:g}", _num(pc_slew_ns(SPECIFIED_RAMPS[-1])),
        vdd=f"{c.vdd:g}")
    return head + f"""  lu_table_template (busizer_pc_load) {{
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("{slews}") ;
    index_2 ("{loads}") ;
  }}
  lu_table_template (busizer_sense_load) {{
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("{slews}") ;
    index_2 ("{sense}") ;
  }}
  lu_table_template (busizer_pc_constraint) {{
    variable_1 : related_pin_transition ;
    index_1 ("{slews}") ;
  }}
  power_lut_template (busizer_pc_power) {{
    variable_1 : input_transition_time ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("{slews}") ;
    index_2 ("{loads}") ;
  }}
  power_lut_template (busizer_sense_power) {{
    variable_1 : input_transition_time ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("{slews}") ;
    index_2 ("{sense}") ;
  }}
  lu_table_template (busizer_static_load) {{
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("{', '.join(_num(s) for s in SLEWS_NS)}") ;
    index_2 ("{', '.join(_num(c / 1000) for c in SL)}") ;
  }}
"""


def _grid(d: CornerData, cell: str, get) -> list[list[float]]:
    return [[get(d.point(cell, r, c)) for c in d.loads_for(cell)] for r in d.ramps_for(cell)]


def _axes(d: CornerData, cell: str, base_pf: float, own_base: bool = False) -> dict:
    """index_1/index_2 of `cell`'s tables where they differ from the
    template's (own_base: the load stage is not the template's, e.g. an x2
    cell's four PFAL bufs)."""
    ramps, loads = d.ramps_for(cell), d.loads_for(cell)
    out = {}
    if len(ramps) != len(SPECIFIED_RAMPS):
        out["index_1"] = [pc_slew_ns(r) for r in ramps]
    if len(loads) != len(LOADS_FF) or own_base:
        out["index_2"] = [base_pf + c / 1000 for c in loads]
    return out


def _arc_value(res, y: str, key: str) -> float:
    v = res.arcs_ns.get(y, {}).get(key)
    if v is None:
        raise BusizerError(f"{res.cell} {res.corner}: no {key} measured for {y} "
                           f"(ramp {res.ramp_ns:.3g} ns): the vectors never exercise it")
    return v


def _base_and_swap(cv: CellView) -> tuple[str, bool]:
    """Characterised cell of this view and whether its output rails are exchanged."""
    short = names.short(cv.name)
    bd = names.pfal_base(short)
    if bd and bd[0] in COMPLEMENTS:
        return names.pfal(COMPLEMENTS[bd[0]], bd[1]), True
    return short, False


def _energy(res) -> float:
    """The dissipation the Liberty tables (fJ): never below zero, or the
    measurement is wrong and nothing is written."""
    if res.energy_fj < 0:
        raise BusizerError(f"{res.cell} {res.corner} ramp {res.ramp_ns:.3g} ns +{res.extra_load_ff:g} fF: "
                           f"dissipation {res.energy_fj:.3f} fJ below zero: the bench's windows or "
                           "ammeters are wrong; fix the measurement before writing the Liberty")
    return res.energy_fj


def sense_toggle_fj(res) -> float:
    """The sense latch's dissipation per change of Q (charz.measure: what it
    spends over the bench's sequence over the number of changes)."""
    if res.energy_toggle_fj is None:
        raise BusizerError(f"{res.cell} {res.corner}: no change of Q in the bench's sequence")
    if res.energy_toggle_fj < 0:
        raise BusizerError(f"{res.cell} {res.corner}: dissipation per toggle {res.energy_toggle_fj:.3f} fJ "
                           "below zero: fix the measurement before writing the Liberty")
    return res.energy_toggle_fj


def cv_outputs(cv: CellView) -> list[str]:
    """The logical outputs (one per dual-rail pair) of a clocked cell view."""
    return [p.name for p in cv.signal_pins() if p.direction == "OUTPUT" and not p.name.endswith("_N")]


def constraint_ns(cell: str, corner: str, ramp: float, kind: str) -> float:
    """Setup or hold of `cell`'s data pins against PC (ns), from the search's
    committed record (charz.constraints_record; the same on every data pin,
    see charz.constraints). A tabled ramp the search found failing with the
    library's own edges has no constraint: nothing is written."""
    from ..charz.constraints_record import constraint
    ent = constraint(cell, corner, ramp)
    if ent["status"] != "ok":
        raise BusizerError(f"{cell} at {corner_tag(corner)}, ramp {ramp * 1e9:.3g} ns: no searched {kind} "
                           f"({ent['status'][:120]}): fix the cell, or cut the ramp")
    return ent[kind]["ns"]


def _pin_cap_pf(res, pin: str) -> float:
    return res.cin_ff.get(pin, 0.0) / 1000


def _clocked_cell(cv: CellView, d: CornerData, I: str) -> list[str]:
    cell, swapped = _base_and_swap(cv)
    nominal = d.nominal(cell)
    ramps = d.ramps_for(cell)
    # the load stage the cell was characterised with: fanout(cell) PFAL bufs
    base_pf = fanout(cell) * d.stage_load_pf()
    axes = _axes(d, cell, base_pf, own_base=fanout(cell) != 1)
    ramp_axis = {k: v for k, v in axes.items() if k == "index_1"}
    fn = functions(cv)
    L = []
    for p in cv.signal_pins():
        L.append(f"{I}pin (\"{p.name}\") {{")
        if p.name in CLOCK_NETS:
            L += [f"{I}  direction : input ;", f"{I}  clock : true ;",
                  f"{I}  capacitance : {_num(nominal.pc_cap_ff / 1000)} ;"]
        elif p.direction == "INPUT":
            x = p.name[:-2] if p.name.endswith("_N") else p.name
            L += [f"{I}  direction : input ;", f"{I}  capacitance : {_num(_pin_cap_pf(nominal, p.name))} ;"]
            for kind, key in (("setup_rising", "setup"), ("hold_rising", "hold")):
                row = [[constraint_ns(cell, d.corner, r, key) for r in ramps]]
                L += [f"{I}  timing () {{", f'{I}    related_pin : "PC" ;', f"{I}    timing_type : {kind} ;"]
                L += _table("rise_constraint", "busizer_pc_constraint", row, I + "    ", **ramp_axis)
                L += _table("fall_constraint", "busizer_pc_constraint", row, I + "    ", **ramp_axis)
                L.append(f"{I}  }}")
        else:
            y = p.name[:-2] if p.name.endswith("_N") else p.name
            flip = p.name.endswith("_N") != swapped
            rise, fall = ("fall", "rise") if flip else ("rise", "fall")
            loads = d.loads_for(cell)
            L += [f"{I}  direction : output ;", f'{I}  function : "{fn[p.name]}" ;',
                  f"{I}  max_capacitance : {_num(base_pf + loads[-1] / 1000)} ;",
                  f"{I}  timing () {{", f'{I}    related_pin : "PC" ;', f"{I}    timing_type : rising_edge ;"]
            for lib_kind, ours in (("cell_rise", f"{rise}_delay"), ("rise_transition", f"{rise}_tran"),
                                   ("cell_fall", f"{fall}_delay"), ("fall_transition", f"{fall}_tran")):
                L += _table(lib_kind, "busizer_pc_load", _grid(d, cell, lambda res: _arc_value(res, y, ours)),
                            I + "    ", **axes)
            L.append(f"{I}  }}")
            # The cell's dissipation per cycle (own + in - out), over PC's
            # transition and the load like the delays. In every cycle
            # exactly one rail of each output pair rises, so each rail's
            # rise_power is the cell's dissipation over its output pairs and
            # a cycle counts it once per pair.
            n_pairs = len(cv_outputs(cv))
            L += [f"{I}  internal_power () {{", f'{I}    related_pin : "PC" ;']
            L += _table("rise_power", "busizer_pc_power",
                        _grid(d, cell, lambda res: _energy(res) / n_pairs / 1000), I + "    ", **axes)
            L += _table("fall_power", "busizer_pc_power", _grid(d, cell, lambda res: 0.0), I + "    ", **axes)
            L.append(f"{I}  }}")
        L.append(f"{I}}}")
    return L


def _sense_cell(cv: CellView, d: CornerData, I: str) -> list[str]:
    nominal = d.nominal(SENSE)
    axes = _axes(d, SENSE, SENSE_LOAD_FF / 1000)
    L = [f'{I}latch ("IQ", "IQN") {{', f'{I}  preset : "A" ;', f'{I}  clear : "A_N" ;',
         f"{I}  clear_preset_var1 : X ;", f"{I}  clear_preset_var2 : X ;", f"{I}}}"]
    for p in cv.signal_pins():
        L.append(f"{I}pin (\"{p.name}\") {{")
        if p.direction == "INPUT":
            L += [f"{I}  direction : input ;", f"{I}  capacitance : {_num(_pin_cap_pf(nominal, p.name))} ;"]
        else:
            L += [f"{I}  direction : output ;", f'{I}  function : "IQ" ;',
                  f"{I}  max_capacitance : {_num((SENSE_LOAD_FF + d.loads_for(SENSE)[-1]) / 1000)} ;"]
            for rel, kind, sense, edge in (("A", "preset", "positive_unate", "rise"),
                                           ("A_N", "clear", "negative_unate", "fall")):
                L += [f"{I}  timing () {{", f'{I}    related_pin : "{rel}" ;',
                      f"{I}    timing_type : {kind} ;", f"{I}    timing_sense : {sense} ;"]
                L += _table(f"cell_{edge}", "busizer_sense_load",
                            _grid(d, SENSE, lambda res: _arc_value(res, p.name, f"{edge}_delay")), I + "    ",
                            **axes)
                L += _table(f"{edge}_transition", "busizer_sense_load",
                            _grid(d, SENSE, lambda res: _arc_value(res, p.name, f"{edge}_tran")), I + "    ",
                            **axes)
                L.append(f"{I}  }}")
            # its dissipation per change of Q, on the arc that makes it
            for rel, edge in (("A", "rise"), ("A_N", "fall")):
                L += [f"{I}  internal_power () {{", f'{I}    related_pin : "{rel}" ;']
                for e in ("rise", "fall"):
                    L += _table(f"{e}_power", "busizer_sense_power",
                                _grid(d, SENSE, lambda res: sense_toggle_fj(res) / 1000 if e == edge else 0.0),
                                I + "    ", **axes)
                L.append(f"{I}  }}")
        L.append(f"{I}}}")
    return L


def _static_cell(cv: CellView, d: CornerData, I: str) -> list[str]:
    short = names.short(cv.name)
    s = d.static.get(short)
    if s is None:
        raise BusizerError(f"no static characterisation of {short} at {d.corner}: run `busizer views` first")
    if not s.functional:
        raise BusizerError(f"{short} at {d.corner} is not functional: {s.violations[:2]}")
    fn = functions(cv)
    L = []
    for p in cv.signal_pins():
        L.append(f"{I}pin (\"{p.name}\") {{")
        if p.direction == "INPUT":
            L += [f"{I}  direction : input ;", f"{I}  capacitance : {_num(s.cin_ff / 1000)} ;"]
        else:
            ins = [q.name for q in cv.signal_pins() if q.direction == "INPUT"]
            L += [f"{I}  direction : output ;", f'{I}  function : "{fn[p.name]}" ;',
                  f"{I}  max_capacitance : {_num(s.loads_ff[-1] / 1000)} ;"]
            for a in ins:
                L += [f"{I}  timing () {{", f'{I}    related_pin : "{a}" ;',
                      f"{I}    timing_sense : {'negative_unate' if s.inverting else 'positive_unate'} ;"]
                for kind, tab in (("cell_rise", s.cell_rise_ns), ("rise_transition", s.rise_tran_ns),
                                  ("cell_fall", s.cell_fall_ns), ("fall_transition", s.fall_tran_ns)):
                    L += _table(kind, "busizer_static_load", tab, I + "    ")
                L.append(f"{I}  }}")
        L.append(f"{I}}}")
    return L


def _leakage_nw(cv: CellView, d: CornerData) -> float | None:
    short = names.short(cv.name)
    if short in d.static:
        return d.static[short].leakage_nw
    cell, _ = _base_and_swap(cv)
    if cell in d.pfal:
        return d.nominal(cell).leakage_nw
    return None


def cell_liberty(cv: CellView, d: CornerData) -> str:
    I = "    "
    L = [f'  cell ("{cv.name}") {{', f"{I}area : {cv.area_um2:.4f} ;"]
    leak = _leakage_nw(cv, d)
    if leak is not None:
        L.append(f"{I}cell_leakage_power : {_num(leak)} ;")
    if not cv.signal_pins():
        L += [f"{I}dont_touch : true ;", f"{I}dont_use : true ;"]
    for name in cv.pins:
        if name in POWER_NETS:
            L += [f'{I}pg_pin ("{name}") {{', f"{I}  pg_type : {_PG[name]} ;",
                  f'{I}  voltage_name : "{name}" ;', f"{I}}}"]
    short = names.short(cv.name)
    if "PC" in cv.pins:
        L += _clocked_cell(cv, d, I)
    elif short == SENSE:
        L += _sense_cell(cv, d, I)
    elif short in STATIC_CHARZ_CELLS:
        L += _static_cell(cv, d, I)
    else:
        fn = functions(cv) if cv.signal_pins() else {}
        for p in cv.signal_pins():            # tie cells: a constant, no arcs
            L += [f'{I}pin ("{p.name}") {{', f"{I}  direction : output ;",
                  f'{I}  function : "{fn[p.name]}" ;', f"{I}}}"]
    L.append("  }")
    return "\n".join(L) + "\n"


def library_liberty(cells: list[CellView], corner: str, root: Path | None = None) -> str:
    d = CornerData(corner, root)
    return (_head(liberty_name(corner), corner, d)
            + "".join(cell_liberty(c, d) for c in cells + complement_views(cells)) + "}\n")


def write_liberty(cells: list[CellView], corner: str, path, root: Path | None = None) -> Path:
    path = Path(path)
    write_atomic(path, library_liberty(cells, corner, root))
    return path
