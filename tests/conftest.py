import os
import shutil
from pathlib import Path

import pytest

PDK_ROOT = Path(os.environ.get("PDK_ROOT", ""))
PDK = os.environ.get("PDK", "sky130A")
KIT = PDK_ROOT / PDK
CASES = Path(__file__).parent / "cases"


def need_tool(name: str) -> str:
    """A missing tool is a failure, not a skip: CI must not pass by not checking."""
    path = shutil.which(name)
    if not path:
        pytest.fail(f"{name} not on PATH: install it (see README) to run this check")
    return path


@pytest.fixture
def kit() -> Path:
    if not KIT.is_dir():
        pytest.fail(f"process kit {KIT} not found: set PDK_ROOT and PDK")
    return KIT


_LIBRARY = {}


def record(name: str):
    """What `make library` measured on these sources (busizer.records); a
    missing or stale record fails the test with what to run."""
    from busizer import records
    from busizer.errors import BusizerError
    try:
        return records.load(name)
    except BusizerError as e:
        pytest.fail(str(e))


def library_charz():
    """The library characterisation (every clocked cell at every corner and
    ramp, both loads) as the committed record keeps it (busizer.charz.record,
    written by `make characterise`); `make library` refused it if stale (the
    record `charz` says it was fresh), and the charz tests, the Liberty
    checks and the datasheets all read this one run."""
    if "res" not in _LIBRARY:
        record("charz")
        from busizer.charz import record as charz_record
        from busizer.charz.clock import CORNERS
        _LIBRARY["res"] = [r for c in charz_record.clocked_cells() for k in CORNERS
                           for r in charz_record.results(c, k)]
    return _LIBRARY["res"]


def library_results(cell: str, corner: str, loaded: bool = False):
    """One cell's results at one corner: the load stage alone (loaded=False)
    or with the extra load."""
    return tuple(r for r in library_charz()
                 if r.cell == cell and r.corner == corner and bool(r.extra_load_ff) == loaded)
