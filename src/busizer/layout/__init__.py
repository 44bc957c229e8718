"""gdstk layout generator for busizer cells (see generator.py for the style)."""
from .cells import CELL_NAMES, PREFIX, build_cell, build_library, gds_name  # noqa: F401
