"""One ngspice deck per cell per corner: every input vector at every ramp in
one long transient, under the four-phase power clock.

Pipeline (phase n+1 lags phase n by a quarter period), in two contexts side
by side in the same deck (CONTEXTS, below):

  context 1: phase 0 ideal dual-rail sources shaped like a PFAL output (a
             trapezoid on the rail that is 1, nothing on the other)
             phase 1 driver: one extracted PFAL buf per input pair
             phase 2 the cell under test (extracted, R+C)
             phase 3 load: one extracted PFAL buf per output pair (four
             for an x2 cell: FANOUT)
  context 2: the same with one more buf per input (phase 0) between the
             ideal sources (phase 3 of the cycle before) and the driver

In a PFAL pipeline a stage's |Vtp| residue (the rail that was 1 stays near
|Vtp| after recovery) is drained through its own tree during its wait when
its driver's rails still carry their residue, and survives when they do
not; so neighbouring stages alternate between a cheap and a dear cycle. The
ideal sources carry no residue: context 1 puts the cell on the cheap side,
context 2 on the dear one, and the cell's figures are the mean of the two
(energies) or the worse (limits). With the sequence below the buf's mean
equals the mean stage of a long random pipeline (benchmarks/pipeline_energy.py).

conv (static input D): D comes from an ideal source with edge time ramp/10
that changes at the start of the cell's wait, so it is stable from before
evaluate to after hold. sense (static output Q, no power clock): inputs from
phase-1 drivers, Q loaded with SENSE_LOAD_FF. Both have context 1 only.

Energy attribution: the cell's energy is its dissipation over whole
cycles: what its own power clock and VPWR deliver minus what they take back,
plus what flows in through its input pins, minus what flows out through its
output pins. Zero-volt sources between the drivers and the cell's inputs
and between the cell's outputs and its loads measure those flows. The own
part alone is not a property of the cell: the cell's PC pays for the
bootstrap it causes on its drivers' rails, and the load stage's PC, ramping
during the cell's hold, pushes charge back into the cell's rails and PC
through the trees' gate-channel capacitance (with four loads an x2 cell's
own net falls below zero). The dissipation is the heat the cell makes: never
below zero, and over any partition of a pipeline it adds up (measure.py).
The drivers' and loads' power-clock energies per cycle are reported
alongside (energy_drivers_fj, energy_loads_fj; both contexts). The cell's
power clock and its VPWR have their own sources in each context.

Leakage (a second, small deck run after the transient: inside the
transient the copies tripled its run time): one copy of the cell per input vector, power clock held at
VDD, inputs static at the vector, outputs started (.ic) at the function's
value: the latched hold state. Their supply currents at the end of the run
are the leakage per vector.

Time line: the ramps are run one after the other as blocks; block b starts
when every phase of block b-1 has finished its last trapezoid (plus one
ramp). In each block cycle 0 is a warm-up with the sequence's last vector;
the next cycles walk the sequence (sequence(): every ordered pair of vectors
once). The plan returned with the deck
records every time window the measurement step needs.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from ..signoff.spice import corner_supply, lib_line, subckt_ports
from ..names import full
from .cellmodel import CellModel, cell_model as cell_model_of
from .clock import FourPhaseClock, pwl

SENSE_LOAD_FF = 2.0
# ngspice's relative tolerance in the transient. 2e-4 takes 14-18 % fewer
# time points than 1e-4 (the sequence of every ordered pair of vectors made
# the bench up to 8x longer); against 1e-4 on pfal_fa_1, pfal_xor2_1,
# pfal_buf_1, pfal_and2_2 and pfal_maj3_1 at tt, 3.16 and 10 ns, every
# delay and transition within 0.72 %, every dissipation within 0.14 % and
# the same violations (benchmarks/charz_options.py prints the comparison).
# 3e-4 moved a delay 2.0 % (pfal_and2_2), chgtol 1e-16 with 2e-4 3.2 %
# (pfal_buf_1): the limit is 1 %.
RELTOL = 2e-4
# The transient's largest step is the ramp over STEP_DIV. A rail of a PFAL
# output rises with PC until the latch parts the two rails; at ss and 10 ns
# that stall sits within 20 mV of VDD/2 (pfal_fa_2), so the 50 % crossing
# moves with any small error in the rail and the worst delay follows the
# step: pfal_fa_2's SUM fall at ss, 10 ns, was 1.518 ns at ramp/20, 1.516 at
# ramp/50, 1.546 at ramp/100, 1.549 at ramp/200 and 1.550 at ramp/400. At
# ramp/20 a change of 1e-9 in every capacitor moved single delays up to
# 2 %, and two builds of the same sources disagreed by 1.1 %; at ramp/100,
# one deck per ramp, two extractions one digit apart agree within 0.2 % on
# every worst delay. It has not converged everywhere at 10 ns: pfal_maj3_1's
# fall delay is 1.16 % short of the ramp/400 figure (0.3745 ns at a 50 ps
# step, 0.3761 at 32 ps, README "Speed of the bench").
STEP_DIV = 100


@dataclass(frozen=True)
class Accuracy:
    """ngspice's accuracy in a bench: its relative tolerance and its largest
    time step, the ramp / step_div."""

    reltol: float
    step_div: int

    def options(self) -> dict:
        return {"reltol": self.reltol, "abstol": 1e-14, "chgtol": 1e-17, "step": f"ramp/{self.step_div}",
                "solver": "klu"}


# `make characterise`, whose numbers the committed record keeps and every
# view is rendered from: the slow way of benchmarks/charz_options.py, where
# the delays have converged (reltol 1e-4, the ramp / 400).
RECORD_ACCURACY = Accuracy(1e-4, 400)
# Every other run of the bench (`busizer check`'s function and arc runs,
# the tests' damaged copies, the sizing loop): RELTOL and STEP_DIV above,
# about four times faster; within 10 % of the record on the arc `busizer
# check` re-simulates.
FAST_ACCURACY = Accuracy(RELTOL, STEP_DIV)
# The Liberty tables' load axis: the load stage alone, and with this much
# more on every output rail (about four more PFAL inputs plus wire).
LOADS_FF = (0.0, 10.0)
BUF_CELL = "pfal_buf_1"          # the driver and load stage of every bench
BUF_TOP = full(BUF_CELL)
# PFAL inputs each output pair of a cell drives in the bench, by drive: an
# x1 one PFAL buf, an x2 four (the fan-out the synthesis issue needs them
# for); the Liberty's load axis is this many buf inputs, plus LOADS_FF.
FANOUT = {1: 1, 2: 4}


def fanout(cell: str) -> int:
    """Load stages per output pair of `cell` ('pfal_xor2_2' -> 4)."""
    from ..names import pfal_base
    bd = pfal_base(cell)
    return FANOUT.get(bd[1], 1) if bd else 1


def _n(s: str) -> str:
    return s.lower()


def pin_nodes(m: CellModel) -> dict[str, str]:
    """Bench node of every port of the cell under test."""
    nodes = {"VGND": "0", "VNB": "0", "VPWR": "vdut", "VPB": "vdut", "PC": "pc2"}
    for x in m.inputs:
        nodes[x] = f"p_{_n(x)}"
        if m.dual_rail_in:
            nodes[x + "_N"] = f"p_{_n(x)}_n"
    for y in m.outputs:
        nodes[y] = f"o_{_n(y)}"
        if m.dual_rail_out:
            nodes[y + "_N"] = f"o_{_n(y)}_n"
    return nodes


def _inst(name, ports, nodes, sub):
    miss = [p for p in ports if p not in nodes]
    if miss:
        raise KeyError(f"{sub}: no bench node for port(s) {miss}")
    return f"{name} {' '.join(nodes[p] for p in ports)} {sub}"


def random_share(m: CellModel, y: str) -> float:
    """Share of cycles in which output y toggles under uniform random input
    vectors: 2 p (1 - p), p the share of vectors with y = 1."""
    vecs = m.vectors()
    p = sum(m.function(v)[y] for v in vecs) / len(vecs)
    return 2 * p * (1 - p)


def de_bruijn(k: int, n: int = 2) -> list[int]:
    """The lexicographically least de Bruijn cycle B(k, n): every word of n
    symbols from range(k) once, read cyclically (k**n symbols; the FKM
    algorithm, concatenating the Lyndon words whose length divides n)."""
    a = [0] * (k * n + 1)
    out: list[int] = []

    def db(t: int, p: int) -> None:
        if t > n:
            if n % p == 0:
                out.extend(a[1:p + 1])
            return
        a[t] = a[t - p]
        db(t + 1, p)
        for j in range(a[t - p] + 1, k):
            a[t] = j
            db(t + 1, t)

    db(1, 1)
    return out


def sequence(m: CellModel) -> list[dict]:
    """The vectors in the order the bench applies them, read as a cycle (the
    last one is also the warm-up before the first): a de Bruijn cycle of
    order 2 over the cell's input vectors, so that every ordered pair of
    vectors (a vector after itself included) follows once -- 4 cycles for
    buf, 16 for a two-input cell, 64 for fa. A stage's function, delay and
    energy depend on the cycle before through the residues its own rails
    and its drivers' rails keep (README, "Power clock"); with every pair
    once, each output toggles in exactly the share of cycles uniform random
    data gives it, and the mean over the cycle is the random-data mean."""
    vecs = m.vectors()
    return [dict(vecs[i]) for i in de_bruijn(len(vecs), 2)]


def ordered_pairs(seq: list[dict]) -> set[tuple[tuple, tuple]]:
    """The (previous, current) vector pairs a cyclic sequence applies."""
    t = [tuple(v.values()) for v in seq]
    return {(t[c - 1], t[c]) for c in range(len(t))}


# Context of the cell under test: its inputs come either from a driver buf
# fed by ideal sources ("1": that driver keeps its |Vtp| residue, which then
# drains the cell's own residue through the cell's tree during its wait) or
# from a driver that is itself driven by a buf ("2": the driver's residue was
# drained, the cell keeps its own). In a long pipeline these alternate stage
# by stage (benchmarks/pipeline_energy.py: 1.33 / 2.96 fJ for pfal_buf_1 at
# 10 ns, alternating data), so the cell's energy is the mean of the two and
# its function must hold in both. conv and sense have one context.
CONTEXTS = ("1", "2")


def contexts_of(m: CellModel) -> tuple[str, ...]:
    return CONTEXTS if m.kind == "pfal" else CONTEXTS[:1]


def ctx_nodes(m: CellModel, ctx: str) -> dict[str, str]:
    """Bench nodes of the cell under test in context ctx."""
    nodes = pin_nodes(m)
    if ctx == CONTEXTS[0]:
        return nodes
    out = {}
    for port, node in nodes.items():
        if node == "0":
            out[port] = node
        elif node == "pc2":
            out[port] = "pc2b"
        elif node == "vdut":
            out[port] = "vdutb"
        else:
            out[port] = node + "_b"
    return out


def ctx_names(ctx: str) -> dict[str, str]:
    """Wave names of the cell's own supplies in context ctx."""
    if ctx == CONTEXTS[0]:
        return {}
    return {"v(pc2)": "v(pc2b)", "i(vpc2)": "i(vpc2b)", "i(vdut)": "i(vdutb)"}


