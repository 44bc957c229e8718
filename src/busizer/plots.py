"""matplotlib for the PNGs busizer writes (datasheets, sizing reports).

Its config and font cache go under build/ (MPLCONFIGDIR) unless the caller
chose a folder: CI runs with an empty HOME, and a library build must not
write outside its checkout."""
from __future__ import annotations

import os


def pyplot():
    from .signoff.common import build_dir
    if "MPLCONFIGDIR" not in os.environ:
        d = build_dir() / "cache" / "matplotlib"
        d.mkdir(parents=True, exist_ok=True)
        os.environ["MPLCONFIGDIR"] = str(d)
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt
