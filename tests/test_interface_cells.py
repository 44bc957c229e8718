"""conv and sense on the switch-level evaluator."""
from busizer import evaluate as ev
from busizer.algebra import H, L
from busizer.interface_cells import conv_circuit, sense_circuit


def test_conv_follows_static_input_in_hold_and_resets_low():
    c = conv_circuit()
    for d in (L, H):
        hold, reset = ev.evaluate_cycle(c, {"D": d}, ["Y"])
        assert hold == {"Y": d, "Y_N": {L: H, H: L}[d]}
        assert reset == {"Y": L, "Y_N": L}


def test_sense_captures_in_hold_and_holds_through_reset():
    s = sense_circuit()
    state = {"QB": L, "QI": L, "Q": L}
    for a in (H, L, L, H, H, L):
        state = ev.settle(s, {"A": a, "A_N": {H: L, L: H}[a]}, H, state)
        assert state["Q"] is a
        state = ev.settle(s, {"A": L, "A_N": L}, L, state)  # reset: both rails low
        assert state["Q"] is a
