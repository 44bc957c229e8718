"""What the block flow reads from its tools' reports, as plain functions of
their text, so that every verdict can be tried on a synthetic report."""
from __future__ import annotations

import re


def route_violations(report_text: str, log_text: str = "") -> int:
    """Detailed-route violations: one per "violation type:" entry of the
    router's DRC report (an empty or missing report means none), cross-checked
    with the router's last "Number of violations = N" in its log; the larger
    count wins, so neither source can hide the other's violations."""
    n = sum(1 for line in report_text.splitlines() if "violation type" in line)
    logged = re.findall(r"Number of violations = (\d+)", log_text)
    return max(n, int(logged[-1])) if logged else n


def antenna_nets(report_text: str) -> list[str]:
    """Nets with an antenna violation in check_antennas' report file.

    Each net is a block that begins "Net: <name>", then its gate pins
    ("  Pin:   inst/pin (cell)"), layers ("    Layer: met1") and ratios
    ("      Required ratio: ... (Gate area) (VIOLATED)"). Without -verbose only
    violating nets are written; a net counts once whatever it violates."""
    bad, net = [], None
    for line in report_text.splitlines():
        m = re.match(r"Net:\s+(\S+)", line)
        if m:
            net = m.group(1)
        elif "(VIOLATED)" in line and net is not None and (not bad or bad[-1] != net):
            bad.append(net)
    return bad


def antenna_violations(report_text: str, log_text: str = "") -> int:
    """Violating nets: the report's, cross-checked with the checker's
    "Found N net violations." in the log (the larger wins)."""
    n = len(antenna_nets(report_text))
    logged = re.findall(r"Found (\d+) net violations\.", log_text)
    return max(n, int(logged[-1])) if logged else n


def merge_errors(stdout: str) -> int:
    """merge_gds.py's "BZ_MERGE errors N" (empty or orphan cells); -1 when the
    script never got that far."""
    m = re.search(r"BZ_MERGE errors (\d+)", stdout)
    return int(m.group(1)) if m else -1
