"""Issue 18: a clocked cell's Liberty energy is its dissipation per cycle
(own PC and VPWR energy + energy in through its input pins - energy out
through its output pins), which adds over any partition of a block. A mixed
pipeline of extracted cells (busizer.charz.additivity) is simulated once per
ramp with every pin on an ammeter by `busizer characterise` and kept in the
committed record; its total energy must equal the sum of its cells'
measured dissipation (conservation, also checked here on short runs of the
same deck), and the sum of its cells' Liberty dissipation at their actual
loads must be within 5 % of it (additivity). The same run checks every
stage's function in every cycle."""
import functools
from pathlib import Path

import pytest

from conftest import need_tool, record

import busizer.charz.additivity as pb
from busizer.charz.cellmodel import cell_model
from busizer.charz.clock import SPECIFIED_RAMPS, pvt
from busizer.names import full, pfal_base

ROOT = Path(__file__).resolve().parents[1]
LIB_TT = ROOT / "lib" / f"busizer__{pvt('tt').tag}.lib"
RAMPS = {f"{r * 1e9:.3g}ns": r for r in SPECIFIED_RAMPS}       # 3.16 and 10 ns


@functools.lru_cache(maxsize=None)
def _block(ramp: float, cycles: int = pb.CYCLES):
    plan, w = pb.simulate(ramp, "tt", cycles, tag="block")
    return plan, w, pb.energies(plan, w), pb.function_violations(plan, w)


def block(ramp: float, kit, **kw):
    need_tool("magic")          # the extraction (cached under build/charz/netlists)
    need_tool("ngspice")
    return _block(ramp, **kw)


# ---------------------------------------------------------------- the block itself

def test_block_holds_the_named_cells_and_is_balanced():
    core = pb.block_cells()
    cells = {i.cell for i in core}
    assert {"pfal_fa_1", "pfal_xor2_1", "pfal_buf_1"} <= cells
    x2 = [i for i in core if pfal_base(i.cell) and pfal_base(i.cell)[1] == 2]
    assert x2, "no x2 cell in the block"
    rd = pb.readers()
    for i in x2:
        for s in i.outputs.values():
            assert len(rd.get(s, [])) == 4, f"{i.name} ({i.cell}) drives {len(rd.get(s, []))} PFAL loads, not 4"
    stage_of = {s: i.stage for i in pb.BLOCK for s in i.outputs.values()}
    for x in pb.INPUTS:
        stage_of[x] = -1
        assert all(j.cell == "pfal_buf_1" and j.harness for j, _ in rd[x]), \
            f"input {x} must enter through a harness pfal_buf_1"
    for i in pb.BLOCK:
        assert set(i.inputs) == set(cell_model(i.cell).inputs), i.name
        assert set(i.outputs) == set(cell_model(i.cell).outputs), i.name
        for s in i.inputs.values():
            # every stage reads the stage before it: on the phase before its own
            assert stage_of[s] == i.stage - 1, f"{i.name} reads {s} from stage {stage_of[s]}"
    # the harness is the library bench's: block inputs from driver bufs,
    # every block output the block does not read into one buf load
    for i in core:
        for s in i.inputs.values():
            drv = next(j for j in pb.BLOCK if s in j.outputs.values())
            assert not drv.harness or drv.cell == "pfal_buf_1"
        for s in i.outputs.values():
            r = rd.get(s, [])
            assert r and (any(not j.harness for j, _ in r) or
                          [(j.cell, j.harness) for j, _ in r] == [("pfal_buf_1", True)]), (i.name, s)
    # the two copies put every cell once on each side of the cheap/dear
    # alternation: the same cells, one stage apart
    a = sorted((i.name[:-1], i.cell, i.stage) for i in core if i.name.endswith("A"))
    b = sorted((i.name[:-1], i.cell, i.stage - 1) for i in core if i.name.endswith("B"))
    assert a == b and len(a) == len(pb.CORE)


def test_data_is_seeded_and_long_enough():
    n = pb.WARMUP + pb.CYCLES
    assert pb.CYCLES >= 32
    assert pb.data(n) == pb.data(n)
    assert pb.data(n, seed=pb.SEED + 1) != pb.data(n)
    for x, bits in pb.data(n).items():
        assert 0 < sum(bits) < n, f"input {x} never toggles"


