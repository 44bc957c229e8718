"""The one list of unmet figures: reports/unmet.md, generated, never edited.

Every figure the library promises and has not yet met is a row with its
measured number. The rows come from the library's own measurements:

* function at a specified ramp (3.16 and 10 ns) at a corner, with the load
  stage alone or with the Liberty's second load point: a failing point is
  a row, and the Liberty of that corner leaves it out (the cell's PC
  transition axis or its load axis is cut, and max_capacitance with it);
* function at the 1 ns ramp at tt, which the sizing issue promises;
* energy per cycle falling at every slower ramp at tt (the adiabatic trend);
* the energy targets of the sizing issue (post-layout, tt, 10 ns);
* an adiabatic cell that does not spend less energy per operation than its
  static sky130_fd_sc_hd equivalent at the same period and load;
* every item of the product statement (src/busizer/product.json: family,
  cell, drive, view, corner, block, figure) that this build does not show
  built, with what is missing (busizer.views.product).

Speed is a benchmark, never a verdict: the seconds per sizing point row
quotes the committed figure of benchmarks/size_point.py (not re-measured in
CI) while that figure is above its target.

A failing measurement that the Liberty cannot leave out -- a cell with no
specified ramp that works with the load stage alone at some corner, or a
static cell that fails -- fails the build instead (`check_shippable`).
`check_covered` fails the build when the measurements show an unmet figure
that the committed list does not have: a new failure is never silently
absorbed, someone has to commit it to the list.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from ..charz.clock import RAMPS, SPECIFIED_RAMPS, pvt
from ..errors import BusizerError

# Sizing issue targets: post-layout energy per cycle at tt, 10 ns ramp (fJ).
ENERGY_TARGETS_FJ = {"pfal_buf_1": 0.8, "pfal_xor2_1": 2.5, "pfal_fa_1": 10.0}
TARGET_RAMP = RAMPS[-1]
# Ramps outside the specified set that a cell must still work at, per corner.
PROMISED_EXTRA_RAMPS = {"tt": (RAMPS[0],)}

TITLE = "# Unmet figures"
HEADER = "| what | target | measured | cell | corner | where measured |"


@dataclass(frozen=True)
class Row:
    what: str
    target: str
    measured: str
    cell: str
    corner: str
    where: str

    @property
    def key(self) -> tuple[str, str, str]:
        return (self.what, self.cell, self.corner)

    def line(self) -> str:
        return (f"| {self.what} | {self.target} | {self.measured} | {self.cell} | {self.corner} | "
                f"{self.where} |")


def specified(r) -> bool:
    return r.ramp_ns * 1e-9 >= SPECIFIED_RAMPS[0] * 0.999


def promised(r) -> bool:
    extra = PROMISED_EXTRA_RAMPS.get(r.corner, ())
    return specified(r) or any(abs(r.ramp_ns - x * 1e9) < 1e-6 for x in extra)


def _violation_text(r) -> str:
    v = r.violations
    first = v[0].replace("|", "/") if v else "no violation text"
    return f"{len(v)} violation(s); first: {first}"


def function_rows(data: dict) -> list[Row]:
    """data: corner -> liberty_charz.CornerData."""
    rows = []
    for corner, d in data.items():
        tag = pvt(corner).tag
        for cell, results in d.pfal.items():
            dead_ramps = {round(r.ramp_ns, 3) for r in results if not r.extra_load_ff and not r.functional}
            for r in results:
                if r.functional or not promised(r):
                    continue
                load = f"load stage + {r.extra_load_ff:g} fF per rail" if r.extra_load_ff else "load stage"
                cut = ("outside the Liberty" if not specified(r)
                       else "Liberty cuts this ramp" if round(r.ramp_ns, 3) in dead_ramps
                       else "Liberty cuts this load")
                rows.append(Row(f"function at {r.ramp_ns:.3g} ns ramp, {load}",
                                "every vector", f"{_violation_text(r)} ({cut})", cell, tag,
                                "reports/characterisation.md"))
    return rows


def energy_rows(data: dict) -> list[Row]:
    d = data.get("tt")
    if d is None:
        return []
    rows = []
    for cell, target in ENERGY_TARGETS_FJ.items():
        r = next((x for x in d.pfal.get(cell, []) if not x.extra_load_ff
                  and abs(x.ramp_ns - TARGET_RAMP * 1e9) < 1e-6), None)
        if r is None:
            raise BusizerError(f"no tt {TARGET_RAMP * 1e9:.3g} ns result for {cell}: "
                               "the energy target cannot be judged; run `busizer views`")
        if r.energy_fj > target:
            rows.append(Row(f"energy per cycle at {TARGET_RAMP * 1e9:.3g} ns ramp", f"<= {target:g} fJ",
                            f"{r.energy_fj:.2f} fJ", cell, pvt("tt").tag, "reports/characterisation.md"))
    return rows


def ramp_rows(data: dict) -> list[Row]:
    """The adiabatic trend the sizing issue promises: at tt, with the load
    stage, energy per cycle falls at every slower ramp (1, 3.16, 10 ns)."""
    d = data.get("tt")
    rows = []
    for cell, results in (d.pfal.items() if d else []):
        if not cell.startswith("pfal_"):
            continue            # conv and sense take static data: no adiabatic promise
        es = sorted((r.ramp_ns, r.energy_fj) for r in results if not r.extra_load_ff)
        if len(es) < 2 or all(a[1] > b[1] for a, b in zip(es, es[1:])):
            continue
        rows.append(Row("energy per cycle falls at every slower ramp (load stage)",
                        " > ".join(f"E({t:.3g} ns)" for t, _ in es),
                        " / ".join(f"{e:.2f}" for _, e in es) + " fJ", cell, pvt("tt").tag,
                        "reports/characterisation.md"))
    return rows


# The static reference an adiabatic cell must beat: the kit cell's extracted
# layout (like for like with ours) at random data (half the operations toggle).
STATIC_REFERENCE = ("extracted", 0.5)


def static_rows(data: dict, hd: dict) -> list[Row]:
    """hd: PFAL short name -> {(source, activity): hd_compare.HdResult} at tt,
    the first specified ramp's period (release.hd_comparison)."""
    d = data.get("tt")
    rows = []
    for cell, runs in hd.items():
        h = runs[STATIC_REFERENCE]
        r = next((x for x in (d.pfal.get(cell, []) if d else []) if not x.extra_load_ff
                  and abs(x.ramp_ns - SPECIFIED_RAMPS[0] * 1e9) < 1e-6), None)
        if r is None or r.energy_fj < h.energy_fj:
            continue
        rows.append(Row(f"energy below the static {h.cell} (extracted, activity {h.activity:g}, "
                        f"period {h.period_ns:.3g} ns, {h.load_ff:g} fF)", f"< {h.energy_fj:.2f} fJ",
                        f"{r.energy_fj:.2f} fJ ({r.energy_fj / h.energy_fj:.2f}x)", cell,
                        pvt("tt").tag, f"datasheets/busizer__{cell}.md"))
    return rows


