"""The one list of unmet figures (reports/unmet.md) and `busizer release`."""
import shutil
import subprocess
import sys
import tarfile
from pathlib import Path
from types import SimpleNamespace

import pytest

from busizer import records
from busizer.charz.clock import RAMPS, pvt
from busizer.errors import BusizerError
from busizer.views import unmet
from conftest import record

ROOT = Path(__file__).resolve().parents[1]


def _res(cell, corner, ramp, load=0.0, ok=True, energy=1.0):
    return SimpleNamespace(cell=cell, corner=corner, ramp_ns=ramp * 1e9, extra_load_ff=load,
                           functional=ok, energy_fj=energy,
                           violations=[] if ok else ["A=1: v(o_y_n) max 0.504 V in hold > 0.16 V"])


def _data(results):
    out = {}
    for r in results:
        out.setdefault(r.corner, SimpleNamespace(pfal={}, static={})).pfal.setdefault(r.cell, []).append(r)
    return out


def test_a_failing_point_with_no_committed_row_fails_the_build():
    good = [_res("pfal_xor2_1", "tt", r) for r in RAMPS]
    bad = [_res("pfal_xor2_1", "ss", RAMPS[1], ok=False), _res("pfal_xor2_1", "ss", RAMPS[2])]
    rows = unmet.function_rows(_data(good + bad))
    assert len(rows) == 1 and rows[0].corner == pvt("ss").tag and "0.504 V" in rows[0].measured
    assert "3.16 ns ramp, load stage" in rows[0].what
    with pytest.raises(BusizerError, match="not in reports/unmet.md"):
        unmet.check_covered(rows, [])
    unmet.check_covered(rows, rows)         # committed: covered


def test_the_committed_list_covers_this_build():
    """What `make library` measured against the committed list, and the list
    round-trips through its own parser."""
    gen = Path(record("views")["paths"]["unmet"])
    rows = unmet.parse(gen.read_text())
    unmet.check_covered(rows, unmet.parse((ROOT / "reports" / "unmet.md").read_text()))
    assert unmet.render(rows) == gen.read_text()
    assert all(any(ch.isdigit() for ch in r.measured) for r in rows)


def test_a_cell_with_nothing_to_promise_is_not_shippable():
    res = [_res("pfal_maj3_1", "ss", r, ok=r < RAMPS[1]) for r in RAMPS]
    with pytest.raises(BusizerError, match="pfal_maj3_1 at ss_100C_1v60 fails at every specified ramp"):
        unmet.check_shippable(_data(res))
    unmet.check_shippable(_data([_res("pfal_maj3_1", "ss", RAMPS[2])]))


def test_energy_targets_are_rows_until_met():
    res = [_res("pfal_buf_1", "tt", RAMPS[2], energy=0.9), _res("pfal_xor2_1", "tt", RAMPS[2], energy=2.4),
           _res("pfal_fa_1", "tt", RAMPS[2], energy=11.0)]
    rows = unmet.energy_rows(_data(res))
    assert {r.cell for r in rows} == {"pfal_buf_1", "pfal_fa_1"}
    assert next(r for r in rows if r.cell == "pfal_fa_1").measured == "11.00 fJ"


def test_energy_not_falling_with_slower_ramps_is_a_row():
    falls = [_res("pfal_buf_1", "tt", r, energy=e) for r, e in zip(RAMPS, (3.0, 2.0, 1.5))]
    flat = [_res("pfal_fa_1", "tt", r, energy=e) for r, e in zip(RAMPS, (39.9, 40.6, 25.6))]
    heavier = [_res("pfal_fa_1", "tt", r, load=10.0, energy=50.0) for r in RAMPS[1:]]
    sense = [_res("sense_1", "tt", r, energy=e) for r, e in zip(RAMPS, (22.0, 24.0, 31.0))]
    rows = unmet.ramp_rows(_data(falls + flat + heavier + sense))
    assert [r.cell for r in rows] == ["pfal_fa_1"]
    assert rows[0].measured == "39.90 / 40.60 / 25.60 fJ" and rows[0].corner == pvt("tt").tag


def test_release_refuses_while_the_list_has_rows():
    rows = record("views")["unmet_rows"]
    r = subprocess.run([sys.executable, "-m", "busizer.cli", "release", "--no-tag"], cwd=ROOT,
                       capture_output=True, text=True, timeout=120)
    if rows:
        assert r.returncode == 2, r.stdout + r.stderr
        assert r.stderr.startswith("busizer: release refused:") and r.stderr.count("\n") == 1
        assert f"lists {rows} unmet figure(s)" in r.stderr
        assert not list((ROOT / "build" / "release").glob("*.tar.gz.tmp"))
    else:
        assert r.returncode == 0, r.stderr


def test_release_packs_the_views_once_the_list_is_empty(tmp_path, monkeypatch):
    """The same release path on a copy whose list is empty: a tarball with
    LEF, every Liberty, Verilog, CDL and GDS."""
    from busizer.views.release import release
    repo, build = tmp_path / "repo", tmp_path / "build"
    for d in ("lib", "datasheets", "reports"):
        shutil.copytree(ROOT / d, repo / d)
    (repo / "reports" / "unmet.md").write_text(unmet.render([]))
    monkeypatch.setenv("BUSIZER_BUILD", str(build))
    (build / "views" / "reports").mkdir(parents=True)
    (build / "views" / "reports" / "unmet.md").write_text(unmet.render([]))
    for rel in ("cdl/busizer.cdl", "gds/busizer_cells.gds"):
        (build / rel).parent.mkdir(parents=True, exist_ok=True)
        (build / rel).write_text("stand-in\n")
    records.save("views", {"paths": {}, "problems": [], "unmet_rows": 0})
    out = release(repo, "9.9.9", tag=False)
    with tarfile.open(out) as t:
        got = set(t.getnames())
    assert {"busizer-9.9.9/lib/busizer.lef", "busizer-9.9.9/lib/busizer.v", "busizer-9.9.9/cdl/busizer.cdl",
            "busizer-9.9.9/gds/busizer.gds", "busizer-9.9.9/reports/unmet.md"} <= got
    assert {f"busizer-9.9.9/lib/busizer__{pvt(k).tag}.lib" for k in ("tt", "ss", "ff")} <= got
    # one row back in the list and the same call refuses
    (build / "views" / "reports" / "unmet.md").write_text(
        unmet.render([unmet.Row("energy per cycle at 10 ns ramp", "<= 0.8 fJ", "1.92 fJ", "pfal_buf_1",
                                pvt("tt").tag, "reports/characterisation.md")]))
    with pytest.raises(BusizerError, match="release refused: reports/unmet.md lists 1 unmet"):
        release(repo, "9.9.10", tag=False)
