"""Setup and hold of the sequential cells' data pins against the rising CLK edge
(setup_rising / hold_rising, rise_constraint and fall_constraint tables over data slew
x CLK slew), found by bisection (apportion.characterize.bisection: pass criterion there).

Each table point simulates one rising edge, from the state and with the other data pins
of sequential.constraint_scenario: the state in which the pin decides the most outputs.
Setup, value s: the pin takes its new value with its threshold crossing s before the
CLK crossing; the new value must be captured. Hold, value h: the pin keeps its old value
and changes h after the CLK crossing; the old value must be captured and kept. The data
ramp is linear (index slew / (upper - lower threshold)), the clock as in clocked.py,
with the period of clocked.period at the smallest loads (1 ns at the fast slews; the
clock falls half a period after it rises), outputs loaded with the smallest load. The
cell's floating stack nodes start as seqdeck's `history` HISTORY[kind] puts them: a
setup trial from their operating-point level (the slow data path, as after a long clock
period), a hold trial from their rail (the fast one, as at GHz clocks).

Brackets: setup from -(S_NEG + ramps/2) (data after the edge: must fail) to S_POS +
ramps/2 (must pass; for a cell with a period floor, sequential.MIN_PERIOD, S_POS x
that floor / T_MIN or OBSERVE x its slowest CLK -> output delay where that is more: the
static flip-flop's master must flip through its ratioed latch before the edge, 0.3-0.8
ns); hold from -(H_NEG + ramps/2) (data changed before the edge: must
fail) to H_AFTER + ramps after the clock has fallen again (must pass: a TSPC stage-2
node can be discharged by its data for the whole high phase, see the 2/3 cell's P and
MODIN). Resolution: RES_MIN, or RES_REL of the two ramps when that is larger.

An output of a falling-edge register (the static 2/3 cell's MODOUT, sequential.Machine.
fall_outputs) shows the captured value after the CLK fall half a period later
(constraint_scenario judges the capture after the whole clock cycle): it is timed from
that fall and observed up to OBSERVE x its own arc delay (from the fall) + W_SETTLE
after it (the window's "fall", bisection), the other outputs as above.
"""
from .bisection import allowed, check_closed, search, window_measures
from .clocked import T_MIN, period, ramp_of
from .seqdeck import T_START, TMAX_CHECK, clock_pwl, data_pwl
from .sequential import constraint_scenario

SLEW_INDEX = (0, 2, 3)      # of the kit inverter's slew index: 0.0186, 0.174, 0.3294 ns
S_NEG, S_POS = 0.2e-9, 0.3e-9
H_NEG, H_AFTER = 0.3e-9, 0.1e-9
H_FIRST = 0.3e-9            # s (+ ramps/2): the first hold trial (most holds lie below)
RES_MIN, RES_REL = 15e-12, 0.04
PREDICT_FIXED, PREDICT_REL = 20e-12, 0.04
OBSERVE = 1.5               # x the slowest output's CLK -> output delay (arc table)
W_SETTLE = 0.15e-9          # s after the delay check: the output settles
W_AFTER = 0.2e-9            # s after a late data change: what it disturbs shows
# The floating stack nodes' levels before the edge (seqdeck: "held" at the operating
# point's, as after a long clock period; "driven": at their rail, as the cycle before left
# them, then the gap's CLK-low time, as at 1 GHz): the slow data path for setup, the fast
# one for hold.
HISTORY = {"setup": "held", "hold": "driven"}


def slews_of(ctx):
    return [ctx["slews"][i] for i in SLEW_INDEX]


