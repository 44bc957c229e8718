"""The one list of unmet figures (reports/unmet.md) and `busizer release`."""
import json
import math
import shutil
import subprocess
import sys
import tarfile
from pathlib import Path
from types import SimpleNamespace

import pytest

from busizer import records
from busizer.charz.clock import RAMPS, SPECIFIED_RAMPS, pvt
from busizer.errors import BusizerError
from busizer.views import product, unmet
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
    measured = [r for r in rows if not r.where.startswith(product.WHERE)]
    # a number, or a benchmark quoted that has not been run ("not measured: run ...")
    assert all(any(ch.isdigit() for ch in r.measured) or r.measured.startswith("not measured: ")
               for r in measured)
    # the product's rows say what is missing
    assert all(r.measured.startswith(("not built: ", "not measured: ", "not met: "))
               for r in rows if r.where.startswith(product.WHERE))


def test_a_cell_with_nothing_to_promise_is_not_shippable():
    res = [_res("pfal_maj3_1", "ss", r, ok=r < RAMPS[1]) for r in RAMPS]
    with pytest.raises(BusizerError, match="pfal_maj3_1 at ss_100C_1v60 fails at every specified ramp"):
        unmet.check_shippable(_data(res))
    unmet.check_shippable(_data([_res("pfal_maj3_1", "ss", RAMPS[2])]))

CORNERS = ("tt", "ss", "ff")


def _shippable_data(broken_corner=None, works=("spec",)):
    """pfal_xor2_1 at every corner where only the first specified ramp works
    with the load stage alone (the other specified ramp, the 1 ns ramp and
    every extra-load point fail), plus a working static cell. At
    `broken_corner` only the points named in `works` work: "spec" (the first
    specified ramp, load stage), "fast" (1 ns, load stage), "loaded" (the
    first specified ramp with extra load)."""
    res = []
    for c in CORNERS:
        ok = works if c == broken_corner else ("spec",)
        res += [_res("pfal_xor2_1", c, RAMPS[0], ok="fast" in ok),
                _res("pfal_xor2_1", c, SPECIFIED_RAMPS[0], ok="spec" in ok),
                _res("pfal_xor2_1", c, SPECIFIED_RAMPS[1], ok=False),
                _res("pfal_xor2_1", c, SPECIFIED_RAMPS[0], load=10.0, ok="loaded" in ok),
                _res("pfal_xor2_1", c, SPECIFIED_RAMPS[1], load=10.0, ok=False)]
    data = _data(res)
    for d in data.values():
        d.static["tiehi_1"] = SimpleNamespace(functional=True, violations=[])
    return data


def test_one_specified_ramp_at_every_corner_is_shippable():
    unmet.check_shippable(_shippable_data())


@pytest.mark.parametrize("works", [(), ("fast",), ("loaded",), ("fast", "loaded")],
                         ids=["nothing", "only-1ns", "only-loaded", "1ns-and-loaded"])
@pytest.mark.parametrize("corner", CORNERS)
def test_no_specified_ramp_at_one_corner_is_not_shippable(corner, works):
    """Working points the Liberty cannot promise (1 ns, or only with extra
    load) do not make a corner shippable."""
    with pytest.raises(BusizerError, match=f"pfal_xor2_1 at {pvt(corner).tag} fails at every specified ramp"):
        unmet.check_shippable(_shippable_data(corner, works))


@pytest.mark.parametrize("corner", CORNERS)
def test_a_failing_static_cell_is_not_shippable(corner):
    data = _shippable_data()
    data[corner].static["tiehi_1"] = SimpleNamespace(functional=False, violations=["Y 1.62 V < 0.99 VDD"])
    with pytest.raises(BusizerError, match=f"not shippable.*tiehi_1 at {pvt(corner).tag}: .*Y 1.62 V"):
        unmet.check_shippable(data)


def _at_targets(**energy):
    return _data([_res(c, "tt", unmet.TARGET_RAMP, energy=energy.get(c, t))
                  for c, t in unmet.ENERGY_TARGETS_FJ.items()])


def test_energy_target_met_exactly_is_no_row():
    assert unmet.energy_rows(_at_targets()) == []


@pytest.mark.parametrize("cell", sorted(unmet.ENERGY_TARGETS_FJ))
def test_energy_target_just_above_is_a_row(cell):
    t = unmet.ENERGY_TARGETS_FJ[cell]
    rows = unmet.energy_rows(_at_targets(**{cell: math.nextafter(t, math.inf)}))
    assert [(r.cell, r.target) for r in rows] == [(cell, f"<= {t:g} fJ")]