# The energy floor the library exists for: every two-input PFAL cell at
# least FLOOR_FACTOR times below its static hd cell (same reference, period
# and load as static_rows).
FLOOR_CELLS = ("pfal_and2_1", "pfal_or2_1", "pfal_xor2_1", "pfal_mux2_1", "pfal_ao21_1")
FLOOR_FACTOR = 2.0


def floor_rows(data: dict, hd: dict) -> list[Row]:
    """A two-input cell whose energy is above 1 / FLOOR_FACTOR of the static
    hd cell's (exactly at it meets the target)."""
    d = data.get("tt")
    rows = []
    for cell in FLOOR_CELLS:
        if cell not in hd:
            rows.append(Row(f"energy at least {FLOOR_FACTOR:g}x below its static sky130_fd_sc_hd cell",
                            f"<= 1/{FLOOR_FACTOR:g} of the static cell's", "not measured: no static reference",
                            cell, pvt("tt").tag, "busizer.hd_compare"))
            continue
        h = hd[cell][STATIC_REFERENCE]
        r = next((x for x in (d.pfal.get(cell, []) if d else []) if not x.extra_load_ff
                  and abs(x.ramp_ns - SPECIFIED_RAMPS[0] * 1e9) < 1e-6), None)
        limit = h.energy_fj / FLOOR_FACTOR
        if r is not None and r.energy_fj <= limit:
            continue
        rows.append(Row(f"energy at least {FLOOR_FACTOR:g}x below the static {h.cell} (extracted, "
                        f"activity {h.activity:g}, period {h.period_ns:.3g} ns, {h.load_ff:g} fF)",
                        f"<= {limit:.2f} fJ",
                        "not measured" if r is None else
                        f"{r.energy_fj:.2f} fJ ({h.energy_fj / r.energy_fj:.2f}x below)",
                        cell, pvt("tt").tag, f"datasheets/busizer__{cell}.md"))
    return rows


