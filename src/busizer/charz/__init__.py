"""Characterisation of the extracted cells under the four-phase power clock:
energy per cycle, settling, swing, reset residue, input capacitance,
leakage, and a functional check per input vector (see core, bench, clock)."""
from .clock import CORNERS, RAMPS, VDD, FourPhaseClock  # noqa: F401
from .core import Result, characterise, load_results, run_all, summary_table  # noqa: F401
from .cellmodel import cell_model  # noqa: F401
from .netlists import available_cells, extracted_netlist  # noqa: F401
