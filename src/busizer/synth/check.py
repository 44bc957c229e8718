"""Balance checker: read a PFAL netlist and prove every path balanced.

Independent of how the netlist was made (it reads only the Verilog):

- every PFAL input pair (A, A_N) is one dual-rail signal: the two output
  rails of one cell (either way round: an inversion), a dual-rail input
  port pair, or a tiehi/tielo pair;
- stage numbers: conv and dual-rail input ports are stage 0, a PFAL cell
  is one more than its drivers, and all its drivers must be on the same
  stage. Then, by induction, every path from an input to a cell crosses
  the same number of stages; the path counts and the shortest and longest
  path to every output are computed as well and reported;
- phases: a cell at stage k is on PC(k mod 4), i.e. on the phase after its
  drivers' phase; conv on PC0;
- outputs: every sense latch and dual-rail output port reads the last
  stage D, the same for all of them;
- fan-out: every dual-rail output drives at most FANOUT_MAX input pairs;
- no loops, no undriven or doubly driven nets, only pipeline cells.

A failure raises BusizerError naming the offending instance.
"""
from __future__ import annotations

import sys
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

from .. import names
from ..cells import PFAL_CELLS
from ..errors import BusizerError
from ..pnr.verilog import Module, parse_verilog, resolve_aliases
from .balance import FANOUT_MAX

PHASES = ("PC0", "PC1", "PC2", "PC3")
POWER = {"VPWR", "VGND", "VPB", "VNB"}


@dataclass
class CheckResult:
    top: str
    depth: int                  # the stage every output reads (conv / input ports = 0)
    paths: int                  # input-to-output paths, each exactly depth stages long
    outputs: int
    instances: Counter
    max_fanout: int
    dual_rail_ports: bool

    def summary(self) -> str:
        cells = ", ".join(f"{k} {v}" for k, v in sorted(self.instances.items()))
        return (f"{self.top}: balanced: all {self.paths} input-to-output paths cross {self.depth} PFAL "
                f"stages after the inputs; phases follow the stages; largest fan-out {self.max_fanout} "
                f"(limit {FANOUT_MAX}); {self.outputs} outputs; cells: {cells}")


def _kind(cell: str) -> tuple[str, object]:
    base = names.pfal_base(cell)
    if base and base[0] in PFAL_CELLS:
        return "pfal", PFAL_CELLS[base[0]]
    s = names.short(cell)
    if s in ("conv_1", "sense_1", "tiehi_1", "tielo_1"):
        return s.split("_")[0], None
    return "", None


def _pins(kind: str, spec) -> tuple[list[tuple[str, str]], list[tuple[str, str]], list[str]]:
    """(input pairs, output pairs, single pins) of a pipeline cell."""
    if kind == "pfal":
        return ([(p, p + "_N") for p in spec.inputs], [(y, y + "_N") for y, _ in spec.outputs], ["PC"])
    if kind == "conv":
        return [], [("Y", "Y_N")], ["D", "PC"]
    if kind == "sense":
        return [("A", "A_N")], [], ["Q"]
    return [], [], ["Y"]


