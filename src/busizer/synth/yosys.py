"""Yosys: read combinational RTL and map it onto the PFAL functions.

Two Yosys runs. The first reads and flattens the RTL and writes it out as
it stands, so that sequential logic, loops and undriven outputs are
refused with the RTL's own names before any mapping. The second maps:

- arithmetic (``$alu`` after ``alumacc``, the ``$fa`` carry-save rows that
  ``maccmap`` makes of a multiplier) becomes one full-adder cell per bit,
  chained through the carries: a ripple adder of N bits is N fa cells;
  a full adder with a constant input is left to ABC as plain logic (a
  half adder is xor2 + and2, cheaper than a fa);
- the rest goes to ABC with a genlib of the PFAL single-output cells, each
  one unit of delay (one stage) and its layout width as area, and an
  inverter of zero delay and zero area: inversion is a rail swap in dual
  rail. ABC's mapper minimises depth first (the stage count), then area.

The mapped netlist is read back into a ``dualrail.Network``.
"""
from __future__ import annotations

import json
import os
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

from ..errors import BusizerError
from .dualrail import CONST, ONE, SINGLE, ZERO, Lit, Network, cell_tables, neg

FA_MAP = r"""
(* techmap_celltype = "$alu" *)
module _bz_alu (A, B, CI, BI, X, Y, CO);
  parameter A_SIGNED = 0;
  parameter B_SIGNED = 0;
  parameter A_WIDTH = 1;
  parameter B_WIDTH = 1;
  parameter Y_WIDTH = 1;
  input [A_WIDTH-1:0] A;
  input [B_WIDTH-1:0] B;
  input CI, BI;
  output [Y_WIDTH-1:0] X, Y, CO;
  wire [Y_WIDTH-1:0] AA, BB;
  \$pos #(.A_SIGNED(A_SIGNED), .A_WIDTH(A_WIDTH), .Y_WIDTH(Y_WIDTH)) ea (.A(A), .Y(AA));
  \$pos #(.A_SIGNED(B_SIGNED), .A_WIDTH(B_WIDTH), .Y_WIDTH(Y_WIDTH)) eb (.A(B), .Y(BB));
  wire [Y_WIDTH-1:0] BX = BB ^ {Y_WIDTH{BI}};
  wire [Y_WIDTH:0] C;
  assign C[0] = CI;
  genvar i;
  generate for (i = 0; i < Y_WIDTH; i = i + 1) begin : bit
    \$__BZ_FA fa (.A(AA[i]), .B(BX[i]), .C(C[i]), .X(C[i+1]), .Y(Y[i]));
  end endgenerate
  assign CO = C[Y_WIDTH:1];
  assign X = AA ^ BX;
endmodule

(* techmap_celltype = "$fa" *)
module _bz_fa (A, B, C, X, Y);
  parameter WIDTH = 1;
  input [WIDTH-1:0] A, B, C;
  output [WIDTH-1:0] X, Y;
  genvar i;
  generate for (i = 0; i < WIDTH; i = i + 1) begin : bit
    \$__BZ_FA fa (.A(A[i]), .B(B[i]), .C(C[i]), .X(X[i]), .Y(Y[i]));
  end endgenerate
endmodule
"""

# a full adder with a constant input is a half adder or less: back to logic
FA_CONST = r"""
(* techmap_celltype = "$__BZ_FA" *)
module _bz_fa_const (A, B, C, X, Y);
  input A, B, C;
  output X, Y;
  parameter _TECHMAP_CONSTMSK_A_ = 0;
  parameter _TECHMAP_CONSTMSK_B_ = 0;
  parameter _TECHMAP_CONSTMSK_C_ = 0;
  wire _TECHMAP_FAIL_ = !(_TECHMAP_CONSTMSK_A_ || _TECHMAP_CONSTMSK_B_ || _TECHMAP_CONSTMSK_C_);
  assign Y = A ^ B ^ C;
  assign X = (A & B) | (A & C) | (B & C);
endmodule
"""

FA_CELL = "$__BZ_FA"
GATE_PREFIX = "PFAL_"

