"""Setup/hold searched against PC (busizer.charz.constraints): the committed
record is fresh, its numbers hold when simulated again, a record made on
other inputs is refused, and every gate of the module just inside and just
outside its limit."""
import json

import numpy as np
import pytest

from busizer.charz import constraints as cs
from busizer.charz import constraints_record as rec
from busizer.charz import measure as ms
from busizer.charz.cellmodel import cell_model
from busizer.charz.clock import CORNERS, SPECIFIED_RAMPS
from busizer.charz.measure import Wave
from busizer.errors import BusizerError
from conftest import need_tool

R316, R10 = SPECIFIED_RAMPS


def _entry(cell, corner, ramp, path=rec.RECORD):
    need_tool("magic")          # the digests read the cell's extraction
    try:
        return rec.constraint(cell, corner, ramp, path)
    except BusizerError as e:
        pytest.fail(str(e))


# ---------------------------------------------------------------- freshness (CI)

def test_record_covers_every_clocked_cell_and_is_fresh():
    """Every clocked cell at every corner and tabled ramp has an entry
    searched on today's netlists, search and limits."""
    need_tool("magic")
    missing = []
    for cell in cs.clocked_cells():
        for corner in CORNERS:
            for r in SPECIFIED_RAMPS:
                try:
                    rec.constraint(cell, corner, r)
                except BusizerError as e:
                    missing.append(str(e))
    assert not missing, f"{len(missing)} entries refused, first: {missing[0]}"


# ---------------------------------------------------------------- acceptance

def _shifts_from_record(cell, ramp):
    """The bench shifts at the tabled setup and hold and at the first
    failing shift of each, built from the record's numbers."""
    m = cell_model(cell)
    ent = _entry(cell, "tt", ramp)
    assert ent["status"] == "ok", f"{cell} tt {ramp * 1e9:.3g} ns: {ent['status']}"
    out = {}
    for e in cs.EDGES:
        x = ent[e]
        assert x["fail_shift_ns"] is not None, f"{cell} {e}: the search found no failing shift"
        out[f"{e} tabled"] = cs.shift_for(m.kind, e, x["ns"], ramp)
        out[f"{e} first failing"] = cs.Shift(e, x["fail_shift_ns"] * 1e-9)
    return out


def _simulate(cell, ramp, shifts: dict):
    need_tool("ngspice")
    k = cs.copies_per_deck(cell_model(cell))
    names, sh = list(shifts), list(shifts.values())
    viols = []
    for i in range(0, len(sh), k):
        viols += cs.simulate(cell, "tt", ramp, sh[i:i + k])["violations"]
    return dict(zip(names, viols))


# pfal_fa_1 fails at tt and 3.16 ns with the library's own edges (its tt
# Liberty tables 10 ns only); its acceptance runs at 10 ns, and the 3.16 ns
# claim is simulated again below.
ACCEPT = [("pfal_buf_1", R316), ("pfal_xor2_1", R316), ("conv_1", R316), ("pfal_fa_1", R10)]


@pytest.mark.parametrize("cell,ramp", ACCEPT, ids=lambda x: x if isinstance(x, str) else f"{x * 1e9:.3g}ns")
def test_tabled_setup_and_hold_pass_and_first_failing_shift_fails(cell, ramp):
    res = _simulate(cell, ramp, _shifts_from_record(cell, ramp))
    for e in cs.EDGES:
        assert not res[f"{e} tabled"], f"{cell} at its tabled {e}: {res[f'{e} tabled'][:3]}"
        assert res[f"{e} first failing"], f"{cell} at the first failing {e} shift passes every vector"


def test_fa_at_316_fails_with_the_library_edges_as_recorded():
    ent = _entry("pfal_fa_1", "tt", R316)
    if ent["status"] == "ok":
        res = _simulate("pfal_fa_1", R316, _shifts_from_record("pfal_fa_1", R316))
        assert not any(res[f"{e} tabled"] for e in cs.EDGES), res
        return
    res = _simulate("pfal_fa_1", R316, {"nominal": cs.Shift("setup", 0.0)})
    assert res["nominal"], "pfal_fa_1 at tt 3.16 ns passes unshifted, but the record says it fails"


# ---------------------------------------------------------------- stale records

def _copy(tmp_path):
    p = tmp_path / "constraints_record.json"
    p.write_text(rec.RECORD.read_text())
    return p


def test_record_from_the_same_netlists_loads(tmp_path):
    p = _copy(tmp_path)
    assert _entry("pfal_buf_1", "tt", R316, p)["status"] == "ok"


