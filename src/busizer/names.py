"""Cell names as the kit writes them: ``<library>__<cell>_<drive>``.

One library name for every cell (``busizer``), so that one LEF, one
Liberty per corner and one Verilog file hold the whole library, as
``sky130_fd_sc_hd`` does. The logic family is the first word of the cell
part (``busizer__pfal_xor2_1``; phase 2 adds ``busizer__ecrl_xor2_1``);
static and interface cells carry none (``busizer__inv_1``,
``busizer__conv_1``). Every cell has a drive suffix; fillers and decaps
name their width in sites there, as the kit's ``fill_1``/``decap_4`` do.

Inside busizer a cell is known by its short name, the part after the
double underscore (``pfal_xor2_1``, ``tap_1``).
"""
from __future__ import annotations

LIBRARY = "busizer"
SEP = "__"


def full(short: str) -> str:
    """'pfal_xor2_1' -> 'busizer__pfal_xor2_1'."""
    return f"{LIBRARY}{SEP}{short}"


def short(name: str) -> str:
    """'busizer__pfal_xor2_1' -> 'pfal_xor2_1' (a short name is returned as it is)."""
    return name[len(LIBRARY) + len(SEP):] if name.startswith(LIBRARY + SEP) else name


def split_drive(short_name: str) -> tuple[str, int]:
    """'pfal_xor2_1' -> ('pfal_xor2', 1); 'decap_8' -> ('decap', 8)."""
    head, _, tail = short_name.rpartition("_")
    if not head or not tail.isdigit():
        raise ValueError(f"cell name {short_name!r} has no drive suffix")
    return head, int(tail)


def pfal(base: str, drive: int = 1) -> str:
    """('xor2', 1) -> 'pfal_xor2_1'."""
    return f"pfal_{base}_{drive}"


def pfal_base(name: str) -> tuple[str, int] | None:
    """'busizer__pfal_buf_2' or 'pfal_buf_2' -> ('buf', 2); None if not a PFAL name."""
    s = short(name)
    if not s.startswith("pfal_"):
        return None
    try:
        head, drive = split_drive(s)
    except ValueError:
        return None
    return head[len("pfal_"):], drive
