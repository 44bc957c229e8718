"""ngspice 45 batch runs with measurement parsing, and transient benches
for extracted cells (static inverter/buffer, PFAL cell under a trapezoidal
power clock)."""
from __future__ import annotations

import os
import re
from dataclasses import dataclass
from pathlib import Path

from .common import CheckResult, ToolRun, run_tool, tech_dir, work_dir, write_report

# The kit's spinit settings, and one thread: this ngspice is linked with
# OpenMP and runs its BSIM4 loads on two threads unless told otherwise
# (OMP_NUM_THREADS alone does not stop it); two threads per run in a pool
# of one run per CPU spin against each other and make timings and the
# order of floating-point sums depend on the machine.
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
_NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_MEAS_RE = re.compile(rf"^\s*([A-Za-z_][\w.]*)\s*=\s*({_NUM})(?:\s|$)", re.M)
_MEAS_FAIL = re.compile(r"meas\w*\s+\w*\s*(\S+).*?fail|Error: measure\s+(\S+)", re.I)


def model_lib() -> Path:
    """The combined kit model file (loads ~4x faster than libs.tech/ngspice's)."""
    return tech_dir() / "combined" / "sky130.lib.spice"


# The combined file's corner sections end with the legacy discrete models
# (RF devices, vpp capacitors, SONOS, SRAM cells; corners/*.spice) and the
# rescap tables, none of which a busizer or sky130_fd_sc_hd netlist
# instantiates. Parsing them is 3.5 of the 3.6 s that every ngspice run
# spends before its first time step; without them a deck simulates to the
# same bits (tests/test_spice_models.py compares the raw files).
_LEGACY = ("corners/", "rescap/")


def lean_model_lib() -> Path:
    """The kit's combined model file with each corner section's legacy and
    rescap includes left out, every other line as the kit has it (includes
    made absolute). Written under build/models/, named by the digest of the
    kit file, so a changed kit writes a new one."""
    import hashlib
    kit = model_lib()
    text = kit.read_text()
    digest = hashlib.sha256(text.encode()).hexdigest()[:16]
    out = build_dir_models() / f"sky130.lean.{digest}.lib.spice"
    if out.exists():
        return out
    base = kit.parent
    lines = [f"* {kit.name} of the kit without its legacy discrete models and rescap tables;",
             "* written by busizer.signoff.spice.lean_model_lib, never edited"]
    for ln in text.splitlines():
        m = re.match(r"^\.include\s+\"?([^\"\s]+)\"?\s*$", ln, re.I)
        if m:
            if m.group(1).startswith(_LEGACY):
                continue
            ln = f'.include "{(base / m.group(1)).resolve()}"'
        lines.append(ln)
    out.parent.mkdir(parents=True, exist_ok=True)
    tmp = out.with_suffix(f".{os.getpid()}.tmp")
    tmp.write_text("\n".join(lines) + "\n")
    os.replace(tmp, out)
    return out


def build_dir_models() -> Path:
    from .common import build_dir
    return build_dir() / "models"


def lib_line(corner: str = "tt") -> str:
    from ..corners import pvt
    return f".lib \"{lean_model_lib()}\" {pvt(corner).model}"


def corner_supply(corner: str, vdd: float | None = None, temp: float | None = None):
    """(VDD, temperature) of a corner unless given: every bench runs at its
    corner's supply, and the power clock swings to that supply."""
    from ..corners import pvt
    c = pvt(corner)
    return (c.vdd if vdd is None else vdd), (c.temp_c if temp is None else temp)


def subckt_ports(netlist, name: str) -> list[str]:
    text = Path(netlist).read_text()
    text = re.sub(r"\n\+", " ", text)
    m = re.search(rf"^\.subckt\s+{re.escape(name)}\s+([^\n]*)$", text, re.M | re.I)
    if not m:
        raise LookupError(f".subckt {name} not in {netlist}")
    return [t for t in m.group(1).split() if "=" not in t]


def ngspice_batch(args, wd, log: Path | None = None, timeout: float = 1800) -> ToolRun:
    """`ngspice -b *args` in folder wd with SPICEINIT as its .spiceinit: the
    one way this project starts ngspice (tests/test_determinism.py checks
    that nothing else does, and reads the thread count back from a run)."""
    wd = Path(wd)
    (wd / ".spiceinit").write_text(SPICEINIT)
    return run_tool(["ngspice", "-b", *args], cwd=wd, timeout=timeout, log=log,
                    env=dict(os.environ, OMP_NUM_THREADS="1"))