def make_point(b, ctx, arc_delay, pin, direction, kind, sd, sc):
    """One table point: data slew sd, clock slew sc (ns)."""
    m, vdd, th = b["machine"], b["vdd"], ctx["corner"]["thresholds"]
    sc_ = constraint_scenario(m, pin, direction, kind)
    rd, rc = ramp_of(sd, th), ramp_of(sc, th)
    loads = {o: ctx["loads"][0] * 1e-12 for o in m.outputs}
    T = period(rc, loads, m.half_outputs, m.min_period)
    # outputs timed from the rising edge, and from the falling one (m.fall_outputs)
    late = m.fall_outputs
    est = max([arc_delay[o] for o in m.outputs if o not in late] or [0.0])
    est_f = max([arc_delay[o] for o in late] or [0.0])
    old, new = sc_["data"][pin], sc_["new"]
    in_th = th[f"input_threshold_pct_{direction}"]

    def trial(rel, data_after, ref):
        """Data crossing `rel` after the CLK crossing (None: no change); the pin holds
        data_after from the start if it does not change."""
        c50 = rc * th["input_threshold_pct_rise"]
        if rel is None:
            t_e = T_START
        else:
            t_e = T_START + max(0.0, -(c50 + rel - rd * in_th))
        t50 = t_e + c50
        sources = {m.clock: clock_pwl([(t_e, t_e + T / 2)], rc, vdd)}
        for p in m.inputs:
            if p == pin and rel is not None:
                sources[p] = data_pwl(old, [(t50 + rel, new)], rd, vdd)
            else:
                sources[p] = data_pwl(data_after if p == pin else sc_["data"][p], [], rd, vdd)
        # long enough for every output to switch, whichever value the edge takes
        delay = max([OBSERVE * est] + [allowed(d) for o, d in (ref[0] if ref else {}).items()
                                       if o not in late])
        stop = t50 + delay + W_SETTLE
        if rel is not None:
            stop = max(stop, t50 + rel + rd * (1 - in_th) + W_AFTER)
        windows = [{"t0": t_e, "t50": t50, "stop": stop, "before": sc_["outputs_before"],
                    "after": sc_["outputs_after"]}]
        if late:        # the falling-edge outputs: from the CLK fall, T / 2 after the rise
            f0 = t_e + T / 2
            f50 = f0 + rc * (1 - th["input_threshold_pct_fall"])
            delay_f = max([OBSERVE * est_f] + [allowed(d) for o, d in (ref[0] if ref else {}).items()
                                               if o in late])
            stop_f = f50 + delay_f + W_SETTLE
            if rel is not None:
                stop_f = max(stop_f, t50 + rel + rd * (1 - in_th) + W_AFTER)
            windows[0]["fall"] = {"t0": f0, "t50": f50, "stop": stop_f}
            stop = max(stop, stop_f)
        return ({"sources": sources, "state": sc_["state"], "loads": loads, "stop": stop,
                 "tmax": TMAX_CHECK, "measures": window_measures(b, windows, ref),
                 "history": HISTORY[kind]}, windows)

    def make(x, ref):
        return trial(-x if kind == "setup" else x, None, ref)

    def reference():
        return trial(None, new if kind == "setup" else old, None)

    half = (rd + rc) / 2
    if kind == "setup":       # wider for a slow cell with a period floor (the static flip-flop)
        s_pos = max(S_POS * m.min_period / T_MIN, OBSERVE * est) if m.min_period else S_POS
        s_pos = max(s_pos, m.setup_reach)    # a macro's data pin through its gates
        lo, hi, first = -(S_NEG + half), max(S_POS, s_pos) + half, None
    else:       # a macro's data pin through its gates: its hold as far before the edge
        lo, hi, first = -(max(H_NEG, m.setup_reach) + half), T / 2 + rc + H_AFTER + rd, H_FIRST + half
    point = {"lo": lo, "hi": hi, "res": max(RES_MIN, RES_REL * (rd + rc)), "make": make,
             "reference": reference, "lo_must_fail": True, "scenario": sc_}
    if first is not None:
        point["first"] = first
    return point


def points(b, ctx, arcs):
    """Every table point of every data pin: [(table id, i, j, point)]."""
    m = b["machine"]
    slews = slews_of(ctx)
    arc_slews = arcs[0]["slews"]
    out = []
    for pin in m.inputs:
        for kind in ("setup", "hold"):
            for direction in ("rise", "fall"):
                for i, sd in enumerate(slews):
                    for j, sc in enumerate(slews):
                        k = arc_slews.index(sc)
                        arc_delay = {a["pin"]: max(a["cell_rise"][k][0], a["cell_fall"][k][0]) * 1e-9
                                     for a in arcs}
                        p = make_point(b, ctx, arc_delay, pin, direction, kind, sd, sc)
                        p["key"] = f"{kind[0]}{direction[0]}_{pin}_{i}{j}".lower()
                        out.append(((pin, kind, direction), i, j, p))
    return out


