"""What the main command (`make library`) measured, kept under build/records/
so that the tests check those results instead of computing them again.

Each record names the inputs that produced it: the package's sources, the
versions of the EDA tools (as each prints them), the kit files the flow
reads and the test inputs the main command builds from (tests/cases/pnr,
tests/cases/rtl). A record made from other inputs is refused (`load` raises
one line naming the part that differs), so a test can never pass on results
of an older tree, another tool or another kit.

Every digest is made of names relative to its root and of file bytes: the
same inputs give the same record in every process of a build, wherever the
checkout and build/ sit and whatever their timestamps.
"""
from __future__ import annotations

import functools
import hashlib
import json
import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .errors import BusizerError
from .signoff.common import build_dir, file_digest

PACKAGE = Path(__file__).resolve().parent
CHECKOUT = PACKAGE.parents[1]          # src/busizer -> the checkout (editable install)
_SUFFIXES = {".py", ".tcl", ".drc", ".lyp", ".lyt", ".json"}

# how each tool prints its version (batch, no display, no input)
TOOLS = {
    "ngspice": ["ngspice", "-v"],
    "magic": ["magic", "-dnull", "-noconsole", "--version"],
    "netgen": ["netgen", "-batch", "quit"],
    "klayout": ["klayout", "-v"],
    "yosys": ["yosys", "-V"],
    "openroad": ["openroad", "-version"],
    "sta": ["sta", "-version"],
}

# the kit files the flow reads, relative to $PDK_ROOT/$PDK ({pdk}: $PDK);
# a folder stands for every file under it (the model lib includes them)
KIT_FILES = (
    "libs.tech/combined",
    "libs.tech/magic/{pdk}.magicrc",
    "libs.tech/magic/{pdk}.tech",
    "libs.tech/magic/{pdk}.tcl",
    "libs.tech/netgen/{pdk}_setup.tcl",
    "libs.tech/klayout/drc/{pdk}_mr.drc",
    "libs.tech/klayout/drc/pin_label_purposes_overlapping_drawing.rb.drc",
    "libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds",
    "libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef",
    "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice",
    "libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef",
)

# the test inputs `make library` builds from, relative to the checkout
TEST_INPUTS = ("tests/cases/pnr", "tests/cases/rtl")


def source_digest() -> str:
    """sha256 over the package's own source files (names and bytes)."""
    h = hashlib.sha256()
    for p in sorted(PACKAGE.rglob("*")):
        if p.is_file() and p.suffix in _SUFFIXES and "__pycache__" not in p.parts:
            h.update(str(p.relative_to(PACKAGE)).encode() + b"\0" + p.read_bytes() + b"\0")
    return h.hexdigest()


def _tree_digest(root: Path, rel: str) -> str:
    """sha256 of one file, or of every file under a folder (names relative
    to root, bytes); "absent" when there is nothing there."""
    p = root / rel
    if p.is_file():
        return file_digest(p)
    if not p.is_dir():
        return "absent"
    h = hashlib.sha256()
    for f in sorted(p.rglob("*")):
        if f.is_file() and "__pycache__" not in f.parts:
            h.update(f.relative_to(root).as_posix().encode() + b"\0" + file_digest(f).encode() + b"\0")
    return h.hexdigest()


# the flow's platform files the block flow reads, relative to $FLOW_HOME
PLATFORM_FILES = (
    "platforms/sky130hd/make_tracks.tcl",
    "platforms/sky130hd/sky130hd.lyt",
    "platforms/sky130hd/lef/sky130_fd_sc_hd.tlef",
)


def kit_digest() -> dict[str, str]:
    """{kit file or folder: digest} of the files in KIT_FILES, and of the
    flow platform's files in PLATFORM_FILES (as FLOW_HOME/...)."""
    pdk = os.environ.get("PDK", "sky130A")
    root = Path(os.environ.get("PDK_ROOT", "")) / pdk
    out = {rel.format(pdk=pdk): _tree_digest(root, rel.format(pdk=pdk)) for rel in KIT_FILES}
    flow = os.environ.get("FLOW_HOME")
    out.update({f"FLOW_HOME/{rel}": _tree_digest(Path(flow), rel) if flow else "absent"
                for rel in PLATFORM_FILES})
    return out


