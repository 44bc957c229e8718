"""The committed characterisation record (busizer.charz.record): it holds
every point the library characterises, each entry names what made it, and
`busizer check` and the views refuse a missing, garbled or stale entry.
Damaged copies are made in tmp_path from copies of the committed files,
never through an option of the product."""
import json
import shutil
from types import SimpleNamespace as NS

import pytest

from busizer import spotcheck
from busizer.charz import record
from busizer.charz.bench import contexts_of
from busizer.charz.cellmodel import cell_model
from busizer.charz.clock import CORNERS
from busizer.errors import BusizerError
from busizer.layout.cells import LAYOUT_CELLS
from conftest import record as build_record

R1, R316, R10 = 1.0, 3.162, 10.0    # the ramps in ns as the record keys them (rounded)


def _copy(tmp_path, *cells):
    d = tmp_path / "charz_record"
    d.mkdir(exist_ok=True)
    for c in cells:
        shutil.copy(record.path(c), d / record.path(c).name)
    return d


def _doc(d, cell):
    return json.loads(record.path(cell, d).read_text())


def _put(d, cell, doc):
    record.path(cell, d).write_text(json.dumps(doc))


def _damaged(tmp_path, edit, cell="pfal_xor2_1"):
    """A copy of the committed file of `cell` with edit(doc) applied: the
    record folder that holds it."""
    d = _copy(tmp_path, cell)
    doc = _doc(d, cell)
    edit(doc)
    _put(d, cell, doc)
    return d


# ---------------------------------------------------------------- coverage

def test_the_record_holds_every_characterised_cell():
    clocked = [c for c in LAYOUT_CELLS if c.startswith(("pfal_", "conv_", "sense_"))]
    assert sorted(record.clocked_cells()) == sorted(clocked)
    files = sorted(p.stem for p in record.RECORD_DIR.glob("*.json"))
    assert files == sorted(clocked + ["inv_1", "buf_1", "buf_4", "additivity"])


@pytest.mark.parametrize("cell", [c for c in LAYOUT_CELLS if c.startswith(("pfal_", "conv_", "sense_"))])
def test_every_point_context_and_vector_pair_is_in_the_record(cell):
    """cells x corners x ramps x loads x contexts, and every ordered pair
    of input vectors in each entry, written out here apart from
    record.expected_points."""
    doc = record.read(cell)
    assert list(doc["corners"]) == list(CORNERS)
    m = cell_model(cell)
    labels = ["".join(str(b) for b in v.values()) for v in m.vectors()]
    for k in CORNERS:
        rs = doc["corners"][k]["results"]
        base = {round(r["ramp_ns"], 3) for r in rs if r["extra_load_ff"] == 0}
        assert base == ({R1, R316, R10} if k == "tt" else {R316, R10}), (k, base)
        works = {round(r["ramp_ns"], 3) for r in rs if r["extra_load_ff"] == 0 and r["functional"]}
        heavy = {round(r["ramp_ns"], 3) for r in rs if r["extra_load_ff"] == 10.0}
        assert heavy == works & {R316, R10}, (k, heavy, works)
        assert len(rs) == len(base) + len(heavy)
        for r in rs:
            seq = r["extra"]["sequence"]
            assert len(seq) == len(labels) ** 2
            assert {(a, b) for a, b in zip(seq, seq[1:] + seq[:1])} == {(a, b) for a in labels for b in labels}
            ctx = r["extra"]["contexts"]
            assert set(ctx or {"1": None}) == set(contexts_of(m)), (k, r["ramp_ns"], ctx)


def test_the_static_cells_and_the_block_are_in_the_record():
    for c in ("inv_1", "buf_1", "buf_4"):
        for k in CORNERS:
            s = record.static_result(c, k)
            assert s.cell == c and s.corner == k and len(s.cell_rise_ns) == 3
    got = record.additivity()
    assert sorted(got) == ["10", "3.16"]
    assert all(g["block_fj"] > 0 and g["cycles"] >= 32 for g in got.values())


