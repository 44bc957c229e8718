"""Measurements and the functional check, from the raw waveforms and the plan
that bench.write_deck returned."""
from __future__ import annotations

import numpy as np

# Functional limits (fractions of VDD), the same at every corner.
HOLD_HI_MIN = 0.5     # throughout hold the 1-rail is a logic 1 ...
HOLD_LO_MAX = 0.1     # ... and the 0-rail a clean 0
SWING_MIN = 0.9       # swing reached in hold (second half of hold) >= 90 % VDD
RESET_MAX = 0.5       # both rails at the end of the wait (the sign-off bench's limit)
SETTLE_FRAC = 0.9     # settling: differential output reaches 90 % of its hold swing
# A static output (sense) at the end of hold and at the end of its wait: a
# clean 1 or 0 (the swing limit from each rail), settled once past half VDD.
STATIC_HI_MIN = SWING_MIN
STATIC_LO_MAX = 1 - SWING_MIN
STATIC_SETTLE_FRAC = 0.5
# Liberty thresholds: delays 50 % to 50 %, transitions 20 % to 80 % of VDD
# (the same numbers the Liberty header states).
DELAY_FRAC = 0.5
SLEW_LO, SLEW_HI = 0.2, 0.8


class Wave:
    def __init__(self, vecs: dict[str, np.ndarray]):
        self.v = vecs
        self.t = vecs["time"]

    def __call__(self, name: str) -> np.ndarray:
        return self.v[name.lower()]

    def at(self, name, t: float) -> float:
        return float(np.interp(t, self.t, self(name)))

    def seg(self, y: np.ndarray, t0: float, t1: float):
        """(t, y) on [t0, t1] including interpolated end points."""
        i0, i1 = np.searchsorted(self.t, [t0, t1], side="right")
        tt = np.concatenate(([t0], self.t[i0:i1], [t1]))
        yy = np.concatenate(([np.interp(t0, self.t, y)], y[i0:i1], [np.interp(t1, self.t, y)]))
        return tt, yy

    def integral(self, y: np.ndarray, t0: float, t1: float) -> float:
        tt, yy = self.seg(y, t0, t1)
        return float(np.trapezoid(yy, tt))

    def extreme(self, y, t0, t1, fn) -> float:
        return float(fn(self.seg(y, t0, t1)[1]))

    def first_cross_up(self, y, t0, t1, level) -> float | None:
        tt, yy = self.seg(y, t0, t1)
        idx = np.nonzero(yy >= level)[0]
        if not len(idx):
            return None
        i = idx[0]
        if i == 0:
            return tt[0]
        return float(tt[i - 1] + (level - yy[i - 1]) * (tt[i] - tt[i - 1]) / (yy[i] - yy[i - 1]))


def _worst(d: dict, key: str, val):
    """Keep the largest value seen under key (None when never measured)."""
    if val is not None and (d.get(key) is None or val > d[key]):
        d[key] = val


def _edge(wave: "Wave", y, t0, t1, vdd):
    """(t at 50 %, 20-80 % transition) of a rising waveform in [t0, t1]."""
    t50 = wave.first_cross_up(y, t0, t1, DELAY_FRAC * vdd)
    t20 = wave.first_cross_up(y, t0, t1, SLEW_LO * vdd)
    t80 = wave.first_cross_up(y, t0, t1, SLEW_HI * vdd)
    tr = None if t20 is None or t80 is None else t80 - t20
    return t50, tr


def _vec_label(v: dict) -> str:
    return "".join(f"{k}={b}" for k, b in v.items()) if len(v) == 1 else \
        " ".join(f"{k}={b}" for k, b in v.items())


class _Renamed(Wave):
    """The same waveforms with some names redirected (a bench context's own
    supplies read under the names measure uses)."""

    def __init__(self, wave: Wave, names: dict[str, str]):
        self.v, self.t, self.names = wave.v, wave.t, names

    def __call__(self, name: str) -> np.ndarray:
        return self.v[self.names.get(name.lower(), name.lower())]


def measure(plan: dict, model, wave: Wave, leak_wave: Wave) -> list[dict]:
    """One dict per ramp block (Result fields, see core.Result): the mean of
    the bench's contexts (bench.CONTEXTS) for energies and capacitances, the
    worst of them for every limit, every context's violations."""
    ctxs = plan.get("contexts") or {"1": {"nodes": plan["nodes"], "ammeters": plan["ammeters"], "names": {}}}
    per = []
    for k, c in ctxs.items():
        p = dict(plan, nodes=c["nodes"], ammeters=c["ammeters"], out_ammeters=c.get("out_ammeters", {}))
        rows = _measure(p, model, _Renamed(wave, c["names"]) if c["names"] else wave, leak_wave)
        if len(ctxs) > 1:
            for r in rows:
                r["violations"] = [_tag(v, k) for v in r["violations"]]
                r["contexts"] = {k: {"energy_fj": r["energy_fj"], "functional": r["functional"]}}
        per.append(rows)
    return [_combine(rs) for rs in zip(*per)]


