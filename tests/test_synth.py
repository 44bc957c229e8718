"""busizer synth: RTL -> balanced dual-rail PFAL netlist, the balance
checker, and gate-level Icarus runs of what comes out against the RTL.

Standalone: nothing here reads build/records."""
import os
import re
import subprocess
import time
from collections import Counter
from pathlib import Path

import pytest

from busizer import cli
from busizer.errors import BusizerError
from busizer.pnr.verilog import parse_verilog
from busizer.synth import check
from busizer.synth.balance import FANOUT_MAX
from busizer.synth.flow import synthesize
from conftest import CASES, need_tool

RTL = CASES / "rtl"
LIB_V = Path(__file__).resolve().parents[1] / "lib" / "busizer.v"
LEF = Path(__file__).resolve().parents[1] / "lib" / "busizer.lef"
_CACHE = {}


def synth(name, dual=False, slang=False):
    key = (name, dual, slang)
    if key not in _CACHE:
        need_tool("yosys")
        _CACHE[key] = synthesize(RTL / f"{name}.v", name, dual_rail_ports=dual, slang=slang)
    return _CACHE[key]


def _instances(text):
    return Counter(i.cell for i in parse_verilog(text).instances)


# ---------------------------------------------------------------- synthesis

def test_add8_is_a_chain_of_eight_full_adders_with_skew_buffers():
    r = synth("add8")
    cells = _instances(r.text)
    assert cells["busizer__pfal_fa_1"] == 8
    assert set(cells) == {"busizer__pfal_fa_1", "busizer__pfal_buf_1", "busizer__conv_1", "busizer__sense_1"}
    assert cells["busizer__conv_1"] == 17 and cells["busizer__sense_1"] == 9
    # fa i is on stage i+1: a_i and b_i wait i stages, s_i waits 7-i, co none
    assert r.balanced.depth == 8
    assert r.balanced.buffers == cells["busizer__pfal_buf_1"] == 2 * sum(range(8)) + sum(range(8))
    assert r.balanced.latency_periods == 3
    # the carry chain: every fa but the first takes CIN from the previous fa's COUT
    mod = parse_verilog(r.text)
    fas = [i for i in mod.instances if i.cell == "busizer__pfal_fa_1"]
    couts = {i.conns["COUT"]: i.name for i in fas}
    assert sum(1 for i in fas if i.conns["CIN"] in couts) == 7


def test_add32_ripple_and_mul4_are_balanced():
    a = synth("add32")
    assert _instances(a.text)["busizer__pfal_fa_1"] == 32
    assert a.balanced.depth == 32
    assert a.balanced.buffers == 3 * sum(range(32))
    assert a.checked.depth == 32 and a.checked.outputs == 33
    m = synth("mul4")
    cells = _instances(m.text)
    assert cells["busizer__pfal_fa_1"] >= 4                 # the carry-save rows and the final adder
    assert m.checked.depth == m.balanced.depth and m.checked.outputs == 8
    assert m.checked.max_fanout <= FANOUT_MAX
    # sharing a chain between the readers of a signal beats padding every edge alone
    assert m.balanced.buffers < m.balanced.buffers_full
    assert m.balanced.buffers <= m.balanced.buffers_shared_asap


def test_committed_add8_netlist_is_what_synthesis_gives():
    committed = (RTL / "add8_pfal.v").read_text()
    assert synth("add8").text == committed
    assert check.check_file(RTL / "add8_pfal.v").depth == 8


def test_slang_frontend_gives_the_same_add8():
    need_tool("yosys")
    assert synth("add8", slang=True).text == synth("add8").text


def test_netlist_reads_in_the_pnr_reader_and_names_only_drawn_cells():
    mod = parse_verilog((RTL / "add8_pfal.v").read_text())
    macros = set(re.findall(r"^MACRO\s+(\S+)", LEF.read_text(), re.M))
    assert {i.cell for i in mod.instances} <= macros
    assert {"PC0", "PC1", "PC2", "PC3", "a_0", "b_7", "ci", "s_7", "co"} <= set(mod.ports)


def test_dual_rail_ports():
    r = synth("add8", dual=True)
    mod = parse_verilog(r.text)
    assert {"a_0", "a_0_n", "s_7", "s_7_n", "co", "co_n"} <= set(mod.ports)
    cells = _instances(r.text)
    assert "busizer__conv_1" not in cells and "busizer__sense_1" not in cells
    assert cells["busizer__pfal_fa_1"] == 8
    assert r.checked.dual_rail_ports and r.checked.depth == 8


