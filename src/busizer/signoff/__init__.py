"""Sign-off harness: batch DRC (Magic, KLayout), extraction, LVS (netgen),
ngspice transients and the not-a-kit-cell check.

Every check takes absolute paths and a top cell, runs its tool in batch in
build/signoff/<check>/<top>/<key of its inputs>/, writes build/reports/<top>.<check>.txt and
returns a CheckResult (passed, count, seconds, details, report). Pass/fail
always comes from parsed reports, never from exit codes.
"""
from .common import CheckResult
from .klayout_drc import klayout_drc
from .lvs import lvs
from .magic import extract, magic_drc, magic_drc_extract
from .no_kit_cell import no_kit_cell
from .spice import (run_ngspice, sim_pfal, sim_static, write_pfal_bench,
                    write_static_bench)
from . import mutate

__all__ = ["CheckResult", "magic_drc", "klayout_drc", "extract", "magic_drc_extract", "lvs",
           "run_ngspice", "write_static_bench", "write_pfal_bench", "sim_static", "sim_pfal",
           "no_kit_cell", "mutate"]
