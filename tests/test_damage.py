"""Damaged copies of real generated cells must fail LVS and the extracted
simulation: a MUX2 with select and data swapped, an XOR3 with an inner node
of its tree cut, a PFAL buf with its two gate inputs swapped. Never skipped."""
import re
from pathlib import Path

import gdstk
import pytest

from busizer.cdl import library as cdl_library, write_atomic
from busizer.charz import characterise
from busizer.layout.cells import build_library, circuit, gds_name
from busizer.signoff import mutate
from busizer.signoff.lvs import lvs
from busizer.signoff.magic import extract
from conftest import need_tool

MAGIC_UNIT_UM = 0.005  # Magic's internal unit in sky130A: node a_X_Y# sits at (X, Y) * 5 nm


@pytest.fixture(scope="module")
def tools():
    for t in ("magic", "netgen", "ngspice"):
        need_tool(t)


def _gds(cell, tmp_path) -> Path:
    return Path(build_library([cell], outdir=tmp_path / "gds")[cell]).resolve()


def _lvs(gds, cell, tmp_path):
    top = gds_name(cell)
    ext = extract(gds, top, pex=True)
    assert ext.passed, ext.summary()
    ref = tmp_path / f"{top}.ref.spice"
    write_atomic(ref, cdl_library([circuit(cell)], "reference"))
    return ext, lvs(ext.details["lvs_spice"], top, ref, top)


def _sim_ok(cell, netlist) -> bool:
    """busizer check's function check (spotcheck) at tt on this netlist: a
    run of it against the committed record's verdict there (which passes)."""
    from busizer import spotcheck
    from busizer.charz import record
    res = characterise(cell, "tt", (spotcheck.FUNCTION_RAMP,), loads=(0.0,), dut_netlist=netlist,
                       tag="damaged", log=None, leakage=False, accuracy=spotcheck.CHECK_ACCURACY)
    bad, summary = spotcheck.compare_clocked(cell, {"tt": record.results(cell, "tt")},
                                             {("tt", spotcheck.FUNCTION_RAMP): res[0]}, corners=("tt",), arc=False)
    assert summary["function"]["tt"]["record"], f"the record has {cell} failing at tt: no damage to show"
    return not bad


def test_undamaged_cells_pass_the_same_checks(tools, tmp_path):
    for cell in ("pfal_mux2_1", "pfal_xor3_1"):
        ext, res = _lvs(_gds(cell, tmp_path), cell, tmp_path)
        assert res.passed
        assert _sim_ok(cell, ext.details["pex_spice"])


def test_mux2_with_select_and_data_swapped_fails(tools, tmp_path):
    cell = "pfal_mux2_1"
    good = _gds(cell, tmp_path)
    top = gds_name(cell)
    step = mutate.swap_labels(good, top, "S", "A0", tmp_path / "swap1.gds")
    bad = mutate.swap_labels(step, top, "S_N", "A0_N", tmp_path / "swapped.gds")
    ext, res = _lvs(bad, cell, tmp_path)
    assert not res.passed
    assert not _sim_ok(cell, ext.details["pex_spice"])


def test_pfal_buf_with_gate_inputs_swapped_fails_lvs(tools, tmp_path):
    cell = "pfal_buf_1"
    bad = mutate.swap_labels(_gds(cell, tmp_path), gds_name(cell), "A", "A_N", tmp_path / "swapped.gds")
    _, res = _lvs(bad, cell, tmp_path)
    assert not res.passed


def _inner_node(lvs_spice: str) -> tuple[str, float, float]:
    """An unlabelled tree node that joins three or more tree switches."""
    count: dict[str, int] = {}
    for line in Path(lvs_spice).read_text().splitlines():
        f = line.split()
        if f and f[0].startswith("X") and "nfet_01v8_lvt" in line:
            for n in (f[1], f[3]):
                if n.startswith("a_"):
                    count[n] = count.get(n, 0) + 1
    node = max(sorted(count), key=lambda n: count[n])
    assert count[node] >= 3
    x, y = (int(v) * MAGIC_UNIT_UM for v in re.match(r"a_(-?\d+)_(-?\d+)#", node).groups())
    return node, x, y


def cut_node(gds, top, x, y, out) -> int:
    """Remove the contacts of the source/drain region at (x, y): that piece of
    diffusion is left joined to its transistors but not to the rest of its net."""
    lib = gdstk.read_gds(str(gds))
    cell = next(c for c in lib.cells if c.name == top)
    pt = (x + MAGIC_UNIT_UM / 2, y + MAGIC_UNIT_UM / 2)
    diff = [p for p in cell.polygons if (p.layer, p.datatype) == (65, 20) and gdstk.inside([pt], p)[0]]
    poly = [p for p in cell.polygons if (p.layer, p.datatype) == (66, 20)]
    region = [r for r in gdstk.boolean(diff, poly, "not") if gdstk.inside([pt], r)[0]]
    assert region, "no source/drain region at the node's point"
    licons = [p for p in cell.polygons if (p.layer, p.datatype) == (66, 44)
              and gdstk.boolean(p, region, "and")]
    cell.remove(*licons)
    lib.write_gds(str(out))
    return len(licons)


def test_xor3_with_an_inner_node_cut_fails(tools, tmp_path):
    cell = "pfal_xor3_1"
    good = _gds(cell, tmp_path)
    top = gds_name(cell)
    ext, res = _lvs(good, cell, tmp_path)
    assert res.passed
    node, x, y = _inner_node(ext.details["lvs_spice"])
    assert cut_node(good, top, x, y, tmp_path / "cut.gds") > 0, f"{node} has no contact to cut"
    ext, res = _lvs(tmp_path / "cut.gds", cell, tmp_path)
    assert not res.passed
    assert not _sim_ok(cell, ext.details["pex_spice"])
