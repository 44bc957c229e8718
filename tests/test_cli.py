"""The command line: output and one-line errors with status 2."""
import subprocess
import sys

import pytest


def run(*args, cwd=None):
    return subprocess.run([sys.executable, "-m", "busizer.cli", *args], capture_output=True, text=True, cwd=cwd)


def test_tree_prints_checked_table():
    r = run("tree", "A ^ B")
    assert r.returncode == 0
    assert "6 in the tree, 10 with the PFAL latch" in r.stdout
    assert "checked: every vector matches" in r.stdout


def test_cells_lists_library():
    r = run("cells")
    assert r.returncode == 0
    for name in ("pfal_buf_1", "pfal_and2_1", "pfal_xor3_1", "pfal_fa_1", "pfal_nand2_1", "inv_1", "tap_1",
                 "conv_1", "decap_8"):
        assert f"\nbusizer__{name} " in "\n" + r.stdout


@pytest.mark.parametrize("args", [("tree", "A & (B"), ("tree", ""), ("tree", "A | !A"),
                                  ("size", "pfal_nand3_1"), ("size", "pfal_xor2_7"), ("size", "inv_1"),
                                  ("size", "xor2", "--max-points", "1"), ("characterise", "pfal_nand9_1"),
                                  ("characterise", "tap_1")])
def test_bad_input_one_line_status_2(args, tmp_path):
    r = run(*args, cwd=tmp_path)
    assert r.returncode == 2
    assert r.stdout == ""
    assert r.stderr.count("\n") == 1 and r.stderr.startswith("busizer: ")
    assert list(tmp_path.iterdir()) == []


def test_cdl_command_writes_every_cell(tmp_path):
    r = run("cdl", "-o", str(tmp_path))
    assert r.returncode == 0
    from busizer.layout.cells import LAYOUT_CELLS
    assert len(list(tmp_path.glob("busizer__pfal_*_1.cdl"))) == 9
    assert (tmp_path / "busizer.cdl").read_text().count(".subckt") == len(LAYOUT_CELLS)