def test_expected_values_are_the_cells_functions():
    bits = {"a": [1, 0], "b": [1, 1], "c": [1, 0], "d": [1, 1]}
    v = pb.expected(bits)
    # cycle 0: x1 = 1^1 = 0, g1 = 1&1 = 1, k1 = 1 -> fa(0, 1, 1): sum 0, carry 1
    for t in pb.COPIES:
        assert tuple(v[s + t][0] for s in ("x1", "g1", "k1", "s3", "co3", "z3")) == (0, 1, 1, 0, 1, 0)
    # cycle 1: x1 = 0^1 = 1, g1 = 0&1 = 0, k1 = 0 -> fa(1, 0, 0): sum 1, carry 0
    for t in pb.COPIES:
        assert tuple(v[s + t][1] for s in ("x1", "g1", "k1", "s3", "co3", "z3")) == (1, 0, 0, 1, 0, 0)


def test_every_load_within_max_capacitance():
    """Each output pair's load in the block (the Liberty capacitances of the
    pins that read it) within its max_capacitance."""
    lib = pb.read_liberty(LIB_TT)
    core = {i.name for i in pb.block_cells()}
    for name, loads in pb.pair_loads(lib).items():
        if name not in core:
            continue
        i = next(i for i in pb.BLOCK if i.name == name)
        for y, c in loads.items():
            for rail in (y, y + "_N"):
                mc = lib[full(i.cell)][rail].max_capacitance
                assert float(f"{c:.5g}") <= mc, f"{name} ({i.cell}) {rail}: {c * 1e3:.4g} fF > {mc * 1e3:.4g} fF"


# ---------------------------------------------------------------- the 5 % gate

@pytest.mark.parametrize("off,ok", [(+0.049, True), (-0.049, True), (+0.051, False), (-0.051, False)],
                         ids=["above-inside", "below-inside", "above-outside", "below-outside"])
def test_within_gate(off, ok):
    total = 123.4
    assert pb.within(total * (1 + off), total, 0.05) is ok
    assert pb.within(-total * (1 + off), -total, 0.05) is ok


# ---------------------------------------------------------------- the Liberty reader

_HEAD = """library (frag) {
  capacitive_load_unit (1, pf) ;
  power_lut_template (busizer_pc_power) {
    variable_1 : input_transition_time ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("1.8974, 6") ;
    index_2 ("0.002, 0.012") ;
  }
  power_lut_template (busizer_pc_energy) {
    variable_1 : input_transition_time ;
    index_1 ("1.8974, 6") ;
  }
"""


def _out_pin(name, max_cap, rows, index_1=None, index_2=None):
    idx = "".join(f' {k} ("{v}") ;' for k, v in (("index_1", index_1), ("index_2", index_2)) if v)
    vals = ", \\\n".join(f'"{r}"' for r in rows)
    zeros = ", ".join(['"' + ", ".join("0" for _ in rows[0].split(",")) + '"'] * len(rows))
    return f"""    pin ("{name}") {{
      direction : output ;
      max_capacitance : {max_cap} ;
      internal_power () {{
        related_pin : "PC" ;
        rise_power (busizer_pc_power) {{{idx}
          values ( \\
            {vals} ) ;
        }}
        fall_power (busizer_pc_power) {{{idx}
          values ( {zeros} ) ;
        }}
      }}
    }}
"""


def _in_pin(name, cap):
    return f'    pin ("{name}") {{\n      direction : input ;\n      capacitance : {cap} ;\n    }}\n'


def _pc_pin(values):
    return (f'    pin ("PC") {{\n      direction : input ;\n      clock : true ;\n      capacitance : 0.01 ;\n'
            f'      internal_power () {{\n        rise_power (busizer_pc_energy) {{\n'
            f'          values ("{values}") ;\n        }}\n      }}\n    }}\n')


