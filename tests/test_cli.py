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
    for name in ("buf", "and2", "xor3", "fa", "inv_1", "tap"):
        assert f"\n{name} " in "\n" + r.stdout


@pytest.mark.parametrize("args", [("tree", "A & (B"), ("tree", ""), ("tree", "A | !A")])
def test_bad_input_one_line_status_2(args, tmp_path):
    r = run(*args, cwd=tmp_path)
    assert r.returncode == 2
    assert r.stdout == ""
    assert r.stderr.count("\n") == 1 and r.stderr.startswith("busizer: ")
    assert list(tmp_path.iterdir()) == []


def test_cdl_command_writes_every_cell(tmp_path):
    r = run("cdl", "-o", str(tmp_path))
    assert r.returncode == 0
    assert len(list(tmp_path.glob("busizer_pfal_*.cdl"))) == 9
    assert (tmp_path / "busizer_pfal.cdl").read_text().count(".subckt") == 9