def tables(ctx, found, pts):
    """Search results -> [{"pin", "related_pin", "timing_type", "slews", "rise_constraint",
    "fall_constraint", ...}] (ns)."""
    slews = slews_of(ctx)
    groups = {}
    for (pin, kind, direction), i, j, p in pts:
        g = groups.setdefault((pin, kind), {"pin": pin, "timing_type": f"{kind}_rising",
                                            "slews": slews, "resolution": 0.0})
        t = g.setdefault(f"{direction}_constraint", [[None] * len(slews) for _ in slews])
        t[i][j] = found[p["key"]]["value"] * 1e9
        r = found[p["key"]]
        if not r["on_line"]:      # else the value's margin is within F_TOL of the line
            g["resolution"] = max(g["resolution"], (r["hi"] - r["lo"]) * 1e9)
        g.setdefault("scenarios", {})[direction] = {
            "state": p["scenario"]["state"], "data": p["scenario"]["data"]}
    return list(groups.values())


def characterize(b, ctx, arcs, extra=()):
    """All setup/hold tables, searched in waves, with `extra` points (the pulse widths)
    searched alongside the first wave. Returns (tables, found, points).

    Wave 1: the three corner points of every table (fast/fast, slow data, slow clock)
    over their full brackets. Wave 2: every other point around the value predicted
    from those three (linear in the data ramp and in the clock ramp), within
    +-(PREDICT_FIXED + PREDICT_REL x ramps). A point whose answer lies outside that
    window (it never failed or never passed) is searched again beyond the window's end,
    over four times its width (wave 3), then up to its full bracket (wave 4)."""
    pts = points(b, ctx, arcs)
    slews = slews_of(ctx)
    last = len(slews) - 1
    corner = {(0, 0), (last, 0), (0, last)}
    first = [p for _, i, j, p in pts if (i, j) in corner]
    found = search(b, first + list(extra), "search1")
    th = ctx["corner"]["thresholds"]
    ramps = [ramp_of(s, th) for s in slews]
    by_key = {}
    for table, i, j, p in pts:
        by_key[(table, i, j)] = p
    second, full = [], {}
    for table, i, j, p in pts:
        if (i, j) in corner:
            continue
        v = {ij: found[by_key[(table,) + ij]["key"]]["value"] for ij in corner}
        a = (ramps[i] - ramps[0]) / (ramps[last] - ramps[0])
        c = (ramps[j] - ramps[0]) / (ramps[last] - ramps[0])
        pred = v[(0, 0)] + (v[(last, 0)] - v[(0, 0)]) * a + (v[(0, last)] - v[(0, 0)]) * c
        delta = PREDICT_FIXED + PREDICT_REL * (ramps[i] + ramps[j])
        full[p["key"]] = (p["lo"], p["hi"])
        p["lo"], p["hi"] = max(p["lo"], pred - delta), min(p["hi"], pred + delta)
        second.append(p)
    found.update(search(b, second, "search2"))
    # Answers outside their window: search on beyond the end that stayed open, first
    # over four windows' width, then to the full bracket.
    todo, wave = second, 3
    for reach in (4, None):
        again = []
        for p in todo:
            r = found[p["key"]]
            lo0, hi0 = full[p["key"]]
            width = reach * (p["hi"] - p["lo"]) if reach else None
            if r["open"] == "lo" and p["lo"] > lo0:
                p["lo"], p["hi"] = max(lo0, r["hi"] - width) if reach else lo0, r["hi"]
                p["hi_passed"], p["lo_failed"] = True, False
                again.append(p)
            elif r["open"] == "hi" and p["hi"] < hi0:
                p["lo"], p["hi"] = r["lo"], min(hi0, r["lo"] + width) if reach else hi0
                p["lo_failed"], p["hi_passed"] = True, False
                again.append(p)
        if again:
            found.update(search(b, again, f"search{wave}"))
            wave += 1
        todo = again
    check_closed(b, "setup/hold", [p for *_, p in pts], found)
    return tables(ctx, found, pts), found, pts
