"""DRC gates just past their limits, on generated layout: a spacing and a
width one grid step under their rules fail both decks at the place they were
made, the same edits exactly at the rules pass; a cell of an abutment array
shifted by one grid step fails; a routed block with one shape moved fails.

Each damage is found by rule name and position, so a report that fails for
some other reason does not count. Several damages share one copy (one run
of each deck) where the reports tell them apart by position.
"""
from __future__ import annotations

import os
import re
import xml.etree.ElementTree as ET
from pathlib import Path

import gdstk
import pytest

from conftest import need_tool, record

from busizer.layout.arrays import abutment_array, tap_row
from busizer.layout.cells import cell_width_nm, gds_name
from busizer.layout.geom import NM
from busizer.rules import GRID_NM, R, L
from busizer.signoff import klayout_drc, magic_drc, mutate

STEP = GRID_NM * NM          # one grid step, um
CELL = "pfal_buf_1"
MET1 = L("met1")
M1_WIDTH = R("m1.1") * NM    # both decks: Magic "met1.1", KLayout "m1.1"
M1_SPACE = R("m1.2") * NM    # Magic "met1.2", KLayout "m1.2"
# the same rule in each deck's words
MAGIC_RULE = {"m1.1": "(met1.1)", "m1.2": "(met1.2)"}


# the checkout's build folder, where `make library` left its records
OUTER_BUILD = os.environ.get("BUSIZER_BUILD")


@pytest.fixture(scope="module")
def own_build(tmp_path_factory):
    """A build folder of this module's own: no other test shares its runs."""
    d = tmp_path_factory.mktemp("gates_drc")
    with pytest.MonkeyPatch.context() as mp:
        mp.setenv("BUSIZER_BUILD", str(d / "build"))
        yield d


# ---------------------------------------------------------------- reading the reports

Box = tuple[float, float, float, float]


def _overlaps(a: Box, b: Box, grow: float = STEP) -> bool:
    return (a[0] - grow <= b[2] and b[0] - grow <= a[2]
            and a[1] - grow <= b[3] and b[1] - grow <= a[3])


def magic_marks(r) -> list[tuple[str, Box]]:
    """(rule text, box in um) of every error Magic listed."""
    out = []
    for why, boxes in r.details["boxes"].items():
        for b in boxes:
            x0, y0, x1, y1 = map(float, b.split())
            out.append((why, (x0, y0, x1, y1)))
    return out


_TRANS = {"r0": lambda x, y: (x, y), "r90": lambda x, y: (-y, x),
          "r180": lambda x, y: (-x, -y), "r270": lambda x, y: (y, -x),
          "m0": lambda x, y: (x, -y), "m45": lambda x, y: (y, x),
          "m90": lambda x, y: (-x, y), "m135": lambda x, y: (-y, -x)}


def _placements(root) -> dict[str, list]:
    """Each report cell's transformations into the top cell (KLayout reports an
    item in the cell where it occurs, in that cell's coordinates)."""
    parents: dict[str, list[tuple[str, str]]] = {}
    for c in root.find("cells").findall("cell"):
        name = (c.findtext("name") or "").strip()
        refs = c.find("references")
        parents[name] = [((r.findtext("parent") or "").strip(), (r.findtext("trans") or "").strip())
                         for r in (refs.findall("ref") if refs is not None else [])]

    def up(name):
        if not parents.get(name):
            return [lambda x, y: (x, y)]
        out = []
        for parent, trans in parents[name]:
            code, mag, disp = trans.split()
            assert mag == "*1", trans
            dx, dy = map(float, disp.split(","))
            rot = _TRANS[code]
            for outer in up(parent):
                out.append(lambda x, y, rot=rot, dx=dx, dy=dy, outer=outer:
                           outer(*(lambda u, v: (u + dx, v + dy))(*rot(x, y))))
        return out
    return {n: up(n) for n in parents}


