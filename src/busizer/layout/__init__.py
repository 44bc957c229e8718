"""gdstk layout generator for busizer cells (see generator.py for the style)."""
from .cells import CELL_NAMES, LAYOUT_CELLS, build_cell, build_library, circuit, gds_name  # noqa: F401
from .report import area_report  # noqa: F401,E402
