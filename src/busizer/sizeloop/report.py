"""What `busizer size` leaves behind: every evaluated point of a cell in a
small CSV, a PNG of the points and the front, and the start-versus-chosen
table (printed and in summary.md)."""
from __future__ import annotations

import csv
from pathlib import Path

from .point import Point
from .search import pareto

# E_*: the cell's dissipation per cycle (own + in - out: the Liberty's
# figure); objective_fJ: the same at tt 3.16 ns (point.Point.objective_fj).
# Runs before issue 18 optimised the cell's own PC and VPWR energy plus its
# bench neighbours', so their objective differs from E_tt_3.16ns_fJ.
COLUMNS = ["key", "tree_w_nm", "latch_n_w_nm", "load_p_w_nm", "width_um", "area_um2",
           "E_tt_1ns_fJ", "E_tt_3.16ns_fJ", "E_tt_10ns_fJ", "objective_fJ", "settle_tt_1ns_ns", "fails",
           "checked", "failing_points", "pareto", "role", "error"]


def _e(p: Point, r: str) -> str:
    v = p.energy_fj.get(f"tt {r}")
    return "" if v is None else f"{v:.4f}"


def write_csv(res: dict, path: Path) -> Path:
    front = {p.key for p in res["pareto"]}
    rows = []
    for p in sorted(res["points"], key=lambda p: p.key):
        role = "start+chosen" if p is res["start"] and p is res["chosen"] else \
            "start" if p is res["start"] else "chosen" if p is res["chosen"] else ""
        rows.append({"key": p.key, "tree_w_nm": p.tree_w_nm, "latch_n_w_nm": p.latch_n_w_nm,
                     "load_p_w_nm": p.load_p_w_nm, "width_um": f"{p.width_um:.2f}",
                     "area_um2": f"{p.area_um2:.2f}", "E_tt_1ns_fJ": _e(p, "1"),
                     "E_tt_3.16ns_fJ": _e(p, "3.16"), "E_tt_10ns_fJ": _e(p, "10"),
                     "objective_fJ": "" if p.objective_fj == float("inf") else f"{p.objective_fj:.4f}",
                     "settle_tt_1ns_ns": "" if p.settle_fast_ns is None else f"{p.settle_fast_ns:.4f}",
                     "fails": p.n_fails, "checked": " ".join(p.checked),
                     "failing_points": "; ".join(k for k, v in sorted(p.fails.items()) if v),
                     "pareto": int(p.key in front), "role": role, "error": p.error})
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as fh:
        w = csv.DictWriter(fh, COLUMNS, lineterminator="\n")
        w.writeheader()
        w.writerows(rows)
    return path


def read_csv(path: Path) -> list[dict]:
    with open(path) as fh:
        return list(csv.DictReader(fh))


def write_png(res: dict, path: Path) -> Path:
    from ..plots import pyplot
    plt = pyplot()
    pts = [p for p in res["points"] if not p.error and p.objective_fj < float("inf")]
    fig, axs = plt.subplots(1, 2, figsize=(8, 3.2), dpi=80)
    for ax, (xf, xl) in zip(axs, ((lambda p: p.area_um2, "area (um2)"),
                                  (lambda p: p.settle_fast_ns or 0, "settling at 1 ns ramp (ns)"))):
        ax.scatter([xf(p) for p in pts], [p.objective_fj for p in pts], s=14, c="0.6", label="evaluated")
        bad = [p for p in pts if any(v for k, v in p.fails.items() if k.startswith("tt ") and k.endswith("+0"))]
        ax.scatter([xf(p) for p in bad], [p.objective_fj for p in bad], s=22, marker="x", c="r",
                   label="fails at tt")
        fr = res["pareto"]
        ax.scatter([xf(p) for p in fr], [p.objective_fj for p in fr], s=30, facecolors="none",
                   edgecolors="b", label="Pareto set")
        for p, m, lab in ((res["start"], "s", "start"), (res["chosen"], "*", "chosen")):
            ax.scatter([xf(p)], [p.objective_fj], s=90, marker=m, c="k" if lab == "start" else "g", label=lab)
        ax.set_xlabel(xl)
        ax.set_ylabel("objective: cell + neighbours, tt 3.16 ns (fJ)", fontsize=8)
        ax.grid(alpha=0.3)
    axs[0].legend(fontsize=7)
    fig.suptitle(f"busizer size: {res['cell']} ({len(pts)} points)", fontsize=9)
    fig.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path)
    plt.close(fig)
    return path


def table(csvs: list[Path]) -> str:
    """The start-versus-chosen table, one row per cell, read from the cells'
    CSVs (so a run that sizes some cells keeps the others' rows)."""
    hdr = ("| cell | start (tree/latch/load nm) | chosen | failing points start -> chosen | "
           "objective start -> chosen (fJ) | E 3.16 ns start -> chosen (fJ) | "
           "E 10 ns start -> chosen (fJ) | area start -> chosen (um2) | points | Pareto |")
    L = [hdr, "|" + "---|" * 10]
    for f in csvs:
        rows = read_csv(f)
        s = next(r for r in rows if r["role"] in ("start", "start+chosen"))
        c = next(r for r in rows if r["role"] in ("chosen", "start+chosen"))
        w = lambda r: f"{r['tree_w_nm']}/{r['latch_n_w_nm']}/{r['load_p_w_nm']}"
        e = lambda r, k: r[k] or "-"
        L.append(f"| {Path(f).stem} | {w(s)} | {w(c)} | {s['fails']} -> {c['fails']} | "
                 f"{e(s, 'objective_fJ')} -> {e(c, 'objective_fJ')} | "
                 f"{e(s, 'E_tt_3.16ns_fJ')} -> {e(c, 'E_tt_3.16ns_fJ')} | "
                 f"{e(s, 'E_tt_10ns_fJ')} -> {e(c, 'E_tt_10ns_fJ')} | "
                 f"{s['area_um2']} -> {c['area_um2']} | {len(rows)} | {sum(r['pareto'] == '1' for r in rows)} |")
    return "\n".join(L)


def cell_csvs(out: Path) -> list[Path]:
    """Every sized cell's CSV under `out`, in library order."""
    from ..layout.cells import LAYOUT_CELLS
    return [Path(out) / f"{c}.csv" for c in LAYOUT_CELLS if (Path(out) / f"{c}.csv").exists()]
