"""The sizing loop (busizer size): a two-point run on pfal_buf_1 through real
drawing, extraction and simulation; the Pareto filter; xor2's committed
sizing re-measured by the library run; the record feeds the library."""
import csv
from pathlib import Path

import pytest

from conftest import library_results, need_tool

from busizer.sizeloop import report
from busizer.sizeloop.point import Point
from busizer.sizeloop.search import pareto, size_cells
from busizer.sizing import DEFAULT, Sizing, for_cell, load_record

ROOT = Path(__file__).resolve().parents[1]
SIZING = ROOT / "reports" / "sizing"


def _pt(key_w, e, settle, area, fails=0):
    p = Point("pfal_buf_1", key_w, 420, 420, area_um2=area, settle_fast_ns=settle)
    p.energy_fj = {"tt 3.16": e}
    p.energy_nb_fj = {"tt 3.16": 0.0}
    p.fails = {"tt 1 +0": fails, "tt 3.16 +0": 0, "tt 10 +0": 0}
    p.checked = ["tt"]
    return p


def test_pareto_keeps_only_undominated_working_points():
    a = _pt(420, 1.0, 1.0, 20.0)
    b = _pt(550, 2.0, 0.5, 20.0)
    c = _pt(640, 2.1, 1.1, 21.0)          # worse than a in everything: dominated
    d = _pt(740, 0.5, 0.4, 10.0, fails=2)  # best numbers, but fails at tt
    front = pareto([a, b, c, d])
    assert {p.tree_w_nm for p in front} == {420, 550}
    # the same filter with the failing point repaired puts it alone on the front
    d.fails["tt 1 +0"] = 0
    assert {p.tree_w_nm for p in pareto([a, b, c, d])} == {740}


def test_two_point_loop_on_buf(kit, tmp_path):
    need_tool("magic")
    need_tool("ngspice")
    res = size_cells(["pfal_buf_1"], tmp_path / "work", jobs=2, max_points=2, constraints=False,
                     log=None)[0]
    pts = res["points"]
    assert len(pts) == 2 and not any(p.error for p in pts), [p.error for p in pts]
    assert res["start"].sizing == DEFAULT
    for p in pts:
        # every number from the drawn, extracted and simulated point
        pex = tmp_path / "work" / "pfal_buf_1" / p.key / "busizer__pfal_buf_1.pex.spice"
        lvt = [ln for ln in pex.read_text().splitlines() if "nfet_01v8_lvt" in ln]
        assert lvt and all(f"w={p.tree_w_nm / 1000:g} " in ln for ln in lvt), (p.key, lvt[:2])
        assert p.area_um2 > 10 and set(p.energy_fj) == {"tt 1", "tt 3.16", "tt 10"}
        e = [p.energy_fj[k] for k in ("tt 1", "tt 3.16", "tt 10")]
        assert all(x > 0 for x in e) and e[0] > e[1] > e[2], e
    assert pts[0].objective_fj != pts[1].objective_fj
    assert res["pareto"] and all(p in pts for p in res["pareto"])
    assert res["chosen"] is min(pts, key=lambda p: (p.n_fails, p.objective_fj))
    out = report.write_csv(res, tmp_path / "buf.csv")
    rows = report.read_csv(out)
    assert len(rows) == 2 and sum(r["role"] in ("start", "start+chosen") for r in rows) == 1
    assert report.write_png(res, tmp_path / "buf.png").stat().st_size > 1000


def _rows(cell):
    return report.read_csv(SIZING / f"{cell}.csv")


def _chosen(cell):
    return next(r for r in _rows(cell) if r["role"] in ("chosen", "start+chosen"))


def within(measured: float, recorded: float, tol: float = 0.10) -> bool:
    return abs(measured - recorded) <= tol * recorded