def _fragment(tmp_path, old=False) -> Path:
    """Hand-made: a buf on the full axes, a full adder cut to 6 ns and its
    first load point, and a cell whose max_capacitance lies past its axis."""
    buf = [("Y", 0.012, ["0.003, 0.005", "0.002, 0.0036"]), ("Y_N", 0.012, ["0.003, 0.005", "0.002, 0.0036"])]
    text = _HEAD + '  cell ("busizer__pfal_buf_1") {\n' + _in_pin("A", 0.0021) + _in_pin("A_N", 0.0019)
    if not old:
        text += "".join(_out_pin(*p) for p in buf)
    else:
        text += '    pin ("Y") {\n      direction : output ;\n      max_capacitance : 0.012 ;\n    }\n'
    text += _pc_pin("0.0025, 0.0017") + "  }\n"
    text += '  cell ("busizer__pfal_fa_1") {\n' + "".join(_in_pin(p, 0.004) for p in ("A", "A_N", "B", "B_N"))
    for y, e in (("SUM", "0.011"), ("COUT", "0.009")):
        for rail in (y, y + "_N"):
            text += _out_pin(rail, 0.002, [e], index_1="6", index_2="0.002")
    text += _pc_pin("0.03, 0.025") + "  }\n"
    text += '  cell ("busizer__pfal_xor2_1") {\n'
    for rail in ("Y", "Y_N"):
        text += _out_pin(rail, 0.022, ["0.004, 0.006", "0.003, 0.004"])
    text += "  }\n}\n"
    f = tmp_path / ("old.lib" if old else "frag.lib")
    f.write_text(text)
    return f


R316, R10 = SPECIFIED_RAMPS


def test_reader_on_the_table_points(tmp_path):
    lib = pb.read_liberty(_fragment(tmp_path))
    assert lib["busizer__pfal_buf_1"]["A"].capacitance == pytest.approx(0.0021)
    assert pb.dissipation_fj(lib, "pfal_buf_1", R316, {"Y": 0.002}) == pytest.approx(3.0)
    assert pb.dissipation_fj(lib, "pfal_buf_1", R316, {"Y": 0.012}) == pytest.approx(5.0)
    assert pb.dissipation_fj(lib, "pfal_buf_1", R10, {"Y": 0.002}) == pytest.approx(2.0)


def test_reader_interpolates_and_extrapolates_the_load(tmp_path):
    lib = pb.read_liberty(_fragment(tmp_path))
    assert pb.dissipation_fj(lib, "pfal_buf_1", R10, {"Y": 0.007}) == pytest.approx(2.8)
    # below the first load point: linear extrapolation (within max_capacitance)
    assert pb.dissipation_fj(lib, "pfal_buf_1", R10, {"Y": 0.001}) == pytest.approx(1.84)
    # past the last point, up to max_capacitance 22 fF
    assert pb.dissipation_fj(lib, "pfal_xor2_1", R316, {"Y": 0.017}) == pytest.approx(7.0)


def test_reader_refuses_a_load_past_max_capacitance(tmp_path):
    lib = pb.read_liberty(_fragment(tmp_path))
    with pytest.raises(pb.LibertyLookupError, match="max_capacitance"):
        pb.dissipation_fj(lib, "pfal_buf_1", R10, {"Y": 0.0121})


def test_reader_sums_the_output_pairs_of_a_cut_table(tmp_path):
    lib = pb.read_liberty(_fragment(tmp_path))
    # the cut table's own index_1 (6 ns) and index_2 (2 fF): SUM 11 + COUT 9 fJ
    assert pb.dissipation_fj(lib, "pfal_fa_1", R10, {"SUM": 0.002, "COUT": 0.002}) == pytest.approx(20.0)


def test_reader_fails_on_a_ramp_missing_from_a_cut_table(tmp_path):
    lib = pb.read_liberty(_fragment(tmp_path))
    with pytest.raises(pb.LibertyLookupError, match=r"PC transition 1\.8974 ns .*not in the table"):
        pb.dissipation_fj(lib, "pfal_fa_1", R316, {"SUM": 0.002, "COUT": 0.002})


def test_reader_fails_on_the_old_convention(tmp_path):
    lib = pb.read_liberty(_fragment(tmp_path, old=True))
    with pytest.raises(pb.LibertyLookupError, match="not in the Liberty"):
        pb.dissipation_fj(lib, "pfal_buf_1", R10, {"Y": 0.002})
    # what the old convention tabled: the PC pin's own energy, over ramp only
    assert pb.old_pc_energy_fj(lib, "pfal_buf_1", R10) == pytest.approx(1.7)