def write_deck(m: CellModel, dut_net: Path, buf_net: Path, corner: str, ramps, out: Path,
               raw: Path, vdd: float | None = None, temp: float | None = None, swap=None,
               extra_load_ff: float = 0.0, seq=None, tail: bool = True,
               accuracy: Accuracy = FAST_ACCURACY) -> dict:
    """Write the deck; return the plan (windows, vectors, node names).

    swap: optional list of (port, port) pairs of the cell under test whose
    bench nodes are exchanged: a damaged copy, for the negative tests.
    extra_load_ff: a capacitor to ground on every output rail, beside the
    load stage (the Liberty tables' second load point).
    seq: the vectors in order (default sequence(m)); the last is also the
    warm-up, and the first is applied once more after the sequence (the
    tail), neither of them measured. tail=False leaves the tail out: a
    damaged bench, for the tests. accuracy: ngspice's tolerance and largest
    step (RECORD_ACCURACY for the committed record, FAST_ACCURACY else)."""
    vdd, temp = corner_supply(corner, vdd, temp)
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    vecs = m.vectors()
    order = list(seq or sequence(m))
    # warm-up, the sequence, then the tail: a cycle's window runs from its
    # evaluate to the next, and its last quarter holds the driver charging
    # the cell's inputs with the next vector. Without the tail the last
    # window had none: pfal_buf_1 at 10 ns drew -4.67 fJ through its inputs
    # in that window against about -1.9 in the others, and its dissipation
    # read 0.89 fJ where the same cell dissipates 1.58 inside a pipeline.
    # With it the measured windows are one period of the cyclic sequence.
    seq = [order[-1]] + order + ([order[0]] if tail else [])
    ctxs = contexts_of(m)
    dut_ports = subckt_ports(dut_net, m.top)
    buf_ports = subckt_ports(buf_net, BUF_TOP)
    if swap and isinstance(swap[0], str):
        swap = [swap]                       # one pair given as ("A", "A_N")
    swap = [tuple(p) for p in (swap or [])]
    cnodes = {}
    for c in ctxs:
        cnodes[c] = ctx_nodes(m, c)
        for a, b in swap:
            cnodes[c][a], cnodes[c][b] = cnodes[c][b], cnodes[c][a]
    nodes = cnodes[ctxs[0]]
    L = [f"* busizer charz: {m.top} corner={corner} ramps={','.join(f'{r:.4g}' for r in ramps)}",
         lib_line(corner), f'.include "{Path(dut_net).resolve()}"']
    if Path(buf_net).resolve() != Path(dut_net).resolve():
        L.append(f'.include "{Path(buf_net).resolve()}"')
    L += [f".temp {temp}", f"Vdd vdd 0 {vdd}", f"Vdut vdut 0 {vdd}"]
    if len(ctxs) > 1:
        L.append(f"Vdutb vdutb 0 {vdd}")

    # ---- power clocks and stimuli, block by block
    pc_pts = {p: [] for p in range(4)}
    in_pts: dict[str, list] = {}
    blocks = []
    # one quarter period of lead: context 2's ideal sources evaluate a
    # phase before the first cycle
    t = ramps[0]
    for r in ramps:
        ck = FourPhaseClock(r)
        T = ck.period
        S = t
        K = len(seq)
        for p in range(4):
            for k in range(K):
                pc_pts[p] += ck.trapezoid(S + ck.shift(p) + k * T, vdd)
        for k, v in enumerate(seq):
            for x in m.inputs:
                if m.dual_rail_in:
                    for rail, pol in ((f"i_{_n(x)}", 1), (f"i_{_n(x)}_n", 0)):
                        pts = in_pts.setdefault(rail, [])
                        if v[x] == pol:
                            pts += ck.trapezoid(S + k * T, vdd)
                            if len(ctxs) > 1:
                                in_pts.setdefault(rail + "_b", []).extend(
                                    ck.trapezoid(S + k * T - ck.shift(1), vdd))
                else:
                    # static D: changes at the start of the cell's wait before cycle k
                    t_change = S + ck.shift(2) + k * T - r
                    pts = in_pts.setdefault(f"p_{_n(x)}", [])
                    prev = pts[-1][1] if pts else 0.0
                    pts.append((t_change, prev))
                    pts.append((t_change + r / 10, v[x] * vdd))
        end = S + ck.shift(3) + (K - 1) * T + 3 * r
        blocks.append({"ramp": r, "period": T, "start": S, "end": end,
                       "cycles": [{"vector": v, "t_in": S + k * T,
                                   "t_drv": S + ck.shift(1) + k * T,
                                   "t_eval": S + ck.shift(2) + k * T,
                                   "warmup": k == 0, "tail": tail and k == len(seq) - 1}
                                  for k, v in enumerate(seq)]})
        t = end + r
    tstop = t
    for p in range(4):
        L.append(f"Vpc{p} pc{p} 0 {pwl(pc_pts[p])}")
    if len(ctxs) > 1:
        L.append(f"Vpc2b pc2b 0 {pwl(pc_pts[2])}")
    for node, pts in sorted(in_pts.items()):
        if m.dual_rail_in:
            L.append(f"V{node} {node} 0 {pwl(pts)}")
        else:
            # hold the last level to the end
            L.append(f"V{node} {node} 0 {pwl(pts + [(tstop, pts[-1][1])])}")

    # ---- drivers (phase 1) and input ammeters
    ammeters = {c: {} for c in ctxs}
    out_ammeters = {c: {} for c in ctxs}
    for c in ctxs:
        b = "" if c == ctxs[0] else "_b"
        if m.dual_rail_in:
            for x in m.inputs:
                nx = _n(x)
                src_t, src_f = f"i_{nx}{b}", f"i_{nx}_n{b}"
                if b:
                    # context 2: a pre-driver buf on phase 0 between the ideal
                    # sources (phase 3 of the cycle before) and the driver
                    bn = {"A": src_t, "A_N": src_f, "Y": f"e_{nx}", "Y_N": f"e_{nx}_n",
                          "PC": "pc0", "VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}
                    L.append(_inst(f"Xpre_{nx}", buf_ports, bn, BUF_TOP))
                    src_t, src_f = f"e_{nx}", f"e_{nx}_n"
                bn = {"A": src_t, "A_N": src_f, "Y": f"d_{nx}{b}", "Y_N": f"d_{nx}_n{b}",
                      "PC": "pc1", "VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}
                L.append(_inst(f"Xdrv_{nx}{b}", buf_ports, bn, BUF_TOP))
                for pin, dn in ((x, f"d_{nx}{b}"), (x + "_N", f"d_{nx}_n{b}")):
                    src = f"vam_{_n(pin)}{b}"
                    L.append(f"{src} {dn} {ctx_nodes(m, c)[pin]} 0")
                    ammeters[c][pin] = src

        # ---- the cell under test (phase 2)
        L.append(_inst(f"Xdut{b}", dut_ports, cnodes[c], m.top))

        # ---- output ammeters, then the loads (phase 3) or a stated
        # capacitance on the far side: the energy that leaves the cell
        # through each output pin is measured like the energy that enters
        # through its inputs
        out_pins = [q for y in m.outputs for q in ((y, y + "_N") if m.dual_rail_out else (y,))]
        far = {}
        for pin in out_pins:
            node = ctx_nodes(m, c)[pin]
            src = f"vom_{_n(pin)}{b}"
            far[pin] = "ld" + node[1:]          # o_y_b -> ld_y_b
            L.append(f"{src} {node} {far[pin]} 0")
            out_ammeters[c][pin] = src
        if m.dual_rail_out:
            for y in m.outputs:
                ny = _n(y) + b
                for j in range(fanout(m.name)):
                    bn = {"A": far[y], "A_N": far[y + "_N"], "Y": f"l_{ny}_{j}",
                          "Y_N": f"l_{_n(y)}_n{b}_{j}",
                          "PC": "pc3", "VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}
                    L.append(_inst(f"Xload_{ny}" + (f"_{j}" if j else ""), buf_ports, bn, BUF_TOP))
                if extra_load_ff:
                    L += [f"Cx_{ny} {far[y]} 0 {extra_load_ff:g}f",
                          f"Cx_{_n(y)}_n{b} {far[y + '_N']} 0 {extra_load_ff:g}f"]
        else:
            for y in m.outputs:
                L.append(f"Cload_{_n(y)} {far[y]} 0 {SENSE_LOAD_FF + extra_load_ff:g}f")

    # ---- leakage copies (a second deck, run after the transient)
    K = [f"* busizer charz leakage: {m.top} corner={corner}", lib_line(corner),
         f'.include "{Path(dut_net).resolve()}"', f".temp {temp}"]
    ics = []
    K.append(f"Vkhi khi 0 {vdd}")
    for j, v in enumerate(vecs):
        kn = {"VGND": "0", "VNB": "0", "VPWR": f"kvp{j}", "VPB": f"kvp{j}", "PC": f"kpc{j}"}
        for x in m.inputs:
            kn[x] = "khi" if v[x] else "0"
            if m.dual_rail_in:
                kn[x + "_N"] = "0" if v[x] else "khi"
        f = m.function(v)
        for y in m.outputs:
            kn[y] = f"k{j}_{_n(y)}"
            if m.dual_rail_out:
                kn[y + "_N"] = f"k{j}_{_n(y)}_n"
                ics += [f"v({kn[y]})={vdd * f[y]:g}", f"v({kn[y + '_N']})={vdd * (1 - f[y]):g}"]
            else:
                K.append(f"Ck{j}_{_n(y)} {kn[y]} 0 {SENSE_LOAD_FF}f")
        K.append(f"Vkpc{j} kpc{j} 0 {vdd}")
        K.append(f"Vkvp{j} kvp{j} 0 {vdd}")
        K.append(_inst(f"Xleak{j}", dut_ports, kn, m.top))
    if ics:
        K.append(".ic " + " ".join(ics))
    K.append(".options reltol=1e-4 abstol=1e-15")
    K.append(f".save " + " ".join(f"i(vkpc{j}) i(vkvp{j})" for j in range(len(vecs))))
    K.append(".tran 1n 1u")
    K.append(".end")
    leak_deck = Path(out).with_name(Path(out).stem + ".leak.spice")
    leak_raw = Path(raw).with_name(Path(raw).stem + ".leak.raw")
    leak_deck.write_text("\n".join(K) + "\n")

    # ---- analysis
    rmin = min(ramps)
    saves = ["v(pc1)", "i(vpc1)", "v(pc2)", "i(vpc2)", "v(pc3)", "i(vpc3)", "i(vdut)"]
    if len(ctxs) > 1:
        saves += ["v(pc2b)", "i(vpc2b)", "i(vdutb)"]
    for c in ctxs:
        cn = ctx_nodes(m, c)
        for x in m.inputs:
            pins = [x, x + "_N"] if m.dual_rail_in else [x]
            saves += [f"v({cn[p]})" for p in pins]
            saves += [f"i({ammeters[c][p]})" for p in pins if p in ammeters[c]]
            if not m.dual_rail_in:
                saves.append(f"i(vp_{_n(x)})")
        saves += [f"i({src})" for src in out_ammeters[c].values()]
        for y in m.outputs:
            saves.append(f"v({cn[y]})")
            if m.dual_rail_out:
                saves.append(f"v({cn[y + '_N']})")
    # KLU, ngspice's sparse direct solver: the same steps as the default
    # solver (9655 against 9665 on pfal_fa_2 at tt), energies within
    # 0.015 %, the same violations; pfal_fa_2's tt deck alone on an idle
    # core 102 -> 62 s, but the whole library run beside other jobs took as
    # long as without it. RELTOL: see its comment.
    L.append(f".options klu reltol={accuracy.reltol:g} abstol=1e-14 chgtol=1e-17")
    L.append(".save " + " ".join(saves))
    # Largest step: the fastest ramp in the deck over accuracy.step_div (the
    # library runs one deck per ramp, core.characterise). See STEP_DIV.
    L.append(f".tran {rmin / 100:.4g} {tstop:.6g} 0 {rmin / accuracy.step_div:.4g}")
    L.append(".end")
    out.write_text("\n".join(L) + "\n")
    return {"cell": m.name, "top": m.top, "corner": corner, "vdd": vdd, "temp": temp,
            "extra_load_ff": extra_load_ff,
            "blocks": blocks, "tstop": tstop, "ammeters": ammeters[ctxs[0]], "nodes": pin_nodes(m),
            "out_ammeters": out_ammeters[ctxs[0]],
            "contexts": {c: {"nodes": ctx_nodes(m, c), "ammeters": ammeters[c],
                             "out_ammeters": out_ammeters[c], "names": ctx_names(c)}
                         for c in ctxs},
            "swap": [list(p) for p in swap] or None, "n_vectors": len(vecs), "vectors": vecs, "sequence": order,
            "deck": str(out), "raw": str(raw), "leak_deck": str(leak_deck),
            "leak_raw": str(leak_raw)}