@pytest.mark.parametrize("key", ["cell_extraction", "buf_extraction", "constraints_py", "limits"])
def test_record_from_another_netlist_or_search_is_refused(tmp_path, key):
    need_tool("magic")
    p = _copy(tmp_path)
    doc = json.loads(p.read_text())
    d = doc["entries"]["pfal_xor2_1"]["tt"][cs.ramp_key(R316)]["digests"]
    d[key] = "0" * 64
    p.write_text(json.dumps(doc))
    with pytest.raises(BusizerError) as e:
        rec.constraint("pfal_xor2_1", "tt", R316, p)
    msg = str(e.value)
    assert "\n" not in msg and "stale" in msg and key in msg and "busizer constraints pfal_xor2_1" in msg


def test_missing_entry_is_refused(tmp_path):
    p = _copy(tmp_path)
    doc = json.loads(p.read_text())
    del doc["entries"]["pfal_buf_1"]["ss"]
    p.write_text(json.dumps(doc))
    with pytest.raises(BusizerError, match=r"no entry for pfal_buf_1 ss 3.16 ns.*busizer constraints"):
        rec.constraint("pfal_buf_1", "ss", R316, p)


# ---------------------------------------------------------------- gates: the entry's own numbers

def _synthetic(kind="pfal", ramp=R316, pass_steps=40, fail_steps=41):
    """An entry made up for the gate cases, not the library's numbers."""
    step = cs.FINE_STEP * ramp
    ent = {"status": "ok", "ramp_ns": ramp * 1e9, "margin_ns": cs.margin_s(ramp) * 1e9}
    for e in cs.EDGES:
        ent[e] = {"ns": cs.liberty_ns(kind, cs.Shift(e, pass_steps * step), ramp, cs.margin_s(ramp)),
                  "pass_shift_ns": pass_steps * step * 1e9, "fail_shift_ns": fail_steps * step * 1e9}
    return ent


def test_entry_at_the_margin_rule_and_one_fine_step_is_accepted():
    rec.check_entry("pfal_xor2_1", "tt", R316, _synthetic())
    rec.check_entry("conv_1", "tt", R10, _synthetic("conv", R10, 100, 101))


@pytest.mark.parametrize("d", [-1e-6, 1e-6], ids=["below", "above"])
def test_entry_with_another_margin_is_refused(d):
    ent = _synthetic()
    ent["margin_ns"] += d
    with pytest.raises(BusizerError, match="margin"):
        rec.check_entry("pfal_xor2_1", "tt", R316, ent)


def test_entry_wider_than_one_fine_step_is_refused():
    ent = _synthetic()
    ent["hold"]["fail_shift_ns"] += cs.FINE_STEP * R316 * 1e9 * 1e-6
    with pytest.raises(BusizerError, match="more than one fine step"):
        rec.check_entry("pfal_xor2_1", "tt", R316, ent)


@pytest.mark.parametrize("edge", cs.EDGES)
def test_entry_whose_value_is_not_its_shift_plus_margin_is_refused(edge):
    ent = _synthetic()
    ent[edge]["ns"] -= 1e-6
    with pytest.raises(BusizerError, match="plus the margin"):
        rec.check_entry("pfal_xor2_1", "tt", R316, ent)


# ---------------------------------------------------------------- the edges

@pytest.mark.parametrize("kind,edge,delta", [
    ("pfal", "setup", 0.0), ("pfal", "setup", 0.4), ("pfal", "setup", 1.5),
    ("pfal", "hold", 0.0), ("pfal", "hold", 0.7), ("pfal", "hold", 1.0),
    ("conv", "setup", 0.0), ("conv", "setup", 2.5), ("conv", "hold", 0.0), ("conv", "hold", 2.9)])
def test_liberty_numbers_are_the_simulated_edges(kind, edge, delta):
    """The edge the bench draws crosses 50 % where edge50 says, and
    liberty_ns / shift_for are each other's inverse."""
    r, vdd, te = 10e-9, 1.8, 50e-9
    sh = cs.Shift(edge, delta * r)
    t = np.linspace(te - 6 * r, te + 6 * r, 240001)
    if kind == "pfal":
        pts = cs.pulse(te, r, vdd, sh)
        v = np.interp(t, [p[0] for p in pts], [p[1] for p in pts], left=0, right=0)
    else:
        # D low, up into the cycle (setup) or back down out of it (hold)
        tc = te - r + delta * r if edge == "setup" else te + 3 * r - delta * r
        v = np.interp(t, [tc, tc + cs.CONV_EDGE * r], [0, vdd]) if edge == "setup" else \
            np.interp(t, [tc, tc + cs.CONV_EDGE * r], [vdd, 0])
    half = vdd / 2
    rising = edge == "setup"
    cross = np.nonzero((v[:-1] < half) & (v[1:] >= half))[0] if rising else \
        np.nonzero((v[:-1] >= half) & (v[1:] < half))[0]
    assert len(cross) == 1
    assert t[cross[0]] == pytest.approx(cs.edge50(kind, sh, te, r), abs=r / 2000)
    ns = cs.liberty_ns(kind, sh, r, 0.0)
    assert cs.shift_for(kind, edge, ns, r).delta == pytest.approx(sh.delta, abs=1e-18)