def run_ngspice(deck, workdir=None, timeout: float = 1800) -> CheckResult:
    """Run `ngspice -b deck` in its own directory with the kit's spinit settings.

    Parses `.meas` results (name = value) from stdout and returns them in
    details['meas']; failed measurements are listed in details['failed_meas'].
    passed = the run finished, no 'Error' lines about the circuit, and every
    .meas in the deck produced a value."""
    deck = Path(deck).resolve()
    wd = Path(workdir) if workdir else deck.parent
    run = ngspice_batch([deck], wd, timeout=timeout, log=wd / (deck.stem + ".ngspice.log"))
    out = run.stdout + "\n" + run.stderr
    meas = {}
    for m in _MEAS_RE.finditer(run.stdout):
        meas[m.group(1).lower()] = float(m.group(2))
    wanted = [w.lower() for w in re.findall(r"^\s*\.meas(?:ure)?\s+\w+\s+(\S+)", deck.read_text(), re.M | re.I)]
    missing = [w for w in wanted if w not in meas]
    errors = [ln for ln in out.splitlines()
              if re.search(r"\berror\b", ln, re.I) and "measure" not in ln.lower()]
    fatal = [ln for ln in errors if re.search(r"fatal|abort|cannot|unknown|not found|singular|timestep too small", ln, re.I)]
    passed = run.returncode == 0 and not fatal and not missing
    res = CheckResult("ngspice", deck.stem, passed=passed, count=len(missing),
                      seconds=run.seconds, workdir=wd,
                      details={"meas": {k: meas[k] for k in wanted if k in meas} or meas,
                               "failed_meas": missing, "errors": errors[:20],
                               "returncode": run.returncode})
    return res


# --------------------------------------------------------------------------
# benches

VDD = 1.8
# The levels the sign-off benches judge, as fractions of the corner's VDD.
STATIC_Y_HIGH_MIN = 0.95    # a static cell's Y with A settled: rail to rail
STATIC_Y_LOW_MAX = 0.05
LEVEL_HI_MIN = 0.9          # a PFAL rail mid-hold: a clean 1 ...
LEVEL_LO_MAX = 0.1          # ... or a clean 0
PFAL_RESET_MAX = 0.5        # both rails at the end of the wait (sim_pfal)


@dataclass
class PfalTiming:
    """Trapezoidal power clock: ramp up, hold, ramp down, wait (seconds)."""
    ramp: float = 1e-9
    hold: float = 1e-9
    wait: float = 1e-9

    @property
    def period(self) -> float:
        return 2 * self.ramp + self.hold + self.wait


def _conn(ports, mapping, subckt):
    nodes = []
    for p in ports:
        if p not in mapping:
            raise KeyError(f"{subckt}: no bench node for port {p}")
        nodes.append(mapping[p])
    return " ".join(nodes)


def _pwl(points):
    return "PWL(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"


