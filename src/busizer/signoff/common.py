"""Shared plumbing for the sign-off checks: paths, tool runs, results."""
from __future__ import annotations

import hashlib
import os
import re
import subprocess
import time
from dataclasses import dataclass, field
from pathlib import Path

HERE = Path(__file__).resolve().parent


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set: point it at the process kit install")
    return Path(root)


def pdk() -> str:
    return os.environ.get("PDK", "sky130A")


def tech_dir() -> Path:
    return pdk_root() / pdk() / "libs.tech"


def build_dir() -> Path:
    """build/ of the checkout (overridable with BUSIZER_BUILD)."""
    env = os.environ.get("BUSIZER_BUILD")
    if env:
        return Path(env)
    root = HERE.parents[2]  # src/busizer/signoff -> repo root
    if (root / "src" / "busizer").is_dir():
        return root / "build"
    return Path.cwd() / "build"


_FILE_DIGESTS: dict[tuple, str] = {}


def file_digest(path) -> str:
    """sha256 of a file's bytes, remembered per (path, size, mtime, inode) so
    that the kit's 4 MB GDS is read once per process, not once per cell."""
    p = Path(path).resolve()
    st = p.stat()
    key = (str(p), st.st_size, st.st_mtime_ns, st.st_ino)
    if key not in _FILE_DIGESTS:
        _FILE_DIGESTS[key] = hashlib.sha256(p.read_bytes()).hexdigest()
    return _FILE_DIGESTS[key]


def run_key(*inputs) -> str:
    """12 hex digits naming what a run reads: each input file by its resolved
    path and its bytes (a damaged copy and the real cell never meet), any
    other input (top cell, option, corner) by its text."""
    h = hashlib.sha256()
    for x in inputs:
        if isinstance(x, Path):
            p = x.resolve()
            h.update(b"file\0" + str(p).encode() + b"\0"
                     + (file_digest(p).encode() if p.is_file() else b"absent") + b"\0")
        else:
            h.update(b"text\0" + repr(x).encode() + b"\0")
    return h.hexdigest()[:12]


def work_dir(check: str, top: str, *inputs) -> Path:
    """build/signoff/<check>/<top>/<run_key(inputs)>: one folder per check,
    top and inputs, so runs of the same top on other inputs (a damaged copy,
    tests side by side) never share files. Pass every file the tool reads
    (as Path) and every option that changes what it runs."""
    if not inputs:
        raise TypeError(f"work_dir({check!r}, {top!r}): name the run's inputs")
    d = build_dir() / "signoff" / check / top / run_key(top, *inputs)
    d.mkdir(parents=True, exist_ok=True)
    return d


def reports_dir() -> Path:
    d = build_dir() / "reports"
    d.mkdir(parents=True, exist_ok=True)
    return d


@dataclass
class ToolRun:
    argv: list[str]
    cwd: Path
    returncode: int
    stdout: str
    stderr: str
    seconds: float


def run_tool(argv, cwd: Path, timeout: float = 1800, env=None, log: Path | None = None) -> ToolRun:
    """Run one batch tool process; time it; keep its output in `log`.

    The return code is recorded but never used alone to decide pass/fail:
    the EDA tools used here exit 0 on failed checks.
    """
    argv = [str(a) for a in argv]
    t0 = time.monotonic()
    p = subprocess.run(argv, cwd=cwd, capture_output=True, text=True, timeout=timeout,
                       env=env, stdin=subprocess.DEVNULL, errors="replace")
    dt = time.monotonic() - t0
    if log is not None:
        log.write_text(f"$ {' '.join(argv)}\n# rc={p.returncode} seconds={dt:.2f}\n"
                       f"--- stdout\n{p.stdout}\n--- stderr\n{p.stderr}\n")
    return ToolRun(argv, cwd, p.returncode, p.stdout, p.stderr, dt)


@dataclass
class CheckResult:
    check: str
    top: str
    passed: bool
    count: int = 0               # violations / mismatches / equal kit cells ...
    seconds: float = 0.0         # wall time of the tool process(es)
    details: dict = field(default_factory=dict)
    report: Path | None = None
    workdir: Path | None = None

    def __bool__(self) -> bool:
        return self.passed

    def summary(self) -> str:
        st = "PASS" if self.passed else "FAIL"
        return f"{self.check} {self.top}: {st} count={self.count} seconds={self.seconds:.2f}"


def write_report(res: CheckResult, lines: list[str]) -> Path:
    path = reports_dir() / f"{res.top}.{res.check}.txt"
    head = [res.summary()]
    if res.workdir:
        head.append(f"workdir: {res.workdir}")
    path.write_text("\n".join(head + [""] + list(lines)) + "\n")
    res.report = path
    return path


def safe_name(s: str) -> str:
    return re.sub(r"[^A-Za-z0-9_.-]", "_", s)
