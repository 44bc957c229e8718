"""Layout generator: every cell builds, deterministically, on the template."""
from __future__ import annotations

import io
import tokenize
from pathlib import Path

import gdstk
import pytest

from busizer import template as T
from busizer.layout import CELL_NAMES, build_library, gds_name
from busizer.layout.cells import build_cell, cell_width_nm
from busizer.rules import GRID_NM, L, RULES

LAYOUT_SRC = Path(__file__).resolve().parents[1] / "src" / "busizer" / "layout"


@pytest.mark.parametrize("cell", CELL_NAMES)
def test_cell_on_template(cell):
    g = build_cell(cell)
    assert g.name == gds_name(cell)
    w = cell_width_nm(g)
    assert w % T.SITE_WIDTH == 0 and w > 0
    (x0, y0), (x1, y1) = [p.bounding_box() for p in g.polygons if (p.layer, p.datatype) == L("areaid.sc")][0]
    assert round(y0 * 1000) == 0 and round(y1 * 1000) == T.CELL_HEIGHT and round(x0 * 1000) == 0
    for p in g.polygons:
        for x, y in p.points:
            for v in (x, y):
                nm = round(v * 1000)
                assert abs(v * 1000 - nm) < 1e-6 and nm % GRID_NM == 0, (cell, p.layer, v)


def test_ports_labelled():
    from busizer.layout.cells import circuit as _circuit
    for cell in CELL_NAMES:
        g = build_cell(cell)
        texts = {lb.text for lb in g.labels}
        assert set(_circuit(cell).ports) <= texts, cell


def test_pc_is_met1_pin():
    g = build_cell("pfal_buf_1")
    pcs = [lb for lb in g.labels if lb.text == "PC"]
    assert pcs and all((lb.layer, lb.texttype) == L("met1.label") for lb in pcs)
    assert any((p.layer, p.datatype) == L("met1.pin") for p in g.polygons)


def test_deterministic(tmp_path, monkeypatch):
    from busizer.layout import cells as lc
    monkeypatch.setenv("BUSIZER_LAYOUT_CACHE", "0")      # place afresh, twice
    lc._LAYOUTS.clear()
    a = build_library(outdir=tmp_path / "a")
    lc._LAYOUTS.clear()
    b = build_library(outdir=tmp_path / "b")
    for k in a:
        assert Path(a[k]).read_bytes() == Path(b[k]).read_bytes(), k


def test_rules_on_grid():
    for r in RULES.values():
        assert r.value_nm % GRID_NM == 0


def test_no_bare_numbers_in_generator():
    """Drawing code names rules/template constants; only 0, 1, 2 may appear."""
    for name in ("generator.py", "cells.py"):
        src = (LAYOUT_SRC / name).read_text()
        for tok in tokenize.generate_tokens(io.StringIO(src).readline):
            if tok.type == tokenize.NUMBER:
                assert tok.string in {"0", "1", "2"}, f"{name}:{tok.start[0]}: bare number {tok.string}"


def test_bigger_tree_places_and_routes():
    """A xor3-like PFAL tree (24 lvt tree devices + latch + loads) routes."""
    from busizer.layout.generator import CellLayout, CellSpec
    from busizer.netlist import NFET, NFET_LVT, PFET, Circuit, Device
    devs = [Device("XP0", PFET, "Y", "Y_N", "PC", "VPB", 840, 150),
            Device("XP1", PFET, "Y_N", "Y", "PC", "VPB", 840, 150),
            Device("XL0", NFET, "Y", "Y_N", "VGND", "VNB", 420, 150),
            Device("XL1", NFET, "Y_N", "Y", "VGND", "VNB", 420, 150)]
    paths = {"Y": [["A", "B", "C"], ["A", "B_N", "C_N"], ["A_N", "B", "C_N"], ["A_N", "B_N", "C"]],
             "Y_N": [["A", "B", "C_N"], ["A", "B_N", "C"], ["A_N", "B", "C"], ["A_N", "B_N", "C_N"]]}
    k = 0
    for out, ps in paths.items():
        for p in ps:
            prev = "PC"
            for j, g in enumerate(p):
                nxt = out if j == len(p) - 1 else f"n{k}_{j}"
                devs.append(Device(f"XT{k}_{j}", NFET_LVT, nxt, g, prev, "VNB", 840, 150))
                prev = nxt
            k += 1
    ports = ["A", "B", "C", "A_N", "B_N", "C_N", "Y", "Y_N", "PC", "VPWR", "VGND", "VPB", "VNB"]
    lay = CellLayout(CellSpec("busizer_t_xor3", Circuit("t_xor3", ports, devs)))
    assert lay.width % T.SITE_WIDTH == 0
    assert "PC" in lay.routing.tracks
    lay.draw()


def test_circuit_for_every_cell():
    from busizer import interface_cells, pfal, static_cells
    from busizer.cdl import subckt
    from busizer.layout import circuit
    from busizer.sizing import for_cell
    for cell in CELL_NAMES:
        c = circuit(cell)
        assert c.name == gds_name(cell)
    # every PFAL cell is drawn with its sizing record (the loop's choice, else its drive's default)
    fa = pfal.pfal_circuit("fa", for_cell("fa", 1))
    assert subckt(circuit("pfal_fa_1")).split("\n")[1:] == subckt(fa).split("\n")[1:]
    assert len(circuit("pfal_fa_1").devices) == 26
    assert [d.w_nm for d in circuit("pfal_buf_2").devices] == \
        [d.w_nm for d in pfal.pfal_circuit("buf", for_cell("buf", 2)).devices]
    assert circuit("conv_1").devices == interface_cells.conv_circuit().devices
    assert circuit("sense_1").devices == interface_cells.sense_circuit().devices
    assert circuit("inv_1").devices == static_cells.inv_1().devices


def test_decap_devices_have_distinct_source_and_drain():
    """A MOS cap with S = D makes Magic warn 'device missing 1 terminal'."""
    from busizer.layout import circuit
    for cell in ("decap_4", "decap_8"):
        assert all(d.s != d.d for d in circuit(cell).devices)


def test_same_bytes_across_processes(tmp_path):
    """Placement search is order-deterministic: same GDS under different hash seeds."""
    import os
    import subprocess
    import sys
    code = ("import sys; from busizer.layout import build_library; "
            "build_library(['pfal_xor2_1', 'sense_1', 'decap_8'], outdir=sys.argv[1])")
    outs = []
    for seed in ("1", "2"):
        d = tmp_path / seed
        subprocess.run([sys.executable, "-c", code, str(d)], check=True,
                       env={**os.environ, "PYTHONHASHSEED": seed, "BUSIZER_LAYOUT_CACHE": "0"})
        outs.append((d / "busizer_cells.gds").read_bytes())
    assert outs[0] == outs[1]


def test_area_report_is_current():
    """reports/area.md is what area_report() writes for the current generator."""
    from busizer.layout.report import area_markdown, area_rows
    committed = Path(__file__).resolve().parents[1] / "reports" / "area.md"
    assert committed.read_text() == area_markdown(area_rows())


def test_two_nmos_rows_make_pfal_cells_narrower():
    from busizer.layout.cells import layout
    assert "n1" in layout("pfal_xor3_1").rows
    assert layout("pfal_xor3_1").nsites < 22      # one nMOS row needed 22 sites
