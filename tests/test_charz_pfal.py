"""Extracted (Magic R+C) PFAL cells under the four-phase power clock: the
functional check for every vector, a damaged copy that must fail, and the
adiabatic energy trend."""
import functools

import pytest

from conftest import library_results, need_tool

from busizer.charz import RAMPS, available_cells, cell_model, characterise
from busizer.charz.measure import _vec_label as _label

PFAL = [c for c in available_cells() if c.startswith("pfal_")]


@functools.lru_cache(maxsize=None)
def _run(cell, corner):
    return library_results(cell, corner)


def run(cell, corner, kit):
    need_tool("magic")
    need_tool("ngspice")
    return _run(cell, corner)


def _fails(res):
    return {f"{r.ramp_ns:.3g} ns": r.violations for r in res if not r.functional}


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_pfal_buf_functional(corner, kit):
    res = run("pfal_buf_1", corner, kit)
    # the 1 ns ramp (outside the specified range) is run at tt only
    assert len(res) == (len(RAMPS) if corner == "tt" else len(RAMPS) - 1)
    assert all(r.functional for r in res), _fails(res)
    for r in res:
        assert r.n_vectors == 2
        assert r.swing_v_min >= 0.9 * r.vdd
        assert r.settle_ns_max is not None and r.settle_ns_max < 2 * r.ramp_ns
        # PFAL leaves a residue on the rail that was high; it must be below VDD/2
        assert 0.0 <= r.reset_hi_v_max < 0.5 * r.vdd
        assert set(r.cin_ff) == {"A", "A_N"} and all(0.1 < c < 20 for c in r.cin_ff.values())
        assert 0 < r.leakage_nw < 100


# The library is specified for ramps of 3.16 ns and slower: at 1 ns the rail
# left at |Vtp| by the previous reset fights the next evaluate in the deep
# trees (maj3, fa at tt; and2, ao21, xor3 at ss). See README, "Power clock".
SPECIFIED = [r for r in RAMPS if r >= RAMPS[1]]


@pytest.mark.parametrize("cell", [c for c in PFAL if c != "pfal_buf_1"])
def test_every_pfal_cell_functional_tt(cell, kit):
    """Every vector right at every specified ramp at tt; a ramp at which a
    cell fails is a row of the one list of unmet figures (its Liberty leaves
    that ramp out, and no release is cut)."""
    res = [r for r in run(cell, "tt", kit) if r.ramp_ns * 1e-9 >= SPECIFIED[0] * 0.999]
    assert len(res) == len(SPECIFIED)
    assert any(r.functional for r in res), _fails(res)
    for r in res:
        if r.functional:
            assert r.swing_v_min >= 0.9 * r.vdd
        else:
            assert _committed_rows(f"function at {r.ramp_ns:.3g} ns ramp, load stage", cell), _fails(res)


def _committed_rows(what: str, cell: str) -> list:
    """Rows of the committed reports/unmet.md for `cell` whose 'what' is `what`."""
    from pathlib import Path
    from busizer.views.unmet import parse
    text = (Path(__file__).resolve().parents[1] / "reports" / "unmet.md").read_text()
    return [r for r in parse(text) if r.what == what and r.cell == cell and r.corner.startswith("tt")]


@pytest.mark.parametrize("cell", PFAL)
def test_energy_falls_as_ramp_slows(cell, kit):
    """Adiabatic behaviour: energy per cycle drops at every slower ramp; a
    cell where it does not is a row of the one list of unmet figures (and
    no release is cut)."""
    res = sorted(run(cell, "tt", kit), key=lambda r: r.ramp_ns)
    e = [r.energy_fj for r in res]
    # the dissipation (own + in - out) is heat: above zero for every cell,
    # x2 cells with four loads included
    assert all(x > 0 for x in e), e
    if not all(a > b for a, b in zip(e, e[1:])):
        assert _committed_rows("energy per cycle falls at every slower ramp (load stage)", cell), e


def test_swapped_mux2_fails(kit):
    """pfal_mux2 with select and data swapped (S<->A0 nets at the cell's pins)
    must fail the functional check against the model."""
    need_tool("magic")
    need_tool("ngspice")
    cell = "pfal_mux2_1" if "pfal_mux2_1" in PFAL else "pfal_buf_1"
    swap = [("S", "A0"), ("S_N", "A0_N")] if cell == "pfal_mux2_1" else [("A", "A_N")]
    res = characterise(cell, "tt", (RAMPS[1],), swap=swap, tag="swapped", log=None)
    assert not res[0].functional
    # exactly the vectors where the damaged cell's function differs fail
    m = cell_model(cell)
    a, b = swap[0]

    def damaged(v):
        w = dict(v)
        w[a], w[b] = v[b], v[a]
        return m.function(w)

    want = {_label(v) for v in m.vectors() if damaged(v) != m.function(v)}
    # per-vector violations name their vector; the rest may only be the
    # settling summary of the same damaged outputs
    got = {x.split(":")[0] for x in res[0].violations if not x.startswith("[")}
    assert all("never settled" in x for x in res[0].violations if x.startswith("[")), res[0].violations
    assert want and got == want, (got, want)
    # the undamaged cell passes on the same bench
    good = characterise(cell, "tt", (RAMPS[1],), tag="unswapped", log=None)
    assert good[0].functional, good[0].violations


