"""LEF / Liberty rendered from the drawn cells, and the LEF-vs-GDS pin check."""
import re

import pytest

from busizer import template as T
from busizer.signoff.common import build_dir
from busizer.views.lef import check_lef_vs_gds, parse_lef_pins
from busizer.views.library import build_views


@pytest.fixture(scope="module")
def views():
    from busizer.layout.cells import LAYOUT_CELLS
    return build_views(build_dir() / "tests" / "lef", LAYOUT_CELLS)


def test_lef_matches_gds(views):
    assert views.lef_problems == []


def test_site_and_macros(views):
    text = views.lef.read_text()
    assert re.search(r"SITE busizer_site\s+CLASS CORE ;\s+SYMMETRY Y ;\s+SIZE 0.460 BY 5.440 ;", text)
    assert "unithd" not in text
    m = parse_lef_pins(text)
    assert set(m) == set(views.cells)
    for name, d in m.items():
        w, h = d["size"]
        assert h == T.CELL_HEIGHT and w % T.SITE_WIDTH == 0, name
        assert {"VPWR", "VGND", "VPB", "VNB"} <= set(d["pins"]), name
    assert m["busizer__tap_1"]["class"] == "CORE WELLTAP"
    assert m["busizer__fill_1"]["class"] == "CORE SPACER"
    assert m["busizer__tiehi_1"]["class"] == "CORE TIEHIGH"
    assert m["busizer__tielo_1"]["class"] == "CORE TIELOW"
    assert m["busizer__pfal_buf_1"]["class"] == "CORE"
    # PC is a met1 pin, the signal pins are li1
    assert {l for l, _ in m["busizer__pfal_buf_1"]["pins"]["PC"]} == {"met1"}
    assert {l for l, _ in m["busizer__inv_1"]["pins"]["A"]} == {"li1"}


def test_pin_directions(views):
    pf = views.cells["busizer__pfal_buf_1"].pins
    assert (pf["A"].direction, pf["Y_N"].direction) == ("INPUT", "OUTPUT")
    assert (pf["PC"].direction, pf["PC"].use) == ("INPUT", "CLOCK")
    assert pf["VPWR"].use == "POWER" and pf["VNB"].use == "GROUND"


def _move_pin(text, macro, pin, dx):
    """Shift the first shape (RECT or POLYGON) of macro/pin by dx um."""
    start = text.index(f"MACRO {macro}\n")
    p = text.index(f"  PIN {pin}\n", start)
    end = text.index(f"  END {pin}\n", p)
    m = re.compile(r"(RECT|POLYGON) ([^;]+);").search(text, p, end)
    assert m, f"no shape in {macro}/{pin}"
    vals = [float(v) for v in m.group(2).split()]
    moved = [v + dx if k % 2 == 0 else v for k, v in enumerate(vals)]
    new = f"{m.group(1)} {' '.join(f'{v:.3f}' for v in moved)} ;"
    return text[:m.start()] + new + text[m.end():]


@pytest.mark.parametrize("macro,pin,dx", [("busizer__inv_1", "A", 0.46),
                                          ("busizer__pfal_buf_1", "PC", 0.2),
                                          ("busizer__pfal_buf_1", "Y_N", -0.46)])
def test_moved_pin_is_caught(views, macro, pin, dx):
    bad = _move_pin(views.lef.read_text(), macro, pin, dx)
    problems = check_lef_vs_gds(bad, views.gds, [macro])
    assert any(f"{macro}/{pin}" in p for p in problems), problems


def test_renamed_pin_is_caught(views):
    text = views.lef.read_text()
    start = text.index("MACRO busizer__pfal_buf_1\n")
    bad = text[:start] + text[start:].replace("PIN A_N\n", "PIN A_X\n", 1).replace("END A_N\n", "END A_X\n", 1)
    problems = check_lef_vs_gds(bad, views.gds, ["busizer__pfal_buf_1"])
    assert any("A_X" in p for p in problems) and any("A_N missing" in p for p in problems)


def test_liberty_parses(views):
    from liberty.parser import parse_liberty
    lib = parse_liberty(views.lib.read_text())
    cells = {str(c.args[0]).strip('"'): c for c in lib.get_groups("cell")}
    from busizer.cells import COMPLEMENTS
    from busizer.sizing import DRIVES
    assert set(cells) == set(views.cells) | {f"busizer__pfal_{a}_{k}" for a in COMPLEMENTS for k in DRIVES}
    nand = {str(p.args[0]).strip('"'): p for p in cells["busizer__pfal_nand2_1"].get_groups("pin")}
    assert str(nand["Y"]["function"]).strip('"') == "(!A&!B) | (!A&B) | (A&!B)"
    assert str(nand["Y_N"]["function"]).strip('"') == "(A&B)"
    pf = cells["busizer__pfal_buf_1"]
    pins = {str(p.args[0]).strip('"'): p for p in pf.get_groups("pin")}
    assert pins["PC"]["clock"] in (True, "true")
    assert str(pins["Y"]["function"]).strip('"') == "A"
    assert str(pins["Y_N"]["function"]).strip('"') == "!A"
    inv = {str(p.args[0]).strip('"'): p for p in cells["busizer__inv_1"].get_groups("pin")}
    assert str(inv["Y"]["function"]).strip('"') == "!A"
    hi = {str(p.args[0]).strip('"'): p for p in cells["busizer__tiehi_1"].get_groups("pin")}
    assert str(hi["Y"]["function"]).strip('"') == "1"


def test_opensta_reads_the_liberty_without_warnings(views, tmp_path):
    import subprocess
    from conftest import need_tool
    need_tool("sta")
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {views.lib}\n"
                      "puts \"cells: [llength [get_lib_cells busizer/*]]\"\nexit\n")
    r = subprocess.run(["sta", "-no_init", "-exit", str(script)], capture_output=True, text=True, timeout=120)
    out = r.stdout + r.stderr
    from busizer.cells import COMPLEMENTS
    from busizer.sizing import DRIVES
    assert f"cells: {len(views.cells) + len(COMPLEMENTS) * len(DRIVES)}" in out
    assert "Warning" not in out and "Error" not in out, out[-2000:]


def test_sense_is_a_set_reset_latch(views):
    from liberty.parser import parse_liberty
    lib = parse_liberty(views.lib.read_text())
    sense = next(c for c in lib.get_groups("cell") if str(c.args[0]).strip('"') == "busizer__sense_1")
    latch = sense.get_groups("latch")[0]
    assert str(latch["preset"]).strip('"') == "A" and str(latch["clear"]).strip('"') == "A_N"