def test_pulse_moved_past_its_fall_drags_the_fall_and_cut_fall_lowers_the_peak():
    r, vdd, te = 1.0, 1.0, 10.0
    assert cs.pulse(te, r, vdd, cs.Shift("setup", 1.5 * r)) == [(10.5, 0), (11.5, 1), (11.5, 1), (12.5, 0)]
    assert cs.pulse(te, r, vdd, cs.Shift("hold", 1.5 * r)) == [(9.0, 0.0), (9.75, 0.75), (10.5, 0.0)]
    # two ramps early: nothing left of the rail in the cell's evaluate (from te)
    assert cs.pulse(te, r, vdd, cs.Shift("hold", 2.0 * r)) == [(9.0, 0.0), (9.5, 0.5), (10.0, 0.0)]


# ---------------------------------------------------------------- gates: the functional limits

def _one_cycle(hi, lo, reset=(0.0, 0.0), vdd=1.8, r=1.0):
    """A made-up run of buf (A=1 expected Y=1): warm-up cycle, then one
    checked cycle evaluating at te=4 with the 1-rail at `hi` and the
    0-rail at `lo` through the hold, both at `reset` at the end of wait."""
    te = 4.0
    t = np.array([0, te, te + r, te + 1.5 * r, te + 2 * r, te + 3 * r, te + 4 * r - r / 20, te + 4 * r])
    y = np.array([0, 0, hi[0], hi[1], hi[1], 0, reset[0], reset[0]])
    yn = np.array([0, 0, lo[0], lo[1], lo[1], 0, reset[1], reset[1]])
    wave = Wave({"time": t, "v(o_y)": y, "v(o_y_n)": yn})
    plan = {"vdd": vdd, "ramp": r, "cycles": [{"t_eval": 0.0, "vector": {"A": 0}, "warmup": True},
                                              {"t_eval": te, "vector": {"A": 1}, "warmup": False}]}
    return cs.violations(plan, cell_model("pfal_buf_1"), wave, {"Y": "o_y", "Y_N": "o_y_n"})


E = 1e-3   # 1 mV either side of a limit


def test_limits_just_inside_pass():
    vdd = 1.8
    assert _one_cycle(hi=(ms.HOLD_HI_MIN * vdd + E, 1.8), lo=(0, 0)) == []
    assert _one_cycle(hi=(1.8, 1.8), lo=(ms.HOLD_LO_MAX * vdd - E, 0)) == []
    assert _one_cycle(hi=(1.8, ms.SWING_MIN * vdd + E), lo=(0, 0)) == []
    assert _one_cycle(hi=(1.8, 1.8), lo=(0, 0), reset=(ms.RESET_MAX * vdd - E, ms.RESET_MAX * vdd - E)) == []


@pytest.mark.parametrize("case", ["hold_hi", "hold_lo", "swing", "reset_hi", "reset_lo"])
def test_limits_just_outside_fail(case):
    vdd = 1.8
    kw = {"hold_hi": dict(hi=(ms.HOLD_HI_MIN * vdd - E, 1.8), lo=(0, 0)),
          "hold_lo": dict(hi=(1.8, 1.8), lo=(ms.HOLD_LO_MAX * vdd + E, 0)),
          "swing": dict(hi=(1.8, ms.SWING_MIN * vdd - E), lo=(0, 0)),
          "reset_hi": dict(hi=(1.8, 1.8), lo=(0, 0), reset=(ms.RESET_MAX * vdd + E, 0)),
          "reset_lo": dict(hi=(1.8, 1.8), lo=(0, 0), reset=(0, ms.RESET_MAX * vdd + E))}[case]
    v = _one_cycle(**kw)
    want = {"hold_hi": "1-rail min", "hold_lo": "0-rail max", "swing": "swing",
            "reset_hi": "reset rails", "reset_lo": "reset rails"}[case]
    assert v and any(want in x for x in v), v


def test_warmup_cycle_is_not_checked():
    t = np.array([0.0, 10.0])
    wave = Wave({"time": t, "v(o_y)": np.zeros(2), "v(o_y_n)": np.zeros(2)})
    plan = {"vdd": 1.8, "ramp": 1.0, "cycles": [{"t_eval": 1.0, "vector": {"A": 1}, "warmup": True}]}
    assert cs.violations(plan, cell_model("pfal_buf_1"), wave, {"Y": "o_y", "Y_N": "o_y_n"}) == []


def test_cli_has_the_command():
    from busizer.cli import main
    with pytest.raises(SystemExit) as e:
        main(["constraints", "--help"])
    assert e.value.code == 0
