"""ngspice benches: extracted (R+C) static inverter, PFAL buffer from its
circuit, measurement parsing, and a bench that must fail."""
import sys

import pytest

from conftest import CASES, need_tool

sys.path.insert(0, str(CASES))
import draw_testcells  # noqa: E402

from busizer.signoff import extract, run_ngspice, sim_pfal, sim_static  # noqa: E402
from busizer.signoff.common import build_dir  # noqa: E402
from busizer.signoff.spice import PfalTiming, subckt_ports, write_pfal_bench  # noqa: E402


def _spice_from_circuit(c, path):
    lines = [f".subckt {c.name} {' '.join(c.ports)}"]
    for d in c.devices:
        lines.append(f"{d.name} {d.d} {d.g} {d.s} {d.b} {d.model} w={d.w_nm / 1000:g} l={d.l_nm / 1000:g}")
    lines.append(".ends")
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.fixture(scope="module")
def inv_pex():
    need_tool("magic")
    d = build_dir() / "signoff_tests"
    d.mkdir(parents=True, exist_ok=True)
    g = draw_testcells.write(d / "testcells_sim.gds", [draw_testcells.inverter()])
    e = extract(g, "bzt_inv", pex=True)
    assert e.passed
    return e.details["pex_spice"]


def test_extracted_inverter_rail_to_rail_tt_ss(inv_pex, kit):
    need_tool("ngspice")
    r = sim_static(inv_pex, "bzt_inv", kind="inv", corners=("tt", "ss"))
    assert r.passed, r.details
    from busizer.charz.clock import pvt
    for c in ("tt", "ss"):
        m = r.details[c]["meas"]
        assert m["y_high"] > 0.95 * pvt(c).vdd and m["y_low"] < 0.1
        assert 0 < m["tphl"] < 1e-9 and 0 < m["tplh"] < 1e-9


def test_wrong_function_fails(inv_pex, kit):
    """An inverter checked as a buffer must fail (the levels are really compared)."""
    need_tool("ngspice")
    r = sim_static(inv_pex, "bzt_inv", kind="buf", corners=("tt",))
    assert not r.passed


def test_pfal_buf_circuit_under_power_clock(kit, tmp_path):
    need_tool("ngspice")
    from busizer.pfal import pfal_circuit
    c = pfal_circuit("buf")
    net = _spice_from_circuit(c, tmp_path / "pfal_buf.spice")
    r = sim_pfal(net, c.name, corners=("tt", "ss"), bits=(1, 0, 1, 1, 0))
    assert r.passed, {k: v["violations"] for k, v in r.details.items()}
    m = r.details["tt"]["meas"]
    assert m["o0_hold_0"] > 1.7 and m["o0n_hold_0"] < 0.1
    assert m["o0_hold_1"] < 0.1 and m["o0n_hold_1"] > 1.7


def test_pfal_bench_catches_inverted_outputs(kit, tmp_path):
    need_tool("ngspice")
    from busizer.pfal import pfal_circuit
    c = pfal_circuit("buf")
    net = _spice_from_circuit(c, tmp_path / "pfal_buf.spice")
    # expect an inverter from a buffer: must fail
    r = sim_pfal(net, c.name, corners=("tt",), bits=(1, 0), truth=lambda b: tuple(1 - x for x in b))
    assert not r.passed


def test_pfal_bench_input_timing(tmp_path):
    net = tmp_path / "x.spice"
    net.write_text(".subckt cellx A A_N Y Y_N PC VGND VNB VPWR VPB\n.ends\n")
    assert subckt_ports(net, "cellx")[:2] == ["A", "A_N"]
    t = PfalTiming(ramp=1e-9, hold=1e-9, wait=1e-9)
    deck = write_pfal_bench(net, "cellx", tmp_path / "b.spice", bits=(1, 0), timing=t).read_text()
    assert "PULSE(0 1.8 1e-09 1e-09 1e-09 1e-09 4e-09)" in deck
    # A rises during PC's wait (0..1 ns) and is up before PC's evaluate ramp starts
    assert "Va a 0 PWL(0 0 1e-09 1.8 3e-09 1.8 4e-09 0" in deck
    with pytest.raises(ValueError):
        write_pfal_bench(net, "cellx", tmp_path / "c.spice", timing=PfalTiming(1e-9, 1e-9, 0.5e-9))


def test_run_ngspice_parses_meas_and_reports_missing(tmp_path, kit):
    need_tool("ngspice")
    deck = tmp_path / "rc.spice"
    deck.write_text("* rc\nV1 a 0 PULSE(0 1 0 1p 1p 1n 2n)\nR1 a b 1k\nC1 b 0 1p\n"
                    ".tran 1p 2n\n.meas tran vb FIND v(b) AT=1n\n"
                    ".meas tran never WHEN v(b)=5 RISE=1\n.end\n")
    r = run_ngspice(deck)
    assert abs(r.details["meas"]["vb"] - (1 - 2.718281828 ** -1)) < 0.01
    assert r.details["failed_meas"] == ["never"] and not r.passed
