"""Every layout cell's GDS is byte for byte what tests/cases/gds_sha256.txt
records: work on the generator's speed must not change what it picks.
(Speed itself is measured by benchmarks/draw_library.py, not here.)"""
from __future__ import annotations

import hashlib
from pathlib import Path

import pytest

from busizer.layout.cells import LAYOUT_CELLS, build_cell, gds_name
from busizer.layout.geom import new_library, write_library

HASHES = Path(__file__).parent / "cases" / "gds_sha256.txt"


def committed() -> dict[str, str]:
    """GDS cell name -> sha256 of the cell alone in its library."""
    out = {}
    for line in HASHES.read_text().splitlines():
        digest, name = line.split()
        out[name] = digest
    return out


def test_hash_file_lists_every_cell_once_sorted():
    names = [line.split()[1] for line in HASHES.read_text().splitlines()]
    assert names == sorted(gds_name(c) for c in LAYOUT_CELLS)


@pytest.fixture(scope="module")
def fresh():
    """Place every cell afresh: neither this process's placements nor the
    build/cache ones (which are keyed by the generator's sources)."""
    import os
    from busizer.layout import cells as lc
    old, kept = os.environ.get("BUSIZER_LAYOUT_CACHE"), dict(lc._LAYOUTS)
    os.environ["BUSIZER_LAYOUT_CACHE"] = "0"
    lc._LAYOUTS.clear()
    yield
    lc._LAYOUTS.clear()
    lc._LAYOUTS.update(kept)
    if old is None:
        os.environ.pop("BUSIZER_LAYOUT_CACHE")
    else:
        os.environ["BUSIZER_LAYOUT_CACHE"] = old


@pytest.mark.parametrize("cell", LAYOUT_CELLS)
def test_gds_bytes_unchanged(cell, tmp_path, fresh):
    lib = new_library(gds_name(cell))
    lib.add(build_cell(cell))
    path = tmp_path / f"{gds_name(cell)}.gds"
    write_library(lib, path)
    assert hashlib.sha256(path.read_bytes()).hexdigest() == committed()[gds_name(cell)], cell