def _hd(cell, energy):
    h = SimpleNamespace(cell=f"sky130_fd_sc_hd__{cell.split('_')[1]}_1", activity=0.5, period_ns=12.6,
                        load_ff=1.8, energy_fj=energy)
    return {cell: {unmet.STATIC_REFERENCE: h}}


def test_static_row_just_below_the_hd_cell_is_no_row():
    r = _res("pfal_maj3_1", "tt", SPECIFIED_RAMPS[0], energy=math.nextafter(8.64, 0.0))
    assert unmet.static_rows(_data([r]), _hd("pfal_maj3_1", 8.64)) == []


@pytest.mark.parametrize("energy", [8.64, math.nextafter(8.64, math.inf)], ids=["equal", "just_above"])
def test_static_row_at_or_above_the_hd_cell_is_a_row(energy):
    r = _res("pfal_maj3_1", "tt", SPECIFIED_RAMPS[0], energy=energy)
    rows = unmet.static_rows(_data([r]), _hd("pfal_maj3_1", 8.64))
    assert len(rows) == 1 and rows[0].cell == "pfal_maj3_1" and rows[0].target == "< 8.64 fJ"
    assert "sky130_fd_sc_hd__maj3_1" in rows[0].what


def test_floor_row_exactly_twice_below_the_hd_cell_is_no_row():
    r = _res("pfal_xor2_1", "tt", SPECIFIED_RAMPS[0], energy=4.2)
    assert [x for x in unmet.floor_rows(_data([r]), _hd("pfal_xor2_1", 8.4)) if x.cell == "pfal_xor2_1"] == []


@pytest.mark.parametrize("energy", [math.nextafter(4.2, math.inf), 8.4 / 1.9], ids=["just_above", "1.9x"])
def test_floor_row_less_than_twice_below_is_a_row(energy):
    r = _res("pfal_xor2_1", "tt", SPECIFIED_RAMPS[0], energy=energy)
    rows = [x for x in unmet.floor_rows(_data([r]), _hd("pfal_xor2_1", 8.4)) if x.cell == "pfal_xor2_1"]
    assert [(x.cell, x.target) for x in rows] == [("pfal_xor2_1", "<= 4.20 fJ")]
    assert "2x below the static sky130_fd_sc_hd__xor2_1" in rows[0].what


def test_floor_row_without_a_measurement_is_a_row():
    rows = unmet.floor_rows(_data([]), _hd("pfal_and2_1", 8.4))
    assert [(x.cell, x.measured) for x in rows if x.cell == "pfal_and2_1"] == [("pfal_and2_1", "not measured")]


def test_floor_row_without_a_static_reference_is_a_row():
    """A promised cell the hd comparison left out is a row, never skipped."""
    r = _res("pfal_ao21_1", "tt", SPECIFIED_RAMPS[0], energy=0.1)
    rows = unmet.floor_rows(_data([r]), {})
    assert {x.cell for x in rows} == set(unmet.FLOOR_CELLS)
    assert all(x.measured == "not measured: no static reference" for x in rows)


_COVERED = unmet.Row("function at 3.16 ns ramp, load stage", "every vector", "1 violation(s)", "pfal_fa_1",
                     pvt("ss").tag, "reports/characterisation.md")


def test_check_covered_passes_a_committed_figure():
    """The same figure with a new number is covered: the list keys on what, cell and corner."""
    moved = unmet.Row(_COVERED.what, _COVERED.target, "2 violation(s)", _COVERED.cell, _COVERED.corner,
                      _COVERED.where)
    unmet.check_covered([moved], [_COVERED])
    unmet.check_covered([], [_COVERED])


@pytest.mark.parametrize("other", [
    unmet.Row(_COVERED.what, _COVERED.target, _COVERED.measured, "pfal_fa_2", _COVERED.corner, _COVERED.where),
    unmet.Row(_COVERED.what, _COVERED.target, _COVERED.measured, _COVERED.cell, pvt("tt").tag, _COVERED.where),
    unmet.Row("function at 10 ns ramp, load stage", _COVERED.target, _COVERED.measured, _COVERED.cell,
              _COVERED.corner, _COVERED.where)], ids=["cell", "corner", "what"])
def test_check_covered_fails_a_new_figure(other):
    with pytest.raises(BusizerError, match="1 unmet figure.s. measured but not in reports/unmet.md"):
        unmet.check_covered([other], [_COVERED])


