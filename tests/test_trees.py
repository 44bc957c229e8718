"""Trees from the algebra: every library function, the papers' worked examples."""
import itertools

import pytest

from busizer import evaluate, pfal, slx, trees
from busizer.algebra import H, L, U, V4, Z
from busizer.cells import PFAL_CELLS, PfalCell
from busizer.expr import parse, truth_table
from busizer.netlist import NFET_LVT, Device


@pytest.mark.parametrize("name", list(PFAL_CELLS))
def test_library_tree_is_complete_and_conflict_free(name):
    spec = PFAL_CELLS[name]
    c = pfal.pfal_circuit(name)
    assert evaluate.faults(c, list(spec.inputs), spec.functions()) == []


@pytest.mark.parametrize("name", list(PFAL_CELLS))
def test_every_v4_input_vector_is_reported(name):
    """All of V4 on each input: valid vectors give H/L rails, any U or Z input is not hidden."""
    spec = PFAL_CELLS[name]
    outs = [y for y, _ in spec.outputs]
    rows = evaluate.truth_table(pfal.pfal_circuit(name), list(spec.inputs), outs, values=(U, L, H, Z))
    assert len(rows) == 4 ** len(spec.inputs)
    for vec, hold, _ in rows:
        if all(v in (L, H) for v in vec):
            assert all(v in (L, H) for v in hold.values())


def test_planted_conflict_reports_u_and_names_the_vector():
    spec = PFAL_CELLS["and2"]
    c = pfal.pfal_circuit("and2")
    # an extra switch from PC to Y_N that conducts when A = 1: on A=1 B=1, F = 1
    c.devices.append(Device("XBAD", NFET_LVT, "Y_N", "A", "PC", "VNB", 840, 150))
    msgs = evaluate.faults(c, ["A", "B"], spec.functions())
    assert msgs and all(m.startswith("A=1 B=1:") for m in msgs)
    assert "Y=U" in msgs[0] and "Y_N=U" in msgs[0]


def test_both_high_input_is_u():
    """An invalid dual-rail input (A = A_N = H) drives both rails: U, as the algebra says."""
    c = pfal.pfal_circuit("buf")
    hold, _ = evaluate.evaluate_cycle(c, {"A": H, "A_N": H}, ["Y"])
    assert hold == {"Y": U, "Y_N": U}


def _slx_table(e, names):
    return {bits: slx.evaluate(e, {n: (H if b else L) for n, b in zip(names, bits)})
            for bits in itertools.product((0, 1), repeat=len(names))}


def _want(f, names):
    return {k: (H if v else L) for k, v in truth_table(f, names).items()}


def _tree_table(e, names):
    """slx -> tree (constant sources) -> PFAL circuit -> evaluated Y."""
    g = trees.build_tree(trees.expand_sources(e))
    spec = PfalCell("t", tuple(names), (("Y", "0"),), "")
    c = pfal.Circuit("t", spec.ports())
    c.devices = pfal.latch_devices("Y", 0, pfal.DEFAULT) + pfal.tree_devices(g, pfal.DEFAULT)
    out = {}
    for vec, hold, _ in evaluate.truth_table(c, names, ["Y"]):
        assert hold["Y_N"] == {H: L, L: H}.get(hold["Y"], "bad")
        out[tuple(1 if v is H else 0 for v in vec)] = hold["Y"]
    return out


WORKED = "C & (B | !A & !D | A & D)"  # Hu-Smith Example 2's result
NAMES = ["A", "B", "C", "D"]


def test_hu_smith_example1_switch_level_expression_evaluates_to_example2():
    fs = slx.parse("L * !C # [H * B # (!D * !A # D * A) * !B] * C")  # Fig. 3, Example 1
    assert _slx_table(fs, NAMES) == _want(parse(WORKED), NAMES)
    assert _tree_table(fs, NAMES) == _want(parse(WORKED), NAMES)


def test_hu_smith_example3_expression():
    fs = slx.parse("[H * B # (!A * !D # A * D) * !B] * C # L * !C")
    assert _slx_table(fs, NAMES) == _want(parse(WORKED), NAMES)


def test_worked_function_round_trips():
    f = parse("C · (B + A'D' + AD)".replace("·", "&").replace("A'D'", "A'&D'").replace("AD", "A&D"))
    order = trees.best_order(f, NAMES)
    e = trees.to_slx(trees.shannon(f, order))
    assert _slx_table(e, NAMES) == _want(f, NAMES)
    assert _tree_table(e, NAMES) == _want(f, NAMES)
    assert slx.parse(str(e)) == e  # the printed switch-level expression reads back


FA = ["A", "B", "C"]
SUM_B = "!A&!B&C | !A&B&!C | A&!B&!C | A&B&C"       # Hu-Smith Example 4
CARRY_B = "A&B | A&C | B&C"
CP = "(B & !A | !B & A)"                             # Pedram-Wu Eq. 51
CARRY_PW = f"A & !{CP} | C & {CP}"                   # Eq. 52
SUM_PW = f"C & !{CP} | !C & {CP}"                    # Eq. 53


@pytest.mark.parametrize("boolean,switch_level", [
    (SUM_B, "(!A * !B # A * B) * C # (!A * B # A * !B) * !C"),
    (CARRY_B, "(A * B # L * !B) * !C # (H * B # A * !B) * C"),
    (f"!({SUM_B})", "(A * !B # !A * B) * C # (!A * !B # A * B) * !C"),   # Example 5, inverted
    (f"!({CARRY_B})", "(!A * !B # L * B) * C # (H * !B # !A * B) * !C"),
])
def test_full_adder_switch_level_expressions_of_the_paper(boolean, switch_level):
    f, e = parse(boolean), slx.parse(switch_level)
    assert _slx_table(e, FA) == _want(f, FA)
    assert _tree_table(e, FA) == _want(f, FA)


@pytest.mark.parametrize("boolean", [SUM_B, CARRY_B, SUM_PW, CARRY_PW])
def test_full_adder_round_trips(boolean):
    f = parse(boolean)
    e = trees.to_slx(trees.shannon(f, trees.best_order(f, FA)))
    assert _slx_table(e, FA) == _want(f, FA)
    assert _tree_table(e, FA) == _want(f, FA)


def test_pedram_wu_and_hu_smith_full_adders_agree():
    assert truth_table(parse(SUM_PW), FA) == truth_table(parse(SUM_B), FA)
    assert truth_table(parse(CARRY_PW), FA) == truth_table(parse(CARRY_B), FA)


def test_shared_nodes_between_rails():
    """xor2's decision nodes drive both Y and Y_N: shared, not duplicated."""
    g = pfal.gates(PFAL_CELLS["xor2"])[0].tree
    shared = [n for n in g.nodes if n not in ("PC", "Y", "Y_N")
              if {"Y", "Y_N"} <= set(g.successors(n))]
    assert len(shared) == 2 and g.number_of_edges() == 6


def test_order_choice_is_minimal():
    f = parse("S ? A1 : A0")
    order = trees.best_order(f, ["A0", "A1", "S"])
    assert order[0] == "S"  # select first: 3 decision nodes instead of 4
    assert len(trees.bdd_nodes(trees.shannon(f, order))) == 3
    assert len(trees.bdd_nodes(trees.shannon(f, ["A0", "A1", "S"]))) > 3


def test_constant_function_has_no_tree():
    with pytest.raises(ValueError):
        trees.build_tree(trees.to_slx(trees.shannon(parse("A | !A"), ["A"])))