def klayout_marks(r) -> list[tuple[str, Box]]:
    """(category, bounding box in top-cell um) of every item of both KLayout
    reports, once for each placement of the cell it was found in."""
    out = []
    for tag in ("mr", "pin"):
        root = ET.parse(r.details[f"{tag}_report"]).getroot()
        place = _placements(root)
        for it in root.iter("item"):
            cat = (it.findtext("category") or "").strip().replace("'", "")
            cell = (it.findtext("cell") or "").strip()
            nums = [float(v) for v in re.findall(r"-?\d+(?:\.\d+)?(?:e-?\d+)?",
                                                  " ".join(v.text or "" for v in it.iter("value")))]
            for f in place.get(cell, [lambda x, y: (x, y)]):
                pts = [f(x, y) for x, y in zip(nums[0::2], nums[1::2])]
                xs, ys = [p[0] for p in pts], [p[1] for p in pts]
                out.append((f"{tag}:{cat}", (min(xs), min(ys), max(xs), max(ys))))
    return out


# ---------------------------------------------------------------- a generated cell, damaged

def _bbox(p) -> Box:
    (x0, y0), (x1, y1) = p.bounding_box()
    return tuple(round(v, 3) for v in (x0, y0, x1, y1))


def _windows(lo: float, hi: float, width: float, blocked: list[tuple[float, float]],
             clearance: float, n: int) -> list[float]:
    """n left edges of x windows [x, x + width] inside [lo, hi], each at least
    `clearance` from every blocked x range and from each other."""
    found: list[float] = []
    x = lo
    while x + width <= hi + 1e-9 and len(found) < n:
        taken = blocked + [(f, f + width) for f in found]
        if all(x + width + clearance <= a - 1e-9 or x >= b + clearance - 1e-9 for a, b in taken):
            found.append(round(x, 3))
        x += STEP
    assert len(found) == n, f"no room for {n} windows of {width} um in [{lo}, {hi}]"
    return found


def damage_cell(gds: Path, top: str, out: Path):
    """Four met1 edits of the generated cell inside `top` (a tap row):

    - the VGND rail notched between two of its contacts, leaving one grid step
      under m1.1; a second notch leaving exactly m1.1;
    - the lowest route above VGND grown down towards the rail, to one grid
      step under m1.2; a second growth to exactly m1.2.

    Returns (expected, clean): {what: (rule, box)} of the damages just past
    the rules and {what: box} of the edits at the rules, in top coordinates."""
    name = gds_name(CELL)
    lib = gdstk.read_gds(str(gds))
    cells = {c.name: c for c in lib.cells}
    c = cells[name]
    ox, oy = next(r for r in cells[top].references if r.cell.name == name).origin
    width = cell_width_nm(c) * NM
    met1 = [_bbox(p) for p in c.polygons if (p.layer, p.datatype) == MET1]
    rail = min((b for b in met1 if b[0] <= 0 and b[2] >= width - 1e-9), key=lambda b: b[1])
    mcons = sorted(_bbox(p) for p in c.polygons if (p.layer, p.datatype) == L("mcon")
                   and p.bounding_box()[0][1] >= rail[1] and p.bounding_box()[1][1] <= rail[3])
    assert len(mcons) >= 4, "the VGND rail has too few contacts to notch between"

    # notches: between contacts 0/1 and 2/3, as long as the spacing rule (so
    # the notch's own walls are legal) and clear of m1.4/m1.5 around the contacts
    notch_len = M1_SPACE + 2 * STEP
    cuts, expected, clean = [], {}, {}
    for k, (what, left) in enumerate((("width one step under m1.1", M1_WIDTH - STEP),
                                      ("width at m1.1", M1_WIDTH))):
        a, b = mcons[2 * k][2], mcons[2 * k + 1][0]
        assert b - a >= notch_len + 2 * R("m1.5") * NM, "contacts too close to notch between"
        x0 = round((a + b - notch_len) / 2 / STEP) * STEP
        box = ((x0, rail[1] + left), (x0 + notch_len, rail[3] + STEP))
        cuts.append(box)
        neck = (ox + x0, oy + rail[1], ox + x0 + notch_len, oy + rail[1] + left)
        if left < M1_WIDTH:
            expected[what] = ("m1.1", neck)
        else:
            clean[what] = neck

    # growths: the lowest route above the rail, extended down over two windows
    # clear of every other met1 shape between it and the rail
    routes = [b for b in met1 if b[1] > rail[3] and round(b[3] - b[1], 3) == M1_WIDTH]
    route = min(routes, key=lambda b: b[1])
    others = [b for b in met1 if b != route and b != rail and b[1] < route[3] and b[3] > rail[3]]
    grow_w = M1_WIDTH + 12 * STEP
    xs = _windows(route[0], route[2], grow_w, [(b[0], b[2]) for b in others], M1_SPACE + 2 * STEP, 2)
    adds = []
    for x0, (what, gap) in zip(xs, (("spacing one step under m1.2", M1_SPACE - STEP),
                                    ("spacing at m1.2", M1_SPACE))):
        adds.append(((x0, rail[3] + gap), (x0 + grow_w, route[3])))
        between = (ox + x0, oy + rail[3], ox + x0 + grow_w, oy + rail[3] + gap)
        if gap < M1_SPACE:
            expected[what] = ("m1.2", between)
        else:
            clean[what] = between
    mutate.reshape(gds, name, *MET1, out, add=adds, cut=cuts)
    # the rail's pin shape is notched with it: a pin is part of the metal it marks
    mutate.reshape(out, name, *L("met1.pin"), out, cut=cuts)
    return expected, clean


