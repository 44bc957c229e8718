"""The busizer 16-track cell template (rail plan A), in integer nanometres.

Rows are 16 router tracks high (met1 horizontal pitch of the sky130hd
routing grid), cells are whole sites wide. VGND runs on the bottom edge,
VPWR on the top edge; both rails straddle the cell edge (li1 + met1, like
sky130_fd_sc_hd) so cells abut in R0 and MX and two rows share a rail.
A narrow n-well band lies under VPWR for the pFETs; the rest of the cell is
p-well for the nMOS rows.

Every constant is either fixed by the project (track count, site width,
router grid) or derived from a named design rule.
"""
from __future__ import annotations

from .rules import GRID_NM, R

# --- fixed by the project / router grid ---------------------------------
SITE_NAME = "busizer_site"
TRACK_PITCH = 340             # met1 horizontal track pitch of the sky130hd grid
TRACKS = 16
CELL_HEIGHT = TRACKS * TRACK_PITCH          # 5440
SITE_WIDTH = 460                            # = li1/met2 vertical pitch
PIN_X_PITCH = SITE_WIDTH                    # li1 vertical tracks: offset 0.23, pitch 0.46
PIN_X_OFFSET = SITE_WIDTH // 2
PIN_Y_OFFSET = TRACK_PITCH // 2             # met1 horizontal tracks: offset 0.17
# Pin access (what the template promises the router): every signal pin is a
# vertical li1 stub centred on an li1 track (x = PIN_X_OFFSET + k * PIN_X_PITCH)
# that covers at least PIN_MIN_TRACKS met1 track crossings
# (y = PIN_Y_OFFSET + k * TRACK_PITCH), and at one of them at least a router
# via (L1M1) clears the cell's other met1 by m1.2. A pin whose net has a met1
# track in the cell carries that met1 as a second pin shape (met1.pin), so the
# via may land on it. Internal met1 (and the PC pin) lies only on those same
# met1 tracks; the edge tracks are the rails'.
PIN_MIN_TRACKS = 2
PIN_MAX_STUB_TRACKS = 4       # longest stub the generator tries (search bound)


def met1_tracks() -> list[int]:
    """y of the met1 tracks a cell may use: the router's tracks whose mcon pad
    (m1.4 across the track) clears the met1 rails by m1.2."""
    pad_hy = R("ct.1") // 2 + R("m1.4")
    lo = RAIL_MET1_WIDTH // 2 + R("m1.2") + pad_hy
    return [PIN_Y_OFFSET + k * TRACK_PITCH for k in range(TRACKS)
            if lo <= PIN_Y_OFFSET + k * TRACK_PITCH <= CELL_HEIGHT - lo]

# --- rails ---------------------------------------------------------------
RAIL_LI_WIDTH = R("li.1")                   # li1 rail, centred on the cell edge
RAIL_MET1_WIDTH = 480                       # met1 rail, centred on the edge (as hd)
RAIL_MCON_PITCH = SITE_WIDTH                # mcons on the rails at every site centre
RAIL_MCON_OFFSET = PIN_X_OFFSET

# --- keep-outs from the cell edge so that any two cells abut clean --------
def half_up(v: int) -> int:
    """Half of a spacing rule, rounded up onto the manufacturing grid."""
    return -(-v // (2 * GRID_NM)) * GRID_NM


EDGE_DIFF = half_up(R("difftap.3"))         # 135: diff/tap to any cell edge
EDGE_POLY = half_up(R("poly.2"))            # 105
EDGE_LI = half_up(R("li.3"))                # 85
EDGE_LVTN = half_up(R("lvtn.2"))            # 190
EDGE_NPC = half_up(R("npc.2"))              # 135
EDGE_M1 = half_up(R("m1.2"))                # 70

# --- wells and implants ---------------------------------------------------
# n-well band: 5 tracks (1.70 um) under VPWR, full cell width, extended by
# (nwell.1 - site)/2 beyond the left, right and top edges so that even a
# one-site cell carries a legal (>= nwell.1 wide) well and neighbours merge.
NWELL_TRACKS = 5
NWELL_BOTTOM = CELL_HEIGHT - NWELL_TRACKS * TRACK_PITCH   # 3740
NWELL_OVERHANG = (R("nwell.1") - SITE_WIDTH) // 2         # 190
# Logic cells: nsdm over [0, NWELL_BOTTOM], psdm over [NWELL_BOTTOM, H],
# both exactly the cell width (neighbours' bands touch and merge).
IMPLANT_SPLIT = NWELL_BOTTOM
# Tap cell: its implants match every other cell at all four edges (nsdm
# along the VGND edge, psdm along the VPWR edge, the band split inside the
# neighbours' uniform regions), so no implant shapes meet corner to corner
# across an abutment. Inside, a psdm island holds the p-tap and an nsdm
# island the n-tap:
#   nsdm [0, TAP_EDGE_IMPLANT]            edge strip (>= nsd.1)
#   psdm [TAP_EDGE_IMPLANT, TAP_IMPLANT_SPLIT]          p-tap island
#   nsdm [TAP_IMPLANT_SPLIT, H - TAP_EDGE_IMPLANT]      n-tap island
#   psdm [H - TAP_EDGE_IMPLANT, H]        edge strip (>= psd.1)
TAP_EDGE_IMPLANT = max(R("nsd.1"), R("psd.1"))
TAP_IMPLANT_SPLIT = CELL_HEIGHT // 2
assert NWELL_BOTTOM - TAP_IMPLANT_SPLIT >= R("psd.2")    # p island vs neighbours' psdm
assert TAP_IMPLANT_SPLIT < NWELL_BOTTOM < CELL_HEIGHT - TAP_EDGE_IMPLANT

# --- tap cells ---------------------------------------------------------------
# LU.2/LU.3: every diff within 15 um of a tap -> tap cells at most 2 x 15 um
# apart minus a cell; the recommended placer distance (as hd) is 14 um.
TAP_MAX_PITCH = 2 * R("LU.2") - 2 * SITE_WIDTH
TAP_RECOMMENDED_DISTANCE = 14000


def sites(width_nm: int) -> int:
    """Number of sites a width needs (rounded up)."""
    return -(-width_nm // SITE_WIDTH)


# --- generator search bounds (not dimensions) ------------------------------
# nMOS finger widths the generator tries, as multiples of the minimum width
# (difftap.2), widest first.
FINGER_CAP_MULTIPLES = (8, 6, 4, 3, 2, 1)
# Horizontal positions of the columns tried per placement (pin stubs on
# the router's grid depend on where the columns fall against it).
PLACE_X_SHIFTS = 3
# Track assignment: dead ends backed out of per greedy order before giving up.
ROUTE_BACKTRACK = 10
# Row-offset combinations tried per cell width.
PLACE_MAX_OFFSET_COMBOS = 400
# Two nMOS rows: skip splits whose longer row exceeds half the one-row
# length by more than this many columns.
SPLIT_SLACK_COLS = 2
# Row plans (row count, finger width, split of the nMOS strips) tried per
# cell, narrowest first.
PLACE_MAX_CANDIDATES = 32
# Row frames tried besides each plan's own: the frame its devices would
# have at least this wide (narrow devices drawn in a taller frame route in
# fewer columns; layout.generator._floored).
FRAME_W_FLOORS = (840,)
# Two nMOS rows: splits are enumerated over at most this many strips.
SPLIT_MAX_UNITS = 12