# The sizing loop's committed results (busizer size --write-record) and its
# benchmark (benchmarks/size_point.py --write), read from the checkout.
SIZING_DIR = Path(__file__).resolve().parents[3] / "reports" / "sizing"


def sizing_rows(sizing_dir: Path = SIZING_DIR) -> list[Row]:
    """The sizing issue's promises: for every PFAL cell (x1 and x2), a loop run whose
    chosen point beats its start on the objective (fewer failing promised
    points, then less energy at 3.16 ns, the cell's and its bench
    neighbours'); a post-layout point evaluated in at most the benchmark's
    target seconds."""
    import csv
    from ..layout.cells import LAYOUT_CELLS
    rows = []
    where = "reports/sizing/"
    for cell in (c for c in LAYOUT_CELLS if c.startswith("pfal_")):
        f = Path(sizing_dir) / f"{cell}.csv"
        if not f.exists():
            rows.append(Row("sizing loop run (busizer size)", "a chosen point", "not run", cell,
                            pvt("tt").tag, where))
            continue
        rs = list(csv.DictReader(open(f)))
        start = next((r for r in rs if r["role"] in ("start", "start+chosen")), None)
        chosen = next((r for r in rs if r["role"] in ("chosen", "start+chosen")), None)
        key = lambda r: (int(r["fails"]), float(r["objective_fJ"] or "inf"))
        if not on_dissipation(rs):
            rows.append(Row("sizing loop run on the cell's dissipation (own + in - out at tt 3.16 ns)",
                            "every point's objective its dissipation",
                            "last run optimised the cell's own PC and VPWR energy plus its bench "
                            "neighbours' (before issue 18)", cell, pvt("tt").tag, where + f.name))
        if start is None or chosen is None or not key(chosen) < key(start):
            rows.append(Row("sizing loop: chosen point better than the start (failing points, objective)",
                            "better", f"start {start and start['key']} {start and key(start)}, chosen "
                            f"{chosen and chosen['key']} {chosen and key(chosen)}", cell, pvt("tt").tag,
                            where + f.name))
    rows += speed_rows(Path(sizing_dir) / "benchmark.csv")
    return rows


def on_dissipation(rows: list[dict]) -> bool:
    """A sizing run optimised the cell's dissipation: every evaluated point's
    objective is its dissipation at tt 3.16 ns (the CSV's E_tt_3.16ns_fJ);
    the earlier objective added the bench neighbours' energy to the cell's
    own and differs from it."""
    pts = [r for r in rows if r["objective_fJ"] and r["E_tt_3.16ns_fJ"]]
    return bool(pts) and all(r["objective_fJ"] == r["E_tt_3.16ns_fJ"] for r in pts)


QUOTE = "quoted from benchmarks/size_point.py --write, a benchmark not re-measured in CI"


def speed_rows(bench: Path) -> list[Row]:
    """The sizing issue's speed promise, quoted: the committed figure of the
    benchmark is a row while it reads above its target. Nothing passes or
    fails on seconds measured here."""
    import csv
    if not Path(bench).exists():
        return [Row("seconds per evaluated post-layout sizing point", "<= 10 s",
                    "not measured: run benchmarks/size_point.py --write", "pfal_xor2_1", pvt("tt").tag,
                    "benchmarks/size_point.py")]
    return [Row(r["what"], f"<= {r['target_s']} s", f"{r['measured_s']} s on {r['cpus']} CPU(s), {QUOTE}",
                r["cell"], pvt("tt").tag, "reports/sizing/benchmark.csv")
            for r in csv.DictReader(open(bench)) if float(r["measured_s"]) > float(r["target_s"])]


REPORTS = Path(__file__).resolve().parents[3] / "reports"
CONVERGENCE = REPORTS / "record_convergence.csv"
CONVERGENCE_LIMIT = 0.01
CI_TIME = REPORTS / "ci_time.csv"
# The project's CI budget (README, "The two commands"): a fresh clone on two
# cores, `taskset -c 0,1 bash .ci/run` with an empty HOME.
CI_BUDGET_S = 1800
CI_CORES = 2