def test_the_speed_row_quotes_the_benchmark(tmp_path):
    """The committed benchmark figure is quoted, never measured here."""
    b = tmp_path / "benchmark.csv"
    b.write_text("what,cell,measured_s,target_s,cpus\n"
                 "seconds per evaluated post-layout point,pfal_xor2_1,18.6,10,1\n")
    rows = unmet.speed_rows(b)
    assert len(rows) == 1 and rows[0].measured.startswith("18.6 s on 1 CPU(s), quoted from benchmarks/")
    assert "not re-measured in CI" in rows[0].measured
    assert unmet.speed_rows(tmp_path / "none.csv")[0].measured.startswith("not measured")

# ------------------------------------------------------------------ the sizing loop's chosen point

_SIZING_HEADER = ("key,tree_w_nm,latch_n_w_nm,load_p_w_nm,width_um,area_um2,E_tt_1ns_fJ,E_tt_3.16ns_fJ,"
                  "E_tt_10ns_fJ,objective_fJ,settle_tt_1ns_ns,fails,checked,failing_points,pareto,role,error")
_BETTER = "sizing loop: chosen point better than the start (failing points, objective)"


def _point(key, fails, objective, role, e316=None):
    """One row of a sizing CSV as `busizer size --write-record` writes it
    (objective empty where the point was not measured at tt; the objective
    is the dissipation at tt 3.16 ns, e316 unless given otherwise)."""
    t, n, p = (int(v[1:]) for v in key.split("_"))
    obj = "" if objective is None else repr(objective)
    e = obj if e316 is None else "" if e316 == "" else repr(e316)
    return (f"{key},{t},{n},{p},3.22,17.52,,{e},,{obj},,{fails},ss tt tt+load ff,"
            f"{'ss 3.16 +10' if fails else ''},0,{role},")


_ON_DISSIPATION = "sizing loop run on the cell's dissipation (own + in - out at tt 3.16 ns)"


def test_a_sizing_run_on_the_dissipation_is_no_row(tmp_path):
    pts = [_point("t420_n420_p420", 1, 5.0, "start"), _point("t1050_n420_p740", 0, 9.9399, "chosen")]
    assert unmet.sizing_rows(_sizing_dir(tmp_path, "pfal_xor2_1", pts)) == []


@pytest.mark.parametrize("e316", [9.9398, 9.94, ""], ids=["below", "above", "unmeasured"])
def test_a_sizing_run_on_another_objective_is_a_row(tmp_path, e316):
    """Just outside: the chosen point's objective is not its dissipation
    (the old objective added the bench neighbours'), either side; or no
    point has both figures."""
    start = _point("t420_n420_p420", 1, 5.0, "start", e316="" if e316 == "" else None)
    pts = [start, _point("t1050_n420_p740", 0, 9.9399, "chosen", e316=e316)]
    rows = unmet.sizing_rows(_sizing_dir(tmp_path, "pfal_xor2_1", pts))
    assert [(r.what, r.cell) for r in rows] == [(_ON_DISSIPATION, "pfal_xor2_1")]


def _sizing_dir(tmp_path, cell, points):
    """A sizing folder where every PFAL cell but `cell` has a chosen point
    with fewer failing points than its start, `cell` has `points`, and the
    benchmark meets its target: only `cell`'s verdict can make a row."""
    from busizer.layout.cells import LAYOUT_CELLS
    good = [_point("t420_n420_p420", 1, None, "start"), _point("t1050_n420_p740", 0, 9.9399, "chosen")]
    for c in LAYOUT_CELLS:
        if c.startswith("pfal_"):
            (tmp_path / f"{c}.csv").write_text("\n".join([_SIZING_HEADER] + (points if c == cell else good)) + "\n")
    (tmp_path / "benchmark.csv").write_text("what,cell,measured_s,target_s,cpus\n"
                                            "seconds per evaluated post-layout point,pfal_xor2_1,10,10,1\n")
    return tmp_path


_OBJ = 9.9952
_SIZING_INSIDE = {
    "fewer-fails": [_point("t420_n420_p420", 1, 5.0, "start"), _point("t1050_n420_p740", 0, 9.9399, "chosen")],
    "fewer-fails-unmeasured-start": [_point("t420_n420_p420", 1, None, "start"),
                                     _point("t1050_n420_p740", 0, 9.9399, "chosen")],
    "same-fails-objective-just-below": [_point("t1050_n420_p840", 0, _OBJ, "start"),
                                        _point("t1050_n420_p740", 0, math.nextafter(_OBJ, 0.0), "chosen")],
}
_SIZING_OUTSIDE = {
    "start+chosen": [_point("t1050_n420_p740", 0, _OBJ, "start+chosen")],
    "same-key": [_point("t1050_n420_p740", 0, _OBJ, "start"), _point("t1050_n420_p740", 0, _OBJ, "chosen")],
    "same-fails-objective-just-above": [_point("t1050_n420_p840", 0, _OBJ, "start"),
                                        _point("t1050_n420_p740", 0, math.nextafter(_OBJ, math.inf), "chosen")],
    "more-fails-less-energy": [_point("t1050_n420_p840", 0, _OBJ, "start"),
                               _point("t1050_n420_p740", 1, 5.0, "chosen")],
}