@pytest.fixture(scope="module")
def damaged_cell(own_build):
    gds, top = tap_row(CELL, outdir=own_build / "cell", rows=1)
    out = own_build / "cell" / "damaged.gds"
    expected, clean = damage_cell(gds, top, out)
    return out, top, expected, clean


def run_deck(deck: str, gds, top) -> tuple[bool, list[tuple[str, Box]]]:
    """(passed, marks) of one deck on one copy."""
    if deck == "magic":
        need_tool("magic")
        r = magic_drc(gds, top)
        assert r.details["complete"], r.details["errors"]
        return r.passed, magic_marks(r)
    need_tool("klayout")
    r = klayout_drc(gds, top, threads=1)
    assert not r.details["errors"], r.details["errors"]
    return r.passed, klayout_marks(r)


def in_deck(deck: str, rule: str) -> str:
    """The rule as the deck's report names it."""
    return MAGIC_RULE[rule] if deck == "magic" else f"mr:{rule}"


@pytest.fixture(scope="module")
def cell_runs(damaged_cell):
    """One run of each deck on the damaged copy, shared by the tests below."""
    gds, top, _, _ = damaged_cell
    memo = {}

    def get(deck):
        if deck not in memo:
            memo[deck] = run_deck(deck, gds, top)
        return memo[deck]
    return get


DECKS = ("magic", "klayout")


@pytest.mark.parametrize("rule", ["m1.1", "m1.2"])
@pytest.mark.parametrize("deck", DECKS)
def test_cell_one_step_under_rule_fails(cell_runs, damaged_cell, deck, rule, kit):
    """The edit one grid step under the rule is reported, by rule and place."""
    passed, marks = cell_runs(deck)
    _, _, expected, _ = damaged_cell
    assert not passed
    (what, (_, box)), = [(w, e) for w, e in expected.items() if e[0] == rule]
    hits = [m for m in marks if in_deck(deck, rule) in m[0] and _overlaps(m[1], box)]
    assert hits, f"{deck}: {what} ({rule} at {box}) not reported; report: {marks}"