def _tag(violation: str, ctx: str) -> str:
    head, sep, tail = violation.partition(": ")
    return f"{head}: [{ctx} driver stage(s)] {tail}" if sep else f"[{ctx} driver stage(s)] {violation}"


def _combine(rows: list[dict]) -> dict:
    if len(rows) == 1:
        return rows[0]
    out = dict(rows[0])
    mean = lambda k: float(np.mean([r[k] for r in rows]))
    for k in ("energy_fj", "energy_own_fj", "energy_drawn_fj", "energy_returned_fj", "energy_in_fj",
              "energy_out_fj", "energy_pc_fj",
              "energy_vpwr_fj", "energy_drivers_fj", "energy_loads_fj"):
        out[k] = mean(k)
    pv = {}
    for r in rows:
        for e in r["energy_per_vector"]:
            pv.setdefault(_vec_label(e["vector"]), (e["vector"], []))[1].append(e)
    out["energy_per_vector"] = [{"vector": v, "energy_fj": float(np.mean([e["energy_fj"] for e in es])),
                                 "energy_own_fj": float(np.mean([e["energy_own_fj"] for e in es]))}
                                for v, es in pv.values()]
    out["energy_fj_min"] = min(e["energy_fj"] for e in out["energy_per_vector"])
    out["energy_fj_max"] = max(e["energy_fj"] for e in out["energy_per_vector"])
    sm = [r["settle_ns_max"] for r in rows]
    out["settle_ns_max"] = None if None in sm else max(sm)
    sn = [r["settle_ns_mean"] for r in rows if r["settle_ns_mean"] is not None]
    out["settle_ns_mean"] = float(np.mean(sn)) if sn else None
    for k, fn in (("swing_v_min", min), ("reset_hi_v_max", max), ("reset_lo_v_max", max)):
        xs = [r[k] for r in rows if r[k] is not None]
        out[k] = fn(xs) if xs else None
    out["cin_ff"] = {p: float(np.mean([r["cin_ff"][p] for r in rows if p in r["cin_ff"]]))
                     for p in rows[0]["cin_ff"]}
    pcs = [r["pc_cap_ff"] for r in rows if r["pc_cap_ff"] is not None]
    out["pc_cap_ff"] = float(np.mean(pcs)) if pcs else None
    arcs: dict = {}
    for r in rows:
        for y, a in r["arcs_ns"].items():
            for k, v in a.items():
                _worst(arcs.setdefault(y, {}), k, v)
    out["arcs_ns"] = arcs
    margins: dict = {}
    for r in rows:
        for x, c in r["margins_ns"].items():
            for k, v in c.items():
                d = margins.setdefault(x, {})
                d[k] = v if d.get(k) is None else min(d[k], v)    # the smaller margin kept
    out["margins_ns"] = margins
    out["violations"] = [v for r in rows for v in r["violations"]]
    out["functional"] = all(r["functional"] for r in rows)
    out["contexts"] = {k: v for r in rows for k, v in r["contexts"].items()}
    return out