@pytest.mark.parametrize("name", list(_SIZING_INSIDE))
def test_sizing_chosen_point_better_than_the_start_is_no_row(name, tmp_path):
    """Fewer failing points wins whatever the energy; with as many, less energy."""
    assert unmet.sizing_rows(_sizing_dir(tmp_path, "pfal_xor2_1", _SIZING_INSIDE[name])) == []


@pytest.mark.parametrize("name", list(_SIZING_OUTSIDE))
def test_sizing_chosen_point_not_better_is_a_row(name, tmp_path):
    rows = unmet.sizing_rows(_sizing_dir(tmp_path, "pfal_xor2_1", _SIZING_OUTSIDE[name]))
    assert [(r.what, r.cell, r.where) for r in rows] == [(_BETTER, "pfal_xor2_1", "reports/sizing/pfal_xor2_1.csv")]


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

# the adiabatic trend: strictly falling energy per cycle at every slower ramp
_TOP = 2.0
_DOWN1 = math.nextafter(_TOP, 0.0)
_DOWN2 = math.nextafter(_DOWN1, 0.0)


def test_energy_falling_by_the_least_step_is_no_row():
    """Each slower ramp one float step below the faster one: strictly falling."""
    res = [_res("pfal_xor2_1", "tt", r, energy=e) for r, e in zip(RAMPS, (_TOP, _DOWN1, _DOWN2))]
    assert unmet.ramp_rows(_data(res)) == []


@pytest.mark.parametrize("energies", [(_TOP, _TOP, _DOWN1), (_TOP, _DOWN1, _DOWN1),
                                      (_DOWN1, _TOP, _DOWN2), (_TOP, _DOWN2, _DOWN1)],
                         ids=["equal-1-3.16", "equal-3.16-10", "rising-1-3.16", "rising-3.16-10"])
def test_energy_equal_or_rising_at_a_slower_ramp_is_a_row(energies):
    """Equal at two neighbouring ramps is not falling; nor is a step up."""
    res = [_res("pfal_xor2_1", "tt", r, energy=e) for r, e in zip(RAMPS, energies)]
    rows = unmet.ramp_rows(_data(res))
    assert [(r.cell, r.corner, r.target) for r in rows] == [
        ("pfal_xor2_1", pvt("tt").tag, "E(1 ns) > E(3.16 ns) > E(10 ns)")]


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


# ------------------------------------------------------------------ the product statement

# Items a build shows today (lead's build, main 02c827a): the rest are rows.
BUILT_TODAY = {"cells.pfal_1", "cells.pfal_2", "cells.static", "cells.interface", "cells.abutment",
               "view.gds", "view.cdl", "view.lef", "view.verilog", "corner.tt", "corner.ss", "corner.ff",
               "block.bz_demo", "block.add8"}
FIGURES = {"figure.function", "figure.ramp_trend", "figure.energy_targets", "figure.below_static",
           "figure.energy_floor", "figure.sizing"}


def test_the_statement_is_well_formed():
    st = product.load()
    assert any("never by editing this statement" in line for line in st["about"])
    ids = [it["id"] for it in st["items"]]
    assert len(ids) == len(set(ids))
    keys = [(it["what"], it.get("cell", "-"), it.get("corner", "-")) for it in st["items"]]
    assert len(keys) == len(set(keys)), "two items would make rows with one key"
    assert st["corners"] == [pvt(k).tag for k in ("tt", "ss", "ff")]
    for it in st["items"]:
        assert it["what"] and it["evidence"] and "|" not in it["what"], it["id"]
        for c in it["evidence"]:
            assert sum(k in c for k in ("cells", "record", "file", "measured")) == 1, it["id"]
            if "measured" in c:
                assert callable(getattr(unmet, c["measured"])), it["id"]
            for v in c.get("views", []):
                assert v in st["views"], (it["id"], v)
            for cond in c.get("want", {}).values():
                product.judge(None, cond)             # every condition is one the code knows
    assert set(product.measured_functions(st)) == {"function_rows", "ramp_rows", "energy_rows",
                                                   "static_rows", "floor_rows", "sizing_rows"}
    promised = {"cells.2n2n2p_1", "cells.ecrl_1", "make.sweep", "cells.diode", "flow.antenna_repair",
                "pc.ir_drop", "pc.em", "orfs.platform", "block.add8.timing", "block.bz_demo.timing",
                "adder.extracted.tt", "adder.extracted.ss", "adder.energy", "block.add8.antenna",
                "block.bz_demo.antenna"}
    assert promised | BUILT_TODAY | FIGURES <= set(ids)


