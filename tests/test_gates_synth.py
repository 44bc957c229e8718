"""Every branch of the balance checker (busizer.synth.check) rejects its
fault: two small valid netlists (tests/cases/synth/) pass, and each case
damages one of them by one edit and asserts the checker's own words for
that fault, naming the instance or port at fault.

Standalone: no tool runs, nothing read from build/records."""
import re

import pytest

from busizer.errors import BusizerError
from busizer.synth import check
from busizer.synth.balance import FANOUT_MAX
from conftest import CASES

STATIC = (CASES / "synth" / "bzt_chk.v").read_text()
DUAL = (CASES / "synth" / "bzt_chk_dual.v").read_text()


def _edit(text: str, old: str, new: str) -> str:
    assert text.count(old) == 1, f"{old!r} is not one place of the netlist"
    return text.replace(old, new)


def test_the_valid_netlists_pass():
    s = check.check_text(STATIC)
    assert (s.depth, s.outputs, s.max_fanout, s.dual_rail_ports) == (2, 2, 2, False)
    d = check.check_text(DUAL)
    assert (d.depth, d.outputs, d.dual_rail_ports) == (1, 4, True)


# (netlist, old, new, the error the checker must give)
FAULTS = {
    # ports and cells
    "port-no-direction": (STATIC, "output y, z;", "output y;",
                          r"netlist: port z has no direction"),
    "static-cell": (STATIC, "busizer__pfal_buf_1 bc", "busizer__buf_1 bc",
                    r"bc \(buf_1\): not a cell of a PFAL pipeline"),
    "unknown-cell": (STATIC, "busizer__pfal_buf_1 bc", "busizer__nokit_1 bc",
                     r"bc \(nokit_1\): not a cell of a PFAL pipeline"),
    "unknown-pin": (STATIC, ".Y(c1), .Y_N(c1_n)", ".Y(c1), .Z(c1_n)",
                    r"bc \(pfal_buf_1\): unknown pins \['Z'\]"),
    "unconnected-pin": (STATIC, ".Y_N(c1_n), .PC(PC1)", ".Y_N(c1_n)",
                        r"bc \(pfal_buf_1\): unconnected pins \['PC'\]"),
    # drivers
    "doubly-driven": (STATIC, ".Y(c1), .Y_N(c1_n)", ".Y(g1), .Y_N(c1_n)",
                      r"bc \(pfal_buf_1\): net g1 is also driven by g1"),
    "driven-input-port": (STATIC, ".Y(a0), .Y_N(a0_n)", ".Y(b), .Y_N(a0_n)",
                          r"cv_a \(conv_1\): net b is also driven by input port b"),
    "driven-pc": (STATIC, ".Y(h2), .Y_N(h2_n)", ".Y(h2), .Y_N(PC3)",
                  r"g3 \(pfal_and2_1\): drives the power-clock net PC3"),
    "undriven-input": (STATIC, "sy (.A(g2)", "sy (.A(g9)",
                       r"sy \(sense_1\): pin A reads net g9, which nothing drives"),
    # input pairs
    "port-pair-mismatch": (DUAL, ".A(a), .A_N(a_n), .B(b), .B_N(b_n), .Y(y)",
                           ".A(a), .A_N(b_n), .B(b), .B_N(b_n), .Y(y)",
                           r"g1 \(pfal_and2_1\): pins A/A_N read ports a/b_n, not the two rails of one "
                           r"dual-rail input"),
    "port-and-cell": (STATIC, ".B(c1), .B_N(c1_n)", ".B(c1), .B_N(c)",
                      r"g2 \(pfal_xor2_1\): pins B/B_N read c1 and c: a port and a cell"),
    "rails-of-two-signals": (STATIC, ".B(c1), .B_N(c1_n)", ".B(c1), .B_N(g1_n)",
                             r"g2 \(pfal_xor2_1\): pins B/B_N read c1 \(bc.Y\) and g1_n \(g1.Y_N\): "
                             r"not the two rails of one dual-rail signal"),
    # conv
    "conv-undriven": (STATIC, ".D(a)", ".D(a9)",
                      r"cv_a \(conv_1\): D reads net a9, which nothing drives"),
    "conv-non-static": (STATIC, ".D(c)", ".D(g1)",
                        r"cv_c \(conv_1\): D must read a static input port, not g1"),
    "conv-dual-rail-port": (DUAL, "  busizer__tiehi_1 th",
                            "  busizer__conv_1 cv (.D(a), .Y(w), .Y_N(w_n), .PC(PC0));\n  busizer__tiehi_1 th",
                            r"cv \(conv_1\): D must read a static input port, not a"),
    "conv-wrong-phase": (STATIC, ".Y(c0), .Y_N(c0_n), .PC(PC0)", ".Y(c0), .Y_N(c0_n), .PC(PC1)",
                         r"cv_c \(conv_1\): conv is on PC1: static inputs enter on PC0"),
    # outputs
    "undriven-output": (STATIC, "  busizer__sense_1 sz (.A(h2_n), .A_N(h2), .Q(z));\n", "",
                        r"netlist: output z is not driven"),
    "undriven-dual-output": (DUAL, ".Y(y), .Y_N(y_n)", ".Y(y), .Y_N(w_n)",
                             r"netlist: output y_n is not driven"),
    "output-pair-mismatched": (DUAL, ".SUM(s), .SUM_N(s_n), .COUT(co), .COUT_N(co_n)",
                               ".SUM(s), .SUM_N(co_n), .COUT(co), .COUT_N(s_n)",
                               r"g2 \(pfal_fa_1\): drives co/co_n from pins COUT/SUM_N, not one rail pair"),
    "output-not-from-sense": (STATIC, "busizer__sense_1 sy (.A(g2), .A_N(g2_n), .Q(y));",
                              "busizer__pfal_buf_1 sy (.A(g2), .A_N(g2_n), .Y(y), .Y_N(y_n), .PC(PC3));",
                              r"sy \(pfal_buf_1\): output y must come from a sense latch"),
    "sense-to-wire": (STATIC, "busizer__sense_1 sy (.A(g2), .A_N(g2_n), .Q(y));",
                      "busizer__sense_1 sy (.A(g2), .A_N(g2_n), .Q(q)); busizer__tiehi_1 ty (.Y(y));",
                      r"sy \(sense_1\): Q drives q, not an output port"),
    "sense-not-last-stage": (STATIC, "sz (.A(h2_n), .A_N(h2)", "sz (.A(g1_n), .A_N(g1)",
                             r"sz \(sense_1\): reads stage 1 but the last stage is 2: this output would "
                             r"leave 1 stage early"),
    # stages and phases
    "constants-only": (STATIC, ".A(g1), .A_N(g1_n), .B(hi)", ".A(hi), .A_N(lo), .B(hi)",
                       r"g3 \(pfal_and2_1\): reads only constants"),
    "buffer-removed": (STATIC, ".B(c1), .B_N(c1_n)", ".B(c0), .B_N(c0_n)",
                       r"g2 \(pfal_xor2_1\): unbalanced: its inputs come from different stages: "
                       r"A from g1 \(stage 1\), B from cv_c \(stage 0\)"),
    "wrong-phase": (STATIC, ".Y(g2), .Y_N(g2_n), .PC(PC2)", ".Y(g2), .Y_N(g2_n), .PC(PC3)",
                    r"g2 \(pfal_xor2_1\): on PC3 but its inputs come from stage 1 \(on PC1\): "
                    r"stage 2 must be on PC2"),
    "loop": (STATIC, "g1 (.A(a0), .A_N(a0_n)", "g1 (.A(g2), .A_N(g2_n)",
             r"\((pfal_and2_1|pfal_xor2_1)\): is on a combinational loop"),
}
# the dual-rail output read on an earlier stage needs an output the edit adds
FAULTS["dual-output-not-last-stage"] = (
    DUAL.replace("output y, y_n,", "output t2, t2_n, y, y_n,").replace("(a, a_n,", "(t2, t2_n, a, a_n,"),
    "  busizer__tiehi_1 th",
    "  busizer__pfal_buf_1 g3 (.A(c), .A_N(c_n), .Y(t1), .Y_N(t1_n), .PC(PC1));\n"
    "  busizer__pfal_buf_1 g4 (.A(t1), .A_N(t1_n), .Y(t2), .Y_N(t2_n), .PC(PC2));\n"
    "  busizer__tiehi_1 th",
    r"g[12] \(pfal_(and2|fa)_1\): reads stage 1 but the last stage is 2")


