"""One ngspice deck per cell per corner: every input vector at every ramp in
one long transient, under the four-phase power clock.

Pipeline (phase n+1 lags phase n by a quarter period):

  phase 0  ideal dual-rail sources shaped like a PFAL output (a trapezoid on
           the rail that is 1, nothing on the other)
  phase 1  driver: one extracted PFAL buf per input pair (so the cell's
           inputs are real PFAL rails, with their resistance and timing)
  phase 2  the cell under test (extracted, R+C)
  phase 3  load: one extracted PFAL buf per output pair

conv (static input D): D comes from an ideal source with edge time ramp/10
that changes at the start of the cell's wait, so it is stable from before
evaluate to after hold. sense (static output Q, no power clock): inputs from
phase-1 drivers, Q loaded with SENSE_LOAD_FF.

Energy attribution: the cell's energy is what its own power clock (and
VPWR) delivers minus what they take back over whole cycles. In a PFAL
pipeline that includes charge exchanged with the neighbours through the
tree transistors' gate-channel capacitance: the cell's PC pays for the
bootstrap it causes on its drivers' rails, and the load stage's PC, ramping
during the cell's hold, pushes charge back into the cell's rails and PC.
Summed over a pipeline every stage is counted once, so per-cell numbers
add up; for conv (static input, nothing to bootstrap) the net can be
negative. The drivers' and loads' power-clock energies per cycle are
reported alongside (energy_drivers_fj, energy_loads_fj).

Zero-volt sources between the drivers and the cell's input pins measure the
charge each input rail draws. The cell's power clock and its VPWR have their
own sources, so their energies are the cell's alone.

Leakage (a second, small deck run after the transient: inside the
transient the copies tripled its run time): one copy of the cell per input vector, power clock held at
VDD, inputs static at the vector, outputs started (.ic) at the function's
value: the latched hold state. Their supply currents at the end of the run
are the leakage per vector.

Time line: the ramps are run one after the other as blocks; block b starts
when every phase of block b-1 has finished its last trapezoid (plus one
ramp). In each block cycle 0 is a warm-up with the last vector; cycles
1..N walk the vectors in order. The plan returned with the deck records
every time window the measurement step needs.
"""
from __future__ import annotations

from pathlib import Path

from ..signoff.spice import corner_supply, lib_line, subckt_ports
from ..names import full
from .cellmodel import CellModel
from .clock import FourPhaseClock, pwl

SENSE_LOAD_FF = 2.0
# The Liberty tables' load axis: the load stage alone, and with this much
# more on every output rail (about four more PFAL inputs plus wire).
LOADS_FF = (0.0, 10.0)
BUF_CELL = "pfal_buf_1"          # the driver and load stage of every bench
BUF_TOP = full(BUF_CELL)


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