def test_every_entry_says_what_made_it():
    for c in record.library_cells():
        doc = record.read(c)
        for k, ent in doc["corners"].items():
            mw = ent["made_with"]
            want = set(record.MADE_WITH) - ({"driver_drawing"} if doc["kind"] != "clocked" else set())
            assert want <= set(mw), (c, k, sorted(want - set(mw)))
            assert ent["cpu_s"] > 0


def test_make_library_found_the_record_fresh():
    assert build_record("charz")["corners"] == list(CORNERS)
    rows = {r["cell"]: r for r in build_record("harness")}
    assert rows["(characterisation record)"]["passed"], rows["(characterisation record)"]["failures"]
    assert not [f for r in rows.values() for f in r["failures"] if f.startswith("record:")]


def test_no_machine_path_in_the_record():
    for p in record.RECORD_DIR.glob("*.json"):
        text = p.read_text()
        assert "/work/" not in text and "/tmp/" not in text and "/root/" not in text, p.name


# ---------------------------------------------------------------- stale entries

def test_an_entry_made_with_the_same_inputs_is_fresh():
    mw = record.read("pfal_buf_1")["corners"]["tt"]["made_with"]
    assert record.stale(mw, dict(mw)) is None


@pytest.mark.parametrize("part", list(record.MADE_WITH))
def test_each_part_that_differs_is_named(part):
    mw = record.read("pfal_buf_1")["corners"]["tt"]["made_with"]
    now = dict(mw) | {part: "something else"}
    why = record.stale(mw, now)
    assert why is not None and why.startswith(record.MADE_WITH[part]), why


def test_an_entry_made_from_another_drawing_is_stale_with_one_line():
    """The cell drawn in a copy with one shape moved by one grid step (5 nm)."""
    from busizer.layout import build_cell
    cell = "pfal_buf_1"
    moved = build_cell(cell).copy(build_cell(cell).name)
    shape = max(moved.polygons, key=lambda p: p.area())
    shape.translate(0.005, 0)
    digest = record.drawing_digest(cell, moved)
    assert digest != record.drawing_digest(cell)
    now = {cell: record.made_with(cell, "clocked", drawing=digest)}
    lines = record.stale_entries([cell], now=now)
    assert len(lines) == len(CORNERS)
    assert all(f"{cell} " in ln and "is stale (drawing differs)" in ln and "make characterise" in ln
               for ln in lines), lines


def test_a_record_that_says_nothing_of_what_made_it_is_stale():
    assert record.stale(None, {"drawing": "x"}) == "what made it is not recorded"


# ---------------------------------------------------------------- damaged copies

def test_a_copy_of_the_record_reads_back(tmp_path):
    d = _copy(tmp_path, "pfal_xor2_1")
    assert record.read("pfal_xor2_1", d) == record.read("pfal_xor2_1")


def test_a_missing_cell_is_one_line(tmp_path):
    d = _copy(tmp_path, "pfal_buf_1")
    with pytest.raises(BusizerError, match=r"^characterisation record: no entry for pfal_xor2_1 .*make characterise"):
        record.read("pfal_xor2_1", d)
    lines = record.stale_entries(["pfal_buf_1", "pfal_xor2_1"], root=d)
    assert len(lines) == 1 and "no entry for pfal_xor2_1" in lines[0]


@pytest.mark.parametrize("corner", CORNERS)
def test_a_missing_corner_is_one_line(tmp_path, corner):
    def edit(doc):
        del doc["corners"][corner]
    d = _damaged(tmp_path, edit)
    with pytest.raises(BusizerError, match=rf"no entry for pfal_xor2_1 {corner}: run `make characterise`"):
        record.read("pfal_xor2_1", d)


