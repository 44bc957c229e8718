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
* Everything sits on a column grid of pitch ``COL`` (li1 pitch / mcon pitch):
  S/D contacts on even columns, gates on odd columns of a strip. Each
  terminal owns its column in its row, so its li1 strap runs vertically;
  straps of the rows stacked in one column stay li.3 apart. Internal series
  nodes that no other device uses get no contact.
* Nets are joined on horizontal met1 tracks (pitch: met1 around an mcon +
  m1.2) anywhere between the met1 rails. Every net with terminals in more
  than one column gets one track; each terminal's li1 strap runs to its
  net's track and drops an mcon. Terminals on a rail net in the rail's row
  run straight to their rail. A rail net used in another row (a pFET gate on
  VGND, an n1 source on VGND) is bridged by one rail terminal that runs to
  the rail and to the net's track.
* Tracks are assigned greedily.
"""
from __future__ import annotations

import dataclasses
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

# ---------------------------------------------------------------------------
# Derived dimensions (each spelled out in the rules it combines)
# ---------------------------------------------------------------------------
LICON = R("licon.1")
HL = LICON // 2                                   # half contact
# column pitch: li1 straps side by side (li.1 + li.3) and mcons of one track
# in neighbouring columns (ct.1 + ct.2)
COL = max(R("li.1") + R("li.3"), R("ct.1") + R("ct.2"))          # 360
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
# channel tracks
M1_TRACK_W = LICON + 2 * R("m1.4")                # 230
M1_END_EXT = HL + R("m1.5")                       # met1 beyond an end mcon centre
TRACK_PITCH_CH = M1_TRACK_W + R("m1.2")           # 370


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


@dataclass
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
class Routing:
    terms: list[Terminal]
    tracks: dict[str, int]               # net -> track index
    spans: dict[str, tuple[int, int]]    # net -> (min col, max col) of its met1


def _between(terms_in_col: list[Terminal], net: str) -> bool:
    """True if another net's terminal sits between two of net's terminals in one column."""
    idx = sorted(ROW_INDEX[t.side] for t in terms_in_col if t.net == net)
    return any(t.net != net and idx[0] < ROW_INDEX[t.side] < idx[-1] for t in terms_in_col)


def _plan(terms: list[Terminal], bridges: dict[str, Terminal], forced: set[str]) -> tuple[dict, dict]:
    """Decide rail/track/pin roles. Returns (net -> channel terminals, net -> needs track)."""
    chan: dict[str, list[Terminal]] = {}
    bycol: dict[int, list[Terminal]] = {}
    for t in terms:
        bycol.setdefault(t.col, []).append(t)
        t.to_rail = t.to_track = t.pin_only = t.join = False
        if RAIL_OF_ROW.get(t.side) == t.net:
            t.to_rail = True
            if bridges.get(t.net) is t:
                chan.setdefault(t.net, []).append(t)
        else:
            chan.setdefault(t.net, []).append(t)
    need: dict[str, bool] = {}
    for net, ts in chan.items():
        cols = {t.col for t in ts}
        need[net] = len(cols) > 1 or net in forced or (len(ts) > 1 and _between(bycol[ts[0].col], net))
        for t in ts:
            if need[net]:
                t.to_track = True
            elif len(ts) == 1:
                t.pin_only = not t.to_rail
            else:                         # terminals of one column: li joins them
                t.join = True
    return chan, need


def route_channel(terms: list[Terminal], track_ys: list[int], forced: set[str]) -> Routing | None:
    """Choose bridges for far-side rail nets and assign tracks; None if it fails."""
    choices = []
    for net, row in sorted(RAIL_ROW.items()):
        far = [t for t in terms if t.net == net and t.side != row]
        if far:
            near = [t for t in terms if t.net == net and t.side == row]
            if not near:
                return None              # no rail terminal can bridge it
            choices.append([(net, t) for t in near])
    for combo in itertools.product(*choices) if choices else [()]:
        bridges = dict(combo)
        chan, need = _plan(terms, bridges, forced)
        res = _assign_tracks(terms, chan, need, track_ys)
        if res is not None:
            tracks, spans = res
            return Routing(terms, tracks, spans)
    return None


def li_interval(t: Terminal, y_track: int | None = None) -> tuple[int, int]:
    """Vertical extent of a terminal's li1 strap (own contacts, rail, track)."""
    lo, hi = t.base
    if t.to_rail:
        if t.side == "n0":
            lo = -T.RAIL_LI_WIDTH // 2
        else:
            hi = T.CELL_HEIGHT + T.RAIL_LI_WIDTH // 2
    if y_track is not None:
        lo, hi = min(lo, y_track - HL), max(hi, y_track + HL)
    return lo, hi


