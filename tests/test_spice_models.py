"""The lean model file every ngspice run loads (signoff.spice.lean_model_lib):
the kit's combined file without its legacy discrete models and rescap
tables. It must simulate the kit's devices to the same bits, at every
corner, and it must not be the kit file it is compared with."""
import re
from pathlib import Path

import pytest

from busizer.charz.clock import PVT
from busizer.signoff import spice
from conftest import need_tool

# One of each device family the library and the hd comparison instantiate
# (tree lvt nfet, latch nfet, load pfet, hd's hvt pfet), in a ring of
# inverters and a pass gate so that every device switches.
DECK = """* lean model file against the kit's
{lib}
.temp {temp}
VDD vdd 0 {vdd}
VA a 0 PULSE(0 {vdd} 0.1n 50p 50p 0.5n 1.2n)
XN1 b a 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP1 b a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XN2 c b 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XP2 c b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XT d c b 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
C1 d 0 2f
.tran 5p 3n
.end
"""


@pytest.mark.parametrize("corner", list(PVT))
def test_lean_models_simulate_to_the_same_bits(tmp_path, kit, corner):
    need_tool("ngspice")
    c = PVT[corner]
    raws = {}
    for name, lib in (("kit", f'.lib "{spice.model_lib()}" {c.model}'), ("lean", spice.lib_line(corner))):
        wd = tmp_path / name
        wd.mkdir()
        (wd / "d.spice").write_text(DECK.format(lib=lib, temp=c.temp_c, vdd=c.vdd))
        r = spice.ngspice_batch(["-r", "d.raw", "d.spice"], wd)
        assert r.returncode == 0, (r.stdout + r.stderr)[-800:]
        # the header names the date; the data must agree bit for bit
        raw = (wd / "d.raw").read_bytes()
        raws[name] = raw[raw.index(b"Binary:"):]
    assert len(raws["kit"]) > 10_000
    assert raws["lean"] == raws["kit"]


def test_lean_models_leave_out_only_legacy_and_rescap(kit):
    lean = spice.lean_model_lib()
    assert lean != spice.model_lib()
    kit_inc = re.findall(r"^\.include\s+(\S+)", spice.model_lib().read_text(), re.M)
    lean_inc = [Path(p.strip('"')) for p in re.findall(r"^\.include\s+(\S+)", lean.read_text(), re.M)]
    base = spice.model_lib().parent
    kept = [p for p in kit_inc if not p.startswith(spice._LEGACY)]
    assert [(base / p).resolve() for p in kept] == lean_inc
    assert len(kept) < len(kit_inc)
    assert all(p.exists() for p in lean_inc)


def test_a_legacy_device_is_not_in_the_lean_file(tmp_path, kit):
    """What the lean file leaves out fails loudly, never silently: a deck
    with sky130_fd_pr__special_nfet_01v8 (a legacy model: what a 0.36 um
    nfet under areaid.sc extracts as) runs on the kit's file and stops on
    the lean one. A cell that starts using it must load the kit's file."""
    need_tool("ngspice")
    out = {}
    for name, lib in (("kit", f'.lib "{spice.model_lib()}" tt'), ("lean", spice.lib_line("tt"))):
        wd = tmp_path / name
        wd.mkdir()
        (wd / "d.spice").write_text("\n".join([
            "* legacy device", lib, "V1 a 0 1.8", "R1 a d 10k",
            "XM d a 0 0 sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15",
            ".tran 1p 10p", ".end"]) + "\n")
        r = spice.ngspice_batch(["-r", "d.raw", "d.spice"], wd)
        out[name] = (r.returncode, (wd / "d.raw").exists(), r.stdout + r.stderr)
    assert out["kit"][:2] == (0, True), out["kit"][2][-500:]
    assert out["lean"][0] != 0 or not out["lean"][1], out["lean"][2][-500:]
