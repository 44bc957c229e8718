"""The demo block as `make library` routed it in OpenROAD and signed it off
on the merged GDS (record `block.bz_demo`), and a wrong phase caught."""
from pathlib import Path

import pytest

from conftest import record


# Routed by `make library`: the hand-written demo block and the 8-bit adder
# that `busizer synth` made of tests/cases/rtl/add8.v (add8_pfal.v).
BLOCKS = ["bz_demo", "add8"]


@pytest.fixture(scope="module", params=BLOCKS)
def block(request):
    return record(f"block.{request.param}")


@pytest.fixture(scope="module")
def demo():
    return record("block.bz_demo")


def test_routes_clean(block):
    assert block["drt_violations"] == 0
    assert block["unrouted_nets"] == 0
    assert block["lef_problems"] == []
    assert block["netlist_problems"] == []     # routed netlist == input netlist
    assert block["tap_problems"] == []         # every device within the LU distance of a tap


def test_merged_block_drc_clean(block):
    assert Path(block["paths"]["block_gds"]).exists()
    assert block["magic_drc"] == 0
    assert block["klayout_drc"] == 0
    assert block["klayout_counts"] == {} and not block["klayout_errors"]


def test_merged_block_lvs(block):
    assert block["lvs_match"]
    assert "Circuits match uniquely." in Path(block["lvs_report"]).read_text()
    assert block["passed"]


def test_lvs_catches_wrong_phase(demo, tmp_path):
    """Put one PFAL stage on the wrong power-clock phase in the reference."""
    from busizer.signoff.lvs import lvs
    block = demo
    ref = Path(block["paths"]["ref_spice"]).read_text().splitlines()
    i = next(k for k, l in enumerate(ref) if l.startswith("Xpa1 "))
    assert " PC1 " in ref[i]
    ref[i] = ref[i].replace(" PC1 ", " PC2 ")
    bad = tmp_path / "bz_demo.ref_wrong_phase.spice"
    bad.write_text("\n".join(ref) + "\n")
    assert not lvs(block["lvs_spice"], "bz_demo", bad, "bz_demo").passed
    # leave the shared report directory with the true result again
    assert lvs(block["lvs_spice"], "bz_demo", block["paths"]["ref_spice"], "bz_demo").passed