FANOUT_RTL = {
    # c read by 16 gates that could all sit on stage 1
    "fan16": "module fan16(input c, input [15:0] a, output [15:0] y); assign y = {16{c}} & a; endmodule\n",
    # c read by 20 gates on stage 2: the source cannot even feed the five
    # buffers that stage would need
    "fan20": "module fan20(input c, input [19:0] a, b, output [19:0] y); assign y = {20{c}} & (a ^ b); "
             "endmodule\n",
}


@pytest.mark.parametrize("top", sorted(FANOUT_RTL))
def test_wide_fanout_is_split_into_a_tree(tmp_path, top):
    """One input read by 16 or 20 gates: the limit holds, every path stays
    balanced, and the block still computes its RTL."""
    rtl = tmp_path / f"{top}.v"
    rtl.write_text(FANOUT_RTL[top])
    need_tool("yosys")
    r = synthesize(rtl, top)
    assert r.checked.max_fanout <= FANOUT_MAX
    loads = Counter()
    mod = parse_verilog(r.text)
    for i in mod.instances:
        for pin, net in i.conns.items():
            if not pin.endswith("_N") and pin not in ("PC", "Q", "D", "Y", "SUM", "COUT"):
                loads[net] += 1
    assert max(loads.values()) <= FANOUT_MAX
    assert r.balanced.moved > 0                      # the readers do not fit under conv alone
    assert _instances(r.text)["busizer__pfal_and2_1"] == (16 if top == "fan16" else 20)
    net = tmp_path / f"{top}_pfal.v"
    net.write_text(r.text)
    tb = _generic_bench(tmp_path, r.text, top, 500, exhaustive=False)
    out, _ = _icarus(tmp_path, [tb, net, _gold(tmp_path, rtl, top)], {})
    assert "checked 500 vectors, 0 errors" in out, out[-2000:]


# ---------------------------------------------------------------- checker

def _bypass(text, inst):
    """Remove one buffer and let its readers read its input."""
    line = next(ln for ln in text.splitlines() if f" {inst} (" in ln)
    a, an, y, yn = re.search(r"\.A\((\w+)\), \.A_N\((\w+)\), \.Y\((\w+)\), \.Y_N\((\w+)\)", line).groups()
    text = text.replace(line + "\n", "")
    text = re.sub(rf"\b{yn}\b", an, text)
    return re.sub(rf"\b{y}\b", a, text)


def _reader_of(text, net):
    return [ln.split()[1] for ln in text.splitlines() if re.search(rf"\.A\({net}\)|\.B\({net}\)|\.CIN\({net}\)", ln)]


def test_checker_passes_the_synthesized_netlists():
    for name in ("add8", "add32", "mul4"):
        r = check.check_text(synth(name).text)
        assert r.paths > 0 and r.depth == synth(name).balanced.depth


@pytest.mark.parametrize("buf", ["bz_b0", "bz_b10", "bz_b83"])
def test_checker_catches_a_removed_buffer(buf):
    text = (RTL / "add8_pfal.v").read_text()
    line = next(ln for ln in text.splitlines() if f" {buf} (" in ln)
    y = re.search(r"\.Y\((\w+)\)", line).group(1)
    readers = _reader_of(text, y) + [ln.split()[1] for ln in text.splitlines() if f".A({y})" in ln]
    with pytest.raises(BusizerError) as e:
        check.check_text(_bypass(text, buf), "damaged")
    named = re.search(r"damaged: (\S+) \(", str(e.value)).group(1)
    assert named in readers, str(e.value)
    assert re.search(r"unbalanced|must be on PC|leave \d+ stage", str(e.value))


def test_checker_catches_a_deleted_buffer():
    text = (RTL / "add8_pfal.v").read_text()
    line = next(ln for ln in text.splitlines() if " bz_b10 (" in ln)
    with pytest.raises(BusizerError, match="nothing drives"):
        check.check_text(text.replace(line + "\n", ""), "damaged")


def _swap_phase(text, inst):
    line = next(ln for ln in text.splitlines() if f" {inst} (" in ln)
    pc = int(re.search(r"\.PC\(PC(\d)\)", line).group(1))
    bad = line.replace(f".PC(PC{pc})", f".PC(PC{(pc + 1) % 4})")
    return text.replace(line, bad)


@pytest.mark.parametrize("inst", ["bz_g3", "bz_b40", "bz_cv_a_0"])
def test_checker_catches_a_swapped_phase(inst):
    text = (RTL / "add8_pfal.v").read_text()
    with pytest.raises(BusizerError, match=rf"damaged: {inst} \(.*(on PC\d but|on PC\d: static inputs enter on PC0)"):
        check.check_text(_swap_phase(text, inst), "damaged")


