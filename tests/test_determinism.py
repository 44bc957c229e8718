"""Determinism and isolation: every ngspice run on one thread and started
through one helper; every run in a folder keyed by what it runs; the
tie-cell level; tool outputs kept out of git."""
import ast
import re
import subprocess
from pathlib import Path

import pytest

from busizer import harness
from busizer.signoff import spice
from busizer.signoff.common import work_dir
from conftest import need_tool

ROOT = Path(__file__).resolve().parents[1]

# A few BSIM4 devices (ngspice runs their loads in OpenMP threads); after the
# transient, `shell` reads the thread count of ngspice itself ($$ is
# ngspice's own pid; libgomp keeps its pool alive after the parallel region).
BSIM4_DECK = """* thread count of this ngspice
.model n1 nmos level=54 version=4.5
.model p1 pmos level=54 version=4.5
VDD vdd 0 1.8
VIN a 0 PULSE(0 1.8 0 10p 10p 1n 2n)
M1 y a 0 0 n1 W=1u L=0.15u
M2 y a vdd vdd p1 W=1u L=0.15u
M3 z y 0 0 n1 W=1u L=0.15u
M4 z y vdd vdd p1 W=1u L=0.15u
.control
tran 10p 4n
shell grep Threads /proc/$$/status
.endc
.end
"""


def _threads(text: str) -> int:
    m = re.search(r"Threads:\s*(\d+)", text)
    assert m, f"no thread count in the ngspice output: {text[-500:]}"
    return int(m.group(1))


def test_ngspice_runs_one_thread(tmp_path):
    need_tool("ngspice")
    (tmp_path / "t.spice").write_text(BSIM4_DECK)
    r = spice.ngspice_batch(["t.spice"], tmp_path)
    assert r.returncode == 0, r.stderr[-500:]
    assert "set num_threads=1" in (tmp_path / ".spiceinit").read_text()
    assert _threads(r.stdout + r.stderr) == 1


def test_ngspice_without_num_threads_runs_two(tmp_path, monkeypatch):
    """The damaged .spiceinit (OMP_NUM_THREADS=1 still set by the helper):
    this ngspice runs two threads, so the test above can fail."""
    need_tool("ngspice")
    monkeypatch.setattr(spice, "SPICEINIT", spice.SPICEINIT.replace("set num_threads=1\n", ""))
    (tmp_path / "t.spice").write_text(BSIM4_DECK)
    r = spice.ngspice_batch(["t.spice"], tmp_path)
    assert "num_threads" not in (tmp_path / ".spiceinit").read_text()
    assert _threads(r.stdout + r.stderr) == 2


def test_kit_devices_in_run_ngspice_run_one_thread(tmp_path, kit):
    """run_ngspice (the static and tie-cell benches) on the kit's BSIM4
    devices: one thread, and the run itself is sound."""
    need_tool("ngspice")
    deck = tmp_path / "inv.spice"
    deck.write_text("\n".join([
        "* kit inverter", spice.lib_line("tt"), "VDD vdd 0 1.8", "VA a 0 0",
        "XN y a 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15",
        "XP y a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15",
        ".tran 10p 1n", ".meas tran vy find v(y) at=1n",
        ".control", "run", "shell grep Threads /proc/$$/status", ".endc", ".end"]) + "\n")
    r = spice.run_ngspice(deck)
    assert r.passed, r.details
    assert r.details["meas"]["vy"] == pytest.approx(1.8, abs=0.01)
    assert _threads((tmp_path / "inv.ngspice.log").read_text()) == 1


# ---------------------------------------------------------------- one way to start ngspice

# (file, the function or module-level name) allowed to name ngspice as a command
ALLOWED = {("src/busizer/signoff/spice.py", "ngspice_batch"),
           ("src/busizer/records.py", "TOOLS")}      # `ngspice -v`: its version, no simulation


