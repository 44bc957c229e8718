"""The CDL written from the algebra runs in ngspice and reads in netgen."""
import re
import subprocess

import pytest

from busizer import cdl, names, pfal
from busizer.cells import PFAL_CELLS
from busizer.signoff.spice import ngspice_batch
from conftest import need_tool


@pytest.fixture(scope="module")
def library(tmp_path_factory):
    d = tmp_path_factory.mktemp("cdl")
    circuits = [pfal.pfal_circuit(n) for n in PFAL_CELLS]
    path = d / "busizer_pfal.cdl"
    cdl.write_atomic(path, cdl.library(circuits, "test"))
    return path, circuits


def test_every_cell_runs_a_dc_operating_point(library, kit, tmp_path):
    need_tool("ngspice")
    path, circuits = library
    lines = [f".lib {kit}/libs.tech/combined/sky130.lib.spice tt", f".include {path}",
             "VPC PC 0 1.8", "VDD VPWR 0 1.8"]
    probes = []
    for k, c in enumerate(circuits):
        conn = []
        for p in c.ports:
            if p in ("PC", "VPWR", "VPB"):
                conn.append({"VPB": "VPWR"}.get(p, p))
            elif p in ("VGND", "VNB"):
                conn.append("0")
            elif p.endswith("_N") and p[:-2] in c.ports and p[:-2] in PFAL_CELLS[names.pfal_base(c.name)[0]].inputs:
                conn.append(f"{p[:-2]}_{k}_n")
            elif p in PFAL_CELLS[names.pfal_base(c.name)[0]].inputs:
                conn.append(f"{p}_{k}")
                lines += [f"V{p}_{k} {p}_{k} 0 1.8", f"V{p}_{k}_n {p}_{k}_n 0 0"]
            else:
                conn.append(f"{p}_{k}")
                probes.append(f"{p}_{k}")
        lines.append(f"X{k} {' '.join(conn)} {c.name}")
    lines += [".control", "op", "print " + " ".join(f"v({p})" for p in probes), ".endc", ".end"]
    deck = tmp_path / "op.spice"
    deck.write_text("\n".join(lines) + "\n")
    r = ngspice_batch([deck], tmp_path, timeout=300)
    out = r.stdout + r.stderr
    assert "error" not in out.lower(), out[-2000:]
    vals = dict(re.findall(r"v\((\S+)\) = (\S+)", out))
    assert len(vals) == len(probes)  # every output of every cell has an operating point
    assert all(0.0 <= float(v) <= 1.81 for v in vals.values())


def _netgen(a, b, top, kit, tmp_path, tag):
    need_tool("netgen")
    rpt = tmp_path / f"{tag}.out"
    subprocess.run(["netgen", "-batch", "lvs", f"{a} {top}", f"{b} {top}",
                    f"{kit}/libs.tech/netgen/sky130A_setup.tcl", str(rpt)],
                   capture_output=True, text=True, timeout=300, cwd=tmp_path)
    return rpt.read_text()


@pytest.mark.parametrize("name", list(PFAL_CELLS))
def test_netgen_reads_the_cdl(library, kit, tmp_path, name):
    path, _ = library
    copy = tmp_path / "copy.cdl"
    copy.write_text(path.read_text())
    top = pfal.cell_name(name)
    rpt = _netgen(path, copy, top, kit, tmp_path, "same")
    assert "Circuits match uniquely." in rpt
    # the same comparison catches one tree switch moved to the other rail of its input
    text = path.read_text()
    head = f".subckt {top} "
    start = text.index(head)
    m = re.compile(r"^(XT\d+ \S+ )(\w+?)(_N)? ", re.M).search(text, start)
    swapped = m.group(1) + m.group(2) + ("" if m.group(3) else "_N") + " "
    bad = tmp_path / "bad.cdl"
    bad.write_text(text[:m.start()] + swapped + text[m.end():])
    rpt = _netgen(path, bad, top, kit, tmp_path, "bad")
    assert "Circuits match uniquely." not in rpt


def test_write_atomic_keeps_the_good_file(tmp_path):
    p = tmp_path / "x.cdl"
    cdl.write_atomic(p, "good\n")
    with pytest.raises(TypeError):
        cdl.write_atomic(p, None)
    assert p.read_text() == "good\n"
    assert [f.name for f in tmp_path.iterdir()] == ["x.cdl"]