def test_checker_catches_fanout_over_the_limit():
    mod = parse_verilog(synth("mul4").text)
    assert check.check_module(mod).max_fanout == 4
    with pytest.raises(BusizerError, match=r"drives 4 input pairs, more than the fan-out limit 3"):
        check.check_module(mod, "mul4", fanout_max=3)


def test_checker_catches_rails_of_two_signals():
    text = (RTL / "add8_pfal.v").read_text()
    bad = text.replace(".CIN_N(bz_n1_n)", ".CIN_N(bz_a_1_p_s1_n)", 1)
    assert bad != text
    with pytest.raises(BusizerError, match=r"bz_g1 \(pfal_fa_1\): pins CIN/CIN_N read"):
        check.check_text(bad, "damaged")


# ---------------------------------------------------------------- bad input

BAD = {
    "flipflop": ("module flipflop(input clk, d, output reg q); always @(posedge clk) q <= d; endmodule\n",
                 "flipflop", r"holds state \(a \$dff .*PFAL pipeline needs no flip-flops or latches"),
    "latch": ("module latch(input en, d, output reg q); always @* if (en) q = d; endmodule\n",
              "latch", r"holds state \(a \$dlatch .*needs no flip-flops or latches"),
    "top": ("module here(input a, output y); assign y = ~a; endmodule\n",
            "elsewhere", r"no module 'elsewhere' to use as top \(modules there: here\)"),
    "loop": ("module loop(input a, output y); wire t; assign t = ~(a & y); assign y = t ^ a; endmodule\n",
             "loop", r"combinational loop"),
    "syntax": ("module syntax(input a, output y); assign y = a & ; endmodule\n",
               "syntax", r"cannot read the RTL: .*syntax error"),
}


@pytest.mark.parametrize("case", sorted(BAD))
@pytest.mark.parametrize("frontend", [[], ["--slang"]])
def test_bad_input_is_one_line_and_writes_nothing(case, frontend, tmp_path, capsys):
    need_tool("yosys")
    text, top, pattern = BAD[case]
    if frontend and case == "syntax":
        pattern = r"cannot read the RTL: .*error: expected expression"
    rtl = tmp_path / f"{case}.v"
    rtl.write_text(text)
    out = tmp_path / "out" / "net.v"
    rc = cli.main(["synth", str(rtl), "--top", top, "-o", str(out)] + frontend)
    err = capsys.readouterr().err
    assert rc == 2
    assert len(err.strip().splitlines()) == 1, err
    assert re.search(pattern, err), err
    assert not out.exists() and not (tmp_path / "out").exists()


def test_failure_leaves_an_existing_output_alone(tmp_path, capsys):
    need_tool("yosys")
    rtl = tmp_path / "flipflop.v"
    rtl.write_text(BAD["flipflop"][0])
    out = tmp_path / "net.v"
    out.write_text("keep me\n")
    assert cli.main(["synth", str(rtl), "--top", "flipflop", "-o", str(out)]) == 2
    assert out.read_text() == "keep me\n"
    assert sorted(p.name for p in tmp_path.iterdir()) == ["flipflop.v", "net.v"]


def test_cli_writes_and_reports(tmp_path, capsys):
    need_tool("yosys")
    out = tmp_path / "mul4.v"
    assert cli.main(["synth", str(RTL / "mul4.v"), "--top", "mul4", "-o", str(out)]) == 0
    rep = capsys.readouterr().out
    assert out.read_text() == synth("mul4").text
    for want in ("cells: ", "stages: ", "buffers inserted: ", "full path balancing", "area: ", "fan-out limit: 4"):
        assert want in rep
    assert cli.main(["balance", str(out)]) == 0
    assert "balanced" in capsys.readouterr().out


# ---------------------------------------------------------------- Icarus

def _icarus(tmp_path, files, params, timeout=300):
    need_tool("iverilog")
    need_tool("vvp")
    exe = tmp_path / "tb.vvp"
    args = ["iverilog", "-gspecify", "-o", str(exe)] + [f"-P{k}={v}" for k, v in params.items()]
    r = subprocess.run(args + [str(f) for f in files] + [str(LIB_V)], capture_output=True, text=True, timeout=120)
    assert r.returncode == 0, r.stderr[-2000:]
    t0 = time.monotonic()
    r = subprocess.run(["vvp", "-n", str(exe)], capture_output=True, text=True, timeout=timeout)
    return r.stdout, time.monotonic() - t0


def _rtl_renamed(tmp_path, name):
    p = tmp_path / f"{name}_rtl.v"
    p.write_text(re.sub(rf"\bmodule\s+{name}\b", f"module {name}_rtl", (RTL / f"{name}.v").read_text()))
    return p