@pytest.mark.parametrize("deck", DECKS)
def test_cell_edits_at_rule_pass(cell_runs, damaged_cell, deck, kit):
    """The same edits exactly at the rules are not reported, and the deck
    reports nothing but the damages made."""
    _, marks = cell_runs(deck)
    _, _, expected, clean = damaged_cell
    assert len(clean) == 2
    for what, box in clean.items():
        hits = [m for m in marks if _overlaps(m[1], box)]
        assert not hits, f"{deck}: {what} (at the rule) reported: {hits}"
    stray = [m for m in marks if not any(in_deck(deck, rule) in m[0] and _overlaps(m[1], box)
                                         for rule, box in expected.values())]
    assert not stray, f"{deck}: errors that are not the damages made: {stray}"


# ---------------------------------------------------------------- an abutment array, one cell shifted

ARRAY_CELL = "inv_1"


@pytest.fixture(scope="module")
def array(own_build):
    return abutment_array([ARRAY_CELL], outdir=own_build / "array", topname="abut_gate")


def shift_two(gds, top, out):
    """Shift one placement right and another left by one grid step: each leaves
    a one-step gap on one side and overlaps its neighbour on the other.
    Returns the x of the two gaps."""
    name = gds_name(ARRAY_CELL)
    lib = gdstk.read_gds(str(gds))
    t = next(c for c in lib.cells if c.name == top)
    refs = [r for r in t.references if r.cell.name == name]
    assert len(refs) >= 7
    gaps = []
    for k, dx in ((len(refs) // 2 - 1, STEP), (len(refs) - 2, -STEP)):
        area, = refs[k].get_polygons(layer=L("areaid.sc")[0], datatype=L("areaid.sc")[1])
        (x0, y0), (x1, y1) = area.bounding_box()
        x = x0 if dx > 0 else x1
        gaps.append((x - STEP, y0 - M1_SPACE, x + STEP, y1 + M1_SPACE))
        gds = mutate.move_reference(gds, top, name, k, dx, 0, out)
    return gaps


@pytest.mark.parametrize("deck", DECKS)
def test_abutment_array_passes(array, deck, kit):
    gds, top = array
    passed, marks = run_deck(deck, gds, top)
    assert passed and not marks, marks


@pytest.mark.parametrize("deck", DECKS)
def test_abutment_array_cell_shifted_one_step_fails(array, own_build, deck, kit):
    """Both gaps are reported (m1.2 between the rails, at the gap) and nothing
    is reported away from the two shifted boundaries."""
    gds, top = array
    out = own_build / "array" / "shifted.gds"
    gaps = shift_two(gds, top, out)
    passed, marks = run_deck(deck, out, top)
    assert not passed
    for gap in gaps:
        assert [m for m in marks if in_deck(deck, "m1.2") in m[0] and _overlaps(m[1], gap)], \
            f"{deck}: no m1.2 at the gap {gap}: {marks}"
    # a rule's marker reaches at most its distance beyond the gap
    near = max(R(r) for r in ("m1.2", "li.3", "nsd.2", "psd.2")) * NM
    stray = [m for m in marks if not any(_overlaps(m[1], g, grow=near) for g in gaps)]
    assert not stray, f"{deck}: errors away from the shifted boundaries: {stray}"


# ---------------------------------------------------------------- a routed block, one route moved

def move_route_toward_neighbour(gds: Path, top: str, out: Path, gap_to: float = M1_SPACE - STEP
                               ) -> tuple[Box, Box]:
    """Move a straight horizontal met1 route up until it is `gap_to` from its
    neighbour above (by default one grid step under m1.2; at m1.2 for the case
    just inside). The route is the one whose nearest metal above is nearest
    while still farther than m1.2 (so that the move to m1.2 is a real move)
    and faces it over at least a rule's length; nothing else above comes
    closer, corners included.

    Returns the moved route's box (after the move) and the gap's box."""
    lib = gdstk.read_gds(str(gds))
    t = next(c for c in lib.cells if c.name == top)
    metal = [_bbox(p) for p in t.get_polygons(layer=MET1[0], datatype=MET1[1])]
    best = None
    for p in t.paths:
        sp = p.spine()
        if ((p.layers[0], p.datatypes[0]) != MET1 or len(sp) != 2 or abs(sp[0][1] - sp[1][1]) > 1e-9
                or abs(p.widths()[0][0] - M1_WIDTH) > 1e-9):
            continue
        r = _bbox(p.to_polygons()[0])
        # all metal above within a rule's reach sideways: the move comes closer to each
        above = [b for b in metal if b[1] > r[3] + 1e-9 and b[0] < r[2] + M1_SPACE and b[2] > r[0] - M1_SPACE]
        if not above:
            continue
        g = min(round(b[1] - r[3], 3) for b in above)
        facing = [b for b in above if round(b[1] - r[3], 3) == g
                  and min(b[2], r[2]) - max(b[0], r[0]) >= M1_SPACE]
        if g > M1_SPACE + 1e-9 and facing and (best is None or g < best[0]):
            best = (g, r, facing[0])
    assert best, f"no horizontal met1 route farther than m1.2 from its neighbour above in {top}"
    g, r, b = best
    dy = round(g - gap_to, 3)
    mutate.move_shape(gds, top, *MET1, ((r[0] + r[2]) / 2, (r[1] + r[3]) / 2), 0, dy, out)
    moved = (r[0], r[1] + dy, r[2], r[3] + dy)
    gap = (max(b[0], r[0]), moved[3], min(b[2], r[2]), b[1])
    return moved, gap


@pytest.fixture(scope="module")
def demo_block(own_build):
    """The record of the demo block `make library` routed (the unmoved block
    is clean: test_pnr.py)."""
    with pytest.MonkeyPatch.context() as mp:
        if OUTER_BUILD is None:
            mp.delenv("BUSIZER_BUILD", raising=False)
        else:
            mp.setenv("BUSIZER_BUILD", OUTER_BUILD)
        return record("block.bz_demo")


@pytest.fixture(scope="module")
def moved_block(own_build, demo_block):
    """A copy of the merged block GDS with one route moved one grid step under m1.2."""
    out = own_build / "block_moved.gds"
    moved, gap = move_route_toward_neighbour(Path(demo_block["paths"]["block_gds"]), demo_block["top"], out)
    return out, demo_block["top"], moved, gap


@pytest.fixture(scope="module")
def block_at_rule(own_build, demo_block):
    """The same route moved to exactly m1.2 from the same neighbour."""
    out = own_build / "block_at_rule.gds"
    moved, gap = move_route_toward_neighbour(Path(demo_block["paths"]["block_gds"]), demo_block["top"], out,
                                             gap_to=M1_SPACE)
    return out, demo_block["top"], moved, gap


@pytest.mark.parametrize("deck", DECKS)
def test_block_with_a_route_moved_to_the_rule_passes(block_at_rule, deck, kit):
    """Exactly m1.2 from its neighbour, the moved route is not reported, and
    neither deck reports anything else on the block."""
    gds, top, moved, gap = block_at_rule
    assert round(gap[3] - gap[1], 3) == M1_SPACE
    passed, marks = run_deck(deck, gds, top)
    near = [m for m in marks if _overlaps(m[1], moved, grow=M1_SPACE)]
    assert not near, f"{deck}: the route at m1.2 from its neighbour {gap} reported: {near}"
    assert passed and not marks, f"{deck}: {marks}"


@pytest.mark.parametrize("deck", DECKS)
def test_block_with_a_route_moved_fails(moved_block, deck, kit):
    gds, top, moved, gap = moved_block
    passed, marks = run_deck(deck, gds, top)
    assert not passed
    assert [m for m in marks if in_deck(deck, "m1.2") in m[0] and _overlaps(m[1], gap)], \
        f"{deck}: no m1.2 between the moved route and its neighbour {gap}: {marks}"
    stray = [m for m in marks if not _overlaps(m[1], moved, grow=M1_SPACE)]
    assert not stray, f"{deck}: errors away from the moved route: {stray}"