def test_inputs_digest() -> dict[str, str]:
    """{test input file: digest} of every file under TEST_INPUTS."""
    checkout = CHECKOUT
    out = {}
    for rel in TEST_INPUTS:
        d = checkout / rel
        files = sorted(f for f in d.rglob("*") if f.is_file()) if d.is_dir() else []
        for f in files:
            out[f.relative_to(checkout).as_posix()] = file_digest(f)
        if not files:
            out[rel] = "absent"
    return out


def _version(argv: list[str], path: str) -> str:
    exe = shutil.which(argv[0], path=path)
    if not exe:
        return "absent"
    try:
        p = subprocess.run([exe, *argv[1:]], capture_output=True, text=True, timeout=60,
                           stdin=subprocess.DEVNULL, errors="replace")
    except (OSError, subprocess.TimeoutExpired) as e:
        return f"no version ({type(e).__name__})"
    for ln in (p.stdout + "\n" + p.stderr).splitlines():
        if re.search(r"\d", ln):
            return ln.strip(" *\t")
    return "no version printed"


@functools.lru_cache(maxsize=None)
def _tool_versions(path: str) -> tuple[tuple[str, str], ...]:
    with ThreadPoolExecutor(len(TOOLS)) as ex:
        got = list(ex.map(lambda argv: _version(argv, path), TOOLS.values()))
    return tuple(zip(TOOLS, got))


def tool_versions() -> dict[str, str]:
    """{tool: the version line it prints}; asked once per process and PATH."""
    return dict(_tool_versions(os.environ.get("PATH", "")))


def inputs() -> dict:
    """Everything a record depends on, part by part."""
    return {"sources": source_digest(), "tools": tool_versions(), "kit": kit_digest(),
            "test inputs": test_inputs_digest()}


_PART = {"sources": "other sources", "tools": "another tool version", "kit": "another kit",
         "test inputs": "other test inputs"}


def differs(recorded) -> str | None:
    """None when `recorded` (a record's "inputs") equals what this checkout,
    PATH and kit would make now; else one phrase naming the part that differs."""
    if not isinstance(recorded, dict):
        return "a build that did not record its inputs"
    now = inputs()
    for part, what in _PART.items():
        was, cur = recorded.get(part), now[part]
        if was == cur:
            continue
        if isinstance(cur, dict) and isinstance(was, dict):
            keys = sorted(set(was) | set(cur))
            diff = [k for k in keys if was.get(k) != cur.get(k)]
            if part == "tools":
                k = diff[0]
                return f"{what} ({k}: {was.get(k)!r} then, {cur.get(k)!r} now)"
            return f"{what} ({', '.join(diff[:3])}{' ...' if len(diff) > 3 else ''} differ{'s' if len(diff) == 1 else ''})"
        return what
    return None


def path(name: str) -> Path:
    return build_dir() / "records" / f"{name}.json"


def save(name: str, data) -> Path:
    p = path(name)
    p.parent.mkdir(parents=True, exist_ok=True)
    tmp = p.with_suffix(".json.tmp")
    tmp.write_text(json.dumps({"inputs": inputs(), "data": data}, indent=1, default=str))
    os.replace(tmp, p)
    return p


def _read(p: Path):
    try:
        return json.loads(p.read_text())
    except json.JSONDecodeError:
        return None


def fresh(name: str) -> bool:
    p = path(name)
    doc = _read(p) if p.exists() else None
    return isinstance(doc, dict) and differs(doc.get("inputs")) is None


def load(name: str):
    p = path(name)
    if not p.exists():
        raise BusizerError(f"no record {p}: run `make library` (the main command) first")
    doc = _read(p)
    if not isinstance(doc, dict):
        raise BusizerError(f"{p} is not a record: run `make library` again")
    why = differs(doc.get("inputs"))
    if why:
        raise BusizerError(f"{p} was made with {why}: run `make library` again")
    return doc["data"]
