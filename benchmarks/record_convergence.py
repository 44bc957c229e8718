"""The committed characterisation record against a finer run: is the
record's accuracy (charz.bench.RECORD_ACCURACY: reltol 1e-4, the ramp /
400, the netlist with resistors under signoff.pex.R_SHORT_OHM shorted)
converged within the project's 1 % on every delay, transition and
dissipation, at every corner?

The finer run: reltol FINE_RELTOL, the ramp / FINE_STEP_DIV, extresist's
whole network. Five cells at tt, ss and ff, every specified ramp, the load
stage alone, one deck per ramp as the library runs them, every ordered pair
of vectors in both contexts, each deck on one core (a pool of -j workers).
Each row compares the finer run with the figures the record keeps (the
same cell, corner, ramp and load). Prints a table and the count of figures
more than 1 % apart; a benchmark that prints its numbers, not a test.
--write keeps the table in reports/record_convergence.csv (the largest
change of each deck and every figure past 1 %, with the digest of the
record files compared), which `busizer views` reads: every figure past 1 %
is a row of reports/unmet.md, and so is a table made on another record.

    python benchmarks/record_convergence.py [-j N] [--cells pfal_fa_1 ...] [--corners tt ss ff] [--write]
"""
from __future__ import annotations

import argparse
import csv
import hashlib
import json
import multiprocessing
import re
import resource
import sys
from concurrent.futures import ProcessPoolExecutor, as_completed
from pathlib import Path

from busizer.charz import record
from busizer.charz.bench import BUF_CELL, RECORD_ACCURACY, write_deck
from busizer.charz.cellmodel import cell_model
from busizer.charz.clock import CORNERS, SPECIFIED_RAMPS
from busizer.charz.core import _cpu_queue, _pin_worker
from busizer.charz.measure import Wave, measure
from busizer.charz.netlists import extraction
from busizer.charz.raw import read_raw
from busizer.signoff.common import build_dir
from busizer.signoff.pex import count_once
from busizer.signoff.spice import ngspice_batch

CELLS = ("pfal_fa_1", "pfal_xor2_1", "pfal_buf_1", "pfal_and2_2", "pfal_maj3_1")
OUT = Path(__file__).resolve().parents[1] / "reports" / "record_convergence.csv"
FINE_RELTOL = 5e-5
FINE_STEP_DIV = 800
LIMIT = 0.01


def whole_netlist(cell: str, wd: Path) -> Path:
    """The library's extraction with extresist's whole network (count_once alone)."""
    e = extraction(cell)
    p = wd / f"{cell}.whole.pex.spice"
    p.write_text(count_once(e["pex_raw"].read_text(), e["conly"].read_text()))
    return p


def fine_run(cell: str, corner: str, ramp: float):
    """One deck at the finer accuracy: (cell, corner, ramp, measure row, ngspice CPU s)."""
    m = cell_model(cell)
    wd = build_dir() / "bench" / "record_convergence" / f"{cell}.{corner}.{ramp * 1e9:.3g}"
    wd.mkdir(parents=True, exist_ok=True)
    deck, raw = wd / "fine.spice", wd / "fine.raw"
    plan = write_deck(m, whole_netlist(cell, wd), whole_netlist(BUF_CELL, wd), corner, [ramp], deck, raw,
                      accuracy=RECORD_ACCURACY)
    text = deck.read_text().replace(f"reltol={RECORD_ACCURACY.reltol:g} ", f"reltol={FINE_RELTOL:g} ")
    text = re.sub(r"^(\.tran \S+ \S+ 0) \S+$", lambda g: f"{g.group(1)} {ramp / FINE_STEP_DIV:.4g}",
                  text, flags=re.M)
    deck.write_text(text)
    # a finished deck is kept with its measurement, keyed by the deck's bytes
    # (which name the netlists' digests through their files): run again, it
    # only compares
    key = hashlib.sha256(text.encode() + whole_netlist(cell, wd).read_bytes()
                         + whole_netlist(BUF_CELL, wd).read_bytes()).hexdigest()
    done = wd / "fine.json"
    if done.exists():
        got = json.loads(done.read_text())
        if got["key"] == key:
            return cell, corner, ramp, got["row"], got["cpu_s"]
    u0 = resource.getrusage(resource.RUSAGE_CHILDREN)
    r = ngspice_batch(["-r", raw.name, deck.name], wd, log=wd / "fine.ngspice.log")
    u1 = resource.getrusage(resource.RUSAGE_CHILDREN)
    if r.returncode != 0:
        raise RuntimeError(f"ngspice failed in {wd}")
    row = measure(plan, m, Wave(read_raw(raw)), None)[0]
    raw.unlink()
    cpu = u1.ru_utime + u1.ru_stime - u0.ru_utime - u0.ru_stime
    done.write_text(json.dumps({"key": key, "row": row, "cpu_s": cpu}, default=str))
    return cell, corner, ramp, row, cpu