def test_a_truncated_file_is_one_line(tmp_path):
    d = _copy(tmp_path, "pfal_xor2_1")
    p = record.path("pfal_xor2_1", d)
    p.write_text(p.read_text()[: len(p.read_text()) // 2])
    with pytest.raises(BusizerError, match=r"pfal_xor2_1.json is not JSON .*make characterise") as e:
        record.read("pfal_xor2_1", d)
    assert "\n" not in str(e.value)


@pytest.mark.parametrize("value", ["0.1 fJ", None, float("nan"), True], ids=["text", "null", "nan", "bool"])
def test_a_value_that_is_not_a_number_is_one_line(tmp_path, value):
    d = _copy(tmp_path, "pfal_xor2_1")
    p = record.path("pfal_xor2_1", d)
    doc = json.loads(p.read_text())
    doc["corners"]["ss"]["results"][1]["energy_fj"] = value
    p.write_text(json.dumps(doc))           # NaN is written as NaN, which json reads back
    with pytest.raises(BusizerError, match=r"pfal_xor2_1 ss: result 1 energy_fj = .* is not a number"):
        record.read("pfal_xor2_1", d)


def test_a_delay_that_is_not_a_number_is_one_line(tmp_path):
    def edit(doc):
        doc["corners"]["tt"]["results"][0]["arcs_ns"]["Y"]["rise_delay"] = "fast"
    d = _damaged(tmp_path, edit)
    with pytest.raises(BusizerError, match=r"arcs_ns.Y.rise_delay = 'fast' is not a number"):
        record.read("pfal_xor2_1", d)


def test_a_missing_point_is_one_line(tmp_path):
    def edit(doc):
        rs = doc["corners"]["ff"]["results"]
        doc["corners"]["ff"]["results"] = [r for r in rs if not (round(r["ramp_ns"], 3) == R10 and r["extra_load_ff"])]
    d = _damaged(tmp_path, edit)
    with pytest.raises(BusizerError, match=r"pfal_xor2_1 ff: no point at ramp 10 ns, \+10 fF"):
        record.read("pfal_xor2_1", d)


def test_a_sequence_one_pair_short_is_one_line(tmp_path):
    def edit(doc):
        doc["corners"]["tt"]["results"][2]["extra"]["sequence"].pop()
    d = _damaged(tmp_path, edit)
    with pytest.raises(BusizerError, match=r"does not hold every ordered pair of input vectors once"):
        record.read("pfal_xor2_1", d)


def test_one_context_missing_is_one_line(tmp_path):
    def edit(doc):
        del doc["corners"]["ss"]["results"][0]["extra"]["contexts"]["2"]
    d = _damaged(tmp_path, edit)
    with pytest.raises(BusizerError, match=r"pfal_xor2_1 ss ramp 3.16 ns \+0 fF: contexts \['1'\]"):
        record.read("pfal_xor2_1", d)


def test_the_check_refuses_a_missing_cell_and_a_stale_entry(tmp_path, monkeypatch):
    """busizer check's reading of the record (harness._recorded) on a copy:
    one cell's file removed, one entry's drawing digest changed; each is a
    failure of its cell's row, the rest are read."""
    from busizer import harness
    d = _copy(tmp_path, *record.library_cells())
    record.path("pfal_and2_1", d).unlink()
    doc = _doc(d, "pfal_xor2_1")
    doc["corners"]["ss"]["made_with"]["drawing"] = "0" * 64
    _put(d, "pfal_xor2_1", doc)
    monkeypatch.setattr(record, "RECORD_DIR", d)
    cells = ["pfal_buf_1", "pfal_and2_1", "pfal_xor2_1"]
    rows = {c: harness.Row(c) for c in cells}
    rec_c, rec_s, whole = harness._recorded(cells, [], rows)
    assert sorted(rec_c) == ["pfal_buf_1"] and whole == []
    assert rows["pfal_buf_1"].failures == []
    assert len(rows["pfal_and2_1"].failures) == 1 and "no entry for pfal_and2_1" in rows["pfal_and2_1"].failures[0]
    assert rows["pfal_xor2_1"].failures == [
        "record: characterisation record: pfal_xor2_1 ss is stale (drawing differs): run `make characterise`"]


# ---------------------------------------------------------------- the check's comparisons

def _res(functional=True, rise=0.1, ramp_ns=R316 * 1.0000, load=0.0):
    return NS(ramp_ns=ramp_ns if ramp_ns != R316 else spotcheck.FUNCTION_RAMP * 1e9, extra_load_ff=load,
              functional=functional, violations=[] if functional else ["Y low in hold"],
              arcs_ns={"Y": {"rise_delay": rise}})


def _rec(tt=True, ss=True, rise=0.1):
    return {"tt": [_res(tt, rise)], "ss": [_res(ss, rise)], "ff": [_res(True, rise)]}


def _runs(tt=True, ss=True, rise=0.1):
    return {("tt", spotcheck.FUNCTION_RAMP): _res(tt, rise), ("ss", spotcheck.FUNCTION_RAMP): _res(ss, rise)}


def test_function_and_arc_that_agree_pass():
    assert spotcheck.compare_clocked("pfal_xor2_1", _rec(), _runs())[0] == []


def test_a_failure_the_record_has_is_no_difference():
    bad, s = spotcheck.compare_clocked("pfal_xor2_1", _rec(ss=False), _runs(ss=False))
    assert bad == [] and s["function"]["ss"] == {"record": False, "check": False, "violations": 1}


@pytest.mark.parametrize("corner", spotcheck.FUNCTION_CORNERS)
def test_a_failure_the_record_does_not_have_fails_alone(corner):
    bad, _ = spotcheck.compare_clocked("pfal_xor2_1", _rec(), _runs(**{corner: False}))
    assert len(bad) == 1 and f"pfal_xor2_1 {corner} 3.16 ns" in bad[0] and "the record passes, the check fails" in bad[0]


@pytest.mark.parametrize("corner", spotcheck.FUNCTION_CORNERS)
def test_a_pass_where_the_record_fails_fails_alone(corner):
    rec, runs = _rec(**{corner: False}), _runs()
    rec["tt"].append(_res(True, 0.3, ramp_ns=10.0))         # the arc's point when tt 3.16 ns is cut
    runs[("tt", 1e-8)] = _res(True, 0.3, ramp_ns=10.0)
    bad, _ = spotcheck.compare_clocked("pfal_xor2_1", rec, runs)
    assert len(bad) == 1 and f"pfal_xor2_1 {corner} 3.16 ns" in bad[0] and "the check passes" in bad[0]


@pytest.mark.parametrize("factor", [0.9001, 1.0999], ids=["minus9.99", "plus9.99"])
def test_an_arc_just_inside_the_tolerance_passes(factor):
    assert spotcheck.compare_clocked("pfal_xor2_1", _rec(rise=0.1), _runs(rise=0.1 * factor))[0] == []


@pytest.mark.parametrize("factor", [0.8999, 1.1001, 2.0, 0.5], ids=["minus10.01", "plus10.01", "doubled", "halved"])
def test_an_arc_just_past_the_tolerance_fails(factor):
    bad, s = spotcheck.compare_clocked("pfal_xor2_1", _rec(rise=0.1), _runs(rise=0.1 * factor))
    assert len(bad) == 1 and bad[0].startswith("arc pfal_xor2_1 PC->Y cell_rise at tt 3.16 ns"), bad


def test_the_arc_moves_to_the_first_ramp_the_record_tables():
    rec = _rec(tt=False)
    rec["tt"].append(_res(True, 0.3, ramp_ns=10.0))
    assert spotcheck.arc_point(rec["tt"]) == 1e-8
    runs = _runs(tt=False) | {("tt", 1e-8): _res(True, 0.3, ramp_ns=10.0)}
    bad, s = spotcheck.compare_clocked("pfal_xor2_1", rec, runs)
    assert bad == [] and s["arc"]["ramp_ns"] == 10.0
    assert spotcheck.jobs_for("pfal_xor2_1", rec["tt"])[-1] == ("tt", 1e-8)


def test_a_cell_the_record_has_no_arc_point_for_fails():
    bad, _ = spotcheck.compare_clocked("pfal_xor2_1", _rec(tt=False), _runs(tt=False))
    assert bad == ["arc pfal_xor2_1: the record's tt run works at no specified ramp"]


def test_a_missing_check_run_fails():
    runs = _runs()
    del runs[("ss", spotcheck.FUNCTION_RAMP)]
    bad, _ = spotcheck.compare_clocked("pfal_xor2_1", _rec(), runs)
    assert bad == ["function pfal_xor2_1 ss 3.16 ns, load stage: no check run"]


def test_a_doubled_table_value_at_the_arc_point_is_caught(tmp_path):
    """A copy of the record with the value the arc's cell_rise is rendered
    from doubled, against this build's check run of the real cell."""
    cell = "pfal_xor2_1"
    d = _copy(tmp_path, cell)
    doc = _doc(d, cell)
    for r in doc["corners"]["tt"]["results"]:
        if abs(r["ramp_ns"] - spotcheck.FUNCTION_RAMP * 1e9) < 1e-6 and not r["extra_load_ff"]:
            r["arcs_ns"]["Y"]["rise_delay"] *= 2
    _put(d, cell, doc)
    runs = spotcheck.runs_of(build_record("spotcheck")["runs"][cell])
    good = {k: record.results(cell, k) for k in CORNERS}
    bad = {k: record.results(cell, k, d) for k in CORNERS}
    assert spotcheck.compare_clocked(cell, good, runs)[0] == []
    fails, _ = spotcheck.compare_clocked(cell, bad, runs)
    assert len(fails) == 1 and fails[0].startswith(f"arc {cell} PC->Y cell_rise"), fails


def _static(rise=0.2, functional=True):
    tab = [[rise] * 3 for _ in range(3)]
    return NS(cell_rise_ns=tab, slews_ns=[0.05, 0.2, 1.0], loads_ff=[2.0, 10.0, 50.0], functional=functional)


@pytest.mark.parametrize("factor", [0.9001, 1.0, 1.0999], ids=["minus9.99", "equal", "plus9.99"])
def test_a_static_arc_just_inside_the_tolerance_passes(factor):
    assert spotcheck.compare_static("buf_1", _static(0.2), _static(0.2 * factor))[0] == []


@pytest.mark.parametrize("factor", [0.8999, 1.1001], ids=["minus10.01", "plus10.01"])
def test_a_static_arc_just_past_the_tolerance_fails(factor):
    bad, _ = spotcheck.compare_static("buf_1", _static(0.2), _static(0.2 * factor))
    assert len(bad) == 1 and bad[0].startswith("arc buf_1 A->Y cell_rise at tt"), bad


@pytest.mark.parametrize("rec, got", [(True, False), (False, True)], ids=["check-fails", "check-passes"])
def test_a_static_function_verdict_other_than_the_records_fails(rec, got):
    bad, _ = spotcheck.compare_static("buf_1", _static(functional=rec), _static(functional=got))
    assert len(bad) == 1 and bad[0].startswith("function buf_1 tt"), bad


# ---------------------------------------------------------------- structure

def _imports(rel: str) -> set[str]:
    """Every module a package file imports, resolved to busizer.x.y."""
    import ast
    from pathlib import Path
    pkg = Path(record.__file__).resolve().parents[1]
    f = pkg / rel
    here = ["busizer"] + list(Path(rel).parent.parts)
    out = set()
    for n in ast.walk(ast.parse(f.read_text())):
        if isinstance(n, ast.ImportFrom):
            base = here[:len(here) - n.level + 1] if n.level else []
            mod = ".".join(base + ([n.module] if n.module else []))
            out.add(mod)
            out.update(f"{mod}.{a.name}" for a in n.names)
        elif isinstance(n, ast.Import):
            out.update(a.name for a in n.names)
    return out


def test_records_import_what_they_record_and_never_back():
    assert not [m for m in _imports("charz/constraints.py") if "constraints_record" in m]
    assert "busizer.charz.constraints" in _imports("charz/constraints_record.py")
    for rel in ("charz/core.py", "charz/bench.py", "charz/measure.py", "charz/static.py", "charz/additivity.py",
                "charz/cellmodel.py", "charz/clock.py"):
        assert not [m for m in _imports(rel) if m.startswith("busizer.charz.record")], rel
    assert "busizer.charz.core" in _imports("charz/record.py")


def test_the_corners_live_on_the_ground_floor():
    from busizer import corners
    from busizer.charz import clock
    assert clock.PVT is corners.PVT and clock.pvt is corners.pvt
    assert not [m for m in _imports("signoff/spice.py") if m.startswith("busizer.charz")]
    assert not [m for m in _imports("corners.py") if m.startswith("busizer.")]


# ---------------------------------------------------------------- make characterise

def _no_extraction(cell):
    return cell


def _recorded_results(cell, corner, *a, **kw):
    return record.results(cell, corner, _COMMITTED)


_COMMITTED = record.RECORD_DIR


def _fake_run(monkeypatch, tmp_path, made_with):
    """library_run with its simulations replaced by the committed record's
    results (a test of the writer and its refusal, not of the bench; the
    pool's workers are forked, so they see these replacements)."""
    from busizer.charz import library_run, netlists
    from busizer.layout import cells as layout_cells
    real = {c: {k: record.results(c, k) for k in CORNERS} for c in ("pfal_buf_1",)}
    monkeypatch.setattr(library_run, "characterise", _recorded_results)
    monkeypatch.setattr(netlists, "extracted_netlist", _no_extraction)
    monkeypatch.setattr(layout_cells, "warm", lambda cells=None: None)
    monkeypatch.setattr(record, "made_with", made_with)
    out = tmp_path / "charz_record"
    monkeypatch.setattr(record, "RECORD_DIR", out)
    return library_run, out, real


def test_characterise_writes_what_it_measured(tmp_path, monkeypatch):
    mw = record.read("pfal_buf_1")["corners"]["tt"]["made_with"]
    library_run, out, real = _fake_run(monkeypatch, tmp_path, lambda cell, kind="clocked", drawing=None: mw)
    assert library_run.run(["pfal_buf_1"], jobs=1, additivity=False) == 0
    for k in CORNERS:
        got = record.results("pfal_buf_1", k, out)
        assert [r.energy_fj for r in got] == [r.energy_fj for r in real["pfal_buf_1"][k]]
        assert record.read("pfal_buf_1", out)["corners"][k]["made_with"] == mw


def test_characterise_writes_nothing_when_a_source_changes_during_the_run(tmp_path, monkeypatch):
    n = {"calls": 0}

    def made_with(cell, kind="clocked", drawing=None):
        n["calls"] += 1
        return {"bench": f"digest {n['calls']}"}
    library_run, out, _ = _fake_run(monkeypatch, tmp_path, made_with)
    with pytest.raises(BusizerError, match=r"pfal_buf_1: bench and measurement sources differ while it was "
                                           r"characterised: nothing written"):
        library_run.run(["pfal_buf_1"], jobs=1, additivity=False)
    assert not list(out.glob("*")) if out.exists() else True


def test_the_arc_stays_at_the_fastest_ramp_when_a_slower_one_fails():
    """arc_point in the other order: 3.16 ns works and 10 ns does not."""
    tt = [_res(True, 0.1), _res(False, 0.3, ramp_ns=10.0)]
    assert spotcheck.arc_point(tt) == spotcheck.FUNCTION_RAMP
    assert spotcheck.arc_point(list(reversed(tt))) == spotcheck.FUNCTION_RAMP
    assert spotcheck.jobs_for("pfal_xor2_1", tt) == [("tt", spotcheck.FUNCTION_RAMP), ("ss", spotcheck.FUNCTION_RAMP)]
