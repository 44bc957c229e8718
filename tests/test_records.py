"""A record loads only with the inputs that made it: the same sources, tool
versions, kit files and test inputs. Synthetic records in a build folder of
their own (BUSIZER_BUILD); each other input is made for real (a changed
source copy, a tool that prints another version, a changed kit file, a
changed test input) and refused with one line naming it."""
import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from busizer import records
from busizer.errors import BusizerError

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture
def build(tmp_path, monkeypatch):
    d = tmp_path / "build"
    monkeypatch.setenv("BUSIZER_BUILD", str(d))
    return d


def _refused(name: str, *words: str) -> str:
    with pytest.raises(BusizerError) as e:
        records.load(name)
    msg = str(e.value)
    assert "\n" not in msg and "make library" in msg, msg
    for w in words:
        assert w in msg, msg
    assert not records.fresh(name)
    return msg


def test_record_from_the_same_inputs_loads(build):
    records.save("x", {"a": 1})
    assert records.load("x") == {"a": 1}
    assert records.fresh("x")


def test_record_loads_in_another_process_and_checkout(build, tmp_path):
    """The digest is the same in a fresh process run from a copy of the
    checkout at another path, with other timestamps, another working folder
    and other build/ contents."""
    records.save("x", {"a": 1})
    copy = tmp_path / "elsewhere" / "checkout"
    shutil.copytree(ROOT / "src" / "busizer", copy / "src" / "busizer",
                    ignore=shutil.ignore_patterns("__pycache__"))
    for rel in records.TEST_INPUTS:
        shutil.copytree(ROOT / rel, copy / rel)
    for f in copy.rglob("*"):
        os.utime(f, (1_000_000_000, 1_000_000_000))
    (build / "junk").write_text("other build contents\n")
    code = ("import busizer.records as r, sys; assert r.PACKAGE.is_relative_to(sys.argv[1]), r.PACKAGE; "
            "print(r.load('x'))")
    p = subprocess.run([sys.executable, "-c", code, str(copy)], cwd=tmp_path, capture_output=True, text=True,
                       env=dict(os.environ, PYTHONPATH=str(copy / "src")), timeout=120)
    assert p.returncode == 0 and p.stdout.strip() == "{'a': 1}", p.stderr[-1000:]


def test_record_from_other_sources_is_refused(build, tmp_path, monkeypatch):
    pkg = tmp_path / "busizer"
    shutil.copytree(records.PACKAGE, pkg, ignore=shutil.ignore_patterns("__pycache__"))
    with (pkg / "rules.py").open("a") as f:
        f.write("# one more line\n")
    with monkeypatch.context() as m:
        m.setattr(records, "PACKAGE", pkg)
        records.save("x", {"a": 1})
        assert records.load("x") == {"a": 1}
    _refused("x", "other sources")


def test_record_from_another_tool_version_is_refused(build, tmp_path, monkeypatch):
    fake = tmp_path / "bin"
    fake.mkdir()
    tool = fake / "ngspice"
    tool.write_text("#!/bin/sh\necho '** ngspice-44 : Circuit level simulation program'\n")
    tool.chmod(0o755)
    path = os.environ.get("PATH", "")
    monkeypatch.setenv("PATH", f"{fake}{os.pathsep}{path}")
    assert records.tool_versions()["ngspice"] == "ngspice-44 : Circuit level simulation program"
    records.save("x", {"a": 1})
    monkeypatch.setenv("PATH", path)
    _refused("x", "another tool version", "ngspice", "ngspice-44")


def _synthetic_kit(root: Path) -> Path:
    kit = root / "sky130A"
    for rel in records.KIT_FILES:
        p = kit / rel.format(pdk="sky130A")
        if "." in p.name:
            p.parent.mkdir(parents=True, exist_ok=True)
            p.write_text(f"* {rel}\n")
        else:
            (p / "sky130.lib.spice").parent.mkdir(parents=True, exist_ok=True)
            (p / "sky130.lib.spice").write_text("* models\n")
    return kit


def test_record_from_another_kit_is_refused(build, tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))
    monkeypatch.setenv("PDK", "sky130A")
    kit = _synthetic_kit(tmp_path / "kit")
    records.save("x", {"a": 1})
    assert records.load("x") == {"a": 1}              # the same kit files: loads
    rc = kit / "libs.tech" / "magic" / "sky130A.magicrc"
    rc.write_text(rc.read_text() + "* one more line\n")
    _refused("x", "another kit", "libs.tech/magic/sky130A.magicrc")
    rc.write_text(rc.read_text().replace("* one more line\n", ""))
    assert records.load("x") == {"a": 1}
    (kit / "libs.tech" / "combined" / "sky130.lib.spice").write_text("* other models\n")
    _refused("x", "another kit", "libs.tech/combined")


def test_record_from_other_test_inputs_is_refused(build, tmp_path, monkeypatch):
    co = tmp_path / "checkout"
    for rel in records.TEST_INPUTS:
        shutil.copytree(ROOT / rel, co / rel)
    monkeypatch.setattr(records, "CHECKOUT", co)
    records.save("x", {"a": 1})
    assert records.load("x") == {"a": 1}
    v = co / "tests" / "cases" / "rtl" / "add8.v"
    v.write_text(v.read_text() + "// one more line\n")
    _refused("x", "other test inputs", "tests/cases/rtl/add8.v")


def test_record_without_its_inputs_is_refused(build):
    p = records.path("x")
    p.parent.mkdir(parents=True)
    p.write_text(json.dumps({"source": records.source_digest(), "data": {"a": 1}}))
    _refused("x", "did not record its inputs")