def _add8_bench(tmp_path, netlist, params):
    lat = check.check_file(netlist).depth // 4 + 1
    return _icarus(tmp_path, [RTL / "add8_tb.v", netlist, _rtl_renamed(tmp_path, "add8")],
                   {"add8_tb.LAT": lat, **params})


def test_icarus_add8_exhaustive_pipelined(tmp_path):
    """All 2^17 vectors, a new one every period, against the RTL."""
    out, secs = _add8_bench(tmp_path, RTL / "add8_pfal.v", {})
    print(f"Icarus: add8, 131072 vectors in {secs:.1f} s")
    assert "checked 131072 vectors, 0 errors" in out, out[-2000:]


def test_icarus_add8_damaged_phase_fails(tmp_path):
    """One fa moved to the next phase net: the bench must see it. The first
    4096 vectors suffice (the damage shows on every vector)."""
    bad = tmp_path / "add8_bad.v"
    bad.write_text(_swap_phase((RTL / "add8_pfal.v").read_text(), "bz_g3"))
    with pytest.raises(BusizerError):
        check.check_file(bad)
    lat = check.check_file(RTL / "add8_pfal.v").depth // 4 + 1
    out, _ = _icarus(tmp_path, [RTL / "add8_tb.v", bad, _rtl_renamed(tmp_path, "add8")],
                     {"add8_tb.LAT": lat, "add8_tb.N": 4096})
    m = re.search(r"checked (\d+) vectors, (\d+) errors", out)
    assert m and int(m.group(1)) == 4096 and int(m.group(2)) > 0, out[-2000:]


def _gold(tmp_path, rtl, top):
    """The RTL itself with bit-wide ports named as busizer synth names them."""
    need_tool("yosys")
    gold = tmp_path / f"{top}_gold.v"
    r = subprocess.run(["yosys", "-q", "-p", f"read_verilog -sv {rtl}; hierarchy -top {top}; proc; flatten; "
                        f"splitnets -ports -format _; rename {top} {top}_gold; write_verilog -noattr {gold}"],
                       capture_output=True, text=True, timeout=120, env={**os.environ, "TMPDIR": "/tmp"})
    assert r.returncode == 0, r.stderr
    return gold


