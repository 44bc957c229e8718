"""Magic-extracted (R+C) netlists of the drawn cells, cached under build/charz/.

The GDS of a cell is generated fresh from busizer.layout (deterministic
bytes); the extraction is redone only when those bytes change. Magic runs in
a private build tree (build/charz/_ext) so it never collides with other
sign-off runs of the same cell, and a per-cell file lock serialises
concurrent characterisation workers."""
from __future__ import annotations

import fcntl
import hashlib
import os
import shutil
from contextlib import contextmanager
from pathlib import Path

from ..signoff.common import build_dir


def charz_dir() -> Path:
    d = build_dir() / "charz"
    d.mkdir(parents=True, exist_ok=True)
    return d


def available_cells() -> list[str]:
    """The characterisable cells the layout generator can draw right now."""
    from ..layout import cells as lc
    names = list(lc.CELL_NAMES) + [c for c in getattr(lc, "EXTRA_CELLS", []) if c not in lc.CELL_NAMES]
    return [c for c in names if c.startswith(("pfal_", "conv_", "sense_"))]


@contextmanager
def _lock(path: Path):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w") as fh:
        fcntl.flock(fh, fcntl.LOCK_EX)
        try:
            yield
        finally:
            fcntl.flock(fh, fcntl.LOCK_UN)


@contextmanager
def _private_build(d: Path):
    old = os.environ.get("BUSIZER_BUILD")
    os.environ["BUSIZER_BUILD"] = str(d)
    try:
        yield
    finally:
        if old is None:
            os.environ.pop("BUSIZER_BUILD", None)
        else:
            os.environ["BUSIZER_BUILD"] = old


_FLOW = [Path(__file__).parents[1] / "signoff" / f for f in ("magic.py", "magic_signoff.tcl", "pex.py")]


def extraction(cell: str) -> dict[str, Path]:
    """Magic extraction of layout cell `cell` ('pfal_buf_1'), cached by the
    digest of its GDS bytes and of the extraction flow's sources:
    {'gds', 'lvs', 'log', 'pex', 'pex_raw', 'conly'} (the R+C netlists only
    for cells with devices; Magic's extresist crashes on cells without).
    'pex' is the R+C netlist with its capacitance counted once
    (signoff/pex.py), 'pex_raw' what Magic wrote, 'conly' the C-only netlist.
    The harness's LVS, its extracted simulation and the characterisation all
    read this one extraction. Subcircuits are named like the GDS cell
    (busizer__<cell>)."""
    from ..layout import build_cell, circuit, gds_name
    from ..layout.geom import new_library, write_library
    from ..signoff.magic import extract

    root = charz_dir()
    top = gds_name(cell)
    pex = bool(circuit(cell).devices)
    out = {"gds": root / "gds" / f"{top}.gds", "lvs": root / "netlists" / f"{top}.lvs.spice",
           "log": root / "netlists" / f"{top}.magic.log"}
    if pex:
        for k in ("pex", "pex_raw", "conly"):
            out[k] = root / "netlists" / f"{top}.{k.replace('_', '.')}.spice"
    with _lock(root / "locks" / f"{top}.lock"):
        gds = out["gds"]
        gds.parent.mkdir(parents=True, exist_ok=True)
        tmp = gds.with_suffix(".gds.new")
        lib = new_library(top)
        lib.add(build_cell(cell))
        write_library(lib, tmp)
        h = hashlib.sha256(tmp.read_bytes())
        for f in _FLOW:
            h.update(f.read_bytes())
        digest = h.hexdigest()
        stamp = out["lvs"].with_suffix(".sha256")
        if stamp.exists() and stamp.read_text().strip() == digest and all(p.exists() for p in out.values()):
            tmp.unlink()
            return out
        os.replace(tmp, gds)
        # build_dir() is read per call; a private tree keeps Magic's work dir ours
        with _private_build(root / "_ext"):
            res = extract(gds, top, pex=pex)
        got = {k: res.details.get(f"{k}_spice") for k in ("lvs", "pex", "pex_raw", "conly")}
        if not res.passed or any(not got[k] or not Path(got[k]).exists() for k in out if k not in ("gds", "log")):
            raise RuntimeError(f"extraction of {top} failed: {res.summary()} "
                               f"(see {res.workdir}/magic.log)")
        out["lvs"].parent.mkdir(parents=True, exist_ok=True)
        got["log"] = res.workdir / "magic.log"
        for k in out:
            if k != "gds":
                shutil.copyfile(got[k], out[k])
        stamp.write_text(digest + "\n")
        return out


def extracted_netlist(cell: str) -> Path:
    """Path of the R+C extracted SPICE netlist of layout cell `cell` ('pfal_buf_1')."""
    return extraction(cell)["pex"]


def extract_drawn(gcell, top: str, outdir: Path) -> dict[str, Path]:
    """The same extraction flow as `extraction` for a cell drawn outside the
    library (a sizing point): GDS and netlists under outdir, Magic in a
    private tree there. Returns {'gds', 'lvs', 'pex', 'conly'}."""
    from ..layout.geom import new_library, write_library
    from ..signoff.magic import extract

    outdir = Path(outdir)
    outdir.mkdir(parents=True, exist_ok=True)
    gds = outdir / f"{top}.gds"
    lib = new_library(top)
    lib.add(gcell)
    tmp = gds.with_suffix(f".gds.{os.getpid()}.new")    # workers may draw the same cell at once
    write_library(lib, tmp)
    out = {"gds": gds}
    for k in ("lvs", "pex", "conly"):
        out[k] = outdir / f"{top}.{k}.spice"
    h = hashlib.sha256(tmp.read_bytes())
    for f in _FLOW:
        h.update(f.read_bytes())
    stamp = outdir / f"{top}.sha256"
    if stamp.exists() and stamp.read_text().strip() == h.hexdigest() and all(p.exists() for p in out.values()):
        tmp.unlink()
        return out
    stamp.unlink(missing_ok=True)
    os.replace(tmp, gds)
    with _private_build(outdir / "_ext"):
        res = extract(gds, top, pex=True)
    got = {k: res.details.get(f"{k}_spice") for k in ("lvs", "pex", "conly")}
    if not res.passed or any(not v or not Path(v).exists() for v in got.values()):
        raise RuntimeError(f"extraction of {top} failed: {res.summary()} (see {res.workdir}/magic.log)")
    for k, v in got.items():
        shutil.copyfile(v, out[k])
    stamp.write_text(h.hexdigest() + "\n")
    return out
