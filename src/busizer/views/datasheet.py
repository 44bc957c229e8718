"""One-page datasheet per cell: Markdown with a layout PNG (drawn from the
GDS) and a waveform PNG (from the tt characterisation run), rendered from
the cell view, the characterisation JSON and our ngspice runs of the
kit's static equivalent. Nothing here is typed by hand."""
from __future__ import annotations

import itertools
from pathlib import Path

import numpy as np

from .. import names, template as T
from ..plots import pyplot
from ..cdl import write_atomic
from ..errors import BusizerError
from ..charz.clock import CORNERS, RAMPS, SPECIFIED_RAMPS, pvt
from ..charz.measure import Wave
from ..charz.raw import read_raw
from .cellview import CellView
from .functions import cell_function

plt = pyplot()

# drawing order and colours of the layout picture: (gds layer, datatype)
PICTURE_LAYERS = [((64, 20), "nwell", "#d8d8f0"), ((65, 20), "diff", "#7fc97f"),
                  ((65, 44), "tap", "#bbbbbb"), ((66, 20), "poly", "#e34a33"),
                  ((67, 20), "li1", "#6baed6"), ((67, 44), "mcon", "#000000"),
                  ((68, 20), "met1", "#9e9ac8")]
DPI = 90


def layout_png(gds_cell, path: Path) -> Path:
    """The cell's drawing layers, flattened, one colour per layer."""
    cell = gds_cell.copy(gds_cell.name + "_flat").flatten()
    polys = cell.polygons
    w = max(x for p in polys for x, _ in p.points)
    h = max(y for p in polys for _, y in p.points)
    fig, ax = plt.subplots(figsize=(min(14.0, max(3.5, 1.2 * w * 0.75)), 1.2 * h * 0.75))
    for (layer, dt), name, col in PICTURE_LAYERS:
        first = True
        for p in polys:
            if (p.layer, p.datatype) == (layer, dt):
                ax.add_patch(plt.Polygon(p.points, closed=True, facecolor=col, edgecolor="k",
                                         linewidth=0.2, alpha=0.55, label=name if first else None))
                first = False
    for lab in cell.labels:
        if lab.layer in (67, 68) and lab.texttype == 5:
            ax.annotate(lab.text, lab.origin, fontsize=6, ha="center", va="center")
    ax.set_xlim(0, w)
    ax.set_ylim(0, h)
    ax.set_aspect("equal")
    ax.set_xlabel("x (um)")
    ax.set_ylabel("y (um)")
    ax.legend(fontsize=5, loc="upper left", bbox_to_anchor=(1.0, 1.0))
    fig.tight_layout()
    fig.savefig(path, dpi=DPI, metadata={"Software": None})
    plt.close(fig)
    return path


PLOT_CYCLES = 16


def waveform_png(result, model, path: Path) -> Path | None:
    """PC, the input rails and the output rails over the tt run's 3.16 ns block."""
    raw = Path(result.raw)
    if not raw.exists() or "window_ns" not in result.extra:
        return None
    w = Wave(read_raw(raw))
    t0, t1 = (x * 1e-9 for x in result.extra["window_ns"])
    # at most the warm-up and 16 cycles: a three-input cell's 64 would be a blur
    t1 = min(t1, t0 + (1 + PLOT_CYCLES) * 4 * result.ramp_ns * 1e-9)
    m = (w.t >= t0) & (w.t <= t1)
    t = (w.t[m] - t0) * 1e9
    from ..charz.bench import pin_nodes
    nodes = pin_nodes(model)
    rows = [("PC (phase 2)", ["v(pc2)"] if model.clocked else ["v(pc1)"])]
    for x in model.inputs:
        rows.append((x, [f"v({nodes[x]})"] + ([f"v({nodes[x + '_N']})"] if model.dual_rail_in else [])))
    for y in model.outputs:
        rows.append((y, [f"v({nodes[y]})"] + ([f"v({nodes[y + '_N']})"] if model.dual_rail_out else [])))
    fig, axs = plt.subplots(len(rows), 1, figsize=(7, 0.9 * len(rows) + 0.6), sharex=True)
    for ax, (lab, sigs) in zip(np.atleast_1d(axs), rows):
        for s, ls in zip(sigs, ("-", "--")):
            try:
                ax.plot(t, w(s)[m], ls, linewidth=0.8, label=s.replace("v(", "").rstrip(")"))
            except KeyError:
                continue
        ax.set_ylabel(lab, fontsize=7)
        ax.set_ylim(-0.2, 2.0)
        ax.tick_params(labelsize=6)
        ax.legend(fontsize=5, loc="upper right")
    np.atleast_1d(axs)[-1].set_xlabel(f"time (ns), ramp {result.ramp_ns:.3g} ns, tt, extracted R+C")
    fig.tight_layout()
    fig.savefig(path, dpi=DPI, metadata={"Software": None})
    plt.close(fig)
    return path


def _f(x, fmt=".2f"):
    return "–" if x is None else format(x, fmt)


def truth_table(cv: CellView) -> list[str]:
    fn = cell_function(cv.circuit)
    if fn.kind in ("none",):
        return []
    if fn.kind == "tie":
        return ["| " + " | ".join(fn.outputs) + " |", "|" + "---|" * len(fn.outputs),
                "| " + " | ".join(str(v) for v in fn.outputs.values()) + " |"]
    from ..charz.cellmodel import cell_model
    short = names.short(cv.name)
    try:
        m = cell_model(short)
        ins, outs = list(m.inputs), list(m.outputs)
        f = m.function
    except BusizerError:                 # static cells: their function's expression
        ins = list(fn.inputs)
        outs = [y for y in fn.outputs if not y.endswith("_N")]
        from ..expr import parse
        exprs = {y: parse(fn.outputs[y]) for y in outs}

        def f(v):
            return {y: int(e.eval(v)) for y, e in exprs.items()}
    L = ["| " + " | ".join(ins) + " | " + " | ".join(outs) + " |",
         "|" + "---|" * (len(ins) + len(outs))]
    for bits in itertools.product((0, 1), repeat=len(ins)):
        v = dict(zip(ins, bits))
        o = f(v)
        L.append("| " + " | ".join(map(str, bits)) + " | " + " | ".join(str(o[y]) for y in outs) + " |")
    return L


def datasheet(cv: CellView, data: dict, hd=None, pngs: dict | None = None) -> str:
    """data: corner -> CornerData (liberty_charz)."""
    from ..charz.cellmodel import cell_model
    from .liberty_charz import pc_slew_ns
    short = names.short(cv.name)
    fn = cell_function(cv.circuit)
    sites = cv.width // T.SITE_WIDTH
    n = len(cv.circuit.devices)
    L = [f"# {cv.name}", ""]
    from ..cells import INTERFACE_SUMMARY
    if short in INTERFACE_SUMMARY:
        L.append(f"**Function:** {INTERFACE_SUMMARY[short]}  ")
    elif fn.outputs:
        L.append("**Function:** " + "; ".join(f"{y} = {e}" for y, e in fn.outputs.items()) + "  ")
    kind = {"pfal": "PFAL (adiabatic, dual rail, power clock PC)", "conv": "static to dual rail (PC clocked)",
            "sense": "dual rail to static latch", "static": "static CMOS", "tie": "tie cell"}.get(fn.kind, "physical only")
    L += [f"**Kind:** {kind}  ", f"**Area:** {cv.width / 1000:.2f} x {cv.height / 1000:.2f} um = "
          f"{cv.area_um2:.2f} um2 ({sites} sites of {T.SITE_WIDTH / 1000:g} um)  ", f"**Transistors:** {n}", ""]
    tt = truth_table(cv)
    if tt and fn.kind != "tie":
        L += ["## Truth table (rails in hold; both rails 0 in reset)" if fn.kind in ("pfal", "conv")
              else "## Truth table", ""] + tt + [""]
    if cv.signal_pins():
        L += ["## Pins", "", "| pin | direction | use | C tt (fF) |", "|---|---|---|---|"]
        ttd = data.get("tt")
        for p in cv.signal_pins():
            c = None
            if ttd is not None:
                if short in ttd.pfal and p.direction == "INPUT":
                    r = ttd.nominal(short)
                    c = r.pc_cap_ff if p.name == "PC" else r.cin_ff.get(p.name)
                elif short in ttd.static and p.direction == "INPUT":
                    c = ttd.static[short].cin_ff
            L.append(f"| {p.name} | {p.direction.lower()} | {p.use.lower()} | {_f(c)} |")
        L.append("")
    if any(short in d.pfal for d in data.values()):
        m = cell_model(short)
        if m.clocked:
            from ..charz.bench import fanout
            k = fanout(short)
            load = "a PFAL buf load stage" if k == 1 else f"{k} PFAL buf load stages per output pair"
            bench = ("Extracted R+C cell between PFAL driver stages and " + load + ", four-phase "
                     "trapezoid, period 4 x ramp, in the bench's two contexts (drivers fed by ideal sources, "
                     "or by one more buf: the cheap and the dear stage of a pipeline). Energy = the cell's "
                     "dissipation per cycle: drawn from its PC and VPWR minus returned, plus what flows in "
                     "through its input pins, minus what flows out through its output pins, mean over the bench "
                     "sequence (every ordered pair of input vectors once) and both contexts; it is the Liberty's "
                     "internal power (measured per cell it adds up over a block exactly; how closely the Liberty's "
                     "figures add up is a figure of reports/unmet.md). Settling = start of evaluate to 90 % of the hold "
                     "swing (worst); delay = PC at 50 % to the rising rail at 50 % (worst over every ordered "
                     "pair of vectors in both contexts).")
            dcol = "PC to out (ns)"
        else:
            from ..charz.bench import SENSE_LOAD_FF
            bench = ("Extracted R+C cell driven by PFAL buf stages under the four-phase clock, Q loaded "
                     f"with {SENSE_LOAD_FF:g} fF. Energy = dissipation per cycle (VPWR, plus in, minus out) "
                     "over a sequence in which Q changes in half the cycles; settling = start of the "
                     "driver's evaluate to Q at 50 %; delay = input rail at 50 % to Q at 50 % (worst).")
            dcol = "A/A_N to Q (ns)"
        L += ["## Power-clock characterisation", "", bench, "",
              f"| corner | ramp (ns) | E/cycle (fJ) | E +10 fF (fJ) | settle (ns) | swing (V) | {dcol} | leak (nW) | function |",
              "|---|---|---|---|---|---|---|---|---|"]
        for k in CORNERS:
            d = data.get(k)
            if d is None or short not in d.pfal:
                continue
            for r in RAMPS:
                row = [x for x in d.pfal[short] if abs(x.ramp_ns - r * 1e9) < 1e-6]
                r0 = next((x for x in row if not x.extra_load_ff), None)
                rx = next((x for x in row if x.extra_load_ff), None)
                if r0 is None:
                    continue
                dl = max((v for a in r0.arcs_ns.values() for kk, v in a.items() if kk.endswith("delay")),
                         default=None)
                spec = "" if r >= SPECIFIED_RAMPS[0] * 0.999 else " (not specified)"
                L.append(f"| {pvt(k).tag} | {r * 1e9:.3g}{spec} | {r0.energy_fj:.2f} | {_f(rx.energy_fj if rx else None)}{'' if rx is None or rx.functional else ' (FAIL)'} | "
                         f"{_f(r0.settle_ns_max)} | {_f(r0.swing_v_min)} | {_f(dl, '.3f')} | "
                         f"{r0.leakage_nw:.3f} | {'pass' if r0.functional else 'FAIL'} |")
        L.append("")
        L.append(f"Vectors: {len(m.vectors())}. The Liberty tables only what worked (a FAIL above is a "
                 "row of reports/unmet.md):")
        L.append("")
        for k in CORNERS:
            d = data.get(k)
            if d is not None and short in d.pfal:
                loads = ["the load stage"] + [f"+{c:g} fF per rail" for c in d.loads_for(short) if c]
                L.append(f"- {pvt(k).tag}: PC transition {', '.join(f'{pc_slew_ns(r):.3g}' for r in d.ramps_for(short))} ns "
                         f"(20-80 %); loads: {', '.join(loads)}.")
        L.append("")
    if any(short in d.static for d in data.values()):
        L += ["## Static characterisation (input slew 0.2 ns, load 10 fF)", "",
              "| corner | rise (ns) | fall (ns) | C in (fF) | leak (nW) |", "|---|---|---|---|---|"]
        for k in CORNERS:
            d = data.get(k)
            if d is not None and short in d.static:
                s = d.static[short]
                L.append(f"| {pvt(k).tag} | {s.cell_rise_ns[1][1]:.3f} | {s.cell_fall_ns[1][1]:.3f} | "
                         f"{s.cin_ff:.2f} | {s.leakage_nw:.3f} |")
        L.append("")
    if hd is not None:
        from .unmet import STATIC_REFERENCE
        ttd = data["tt"]
        # as measured, also where the cell fails at this ramp (then a row of
        # reports/unmet.md): the comparison is at the static cell's period
        r0 = next(x for x in ttd.pfal[short]
                  if abs(x.ramp_ns - SPECIFIED_RAMPS[0] * 1e9) < 1e-6 and not x.extra_load_ff)
        ref = hd[STATIC_REFERENCE]
        L += [f"## Beside the static {ref.cell} (comparison only)", "",
              f"Our ngspice runs at tt, {ref.load_ff:g} fF per output (the PFAL load stage), one "
              f"operation per {ref.period_ns:.3g} ns (the PFAL period at a {SPECIFIED_RAMPS[0] * 1e9:.3g} ns "
              "ramp), of the kit's netlist and of the kit cell's layout extracted with our own flow, "
              "with the first output toggling in every operation (activity 1) or in half of them "
              "(0.5), over a seeded sequence of operations. The PFAL cell's energy is the mean over "
              "its input vectors, each evaluated in a cycle of its own (min and max over the vectors "
              "beside it); the ratio is against the extracted cell at activity "
              f"{STATIC_REFERENCE[1]:g}.", "",
              "| | area (um2) | delay (ps) | energy per operation (fJ) |", "|---|---|---|---|"]
        for (src, act), h in hd.items():
            L.append(f"| {h.cell}, {src}, activity {act:g} | {h.area_um2:.2f} | {h.delay_avg_ps:.0f} avg, "
                     f"{h.delay_max_ps:.0f} max | {h.energy_fj:.2f} |")
        L += [f"| {cv.name} | {cv.area_um2:.2f} | valid {1000 * (r0.settle_ns_max or 0):.0f} after evaluate "
              f"starts (settling) | {r0.energy_fj:.2f} ({r0.energy_fj_min:.2f}-{r0.energy_fj_max:.2f}) |",
              f"| ratio | {cv.area_um2 / ref.area_um2:.2f}x | | {r0.energy_fj / ref.energy_fj:.2f}x |", ""]
    if pngs:
        if pngs.get("layout"):
            L += ["## Layout", "", f"![layout of {cv.name}]({pngs['layout'].name})", ""]
        if pngs.get("wave"):
            L += ["## Waveforms (tt)", "", f"![waveforms of {cv.name}]({pngs['wave'].name})", ""]
    L.append("_Generated by `busizer views` from the drawn and simulated cell; do not edit._")
    return "\n".join(L) + "\n"