def _assign_tracks(terms, chan, need, track_ys):
    """Greedy track assignment with per-column li1 stacking checks.

    Tracks may lie anywhere between the rails (met1 over diffusion or poly is
    harmless); what limits them is li1 in each column: the straps of the
    terminals stacked in one column (one per row) must stay li.3 apart, and
    non-rail straps li.3 away from the rails.
    """
    nets = [n for n in chan if need[n]]
    span = {}
    for n in nets:
        cols = [t.col for t in chan[n]]
        lo, hi = min(cols), max(cols)
        if lo == hi:                     # forced single-column track: widen for met1 area
            lo, hi = lo - 1, hi + 1
        span[n] = (lo, hi)
    bycol: dict[int, list[Terminal]] = {}
    for t in terms:
        bycol.setdefault(t.col, []).append(t)
    rail_lo = T.RAIL_LI_WIDTH // 2 + R("li.3")
    rail_hi = T.CELL_HEIGHT - rail_lo

    def natural(n):
        ys = [sum(t.base) // 2 for t in chan[n]]
        return sum(ys) // len(ys)

    def attempt(order):
        placed: dict[str, int] = {}

        def cur(t):
            if t.to_track and t.net in placed:
                return li_interval(t, track_ys[placed[t.net]])
            return li_interval(t)

        def ok(n, k):
            a, b = span[n]
            for m, km in placed.items():
                if km == k and a <= span[m][1] + 1 and span[m][0] <= b + 1:   # m1.2: a free column
                    return False
            for t in chan[n]:
                if not t.to_track:
                    continue
                lo, hi = li_interval(t, track_ys[k])
                if not t.to_rail and (lo < rail_lo or hi > rail_hi):
                    return False
                me = ROW_INDEX[t.side]
                for o in bycol[t.col]:
                    if o is t or o.net == n:
                        continue
                    olo, ohi = cur(o)
                    if ROW_INDEX[o.side] < me and ohi + R("li.3") > lo:
                        return False
                    if ROW_INDEX[o.side] > me and hi + R("li.3") > olo:
                        return False
            return True

        for n in order:
            ks = sorted(range(len(track_ys)), key=lambda k: (abs(track_ys[k] - natural(n)), k))
            for k in ks:
                if ok(n, k):
                    placed[n] = k
                    break
            else:
                return None
        return placed

    orders = [
        sorted(nets, key=lambda n: (-(span[n][1] - span[n][0]), n)),
        sorted(nets, key=lambda n: (span[n][0], n)),
        sorted(nets, key=lambda n: (-len(chan[n]), n)),
    ]
    for order in orders:
        placed = attempt(order)
        if placed is not None:
            return placed, span
    return None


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
        # met1 tracks anywhere between the rails, m1.2 clear of the met1 rails
        y = T.RAIL_MET1_WIDTH // 2 + R("m1.2") + M1_TRACK_W // 2
        self.track_ys: list[int] = []
        while y + M1_TRACK_W // 2 + R("m1.2") + T.RAIL_MET1_WIDTH // 2 <= T.CELL_HEIGHT:
            self.track_ys.append(y)
            y += TRACK_PITCH_CH
        self.inc = _incidence(self.circ)
        self.forced = {"PC"} & set(self.circ.ports) & set(self.inc)
        best = None
        # one nMOS row first (the bound), then two rows only if narrower
        for nrows in range(1, max_nrows + 1):
            for cand in self._candidates(nrows)[:T.PLACE_MAX_CANDIDATES]:
                limit = best[0][0] - 1 if best else None
                if limit is not None and cand[0] > limit:
                    continue
                res = self._place_and_route(*cand[1:], limit=limit)
                if res is not None and (best is None or res[0] < best[0]):
                    best = res
        if best is None:
            raise LayoutError(f"{self.spec.name}: routing failed with {len(self.track_ys)} tracks")
        _, self.rows, self.frame, self.routing = best
        self.dev_w = {d.name: d.w_nm for r in self.rows.values() for st in r.strips for d in st.devices}
        ncols = max(r.offset + r.ncols for r in self.rows.values())
        need_w = 2 * COL_MARGIN + max(ncols - 1, 0) * COL
        self.nsites = max(T.sites(need_w), self.spec.min_sites)
        self.width = self.nsites * T.SITE_WIDTH
        self.x0 = _snap_down((self.width - max(ncols - 1, 0) * COL) // 2)
        self.ncols = ncols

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
                    try:
                        fr = plan_frame(rows)
                    except LayoutError:
                        continue
                    for pv in (pstrips, reverse_strips(pstrips)):
                        strips = {"n0": split[0], "p": pv}
                        if nrows == 2:
                            strips["n1"] = split[1]
                        key = tuple((r, tuple((tuple(st.nets), tuple(d.name for d in st.devices)) for st in s))
                                    for r, s in sorted(strips.items()))
                        if key in seen:
                            continue
                        seen.add(key)
                        lb = max(strips_ncols(s) for s in strips.values())
                        out.append((lb, len(out), strips, fr))
        out.sort(key=lambda c: c[:2])
        return [(lb, strips, fr) for lb, _, strips, fr in out]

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

    def _place_and_route(self, strips: dict[str, list[Strip]], fr: Frame, limit):
        rows = {side: row_from_strips(side, s) for side, s in strips.items()}
        self.frame = fr
        # incidence over the drawn (fingered) devices: a node shared by fingers
        # in different strips must be contacted and joined
        self.inc = _incidence(Circuit(self.circ.name, self.circ.ports,
                                      [d for s in strips.values() for st in s for d in st.devices]))
        base = max(r.ncols for r in rows.values())
        names = sorted(rows, key=lambda r: ROW_INDEX[r])
        for extra in range(0, base + 1):
            W = base + extra
            if limit is not None and W > limit:
                return None
            ranges = [range(0, W - rows[r].ncols + 1) for r in names]
            best = None
            for k, offs in enumerate(itertools.product(*ranges)):
                if k >= MAX_OFFSET_COMBOS:
                    break
                if max(o + rows[r].ncols for o, r in zip(offs, names)) != W:
                    continue
                for o, r in zip(offs, names):
                    rows[r].offset = o
                terms = self._terminals(rows)
                rt = route_channel(terms, self.track_ys, self.forced)
                if rt is None:
                    continue
                key = (W, len(set(rt.tracks.values())), offs)
                if best is None or key < best[0]:
                    best = (key, offs, rt)
            if best is not None:
                key, offs, rt = best
                for o, r in zip(offs, names):
                    rows[r].offset = o
                terms = self._terminals(rows)
                rt = route_channel(terms, self.track_ys, self.forced)
                return ((W, len(set(rt.tracks.values())), len(rows)), rows, fr, rt)
        return None

    def _terminals(self, rows: dict[str, Row]) -> list[Terminal]:
        terms = []
        for side in sorted(rows, key=lambda r: ROW_INDEX[r]):
            terms += row_terminals(rows[side], self.circ, self.inc)
        for t in terms:
            if t.kind == "sd":
                y0, y1 = self.diff_span(t.side, t.h)
                yb, _, stack = stack_geom(y0, y1)
                t.base = (yb - R("li.5"), yb + stack + R("li.5"))
            else:
                ypc = self.pc_y(t.side)
                t.base = (ypc - PC_LI_EY, ypc + LICON + PC_LI_EY)
        return terms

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
        pin_rect: dict[str, tuple[int, int, int, int]] = {}
        bycol: dict[int, list[Terminal]] = {}
        for t in r.terms:
            bycol.setdefault(t.col, []).append(t)
        for t in sorted(r.terms, key=lambda t: (ROW_INDEX[t.side], t.col)):
            x = self.cx(t.col)
            yt = self.track_y(r.tracks[t.net]) if t.to_track else None
            lo, hi = li_interval(t, yt)
            if yt is not None:
                dr.rect("mcon", x - HL, yt - HL, x + HL, yt + HL)
            if t.join:                   # reach up to the next same-net terminal in this column
                above = [o for o in bycol[t.col] if o.net == t.net and ROW_INDEX[o.side] > ROW_INDEX[t.side]]
                if above:
                    o = min(above, key=lambda o: ROW_INDEX[o.side])
                    hi = max(hi, o.base[0])
            rect = (x - HL, lo, x + HL, hi)
            dr.rect("li1", *rect)
            if t.net in self.circ.ports and t.net not in RAIL_ROW and t.net != "PC":
                if t.net not in pin_rect:
                    pin_rect[t.net] = rect
        # met1 tracks
        for net, k in sorted(r.tracks.items()):
            lo, hi = r.spans[net]
            yt = self.track_y(k)
            x0, x1 = self.cx(lo) - M1_END_EXT, self.cx(hi) + M1_END_EXT
            dr.rect("met1", x0, yt - M1_TRACK_W // 2, x1, yt + M1_TRACK_W // 2)
            if net == "PC":
                dr.rect("met1.pin", x0, yt - M1_TRACK_W // 2, x1, yt + M1_TRACK_W // 2)
                dr.label("met1.label", net, _snap_down((x0 + x1) // 2), yt)
        for net, (x0, y0, x1, y1) in sorted(pin_rect.items()):
            dr.rect("li1.pin", x0, y0, x1, y1)
            dr.label("li1.label", net, _snap_down((x0 + x1) // 2), _snap_down((y0 + y1) // 2))


def draw_cell(spec: CellSpec) -> tuple[Drawer, int]:
    """Draw a cell; returns the drawer and the width in nm."""
    c = CellLayout(spec)
    return c.draw(), c.width