# Yosys cell types that hold state. A PFAL stage holds its value for one
# phase by itself, so the pipeline needs none of them.
_SEQUENTIAL = re.compile(r"^\$(_?)(.*dff.*|.*DFF.*|.*dlatch.*|.*DLATCH.*|sr|_SR_.*|ff|_FF_|mem.*|aldff.*)$")


def _sop(pins: tuple[str, ...], tt: int) -> str:
    terms = []
    for row in range(1 << len(pins)):
        if (tt >> row) & 1:
            terms.append("*".join(p if (row >> i) & 1 else f"!{p}" for i, p in enumerate(pins)))
    return "+".join(terms) if terms else "CONST0"


def genlib(widths_um: dict[str, float]) -> str:
    """ABC's cell library: every single-output PFAL cell at unit delay and
    its width as area; the inverter free in delay and area."""
    lines = ["GATE ZERO 0 Y=CONST0;", "GATE ONE 0 Y=CONST1;",
             "GATE INV 0 Y=!A; PIN * INV 1 999 0 0 0 0"]
    for cell in SINGLE:
        pins, (tt,) = cell_tables(cell)
        lines.append(f"GATE {GATE_PREFIX}{cell} {widths_um[cell]:.3f} Y={_sop(pins, tt)}; "
                     "PIN * UNKNOWN 1 999 1 0 1 0")
    return "\n".join(lines) + "\n"


def _short_tmp() -> str | None:
    # ABC hangs on long temporary paths: keep its TMPDIR short
    return "/tmp" if os.path.isdir("/tmp") else None


def _run(script: str, work: Path, what: str, rtl: Path, top: str) -> str:
    if shutil.which("yosys") is None:
        raise BusizerError("yosys not on PATH: install it (see README, 'Tools') and retry")
    env = dict(os.environ)
    env["TMPDIR"] = str(work)
    (work / f"{what}.ys").write_text(script)
    try:
        r = subprocess.run(["yosys", "-q", "-l", str(work / f"{what}.log"), "-s", str(work / f"{what}.ys")],
                           cwd=work, env=env, capture_output=True, text=True, timeout=1800)
    except subprocess.TimeoutExpired:
        raise BusizerError(f"{rtl.name}: yosys {what} run did not finish in 30 min") from None
    if r.returncode != 0:
        log = (work / f"{what}.log").read_text() if (work / f"{what}.log").exists() else ""
        text = log + "\n" + r.stdout + "\n" + r.stderr
        # slang's diagnostics ("file:line:col: error: ...") say more than Yosys's summary
        errs = [ln.strip() for ln in text.splitlines() if re.search(r"(^|: )error: ", ln)] + \
               [ln.strip() for ln in text.splitlines() if "ERROR" in ln]
        msg = errs[0] if errs else (text.strip().splitlines() or ["no message"])[-1]
        msg = re.sub(rf"\S*{re.escape(rtl.name)}", rtl.name, msg)
        if re.search(r"Module `\\?\S+' not found|not a valid top-level module", msg):
            found = re.findall(r"^\s*module\s+([A-Za-z_][\w$]*)", rtl.read_text(errors="replace"), re.M)
            raise BusizerError(f"{rtl.name}: no module {top!r} to use as top (modules there: "
                               f"{', '.join(found) or 'none'})")
        if "syntax error" in msg or re.search(r"\.s?v:\d+", msg):
            raise BusizerError(f"{rtl.name}: cannot read the RTL: {msg}")
        raise BusizerError(f"{rtl.name}: yosys {what}: {msg}")
    return (work / f"{what}.log").read_text()


def _frontend_cmd(rtl: Path, top: str, slang: bool) -> str:
    # read_slang takes a quoted path as a bad command: paths go unquoted
    if re.search(r"\s", str(rtl)):
        raise BusizerError(f"RTL path {rtl} has white space in it: Yosys scripts cannot name it")
    if not re.fullmatch(r"[A-Za-z_\\][\w$]*", top):
        raise BusizerError(f"top {top!r} is not a Verilog module name")
    if slang:
        return f"read_slang {rtl} --top {top}"
    return f"read_verilog -sv {rtl}"