def _drawn():
    from busizer.layout.cells import LAYOUT_CELLS
    return list(LAYOUT_CELLS)


def _block(top, **more):
    return {"top": top, "passed": True, "drt_violations": 0, "unrouted_nets": 0, "magic_drc": 0,
            "klayout_drc": 0, "lvs_match": True} | more


def _build_as_today(tmp_path, monkeypatch):
    """A copy of what a clean build leaves: the committed views (lib/, the
    datasheet pages), the records of busizer check and the two blocks, a CDL
    and a GDS naming every drawn cell. Nothing is simulated."""
    import gdstk
    repo, build = tmp_path / "repo", tmp_path / "build"
    shutil.copytree(ROOT / "lib", repo / "lib")
    (repo / "datasheets").mkdir(parents=True)
    for f in (ROOT / "datasheets").glob("*.md"):
        shutil.copy(f, repo / "datasheets" / f.name)
    (repo / "reports").mkdir()
    for f in ("characterisation.md", "unmet.md"):
        shutil.copy(ROOT / "reports" / f, repo / "reports" / f)
    monkeypatch.setenv("BUSIZER_BUILD", str(build))
    cells = _drawn()
    records.save("harness", [{"cell": c, "passed": True, "failures": []} for c in cells + ["(abutment array)"]])
    records.save("charz", {"cells": [], "static": [], "corners": ["tt", "ss", "ff"]})
    for top in ("bz_demo", "add8"):
        records.save(f"block.{top}", _block(top))
    (build / "cdl").mkdir(parents=True)
    (build / "cdl" / "busizer.cdl").write_text("".join(f".subckt busizer__{c} A Y\n.ends\n" for c in cells))
    lib = gdstk.Library("busizer_cells")
    for c in cells:
        lib.new_cell(f"busizer__{c}")
    (build / "gds").mkdir()
    lib.write_gds(str(build / "gds" / "busizer_cells.gds"))
    return repo, build


def _ids(rows):
    return {r.where.rpartition(": ")[2] for r in rows}


def test_what_is_built_makes_no_row_and_the_rest_does(tmp_path, monkeypatch):
    repo, build = _build_as_today(tmp_path, monkeypatch)
    st = product.load()
    rows = product.rows(repo, st, repo=repo)
    ids = {it["id"] for it in st["items"]}
    assert _ids(rows) == ids - BUILT_TODAY - FIGURES
    by = {r.where.rpartition(": ")[2]: r for r in rows}
    assert by["cells.ecrl_1"].measured == ("not built: no busizer__ecrl_*_1 cell drawn; busizer__ecrl_*_1 "
                                           "(6 names) not in lib/busizer__tt_025C_1v80.lib")
    assert by["cells.diode"].measured.startswith("not built: no busizer__diode_* cell drawn")
    assert by["block.add8.timing"].measured == ("not built: block.add8 has no paths/sdc, sta/tt_025C_1v80/"
                                                "violations, sta/ss_100C_1v60/violations, sta/ff_n40C_1v95/violations")
    assert by["block.bz_demo.antenna"].measured == "not built: block.bz_demo has no antenna_violations"
    assert by["adder.energy"].measured == "not measured: no record adder; no reports/adder.md"
    # the rows are part of the list the views write
    got = unmet.rows_for({}, sizing_dir=tmp_path / "no-sizing", views_root=repo)
    assert {r.key for r in rows} <= {r.key for r in got}


def _without_macro(lef: Path, cell: str) -> None:
    t = lef.read_text()
    i = t.index(f"MACRO {cell}\n")
    j = t.index(f"END {cell}\n", i) + len(f"END {cell}\n")
    lef.write_text(t[:i] + t[j:])