def ngspice_starts(src: str) -> list[tuple[int, str]]:
    """(line, enclosing function or assigned name) of every argv-shaped
    literal whose command is ngspice (["ngspice", ...], ("/x/ngspice", ...))
    and every string that is an ngspice command line ("ngspice -b deck")."""
    tree = ast.parse(src)
    owner = {}

    def visit(node, name):
        if isinstance(node, (ast.FunctionDef, ast.AsyncFunctionDef)):
            name = node.name
        owner[id(node)] = name
        for c in ast.iter_child_nodes(node):
            visit(c, name)

    for stmt in tree.body:
        targets = stmt.targets if isinstance(stmt, ast.Assign) else []
        visit(stmt, ",".join(t.id for t in targets if isinstance(t, ast.Name)))

    def is_cmd(c, alone: bool) -> bool:
        if not (isinstance(c, ast.Constant) and isinstance(c.value, str)):
            return False
        pat = r"(\S*/)?ngspice$" if alone else r"(\S*/)?ngspice\s+-"
        return re.match(pat, c.value.strip()) is not None

    hits = []
    for node in ast.walk(tree):
        if isinstance(node, (ast.List, ast.Tuple)) and node.elts and is_cmd(node.elts[0], True):
            hits.append((node.lineno, owner.get(id(node), "")))
        elif is_cmd(node, False):
            hits.append((node.lineno, owner.get(id(node), "")))
    return hits


@pytest.mark.parametrize("code", [
    'subprocess.run(["ngspice", "-b", str(deck)], capture_output=True)',
    'run_tool(("/usr/local/bin/ngspice", "-b", deck), cwd=wd)',
    'argv = ["ngspice"] + args',
    'os.system("ngspice -b deck.spice")',
], ids=["subprocess", "run_tool", "argv", "shell"])
def test_a_direct_ngspice_start_is_found(code):
    assert ngspice_starts(code), code


def test_helper_calls_and_tool_checks_are_not_starts():
    assert not ngspice_starts('ngspice_batch([deck], wd)\nneed_tool("ngspice")\n'
                              'tools.require("magic", "ngspice")\n"""ngspice 45 batch runs"""\n')


def test_only_the_helper_starts_ngspice():
    bad = []
    for top in ("src", "benchmarks", "tests"):
        for f in sorted((ROOT / top).rglob("*.py")):
            rel = f.relative_to(ROOT).as_posix()
            for line, who in ngspice_starts(f.read_text()):
                if (rel, who) not in ALLOWED:
                    bad.append(f"{rel}:{line} ({who or 'module'})")
    assert not bad, "ngspice started outside signoff.spice.ngspice_batch: " + ", ".join(bad)
    # and the helper is there and names it
    assert ("src/busizer/signoff/spice.py", "ngspice_batch") in {
        ("src/busizer/signoff/spice.py", w) for _, w in ngspice_starts((ROOT / "src/busizer/signoff/spice.py").read_text())}


# ---------------------------------------------------------------- run folders

def test_signoff_folders_are_keyed_by_inputs(tmp_path, monkeypatch):
    monkeypatch.setenv("BUSIZER_BUILD", str(tmp_path / "build"))
    a = tmp_path / "a" / "cell.gds"
    b = tmp_path / "b" / "cell.gds"
    for f in (a, b):
        f.parent.mkdir()
        f.write_bytes(b"same bytes")
    one = work_dir("magic_drc", "busizer__x", a, True)
    assert work_dir("magic_drc", "busizer__x", a, True) == one          # the same run, the same folder
    assert work_dir("magic_drc", "busizer__x", b, True) != one          # a copy elsewhere
    assert work_dir("magic_drc", "busizer__x", a, False) != one         # another option
    assert work_dir("magic_drc", "busizer__y", a, True) != one          # another top
    a.write_bytes(b"damaged bytes")                                       # the same path, other bytes
    assert work_dir("magic_drc", "busizer__x", a, True) != one
    assert one.is_relative_to(tmp_path / "build" / "signoff" / "magic_drc" / "busizer__x")
    with pytest.raises(TypeError):
        work_dir("magic_drc", "busizer__x")


def test_hd_compare_folders_are_keyed_by_what_runs(tmp_path, monkeypatch):
    from busizer.hd_compare import run_dir
    monkeypatch.setenv("BUSIZER_BUILD", str(tmp_path))
    base = dict(hd="sky130_fd_sc_hd__xor2_1", corner="tt", source="kit", activity=1.0,
                load_ff=2.0, period_ns=10.0, slew_ps=50.0)
    seen = {run_dir(**base)}
    for k, v in (("corner", "ss"), ("source", "extracted"), ("activity", 0.5), ("load_ff", 8.0),
                 ("period_ns", 12.65), ("slew_ps", 100.0)):
        seen.add(run_dir(**(base | {k: v})))
    assert len(seen) == 7