@pytest.mark.parametrize("fault", sorted(FAULTS))
def test_checker_rejects(fault):
    text, old, new, error = FAULTS[fault]
    bad = _edit(text, old, new)
    with pytest.raises(BusizerError) as e:
        check.check_text(bad, "damaged")
    assert re.search(error, str(e.value)), str(e.value)
    assert str(e.value).startswith("damaged: ")


def test_dual_output_pair_of_two_cells_is_rejected():
    """y from one cell, y_n from another (each the other's rail swapped)."""
    bad = _edit(DUAL, ".Y(y), .Y_N(y_n)", ".Y(y), .Y_N(s_n)")
    bad = _edit(bad, ".SUM(s), .SUM_N(s_n)", ".SUM(s), .SUM_N(y_n)")
    with pytest.raises(BusizerError, match=r"damaged: netlist: dual-rail output s/s_n is not driven by the two "
                                           r"rails of one cell"):
        check.check_text(bad, "damaged")


# ---------------------------------------------------------------- fan-out

def _readers(n: int) -> str:
    """The static netlist with n more PFAL buffers reading g1 (which two
    gates read already) on stage 2: g1 then drives 2 + n input pairs."""
    extra = "".join(f"  busizer__pfal_buf_1 fo{i} (.A(g1), .A_N(g1_n), .Y(f{i}), .Y_N(f{i}_n), .PC(PC2));\n"
                    for i in range(n))
    return _edit(STATIC, "endmodule", extra + "endmodule")