def test_a_removed_item_reappears_as_a_row(tmp_path, monkeypatch):
    """From a copy of a clean build, one item taken away at a time: a LEF
    without one cell, a harness record without a row and one with a failing
    row, a missing datasheet, a Liberty without its corner. Each comes back as
    its item's row, saying what is missing."""
    repo, build = _build_as_today(tmp_path, monkeypatch)
    st = product.load()
    assert not _ids(product.rows(repo, st, repo=repo)) & BUILT_TODAY
    _without_macro(repo / "lib" / "busizer.lef", "busizer__pfal_xor2_1")
    harness = [{"cell": c, "passed": c != "pfal_fa_2", "failures": [] if c != "pfal_fa_2" else
                ["lvs: netgen: 2 nets differ (see /x/build/signoff/lvs/busizer__pfal_fa_2.lvs.out)"]} for c in _drawn() if c != "sense_1"]
    records.save("harness", harness + [{"cell": "(abutment array)", "passed": True, "failures": []}])
    (repo / "datasheets" / "busizer__tap_1.md").unlink()
    ss = repo / "lib" / "busizer__ss_100C_1v60.lib"
    ss.write_text(ss.read_text().replace("operating_conditions (ss_100C_1v60)", "operating_conditions (x)"))
    by = {r.where.rpartition(": ")[2]: r for r in product.rows(repo, st, repo=repo)}
    assert by["cells.pfal_1"].measured == "not built: busizer__pfal_xor2_1 not in lib/busizer.lef"
    assert by["cells.pfal_2"].measured == ("not met: busizer__pfal_fa_2 fails busizer check "
                                           "(lvs: netgen: 2 nets differ)")
    assert by["cells.interface"].measured == "not built: busizer__sense_1 not drawn"
    assert by["cells.static"].measured == "not built: busizer__tap_1 not in datasheets/busizer__tap_1.md"
    assert by["corner.ss"].measured == ("not built: lib/busizer__ss_100C_1v60.lib has no "
                                        "operating_conditions (ss_100C_1v60)")
    assert by["cells.pfal_1"].cell == "pfal_*_1" and by["corner.ss"].corner == pvt("ss").tag


def test_block_antenna_count_zero_is_no_row(tmp_path, monkeypatch):
    repo, build = _build_as_today(tmp_path, monkeypatch)
    records.save("block.add8", _block("add8", antenna_violations=0))
    ids = _ids(product.rows(repo, product.load(), repo=repo))
    assert "block.add8.antenna" not in ids and "block.bz_demo.antenna" in ids     # no count yet: a row


@pytest.mark.parametrize("value,says", [
    (1, "not met: block.add8 antenna_violations = 1 (want == 0; antenna_nets: [\"din_n\"])"),
    (None, "not built: block.add8 has no antenna_violations"),
    ("missing", "not built: block.add8 has no antenna_violations"),
    ("stale", "not built: record block.add8 was made from other inputs")], ids=["one", "null", "missing", "stale"])
def test_block_antenna_violation_or_no_count_is_a_row(value, says, tmp_path, monkeypatch):
    repo, build = _build_as_today(tmp_path, monkeypatch)
    records.save("block.bz_demo", _block("bz_demo", antenna_violations=0))
    rec = _block("add8", antenna_violations=value, antenna_nets=["din_n"] if value == 1 else [])
    if value == "missing":
        del rec["antenna_violations"]
    records.save("block.add8", rec)
    if value == "stale":
        p = records.path("block.add8")
        p.write_text(json.dumps({"source": "0" * 64, "data": _block("add8")}))
    by = {r.where.rpartition(": ")[2]: r for r in product.rows(repo, product.load(), repo=repo)}
    assert by["block.add8.antenna"].measured == says
    assert "block.bz_demo.antenna" not in by


_INSIDE = [("== 0", 0), ("<= 90", 90), ("<= 0.5", 0.5), (">= 65", 65), ("== true", True), ("number", -1.5),
           ("has tt", ["tt", "ss"]), ("file", __file__)]
_OUTSIDE = [("== 0", 1), ("== 0", True), ("== 0", None), ("<= 90", math.nextafter(90, math.inf)),
            ("<= 0.5", math.nextafter(0.5, 1)), (">= 65", 64), (">= 65", math.nextafter(65, 0)), ("== true", 1),
            ("== true", False), ("number", "1.0"), ("number", True), ("has tt", ["ss"]),
            ("file", "/nonexistent/block.sdc")]
_INSIDE_IDS = ["eq0", "le90", "le0.5", "ge65", "true", "number", "has", "file"]
_OUTSIDE_IDS = ["eq0-one", "eq0-bool", "eq0-null", "le90-above", "le0.5-above", "ge65-64", "ge65-below",
                "true-one", "true-false", "number-text", "number-bool", "has-not", "file-missing"]


@pytest.mark.parametrize("cond,value", _INSIDE, ids=_INSIDE_IDS)
def test_record_condition_just_inside_holds(cond, value):
    assert product.judge(value, cond)