def convergence_rows(path: Path = CONVERGENCE) -> list[Row]:
    """The committed record against a finer run (benchmarks/record_convergence.py
    --write): every figure more than CONVERGENCE_LIMIT apart is a row, and so
    is a table made on another record than the committed one, or none."""
    import csv
    from ..charz import record
    what = "the characterisation record converged: delays, transitions and dissipation against a finer run"
    where = "benchmarks/record_convergence.py"
    target = f"within {CONVERGENCE_LIMIT:.0%}"
    path = Path(path)
    if not path.exists():
        return [Row(what, target, f"not measured: run {where} --write", "library", "all corners", where)]
    lines = path.read_text().splitlines()
    head = lines[0].split() if lines and lines[0].startswith("# record ") else []
    rows = list(csv.DictReader(lines[1:])) if head else []
    need = {"cell", "corner", "ramp_ns", "figure", "record", "finer", "change"}
    try:
        if not head or not rows or not need <= set(rows[0]):
            raise ValueError("no '# record' line or no table")
        for r in rows:
            float(r["change"])
            pvt(r["corner"])
    except (ValueError, TypeError) as e:
        raise BusizerError(f"{path.name} cannot be read ({e}): run {where} --write again") from None
    cells = sorted({r["cell"] for r in rows})
    if head[2].rstrip(";") != record.digest(cells):
        return [Row(what, target, f"measured on another record: run {where} --write again", "library",
                    "all corners", where)]
    return [Row(f"{r['figure']} at {r['ramp_ns']} ns ramp, load stage, against a finer run", target,
                f"{r['record']} in the record, {r['finer']} finer ({float(r['change']):+.2%})", r["cell"],
                pvt(r["corner"]).tag, "reports/record_convergence.csv")
            for r in rows if abs(float(r["change"])) > CONVERGENCE_LIMIT]


def ci_time_rows(path: Path = CI_TIME) -> list[Row]:
    """The CI time measured on a fresh clone on CI_CORES cores (the last line
    of reports/ci_time.csv, written by benchmarks/ci_time.py --write; a
    benchmark quoted, not re-measured in CI): a row while it is over
    CI_BUDGET_S or its run failed."""
    import csv
    what = f"CI on a fresh clone on {CI_CORES} cores (taskset, empty HOME, .ci/run)"
    where = "benchmarks/ci_time.py"
    target = f"<= {CI_BUDGET_S // 60} min, green"
    path = Path(path)
    runs = list(csv.DictReader(open(path))) if path.exists() else []
    if not runs:
        return [Row(what, target, f"not measured: run {where} --write", "library", "-", where)]
    r = runs[-1]
    try:
        int(r["cores"]), float(r["seconds"]), r["exit"].strip(), r["commit"].strip(), r["summary"]
    except (KeyError, ValueError, TypeError, AttributeError) as e:
        raise BusizerError(f"{path.name}: its last line cannot be read ({e!r}): run {where} --write again") from None
    if int(r["cores"]) != CI_CORES or float(r["seconds"]) > CI_BUDGET_S or r["exit"] != "0":
        return [Row(what, target, f"{float(r['seconds']) / 60:.1f} min on {r['cores']} cores at {r['commit']}, "
                    f"exit {r['exit']}, {r['summary']}; quoted from {where} --write, not re-measured in CI",
                    "library", "-", "reports/ci_time.csv")]
    return []


def rows_for(data: dict, hd: dict | None = None, sizing_dir: Path = SIZING_DIR,
             views_root: Path | None = None, additivity: dict | None = None) -> list[Row]:
    """The measured rows, then (given the root the views were just rendered
    under) a row for every item of the product statement not built."""
    rows = (function_rows(data) + ramp_rows(data) + energy_rows(data) + static_rows(data, hd or {})
            + floor_rows(data, hd or {}) + sizing_rows(sizing_dir) + convergence_rows() + ci_time_rows())
    if additivity is not None:
        rows += additivity_rows(additivity)
    if views_root is not None:
        from . import product
        rows += product.rows(views_root)
    return rows


