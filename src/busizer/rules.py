"""SKY130 design-rule table and GDS layer map used by the layout generator.

Every dimension the generator draws with comes from here: each entry names
the SkyWater rule it encodes (as printed in the Magic tech file / KLayout
sign-off deck of the open PDK) and holds its value in integer nanometres on
the 5 nm manufacturing grid. Layout code asks for rules by name
(``R("poly.2")``); it never carries bare dimensions.

Derived quantities that combine several rules (pitches, pad sizes) are built
in ``busizer.layout`` from these entries, with the rule names spelled out.
"""
from __future__ import annotations

from dataclasses import dataclass

GRID_NM = 5  # x.1b: every vertex on the 5 nm grid


@dataclass(frozen=True)
class Rule:
    name: str       # kit rule name, e.g. "poly.1a"
    value_nm: int   # integer nanometres, multiple of GRID_NM
    what: str       # short description (what is measured)


_RULES: tuple[Rule, ...] = (
    # --- n-well -----------------------------------------------------------
    Rule("nwell.1", 840, "min nwell width"),
    Rule("nwell.2a", 1270, "min nwell spacing (merge if closer)"),
    # --- diffusion / tap --------------------------------------------------
    Rule("difftap.1", 150, "min diff/tap width"),
    Rule("difftap.2", 420, "min transistor width (nfet_01v8, *_lvt, pfet)"),
    Rule("difftap.2.sc", 360, "min nfet_01v8 width inside areaid.sc (extracts special_nfet)"),
    Rule("difftap.3", 270, "min diff/tap spacing"),
    Rule("difftap.8", 180, "nwell enclosure of p+ diff"),
    Rule("difftap.9", 340, "n+ diff spacing to nwell"),
    Rule("difftap.10", 180, "nwell enclosure of n+ tap"),
    Rule("difftap.11", 130, "p+ tap spacing to nwell"),
    # --- poly -------------------------------------------------------------
    Rule("poly.1a", 150, "min poly width = min gate length"),
    Rule("poly.2", 210, "min poly spacing"),
    Rule("poly.4", 75, "poly (non-gate) spacing to diff"),
    Rule("poly.5", 55, "poly spacing to tap"),
    Rule("poly.7", 250, "diff extension beyond gate (S/D direction)"),
    Rule("poly.8", 130, "poly endcap beyond diff"),
    # --- implants / threshold adjust ---------------------------------------
    Rule("nsd.1", 380, "min nsdm width"),
    Rule("nsd.2", 380, "min nsdm spacing"),
    Rule("nsd.5a", 125, "nsdm enclosure of n+ diff/tap"),
    Rule("psd.1", 380, "min psdm width"),
    Rule("psd.2", 380, "min psdm spacing"),
    Rule("psd.5a", 125, "psdm enclosure of p+ diff/tap"),
    Rule("nsd.10b", 70110, "min n+ tap area [nm^2]"),
    Rule("psd.10b", 70110, "min p+ tap area [nm^2]"),
    Rule("lvtn.1a", 380, "min lvtn width"),
    Rule("lvtn.2", 380, "min lvtn spacing"),
    Rule("lvtn.3b", 415, "non-lvt gate to lvtn edge, S/D direction"),
    Rule("lvtn.4b", 180, "lvtn enclosure of lvt gate"),
    Rule("npc.1", 270, "min npc width"),
    Rule("npc.2", 270, "min npc spacing"),
    Rule("npc.enc", 100, "npc enclosure of poly licon (Magic NPC generation: grow 0.1)"),
    # --- licon ------------------------------------------------------------
    Rule("licon.1", 170, "licon size (square)"),
    Rule("licon.2", 170, "licon spacing"),
    Rule("licon.4", 90, "licon on diff spacing to npc"),
    Rule("licon.5a", 40, "diff enclosure of licon"),
    Rule("licon.5c", 60, "diff enclosure of licon, one direction"),
    Rule("licon.7", 120, "tap enclosure of licon, one direction"),
    Rule("licon.8", 50, "poly enclosure of licon"),
    Rule("licon.8a", 80, "poly enclosure of licon, one direction"),
    Rule("licon.9", 235, "poly licon spacing to p+ diff (licon.9 + psdm.5a)"),
    Rule("licon.11", 55, "diff licon spacing to gate"),
    Rule("licon.14", 190, "poly licon spacing to diff"),
    # --- li1 --------------------------------------------------------------
    Rule("li.1", 170, "min li1 width"),
    Rule("li.3", 170, "min li1 spacing"),
    Rule("li.5", 80, "li1 enclosure of licon, one direction"),
    Rule("li.6", 56100, "min li1 area [nm^2]"),
    # --- mcon -------------------------------------------------------------
    Rule("ct.1", 170, "mcon size (square)"),
    Rule("ct.2", 190, "mcon spacing"),
    Rule("ct.4", 0, "li1 enclosure of mcon"),
    # --- met1 -------------------------------------------------------------
    Rule("m1.1", 140, "min met1 width"),
    Rule("m1.2", 140, "min met1 spacing"),
    Rule("m1.4", 30, "met1 enclosure of mcon"),
    Rule("m1.5", 60, "met1 enclosure of mcon, one direction"),
    Rule("m1.6", 83000, "min met1 area [nm^2]"),
    # --- latch-up ---------------------------------------------------------
    Rule("LU.2", 15000, "max distance n-diff to p-tap"),
    Rule("LU.3", 15000, "max distance p-diff to n-tap"),
)

RULES: dict[str, Rule] = {r.name: r for r in _RULES}


def R(name: str) -> int:
    """Value of the named rule in nanometres (or nm^2 for area rules)."""
    return RULES[name].value_nm


def _check_grid() -> None:
    for r in _RULES:
        if r.value_nm % GRID_NM:
            raise ValueError(f"rule {r.name} = {r.value_nm} nm is off the {GRID_NM} nm grid")


_check_grid()


@dataclass(frozen=True)
class Layer:
    name: str
    layer: int
    datatype: int

    @property
    def spec(self) -> tuple[int, int]:
        return (self.layer, self.datatype)


_LAYERS: tuple[Layer, ...] = (
    Layer("nwell", 64, 20),
    Layer("nwell.pin", 64, 16),
    Layer("nwell.label", 64, 5),
    Layer("pwell.pin", 122, 16),
    Layer("pwell.label", 64, 59),
    Layer("diff", 65, 20),
    Layer("tap", 65, 44),
    Layer("poly", 66, 20),
    Layer("licon1", 66, 44),
    Layer("npc", 95, 20),
    Layer("li1", 67, 20),
    Layer("li1.pin", 67, 16),
    Layer("li1.label", 67, 5),
    Layer("mcon", 67, 44),
    Layer("met1", 68, 20),
    Layer("met1.pin", 68, 16),
    Layer("met1.label", 68, 5),
    Layer("nsdm", 93, 44),
    Layer("psdm", 94, 20),
    Layer("lvtn", 125, 44),
    Layer("hvtp", 78, 44),
    Layer("areaid.sc", 81, 4),
    Layer("prBoundary", 235, 4),
)

LAYERS: dict[str, Layer] = {ly.name: ly for ly in _LAYERS}


def L(name: str) -> tuple[int, int]:
    """(layer, datatype) of a named layer."""
    return LAYERS[name].spec