@pytest.mark.parametrize("cond,value", _OUTSIDE, ids=_OUTSIDE_IDS)
def test_record_condition_just_outside_fails(cond, value):
    assert not product.judge(value, cond)


def _release_build(tmp_path, monkeypatch):
    """A synthetic build on which a release goes out: every item built today
    shown, the views record clean, the rendered list empty."""
    repo, build = _build_as_today(tmp_path, monkeypatch)
    (repo / "reports" / "unmet.md").write_text(unmet.render([]))
    (build / "views" / "reports").mkdir(parents=True)
    (build / "views" / "reports" / "unmet.md").write_text(unmet.render([]))
    records.save("views", {"paths": {}, "problems": [], "unmet_rows": 0})
    st = product.load()
    st["items"] = [it for it in st["items"] if it["id"] in BUILT_TODAY | FIGURES]
    return repo, build, st


def test_release_packs_the_views_once_the_list_is_empty(tmp_path, monkeypatch):
    """The release path on a copy whose list is empty and whose product (the
    items built today) is all there: a tarball with LEF, every Liberty,
    Verilog, CDL and GDS."""
    from busizer.views.release import release
    repo, build, st = _release_build(tmp_path, monkeypatch)
    out = release(repo, "9.9.9", tag=False, statement=st)
    with tarfile.open(out) as t:
        got = set(t.getnames())
    assert {"busizer-9.9.9/lib/busizer.lef", "busizer-9.9.9/lib/busizer.v", "busizer-9.9.9/cdl/busizer.cdl",
            "busizer-9.9.9/gds/busizer.gds", "busizer-9.9.9/reports/unmet.md"} <= got
    assert {f"busizer-9.9.9/lib/busizer__{pvt(k).tag}.lib" for k in ("tt", "ss", "ff")} <= got


def test_release_refuses_on_one_row(tmp_path, monkeypatch):
    from busizer.views.release import release
    repo, build, st = _release_build(tmp_path, monkeypatch)
    (build / "views" / "reports" / "unmet.md").write_text(
        unmet.render([unmet.Row("energy per cycle at 10 ns ramp", "<= 0.8 fJ", "1.92 fJ", "pfal_buf_1",
                                pvt("tt").tag, "reports/characterisation.md")]))
    with pytest.raises(BusizerError, match="release refused: reports/unmet.md lists 1 unmet"):
        release(repo, "9.9.9", tag=False, statement=st)
    assert not list((build / "release").glob("*.tar.gz*"))


def test_release_refuses_an_item_not_built(tmp_path, monkeypatch):
    """The list rendered earlier is empty, but the LEF to be packed lacks one
    cell: the release checks the product again and refuses."""
    from busizer.views.release import release
    repo, build, st = _release_build(tmp_path, monkeypatch)
    _without_macro(repo / "lib" / "busizer.lef", "busizer__pfal_mux2_2")
    with pytest.raises(BusizerError, match=r"release refused: 1 item\(s\) of the product not built, first "
                                           r"cells.pfal_2: not built: busizer__pfal_mux2_2 not in lib/busizer.lef"):
        release(repo, "9.9.9", tag=False, statement=st)
    assert not list((build / "release").glob("*.tar.gz*"))


def test_release_refuses_on_a_view_difference(tmp_path, monkeypatch):
    from busizer.views.release import release
    repo, build, st = _release_build(tmp_path, monkeypatch)
    records.save("views", {"paths": {}, "problems": ["lib/busizer.v: 1 number differs"], "unmet_rows": 0})
    with pytest.raises(BusizerError, match="release refused: the committed views differ"):
        release(repo, "9.9.9", tag=False, statement=st)


def test_release_refuses_a_missing_packed_file(tmp_path, monkeypatch):
    """A file the release packs that no product item covers (the
    characterisation report): the file check itself refuses."""
    from busizer.views.release import REPORT, release
    repo, build, st = _release_build(tmp_path, monkeypatch)
    assert product.rows(repo, st, repo=repo) == []
    (repo / REPORT).unlink()
    with pytest.raises(BusizerError, match=rf"release refused: .*{REPORT} is missing"):
        release(repo, "9.9.9", tag=False, statement=st)
    assert not list((build / "release").glob("*.tar.gz*"))


@pytest.mark.parametrize("gone", ["cdl/busizer.cdl", "gds/busizer_cells.gds", "views/reports/unmet.md"])
def test_release_refuses_on_a_missing_file(gone, tmp_path, monkeypatch):
    from busizer.views.release import release
    repo, build, st = _release_build(tmp_path, monkeypatch)
    (build / gone).unlink()
    with pytest.raises(BusizerError, match="release refused: .*(is missing|not built)"):
        release(repo, "9.9.9", tag=False, statement=st)
    assert not list((build / "release").glob("*.tar.gz*"))