def _port_bits(mod: dict) -> list[tuple[str, str, list]]:
    """(direction, bit name, [yosys bit]) per port bit, in port order:
    a one-bit port keeps its name, bit i of a bus is name_i."""
    out = []
    for name, p in mod["ports"].items():
        bits = p["bits"]
        nn = mod["netnames"].get(name, {})
        off, upto = int(nn.get("offset", 0)), bool(nn.get("upto", 0))
        for k, b in enumerate(bits):
            if len(bits) == 1 and off == 0:
                bit = name
            else:
                bit = f"{name}_{off + (len(bits) - 1 - k if upto else k)}"
            out.append((p["direction"], bit, b))
    return out


def _check_frontend(mod: dict, top: str, rtl: Path, check_log: str) -> None:
    seq = sorted((c["type"], n, c.get("attributes", {}).get("src", ""))
                 for n, c in mod["cells"].items() if _SEQUENTIAL.match(c["type"]))
    if seq:
        t, n, src = seq[0]
        where = f" at {Path(src.split('|')[0]).name}" if src else ""
        more = f" and {len(seq) - 1} more" if len(seq) > 1 else ""
        raise BusizerError(
            f"{rtl.name}: {top} holds state (a {t} cell{where}{more}): "
            "a PFAL pipeline needs no flip-flops or latches, every stage holds its value for one phase; "
            "give busizer synth the combinational logic only")
    if "found logic loop" in check_log:
        srcs = re.findall(r"cell \S+ \((\S+)\) source: (\S+)", check_log)
        where = ", ".join(f"{t} at {Path(s).name}" for t, s in srcs[:4])
        raise BusizerError(f"{rtl.name}: {top} has a combinational loop (through {where}): "
                           "a PFAL network must be acyclic")
    bad_types = sorted({c["type"] for c in mod["cells"].values() if c["type"] in ("$tribuf", "$print", "$check")})
    if bad_types:
        raise BusizerError(f"{rtl.name}: {top} uses {', '.join(bad_types)}: not combinational logic busizer can map")
    driven = set()
    for c in mod["cells"].values():
        for pin, bits in c["connections"].items():
            if c.get("port_directions", {}).get(pin) == "output":
                driven.update(b for b in bits if isinstance(b, int))
    inout = [bit for d, bit, _ in _port_bits(mod) if d == "inout"]
    if inout:
        raise BusizerError(f"{rtl.name}: {top} has inout port {inout[0]}: PFAL ports are inputs or outputs")
    for d, bit, b in _port_bits(mod):
        if d == "input":
            driven.add(b)
    for d, bit, b in _port_bits(mod):
        if d == "output" and (b in ("x", "z") or (isinstance(b, int) and b not in driven)):
            raise BusizerError(f"{rtl.name}: output {bit} of {top} is not driven")


def map_rtl(rtl, top: str, widths_um: dict[str, float], slang: bool = False, keep: Path | None = None) -> Network:
    """RTL file -> dual-rail network of PFAL cells (one gate = one stage)."""
    rtl = Path(rtl).resolve()
    if not rtl.is_file():
        raise BusizerError(f"RTL file {rtl} not found")
    with tempfile.TemporaryDirectory(prefix="bzs", dir=_short_tmp()) as tmp:
        work = Path(tmp)
        (work / "fa_map.v").write_text(FA_MAP)
        (work / "fa_const.v").write_text(FA_CONST)
        (work / "pfal.genlib").write_text(genlib(widths_um))
        _run(f"{_frontend_cmd(rtl, top, slang)}\nhierarchy -check -top {top}\nproc\nflatten\nopt_clean\n"
             "write_json pre.json\nwrite_rtlil pre.il\ntee -q -o check.log check\n", work, "read", rtl, top)
        pre = json.loads((work / "pre.json").read_text())
        if top not in pre["modules"]:
            raise BusizerError(f"{rtl.name}: no module {top} after elaboration")
        _check_frontend(pre["modules"][top], top, rtl, (work / "check.log").read_text())
        _run("read_rtlil pre.il\nhierarchy -top " + top + "\n"
             "opt\nwreduce\npeepopt\nopt_clean\nalumacc\nshare\nopt\nmaccmap\nopt\n"
             "techmap -map fa_map.v\ntechmap\nopt -fast\n"
             "techmap -map fa_const.v\nopt -fast\ntechmap -map fa_const.v\ntechmap\nopt\n"
             "setundef -zero\nabc -genlib pfal.genlib\nopt_clean -purge\nwrite_json post.json\n",
             work, "map", rtl, top)
        post = json.loads((work / "post.json").read_text())
        if keep:
            for f in ("read.log", "map.log", "post.json"):
                shutil.copy(work / f, keep / f)
    return _network(post["modules"][top], top, rtl)


