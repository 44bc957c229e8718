"""CI's time on a fresh clone on two cores, as the project's budget states
it: the committed HEAD cloned into an empty folder with a copy of
../shared beside it, then `taskset -c 0,1 bash .ci/run` with CI=true, no
standard input and an empty HOME. Prints the wall time, the exit code and
pytest's closing line; --write appends them, with the commit, to
reports/ci_time.csv, whose last line `busizer views` quotes in
reports/unmet.md while it is over the budget (views.unmet.ci_time_rows).
A benchmark that prints its numbers: nothing passes or fails on seconds
in CI itself.

    python benchmarks/ci_time.py [--cores 0,1] [--write]
"""
from __future__ import annotations

import argparse
import csv
import os
import re
import shutil
import subprocess
import sys
import tempfile
import time
from pathlib import Path

REPO = Path(__file__).resolve().parents[1]
OUT = REPO / "reports" / "ci_time.csv"
FIELDS = ["commit", "cores", "seconds", "exit", "summary", "date"]


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--cores", default="0,1", help="the CPUs taskset gives the run (default 0,1)")
    ap.add_argument("--write", action="store_true", help=f"append the figure to {OUT.name}")
    ap.add_argument("--keep", action="store_true", help="keep the clone and its log")
    a = ap.parse_args(argv)
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=REPO, capture_output=True,
                            text=True, check=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=REPO,
                           capture_output=True, text=True).stdout.strip()
    if dirty:
        print(f"ci_time: the work tree has uncommitted changes; the clone runs {commit} as committed",
              file=sys.stderr)
    shared = REPO.parent / "shared"
    if not shared.is_dir():
        print(f"ci_time: no shared/ beside the checkout ({shared}): CI runs with a copy of it", file=sys.stderr)
        return 2
    root = Path(tempfile.mkdtemp(prefix=f"ci_time.{commit}."))
    clone = root / "main"
    subprocess.run(["git", "clone", "-q", str(REPO), str(clone)], check=True)
    shutil.copytree(shared, root / "shared")
    home = root / "home"
    home.mkdir()
    env = dict(os.environ, HOME=str(home), CI="true")
    env.pop("BUSIZER_BUILD", None)
    log = root / "ci.log"
    ncores = len(a.cores.split(","))
    print(f"ci_time: {commit} in {clone}, taskset -c {a.cores}, log {log}", flush=True)
    t0 = time.monotonic()
    with open(log, "w") as fh:
        rc = subprocess.run(["taskset", "-c", a.cores, "bash", ".ci/run"], cwd=clone, env=env,
                            stdin=subprocess.DEVNULL, stdout=fh, stderr=subprocess.STDOUT).returncode
    seconds = time.monotonic() - t0
    text = log.read_text(errors="replace")
    closing = [ln.strip("= ") for ln in text.splitlines() if re.search(r"\d+ (passed|failed)", ln)]
    summary = closing[-1] if closing else "no pytest closing line"
    print(f"| commit | cores | wall | exit | pytest |\n|---|---|---|---|---|\n"
          f"| {commit} | {ncores} | {seconds / 60:.1f} min ({seconds:.0f} s) | {rc} | {summary} |")
    if a.write:
        new = not OUT.exists()
        with open(OUT, "a", newline="") as fh:
            w = csv.DictWriter(fh, fieldnames=FIELDS)
            if new:
                w.writeheader()
            w.writerow({"commit": commit, "cores": ncores, "seconds": f"{seconds:.0f}", "exit": rc,
                        "summary": summary, "date": time.strftime("%Y-%m-%d")})
        print(f"ci_time: appended to {OUT}")
    if a.keep or rc:
        print(f"ci_time: the clone and its log are kept in {root}")
    else:
        shutil.rmtree(root, ignore_errors=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
