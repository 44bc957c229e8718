"""The sizing loop (`busizer size`): widths searched on post-layout energy,
settling and area. point.py evaluates one sizing (draw, extract, simulate),
search.py walks the space and picks, report.py writes the CSV, the PNG and
the start-versus-chosen table."""
from .point import Point, evaluate
from .search import size_cells

__all__ = ["Point", "evaluate", "size_cells"]