def figures(arcs: dict, energy: float) -> dict:
    out = {f"{y} {k}": v for y, a in arcs.items() for k, v in a.items() if v is not None}
    out["dissipation"] = energy
    return out


def _compared(cell: str, corner: str, ramp: float):
    """The record's result at this point, or None where the record has none yet."""
    try:
        rs = record.results(cell, corner)
    except Exception:
        return None
    return next((r for r in rs if abs(r.ramp_ns - ramp * 1e9) < 1e-6 and not r.extra_load_ff), None)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--cells", nargs="*", default=list(CELLS))
    ap.add_argument("--corners", nargs="*", default=list(CORNERS))
    ap.add_argument("-j", "--jobs", type=int, default=1)
    ap.add_argument("--write", action="store_true", help=f"keep the table in {OUT.name}")
    a = ap.parse_args(argv)
    table = []
    todo = [(c, k, r) for c in a.cells for k in a.corners for r in SPECIFIED_RAMPS]
    for c in sorted(set(a.cells) | {BUF_CELL}):
        extraction(c)
    print(f"the record: reltol {RECORD_ACCURACY.reltol:g}, the ramp / {RECORD_ACCURACY.step_div}, resistors "
          f"under the pex limit shorted; the finer run: reltol {FINE_RELTOL:g}, the ramp / {FINE_STEP_DIV}, "
          "extresist's whole network; the load stage alone", flush=True)
    print("| cell | corner | ramp ns | figure | record | finer | change | ngspice CPU s (finer) |")
    print("|---|---|---|---|---|---|---|---|")
    worst, misses, n = [], [], 0
    mp = multiprocessing.get_context("fork")
    with ProcessPoolExecutor(a.jobs, mp_context=mp, initializer=_pin_worker,
                             initargs=(_cpu_queue(mp, a.jobs),)) as ex:
        futs = [ex.submit(fine_run, *t) for t in todo]
        for f in as_completed(futs):
            cell, corner, ramp, row, cpu = f.result()
            rec = _compared(cell, corner, ramp)
            if rec is None:
                misses.append(f"{cell} {corner} {ramp * 1e9:.3g} ns: no record entry to compare with")
                print(f"| {cell} | {corner} | {ramp * 1e9:.3g} | (not in the record) | | | | {cpu:.0f} |", flush=True)
                continue
            old, new = figures(rec.arcs_ns, rec.energy_fj), figures(row["arcs_ns"], row["energy_fj"])
            if rec.functional != row["functional"]:
                misses.append(f"{cell} {corner} {ramp * 1e9:.3g} ns: function {rec.functional} in the record, "
                              f"{row['functional']} in the finer run")
            ch = {k: (new[k] - old[k]) / abs(old[k]) for k in old if k in new and old[k]}
            n += len(ch)
            k_max = max(ch, key=lambda k: abs(ch[k]))
            for k, d in sorted(ch.items()):
                if abs(d) > LIMIT:
                    misses.append(f"{cell} {corner} {ramp * 1e9:.3g} ns {k}: {old[k]:.5g} in the record, "
                                  f"{new[k]:.5g} finer ({d:+.2%})")
                if abs(d) > LIMIT or k == k_max:
                    table.append({"cell": cell, "corner": corner, "ramp_ns": f"{ramp * 1e9:.3g}", "figure": k,
                                  "record": f"{old[k]:.5g}", "finer": f"{new[k]:.5g}", "change": f"{d:+.4f}",
                                  "past_limit": int(abs(d) > LIMIT)})
            worst.append(abs(ch[k_max]))
            print(f"| {cell} | {corner} | {ramp * 1e9:.3g} | {k_max} (largest change) | {old[k_max]:.5g} | "
                  f"{new[k_max]:.5g} | {ch[k_max]:+.2%} | {cpu:.0f} |", flush=True)
    print(f"\n{n} figures compared over {len(todo)} decks; largest change {max(worst, default=0):.2%}; "
          f"{len(misses)} more than {LIMIT:.0%} apart or a different verdict")
    for m in misses:
        print("  " + m)
    if a.write and any("no record entry" in m for m in misses):
        print("not written: the record lacks some of these points (run `make characterise` first)")
    elif a.write:
        tmp = OUT.with_suffix(".tmp")
        with open(tmp, "w", newline="") as fh:
            fh.write(f"# record {record.digest(a.cells)}; finer: reltol {FINE_RELTOL:g}, the ramp / "
                     f"{FINE_STEP_DIV}, whole network; {n} figures over {len(todo)} decks; limit {LIMIT:g}\n")
            w = csv.DictWriter(fh, fieldnames=list(table[0]))
            w.writeheader()
            w.writerows(sorted(table, key=lambda r: (r["cell"], CORNERS.index(r["corner"]), float(r["ramp_ns"]),
                                                     r["figure"])))
        tmp.replace(OUT)
        print(f"wrote {OUT}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
