"""The static sky130_fd_sc_hd equivalents, simulated by us for comparison only.

Each datasheet sets a PFAL cell beside the kit's static cell of the same
function. Their area comes from the kit's LEF SIZE; their delay and energy
from our own ngspice runs at the same load and corner as the PFAL
characterisation, of two netlists of the kit cell, both read in place and
never copied:

* ``kit``: the kit's SPICE netlist (devices only, no wiring);
* ``extracted``: the kit cell's layout extracted with our own Magic flow
  (R+C, each node's capacitance counted once), like for like with our cells.

Inputs change once a period with ideal ramps of ``slew``, in a seeded
sequence whose reference output (the first) toggles in the given fraction of
the operations (the activity: 1 toggles every time, 0.5 half the time):

* delay: 50 % input to 50 % output, averaged over every output transition
  (and the worst one);
* energy per operation: the energy drawn from VPWR over the whole sequence
  divided by the number of operations, so it includes leakage at that period
  and is comparable with a PFAL gate's energy per power-clock cycle.
"""
from __future__ import annotations

import itertools
import random
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .signoff.common import build_dir, tech_dir
from .signoff.spice import corner_supply, lib_line, ngspice_batch, subckt_ports

# PFAL cell -> (hd cell, hd input pins in our input order, hd output pins per our outputs)
EQUIVALENTS = {
    "xor2": ("sky130_fd_sc_hd__xor2_1", ["A", "B"], {"Y": "X"}),
    "mux2": ("sky130_fd_sc_hd__mux2_1", ["A0", "A1", "S"], {"Y": "X"}),
    "maj3": ("sky130_fd_sc_hd__maj3_1", ["A", "B", "C"], {"Y": "X"}),
    "fa": ("sky130_fd_sc_hd__fa_1", ["A", "B", "CIN"], {"SUM": "SUM", "COUT": "COUT"}),
    "and2": ("sky130_fd_sc_hd__and2_1", ["A", "B"], {"Y": "X"}),
    "or2": ("sky130_fd_sc_hd__or2_1", ["A", "B"], {"Y": "X"}),
    "ao21": ("sky130_fd_sc_hd__a21o_1", ["A1", "A2", "B1"], {"Y": "X"}),
    "xor3": ("sky130_fd_sc_hd__xor3_1", ["A", "B", "C"], {"Y": "X"}),
    "buf": ("sky130_fd_sc_hd__buf_1", ["A"], {"Y": "X"}),
}


SOURCES = ("kit", "extracted")
ACTIVITIES = (1.0, 0.5)
OPERATIONS = 32


@dataclass
class HdResult:
    cell: str
    corner: str
    area_um2: float
    delay_avg_ps: float
    delay_max_ps: float
    energy_fj: float
    period_ns: float
    load_ff: float
    source: str = "kit"
    activity: float = 1.0


def hd_spice() -> Path:
    return tech_dir().parent / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"


def hd_area_um2(cell: str) -> float:
    lef = tech_dir().parent / "libs.ref" / "sky130_fd_sc_hd" / "lef" / "sky130_fd_sc_hd.lef"
    m = re.search(rf"MACRO {cell}\b.*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", lef.read_text(), re.S)
    return float(m.group(1)) * float(m.group(2))


def _subckt_ports(cell: str) -> list[str]:
    m = re.search(rf"^\.subckt {cell} (.*)$", hd_spice().read_text(), re.M)
    return m.group(1).split()


def hd_gds() -> Path:
    return tech_dir().parent / "libs.ref" / "sky130_fd_sc_hd" / "gds" / "sky130_fd_sc_hd.gds"


def extracted_netlist(hd: str) -> Path:
    """The kit cell's layout extracted with our Magic flow (R+C, capacitance
    counted once), cached under build/hd_compare/; the kit GDS is read in place."""
    import hashlib
    from .charz.netlists import _FLOW
    from .signoff.magic import extract
    flow = hashlib.sha256(b"".join(f.read_bytes() for f in _FLOW)).hexdigest()[:12]
    out = build_dir() / "hd_compare" / "extracted" / f"{hd}.{flow}.pex.spice"
    if not out.exists():
        r = extract(hd_gds(), hd, pex=True)
        if not r.passed:
            raise RuntimeError(f"extraction of {hd} failed: {r.summary()} (see {r.workdir}/magic.log)")
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(Path(r.details["pex_spice"]).read_text())
    return out


def sequence(pfal_cell: str, activity: float, n: int = OPERATIONS, seed: int = 1) -> list[tuple]:
    """n + 1 input vectors (our input order) whose first output toggles in
    exactly round(activity * n) of the n operations, at seeded random places;
    each step picks a random vector of the output value it needs."""
    from .charz.cellmodel import cell_model
    m = cell_model(pfal_cell)
    y = m.outputs[0]
    vecs = list(itertools.product((0, 1), repeat=len(m.inputs)))
    cls = {v: m.function(dict(zip(m.inputs, v)))[y] for v in vecs}
    by = {k: [v for v in vecs if cls[v] == k] for k in (0, 1)}
    rng = random.Random(seed)
    k = round(activity * n)
    toggles = [True] * k + [False] * (n - k)
    rng.shuffle(toggles)
    seq = [by[0][0]]
    for t in toggles:
        c = 1 - cls[seq[-1]] if t else cls[seq[-1]]
        seq.append(rng.choice(by[c]))
    return seq