def write_static_bench(netlist, subckt: str, out, kind: str = "inv", corner: str = "tt",
                       vdd: float | None = None, period: float = 2e-9, slew: float = 50e-12,
                       load_ff: float = 2.0, temp: float | None = None) -> Path:
    """Inverter/buffer bench: A pulses; checks Y rails and delays.

    Measures: y_low/y_high (Y level in each input state, sampled late in the
    half period), tphl/tplh (50 % delays). Ports A Y VPWR VGND [VPB VNB]."""
    vdd, temp = corner_supply(corner, vdd, temp)
    ports = subckt_ports(netlist, subckt)
    m = {"A": "a", "Y": "y", "VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}
    half = period / 2
    inv = kind == "inv"
    # Y falls when A rises for an inverter
    e_in_r, e_out_r = ("RISE=1", "FALL=1") if inv else ("RISE=1", "RISE=1")
    e_in_f, e_out_f = ("FALL=1", "RISE=1") if inv else ("FALL=1", "FALL=1")
    t_a_hi = half + 0.9 * half   # A high, settled
    t_a_lo = period + 0.9 * half      # A low again, settled
    y_when_a_hi = "y_low" if inv else "y_high"
    y_when_a_lo = "y_high" if inv else "y_low"
    deck = f"""* busizer static bench {subckt} ({kind}) corner={corner}
{lib_line(corner)}
.include "{Path(netlist).resolve()}"
.temp {temp}
Vdd vdd 0 {vdd}
Va a 0 PULSE(0 {vdd} {half} {slew} {slew} {half - slew} {period})
X1 {_conn(ports, m, subckt)} {subckt}
Cl y 0 {load_ff}f
.tran {period / 1000:.4g} {2 * period:.4g}
.meas tran {y_when_a_hi} FIND v(y) AT={t_a_hi:.6g}
.meas tran {y_when_a_lo} FIND v(y) AT={t_a_lo:.6g}
.meas tran tphl TRIG v(a) VAL={vdd / 2} {e_in_r} TARG v(y) VAL={vdd / 2} {e_out_r}
.meas tran tplh TRIG v(a) VAL={vdd / 2} {e_in_f} TARG v(y) VAL={vdd / 2} {e_out_f}
.end
"""
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(deck)
    return out


def write_pfal_bench(netlist, subckt: str, out, bits=(1, 0, 1, 1, 0), corner: str = "tt",
                     vdd: float | None = None, timing: PfalTiming = PfalTiming(),
                     inputs=(("A", "A_N"),), outputs=(("Y", "Y_N"),),
                     load_ff: float = 2.0, temp: float | None = None,
                     truth=None) -> Path:
    """PFAL cell under a trapezoidal power clock PC (0 -> vdd ramp, hold, ramp down, wait).

    Inputs are dual-rail PWL sources that lead PC by one phase (they ramp up
    during the wait before PC's evaluate ramp and ramp down during PC's
    recovery ramp), so they are stable before and through evaluate+hold.
    bits[k] drives every input pair in cycle k (for multi-input cells pass
    `bits` as tuples, one value per input pair). truth(bits_k) -> tuple of
    output values (default: buffer, out = in).

    Measures per cycle k and output pair i:
      o{i}_hold_{k} / o{i}n_hold_{k}  true/complement rail mid-hold,
      o{i}_wait_{k} / o{i}n_wait_{k}  both rails at the end of the wait (reset).
    The expected values are written as comments '* expect name hi|lo' that
    `check_pfal` reads."""
    vdd, temp = corner_supply(corner, vdd, temp)
    ports = subckt_ports(netlist, subckt)
    T = timing
    m = {"PC": "pc", "VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}
    for (p, n) in inputs:
        m[p] = p.lower()
        m[n] = n.lower() + "_in"
    for (p, n) in outputs:
        m[p] = p.lower() + "_out"
        m[n] = n.lower() + "_out"
    n_cyc = len(bits)
    per = T.period
    # PC starts with a wait (during which the inputs ramp up) at t=0:
    # cycle k: wait [k*per, t_k), ramp up [t_k, t_k+ramp), hold, ramp down, ...
    t0 = T.wait
    lines = [f"* busizer PFAL bench {subckt} corner={corner}", lib_line(corner),
             f".include \"{Path(netlist).resolve()}\"", f".temp {temp}",
             f"Vdd vdd 0 {vdd}",
             f"Vpc pc 0 PULSE(0 {vdd} {t0:.6g} {T.ramp:.6g} {T.ramp:.6g} {T.hold:.6g} {per:.6g})"]
    bitv = [b if isinstance(b, (tuple, list)) else (b,) * len(inputs) for b in bits]
    # Each input rail: ramps up during the last `ramp` of PC's wait, stays up
    # through PC's evaluate ramp and hold, ramps down with PC's recovery ramp.
    if T.wait < T.ramp:
        raise ValueError("wait must be >= ramp so the inputs can settle before evaluate")
    for i, (p, n) in enumerate(inputs):
        for node, pol in ((m[p], 1), (m[n], 0)):
            pts = [(0.0, 0.0)]
            for k in range(n_cyc):
                v = vdd if (bitv[k][i] == pol) else 0.0
                s = t0 + k * per - T.ramp
                for t, x in ((s, 0.0), (s + T.ramp, v), (s + 2 * T.ramp + T.hold, v),
                             (s + 3 * T.ramp + T.hold, 0.0)):
                    if t > pts[-1][0] + 1e-15:
                        pts.append((t, x))
                    elif abs(x - pts[-1][1]) > 1e-12:
                        raise ValueError("overlapping input edges")
            lines.append(f"V{node} {node} 0 {_pwl(pts)}")
    lines.append(f"X1 {_conn(ports, m, subckt)} {subckt}")
    for (p, n) in outputs:
        lines += [f"C{m[p]} {m[p]} 0 {load_ff}f", f"C{m[n]} {m[n]} 0 {load_ff}f"]
    tstop = t0 + n_cyc * per
    lines.append(f".tran {per / 500:.4g} {tstop:.6g}")
    truth = truth or (lambda b: b)
    for k in range(n_cyc):
        t_hold = t0 + k * per + T.ramp + T.hold / 2
        t_wait = t0 + k * per + 2 * T.ramp + T.hold + 0.95 * T.wait
        exp = truth(bitv[k])
        for i, (p, n) in enumerate(outputs):
            e = exp[i]
            for node, nm, hi in ((m[p], f"o{i}_hold_{k}", e == 1), (m[n], f"o{i}n_hold_{k}", e == 0)):
                lines.append(f"* expect {nm} {'hi' if hi else 'lo'}")
                lines.append(f".meas tran {nm} FIND v({node}) AT={t_hold:.6g}")
            for node, nm in ((m[p], f"o{i}_wait_{k}"), (m[n], f"o{i}n_wait_{k}")):
                lines.append(f"* expect {nm} lo")
                lines.append(f".meas tran {nm} FIND v({node}) AT={t_wait:.6g}")
    lines.append(".end")
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    return out


def check_levels(res: CheckResult, deck, vdd: float = VDD, hi_min: float = LEVEL_HI_MIN,
                 lo_max: float = LEVEL_LO_MAX, reset_lo_max: float = LEVEL_LO_MAX) -> list[str]:
    """Compare measured levels with '* expect NAME hi|lo' comments of the deck.

    hi: >= hi_min*vdd; lo: <= lo_max*vdd (hold) or reset_lo_max*vdd (names with
    '_wait_'). Returns the list of violations (empty = pass)."""
    bad = []
    for name, want in re.findall(r"^\* expect (\S+) (hi|lo)$", Path(deck).read_text(), re.M):
        v = res.details["meas"].get(name.lower())
        if v is None:
            bad.append(f"{name}: no value")
            continue
        if want == "hi" and v < hi_min * vdd:
            bad.append(f"{name}={v:.3f} V < {hi_min * vdd:.3f} V")
        lim = (reset_lo_max if "_wait_" in name else lo_max) * vdd
        if want == "lo" and v > lim:
            bad.append(f"{name}={v:.3f} V > {lim:.3f} V")
    return bad


def static_violations(meas: dict, vdd: float) -> list[str]:
    """A static bench's y_high / y_low against the rails (a missing value fails)."""
    bad = []
    if meas.get("y_high", 0) < STATIC_Y_HIGH_MIN * vdd:
        bad.append(f"y_high={meas.get('y_high')}")
    if meas.get("y_low", vdd) > STATIC_Y_LOW_MAX * vdd:
        bad.append(f"y_low={meas.get('y_low')}")
    return bad


def sim_static(netlist, subckt: str, kind: str = "inv", corners=("tt", "ss"), **kw) -> CheckResult:
    """Extracted static cell transient at each corner: Y must switch rail to rail."""
    wd = work_dir("sim", subckt, Path(netlist), kind, tuple(corners), sorted(kw.items()))
    det, secs, ok, lines = {}, 0.0, True, []
    for c in corners:
        deck = write_static_bench(netlist, subckt, wd / f"{subckt}.{c}.static.spice", kind, c, **kw)
        r = run_ngspice(deck)
        secs += r.seconds
        vdd = corner_supply(c, kw.get("vdd"))[0]
        meas = r.details["meas"]
        bad = list(r.details["failed_meas"]) + static_violations(meas, vdd)
        ok &= r.passed and not bad
        det[c] = {"meas": meas, "violations": bad, "seconds": r.seconds, "errors": r.details["errors"]}
        lines.append(f"[{c}] {'ok' if r.passed and not bad else 'FAIL'} {r.seconds:.1f}s "
                     + " ".join(f"{k}={v:.4g}" for k, v in meas.items()))
        lines += [f"   violation: {b}" for b in bad]
    res = CheckResult("sim", subckt, passed=ok, count=sum(len(d["violations"]) for d in det.values()),
                      seconds=secs, workdir=wd, details=det)
    write_report(res, lines)
    return res


def sim_pfal(netlist, subckt: str, corners=("tt", "ss"), reset_lo_max: float = PFAL_RESET_MAX,
             **kw) -> CheckResult:
    """Extracted PFAL cell under the trapezoidal PC at each corner."""
    wd = work_dir("sim", subckt, Path(netlist), tuple(corners), reset_lo_max, sorted(kw.items()))
    det, secs, ok, lines = {}, 0.0, True, []
    for c in corners:
        deck = write_pfal_bench(netlist, subckt, wd / f"{subckt}.{c}.pfal.spice", corner=c, **kw)
        r = run_ngspice(deck)
        secs += r.seconds
        bad = list(r.details["failed_meas"]) + check_levels(r, deck, corner_supply(c, kw.get("vdd"))[0],
                                                           reset_lo_max=reset_lo_max)
        ok &= r.passed and not bad
        det[c] = {"meas": r.details["meas"], "violations": bad, "seconds": r.seconds,
                  "errors": r.details["errors"]}
        lines.append(f"[{c}] {'ok' if r.passed and not bad else 'FAIL'} {r.seconds:.1f}s")
        lines += [f"   {k}={v:.4g}" for k, v in r.details["meas"].items()]
        lines += [f"   violation: {b}" for b in bad]
    res = CheckResult("sim", subckt, passed=ok, count=sum(len(d["violations"]) for d in det.values()),
                      seconds=secs, workdir=wd, details=det)
    write_report(res, lines)
    return res
