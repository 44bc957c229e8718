"""Verilog models: Yosys reads them, an Icarus four-phase chain computes right."""
import re
import subprocess

import pytest

from busizer.views.verilog import write_verilog
from conftest import CASES, need_tool


@pytest.fixture(scope="module")
def models(tmp_path_factory):
    from busizer.layout.cells import LAYOUT_CELLS, circuit
    return write_verilog([circuit(c) for c in LAYOUT_CELLS], tmp_path_factory.mktemp("v") / "busizer.v")


@pytest.mark.parametrize("defines", [[], ["-DUSE_POWER_PINS"]])
def test_yosys_reads_every_model(models, defines):
    need_tool("yosys")
    r = subprocess.run(["yosys", "-p", f"read_verilog {' '.join(defines)} -specify {models}; "
                        "proc; check -assert; ls"], capture_output=True, text=True, timeout=120)
    assert r.returncode == 0, r.stderr[-2000:]
    n_modules = len(re.findall(r"^module ", models.read_text(), re.M))
    from busizer.cells import COMPLEMENTS
    from busizer.layout.cells import LAYOUT_CELLS
    from busizer.sizing import DRIVES
    assert n_modules == len(LAYOUT_CELLS) + len(COMPLEMENTS) * len(DRIVES)
    assert all(f"busizer__{c}" in r.stdout for c in ("pfal_fa_1", "sense_1", "conv_1", "inv_1", "tap_1", "pfal_buf_2"))


def _chain(models, tmp_path):
    need_tool("iverilog")
    exe = tmp_path / "tb"
    subprocess.run(["iverilog", "-gspecify", "-o", str(exe), str(CASES / "verilog" / "chain_tb.v"), str(models)],
                   check=True, capture_output=True, timeout=120)
    return subprocess.run(["vvp", "-n", str(exe)], capture_output=True, text=True, timeout=120).stdout


def test_four_phase_chain_computes_the_full_adder(models, tmp_path):
    out = _chain(models, tmp_path)
    assert "checked 16 vectors, 0 errors" in out


def test_damaged_model_is_caught(models, tmp_path):
    """The full adder's carry replaced by A & B: the chain must report mismatches."""
    text = models.read_text()
    bad = re.sub(r"(COUT_q <= \(.*?\) \? )\(.*?\)( : 1'bx;)", r"\1(A&B)\2", text, count=1)
    assert bad != text
    damaged = tmp_path / "damaged.v"
    damaged.write_text(bad)
    out = _chain(damaged, tmp_path)
    m = re.search(r"checked 16 vectors, (\d+) errors", out)
    assert m and int(m.group(1)) > 0


def test_nand2_by_name(models, tmp_path):
    need_tool("iverilog")
    exe = tmp_path / "tb"
    subprocess.run(["iverilog", "-gspecify", "-o", str(exe), str(CASES / "verilog" / "nand2_tb.v"), str(models)],
                   check=True, capture_output=True, timeout=120)
    out = subprocess.run(["vvp", "-n", str(exe)], capture_output=True, text=True, timeout=120).stdout
    assert "nand2: 0 errors" in out
