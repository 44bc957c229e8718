"""Energy per cycle of PFAL bufs inside a pipeline, with random data: how far
the library bench's one-stage figure is from what a stage costs among its
neighbours, and after how many cycles the mean settles (the sizing issue's
second bench defect). A study that prints its numbers, not a test.

A chain of STAGES extracted pfal_buf_1 cells (the capacitance-counted-once
netlists), stage k on power-clock phase k mod 4, each stage on a power-clock
source of its own so its energy is its own (drawn minus returned, PC + VPWR,
over whole cycles). The chain's input is an ideal dual-rail source carrying a
seeded random bit stream (or all-alternating, or all-equal); the last stage
drives one more buf as its load. One ngspice run per pattern and ramp.

    taskset -c 0 python benchmarks/pipeline_energy.py [--cycles 64] [--ramps 10 3.162]

The last column is the library's characterisation bench (charz/bench.py: two
contexts, the de Bruijn sequence) on the same buf, for comparison with the
random pipeline's mean.
"""
from __future__ import annotations

import argparse
import random
import sys
import time

import numpy as np

from busizer.charz.bench import BUF_CELL, BUF_TOP
from busizer.charz.clock import FourPhaseClock, pwl
from busizer.charz.measure import Wave
from busizer.charz.netlists import charz_dir, extracted_netlist
from busizer.charz.raw import read_raw
from busizer.signoff.spice import corner_supply, lib_line, ngspice_batch, subckt_ports

STAGES = 8
WARMUP = 2          # cycles before the measured ones


def bits_for(pattern: str, n: int, seed: int = 7) -> list[int]:
    if pattern == "random":
        rng = random.Random(seed)
        return [rng.randint(0, 1) for _ in range(n)]
    if pattern == "alternating":
        return [k % 2 for k in range(n)]
    return [1] * n                                  # "equal": the same bit every cycle


def run(pattern: str, ramp: float, cycles: int, corner: str = "tt") -> np.ndarray:
    """Energy per cycle (fJ) of every stage in every measured cycle: [stage, cycle]."""
    vdd, temp = corner_supply(corner)
    net = extracted_netlist(BUF_CELL)
    ports = subckt_ports(net, BUF_TOP)
    ck = FourPhaseClock(ramp)
    T = ck.period
    n = cycles + WARMUP + STAGES // 4 + 2
    bits = bits_for(pattern, n)
    wd = charz_dir() / "runs" / f"pipeline.{pattern}.{ramp * 1e9:.3g}ns.{cycles}cyc.{corner}"
    wd.mkdir(parents=True, exist_ok=True)
    L = [f"* busizer pipeline study: {STAGES} x {BUF_TOP}, {pattern} data", lib_line(corner),
         f'.include "{net.resolve()}"', f".temp {temp}", f"Vdd vdd 0 {vdd}"]
    # the chain input evaluates one phase before stage 0 (phase 3 of the previous cycle)
    t0 = T
    rails = {"s0": [], "s0_n": []}
    for k, b in enumerate(bits):
        start = t0 - ck.shift(1) + k * T
        rails["s0" if b else "s0_n"] += ck.trapezoid(start, vdd)
    for node, pts in rails.items():
        L.append(f"V{node} {node} 0 {pwl(pts)}")
    for s in range(STAGES + 1):                     # the last one is the load
        pts = []
        for k in range(n):
            pts += ck.trapezoid(t0 + ck.shift(s % 4) + (s // 4) * T + k * T, vdd)
        L.append(f"Vpc{s} pc{s} 0 {pwl(pts)}")
        L.append(f"Vvp{s} vp{s} 0 {vdd}")
        node = {"A": f"s{s}", "A_N": f"s{s}_n", "Y": f"s{s + 1}", "Y_N": f"s{s + 1}_n",
                "PC": f"pc{s}", "VPWR": f"vp{s}", "VPB": "vdd", "VGND": "0", "VNB": "0"}
        L.append(f"X{s} {' '.join(node[p] for p in ports)} {BUF_TOP}")
    tstop = t0 + n * T + 2 * T
    L.append(".options reltol=1e-4 abstol=1e-14 chgtol=1e-17")
    L.append(".save " + " ".join(f"v(pc{s}) i(vpc{s}) i(vvp{s})" for s in range(STAGES)))
    L.append(f".tran {ramp / 100:.4g} {tstop:.6g} 0 {ramp / 50:.4g}")
    L.append(".end")
    deck, raw = wd / "pipeline.spice", wd / "pipeline.raw"
    deck.write_text("\n".join(L) + "\n")
    r = ngspice_batch(["-r", raw.name, deck.name], wd, log=wd / "ngspice.log")
    if r.returncode != 0 or not raw.exists():
        raise RuntimeError(f"ngspice failed, see {wd / 'ngspice.log'}")
    w = Wave(read_raw(raw))
    e = np.zeros((STAGES, cycles))
    for s in range(STAGES):
        p = -(w(f"v(pc{s})") * w(f"i(vpc{s})") + vdd * w(f"i(vvp{s})"))
        first = t0 + ck.shift(s % 4) + (s // 4) * T + WARMUP * T
        for c in range(cycles):
            # a cycle starts at the stage's evaluate: whole trapezoids, drawn minus returned
            e[s, c] = w.integral(p, first + c * T, first + (c + 1) * T) * 1e15
    return e


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--cycles", type=int, default=64)
    ap.add_argument("--ramps", type=float, nargs="*", default=[10.0, 3.162])
    ap.add_argument("--patterns", nargs="*", default=["random", "alternating", "equal"])
    a = ap.parse_args(argv)
    rows = []
    for ramp in a.ramps:
        for pattern in a.patterns:
            t = time.monotonic()
            e = run(pattern, ramp * 1e-9, a.cycles)
            inner = e[1:-1]                          # stages with a stage on both sides
            per_stage = inner.mean(axis=1)
            marks = [max(1, a.cycles // 8), max(1, a.cycles // 4), max(1, a.cycles // 2), a.cycles]
            running = [inner[:, :k].mean() for k in marks]
            print(f"[pipeline] {pattern:<11} ramp {ramp:g} ns, {a.cycles} cycles x {STAGES} stages "
                  f"({time.monotonic() - t:.0f} s): inner stage means {np.round(per_stage, 2).tolist()} fJ; "
                  f"mean over the first {'/'.join(map(str, marks))} cycles {np.round(running, 3).tolist()} fJ",
                  flush=True)
            rows.append((ramp, pattern, inner.mean(), per_stage.min(), per_stage.max(), running[-2],
                         running[-1]))
    # the library's characterisation bench on the same buf (both contexts,
    # the de Bruijn sequence): what the Liberty and the sizing loop use
    from busizer.charz.core import characterise
    lib = {round(r.ramp_ns, 2): r for r in characterise(BUF_CELL, "tt", [x * 1e-9 for x in a.ramps],
                                                          tag="pipeline-compare", save=False, log=None)}
    print()
    print("| ramp (ns) | data | mean fJ/cycle | stage min | stage max | mean at half | mean at end | "
          "library bench fJ/cycle |")
    print("|---|---|---|---|---|---|---|---|")
    for r in rows:
        b = lib.get(round(r[0], 2))
        lib_e = f"{b.energy_fj:.3f}" if b else "-"
        print(f"| {r[0]:g} | {r[1]} | {r[2]:.3f} | {r[3]:.3f} | {r[4]:.3f} | {r[5]:.3f} | {r[6]:.3f} | {lib_e} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
