"""The committed record of the setup/hold search (busizer.charz.constraints):
src/busizer/constraints_record.json, written by `busizer constraints
--write-record` (`make constraints`), read by constraint().

Kept apart from the search so that the search's own source, whose digest
every entry carries, changes only when the search does: the driver, the
table and the record's checks can be edited without making hours of
ngspice stale.
"""
from __future__ import annotations

import json
import os
import time
from pathlib import Path

from ..errors import BusizerError
from .bench import BUF_CELL
from .cellmodel import cell_model
from .clock import CORNERS, SPECIFIED_RAMPS
from .constraints import (EDGES, FINE_STEP, UNCHECKED, Shift, clocked_cells, digests, liberty_ns,
                          margin_s, netlists, ramp_key, search)

RECORD = Path(__file__).resolve().parents[1] / "constraints_record.json"
SCHEMA = 1


def load_record(path: Path = RECORD) -> dict:
    if not Path(path).exists():
        return {"schema": SCHEMA, "entries": {}}
    return json.loads(Path(path).read_text())


def write_record(entries: dict, path: Path = RECORD) -> Path:
    """Merge {(cell, corner, ramp): entry} into the record (under a lock:
    workers finish in any order)."""
    import fcntl
    path = Path(path)
    with open(path.with_suffix(".json.lock"), "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        rec = load_record(path)
        rec["schema"] = SCHEMA
        from . import constraints as search_mod
        rec["method"] = ("busizer.charz.constraints: shifts of every data edge until a vector of "
                         "bench.sequence breaks measure's limits; coarse step "
                         f"{search_mod.COARSE_STEP:g} ramp, fine step {search_mod.FINE_STEP:g} ramp, "
                         f"margin one fine step + {search_mod.MARGIN_RAMP_FRAC:g} ramp; ns, PC at 50 % "
                         "to the data edge at 50 %")
        for (cell, corner, ramp), ent in entries.items():
            rec["entries"].setdefault(cell, {}).setdefault(corner, {})[ramp_key(ramp)] = ent
        rec["entries"] = {c: {k: dict(sorted(v.items())) for k, v in sorted(cs.items())}
                          for c, cs in sorted(rec["entries"].items())}
        tmp = path.with_suffix(".json.tmp")
        tmp.write_text(json.dumps(rec, indent=1) + "\n")
        tmp.replace(path)
    path.with_suffix(".json.lock").unlink(missing_ok=True)
    return path


def check_entry(cell: str, corner: str, ramp: float, ent: dict) -> None:
    """Refuse (BusizerError) an entry whose numbers do not follow from its
    own search: a gap between passing and failing shift wider than one fine
    step (the search did not finish), a margin other than the rule's, or a
    tabled value other than the edge at the passing shift plus the margin."""
    m = cell_model(cell)
    where = f"{cell} {corner} {ramp_key(ramp)} ns"
    fix = "run `busizer constraints " + cell + " --write-record`"
    if abs(ent["margin_ns"] - margin_s(ramp) * 1e9) > 1e-9:
        raise BusizerError(f"constraints record: {where} margin {ent['margin_ns']:.6g} ns is not the rule's "
                           f"{margin_s(ramp) * 1e9:.6g} ns: {fix}")
    if ent["status"] != "ok":
        return
    step = FINE_STEP * ramp * 1e9
    for e in EDGES:
        x = ent[e]
        if x["fail_shift_ns"] is not None and x["fail_shift_ns"] - x["pass_shift_ns"] > step * (1 + 1e-9):
            raise BusizerError(f"constraints record: {where} {e} passes at {x['pass_shift_ns']:.4g} ns and "
                               f"fails at {x['fail_shift_ns']:.4g} ns, more than one fine step "
                               f"({step:.4g} ns) apart: {fix}")
        want = liberty_ns(m.kind, Shift(e, x["pass_shift_ns"] * 1e-9), ramp, margin_s(ramp))
        if abs(x["ns"] - want) > 1e-9:
            raise BusizerError(f"constraints record: {where} {e} {x['ns']:.6g} ns is not the edge at its "
                               f"passing shift plus the margin ({want:.6g} ns): {fix}")


def constraint(cell: str, corner: str, ramp: float, path: Path = RECORD) -> dict:
    """The record's entry of `cell` (a characterised cell: for a complement
    such as pfal_nand2_1 pass its base cell, as views.liberty_charz's
    _base_and_swap names it) at `corner` and `ramp`
    (seconds): {'status', 'setup': {'ns', ...}, 'hold': {'ns', ...},
    'margin_ns', ...}; status 'ok', or why the cell has no constraint there
    (it fails with the library's own edges: that ramp is not tabled).
    Raises BusizerError, one line, when the entry is missing or was searched
    on another netlist, another search or other limits. Reading the
    digests extracts the cells if build/ has not (Magic)."""
    fix = f"run `busizer constraints {cell} --write-record` (or `make constraints`)"
    ent = load_record(path).get("entries", {}).get(cell, {}).get(corner, {}).get(ramp_key(ramp))
    if ent is None:
        raise BusizerError(f"constraints record: no entry for {cell} {corner} {ramp_key(ramp)} ns in "
                           f"{Path(path).name}: {fix}")
    for k, v in digests(cell).items():
        if k not in UNCHECKED and ent["digests"].get(k) != v:
            raise BusizerError(f"constraints record: {cell} {corner} {ramp_key(ramp)} ns is stale "
                               f"({k} differs): {fix}")
    check_entry(cell, corner, ramp, ent)
    return ent


# ---------------------------------------------------------------- every cell

def _job(cell, corner, ramp):
    t0 = time.process_time()
    ent = search(cell, corner, ramp, log=lambda s: print(f"[constraints] {s}", flush=True))
    return cell, corner, ramp, ent, time.process_time() - t0


def run_all(cells=None, corners=CORNERS, ramps=SPECIFIED_RAMPS, jobs: int = 1,
            write: bool = False, path: Path = RECORD) -> dict:
    """Search every (cell, corner, ramp), `jobs` ngspice runs at a time
    (one thread each); with write, each entry goes into the record as it
    finishes."""
    import multiprocessing
    from concurrent.futures import ProcessPoolExecutor, as_completed
    cells = list(cells or clocked_cells())
    for c in cells:
        if cell_model(c).kind not in ("pfal", "conv"):
            raise BusizerError(f"{c}: no data input timed against PC; give PFAL cells or conv_1")
    for c in sorted({cell_model(c).name for c in cells} | {BUF_CELL}):
        netlists(c)                          # extract before forking
    todo = [(c, k, r) for c in sorted(cells, key=lambda c: -len(cell_model(c).vectors()))
            for k in corners for r in ramps]
    out = {}
    with ProcessPoolExecutor(max(1, jobs), mp_context=multiprocessing.get_context("fork")) as ex:
        futs = [ex.submit(_job, *t) for t in todo]
        for i, f in enumerate(as_completed(futs), 1):
            cell, corner, ramp, ent, _ = f.result()
            out[(cell, corner, ramp)] = ent
            if write:
                write_record({(cell, corner, ramp): ent}, path)
            print(f"[constraints] {i}/{len(todo)} {cell} {corner} {ramp_key(ramp)} ns: {_row(ent)} "
                  f"(ngspice {ent['ngspice_cpu_s']:.0f} s)", flush=True)
    return out


def _row(ent: dict) -> str:
    if ent["status"] != "ok":
        return ent["status"]
    s, h = ent["setup"], ent["hold"]
    f = lambda x: "none" if x is None else f"{x:.3g}"
    return (f"setup {s['ns']:.3f} ns (pass {s['pass_shift_ns']:.3g} / fail {f(s['fail_shift_ns'])}), "
            f"hold {h['ns']:.3f} ns (pass {h['pass_shift_ns']:.3g} / fail {f(h['fail_shift_ns'])})")


def table(path: Path = RECORD) -> str:
    """The record as a Markdown table."""
    rec = load_record(path)
    lines = ["| cell | corner | ramp ns | setup ns | hold ns | setup pass/fail shift ns | "
             "hold pass/fail shift ns | margin ns | note |", "|---|---|---|---|---|---|---|---|---|"]
    f = lambda x: "none" if x is None else f"{x:.3g}"
    for cell, cs in rec.get("entries", {}).items():
        for corner in CORNERS:
            for rk, e in sorted(cs.get(corner, {}).items(), key=lambda kv: float(kv[0])):
                if e["status"] != "ok":
                    lines.append(f"| {cell} | {corner} | {rk} | - | - | - | - | {e['margin_ns']:.3g} | "
                                 f"{e['status'][:80]} |")
                    continue
                s, h = e["setup"], e["hold"]
                note = "; ".join(s["notes"] + h["notes"])
                lines.append(f"| {cell} | {corner} | {rk} | {s['ns']:.3f} | {h['ns']:.3f} | "
                             f"{s['pass_shift_ns']:.3g}/{f(s['fail_shift_ns'])} | "
                             f"{h['pass_shift_ns']:.3g}/{f(h['fail_shift_ns'])} | {e['margin_ns']:.3g} | "
                             f"{note} |")
    return "\n".join(lines)


def main(cells=None, jobs: int = 1, write: bool = False) -> int:
    """`busizer constraints [CELL..] [-j N] [--write-record]`: search every
    given clocked cell (default: all) at every corner and tabled ramp;
    print the table, and with write merge each entry into the record."""
    from .. import names, tools
    tools.require("magic", "ngspice")
    cells = [names.short(c) for c in cells] if cells else clocked_cells()
    t0 = time.monotonic()
    c0 = os.times()
    out = run_all(cells, jobs=jobs, write=write)
    c1 = os.times()
    cpu = sum(e["ngspice_cpu_s"] for e in out.values())
    print(table(RECORD) if write else "\n".join(
        f"{c} {k} {ramp_key(r)} ns: {_row(e)}" for (c, k, r), e in sorted(out.items())))
    print(f"[constraints] {len(out)} searches, {sum(e['copies'] for e in out.values())} copies in "
          f"{sum(e['decks'] for e in out.values())} decks: ngspice CPU {cpu:.0f} s "
          f"(all processes {c1.children_user + c1.children_system - c0.children_user - c0.children_system:.0f} s), "
          f"wall {time.monotonic() - t0:.0f} s on {jobs} job(s)"
          + (f"; record {RECORD.name} updated" if write else ""), flush=True)
    return 0