def test_swapped_buf_fails(kit):
    need_tool("magic")
    need_tool("ngspice")
    res = characterise("pfal_buf_1", "tt", (RAMPS[0],), swap=("A", "A_N"), tag="swapped", log=None)
    assert not res[0].functional
    assert len(res[0].violations) >= 2       # both vectors wrong


@pytest.mark.parametrize("cell,corner", [("pfal_fa_2", "ss"), ("pfal_xor2_1", "tt")])
def test_one_deck_per_ramp_with_its_own_step(cell, corner, kit, tmp_path):
    """The library's run (the committed record) simulated each ramp and load
    point in a deck of its own whose largest step is that ramp /
    RECORD_ACCURACY.step_div (README, 'Characterisation': at one step for
    every ramp the 10 ns block set the step of the fast ones, and
    pfal_fa_2's worst delays moved 1 % between two builds); the deck
    write_deck makes at that accuracy says so."""
    import re

    from busizer.charz import record
    from busizer.charz.bench import BUF_CELL, RECORD_ACCURACY, write_deck
    from busizer.charz.netlists import extracted_netlist
    res = run(cell, corner, kit)
    stems = [r.extra["stem"] for r in res]
    assert len(set(stems)) == len(res)
    ent = record.read(cell)["corners"][corner]
    assert ent["made_with"]["options"]["step"] == f"ramp/{RECORD_ACCURACY.step_div}"
    m = cell_model(cell)
    for r in res:
        deck = tmp_path / f"{r.extra['stem']}.spice"
        write_deck(m, extracted_netlist(cell), extracted_netlist(BUF_CELL), corner, [r.ramp_ns * 1e-9], deck,
                   tmp_path / "x.raw", extra_load_ff=r.extra_load_ff, accuracy=RECORD_ACCURACY)
        text = deck.read_text()
        assert f"ramps={r.ramp_ns * 1e-9:.4g}\n" in text.splitlines()[0] + "\n"
        tran = re.search(r"^\.tran (\S+) (\S+) 0 (\S+)$", text, re.M)
        assert float(tran.group(3)) == pytest.approx(r.ramp_ns * 1e-9 / RECORD_ACCURACY.step_div, rel=1e-3)
        assert f"reltol={RECORD_ACCURACY.reltol:g} " in text


def _charge_ups(plan, wave):
    """Energy (fJ) into the cell's inputs over the last quarter of every
    measured window, where its driver charges it with the next vector; per
    context."""
    blk = plan["blocks"][0]
    r = blk["ramp"]
    out = {}
    for c, ctx in plan["contexts"].items():
        p = sum(wave(f"v({ctx['nodes'][pin]})") * wave(f"i({am})") for pin, am in ctx["ammeters"].items())
        out[c] = [wave.integral(p, cyc["t_eval"] + 3 * r, cyc["t_eval"] + 4 * r) * 1e15
                  for cyc in blk["cycles"] if not cyc["warmup"] and not cyc.get("tail")]
    return out


def test_every_measured_window_holds_the_next_vector(kit, tmp_path):
    """Every measured window of the library bench's pfal_buf_1 run at tt and
    10 ns holds its driver charging the next vector (about 3 fJ into the inputs),
    the last one too: the bench applies the first vector once more after the
    sequence. A bench without that tail gives its last window none (the
    library read 0.89 fJ for the buf's dissipation where it dissipates 1.6
    inside a pipeline)."""
    from pathlib import Path

    from busizer.charz.bench import BUF_CELL, write_deck
    from busizer.charz.measure import Wave
    from busizer.charz.netlists import extracted_netlist
    from busizer.charz.raw import read_raw
    from busizer.signoff.spice import corner_supply, ngspice_batch
    m = cell_model("pfal_buf_1")
    res = characterise("pfal_buf_1", "tt", (1e-8,), loads=(0.0,), tag="windows", log=None, leakage=False)
    assert len(res) == 1
    dut, buf = extracted_netlist("pfal_buf_1"), extracted_netlist(BUF_CELL)
    vdd, temp = corner_supply("tt", None, None)
    plan = write_deck(m, dut, buf, "tt", [1e-8], tmp_path / "lib.spice", Path(res[0].raw), vdd=vdd, temp=temp)
    for c, e in _charge_ups(plan, Wave(read_raw(Path(res[0].raw)))).items():
        assert len(e) == 4 and min(e) > 0.8 * max(e) > 2.0, (c, e)
    cut = write_deck(m, dut, buf, "tt", [1e-8], tmp_path / "cut.spice", tmp_path / "cut.raw", vdd=vdd,
                     temp=temp, tail=False)
    ngspice_batch(["-r", "cut.raw", "cut.spice"], tmp_path, log=tmp_path / "cut.log")
    for c, e in _charge_ups(cut, Wave(read_raw(tmp_path / "cut.raw"))).items():
        assert len(e) == 4 and min(e[:3]) > 2.0 and abs(e[3]) < 0.5, (c, e)
