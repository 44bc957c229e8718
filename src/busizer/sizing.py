"""Sizing record: the widths the CDL and the layout are drawn with.

Defaults now; the sizing loop varies them. Integer nanometres.
"""
from __future__ import annotations

from dataclasses import dataclass


@dataclass(frozen=True)
class Sizing:
    tree_w_nm: int = 840      # nfet_01v8_lvt tree switches (W >= 420: model bins, diff/tap.2)
    latch_n_w_nm: int = 420   # cross-coupled nfet_01v8 pull-downs to VGND
    load_p_w_nm: int = 840    # cross-coupled pfet_01v8 loads from PC
    l_nm: int = 150           # every device: minimum drawn length (poly.1a)


DEFAULT = Sizing()


# Drive strengths of the PFAL cells: the sizing record each is drawn and
# netlisted with ("pfal_buf_1" is x1, "pfal_buf_2" is x2). x2 doubles every
# width: the tree, the latch pull-downs and the pFET loads.
DRIVES: dict[int, Sizing] = {
    1: DEFAULT,
    2: Sizing(tree_w_nm=2 * DEFAULT.tree_w_nm, latch_n_w_nm=2 * DEFAULT.latch_n_w_nm,
              load_p_w_nm=2 * DEFAULT.load_p_w_nm, l_nm=DEFAULT.l_nm),
}
