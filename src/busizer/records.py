"""What the main command (`make library`) measured, kept under build/records/
so that the tests check those results instead of computing them again.

Each record carries the digest of the sources that produced it; a record
from other sources is refused (`load` raises), so a test can never pass on
results of an older tree.
"""
from __future__ import annotations

import hashlib
import json
import os
from pathlib import Path

from .errors import BusizerError
from .signoff.common import build_dir

PACKAGE = Path(__file__).resolve().parent
_SUFFIXES = {".py", ".tcl", ".drc", ".lyp", ".lyt", ".json"}


def source_digest() -> str:
    """sha256 over the package's own source files (names and bytes)."""
    h = hashlib.sha256()
    for p in sorted(PACKAGE.rglob("*")):
        if p.is_file() and p.suffix in _SUFFIXES and "__pycache__" not in p.parts:
            h.update(str(p.relative_to(PACKAGE)).encode() + b"\0" + p.read_bytes() + b"\0")
    return h.hexdigest()


def path(name: str) -> Path:
    return build_dir() / "records" / f"{name}.json"


def save(name: str, data) -> Path:
    p = path(name)
    p.parent.mkdir(parents=True, exist_ok=True)
    tmp = p.with_suffix(".json.tmp")
    tmp.write_text(json.dumps({"source": source_digest(), "data": data}, indent=1, default=str))
    os.replace(tmp, p)
    return p


def fresh(name: str) -> bool:
    p = path(name)
    if not p.exists():
        return False
    try:
        return json.loads(p.read_text()).get("source") == source_digest()
    except json.JSONDecodeError:
        return False


def load(name: str):
    p = path(name)
    if not p.exists():
        raise BusizerError(f"no record {p}: run `make library` (the main command) first")
    doc = json.loads(p.read_text())
    if doc.get("source") != source_digest():
        raise BusizerError(f"{p} was measured on other sources: run `make library` again")
    return doc["data"]
