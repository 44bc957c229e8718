"""The demo block routed in OpenROAD and signed off on the merged GDS."""
from pathlib import Path

import pytest

from conftest import CASES, need_tool

DEMO = CASES / "pnr" / "bz_demo.v"


@pytest.fixture(scope="module")
def block():
    for t in ("openroad", "magic", "netgen", "klayout"):
        need_tool(t)
    from busizer.pnr import run_block
    return run_block(DEMO)


def test_routes_clean(block):
    assert block.drt_violations == 0
    assert block.unrouted_nets == 0
    assert block.lef_problems == []
    assert block.netlist_problems == []     # routed netlist == input netlist
    assert block.tap_problems == []         # every device within the LU distance of a tap


def test_merged_block_drc_clean(block):
    assert Path(block.paths["block_gds"]).exists()
    assert block.magic_drc == 0
    assert block.klayout_drc == 0
    kd = block.checks["klayout_drc"]
    assert kd.details["counts"] == {} and not kd.details["errors"]


def test_merged_block_lvs(block):
    assert block.lvs_match
    lv = block.checks["lvs"]
    assert "Circuits match uniquely." in Path(lv.details["report_file"]).read_text()
    assert block.passed


def test_lvs_catches_wrong_phase(block):
    """Put one PFAL stage on the wrong power-clock phase in the reference."""
    from busizer.signoff.lvs import lvs
    ref = Path(block.paths["ref_spice"]).read_text().splitlines()
    i = next(k for k, l in enumerate(ref) if l.startswith("Xpa1 "))
    assert " PC1 " in ref[i]
    ref[i] = ref[i].replace(" PC1 ", " PC2 ")
    bad = Path(block.paths["ref_spice"]).with_name("bz_demo.ref_wrong_phase.spice")
    bad.write_text("\n".join(ref) + "\n")
    spice = block.checks["extract"].details["lvs_spice"]
    assert not lvs(spice, "bz_demo", bad, "bz_demo").passed
    # leave the shared report directory with the true result again
    assert lvs(spice, "bz_demo", block.paths["ref_spice"], "bz_demo").passed