def test_fanout_at_the_limit_passes():
    assert FANOUT_MAX == 4
    assert check.check_text(_readers(FANOUT_MAX - 2)).max_fanout == FANOUT_MAX


def test_fanout_one_over_the_limit_fails():
    with pytest.raises(BusizerError, match=rf"damaged: g1 \(pfal_and2_1\): output Y drives {FANOUT_MAX + 1} "
                                           rf"input pairs, more than the fan-out limit {FANOUT_MAX}$"):
        check.check_text(_readers(FANOUT_MAX - 1), "damaged")


def _port_readers(n: int) -> str:
    extra = "".join(f"  busizer__pfal_buf_1 fo{i} (.A(c), .A_N(c_n), .Y(f{i}), .Y_N(f{i}_n), .PC(PC1));\n"
                    for i in range(n))
    return _edit(DUAL, "endmodule", extra + "endmodule")


def test_fanout_of_a_dual_rail_input_port_at_the_limit_passes():
    # c is read by the full adder already
    assert check.check_text(_port_readers(FANOUT_MAX - 1)).max_fanout == FANOUT_MAX


def test_fanout_of_a_dual_rail_input_port_over_the_limit_fails():
    with pytest.raises(BusizerError, match=rf"damaged: netlist: output c drives {FANOUT_MAX + 1} input pairs, "
                                           rf"more than the fan-out limit {FANOUT_MAX} \(dual-rail input port c\)"):
        check.check_text(_port_readers(FANOUT_MAX), "damaged")


def test_missing_netlist_file_is_named(tmp_path):
    with pytest.raises(BusizerError, match=r"netlist .*none\.v not found"):
        check.check_file(tmp_path / "none.v")