def write_deck(m: CellModel, dut_net: Path, buf_net: Path, corner: str, ramps, out: Path,
               raw: Path, vdd: float | None = None, temp: float | None = None, swap=None,
               extra_load_ff: float = 0.0) -> dict:
    """Write the deck; return the plan (windows, vectors, node names).

    swap: optional list of (port, port) pairs of the cell under test whose
    bench nodes are exchanged: a damaged copy, for the negative tests.
    extra_load_ff: a capacitor to ground on every output rail, beside the
    load stage (the Liberty tables' second load point)."""
    vdd, temp = corner_supply(corner, vdd, temp)
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    vecs = m.vectors()
    seq = [vecs[-1]] + vecs          # warm-up, then every vector
    dut_ports = subckt_ports(dut_net, m.top)
    buf_ports = subckt_ports(buf_net, BUF_TOP)
    nodes = pin_nodes(m)
    if swap and isinstance(swap[0], str):
        swap = [swap]                       # one pair given as ("A", "A_N")
    swap = [tuple(p) for p in (swap or [])]
    for a, b in swap:
        nodes[a], nodes[b] = nodes[b], nodes[a]
    L = [f"* busizer charz: {m.top} corner={corner} ramps={','.join(f'{r:.4g}' for r in ramps)}",
         lib_line(corner), f'.include "{Path(dut_net).resolve()}"']
    if Path(buf_net).resolve() != Path(dut_net).resolve():
        L.append(f'.include "{Path(buf_net).resolve()}"')
    L += [f".temp {temp}", f"Vdd vdd 0 {vdd}", f"Vdut vdut 0 {vdd}"]

    # ---- power clocks and stimuli, block by block
    pc_pts = {p: [] for p in range(4)}
    in_pts: dict[str, list] = {}
    blocks = []
    t = 0.0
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
                                   "warmup": k == 0} for k, v in enumerate(seq)]})
        t = end + r
    tstop = t
    for p in range(4):
        L.append(f"Vpc{p} pc{p} 0 {pwl(pc_pts[p])}")
    for node, pts in sorted(in_pts.items()):
        if m.dual_rail_in:
            L.append(f"V{node} {node} 0 {pwl(pts)}")
        else:
            # hold the last level to the end
            L.append(f"V{node} {node} 0 {pwl(pts + [(tstop, pts[-1][1])])}")

    # ---- drivers (phase 1) and input ammeters
    ammeters = {}
    if m.dual_rail_in:
        for x in m.inputs:
            nx = _n(x)
            bn = {"A": f"i_{nx}", "A_N": f"i_{nx}_n", "Y": f"d_{nx}", "Y_N": f"d_{nx}_n",
                  "PC": "pc1", "VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}
            L.append(_inst(f"Xdrv_{nx}", buf_ports, bn, BUF_TOP))
            for pin, dn in ((x, f"d_{nx}"), (x + "_N", f"d_{nx}_n")):
                src = f"vam_{_n(pin)}"
                L.append(f"{src} {dn} {pin_nodes(m)[pin]} 0")
                ammeters[pin] = src

    # ---- the cell under test (phase 2)
    L.append(_inst("Xdut", dut_ports, nodes, m.top))

    # ---- loads (phase 3) or a stated capacitance
    if m.dual_rail_out:
        for y in m.outputs:
            ny = _n(y)
            bn = {"A": f"o_{ny}", "A_N": f"o_{ny}_n", "Y": f"l_{ny}", "Y_N": f"l_{ny}_n",
                  "PC": "pc3", "VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}
            L.append(_inst(f"Xload_{ny}", buf_ports, bn, BUF_TOP))
            if extra_load_ff:
                L += [f"Cx_{ny} o_{ny} 0 {extra_load_ff:g}f", f"Cx_{ny}_n o_{ny}_n 0 {extra_load_ff:g}f"]
    else:
        for y in m.outputs:
            L.append(f"Cload_{_n(y)} o_{_n(y)} 0 {SENSE_LOAD_FF + extra_load_ff:g}f")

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
    for x in m.inputs:
        pins = [x, x + "_N"] if m.dual_rail_in else [x]
        saves += [f"v({pin_nodes(m)[p]})" for p in pins]
        saves += [f"i({ammeters[p]})" for p in pins if p in ammeters]
        if not m.dual_rail_in:
            saves.append(f"i(vp_{_n(x)})")
    for y in m.outputs:
        saves.append(f"v(o_{_n(y)})")
        if m.dual_rail_out:
            saves.append(f"v(o_{_n(y)}_n)")
    L.append(".options reltol=1e-4 abstol=1e-14 chgtol=1e-17")
    L.append(".save " + " ".join(saves))
    L.append(f".tran {rmin / 100:.4g} {tstop:.6g} 0 {rmin / 50:.4g}")
    L.append(".end")
    out.write_text("\n".join(L) + "\n")
    return {"cell": m.name, "top": m.top, "corner": corner, "vdd": vdd, "temp": temp,
            "extra_load_ff": extra_load_ff,
            "blocks": blocks, "tstop": tstop, "ammeters": ammeters, "nodes": pin_nodes(m),
            "swap": [list(p) for p in swap] or None, "n_vectors": len(vecs), "vectors": vecs,
            "deck": str(out), "raw": str(raw), "leak_deck": str(leak_deck),
            "leak_raw": str(leak_raw)}