def test_pair_load_is_the_readers_capacitance(tmp_path):
    lib = pb.read_liberty(_fragment(tmp_path))
    one = (pb.Inst("u", "pfal_buf_1", 0, {"A": "a"}, {"Y": "y"}),
           pb.Inst("v", "pfal_buf_1", 1, {"A": "y"}, {"Y": "z"}),
           pb.Inst("w", "pfal_buf_1", 1, {"A": "y"}, {"Y": "q"}))
    loads = pb.pair_loads(lib, one)
    # two buf inputs (2.1 and 1.9 fF per rail, mean 2 fF) each; terminals end in the capacitor
    assert loads["u"]["Y"] == pytest.approx(0.004)
    assert loads["v"]["Y"] == pytest.approx(pb.TERMINAL_CAP_FF * 1e-3)


# ---------------------------------------------------------------- the simulated block
#
# The block is measured whole over its CYCLES of seeded data by `busizer
# characterise` and kept in the committed record (charz.record.additivity):
# the figures below are read from there. The bookkeeping itself (every pin
# on an ammeter, conservation, a damaged copy caught) is checked here on
# SHORT-cycle runs of the same deck, which hold for any number of cycles.

SHORT = 4


def _recorded(ramp: float) -> dict:
    from busizer.charz import record as charz_record
    return charz_record.additivity()[f"{ramp * 1e9:.3g}"]


@pytest.mark.parametrize("ramp", list(RAMPS.values()), ids=list(RAMPS))
def test_energy_conservation(ramp, kit):
    """Block total (every PC and VPWR source and the ideal input sources) =
    the cells' measured dissipation + the terminal capacitors' energy: the
    same saved branch currents on both sides (busizer.charz.additivity's
    docstring), on a short run here and as the record's full run kept it."""
    plan, _, e, _ = block(ramp, kit, cycles=SHORT)
    got = sum(e["cells"].values()) + e["caps"]
    assert abs(got - e["total"]) <= pb.CONSERVATION_TOL * abs(e["total"]), \
        f"block {e['total']:.6f} fJ/cycle, cells + capacitors {got:.6f}"
    rec = _recorded(ramp)
    assert rec["cycles"] == pb.CYCLES and rec["conservation"] <= pb.CONSERVATION_TOL, rec["conservation"]


def test_conservation_catches_a_forgotten_pin(kit):
    """Damaged bookkeeping: the pin with the least energy left out of its
    cell's sum breaks the balance."""
    plan, _, e, _ = block(SPECIFIED_RAMPS[-1], kit, cycles=SHORT)
    # the least of the pins that carry energy (a harness load's open output
    # carries none)
    carrying = {k: v for k, v in e["pins"].items() if abs(v) > 1e3 * pb.CONSERVATION_TOL * abs(e["total"])}
    pin = min(carrying, key=lambda k: abs(carrying[k]))
    got = sum(e["cells"].values()) - e["pins"][pin] + e["caps"]
    assert abs(got - e["total"]) > pb.CONSERVATION_TOL * abs(e["total"]), pin


@pytest.mark.parametrize("ramp", list(RAMPS.values()), ids=list(RAMPS))
def test_no_cell_dissipation_is_negative(ramp):
    cells = _recorded(ramp)["cells_fj"]
    assert sorted(cells) == sorted(i.name for i in pb.block_cells())
    neg = {n: round(v, 4) for n, v in cells.items() if v < 0}
    assert not neg, f"negative dissipation (fJ/cycle): {neg}"


def _committed(what: str) -> list:
    from busizer.views.unmet import parse
    text = (ROOT / "reports" / "unmet.md").read_text()
    return [r for r in parse(text) if r.what == what and r.cell == "mixed block"]


@pytest.mark.parametrize("ramp", list(RAMPS.values()), ids=list(RAMPS))
def test_every_stage_right_in_every_cycle(ramp):
    """Every stage of the random-data pipeline right in every cycle of the
    record's run, or the failure is a row of the committed unmet list
    (pfal_fa_1 at 3.16 ns keeps SUM at 1 after (1,0,0)->(0,0,0) and
    (0,0,1)->(1,0,1))."""
    rec = _recorded(ramp)
    got = record("additivity")[f"{ramp * 1e9:.3g}"]
    assert got["function"] == rec["function"] and got["first"] == rec["first"]
    if rec["function"]:
        what = (f"function in a random-data pipeline ({rec['cycles']} cycles, seed {pb.SEED}), "
                f"{ramp * 1e9:.3g} ns ramp")
        assert _committed(what), f"{rec['function']} violation(s), no committed row; first: {rec['first']}"


