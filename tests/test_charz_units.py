"""Fast checks of the characteriser's pieces: the clock, the cell models,
the raw-file reader and the measurement helpers (no simulator)."""
import numpy as np
import pytest

from busizer.charz import RAMPS, FourPhaseClock, cell_model
from busizer.charz.clock import pwl
from busizer.charz.measure import Wave
from busizer.charz.raw import read_raw


def test_fixed_ramps_span_10x_and_period_is_four_ramps():
    assert len(RAMPS) == 3
    assert RAMPS[-1] / RAMPS[0] == pytest.approx(10)
    assert RAMPS[1] == pytest.approx((RAMPS[0] * RAMPS[2]) ** 0.5)
    for r in RAMPS:
        ck = FourPhaseClock(r)
        assert ck.period == pytest.approx(4 * r)
        assert ck.hold == ck.wait == r
        # 90 degrees apart: phase n+1 evaluates while phase n holds
        tr0, tr1 = ck.trapezoid(0.0), ck.trapezoid(ck.shift(1))
        assert tr1[0][0] == pytest.approx(tr0[1][0]) and tr1[1][0] == pytest.approx(tr0[2][0])


def test_pwl_refuses_a_step():
    with pytest.raises(ValueError):
        pwl([(1e-9, 0.0), (1e-9, 1.8)])


@pytest.mark.parametrize("name,vec,out", [
    ("pfal_buf_1", {"A": 1}, {"Y": 1}),
    ("pfal_mux2_1", {"A0": 0, "A1": 1, "S": 1}, {"Y": 1}),
    ("pfal_mux2_1", {"A0": 0, "A1": 1, "S": 0}, {"Y": 0}),
    ("pfal_fa_1", {"A": 1, "B": 1, "CIN": 0}, {"SUM": 0, "COUT": 1}),
    ("pfal_buf_2", {"A": 0}, {"Y": 0}),
    ("conv_1", {"D": 1}, {"Y": 1}),
    ("sense_1", {"A": 0}, {"Q": 0}),
])
def test_cell_models_follow_busizer_cells(name, vec, out):
    assert cell_model(name).function(vec) == out


def test_every_vector_is_walked():
    assert len(cell_model("pfal_fa_1").vectors()) == 8


def _write_raw(path, names, data, binary=True):
    head = ["Title: t", "Date: d", "Plotname: Transient Analysis", "Flags: real",
            f"No. Variables: {len(names)}", f"No. Points: {len(data)}", "Variables:"]
    head += [f"\t{i}\t{n}\tvoltage" for i, n in enumerate(names)]
    if binary:
        path.write_bytes(("\n".join(head) + "\nBinary:\n").encode() + np.asarray(data, "<f8").tobytes())
    else:
        body = "".join(f" {i}\t" + "\n".join(f"\t{float(v):.17g}" for v in row) + "\n" for i, row in enumerate(data))
        path.write_text("\n".join(head) + "\nValues:\n" + body)


@pytest.mark.parametrize("binary", [True, False])
def test_raw_reader(tmp_path, binary):
    t = np.linspace(0, 1e-9, 11)
    data = np.stack([t, 2 * t, -t], axis=1)
    p = tmp_path / "x.raw"
    _write_raw(p, ["time", "v(a)", "vpc#branch"], data, binary)
    w = read_raw(p)
    assert set(w) == {"time", "v(a)", "i(vpc)"}
    assert np.allclose(w["i(vpc)"], -t)


def test_wave_integral_and_crossing():
    t = np.linspace(0, 1.0, 101)
    w = Wave({"time": t, "v(a)": t.copy()})
    assert w.integral(w("v(a)"), 0.25, 0.75) == pytest.approx(0.25, rel=1e-9)
    assert w.first_cross_up(w("v(a)"), 0.0, 1.0, 0.905) == pytest.approx(0.905)
    assert w.first_cross_up(w("v(a)"), 0.0, 0.5, 0.9) is None