def _generic_bench(tmp_path, text, top, n, exhaustive):
    """A pipelined four-phase bench for any synthesized netlist: inputs
    from a counter or $random, outputs against the gold RTL LAT periods
    later. Dual-rail ports get conv and sense cells in the bench."""
    mod = parse_verilog(text)
    dual = check.check_module(mod).dual_rail_ports
    ins = [p for p in mod.ports if mod.directions[p] == "input" and not re.fullmatch(r"PC\d", p)
           and not (dual and p.endswith("_n"))]
    outs = [p for p in mod.ports if mod.directions[p] == "output" and not (dual and p.endswith("_n"))]
    lat = check.check_module(mod).depth // 4 + 1
    ni, no = len(ins), len(outs)
    lines = ["`timescale 1ns / 1ps", "module tb;", f"  parameter LAT = {lat};", "  parameter T = 40;",
             f"  parameter N = {n};", "  reg PC0 = 0, PC1 = 0, PC2 = 0, PC3 = 0;"]
    for k in range(4):
        lines.append(f"  initial begin #(T/8 + {k}*T/4); forever begin PC{k} = 1; #(T/2); PC{k} = 0; "
                     "#(T/2); end end")
    lines += [f"  reg [{ni - 1}:0] v = 0;", f"  wire [{no - 1}:0] got, want;", f"  reg [{no - 1}:0] ring [0:LAT];",
              "  integer k, seed = 1, errors = 0, checked = 0;"]
    conns = []
    for i, p in enumerate(ins):
        if dual:
            lines.append(f"  wire tb_{p}, tb_{p}_n;")
            lines.append(f"  busizer__conv_1 tb_cv_{p} (.D(v[{i}]), .Y(tb_{p}), .Y_N(tb_{p}_n), .PC(PC0));")
            conns += [f".{p}(tb_{p})", f".{p}_n(tb_{p}_n)"]
        else:
            conns.append(f".{p}(v[{i}])")
    for j, p in enumerate(outs):
        if dual:
            lines.append(f"  wire tb_{p}, tb_{p}_n;")
            lines.append(f"  busizer__sense_1 tb_sn_{p} (.A(tb_{p}), .A_N(tb_{p}_n), .Q(got[{j}]));")
            conns += [f".{p}(tb_{p})", f".{p}_n(tb_{p}_n)"]
        else:
            conns.append(f".{p}(got[{j}])")
    conns += [f".PC{k}(PC{k})" for k in range(4)]
    lines.append(f"  {top} dut ({', '.join(conns)});")
    gconns = [f".{p}(v[{i}])" for i, p in enumerate(ins)] + [f".{p}(want[{j}])" for j, p in enumerate(outs)]
    lines.append(f"  {top}_gold gold ({', '.join(gconns)});")
    rnd = "{" + ", ".join(["$random(seed)"] * (ni // 32 + 1)) + "}"
    lines += ["  initial begin",
              "    for (k = 0; k < N + LAT; k = k + 1) begin",
              "      if (k >= LAT) begin",
              "        if (got !== ring[(k - LAT) % (LAT + 1)]) begin",
              "          if (errors < 5) $display(\"MISMATCH vector %0d: got %b want %b\", k - LAT, got, "
              "ring[(k - LAT) % (LAT + 1)]);",
              "          errors = errors + 1;",
              "        end",
              "        checked = checked + 1;",
              "      end",
              f"      if (k < N) begin v = {'k' if exhaustive else rnd}; #0 ring[k % (LAT + 1)] = want; end",
              "      #(T);",
              "    end",
              "    $display(\"checked %0d vectors, %0d errors\", checked, errors);",
              "    $finish;",
              "  end",
              "endmodule"]
    tb = tmp_path / "tb.v"
    tb.write_text("\n".join(lines) + "\n")
    return tb


MIX = """module mix(input [3:0] a, b, input [1:0] s, input c, output [3:0] y, output z, output p,
           output k1, output k0, output w1, output w2, output [7:0] f, output nc, output m, output [4:0] d);
  assign y = s[0] ? (a & ~b) : (a ^ b);
  assign z = |(a | b) & ~s[1];
  assign p = ^{a, b, s};
  assign k1 = 1'b1;
  assign k0 = 1'b0;
  assign w1 = c;
  assign w2 = c;
  assign f = {8{c}} ^ {a, b};
  assign nc = ~c;
  assign m = (a[0] & b[0]) | (a[0] & c) | (b[0] & c);
  assign d = a + b - s;
endmodule
"""


@pytest.mark.parametrize("dual", [False, True])
def test_icarus_mixed_logic_against_rtl(tmp_path, dual):
    """Mux, xor trees, inversions, constants, an input straight to two
    outputs, a fan-out of 11, an adder-subtractor: every one of the 2^11
    vectors, static ports and dual-rail ports."""
    rtl = tmp_path / "mix.v"
    rtl.write_text(MIX)
    need_tool("yosys")
    r = synthesize(rtl, "mix", dual_rail_ports=dual)
    net = tmp_path / "mix_pfal.v"
    net.write_text(r.text)
    tb = _generic_bench(tmp_path, r.text, "mix", 2048, exhaustive=True)
    out, _ = _icarus(tmp_path, [tb, net, _gold(tmp_path, rtl, "mix")], {})
    assert "checked 2048 vectors, 0 errors" in out, out[-2000:]
    cells = _instances(r.text)
    assert cells["busizer__tiehi_1"] >= 1 and cells["busizer__tielo_1"] >= 1
    # a damaged copy (one gate on the next phase) fails the same bench
    gate = next(i.name for i in parse_verilog(r.text).instances
                if i.cell == "busizer__pfal_xor2_1")
    bad = tmp_path / "mix_bad.v"
    bad.write_text(_swap_phase(r.text, gate))
    out, _ = _icarus(tmp_path, [tb, bad, _gold(tmp_path, rtl, "mix")], {})
    m = re.search(r"checked 2048 vectors, (\d+) errors", out)
    assert m and int(m.group(1)) > 0, out[-2000:]


def test_icarus_mul4_exhaustive(tmp_path):
    r = synth("mul4")
    net = tmp_path / "mul4_pfal.v"
    net.write_text(r.text)
    tb = _generic_bench(tmp_path, r.text, "mul4", 256, exhaustive=True)
    out, _ = _icarus(tmp_path, [tb, net, _gold(tmp_path, RTL / "mul4.v", "mul4")], {})
    assert "checked 256 vectors, 0 errors" in out, out[-2000:]


def test_icarus_add32_random(tmp_path):
    r = synth("add32")
    net = tmp_path / "add32_pfal.v"
    net.write_text(r.text)
    tb = _generic_bench(tmp_path, r.text, "add32", 2000, exhaustive=False)
    out, _ = _icarus(tmp_path, [tb, net, _gold(tmp_path, RTL / "add32.v", "add32")], {})
    assert "checked 2000 vectors, 0 errors" in out, out[-2000:]