def _swapped_block(tmp_path, ramp: float, cycles: int):
    """A deliberate test bug: a copy of the block's deck with x1A's Y and
    Y_N exchanged at the cell (the nets of its two output ammeters),
    simulated in tmp_path; (plan, function violations)."""
    from busizer.charz.measure import Wave
    from busizer.charz.raw import read_raw
    from busizer.signoff.spice import ngspice_batch
    deck = tmp_path / "block.spice"
    plan = pb.write_deck(deck, ramp, "tt", cycles)
    y, yn = plan["pins"][("x1A", "Y")][1], plan["pins"][("x1A", "Y_N")][1]
    text = deck.read_text()
    good = {f"Vam_x1A_y {y} q_x1A_y 0": f"Vam_x1A_y {yn} q_x1A_y 0",
            f"Vam_x1A_y_n {yn} q_x1A_y_n 0": f"Vam_x1A_y_n {y} q_x1A_y_n 0"}
    lines = text.splitlines()
    assert all(lines.count(ln) == 1 for ln in good), "the patch no longer finds x1A's output ammeters"
    deck.write_text("\n".join(good.get(ln, ln) for ln in lines) + "\n")
    run = ngspice_batch(["-r", "block.raw", deck.name], tmp_path, log=tmp_path / "ngspice.log")
    assert run.returncode == 0, f"ngspice failed on the damaged copy (see {tmp_path / 'ngspice.log'})"
    return plan, pb.function_violations(plan, Wave(read_raw(tmp_path / "block.raw")))


def test_a_swapped_pair_is_caught(kit, tmp_path):
    """Damaged copy: x1A's output rails exchanged at the cell; its output is
    wrong in every cycle (and so is everything it feeds)."""
    need_tool("ngspice")
    ramp = SPECIFIED_RAMPS[-1]
    plan, bad = _swapped_block(tmp_path, ramp, SHORT)
    cycles = {int(v.split(" cycle ")[1].split(":")[0]) for v in bad if v.startswith("x1A ")}
    assert cycles == set(range(plan["n"])), bad[:6]


@pytest.mark.parametrize("ramp", list(RAMPS.values()), ids=list(RAMPS))
def test_additivity(ramp):
    """The block's cells' Liberty dissipation at their actual loads, summed,
    within 5 % of the block's measured total in the record (its cells' own
    energy plus what enters through its inputs minus what leaves through its
    outputs), or the miss is a row of the committed unmet list with its
    number; `busizer views` set the same figures beside the Liberty it
    rendered (record `additivity`)."""
    rec = _recorded(ramp)
    # the Liberty `busizer views --check` rendered in this build from the record
    lib = pb.read_liberty(Path(record("views")["paths"]["lib_tt"]))
    core = [i.name for i in pb.block_cells()]
    got = record("additivity")[f"{ramp * 1e9:.3g}"]
    assert got["block_fj"] == rec["block_fj"]
    assert rec["block_fj"] == pytest.approx(sum(rec["cells_fj"].values()), rel=1e-12)
    what = (f"energy additivity: the block's cells' Liberty dissipation against the block "
            f"measured whole, {ramp * 1e9:.3g} ns ramp")
    try:
        pred = pb.liberty_sum_fj(lib, ramp)
    except pb.LibertyLookupError as err:
        assert got["liberty_fj"] is None and _committed(what), str(err)
        return
    assert set(pred) == set(core)
    total, sum_lib = rec["block_fj"], sum(pred.values())
    assert got["liberty_fj"] == pytest.approx(sum_lib, rel=1e-12)
    assert got["deviation"] == pytest.approx(sum_lib / total - 1, rel=1e-9)
    if not pb.within(sum_lib, total):
        rows = ", ".join(f"{n} {pred[n]:.3f}/{rec['cells_fj'][n]:.3f}" for n in pred)
        assert _committed(what), (f"Liberty sum {sum_lib:.3f} fJ/cycle against block {total:.3f} "
                                  f"({(sum_lib - total) / total:+.1%}), no committed row; per cell "
                                  f"Liberty/measured: {rows}")
