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