def _network(mod: dict, top: str, rtl: Path) -> Network:
    net = Network(top)
    lit_of: dict = {}                      # yosys bit -> literal
    for d, bit, b in _port_bits(mod):
        if d == "input":
            s = net.new_signal()
            net.inputs.append((bit, s))
            lit_of[b] = (s, False)
    const = {"0": ZERO, "1": ONE, "x": ZERO, "z": ZERO}

    # who reads each bit (an fa output nobody reads need not be built)
    readers: dict = {}
    for n, c in mod["cells"].items():
        outs = {"X", "Y"} if c["type"] == FA_CELL else {"Y"}
        for pin, bits in c["connections"].items():
            if pin not in outs:
                for b in bits:
                    readers[b] = readers.get(b, 0) + 1
    for d, bit, b in _port_bits(mod):
        if d == "output":
            readers[b] = readers.get(b, 0) + 1

    # cells in dependency order
    cells = []
    out_of: dict = {}
    for n, c in mod["cells"].items():
        t = c["type"]
        if t == FA_CELL:
            outs = ["Y", "X"]
        elif t in ("INV", "ZERO", "ONE") or t.startswith(GATE_PREFIX):
            outs = ["Y"]
        else:
            raise BusizerError(f"{rtl.name}: internal: Yosys left a {t} cell ({n}) that has no PFAL mapping")
        cells.append((n, c, outs))
        for o in outs:
            for b in c["connections"][o]:
                out_of[b] = n
    order, state = [], {}
    by_name = {n: (c, outs) for n, c, outs in cells}
    for root, _, _ in cells:
        stack = [(root, False)]
        while stack:
            n, done = stack.pop()
            if done:
                state[n] = 2
                order.append(n)
                continue
            if state.get(n) == 2:
                continue
            if state.get(n) == 1:
                raise BusizerError(f"{rtl.name}: {top} has a combinational loop after mapping (at {n})")
            state[n] = 1
            stack.append((n, True))
            c, outs = by_name[n]
            for pin, bits in c["connections"].items():
                if pin in outs:
                    continue
                for b in bits:
                    m = out_of.get(b)
                    if m is not None and state.get(m) != 2:
                        if state.get(m) == 1:
                            raise BusizerError(f"{rtl.name}: {top} has a combinational loop after mapping "
                                               f"(through {m})")
                        stack.append((m, False))

    def lit(b) -> Lit:
        if isinstance(b, str):
            return const[b]
        if b not in lit_of:
            raise BusizerError(f"{rtl.name}: internal: bit {b} has no driver after mapping")
        return lit_of[b]

    for n in order:
        c, outs = by_name[n]
        conn = c["connections"]
        t = c["type"]
        if t == "ZERO":
            lit_of[conn["Y"][0]] = ZERO
        elif t == "ONE":
            lit_of[conn["Y"][0]] = ONE
        elif t == "INV":
            lit_of[conn["Y"][0]] = neg(lit(conn["A"][0]))
        elif t == FA_CELL:
            a, b_, ci = (lit(conn[p][0]) for p in ("A", "B", "C"))
            ys, xs = conn["Y"][0], conn["X"][0]
            s, co = net.full_adder(a, b_, ci, readers.get(ys, 0) > 0, readers.get(xs, 0) > 0)
            lit_of[ys], lit_of[xs] = s, co
        else:
            cell = t[len(GATE_PREFIX):]
            pins, (tt,) = cell_tables(cell)
            lit_of[conn["Y"][0]] = net.function(tt, [lit(conn[p][0]) for p in pins])
    for d, bit, b in _port_bits(mod):
        if d == "output":
            net.outputs.append((bit, lit(b)))
    net.prune()
    return net


__all__ = ["map_rtl", "genlib", "CONST"]
