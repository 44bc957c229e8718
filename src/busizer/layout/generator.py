"""Cell generator: transistor circuit -> DRC-clean gdstk cell on the busizer template.

Layout style (all numbers come from ``busizer.rules`` / ``busizer.template``):

* Device rows: one or two nMOS rows ("n0" above the VGND rail, "n1" above
  n0's gate contacts, both in the p-well, diff tops aligned) and one pMOS row
  ("p", in the n-well band, bottoms aligned, below the VPWR rail). Gates are
  vertical poly, diffusion strips horizontal; nMOS gate contacts above their
  diffusion, pMOS gate contacts below. ``plan_frame`` stacks the rows from
  the rules and rejects plans that do not fit the template.
* Devices of one model are chained into diffusion strips along Euler trails
  of the (net = vertex, device = edge) multigraph; lvt and standard devices
  never share a strip. Devices wider than a row allows are split into equal
  parallel fingers (LVS merges them).
* The generator tries one nMOS row, then two nMOS rows (every split of the
  nMOS strips, the largest strip also cut at each of its nodes, finger
  widths from wide to narrow), the pMOS strips as given and mirrored, and
  row offsets; it keeps the narrowest cell that routes (search bounds in
  ``busizer.template``).
* Everything sits on a column grid of pitch ``COL`` (li.1 + li.3):
  S/D contacts on even columns, gates on odd columns of a strip. Each
  terminal owns its column in its row, so its li1 strap runs vertically;
  straps of the rows stacked in one column stay li.3 apart. Internal series
  nodes that no other device uses get no contact.
* Nets are joined on the router's horizontal met1 tracks
  (y = T.PIN_Y_OFFSET + k * T.TRACK_PITCH, the edge tracks left to the
  rails): a minimum-width line with an L1M1-sized pad at each mcon. Every
  net with terminals in more than one column gets one track; each
  terminal's li1 strap runs to its net's track and drops an mcon (two straps
  of one net in neighbouring columns, closer than ct.1 + ct.2, share one
  mcon through an li1 bridge). Pads on neighbouring tracks keep m1.2 along
  the track. Terminals on a rail net in the rail's row run straight to
  their rail, as do rail terminals of another row whose column is free down
  (up) to the rail; the others are bridged by one rail terminal that runs to
  the rail and to the net's track.
* Pins (what ``busizer.template`` promises the router): each signal pin
  is an li1 stub on an li1 track (x = T.PIN_X_OFFSET + k * T.PIN_X_PITCH)
  over at least T.PIN_MIN_TRACKS met1 tracks, joined to its net by li1
  overlap (at least li.1) or by an mcon on the net's track, with at least
  one crossing where a router via clears the cell's other met1 by m1.2; a
  pin net's met1 track is drawn as a met1 pin shape as well.
  The columns are tried at a few horizontal positions inside the cell so
  that stubs find room.
* Multi-gate cells (the full adder) try, besides one row, one gate per
  nMOS row side by side (``_stacked_gates``).
* Tracks are assigned greedily in three net orders, with a little backtracking
  (T.ROUTE_BACKTRACK).
"""
from __future__ import annotations

import bisect
import dataclasses
import functools
import itertools
from dataclasses import dataclass, field

from ..netlist import NFET_LVT, Circuit, Device
from ..rules import GRID_NM, R
from .. import template as T
from .geom import Drawer

POWER_LOWER = "VGND"
POWER_UPPER = "VPWR"
RAILS = {"lower": POWER_LOWER, "upper": POWER_UPPER}
BULK_NETS = {"VPB", "VNB"}
DUAL_SUFFIX = "_N"          # the false rail of a dual-rail signal