def test_committed_sizing_remeasured_within_10_percent():
    """Every cell whose committed sizing run optimised its dissipation (issue
    18): the library, drawn from the record, measures the chosen point's
    dissipation at tt 3.16 ns within 10 % of what the loop recorded. A cell
    whose run optimised the earlier objective is a row of the committed
    unmet list instead (its CSV's E is another quantity)."""
    from busizer.views.unmet import on_dissipation, parse
    committed = parse((SIZING.parents[1] / "reports" / "unmet.md").read_text())
    for f in sorted(SIZING.glob("pfal_*.csv")):
        cell = f.stem
        if not on_dissipation(_rows(cell)):
            assert any(r.cell == cell and r.what.startswith("sizing loop run on the cell's dissipation")
                       for r in committed), cell
            continue
        row = _chosen(cell)
        rec = load_record()[cell]
        assert (int(row["tree_w_nm"]), int(row["latch_n_w_nm"]), int(row["load_p_w_nm"])) == \
            (rec["tree_w_nm"], rec["latch_n_w_nm"], rec["load_p_w_nm"]), cell
        lib = [r for r in library_results(cell, "tt") if abs(r.ramp_ns - 3.162) < 0.01]
        assert len(lib) == 1
        recorded = float(row["E_tt_3.16ns_fJ"])
        assert within(lib[0].energy_fj, recorded), (cell, lib[0].energy_fj, recorded)


def test_within_10_percent_catches_20():
    """The comparison above, on synthetic figures: 9 % either side passes,
    11 % and 20 % do not."""
    assert within(10.9, 10.0) and within(9.1, 10.0)
    assert not within(11.1, 10.0) and not within(8.9, 10.0) and not within(12.0, 10.0)


def test_record_feeds_the_library():
    from busizer.layout.cells import circuit
    rec = load_record()
    assert rec, "no sizing record: run busizer size --write-record"
    for name, r in rec.items():
        c = circuit(name)
        ws = {(d.model, d.w_nm) for d in c.devices}
        assert any(w == r["tree_w_nm"] for m, w in ws if m.endswith("lvt")), (name, ws)
        assert any(w == r["load_p_w_nm"] for m, w in ws if "pfet" in m), (name, ws)


def test_every_pfal_function_sized_and_chosen_beats_start():
    from busizer.cells import PFAL_CELLS
    from busizer.views.unmet import sizing_rows
    for base in PFAL_CELLS:
        rows = _rows(f"pfal_{base}_1")
        roles = [r["role"] for r in rows]
        assert roles.count("start") + roles.count("start+chosen") == 1
        assert roles.count("chosen") + roles.count("start+chosen") == 1
        assert any(r["pareto"] == "1" for r in rows)
    # every cell whose chosen point does not beat its start is a row of the unmet list
    listed = {r.cell for r in sizing_rows() if r.what.startswith("sizing loop: chosen")}
    for base in PFAL_CELLS:
        s = next(r for r in _rows(f"pfal_{base}_1") if r["role"] in ("start", "start+chosen"))
        c = _chosen(f"pfal_{base}_1")
        better = (int(c["fails"]), float(c["objective_fJ"])) < (int(s["fails"]), float(s["objective_fJ"]))
        assert better or f"pfal_{base}_1" in listed


def test_unmet_list_catches_a_chosen_point_no_better_than_start(tmp_path):
    """A damaged copy of the sizing results (xor2's chosen point moved back to
    its start) puts a row on the unmet list."""
    import shutil
    from busizer.views.unmet import sizing_rows
    for f in SIZING.glob("*.csv"):
        shutil.copy(f, tmp_path / f.name)
    base = [r.key for r in sizing_rows(tmp_path)]
    p = tmp_path / "pfal_xor2_1.csv"
    rows = report.read_csv(p)
    for r in rows:
        r["role"] = "start+chosen" if r["role"] in ("start", "start+chosen") else ""
    with open(p, "w", newline="") as fh:
        w = csv.DictWriter(fh, report.COLUMNS, lineterminator="\n")
        w.writeheader()
        w.writerows(rows)
    got = [r for r in sizing_rows(tmp_path) if r.key not in base]
    assert len(got) == 1 and got[0].cell == "pfal_xor2_1" and "start" in got[0].measured