def _measure(plan: dict, model, wave: Wave, leak_wave: Wave) -> list[dict]:
    vdd = plan["vdd"]
    nodes = plan["nodes"]
    out = []
    # leakage: steady currents of the latched copies at the end of their run
    lw = leak_wave
    leak = []
    for j in range(plan["n_vectors"] if lw is not None else 0):
        tend = float(lw.t[-1])
        i_pc = lw.integral(lw(f"i(vkpc{j})"), tend * 0.9, tend) / (0.1 * tend)
        i_vp = lw.integral(lw(f"i(vkvp{j})"), tend * 0.9, tend) / (0.1 * tend)
        leak.append(-vdd * (i_pc + i_vp))
    pc, ipc, idut = wave("v(pc2)"), wave("i(vpc2)"), wave("i(vdut)")
    p_pc = -pc * ipc
    p_vp = -vdd * idut
    p_drv = -wave("v(pc1)") * wave("i(vpc1)")
    p_ld = -wave("v(pc3)") * wave("i(vpc3)")
    # power into the cell through each input pin and out through each
    # output pin (0 V ammeters between the cell and its neighbours; a
    # static input's own source for conv)
    p_in = [wave(f"v({nodes[pin]})") * wave(f"i({src})") for pin, src in plan["ammeters"].items()]
    if not model.dual_rail_in:
        p_in += [-wave(f"v({nodes[x]})") * wave(f"i(vp_{x.lower()})") for x in model.inputs]
    p_out = [wave(f"v({nodes[pin]})") * wave(f"i({src})")
             for pin, src in plan.get("out_ammeters", {}).items()]
    p_in = np.sum(p_in, axis=0) if p_in else np.zeros_like(wave.t)
    p_own = (p_pc if model.clocked else 0.0) + p_vp
    p_own_pos, p_own_neg = np.maximum(p_own, 0.0), np.maximum(-p_own, 0.0)
    p_out = np.sum(p_out, axis=0) if p_out else np.zeros_like(wave.t)
    for blk in plan["blocks"]:
        r, T = blk["ramp"], blk["period"]
        e_pc, e_vp, settle, swing, res_hi, res_lo, viol = [], [], [], [], [], [], []
        per_vec, e_drv, e_ld, e_in, e_out, e_diss, e_drawn, e_back = [], [], [], [], [], [], [], []
        toggles = []                    # static output: "rise", "fall" or None (kept) per cycle
        cin_q = {p: [] for p in plan["ammeters"]}
        arcs: dict[str, dict] = {}      # output -> worst delay/transition (s)
        cons: dict[str, dict] = {}      # input -> smallest verified setup/hold margin (s)
        q_pc = []
        for cyc in blk["cycles"]:
            if cyc["warmup"] or cyc.get("tail"):
                continue
            v = cyc["vector"]
            f = model.function(v)
            lab = _vec_label(v)
            if model.clocked:
                te = cyc["t_eval"]
            else:
                te = cyc["t_drv"]          # sense: windows of the driving phase
            # Every energy of the cycle over one window of one period, the
            # same for every term, so that own + in - out is the heat the
            # cell makes and adds up over any partition of a pipeline. conv's
            # window starts at the start of its wait, where its static D
            # changes: every D change falls inside a measured window.
            ws = te - r if not model.dual_rail_in else te
            ea = wave.integral(p_pc, ws, ws + T) if model.clocked else 0.0
            eb = wave.integral(p_vp, ws, ws + T)
            # own supplies gross: what they deliver and what they take back
            # (each >= 0; their difference is the own net, which with several
            # loads can fall below zero)
            e_drawn.append(wave.integral(p_own_pos, ws, ws + T))
            e_back.append(wave.integral(p_own_neg, ws, ws + T))
            ei = wave.integral(p_in, ws, ws + T)
            eo = wave.integral(p_out, ws, ws + T)
            td = cyc["t_drv"]
            e_drv.append(wave.integral(p_drv, td, td + T))
            e_ld.append(wave.integral(p_ld, cyc["t_eval"] + r, cyc["t_eval"] + r + T))
            e_pc.append(ea)
            e_vp.append(eb)
            e_in.append(ei)
            e_out.append(eo)
            e_diss.append(ea + eb + ei - eo)
            per_vec.append({"vector": v, "energy_fj": (ea + eb + ei - eo) * 1e15,
                            "energy_own_fj": (ea + eb) * 1e15})
            if model.clocked:
                # PC's charge while it evaluates: its effective capacitance
                q_pc.append(-wave.integral(ipc, te, te + r) / vdd)
                t_pc50 = te + DELAY_FRAC * r
                # the margins the inputs kept around PC's 50 % rise in this run
                for x in model.inputs:
                    rail = x if (not model.dual_rail_in or v[x]) else x + "_N"
                    yin = wave(f"v({nodes[rail]})")
                    if not model.dual_rail_in and not v[x]:
                        yin = vdd - yin
                    up = wave.first_cross_up(yin, te - 2 * r, t_pc50, DELAY_FRAC * vdd)
                    down = wave.first_cross_up(vdd - yin, t_pc50, te + 4 * r, DELAY_FRAC * vdd)
                    c = cons.setdefault(x, {})
                    _worst(c, "setup", None if up is None else -(t_pc50 - up))
                    _worst(c, "hold", None if down is None else -(down - t_pc50))
            for y in model.outputs:
                if model.dual_rail_out:
                    yt, yf = f"v({nodes[y]})", f"v({nodes[y + '_N']})"
                    hi, lo = (yt, yf) if f[y] else (yf, yt)
                    vh, vl = wave(hi), wave(lo)
                    h0, h1 = te + r, te + 2 * r
                    hmin = wave.extreme(vh, h0, h1, np.min)
                    lmax = wave.extreme(vl, h0, h1, np.max)
                    sw = wave.extreme(vh - vl, te + 1.5 * r, h1, np.min)
                    swing.append(sw)
                    if hmin < HOLD_HI_MIN * vdd:
                        viol.append(f"{lab}: {hi} min {hmin:.3f} V in hold < {HOLD_HI_MIN * vdd:.2f} V")
                    if lmax > HOLD_LO_MAX * vdd:
                        viol.append(f"{lab}: {lo} max {lmax:.3f} V in hold > {HOLD_LO_MAX * vdd:.2f} V")
                    if sw < SWING_MIN * vdd:
                        viol.append(f"{lab}: swing {sw:.3f} V in hold < {SWING_MIN * vdd:.2f} V")
                    d = vh - vl
                    d0 = float(np.interp(te, wave.t, d))
                    target = d0 + SETTLE_FRAC * (sw - d0)
                    # a differential that never rose above its start has not
                    # settled (first_cross_up would call it settled at te)
                    tc = wave.first_cross_up(d, te, h1, target) if sw > d0 else None
                    settle.append(None if tc is None else tc - te)
                    # Liberty arc PC -> y: "rise" is Y reaching 1, "fall" is
                    # Y_N reaching 1 (the dual-rail output says 0)
                    t50, tr = _edge(wave, vh, te, h1, vdd)
                    a = arcs.setdefault(y, {})
                    kind = "rise" if f[y] else "fall"
                    _worst(a, f"{kind}_delay", None if t50 is None else t50 - (te + DELAY_FRAC * r))
                    _worst(a, f"{kind}_tran", tr)
                    t_res = te + 4 * r - r / 20
                    rh, rl = wave.at(hi, t_res), wave.at(lo, t_res)
                    res_hi.append(rh)
                    res_lo.append(rl)
                    if max(rh, rl) > RESET_MAX * vdd:
                        viol.append(f"{lab}: reset rails {rh:.3f}/{rl:.3f} V > {RESET_MAX * vdd:.2f} V")
                else:
                    # static output (sense): captured by the end of the driver's hold,
                    # still held at the end of its wait
                    q = wave(f"v({nodes[y]})")
                    for when, tq in (("hold", te + 2 * r), ("reset", te + 4 * r - r / 20)):
                        vq = wave.at(f"v({nodes[y]})", tq)
                        ok = vq >= STATIC_HI_MIN * vdd if f[y] else vq <= STATIC_LO_MAX * vdd
                        if not ok:
                            viol.append(f"{lab}: {y}={vq:.3f} V at end of {when}, want {f[y]}")
                    swing.append(abs(wave.at(f"v({nodes[y]})", te + 2 * r) - (0 if f[y] else vdd)))
                    lvl = STATIC_SETTLE_FRAC * vdd
                    sig = q if f[y] else vdd - q
                    tc = wave.first_cross_up(sig, te, te + 2 * r, lvl)
                    settle.append(None if tc is None else tc - te)
                    # arcs A -> Q (Q rises) and A_N -> Q (Q falls), only when Q changes
                    q_before = wave.at(f"v({nodes[y]})", te)
                    changes = (q_before < DELAY_FRAC * vdd) if f[y] else (q_before > DELAY_FRAC * vdd)
                    toggles.append(("rise" if f[y] else "fall") if changes else None)
                    if changes:
                        x = model.inputs[0]
                        rail = x if f[y] else x + "_N"
                        t_in = wave.first_cross_up(wave(f"v({nodes[rail]})"), te, te + 2 * r, DELAY_FRAC * vdd)
                        t50, tr = _edge(wave, sig, te, te + 2 * r, vdd)
                        a = arcs.setdefault(y, {})
                        kind = "rise" if f[y] else "fall"
                        _worst(a, f"{kind}_delay", None if t50 is None or t_in is None else t50 - t_in)
                        _worst(a, f"{kind}_tran", tr)
            # input charge while the driver evaluates (the cell is in its wait)
            for pin, src in plan["ammeters"].items():
                base = pin[:-2] if pin.endswith("_N") else pin
                rail_one = v[base] == (0 if pin.endswith("_N") else 1)
                if not rail_one:
                    continue
                t0, t1 = cyc["t_drv"], cyc["t_drv"] + r
                q = wave.integral(wave(f"i({src})"), t0, t1)
                dv = wave.at(f"v({nodes[pin]})", t1) - wave.at(f"v({nodes[pin]})", t0)
                if dv > 0.5 * vdd:
                    cin_q[pin].append(q / dv)
            # static input (conv): charge the ideal D source delivers on its
            # rising edge, in the cell's wait before this cycle (PC at 0)
            if not model.dual_rail_in:
                for x in model.inputs:
                    t0, t1 = cyc["t_eval"] - r, cyc["t_eval"]
                    dv = wave.at(f"v({nodes[x]})", t1) - wave.at(f"v({nodes[x]})", t0)
                    if dv > 0.5 * vdd:
                        q = -wave.integral(wave(f"i(vp_{x.lower()})"), t0, t1)
                        cin_q.setdefault(x, []).append(q / dv)
        st = [s for s in settle if s is not None]
        if len(st) < len(settle):
            to = (f"{SETTLE_FRAC:.0%} of swing" if model.dual_rail_out
                  else f"{STATIC_SETTLE_FRAC:.0%} of VDD")
            viol.append(f"{len(settle) - len(st)} output(s) never settled to {to}")
        e = e_diss
        own = [a + b for a, b in zip(e_pc, e_vp)]
        # per vector: the mean over the cycles that apply it (each vector
        # follows every vector once in the bench's sequence)
        byv: dict[str, tuple[dict, list, list]] = {}
        for pv in per_vec:
            d = byv.setdefault(_vec_label(pv["vector"]), (pv["vector"], [], []))
            d[1].append(pv["energy_fj"])
            d[2].append(pv["energy_own_fj"])
        per_vec = [{"vector": vv, "energy_fj": float(np.mean(a)), "energy_own_fj": float(np.mean(b))}
                   for vv, a, b in byv.values()]
        tog = {k: [d for t, d in zip(toggles, e_diss) if t == k] for k in ("rise", "fall")}
        quiet = [d for t, d in zip(toggles, e_diss) if t is None] if toggles else []
        out.append({
            "ramp_ns": r * 1e9, "period_ns": T * 1e9,
            "energy_fj": float(np.mean(e)) * 1e15,
            "energy_own_fj": float(np.mean(own)) * 1e15,
            "energy_drawn_fj": float(np.mean(e_drawn)) * 1e15,
            "energy_returned_fj": float(np.mean(e_back)) * 1e15,
            "energy_in_fj": float(np.mean(e_in)) * 1e15,
            "energy_out_fj": float(np.mean(e_out)) * 1e15,
            # a static output: everything spent over the sequence per change
            # of Q (per-cycle windows split the latch's settling between a
            # toggling cycle and the quiet one after it)
            "energy_toggle_fj": (float(np.sum(e_diss)) * 1e15 / (len(tog["rise"]) + len(tog["fall"]))
                                 if tog["rise"] or tog["fall"] else None),
            "energy_quiet_fj": float(np.mean(quiet)) * 1e15 if quiet else None,
            "energy_pc_fj": float(np.mean(e_pc)) * 1e15,
            "energy_vpwr_fj": float(np.mean(e_vp)) * 1e15,
            "energy_drivers_fj": float(np.mean(e_drv)) * 1e15,
            "energy_loads_fj": float(np.mean(e_ld)) * 1e15,
            "energy_fj_min": min(x["energy_fj"] for x in per_vec),
            "energy_fj_max": max(x["energy_fj"] for x in per_vec),
            "energy_per_vector": per_vec,
            "settle_ns_max": max(st) * 1e9 if st else None,
            "settle_ns_mean": float(np.mean(st)) * 1e9 if st else None,
            "swing_v_min": float(min(swing)) if swing else None,
            "reset_hi_v_max": float(max(res_hi)) if res_hi else None,
            "reset_lo_v_max": float(max(res_lo)) if res_lo else None,
            "cin_ff": {p: float(np.mean(c)) * 1e15 for p, c in cin_q.items() if c},
            "leakage_nw": float(np.mean(leak)) * 1e9 if leak else None,
            "pc_cap_ff": float(np.mean(q_pc)) * 1e15 if q_pc else None,
            "arcs_ns": {y: {k: v * 1e9 for k, v in a.items()} for y, a in arcs.items()},
            # setup/hold stored as negated margins (worst = largest); flip back
            "margins_ns": {x: {k: -v * 1e9 for k, v in c.items()} for x, c in cons.items()},
            "leakage_nw_per_vector": [x * 1e9 for x in leak],
            "functional": not viol, "violations": viol,
        })
    return out
