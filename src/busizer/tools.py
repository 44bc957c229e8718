"""The process kit and the EDA tools: found, or one clear error naming what to do."""
from __future__ import annotations

import os
import shutil
from pathlib import Path

from .errors import BusizerError


def kit() -> Path:
    root = Path(os.environ.get("PDK_ROOT", "")) / os.environ.get("PDK", "sky130A")
    if not (root / "libs.tech").is_dir():
        raise BusizerError(f"process kit not found at {root}: set PDK_ROOT (and PDK=sky130A) to an open_pdks install")
    return root


def require(*names: str) -> None:
    kit()
    missing = [n for n in names if shutil.which(n) is None]
    if missing:
        raise BusizerError(f"{', '.join(missing)} not on PATH: install it (see README, 'Tools') and retry")