# ---------------------------------------------------------------- CI time and the record's convergence

def _ci(tmp_path, seconds="1800", cores="2", exit_="0", extra=""):
    p = tmp_path / "ci_time.csv"
    p.write_text("commit,cores,seconds,exit,summary,date\n"
                 + extra + f"abc1234,{cores},{seconds},{exit_},1000 passed in 900s,2026-12-17\n")
    return p


@pytest.mark.parametrize("seconds", ["1800", "1799", "60"], ids=["at", "under", "fast"])
def test_ci_time_within_the_budget_is_no_row(tmp_path, seconds):
    assert unmet.ci_time_rows(_ci(tmp_path, seconds)) == []


def test_ci_time_past_the_budget_is_a_row(tmp_path):
    rows = unmet.ci_time_rows(_ci(tmp_path, "1801"))
    assert len(rows) == 1 and "30.0 min on 2 cores at abc1234" in rows[0].measured


@pytest.mark.parametrize("older, last, rows", [("4000", "1700", 0), ("1700", "4000", 1)], ids=["over_then_under",
                                                                                             "under_then_over"])
def test_only_the_last_ci_run_counts(tmp_path, older, last, rows):
    line = f"old0000,2,{older},0,1000 passed,2026-12-01\n"
    assert len(unmet.ci_time_rows(_ci(tmp_path, last, extra=line))) == rows


@pytest.mark.parametrize("kw", [{"exit_": "1"}, {"cores": "6"}], ids=["failed", "more_cores"])
def test_a_failed_ci_run_or_one_on_other_cores_is_a_row(tmp_path, kw):
    assert len(unmet.ci_time_rows(_ci(tmp_path, "900", **kw))) == 1


def test_no_ci_measurement_is_a_row(tmp_path):
    rows = unmet.ci_time_rows(tmp_path / "none.csv")
    assert len(rows) == 1 and rows[0].measured.startswith("not measured")


def test_a_garbled_ci_time_is_one_line(tmp_path):
    with pytest.raises(BusizerError, match=r"ci_time.csv: its last line cannot be read"):
        unmet.ci_time_rows(_ci(tmp_path, "fast"))


def _conv(tmp_path, change, digest=None, corner="ff"):
    from busizer.charz import record
    d = digest or record.digest(["pfal_buf_1"])
    p = tmp_path / "record_convergence.csv"
    p.write_text(f"# record {d}; finer: reltol 5e-05\ncell,corner,ramp_ns,figure,record,finer,change,past_limit\n"
                 f"pfal_buf_1,{corner},3.16,Y rise_delay,0.1,0.1,{change},0\n"
                 f"pfal_buf_1,tt,10,dissipation,1.0,1.0,0.0001,0\n")
    return p


@pytest.mark.parametrize("change", ["0.0100", "-0.0100", "0.0099"], ids=["plus1", "minus1", "under"])
def test_a_record_within_1_percent_of_the_finer_run_is_no_row(tmp_path, change):
    assert unmet.convergence_rows(_conv(tmp_path, change)) == []


@pytest.mark.parametrize("change", ["0.0101", "-0.0101"], ids=["plus", "minus"])
def test_a_figure_past_1_percent_of_the_finer_run_is_a_row(tmp_path, change):
    rows = unmet.convergence_rows(_conv(tmp_path, change))
    assert len(rows) == 1 and rows[0].cell == "pfal_buf_1" and rows[0].corner == "ff_n40C_1v95"


def test_a_convergence_table_of_another_record_is_a_row(tmp_path):
    rows = unmet.convergence_rows(_conv(tmp_path, "0", digest="0" * 64))
    assert len(rows) == 1 and "another record" in rows[0].measured


def test_no_convergence_table_is_a_row(tmp_path):
    rows = unmet.convergence_rows(tmp_path / "none.csv")
    assert len(rows) == 1 and rows[0].measured.startswith("not measured")


@pytest.mark.parametrize("bad", ["change", "corner", "head"])
def test_a_garbled_convergence_table_is_one_line(tmp_path, bad):
    p = _conv(tmp_path, "x" if bad == "change" else "0", corner="zz" if bad == "corner" else "ff")
    if bad == "head":
        p.write_text("\n".join(p.read_text().splitlines()[1:]) + "\n")
    with pytest.raises(BusizerError, match=r"record_convergence.csv cannot be read"):
        unmet.convergence_rows(p)