# ---------------------------------------------------------------------------
# Derived dimensions (each spelled out in the rules it combines)
# ---------------------------------------------------------------------------
LICON = R("licon.1")
HL = LICON // 2                                   # half contact
# column pitch: li1 straps side by side (li.1 + li.3). Two mcons of one net
# on one track must be ct.1 + ct.2 apart, which the router checks.
COL = R("li.1") + R("li.3")                       # 340
CT_MIN_PITCH = R("ct.1") + R("ct.2")              # 360
SD_ENC_X = HL + R("licon.5a")                     # diff beyond S/D contact centre (x)
SD_ENC_Y = R("licon.5c")                          # diff beyond contact stack (y)
CT_PITCH = LICON + R("licon.2")                   # contacts in a stack
MAX_GATE_L = 2 * (COL - HL - R("licon.11"))       # longest gate fitting one column pair
# first/last S/D column centre from the cell edge
COL_MARGIN = T.EDGE_DIFF + SD_ENC_X               # 260
# lowest nMOS diff bottom: contact li (licon.5c + li.5 below the stack) must
# clear the li1 rail by li.3
NDIFF_BOTTOM_MIN = T.RAIL_LI_WIDTH // 2 + R("li.3") + R("li.5") - R("licon.5c")
LVT_DIFF_BOTTOM_MIN = T.EDGE_LVTN + R("lvtn.4b")  # lvtn edge stays EDGE_LVTN from the edge
PDIFF_TOP_MAX = T.CELL_HEIGHT - NDIFF_BOTTOM_MIN
# poly contact pad
PC_POLY_HX = HL + R("licon.8")
PC_POLY_EY = R("licon.8a")
PC_LI_EY = R("li.5")
PC_PAD_LI_H = LICON + 2 * PC_LI_EY                # 330 -> li.6 area 170*330
assert R("li.1") * PC_PAD_LI_H >= R("li.6")
# met1 on the router's horizontal tracks (pitch T.TRACK_PITCH): a minimum
# width line (m1.1) with an mcon pad at each contact (m1.5 along the track,
# m1.4 across it, as the kit's L1M1 via)
M1_LINE_W = R("m1.1")
M1_PAD_HX = HL + R("m1.5")                        # 145
M1_PAD_HY = HL + R("m1.4")                        # 115
M1_MIN_LEN = -(-R("m1.6") // (M1_LINE_W * GRID_NM)) * GRID_NM     # a line alone meets m1.6
# pads on neighbouring tracks are closer than m1.2 vertically, so they must
# clear each other along the track
assert T.TRACK_PITCH - 2 * M1_PAD_HY < R("m1.2")
M1_PAD_CLEAR = 2 * M1_PAD_HX + R("m1.2")          # 430
assert T.TRACK_PITCH - M1_PAD_HY - M1_LINE_W // 2 >= R("m1.2")   # pad vs neighbouring line
TRACKS_PER_STUB = T.PIN_MIN_TRACKS
# rules the router reads in its inner loops
LI1 = R("li.1")
LI3 = R("li.3")
M12 = R("m1.2")
RAIL_LI_CLEAR = T.RAIL_LI_WIDTH // 2 + LI3        # a non-rail strap's lowest point
# straps of two nets in one column, both running to their tracks: the lower
# one's track pad (+- HL) stays li.3 below the upper one's
STRAP_TRACK_GAP = 2 * HL + LI3


def stack_geom(y0: int, y1: int) -> tuple[int, int, int]:
    """Contact stack in a diff column [y0, y1]: (bottom, count, height)."""
    avail = (y1 - y0) - 2 * SD_ENC_Y
    n = max(1, (avail + R("licon.2")) // CT_PITCH)
    stack = n * LICON + (n - 1) * R("licon.2")
    yb = (y0 + SD_ENC_Y + (avail - stack) // 2) // GRID_NM * GRID_NM
    return yb, n, stack


class LayoutError(RuntimeError):
    pass


def _snap_down(v: int) -> int:
    return (v // GRID_NM) * GRID_NM


# ---------------------------------------------------------------------------
# Placement data
# ---------------------------------------------------------------------------
# Device rows, bottom to top: "n0" (nMOS above the VGND rail), optionally
# "n1" (a second nMOS row, also in the p-well), and "p" (pMOS in the n-well
# band under the VPWR rail). nMOS rows carry their gate contacts above their
# diffusion, the pMOS row below.
ROW_INDEX = {"n0": 0, "n1": 1, "p": 2}
RAIL_OF_ROW = {"n0": POWER_LOWER, "p": POWER_UPPER}
RAIL_ROW = {net: row for row, net in RAIL_OF_ROW.items()}


@dataclass
class Strip:
    nets: list[str]                     # S/D nets, len = len(devices)+1
    devices: list[Device]
    start: int = 0                      # column of nets[0] (row-local)

    @property
    def ncols(self) -> int:
        return 2 * len(self.devices) + 1


@dataclass(slots=True)
class Terminal:
    side: str                           # row: "n0" | "n1" | "p"
    col: int                            # absolute column
    net: str
    kind: str                           # "sd" | "g"
    to_rail: bool = False
    to_track: bool = False
    pin_only: bool = False
    join: bool = False                  # meets a same-net terminal of another row in this column
    h: int = 0                          # diff height at an S/D column
    base: tuple[int, int] = (0, 0)      # li1 extent of the terminal itself
    contact: bool = True                # False: internal series node, no contact drawn


@dataclass
class Row:
    side: str
    strips: list[Strip] = field(default_factory=list)
    offset: int = 0                     # column offset of the row

    @property
    def ncols(self) -> int:
        if not self.strips:
            return 0
        last = self.strips[-1]
        return last.start + last.ncols


def row_from_strips(side: str, strips: list[Strip]) -> Row:
    row = Row(side)
    col = 0
    for st in strips:
        row.strips.append(Strip(list(st.nets), list(st.devices), col))
        col += st.ncols + 1              # one empty column between strips (difftap.3)
    return row


def strips_ncols(strips: list[Strip]) -> int:
    return sum(st.ncols for st in strips) + max(len(strips) - 1, 0)


# ---------------------------------------------------------------------------
# Euler-trail chaining
# ---------------------------------------------------------------------------
def euler_strips(devices: list[Device]) -> list[Strip]:
    """Cover the devices with the fewest diffusion strips (Euler trails)."""
    if not devices:
        return []
    devs = sorted(devices, key=lambda d: d.name)
    edges: list[tuple[str, str, Device | None]] = [(d.s, d.d, d) for d in devs]
    nets = sorted({n for e in edges for n in e[:2]})
    comp = {n: n for n in nets}

    def find(n):
        while comp[n] != n:
            comp[n] = comp[comp[n]]
            n = comp[n]
        return n

    for a, b, _ in edges:
        comp[find(a)] = find(b)
    groups: dict[str, list[str]] = {}
    for n in nets:
        groups.setdefault(find(n), []).append(n)
    strips: list[Strip] = []
    for members in sorted(groups.values(), key=lambda m: min(m)):
        mset = set(members)
        cedges = [e for e in edges if e[0] in mset]
        deg = {n: 0 for n in members}
        for a, b, _ in cedges:
            deg[a] += 1
            deg[b] += 1
        odd = sorted(n for n in members if deg[n] % 2)
        all_edges = list(cedges) + [(odd[i], odd[i + 1], None) for i in range(0, len(odd), 2)]
        adj: dict[str, list[int]] = {n: [] for n in members}
        for i, (a, b, _) in enumerate(all_edges):
            adj[a].append(i)
            if b != a:
                adj[b].append(i)
        used = [False] * len(all_edges)
        ptr = {n: 0 for n in members}
        start = odd[0] if odd else min(members)
        vstack, estack = [start], []
        vpath, epath = [], []
        while vstack:
            v = vstack[-1]
            while ptr[v] < len(adj[v]) and used[adj[v][ptr[v]]]:
                ptr[v] += 1
            if ptr[v] < len(adj[v]):
                ei = adj[v][ptr[v]]
                used[ei] = True
                a, b, _ = all_edges[ei]
                vstack.append(b if a == v else a)
                estack.append(ei)
            else:
                vpath.append(vstack.pop())
                if estack:
                    epath.append(estack.pop())
        vpath.reverse()
        epath.reverse()
        # rotate the circuit so that it starts right after a dummy edge
        m = len(epath)
        dummies = [i for i, ei in enumerate(epath) if all_edges[ei][2] is None]
        if dummies:
            k = dummies[0] + 1
            vpath = vpath[k:-1] + vpath[:k] + [vpath[k]]
            epath = epath[k:] + epath[:k]
        cur_nets = [vpath[0]]
        cur_devs: list[Device] = []
        for i in range(m):
            dv = all_edges[epath[i]][2]
            if dv is None:
                if cur_devs:
                    strips.append(Strip(cur_nets, cur_devs))
                cur_nets, cur_devs = [vpath[i + 1]], []
            else:
                cur_devs.append(dv)
                cur_nets.append(vpath[i + 1])
        if cur_devs:
            strips.append(Strip(cur_nets, cur_devs))
    return strips


def model_strips(devices: list[Device]) -> list[Strip]:
    """Euler strips, one model after the other (lvt and standard never share a strip)."""
    groups: dict[str, list[Device]] = {}
    for d in devices:
        groups.setdefault(d.model, []).append(d)
    out: list[Strip] = []
    for model in sorted(groups):
        out += euler_strips(groups[model])
    return out


def build_row(side: str, devices: list[Device]) -> Row:
    return row_from_strips(side, model_strips(devices))


def reverse_strips(strips: list[Strip]) -> list[Strip]:
    """The same strips in mirrored order (right to left)."""
    return [Strip(st.nets[::-1], st.devices[::-1]) for st in strips[::-1]]


def cut_strip(st: Strip, i: int) -> tuple[Strip, Strip]:
    """Split a strip at its S/D node i (0 < i < len(devices)); the node is in both."""
    return Strip(st.nets[:i + 1], st.devices[:i]), Strip(st.nets[i:], st.devices[i:])


def finger(devices: list[Device], cap: int) -> list[Device]:
    """Split every device wider than cap into equal parallel fingers (LVS merges them)."""
    out = []
    for d in devices:
        if d.w_nm <= cap:
            out.append(d)
            continue
        n = -(-d.w_nm // cap)
        while d.w_nm % (n * GRID_NM):
            n += 1
        w = d.w_nm // n
        if w < R("difftap.2"):
            raise LayoutError(f"{d.name}: fingers of W={w} < difftap.2")
        out += [dataclasses.replace(d, name=f"{d.name}_f{k}", w_nm=w) for k in range(n)]
    return out


# ---------------------------------------------------------------------------
# Terminals and channel routing
# ---------------------------------------------------------------------------
def _incidence(circ: Circuit) -> dict[str, int]:
    cnt: dict[str, int] = {}
    for d in circ.devices:
        for n in (d.d, d.g, d.s):
            cnt[n] = cnt.get(n, 0) + 1
    return cnt


def row_terminals(row: Row, circ: Circuit, inc: dict[str, int]) -> list[Terminal]:
    out = []
    ports = set(circ.ports)
    for st in row.strips:
        for i, net in enumerate(st.nets):
            local = (1 if i > 0 else 0) + (1 if i < len(st.devices) else 0)
            if net not in ports and net not in RAIL_ROW and inc.get(net, 0) == local:
                continue                 # internal node wholly inside this diffusion
            h = max(st.devices[j].w_nm for j in (i - 1, i) if 0 <= j < len(st.devices))
            out.append(Terminal(row.side, row.offset + st.start + 2 * i, net, "sd", h=h))
        for i, dv in enumerate(st.devices):
            out.append(Terminal(row.side, row.offset + st.start + 2 * i + 1, dv.g, "g"))
    return out


@dataclass
class Stub:
    """A pin's li1 stub on the router's grid: x on an li1 track, [lo, hi] over >= 2 met1 tracks."""
    x: int
    lo: int
    hi: int
    mcon_y: int | None                   # the stub's own mcon on the net's track (None: joined by li1)
    access: list[int]                    # met1 track ys where a router via lands clear of our met1


@dataclass
class Geo:
    """Horizontal geometry of one placement: column centres and cell width (nm)."""
    x0: int
    width: int

    def cx(self, col: int) -> int:
        return self.x0 + col * COL


@dataclass
class Routing:
    terms: list[Terminal]
    tracks: dict[str, int]               # net -> track index
    spans: dict[str, tuple[int, int]]    # net -> (x0, x1) of its met1 line (nm)
    mcons: dict[str, list[int]] = field(default_factory=dict)   # net -> mcon xs on its track
    bridges: dict[str, list[tuple[int, int]]] = field(default_factory=dict)  # net -> li1 joins on its track
    stubs: dict[str, Stub] = field(default_factory=dict)        # pin net -> li1 stub
    geo: Geo | None = None


def _between(terms_in_col: list[Terminal], net: str) -> bool:
    """True if another net's terminal sits between two of net's terminals in one column."""
    idx = sorted(ROW_INDEX[t.side] for t in terms_in_col if t.net == net)
    return any(t.net != net and idx[0] < ROW_INDEX[t.side] < idx[-1] for t in terms_in_col)


def _plan(ch: _Channel, bridges: dict[str, Terminal], forced: set[str]) -> tuple[dict, dict]:
    """Decide rail/track/pin roles. Returns (net -> channel terminals, net -> needs track)."""
    chan: dict[str, list[Terminal]] = {}
    for t in ch.terms:
        t.to_track = t.pin_only = t.join = False
        t.to_rail = id(t) in ch.railed
        if not t.to_rail or bridges.get(t.net) is t:
            chan.setdefault(t.net, []).append(t)
    need: dict[str, bool] = {}
    for net, ts in chan.items():
        cols = {t.col for t in ts}
        need[net] = len(cols) > 1 or net in forced or (len(ts) > 1 and _between(ch.bycol[ts[0].col], net))
        for t in ts:
            if need[net]:
                t.to_track = True
            elif len(ts) == 1:
                t.pin_only = not t.to_rail
            else:                         # terminals of one column: li joins them
                t.join = True
    return chan, need


class _Channel:
    """Terminals being routed, with what every horizontal placement and
    every round of forced nets shares: the terminals by column, those whose
    li1 runs to a rail, the bridge choices (None: a far-side rail terminal
    that no rail terminal can bridge), and the plans already found to leave
    some net without a track."""

    def __init__(self, terms: list[Terminal], track_ys: list[int]):
        self.terms = terms
        self.track_ys = tuple(track_ys)
        self.bycol: dict[int, list[Terminal]] = {}
        for t in terms:
            self.bycol.setdefault(t.col, []).append(t)
        direct = _direct_to_rail(terms, self.bycol)
        self.railed = {id(t) for t in terms if RAIL_OF_ROW.get(t.side) == t.net or id(t) in direct}
        choices = []
        for net, row in sorted(RAIL_ROW.items()):
            far = [t for t in terms if t.net == net and t.side != row and id(t) not in direct]
            if far:
                near = [t for t in terms if t.net == net and t.side == row]
                if not near:
                    self.combos = None
                    break
                choices.append([(net, t) for t in near])
        else:
            self.combos = list(itertools.product(*choices))
        # (forced nets, bridge choice): whether a plan leaves a net without a
        # track does not depend on the horizontal placement
        self.dead: set[tuple[frozenset[str], int]] = set()
        # (forced nets, bridge choice) -> track searches already run (_assign_tracks)
        self.searched: dict[tuple[frozenset[str], int], dict] = {}

    def hopeless(self, forced: set[str]) -> bool:
        """After routing failed from forced: did it fail before looking at any
        horizontal geometry (every plan leaves some net without a track)?"""
        return self.combos is None or all((frozenset(forced), i) in self.dead for i in range(len(self.combos)))


def route_channel(terms: list[Terminal], track_ys: list[int], forced: set[str],
                  geos: list[Geo] | None = None, pins: set[str] = frozenset()) -> Routing | None:
    """Choose bridges for far-side rail nets, assign tracks and place pin stubs; None if it fails.

    A pin whose stub cannot join its net by li1 alone is given a track (its
    stub then drops an mcon on it) and the channel is routed again. geos are
    the horizontal placements of the columns in the cell to try, in order.
    """
    if geos is None:
        geos = [Geo(COL_MARGIN, 2 * COL_MARGIN + (max((t.col for t in terms), default=0)) * COL)]
    return _route_channel(_Channel(terms, track_ys), forced, geos, pins)


def _route_channel(ch: _Channel, forced: set[str], geos: list[Geo], pins: set[str]) -> Routing | None:
    """route_channel over terminals already gathered in a _Channel."""
    if ch.combos is None:
        return None
    for geo in geos:
        rt = _route_geo(ch, set(forced), geo, pins)
        if rt is not None:
            rt.geo = geo
            return rt
    return None


def _route_geo(ch: _Channel, forced, geo, pins) -> Routing | None:
    for _ in range(len(pins) + 1):
        rt = _route_once(ch, forced, geo)
        if rt is None:
            return None
        if not pins:
            return rt
        stubs, missing = _place_stubs(rt, ch.track_ys, geo, pins)
        if not missing:
            rt.stubs = stubs
            return rt
        if missing <= forced:
            return None
        forced |= missing
    return None


def _direct_to_rail(terms: list[Terminal], bycol: dict[int, list[Terminal]]) -> set[int]:
    """ids of rail-net terminals outside their rail's row whose column is free
    of other nets between them and the rail: their li1 runs straight to it."""
    out = set()
    for t in terms:
        if t.net not in RAIL_ROW or t.side == RAIL_ROW[t.net]:
            continue
        me = ROW_INDEX[t.side]
        lower = t.net == POWER_LOWER
        if all(o.net == t.net for o in bycol[t.col]
               if (ROW_INDEX[o.side] < me if lower else ROW_INDEX[o.side] > me)):
            out.add(id(t))
    return out


def _route_once(ch: _Channel, forced, geo) -> Routing | None:
    for i, combo in enumerate(ch.combos):
        key = (frozenset(forced), i)
        if key in ch.dead:
            continue
        chan, need = _plan(ch, dict(combo), forced)
        options = _track_options(ch, chan, need)
        if options is None:
            ch.dead.add(key)
            continue
        res = _assign_tracks(chan, ch.track_ys, geo, options, ch.searched.setdefault(key, {}))
        if res is not None:
            tracks, spans, mcons, bridges = res
            return Routing(ch.terms, tracks, spans, mcons, bridges)
    return None


def li_interval(t: Terminal, y_track: int | None = None) -> tuple[int, int]:
    """Vertical extent of a terminal's li1 strap (own contacts, rail, track)."""
    lo, hi = t.base
    if t.to_rail:
        if t.net == POWER_LOWER:
            lo = -T.RAIL_LI_WIDTH // 2
        else:
            hi = T.CELL_HEIGHT + T.RAIL_LI_WIDTH // 2
    if y_track is not None:
        lo, hi = min(lo, y_track - HL), max(hi, y_track + HL)
    return lo, hi


def met1_line(xs: list[int], geo: Geo) -> tuple[int, int]:
    """x extent of a net's met1 line through its mcons: pads at both ends, at
    least M1_MIN_LEN long (m1.6), kept EDGE_M1 inside the cell."""
    lo, hi = min(xs) - M1_PAD_HX, max(xs) + M1_PAD_HX
    short = M1_MIN_LEN - (hi - lo)
    if short > 0:
        lo -= _snap_up(short // 2)
        hi = lo + M1_MIN_LEN
    if lo < T.EDGE_M1:
        lo, hi = T.EDGE_M1, T.EDGE_M1 + max(hi - lo, M1_MIN_LEN)
    if hi > geo.width - T.EDGE_M1:
        hi = geo.width - T.EDGE_M1
        lo = min(lo, hi - M1_MIN_LEN)
    return lo, hi


def _snap_up(v: int) -> int:
    return -(-v // GRID_NM) * GRID_NM


def _mcon_pair_ok(xs: list[int]) -> bool:
    """mcons of one net on one track: ct.2 apart (or the same contact)."""
    s = sorted(set(xs))
    return all(b - a >= CT_MIN_PITCH for a, b in zip(s, s[1:]))


def _mcons_and_bridges(xs: list[int]) -> tuple[list[int], list[tuple[int, int]]]:
    """Straps of one net in neighbouring columns (closer than ct.1 + ct.2)
    share one mcon: an li1 bridge on the track joins the second to the first."""
    keep: list[int] = []
    bridges = []
    prev = None
    for x in sorted(set(xs)):
        if keep and x - keep[-1] < CT_MIN_PITCH:
            bridges.append((prev, x))
        else:
            keep.append(x)
        prev = x
    return keep, bridges


def li_rects(terms: list[Terminal], tracks: dict[str, int], track_ys: list[int], geo: Geo,
             bridges: dict[str, list[tuple[int, int]]] | None = None):
    """(x0, x1, lo, hi, net) of every terminal's li1 strap (and track bridge) as drawn."""
    bycol: dict[int, list[Terminal]] = {}
    for t in terms:
        bycol.setdefault(t.col, []).append(t)
    out = []
    for t in sorted(terms, key=lambda t: (ROW_INDEX[t.side], t.col)):
        yt = track_ys[tracks[t.net]] if t.to_track else None
        lo, hi = li_interval(t, yt)
        if t.join:                   # reach up to the next same-net terminal in this column
            above = [o for o in bycol[t.col] if o.net == t.net and ROW_INDEX[o.side] > ROW_INDEX[t.side]]
            if above:
                o = min(above, key=lambda o: ROW_INDEX[o.side])
                hi = max(hi, o.base[0])
        x = geo.cx(t.col)
        out.append((x - HL, x + HL, lo, hi, t.net))
    for net, bs in sorted((bridges or {}).items()):
        yt = track_ys[tracks[net]]
        out += [(a - HL, b + HL, yt - HL, yt + HL, net) for a, b in bs]
    return out


def _track_options(ch: _Channel, chan, need):
    """The geometry-free half of track assignment, shared by every horizontal
    placement of one plan: (net -> the tracks it can take whatever the
    other nets do, in order of preference; pairs (a, b) whose straps share
    a column with a's below b's, so a's track must sit STRAP_TRACK_GAP
    below b's), or None if some net can take no track at all.

    A strap running to track y covers its own extent and [y - HL, y + HL]:
    its li1 checks against the straps of its column split into a range of
    tracks for the net alone and, where both straps run to tracks, a gap
    between the two nets' tracks.
    """
    track_ys, bycol = ch.track_ys, ch.bycol
    rail_hi = T.CELL_HEIGHT - RAIL_LI_CLEAR
    options: dict[str, list[int]] = {}
    below: set[tuple[str, str]] = set()
    for n in chan:
        if not need[n]:
            continue
        ylo, yhi = track_ys[0], track_ys[-1]
        for t in chan[n]:
            if not t.to_track:
                continue
            lo, hi = li_interval(t)
            if not t.to_rail:
                if lo < RAIL_LI_CLEAR or hi > rail_hi:
                    return None
                ylo, yhi = max(ylo, RAIL_LI_CLEAR + HL), min(yhi, rail_hi - HL)
            me = ROW_INDEX[t.side]
            for o in bycol[t.col]:
                if o.net == n or ROW_INDEX[o.side] == me:
                    continue
                olo, ohi = li_interval(o)
                if ROW_INDEX[o.side] < me:
                    if ohi + LI3 > lo:
                        return None
                    ylo = max(ylo, ohi + LI3 + HL)
                    if o.to_track:
                        below.add((o.net, n))
                else:
                    if hi + LI3 > olo:
                        return None
                    yhi = min(yhi, olo - LI3 - HL)
        ys = [sum(t.base) // 2 for t in chan[n]]
        natural = sum(ys) // len(ys)
        options[n] = [k for k in _by_distance(track_ys, natural) if ylo <= track_ys[k] <= yhi]
        if not options[n]:
            return None
    return options, below


@functools.cache
def _by_distance(track_ys: tuple[int, ...], y: int) -> list[int]:
    """Track indices, nearest to y first (ties: lower index)."""
    return sorted(range(len(track_ys)), key=lambda k: (abs(track_ys[k] - y), k))


# What one net's track asks of another's (bits, combined): keep at least
# STRAP_TRACK_GAP under it or over it, not the same track, not a neighbour
KEEP_UNDER = 1
KEEP_OVER = KEEP_UNDER << 1
NOT_SAME = KEEP_OVER << 1
NOT_NEXT = NOT_SAME << 1


@functools.cache
def _blocked_masks(track_ys: tuple[int, ...]) -> list[list[int]]:
    """[relation bits][track km] -> bitmask of the tracks a net so related to
    a net on km cannot take."""
    n = len(track_ys)
    not_under = [sum(1 << j for j, y in enumerate(track_ys) if yk - y < STRAP_TRACK_GAP) for yk in track_ys]
    not_over = [sum(1 << j for j, y in enumerate(track_ys) if y - yk < STRAP_TRACK_GAP) for yk in track_ys]
    out = []
    for r in range(NOT_NEXT << 1):
        row = []
        for km in range(n):
            m = 0
            if r & KEEP_UNDER:
                m |= not_under[km]
            if r & KEEP_OVER:
                m |= not_over[km]
            if r & NOT_SAME:
                m |= 1 << km
            if r & NOT_NEXT:
                m |= 1 << km + 1
                if km:
                    m |= 1 << km - 1
            row.append(m)
        out.append(row)
    return out


def _assign_tracks(chan, track_ys, geo: Geo, options, searched: dict):
    """Greedy track assignment with per-column li1 stacking and met1/mcon checks.

    Tracks are the router's horizontal met1 tracks between the rails (met1
    over diffusion or poly is harmless); what limits them is li1 in each
    column (the straps stacked in one column stay li.3 apart, non-rail straps
    li.3 from the rails) and met1: lines of two nets on one track m1.2
    apart, mcon pads on neighbouring tracks m1.2 apart. options: what
    _track_options found for this plan.

    The search compares x positions only with each other, so another
    horizontal placement of the same plan whose lines and mcons sit the same
    relative to the columns (most do: only lines clipped at the cell edge
    move differently) gets the same answer: searched keeps the answers per
    relative layout.
    """
    nets = list(options[0])
    xs: dict[str, list[int]] = {}
    brs: dict[str, list[tuple[int, int]]] = {}
    for n in nets:
        xs[n], brs[n] = _mcons_and_bridges([geo.cx(t.col) for t in chan[n] if t.to_track])
    line = {n: met1_line(xs[n], geo) for n in nets}
    key = tuple((line[n][0] - geo.x0, line[n][1] - geo.x0, *(x - geo.x0 for x in xs[n])) for n in nets)
    if key not in searched:
        searched[key] = _search_tracks(chan, track_ys, options, xs, line)
    if searched[key] is None:
        return None
    return dict(searched[key]), dict(line), {n: list(xs[n]) for n in nets}, {n: brs[n] for n in nets if brs[n]}


def _search_tracks(chan, track_ys, options, xs, line) -> dict[str, int] | None:
    """net -> track for the nets of options, or None: the depth-first search
    in three net orders with a budget of dead ends per order."""
    ks_of, below = options
    nets = list(ks_of)
    # lines closer than m1.2 along a track: sweep over the lines by left end
    same = set()
    starts = sorted((line[n], n) for n in nets)
    lefts = [ln[0] for ln, _ in starts]
    for i, ((_, a1), a) in enumerate(starts):
        same.update((a, b) for _, b in starts[i + 1:bisect.bisect_left(lefts, a1 + M12)])
    # pads closer than M1_PAD_CLEAR on neighbouring tracks
    near = set()
    pads = sorted((x, n) for n in nets for x in xs[n])
    pxs = [x for x, _ in pads]
    for i, (x, a) in enumerate(pads):
        near.update((a, b) for _, b in pads[i + 1:bisect.bisect_left(pxs, x + M1_PAD_CLEAR)] if b != a)
    # rel[a][b]: what b's track asks of a's
    rel: dict[str, dict[str, int]] = {n: {} for n in nets}
    for pairs, ab, ba in ((below, KEEP_UNDER, KEEP_OVER), (same, NOT_SAME, NOT_SAME), (near, NOT_NEXT, NOT_NEXT)):
        for a, b in pairs:
            rel[a][b] = rel[a].get(b, 0) | ab
            rel[b][a] = rel[b].get(a, 0) | ba
    masks = _blocked_masks(track_ys)

    def attempt(order):
        placed: dict[str, int] = {}
        budget = [T.ROUTE_BACKTRACK]

        def dfs(i):
            if i == len(order):
                return True
            n = order[i]
            # the tracks the nets placed so far leave n without; the same at
            # every k below (a failed branch undoes itself)
            out = 0
            for m, r in rel[n].items():
                km = placed.get(m)
                if km is not None:
                    out |= masks[r][km]
            for k in ks_of[n]:
                if out >> k & 1:
                    continue
                placed[n] = k
                if dfs(i + 1):
                    return True
                del placed[n]
                budget[0] -= 1
                if budget[0] < 0:
                    return False
            return False

        return placed if dfs(0) else None

    orders = [
        sorted(nets, key=lambda n: (-(line[n][1] - line[n][0]), n)),
        sorted(nets, key=lambda n: (line[n][0], n)),
        sorted(nets, key=lambda n: (-len(chan[n]), n)),
    ]
    tried = set()
    for order in orders:
        if tuple(order) in tried:        # the search is deterministic: same order, same failure
            continue
        tried.add(tuple(order))
        placed = attempt(order)
        if placed is not None:
            return placed
    return None


def _place_stubs(rt: Routing, track_ys: list[int], geo: Geo, pins: set[str]):
    """Put one li1 stub per pin on the router's grid; returns (stubs, pins that need a track)."""
    li = li_rects(rt.terms, rt.tracks, track_ys, geo, rt.bridges)
    met = {k: [] for k in range(len(track_ys))}          # track -> [(x0, x1)] met1 lines
    pads = {k: [] for k in range(len(track_ys))}         # track -> mcon xs
    for n, k in rt.tracks.items():
        met[k].append((*rt.spans[n], n))
        pads[k] += [(x, n) for x in rt.mcons[n]]
    spans = dict(rt.spans)
    mcons = {n: list(v) for n, v in rt.mcons.items()}
    stubs: dict[str, Stub] = {}
    missing: set[str] = set()
    nx = (geo.width - T.PIN_X_OFFSET) // T.PIN_X_PITCH + 1
    grid_x = [T.PIN_X_OFFSET + i * T.PIN_X_PITCH for i in range(nx)
              if T.EDGE_LI + HL <= T.PIN_X_OFFSET + i * T.PIN_X_PITCH <= geo.width - T.EDGE_LI - HL]
    ny = len(track_ys)

    def free(x, k, extra_pad=None, own=None):
        """A router via (L1M1) at (x, track k) clears the cell's met1 by m1.2
        (the pin's own met1 is part of the pin: the via may land on it)."""
        a, b = x - M1_PAD_HX - M12, x + M1_PAD_HX + M12
        if any(lo < b and a < hi for lo, hi, n in met[k] if n != own):
            return False
        for kk in (k - 1, k + 1):
            ps = [p for p, n in pads.get(kk, []) if n != own]
            if extra_pad and extra_pad[0] == kk and extra_pad[2] != own:
                ps.append(extra_pad[1])
            if any(abs(p - x) < M1_PAD_CLEAR for p in ps):
                return False
        return True

    def li_fit(near, x, lo, hi, net):
        """(fits, joins a same-net strap) for an li1 rect [x +- HL] x [lo, hi];
        near: the li1 rects within li.3 of the column [x +- HL]."""
        joined = False
        a, b = x - HL, x + HL
        for (ox0, ox1, olo, ohi, on) in near:
            if on == net and ox0 < b and a < ox1 and min(hi, ohi) - max(lo, olo) >= LI1:
                joined = True            # overlap at least li.1 tall: the union keeps li.1 necks
                continue
            if olo < hi + LI3 and lo < ohi + LI3:
                return False, False
        return True, joined

    for net in sorted(pins):
        k_net = rt.tracks.get(net)
        # candidate stubs, nearest to the net's own li1 first. A stub joins its
        # net by li1 only where it overlaps one of the net's own rects (own_of),
        # else by an mcon on the net's track: leave out those that can do neither.
        mine = [r for r in li if r[-1] == net]
        own_of = {x: [r for r in mine if r[0] < x + HL and x - HL < r[1]] for x in grid_x}
        own = [((ox0 + ox1) // 2, (olo + ohi) // 2) for ox0, ox1, olo, ohi, _ in mine]
        cands = []
        for x in grid_x:
            if own_of[x]:
                k0s = range(ny - TRACKS_PER_STUB + 1)
            elif k_net is not None:
                k0s = range(max(k_net - T.PIN_MAX_STUB_TRACKS + 1, 0), min(k_net, ny - TRACKS_PER_STUB) + 1)
            else:
                continue
            for k0 in k0s:
                d = min((abs(ox - x) + abs(oy - track_ys[k0]) for ox, oy in own), default=0)
                cands += [(n_tr, d, x, k0) for n_tr in range(TRACKS_PER_STUB, min(T.PIN_MAX_STUB_TRACKS, ny - k0) + 1)
                          if own_of[x] or k0 + n_tr > k_net]
        cands.sort()
        # li1 stays as it is while this pin's candidates are tried: per
        # column, the rects that can touch a stub there
        near_of: dict[int, list] = {}
        done = None
        for n_tr, _, x, k0 in cands:
            ks = range(k0, k0 + n_tr)
            lo0, hi0 = track_ys[ks[0]] - HL, track_ys[ks[-1]] + HL
            # the window itself, or stretched to overlap a same-net strap by li.1
            spans_try = [(lo0, hi0)]
            for ox0, ox1, olo, ohi, on in own_of[x]:
                spans_try.append((min(lo0, ohi - LI1), max(hi0, olo + LI1)))
            if x not in near_of:
                near_of[x] = [r for r in li if r[0] < x + HL + LI3 and x - HL < r[1] + LI3]
            for lo, hi in spans_try:
                fits, joined = li_fit(near_of[x], x, lo, hi, net)
                if fits:
                    break
            if not fits:
                continue
            if joined:
                acc = [track_ys[k] for k in ks if free(x, k, own=net)]
                if acc:
                    done = (Stub(x, lo, hi, None, acc), None)
                    break
                continue
            if k_net is None or k_net not in ks:
                continue
            # own mcon on the net's track: extend its met1 line to the stub
            xs_new = mcons[net] + [x]
            if not _mcon_pair_ok(xs_new):
                continue
            line = met1_line(xs_new, geo)
            if any(lo2 < line[1] + M12 and line[0] < hi2 + M12
                   for lo2, hi2, n2 in met[k_net] if n2 != net):
                continue
            if any(abs(p - x) < M1_PAD_CLEAR for kk in (k_net - 1, k_net + 1) for p, _ in pads.get(kk, [])):
                continue
            saved = met[k_net]
            met[k_net] = [sg for sg in met[k_net] if sg[2] != net] + [(*line, net)]
            acc = [track_ys[k] for k in ks if free(x, k, (k_net, x, net), own=net)]
            # the stubs already placed keep an access point
            others_ok = all(any(free(st.x, track_ys.index(y), (k_net, x, net), own=n) for y in st.access)
                            for n, st in stubs.items())
            met[k_net] = saved
            if acc and others_ok:
                done = (Stub(x, lo, hi, track_ys[k_net], acc), (k_net, line, x))
                break
        if done is None:
            if k_net is None:
                missing.add(net)
                continue
            return {}, {net} | missing | set(pins)   # has a track and still no stub: give up
        stub, ext = done
        stubs[net] = stub
        li.append((stub.x - HL, stub.x + HL, stub.lo, stub.hi, net))
        if ext is not None:              # the new met1; the stubs keep only the access it leaves free
            k, line, x = ext
            met[k] = [sg for sg in met[k] if sg[2] != net] + [(*line, net)]
            spans[net] = line
            pads[k].append((x, net))
            mcons[net].append(x)
            for n, st in stubs.items():
                st.access = [y for y in st.access if free(st.x, track_ys.index(y), own=n)]
    if not missing:
        rt.spans, rt.mcons = spans, mcons
    return stubs, missing


@dataclass
class CellSpec:
    name: str                       # gds cell name
    circuit: Circuit
    min_sites: int = 0


def draw_frame(dr: Drawer, width: int, ports: list[str], implants: bool) -> None:
    """Rails, n-well band, implants, areaid, boundary and power labels."""
    H = T.CELL_HEIGHT
    hl, hm = T.RAIL_LI_WIDTH // 2, T.RAIL_MET1_WIDTH // 2
    for y, net in ((0, POWER_LOWER), (H, POWER_UPPER)):
        dr.rect("li1", 0, y - hl, width, y + hl)
        dr.rect("met1", 0, y - hm, width, y + hm)
        x = T.RAIL_MCON_OFFSET
        while x + HL <= width:
            dr.rect("mcon", x - HL, y - HL, x + HL, y + HL)
            x += T.RAIL_MCON_PITCH
        if net in ports:
            dr.rect("met1.pin", 0, y - hm, width, y + hm)
            dr.label("met1.label", net, width // 2 // GRID_NM * GRID_NM, y)
    ov = T.NWELL_OVERHANG
    dr.rect("nwell", -ov, T.NWELL_BOTTOM, width + ov, H + ov)
    if "VPB" in ports:
        dr.rect("nwell.pin", 0, T.NWELL_BOTTOM, width, H)
        dr.label("nwell.label", "VPB", width // 2 // GRID_NM * GRID_NM, (T.NWELL_BOTTOM + H) // 2 // GRID_NM * GRID_NM)
    if "VNB" in ports:
        dr.rect("pwell.pin", 0, 0, width, T.NWELL_BOTTOM)
        dr.label("pwell.label", "VNB", width // 2 // GRID_NM * GRID_NM, T.NWELL_BOTTOM // 2 // GRID_NM * GRID_NM)
    if implants:
        dr.rect("nsdm", 0, 0, width, T.IMPLANT_SPLIT)
        dr.rect("psdm", 0, T.IMPLANT_SPLIT, width, H)
    dr.rect("areaid.sc", 0, 0, width, H)
    dr.rect("prBoundary", 0, 0, width, H)


def draw_fill(name: str, circ: Circuit, nsites: int) -> Drawer:
    dr = Drawer(name)
    # implant bands as in every logic cell, so that neighbours' bands never
    # meet corner to corner across a fill
    draw_frame(dr, nsites * T.SITE_WIDTH, circ.ports, implants=True)
    return dr


def draw_tap(name: str, circ: Circuit) -> Drawer:
    """One-site well tap: p-tap to VGND at the bottom, n-tap to VPWR at the top."""
    width = T.SITE_WIDTH
    H = T.CELL_HEIGHT
    E = T.TAP_EDGE_IMPLANT
    dr = Drawer(name)
    draw_frame(dr, width, circ.ports, implants=False)
    dr.rect("nsdm", 0, 0, width, E)
    dr.rect("psdm", 0, E, width, T.TAP_IMPLANT_SPLIT)
    dr.rect("nsdm", 0, T.TAP_IMPLANT_SPLIT, width, H - E)
    dr.rect("psdm", 0, H - E, width, H)
    xc = T.PIN_X_OFFSET
    # contact centred on the site; tap is exactly the contact wide (licon.7
    # asks only for the one-direction enclosure); its length covers licon.7
    # at both ends and the tap area rule (psd.10b / nsd.10b).
    tap_len = max(LICON + 2 * R("licon.7"), -(-R("psd.10b") // (LICON * GRID_NM)) * GRID_NM)
    tap_ext = -(-(tap_len - LICON) // (2 * GRID_NM)) * GRID_NM
    # each tap sits psd.5a / nsd.5a inside its implant island, next to its rail
    ybot = E + R("psd.5a") + tap_ext                 # p-tap contact bottom
    ytop = H - E - R("nsd.5a") - tap_ext - LICON     # n-tap contact bottom
    assert ytop - tap_ext - R("difftap.10") >= T.NWELL_BOTTOM
    for ylic, rail_y in ((ybot, 0), (ytop, H)):
        dr.rect("licon1", xc - HL, ylic, xc + HL, ylic + LICON)
        dr.rect("tap", xc - HL, ylic - tap_ext, xc + HL, ylic + LICON + tap_ext)
        if rail_y == 0:
            dr.rect("li1", xc - HL, 0, xc + HL, ylic + LICON + R("li.5"))
        else:
            dr.rect("li1", xc - HL, ylic - R("li.5"), xc + HL, H)
    return dr


# Widest pFET finger: the p diffusion stays difftap.8 inside the n-well band.
P_W_MAX = _snap_down(PDIFF_TOP_MAX - T.NWELL_BOTTOM - R("difftap.8"))
# nMOS finger widths tried, widest first (each a multiple of the smallest legal width).
N_W_CAPS = tuple(k * R("difftap.2") for k in T.FINGER_CAP_MULTIPLES)
MAX_OFFSET_COMBOS = T.PLACE_MAX_OFFSET_COMBOS
COL_SLACK_SPLIT = T.SPLIT_SLACK_COLS


@dataclass
class Frame:
    """Vertical plan: diff top and poly-contact bottom of each nMOS row; pMOS row."""
    n_top: dict[str, int]
    n_pc: dict[str, int]
    p_bot: int
    p_pc: int


def _bottom_min(d: Device) -> int:
    return max(NDIFF_BOTTOM_MIN, LVT_DIFF_BOTTOM_MIN) if d.model == NFET_LVT else NDIFF_BOTTOM_MIN


def plan_frame(rows: dict[str, list[Device]]) -> Frame:
    """Stack the rows bottom to top; LayoutError if they do not fit the template."""
    n_top: dict[str, int] = {}
    n_pc: dict[str, int] = {}
    n0 = rows.get("n0", [])
    n_top["n0"] = max((_bottom_min(d) + d.w_nm for d in n0), default=NDIFF_BOTTOM_MIN)
    n_pc["n0"] = n_top["n0"] + R("licon.14")
    top_pad = n_pc["n0"] + LICON + PC_POLY_EY if n0 else n_top["n0"]
    n1 = rows.get("n1", [])
    if n1:
        lvt0 = any(d.model == NFET_LVT for d in n0)
        std0 = any(d.model != NFET_LVT for d in n0)

        def bottom1(d: Device) -> int:
            # n1 gate end caps (poly.8) clear n0's poly pads by poly.2
            b = top_pad + R("poly.2") + R("poly.8")
            if d.model == NFET_LVT:
                if lvt0:       # the two rows' lvtn apart by lvtn.2
                    b = max(b, n_top["n0"] + 2 * R("lvtn.4b") + R("lvtn.2"))
                if std0:       # n0 standard gates lvtn.3b from n1's lvtn
                    b = max(b, n_top["n0"] + R("lvtn.3b") + R("lvtn.4b"))
            elif lvt0:         # n1 standard gate lvtn.3b from n0's lvtn
                b = max(b, n_top["n0"] + R("lvtn.4b") + R("lvtn.3b"))
            return b

        n_top["n1"] = max(bottom1(d) + d.w_nm for d in n1)
        n_pc["n1"] = n_top["n1"] + R("licon.14")
        top_pad = n_pc["n1"] + LICON + PC_POLY_EY
    top_n = max(n_top.values())
    if top_n + R("difftap.9") > T.NWELL_BOTTOM:
        raise LayoutError("nMOS rows reach the n-well (difftap.9)")
    pd = rows.get("p", [])
    p_bot = PDIFF_TOP_MAX - max((d.w_nm for d in pd), default=0)
    if pd and p_bot - R("difftap.8") < T.NWELL_BOTTOM:
        raise LayoutError("pFET too wide for the n-well band; split it into fingers")
    p_pc = p_bot - R("licon.9") - LICON
    if pd and (n0 or n1):
        if top_pad + R("poly.2") > p_pc - PC_POLY_EY:
            raise LayoutError("nMOS and pMOS poly contacts collide (poly.2)")
        top_npc = top_pad - PC_POLY_EY + R("npc.enc")
        if p_pc - R("npc.enc") - top_npc < R("npc.2"):
            raise LayoutError("nMOS and pMOS npc too close (npc.2)")
    return Frame(n_top, n_pc, p_bot, p_pc)


def _floored(rows: dict[str, list[Device]], floor: int) -> dict[str, list[Device]]:
    """The rows as plan_frame sees them with every device at least `floor`
    wide: the frame of wider devices, in which narrow ones are drawn with the
    same diffusion tops (nMOS) and bottoms (pMOS). Narrow devices in the
    tight frame leave the gate contacts and straps where fewer tracks
    route; measured: pfal_xor2 at 0.42 um everywhere took 13 sites in its
    own frame and 11 in the 0.84 um one."""
    if not floor:
        return rows
    return {k: [dataclasses.replace(d, w_nm=max(d.w_nm, floor)) for d in v] for k, v in rows.items()}


class CellLayout:
    """Placement + routing + drawing of one transistor-level cell.

    Tries one nMOS row and two nMOS rows (devices fingered as the rows
    allow), every split of the nMOS strips between the two rows, and row
    offsets; keeps the narrowest cell that routes.
    """

    def __init__(self, spec: CellSpec, max_nrows: int = 2):
        self.spec = spec
        self.circ = spec.circuit
        for d in self.circ.devices:
            if d.l_nm > MAX_GATE_L:
                raise LayoutError(f"{d.name}: L={d.l_nm} > {MAX_GATE_L} not supported")
            if d.w_nm < R("difftap.2"):
                raise LayoutError(f"{d.name}: W={d.w_nm} < difftap.2")
        # the router's met1 tracks between the rails
        self.track_ys: list[int] = T.met1_tracks()
        self.inc = _incidence(self.circ)
        self.forced = {"PC"} & set(self.circ.ports) & set(self.inc)
        self.pins = {p for p in self.circ.ports
                     if p in self.inc and p not in RAIL_ROW and p not in BULK_NETS and p != "PC"}
        best = None
        # one nMOS row first (the bound), then two rows only if narrower. A cell
        # of several gates shares its inputs between them: two rows of mixed
        # gates need more tracks than a row has, so its second row holds a
        # gate of its own (_stacked_gates).
        multi = sum(1 for g in self._groups() if any(d.model == NFET_LVT for d in g)) > 1
        for nrows in range(1, (1 if multi else max_nrows) + 1):
            for cand in self._candidates(nrows)[:T.PLACE_MAX_CANDIDATES]:
                limit = best[0][0] - 1 if best else None
                if limit is not None and cand[0] > limit:
                    continue
                res = self._place_and_route(*cand[1:], limit=limit)
                if res is not None and (best is None or res[0] < best[0]):
                    best = res
        if max_nrows >= 2:
            res = self._stacked_gates(best[0][0] - 1 if best else None)
            if res is not None and (best is None or res[0] < best[0]):
                best = res
        if best is None:
            raise LayoutError(f"{self.spec.name}: routing failed with {len(self.track_ys)} tracks")
        _, self.rows, self.frame, self.routing = best
        self.dev_w = {d.name: d.w_nm for r in self.rows.values() for st in r.strips for d in st.devices}
        ncols = max(r.offset + r.ncols for r in self.rows.values())
        self.geo = self.routing.geo
        self.nsites = self.geo.width // T.SITE_WIDTH
        self.width = self.geo.width
        self.x0 = self.geo.x0
        self.ncols = ncols

    def _geo(self, ncols: int) -> Geo:
        """Cell width and column origin for ncols columns (content centred)."""
        return self._geos(ncols)[0]

    def _geos(self, ncols: int) -> list[Geo]:
        """Column origins to try for ncols columns: centred first, then spread over the slack."""
        need_w = 2 * COL_MARGIN + max(ncols - 1, 0) * COL
        nsites = max(T.sites(need_w), self.spec.min_sites)
        width = nsites * T.SITE_WIDTH
        lo = COL_MARGIN
        hi = width - COL_MARGIN - max(ncols - 1, 0) * COL
        mid = _snap_down((width - max(ncols - 1, 0) * COL) // 2)
        n = T.PLACE_X_SHIFTS
        out = [mid] + [_snap_down(lo + (hi - lo) * i // max(n - 1, 1)) for i in range(n)]
        return [Geo(x, width) for x in dict.fromkeys(out)]

    # -- candidate row plans ---------------------------------------------------
    def _candidates(self, nrows: int):
        """(lower bound on columns, {row: strips}, frame) for every plan with nrows nMOS rows, narrowest first."""
        nd = [d for d in self.circ.devices if not d.is_pmos]
        pd = finger([d for d in self.circ.devices if d.is_pmos], P_W_MAX)
        pstrips = model_strips(pd)
        out = []
        seen = set()
        for _ in (nrows,):
            for cap in (max((d.w_nm for d in nd), default=0),) + N_W_CAPS:
                try:
                    ndf = finger(nd, cap)
                except LayoutError:
                    continue
                units = model_strips(ndf)
                for split in self._splits(units, nrows):
                    rows = {"n0": [d for st in split[0] for d in st.devices], "p": pd}
                    if nrows == 2:
                        rows["n1"] = [d for st in split[1] for d in st.devices]
                    frames = []
                    for floor in (0,) + T.FRAME_W_FLOORS:
                        try:
                            fr = plan_frame(_floored(rows, floor))
                        except LayoutError:
                            continue
                        if fr not in frames:
                            frames.append(fr)
                    for fr in frames:
                        for pv in (pstrips, reverse_strips(pstrips)):
                            strips = {"n0": split[0], "p": pv}
                            if nrows == 2:
                                strips["n1"] = split[1]
                            key = tuple((r, tuple((tuple(st.nets), tuple(d.name for d in st.devices)) for st in s))
                                        for r, s in sorted(strips.items())) + (repr(fr),)
                            if key in seen:
                                continue
                            seen.add(key)
                            lb = max(strips_ncols(s) for s in strips.values())
                            out.append((lb, len(out), strips, fr))
        out.sort(key=lambda c: c[:2])
        return [(lb, strips, fr) for lb, _, strips, fr in out]

    def _groups(self) -> list[list[Device]]:
        """Devices in groups joined by source/drain nets other than the supplies
        and PC (a dual-rail pair X / X_N counts as one net): one group per
        PFAL gate of a multi-output cell."""
        shared = set(RAIL_ROW) | BULK_NETS | {"PC"}
        devs = list(self.circ.devices)
        comp = list(range(len(devs)))

        def find(i):
            while comp[i] != i:
                comp[i] = comp[comp[i]]
                i = comp[i]
            return i

        by_net: dict[str, int] = {}
        for i, d in enumerate(devs):
            for n in (d.s, d.d):
                if n in shared:
                    continue
                n = n[:-len(DUAL_SUFFIX)] if n.endswith(DUAL_SUFFIX) else n   # a rail pair is one gate
                if n in by_net:
                    comp[find(i)] = find(by_net[n])
                else:
                    by_net[n] = i
        groups: dict[int, list[Device]] = {}
        for i, d in enumerate(devs):
            groups.setdefault(find(i), []).append(d)
        return sorted(groups.values(), key=lambda g: min(d.name for d in g))

    def _stacked_gates(self, limit):
        """Multi-gate cells: one gate per nMOS row (n0: latch then tree, n1:
        tree then latch), the n1 gate slid right of n0's latch so that n0's
        outputs reach the pMOS row past it; the pMOS strips gate by gate.
        Offsets are searched from the far right (gates side by side) inwards."""
        groups = self._groups()
        if len(groups) != 2:
            return None

        def parts(g):
            n = [d for d in g if not d.is_pmos]
            return (model_strips([d for d in n if d.model != NFET_LVT]),
                    model_strips([d for d in n if d.model == NFET_LVT]),
                    model_strips(finger([d for d in g if d.is_pmos], P_W_MAX)))

        best = None
        for a, b in ((0, 1), (1, 0)):
            (la, ta, pa), (lb, tb, pb) = parts(groups[a]), parts(groups[b])
            for tv in (ta, reverse_strips(ta)):
                for pv in (pa + pb, pa + reverse_strips(pb), reverse_strips(pa) + pb):
                    strips = {"n0": la + tv, "n1": tb + lb, "p": pv}
                    frames = []
                    for floor in (0,) + T.FRAME_W_FLOORS:
                        try:
                            fr = plan_frame(_floored({k: [d for st in v for d in st.devices]
                                                      for k, v in strips.items()}, floor))
                        except LayoutError:
                            continue
                        if fr not in frames:
                            frames.append(fr)
                    for fr in frames:
                        lim = best[0][0] - 1 if best else limit
                        res = self._place_and_route(strips, fr, lim, from_right=True)
                        if res is not None and (best is None or res[0] < best[0]):
                            best = res
        return best

    @staticmethod
    def _splits(units: list[Strip], nrows: int):
        """Ways to share the nMOS strips between nrows rows (n0 never empty)."""
        if nrows == 1:
            yield (units,)
            return
        if not units:
            return
        variants = [units]
        big = max(range(len(units)), key=lambda i: (len(units[i].devices), -i))
        for i in range(1, len(units[big].devices)):
            a, b = cut_strip(units[big], i)
            variants.append(units[:big] + [a, b] + units[big + 1:])
        total = strips_ncols(units)
        for us in variants:
            m = len(us)
            if m > T.SPLIT_MAX_UNITS:
                continue
            for mask in range(1 << m):
                r0 = [u for k, u in enumerate(us) if not mask >> k & 1]
                r1 = [u for k, u in enumerate(us) if mask >> k & 1]
                if not r0 or not r1:
                    continue
                if 2 * max(strips_ncols(r0), strips_ncols(r1)) > total + 2 * COL_SLACK_SPLIT:
                    continue
                yield (r0, r1)

    def _place_and_route(self, strips: dict[str, list[Strip]], fr: Frame, limit, from_right: bool = False):
        rows = {side: row_from_strips(side, s) for side, s in strips.items()}
        self.frame = fr
        # incidence over the drawn (fingered) devices: a node shared by fingers
        # in different strips must be contacted and joined
        self.inc = _incidence(Circuit(self.circ.name, self.circ.ports,
                                      [d for s in strips.values() for st in s for d in st.devices]))
        base = max(r.ncols for r in rows.values())
        protos = self._row_terminals(rows)
        names = sorted(rows, key=lambda r: ROW_INDEX[r])
        # offsets of the rows relative to the first one whose terminals no plan
        # gives tracks: that depends only on which terminals share a column,
        # so it holds wherever the rows sit together, at every width
        hopeless: set[tuple[int, ...]] = set()
        for extra in range(0, base + 1):
            W = base + extra
            if limit is not None and W > limit:
                return None
            ranges = [range(W - rows[r].ncols, -1, -1) if from_right and r != "n0"
                      else range(0, W - rows[r].ncols + 1) for r in names]
            best = None
            for k, offs in enumerate(itertools.product(*ranges)):
                if k >= MAX_OFFSET_COMBOS:
                    break
                if max(o + rows[r].ncols for o, r in zip(offs, names)) != W:
                    continue
                shape = tuple(o - offs[0] for o in offs)
                if shape in hopeless:
                    continue
                for o, r in zip(offs, names):
                    rows[r].offset = o
                ch = _Channel(self._terminals(rows, protos), self.track_ys)
                rt = _route_channel(ch, self.forced, self._geos(W), self.pins)
                if rt is None:
                    if ch.hopeless(self.forced):
                        hopeless.add(shape)
                    continue
                key = (W, len(set(rt.tracks.values())), offs)
                if best is None or key < best[0]:
                    best = (key, offs, rt)
            if best is not None:
                key, offs, rt = best
                for o, r in zip(offs, names):
                    rows[r].offset = o
                terms = self._terminals(rows, protos)
                rt = route_channel(terms, self.track_ys, self.forced, self._geos(W), self.pins)
                return ((W, len(set(rt.tracks.values())), len(rows)), rows, fr, rt)
        return None

    def _terminals(self, rows: dict[str, Row], protos: dict[str, list[Terminal]]) -> list[Terminal]:
        """Fresh terminals (routing marks them) of the rows at their offsets;
        protos: each row's terminals at offset 0 (_row_terminals)."""
        return [Terminal(t.side, t.col + rows[side].offset, t.net, t.kind, h=t.h, base=t.base)
                for side in sorted(rows, key=lambda r: ROW_INDEX[r]) for t in protos[side]]

    def _row_terminals(self, rows: dict[str, Row]) -> dict[str, list[Terminal]]:
        """Each row's terminals with their li1 extents, at offset 0: only
        their columns change with the offsets the placement tries."""
        out = {}
        for side, row in rows.items():
            out[side] = row_terminals(dataclasses.replace(row, offset=0), self.circ, self.inc)
            for t in out[side]:
                if t.kind == "sd":
                    y0, y1 = self.diff_span(t.side, t.h)
                    yb, _, stack = stack_geom(y0, y1)
                    t.base = (yb - R("li.5"), yb + stack + R("li.5"))
                else:
                    ypc = self.pc_y(t.side)
                    t.base = (ypc - PC_LI_EY, ypc + LICON + PC_LI_EY)
        return out

    # -- coordinates ---------------------------------------------------------
    def cx(self, col: int) -> int:
        return self.x0 + col * COL

    def track_y(self, k: int) -> int:
        return self.track_ys[k]

    def pc_y(self, side: str) -> int:
        return self.frame.p_pc if side == "p" else self.frame.n_pc[side]

    def diff_span(self, side: str, w: int) -> tuple[int, int]:
        if side == "p":
            return (self.frame.p_bot, self.frame.p_bot + w)
        top = self.frame.n_top[side]
        return (top - w, top)

    # -- drawing ---------------------------------------------------------------
    def draw(self) -> Drawer:
        dr = Drawer(self.spec.name)
        draw_frame(dr, self.width, self.circ.ports, implants=True)
        contacted = {(t.side, t.col) for t in self.routing.terms if t.kind == "sd"}
        for side in sorted(self.rows, key=lambda r: ROW_INDEX[r]):
            self._draw_row(dr, self.rows[side], contacted)
        self._draw_routing(dr)
        return dr

    def _draw_row(self, dr: Drawer, row: Row, contacted) -> None:
        side = row.side
        lvt_runs: list[tuple[int, int, int]] = []
        pads: list[int] = []
        ypc = self.pc_y(side)
        for st in row.strips:
            c0 = row.offset + st.start
            for i, dv in enumerate(st.devices):
                cl, cg, cr = c0 + 2 * i, c0 + 2 * i + 1, c0 + 2 * i + 2
                y0, y1 = self.diff_span(side, dv.w_nm)
                dr.rect("diff", self.cx(cl) - SD_ENC_X, y0, self.cx(cr) + SD_ENC_X, y1)
                hx = dv.l_nm // 2
                xg = self.cx(cg)
                if side != "p":
                    dr.rect("poly", xg - hx, y0 - R("poly.8"), xg + hx, ypc + LICON + PC_POLY_EY)
                else:
                    dr.rect("poly", xg - hx, ypc - PC_POLY_EY, xg + hx, y1 + R("poly.8"))
                px = max(PC_POLY_HX, hx)
                dr.rect("poly", xg - px, ypc - PC_POLY_EY, xg + px, ypc + LICON + PC_POLY_EY)
                dr.rect("licon1", xg - HL, ypc, xg + HL, ypc + LICON)
                pads.append(xg)
                if dv.model == NFET_LVT:
                    lvt_runs.append((xg - hx, xg + hx, dv.w_nm))
            # S/D contact stacks where a terminal needs them
            for i, net in enumerate(st.nets):
                col = c0 + 2 * i
                if (side, row.offset + st.start + 2 * i) not in contacted:
                    continue
                ws = [st.devices[j].w_nm for j in (i - 1, i) if 0 <= j < len(st.devices)]
                y0, y1 = self.diff_span(side, max(ws))
                self._contact_stack(dr, self.cx(col), y0, y1)
        if pads:
            e = R("npc.enc")
            dr.rect("npc", min(pads) - HL - e, ypc - e, max(pads) + HL + e, ypc + LICON + e)
        # lvtn: one rectangle over each row's lvt gates
        if lvt_runs:
            enc = R("lvtn.4b")
            x0 = min(a for a, _, _ in lvt_runs) - enc
            x1 = max(b for _, b, _ in lvt_runs) + enc
            wmax = max(w for _, _, w in lvt_runs)
            top = self.frame.n_top[side]
            dr.rect("lvtn", x0, top - wmax - enc, x1, top + enc)

    def _contact_stack(self, dr: Drawer, x: int, y0: int, y1: int):
        """Contacts in a diff column; returns the li1 rect covering them (x0,y0,x1,y1)."""
        yb, n, stack = stack_geom(y0, y1)
        for k in range(n):
            yy = yb + k * CT_PITCH
            dr.rect("licon1", x - HL, yy, x + HL, yy + LICON)
        return (x - HL, yb - R("li.5"), x + HL, yb + stack + R("li.5"))

    def _draw_routing(self, dr: Drawer) -> None:
        r = self.routing
        for net, k in sorted(r.tracks.items()):
            yt = self.track_y(k)
            for x in sorted(set(r.mcons[net])):
                dr.rect("mcon", x - HL, yt - HL, x + HL, yt + HL)
        for x0, x1, lo, hi, _ in li_rects(r.terms, r.tracks, self.track_ys, self.geo, r.bridges):
            dr.rect("li1", x0, lo, x1, hi)
        # met1 tracks: a line through the net's mcons and a pad at each
        for net, k in sorted(r.tracks.items()):
            x0, x1 = r.spans[net]
            yt = self.track_y(k)
            hw = M1_LINE_W // 2
            dr.rect("met1", x0, yt - hw, x1, yt + hw)
            # pads closer than m1.2 would leave a notch beside the line: merge them
            xs = sorted(set(r.mcons[net]))
            runs = [[xs[0]]]
            for x in xs[1:]:
                if x - runs[-1][-1] < M1_PAD_CLEAR:
                    runs[-1].append(x)
                else:
                    runs.append([x])
            for run in runs:
                dr.rect("met1", run[0] - M1_PAD_HX, yt - M1_PAD_HY, run[-1] + M1_PAD_HX, yt + M1_PAD_HY)
            if net == "PC" or net in r.stubs:     # a pin's met1 is part of the pin
                dr.rect("met1.pin", x0, yt - hw, x1, yt + hw)
                dr.label("met1.label", net, _snap_down((x0 + x1) // 2), yt)
        # pins: the li1 stubs on the router's grid
        for net, st in sorted(r.stubs.items()):
            dr.rect("li1", st.x - HL, st.lo, st.x + HL, st.hi)
            dr.rect("li1.pin", st.x - HL, st.lo, st.x + HL, st.hi)
            dr.label("li1.label", net, st.x, st.access[0])


def draw_cell(spec: CellSpec) -> tuple[Drawer, int]:
    """Draw a cell; returns the drawer and the width in nm."""
    c = CellLayout(spec)
    return c.draw(), c.width