def check_module(mod: Module, label: str = "", fanout_max: int = FANOUT_MAX) -> CheckResult:
    lab = f"{label}: " if label else ""

    def fail(inst, msg):
        who = f"{inst.name} ({names.short(inst.cell)})" if inst is not None else "netlist"
        raise BusizerError(f"{lab}{who}: {msg}")

    mod = resolve_aliases(mod)
    dirs = mod.directions
    ins_ports = [p for p in mod.ports if dirs.get(p) == "input" and p not in PHASES]
    outs_ports = [p for p in mod.ports if dirs.get(p) == "output"]
    for p in mod.ports:
        if p not in dirs:
            fail(None, f"port {p} has no direction")
    dr_in = {p for p in ins_ports if p + "_n" in ins_ports} | {p + "_n" for p in ins_ports if p + "_n" in ins_ports}
    dr_out = {p for p in outs_ports if p + "_n" in outs_ports} | {p + "_n" for p in outs_ports
                                                                    if p + "_n" in outs_ports}

    # drivers of every net: (instance, pin) or ('port', name)
    driver: dict[str, tuple] = {p: ("port", p) for p in ins_ports}
    info = {}
    for inst in mod.instances:
        kind, spec = _kind(inst.cell)
        if not kind:
            fail(inst, "not a cell of a PFAL pipeline (PFAL gates, conv, sense, tiehi, tielo)")
        pairs_in, pairs_out, singles = _pins(kind, spec)
        want = {p for pr in pairs_in + pairs_out for p in pr} | set(singles)
        have = set(inst.conns) - POWER
        if have - want:
            fail(inst, f"unknown pins {sorted(have - want)}")
        if want - have:
            fail(inst, f"unconnected pins {sorted(want - have)}")
        info[inst.name] = (inst, kind, spec, pairs_in, pairs_out)
        outs = [p for pr in pairs_out for p in pr] + (["Q"] if kind == "sense" else []) + \
            (["Y"] if kind == "tiehi" or kind == "tielo" else [])
        for p in outs:
            n = inst.conns[p]
            if n in driver:
                fail(inst, f"net {n} is also driven by {driver[n][0] if driver[n][0] != 'port' else 'input port ' + n}")
            if n in PHASES:
                fail(inst, f"drives the power-clock net {n}")
            driver[n] = (inst.name, p)

    def source(inst, a, a_n):
        """The dual-rail signal an input pair reads: (key, inverted)."""
        u, v = inst.conns[a], inst.conns[a_n]
        du, dv = driver.get(u), driver.get(v)
        if du is None or dv is None:
            fail(inst, f"pin {a if du is None else a_n} reads net {u if du is None else v}, which nothing drives")
        if du[0] == "port" and dv[0] == "port":
            if u in dr_in and v == u + "_n":
                return ("port", u), False
            if v in dr_in and u == v + "_n":
                return ("port", v), True
            fail(inst, f"pins {a}/{a_n} read ports {u}/{v}, not the two rails of one dual-rail input")
        if du[0] == "port" or dv[0] == "port":
            fail(inst, f"pins {a}/{a_n} read {u} and {v}: a port and a cell, not one dual-rail signal")
        iu, pu = du
        iv, pv = dv
        ku, kv = info[iu][1], info[iv][1]
        if {ku, kv} == {"tiehi", "tielo"}:
            return ("const", 1 if ku == "tiehi" else 0), False
        if iu == iv and ku in ("pfal", "conv"):
            if pv == pu + "_N":
                return (iu, pu), False
            if pu == pv + "_N":
                return (iu, pv), True
        fail(inst, f"pins {a}/{a_n} read {u} ({iu}.{pu}) and {v} ({iv}.{pv}): not the two rails "
                   "of one dual-rail signal")

    # readers of every dual-rail source, for the fan-out
    loads: Counter = Counter()
    srcs: dict[str, list] = {}
    for name, (inst, kind, spec, pairs_in, _) in info.items():
        srcs[name] = []
        for a, a_n in pairs_in:
            key, inv = source(inst, a, a_n)
            srcs[name].append((a, key))
            if key[0] != "const":
                loads[key] += 1
        if kind == "conv":
            d = driver.get(inst.conns["D"])
            if d is None:
                fail(inst, f"D reads net {inst.conns['D']}, which nothing drives")
            if d[0] != "port" or d[1] in dr_in:
                fail(inst, f"D must read a static input port, not {inst.conns['D']}")
    for p in outs_ports:
        if p not in driver:
            fail(None, f"output {p} is not driven")
    for p in sorted(dr_out):
        if p.endswith("_n") and p[:-2] in dr_out:
            continue
        t, f = driver[p], driver[p + "_n"]
        if t[0] != "port" and f[0] != "port" and {info[t[0]][1], info[f[0]][1]} == {"tiehi", "tielo"}:
            continue                    # a constant output
        if t[0] == "port" or f[0] == "port" or t[0] != f[0]:
            fail(None, f"dual-rail output {p}/{p}_n is not driven by the two rails of one cell")
        if f[1] == t[1] + "_N":
            loads[(t[0], t[1])] += 1
        elif t[1] == f[1] + "_N":
            loads[(t[0], f[1])] += 1
        else:
            fail(info[t[0]][0], f"drives {p}/{p}_n from pins {t[1]}/{f[1]}, not one rail pair")

    # stages, in dependency order (iterative DFS: a loop is reported, not recursed into)
    stage: dict[str, int] = {}
    paths: dict[str, int] = {}
    span: dict[str, tuple[int, int]] = {}
    state: dict[str, int] = {}

    def key_stage(key):
        if key[0] == "port":
            return 0, 1, (0, 0)
        return stage[key[0]], paths[key[0]], span[key[0]]

    for root in info:
        stack = [(root, False)]
        while stack:
            name, done = stack.pop()
            inst, kind, spec, pairs_in, _ = info[name]
            if done:
                state[name] = 2
                if kind in ("tiehi", "tielo"):
                    continue
                if kind == "conv":
                    st, np_, sp = 0, 1, (0, 0)
                    if inst.conns["PC"] != "PC0":
                        fail(inst, f"conv is on {inst.conns['PC']}: static inputs enter on PC0")
                else:
                    ks = [(pin, key) for pin, key in srcs[name] if key[0] != "const"]
                    if not ks:
                        fail(inst, "reads only constants: fold it away or drive it from a stage")
                    got = {pin: key_stage(key) for pin, key in ks}
                    levels = {pin: g[0] for pin, g in got.items()}
                    if len(set(levels.values())) != 1:
                        detail = ", ".join(f"{pin} from {key[0] if key[0] != 'port' else 'port ' + key[1]} "
                                           f"(stage {levels[pin]})" for pin, key in ks)
                        fail(inst, f"unbalanced: its inputs come from different stages: {detail}")
                    np_ = sum(g[1] for g in got.values())
                    lo = min(g[2][0] for g in got.values()) + 1
                    hi = max(g[2][1] for g in got.values()) + 1
                    st = next(iter(levels.values())) + (0 if kind == "sense" else 1)
                    sp = (lo, hi) if kind != "sense" else (lo - 1, hi - 1)
                    if kind == "pfal":
                        want = PHASES[st % 4]
                        if inst.conns["PC"] != want:
                            fail(inst, f"on {inst.conns['PC']} but its inputs come from stage {st - 1} "
                                       f"(on {PHASES[(st - 1) % 4]}): stage {st} must be on {want}")
                stage[name], paths[name], span[name] = st, np_, sp
                continue
            if state.get(name) == 2:
                continue
            state[name] = 1
            stack.append((name, True))
            for _, key in srcs[name]:
                if key[0] in ("port", "const"):
                    continue
                dep = key[0]
                if state.get(dep) == 1:
                    fail(info[dep][0], "is on a combinational loop")
                if state.get(dep) != 2:
                    stack.append((dep, False))

    # outputs: every one on the same, last stage
    ends = []                   # (stage, paths, span, what)
    for name, (inst, kind, *_rest) in info.items():
        if kind == "sense":
            q = inst.conns["Q"]
            if dirs.get(q) != "output":
                fail(inst, f"Q drives {q}, not an output port")
            ends.append((stage[name], paths[name], span[name], inst))
    for p in sorted(dr_out):
        if p.endswith("_n") and p[:-2] in dr_out:
            continue
        n = driver[p][0]
        if info[n][1] in ("tiehi", "tielo"):
            continue
        ends.append((stage[n], paths[n], span[n], info[n][0]))
    for p in outs_ports:
        if p in dr_out:
            continue
        d = driver[p]
        if d[0] == "port" or info[d[0]][1] not in ("sense", "tiehi", "tielo"):
            fail(None if d[0] == "port" else info[d[0]][0],
                 f"output {p} must come from a sense latch (or a tie cell for a constant)")
    depth = max((e[0] for e in ends), default=0)
    for st, _, sp, inst in ends:
        if st != depth or sp != (depth, depth):
            fail(inst, f"reads stage {st} but the last stage is {depth}: this output would leave "
                       f"{depth - st} stage{'s' if depth - st != 1 else ''} early")
    for key, n in loads.items():
        if n > fanout_max:
            who = info[key[0]][0] if key[0] != "port" else None
            fail(who, f"output {key[1]} drives {n} input pairs, more than the fan-out limit {fanout_max}"
                 + ("" if who else f" (dual-rail input port {key[1]})"))
    counts = Counter(names.short(i.cell) for i in mod.instances)
    return CheckResult(mod.name, depth, sum(e[1] for e in ends), len(outs_ports) - len(dr_out) // 2,
                       counts, max(loads.values(), default=0), bool(dr_in or dr_out))


def check_text(text: str, label: str = "") -> CheckResult:
    return check_module(parse_verilog(text), label)


def check_file(path) -> CheckResult:
    p = Path(path)
    if not p.is_file():
        raise BusizerError(f"netlist {p} not found")
    return check_text(p.read_text(), p.name)


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python -m busizer.synth.check NETLIST.v", file=sys.stderr)
        return 2
    try:
        print(check_file(argv[0]).summary())
    except BusizerError as e:
        print(f"busizer: {e}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