def wave_runs() -> dict:
    """{cell: the Result of `busizer check`'s function run at tt and the
    first specified ramp} from this build's record `spotcheck`, whose raw
    file the waveform pictures are drawn from ({} when the build has none:
    the pictures are then not drawn, and the committed ones stay)."""
    from .. import records
    from ..spotcheck import runs_of
    if not records.fresh("spotcheck"):
        return {}
    key = ("tt", SPECIFIED_RAMPS[0])
    runs = {c: runs_of(rs) for c, rs in records.load("spotcheck")["runs"].items()}
    return {c: rs[key] for c, rs in runs.items() if key in rs}


def write_datasheets(views: dict[str, CellView], data: dict, outdir: Path, gds_lib, hd: dict,
                     log=print, waves: dict | None = None) -> list[Path]:
    """One page per cell. waves: {cell: Result with a raw file} to draw the
    tt waveforms from (wave_runs()); a clocked cell's page names its
    picture whether or not this run draws it."""
    from ..charz.cellmodel import cell_model
    outdir = Path(outdir)
    outdir.mkdir(parents=True, exist_ok=True)
    cells = {c.name: c for c in gds_lib.cells}
    waves = wave_runs() if waves is None else waves
    out = []
    for name, cv in views.items():
        short = names.short(name)
        pngs = {"layout": layout_png(cells[name], outdir / f"{name}.layout.png")}
        ttd = data.get("tt")
        if ttd is not None and short in ttd.pfal:
            png = outdir / f"{name}.wave.png"
            if short in waves:
                waveform_png(waves[short], cell_model(short), png)
            pngs["wave"] = png
        p = outdir / f"{name}.md"
        write_atomic(p, datasheet(cv, data, hd.get(short), pngs))
        out.append(p)
        if log:
            log(f"[views] datasheet {p.name}")
    return out
