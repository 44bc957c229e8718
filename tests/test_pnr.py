"""The blocks as `make library` routed them in OpenROAD and signed them off
on the merged GDS (records `block.bz_demo`, `block.add8`), each from its own
run folder, and a wrong phase caught."""
import re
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


def test_block_outputs_are_its_own(block):
    """Each block routes in build/pnr/<top>/ and its record names that
    folder's files: its own views, DEF, netlist, GDS and logs."""
    import gdstk
    top = block["top"]
    run = Path(block["paths"]["run_dir"])
    assert run.name == top and run.parent.name == "pnr"
    for key in ("lef", "lib", "cdl", "gds_cells", "def_", "odb", "pnr_v", "block_gds", "ref_spice",
                "openroad_log", "merge_log"):
        p = Path(block["paths"][key])
        assert p.is_relative_to(run) and p.exists(), f"{top}: {key} {p} is not its own"
    assert Path(block["paths"]["report"]).name == f"pnr.{top}.txt"
    # sign-off runs in build/signoff/<check>/<top>/<key of its inputs>
    assert Path(block["lvs_report"]).parent.parent.name == top and Path(block["lvs_spice"]).parent.parent.name == top
    assert re.search(rf"^DESIGN {top} ;", Path(block["paths"]["def_"]).read_text(), re.M)
    assert re.search(rf"^module {top}\b", Path(block["paths"]["pnr_v"]).read_text(), re.M)
    assert [c.name for c in gdstk.read_gds(block["paths"]["block_gds"]).top_level()] == [top]
    assert re.search(rf"^\.subckt {top} ", Path(block["paths"]["ref_spice"]).read_text(), re.M)


def test_antenna_report_read(block):
    """check_antennas' report was read: a count for the unmet list (a row
    there when above 0), the violating nets named."""
    n = block["antenna_violations"]
    assert isinstance(n, int) and n >= len(block["antenna_nets"])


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
    assert Path(block["paths"]["ref_spice"]).parent.name == "bz_demo"
    ref = Path(block["paths"]["ref_spice"]).read_text().splitlines()
    i = next(k for k, l in enumerate(ref) if l.startswith("Xpa1 "))
    assert " PC1 " in ref[i]
    ref[i] = ref[i].replace(" PC1 ", " PC2 ")
    bad = tmp_path / "bz_demo.ref_wrong_phase.spice"
    bad.write_text("\n".join(ref) + "\n")
    assert not lvs(block["lvs_spice"], "bz_demo", bad, "bz_demo").passed
    # leave the shared report directory with the true result again
    assert lvs(block["lvs_spice"], "bz_demo", block["paths"]["ref_spice"], "bz_demo").passed