def test_charz_runs_other_than_the_library_get_their_own_folder(tmp_path, monkeypatch):
    from busizer.charz.core import run_dir
    from busizer.signoff.common import run_key
    monkeypatch.setenv("BUSIZER_BUILD", str(tmp_path))
    lib = run_dir("busizer__pfal_buf_1", "tt", None)
    a = run_dir("busizer__pfal_buf_1", "tt", "swapped", run_key((1e-9,), ("A", "A_N")))
    b = run_dir("busizer__pfal_buf_1", "tt", "swapped", run_key((1e-9,), ("Y", "Y_N")))
    assert len({lib, a, b}) == 3


# ---------------------------------------------------------------- tie cells

@pytest.mark.parametrize("cell,frac,ok", [
    ("tiehi_1", -0.0099, True), ("tiehi_1", +0.0099, True),
    ("tiehi_1", -0.0101, False), ("tiehi_1", +0.0101, False),
    ("tielo_1", +0.0099, True), ("tielo_1", -0.0099, True),
    ("tielo_1", +0.0101, False), ("tielo_1", -0.0101, False),
], ids=["hi-below-in", "hi-above-in", "hi-below-out", "hi-above-out",
        "lo-above-in", "lo-below-in", "lo-above-out", "lo-below-out"])
@pytest.mark.parametrize("vdd", [1.8, 1.6])
def test_tie_level(cell, frac, ok, vdd):
    rail = vdd if cell.startswith("tiehi") else 0.0
    assert harness.tie_level_ok(cell, rail + frac * vdd, vdd) is ok


def test_tie_level_without_a_value_fails():
    assert not harness.tie_level_ok("tiehi_1", None, 1.8)


def _tie_netlist(path: Path, top: str, up: float, down: float) -> Path:
    """A resistive tie cell: Y = VPWR * down / (up + down)."""
    path.write_text(f".subckt {top} VGND VNB VPB VPWR Y\nRU VPWR Y {up}\nRD Y VGND {down}\n.ends\n")
    return path


@pytest.mark.parametrize("up,down,verdict", [(9.0, 991.0, "pass"), (11.0, 989.0, "FAIL")],
                         ids=["0.9pct-under-in", "1.1pct-under-out"])
def test_tie_bench(tmp_path, monkeypatch, up, down, verdict):
    """_tie_verdict on a resistive tiehi (no kit models) through real ngspice
    runs at tt and ss: 0.9 % under VDD passes, 1.1 % under fails at both
    corners. Its decks go to a folder of their own, never beside the netlist
    (the shared extraction that parallel workers read)."""
    need_tool("ngspice")
    monkeypatch.setenv("BUSIZER_BUILD", str(tmp_path / "build"))
    monkeypatch.setattr(spice, "lib_line", lambda corner="tt": "* no kit models")
    ext = tmp_path / "netlists"
    ext.mkdir()
    top = "busizer__tiehi_1"
    net = _tie_netlist(ext / f"{top}.pex.spice", top, up, down)
    row = harness.Row("tiehi_1")
    assert harness._tie_verdict("tiehi_1", str(net), top, row) == verdict, row.failures
    if verdict == "FAIL":
        assert len(row.failures) == 1 and "tt:" in row.failures[0] and "ss:" in row.failures[0]
    assert [p.name for p in ext.iterdir()] == [net.name]
    decks = sorted((tmp_path / "build" / "signoff" / "tie" / top).rglob("*.tie.spice"))
    assert [d.name for d in decks] == [f"{top}.ss.tie.spice", f"{top}.tt.tie.spice"]


# ---------------------------------------------------------------- git

def test_gitignore_hides_tool_outputs_anywhere():
    paths = ["x.spef", "src/busizer/a.def", "deep/er/run.log", "tests/cases/pnr/tap.def"]
    r = subprocess.run(["git", "check-ignore", "--no-index", *paths], cwd=ROOT,
                       capture_output=True, text=True)
    assert set(r.stdout.split()) == set(paths), r.stdout + r.stderr
    kept = ["tests/cases/pnr/bz_demo.v", "src/busizer/pnr/flow.tcl"]
    r = subprocess.run(["git", "check-ignore", "--no-index", *kept], cwd=ROOT,
                       capture_output=True, text=True)
    assert r.stdout.split() == [], r.stdout