def run_dir(hd: str, corner: str, source: str, activity: float, load_ff: float, period_ns: float,
            slew_ps: float) -> Path:
    """One folder per run: everything that changes the deck names it."""
    d = build_dir() / "hd_compare" / (f"{hd}.{corner}.{source}.a{activity:g}.c{load_ff:g}f"
                                      f".p{period_ns:g}n.s{slew_ps:g}p")
    d.mkdir(parents=True, exist_ok=True)
    return d


def simulate(pfal_cell: str, corner: str = "tt", load_ff: float = 2.0, period_ns: float = 10.0,
             slew_ps: float = 50.0, source: str = "kit", activity: float = 1.0) -> HdResult:
    hd, ins, outs = EQUIVALENTS[pfal_cell]
    VDD, temp = corner_supply(corner)
    vectors = sequence(pfal_cell, activity)
    netlist = hd_spice() if source == "kit" else extracted_netlist(hd)
    ports = _subckt_ports(hd) if source == "kit" else subckt_ports(netlist, hd)
    wd = run_dir(hd, corner, source, activity, load_ff, period_ns, slew_ps)
    P, S = period_ns * 1e-9, slew_ps * 1e-12
    lines = [f"* {hd} for comparison ({source}, activity {activity:g})", lib_line(corner),
             f".include \"{netlist}\"",
             f".temp {temp}", f"VDD VPWR 0 {VDD}"]
    for k, pin in enumerate(ins):
        pts = [(0.0, vectors[0][k] * VDD)]
        for n in range(1, len(vectors)):
            t = n * P
            pts += [(t, vectors[n - 1][k] * VDD), (t + S, vectors[n][k] * VDD)]
        lines.append(f"V{pin} in_{pin} 0 PWL(" + " ".join(f"{t:.4e} {v:.3f}" for t, v in pts) + ")")
    conn = {p: f"in_{p}" for p in ins}
    conn.update({"VPWR": "VPWR", "VPB": "VPWR", "VGND": "0", "VNB": "0"})
    for o in outs.values():
        conn[o] = f"out_{o}"
        lines.append(f"CL_{o} out_{o} 0 {load_ff}f")
    lines.append(f"X1 {' '.join(conn[p] for p in ports)} {hd}")
    probes = " ".join([f"v(in_{p})" for p in ins] + [f"v(out_{o})" for o in outs.values()] + ["i(VDD)"])
    tstop = len(vectors) * P
    # output step a fifth of the input ramp, internal steps up to P/20 under
    # ngspice's error control: within 2 % of a fixed 10 ps step, at 2.4x the speed
    lines += [".control", f"tran {S / 5:.3e} {tstop:.4e} 0 {P / 20:.3e}", f"wrdata {wd / 'wave.txt'} {probes}", ".endc", ".end"]
    deck = wd / "bench.spice"
    deck.write_text("\n".join(lines) + "\n")
    run = ngspice_batch([deck], wd, timeout=600, log=wd / "ngspice.log")
    if run.returncode != 0:
        raise RuntimeError(f"ngspice failed on {hd}: see {wd / 'ngspice.log'}")
    raw = np.loadtxt(wd / "wave.txt")
    t = raw[:, 0]
    cols = raw[:, 1::2]  # wrdata writes (t, value) pairs per vector
    vin = cols[:, :len(ins)]
    vout = cols[:, len(ins):len(ins) + len(outs)]
    idd = cols[:, -1]
    # the first vector only settles the cell: its period is not an operation
    first = t >= P
    energy = -np.trapezoid(idd[first] * VDD, t[first]) / (len(vectors) - 1)  # supplying: negative
    delays = []
    half = VDD / 2
    for n in range(1, len(vectors)):
        t_in = n * P + S / 2
        for j in range(vout.shape[1]):
            y = vout[:, j]
            win = (t > t_in - S) & (t < (n + 1) * P)
            tw, yw = t[win], y[win]
            s = np.sign(yw - half)
            idx = np.nonzero(np.diff(s) != 0)[0]
            if len(idx):
                i = idx[0]
                tc = tw[i] + (half - yw[i]) * (tw[i + 1] - tw[i]) / (yw[i + 1] - yw[i])
                delays.append(tc - t_in)
    d = np.array(delays) * 1e12
    return HdResult(hd, corner, hd_area_um2(hd), float(d.mean()), float(d.max()), float(energy * 1e15),
                    period_ns, load_ff, source, activity)
