"""The R+C netlists count each node's capacitance once: their per-node totals
equal the C-only extraction's (Magic issue #550 made them up to 1.8x larger)."""
import pytest

from busizer.layout.cells import LAYOUT_CELLS, circuit
from busizer.signoff.pex import R_SHORT_OHM, count_once, node_totals, short_small_resistors
from conftest import need_tool

DEVICE_CELLS = [c for c in LAYOUT_CELLS if circuit(c).devices]
TOL_FF = 1e-3      # the netlists print 5 significant digits


def _worst(a: dict, b: dict) -> tuple[float, str]:
    return max((abs(a[n] - b.get(n, 0.0)), n) for n in a)


@pytest.mark.parametrize("cell", DEVICE_CELLS)
def test_rc_node_totals_equal_c_only(cell):
    """The extraction `make library` made (the cache keyed by the GDS bytes):
    every node of the simulated R+C netlist carries the C-only capacitance,
    and Magic's own R+C netlist, the damaged copy here, does not."""
    need_tool("magic")
    from busizer.charz.netlists import extraction
    e = extraction(cell)
    conly = node_totals(e["conly"].read_text())
    err, node = _worst(conly, node_totals(e["pex"].read_text(), set(conly)))
    assert err < TOL_FF, f"{node}: {err:.4f} fF off"
    raw_err, raw_node = _worst(conly, node_totals(e["pex_raw"].read_text(), set(conly)))
    assert raw_err > 0.1, (raw_node, raw_err)
    # the resistor network is Magic's with its resistors under R_SHORT_OHM
    # shorted: every other one keeps its card name and value, unless a chain
    # of shorted ones joins its two nodes; none under the limit is left
    raw = _resistors(e["pex_raw"].read_text())
    rs = {n: v for n, (_, _, v) in _resistors(e["pex"].read_text()).items()}
    assert rs and all(v >= R_SHORT_OHM and raw[n][2] == v for n, v in rs.items())
    joined = _shorted_groups(raw)
    for n, (a, b, v) in raw.items():
        if v >= R_SHORT_OHM and n not in rs:
            assert joined(a) == joined(b), f"{n} ({v} ohm) dropped, its nodes not shorted together"


def _resistors(text: str) -> dict[str, tuple[str, str, float]]:
    return {f[0]: (f[1], f[2], float(f[3])) for f in (ln.split() for ln in text.splitlines())
            if f and f[0][:1] == "R"}


def _shorted_groups(raw: dict):
    parent: dict[str, str] = {}

    def find(x: str) -> str:
        while parent.get(x, x) != x:
            x = parent[x]
        return x
    for a, b, v in raw.values():
        if v < R_SHORT_OHM and find(a) != find(b):
            parent[find(a)] = find(b)
    return find


CONLY = """.subckt c A B
C0 A B 1f
C1 A VNB 2f
C2 B VNB 3f
.ends
"""
# what extresist writes: A kept with a network, the coupling also moved to
# A's subnodes; B replaced by B.t0/B.n0 (named 'B#' nowhere any more)
RAW = """.subckt c A B
R0 A.t0 A 10
R1 B.t0 B.n0 10
C0 A B.n0 1f
C1 A VNB 1.5f
C2 A.t0 VNB 1.5f
C3 B.t0 VNB 3.5f
C4 B.n0 VNB 0.5f
.ends
"""


def test_count_once_on_a_made_up_pair():
    fixed = count_once(RAW, CONLY)
    want = node_totals(CONLY)
    assert node_totals(RAW, set(want))["A"] == pytest.approx(4.0)
    got = node_totals(fixed, set(want))
    for n in want:
        assert got[n] == pytest.approx(want[n], abs=1e-9), (n, fixed)
    # the extra ground capacitance stays where extresist put it, scaled
    assert "C2 A.t0 VNB 0.5f" in fixed


NET = """.subckt c A Y VNB
X0 Y.t0 A.t0 VNB VNB nfet w=1
R0 A.t0 A.n0 2
R1 A.n0 A 380
R2 Y.t0 Y 9.99
R3 Y.t0 Y 10
C0 A.n0 VNB 1f
C1 A.t0 VNB 2f
C2 Y.t0 VNB 3f
C3 Y.t0 Y 0.5f
.ends
"""


def test_resistors_under_the_limit_are_shorted_and_nothing_else_moves():
    got = short_small_resistors(NET)
    assert "R0" not in got and "R2" not in got and "R3" not in got     # R3 parallel to the shorted R2
    assert "R1 A.n0 A 380" in got                                      # 380 ohm stays
    assert "X0 Y A.n0 VNB VNB nfet w=1" in got                        # the port name is kept
    assert "C1 A.n0 VNB 2f" in got and "C3" not in got                 # inside one net: dropped
    assert node_totals(got) == pytest.approx(node_totals(NET))
    # just past the limit on each side: 9.99 ohm is shorted, 10 ohm is not
    assert "R3 Y.t0 Y 10" in short_small_resistors(NET.replace("R2 Y.t0 Y 9.99", "R2 Y.t0 Y 10.01"))
    # the card order does not change which names are kept
    lines = NET.splitlines()
    shuffled = "\n".join(lines[:2] + lines[2:-1][::-1] + lines[-1:]) + "\n"
    assert sorted(short_small_resistors(shuffled).splitlines()) == sorted(got.splitlines())


def test_canonical_order_does_not_depend_on_magics_order():
    from busizer.signoff.pex import canonical
    a = ".subckt c A B\nX0 A B VNB nfet\nC0 A B 1f\nC1 B VNB 2f\nC2 A VNB 3f\n.ends\n"
    b = ".subckt c A B\nX0 A B VNB nfet\nC0 VNB A 3f\nC1 A B 1f\nC2 B VNB 2f\n.ends\n"
    assert canonical(a) == canonical(b)
    assert node_totals(canonical(a)) == node_totals(a)
    assert canonical(a).splitlines()[1] == "X0 A B VNB nfet"


def test_compare_allows_one_unit_of_the_last_printed_digit_and_no_more():
    from busizer.views.consistency import compare_text
    assert compare_text("| 0.051 |", "| 0.050 |") == []
    assert compare_text("| 0.051 |", "| 0.049 |") != []
    assert compare_text("| 5.19 |", "| 5.24 |") == []          # within 1 %
    assert compare_text("| 5.19 |", "| 5.26 |") != []


def test_the_same_layout_extracts_to_the_same_bytes(tmp_path, monkeypatch):
    """Two extractions of one cell in build trees of their own give the same
    netlists byte for byte (what makes the characterisation repeatable)."""
    need_tool("magic")
    from busizer.charz.netlists import extraction
    got = []
    for k in (1, 2):
        monkeypatch.setenv("BUSIZER_BUILD", str(tmp_path / f"b{k}"))
        e = extraction("pfal_and2_1")
        got.append({x: e[x].read_bytes() for x in ("pex", "pex_raw", "conly", "lvs")})
    assert got[0] == got[1]