def measure_additivity(views_root: Path) -> dict:
    """The mixed block of busizer.charz.additivity, as the characterisation
    record keeps it measured whole, against the tt Liberty just rendered
    under views_root, at every specified ramp; kept as the record
    `additivity` for the tests."""
    from .. import records
    from ..charz import record
    from ..charz.additivity import measure_block
    from .liberty_charz import liberty_name
    got = measure_block(Path(views_root) / "lib" / f"{liberty_name('tt')}.lib", record.additivity())
    records.save("additivity", got)
    return got


def additivity_rows(got: dict) -> list[Row]:
    """Issue 18's figures on the mixed block (two copies, every cell on
    both sides of the cheap/dear alternation): the sum of its cells'
    Liberty dissipation at their loads within ADDITIVITY_TOL of the block
    measured whole; every stage right in every cycle of its seeded random
    data."""
    from ..charz.additivity import ADDITIVITY_TOL, within
    rows = []
    where = "busizer.charz.additivity (tests/test_additivity.py)"
    for ramp, g in got.items():
        if g["function"]:
            rows.append(Row(f"function in a random-data pipeline ({g['cycles']} cycles, seed {g['seed']}), "
                            f"{ramp} ns ramp", "every stage, every cycle",
                            f"{g['function']} violation(s); first: {g['first'].replace('|', '/')}",
                            "mixed block", g["corner"], where))
        what = (f"energy additivity: the block's cells' Liberty dissipation against the block "
                f"measured whole, {ramp} ns ramp")
        target = f"within {ADDITIVITY_TOL:.0%}"
        if g["liberty_fj"] is None:
            rows.append(Row(what, target, f"not tabled: {g['missing'].replace('|', '/')} (block "
                            f"{g['block_fj']:.2f} fJ per cycle)", "mixed block", g["corner"], where))
        elif not within(g["liberty_fj"], g["block_fj"], ADDITIVITY_TOL):
            rows.append(Row(what, target, f"{g['deviation']:+.1%} ({g['liberty_fj']:.2f} against "
                            f"{g['block_fj']:.2f} fJ per cycle)", "mixed block", g["corner"], where))
    return rows


def check_shippable(data: dict) -> None:
    """Fail where the Liberty could promise nothing: a clocked cell with no
    specified ramp that works with the load stage alone, or a failing static
    cell, at any corner."""
    bad = []
    for corner, d in data.items():
        for cell, results in d.pfal.items():
            ok = [r for r in results if specified(r) and not r.extra_load_ff and r.functional]
            if not ok:
                bad.append(f"{cell} at {pvt(corner).tag} fails at every specified ramp")
        for cell, s in d.static.items():
            if not s.functional:
                bad.append(f"{cell} at {pvt(corner).tag}: {s.violations[:1]}")
    if bad:
        raise BusizerError("not shippable, nothing to promise: " + "; ".join(bad[:4])
                           + ": fix the cell (no Liberty written)")


def render(rows: list[Row]) -> str:
    L = [TITLE, "",
         "Generated by `busizer views` (busizer.views.unmet) from the library's own measurements "
         "and the product statement (src/busizer/product.json); never edited by hand. Every figure "
         "the library promises and has not yet met, with its measured number, and every item of the "
         "product that this build does not show built, with what is missing. The Liberty of each "
         "corner leaves out every ramp and load listed here. `make release` refuses while this list "
         "has a row.", ""]
    if not rows:
        return "\n".join(L + ["No unmet figures.", ""])
    L += [f"{len(rows)} unmet figure(s).", "", HEADER, "|---|---|---|---|---|---|"]
    L += [r.line() for r in rows]
    return "\n".join(L) + "\n"


def parse(text: str) -> list[Row]:
    rows = []
    for line in text.splitlines():
        if not line.startswith("| ") or line == HEADER:
            continue
        cells = [c.strip() for c in line.strip().strip("|").split(" | ")]
        if len(cells) == 6:
            rows.append(Row(*cells))
    return rows


def check_covered(rows: list[Row], committed: list[Row]) -> None:
    """Every unmet figure measured now must already be in the committed list."""
    have = {r.key for r in committed}
    new = [r for r in rows if r.key not in have]
    if new:
        raise BusizerError(
            f"{len(new)} unmet figure(s) measured but not in reports/unmet.md, e.g. "
            f"{new[0].cell} {new[0].corner}: {new[0].what}: {new[0].measured}: fix the cell, or "
            "run `make views` and commit the regenerated list")


def row_count(path: Path) -> int:
    return len(parse(Path(path).read_text())) if Path(path).exists() else 0
