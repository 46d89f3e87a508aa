"""Minimum CLK pulse widths (timing_type min_pulse_width on the CLK pin: rise_constraint
the high pulse, fall_constraint the low pulse, over CLK slew), found by bisection
(apportion.characterize.bisection: pass criterion there).

Each point runs the two edges of sequential.arc_scenario (every output switches at
both), the clock of clocked.py at the smallest loads, with one pulse narrowed to w
(threshold crossing to threshold crossing; at least one ramp, when the pulse only just
reaches the rail): the high pulse after the first edge, or the low pulse before the
second. Both edges must pass (the outputs switch within 10 % of their reference delay
and hold until the next edge): a short high pulse leaves a stage-2 node half
discharged, a short low pulse leaves it half precharged. Data pins that change (the
flip-flop's D) do so in the middle of the longer neighbouring phase. The bracket is
[ramp, T/2]; a value at its bottom means the cell works with the narrowest full-swing
pulse of that slew.

An output of a falling-edge register (sequential.Machine.fall_outputs) is timed from the
CLK fall of its window's cycle (the narrowed high pulse moves the first fall; the
narrowed low pulse leaves it less time before the next rise, which closes its latch)
and observed to the next fall, or to W_END past its allowed delay after the second fall.
"""
from .bisection import allowed, window_measures
from .clocked import period, ramp_of
from .constraint import RES_MIN, RES_REL
from .seqdeck import T_START, TMAX_CHECK, clock_pwl, data_pwl
from .sequential import arc_scenario

W_END = 0.3e-9          # s of observation after the second edge's reference delay
SLEW_INDEX = (0, 2, 4)  # of the kit inverter's slew index: 0.0186, 0.174, 0.6408 ns, the
                        # CLK pin's whole range (the narrowest pulse is often the ramp)


def slews_of(ctx):
    return [ctx["slews"][i] for i in SLEW_INDEX]


def make_point(b, ctx, high, sc):
    m, vdd, th = b["machine"], b["vdd"], ctx["corner"]["thresholds"]
    scen = arc_scenario(m)
    rc = ramp_of(sc, th)
    rd = ramp_of(ctx["slews"][0], th)
    loads = {o: ctx["loads"][0] * 1e-12 for o in m.outputs}
    T = period(rc, loads, m.half_outputs, m.min_period)
    c50 = rc * th["input_threshold_pct_rise"]
    f50 = rc * (1 - th["input_threshold_pct_fall"])
    late = m.fall_outputs

    def make(w, ref):
        t0 = T_START
        if high:
            f0 = t0 + w                       # fall start: high pulse of w at threshold
            t1 = t0 + T
            t_data = (f0 + rc + t1) / 2       # middle of the (long) low phase
        else:
            f0 = t0 + T / 2
            t1 = f0 + w                       # low pulse of w
            t_data = t0 + c50 + T / 4         # middle of the high phase before it
        edges = [(t0, f0), (t1, t1 + T / 2)]
        sources = {m.clock: clock_pwl(edges, rc, vdd)}
        for p in m.inputs:
            sources[p] = data_pwl(scen["data"][0][p], [(t_data, scen["data"][1][p])], rd, vdd)
        d1 = max([allowed(d) for o, d in ref[1].items() if o not in late] or [0.0]) if ref else T / 2
        stop = t1 + c50 + d1 + W_END
        if t1 + T / 2 < stop < t1 + T / 2 + rc + W_END:
            # the reference's long window would end inside the clock's fall (slow slews):
            # end it W_END after that ramp, never on the kick a falling clock gives an
            # output (a pass latch's D pin, back-driven as its master opens: the 14/15's OUT)
            stop = t1 + T / 2 + rc + W_END
        before = m.out(scen["state"])
        mid = m.out(scen["states"][0])
        windows = [{"t0": t0, "t50": t0 + c50, "stop": t1, "before": before, "after": mid},
                   {"t0": t1, "t50": t1 + c50, "stop": stop, "before": mid,
                    "after": m.out(scen["states"][1])}]
        if late:
            # the falling-edge outputs: each window from its cycle's CLK fall, the first
            # to the second fall, the second W_END past its allowed delay
            f1 = t1 + T / 2
            d1f = max(allowed(d) for o, d in ref[1].items() if o in late) if ref else T / 2
            windows[0]["fall"] = {"t0": f0, "t50": f0 + f50, "stop": f1}
            windows[1]["fall"] = {"t0": f1, "t50": f1 + f50, "stop": f1 + f50 + d1f + W_END}
            stop = max(stop, windows[1]["fall"]["stop"])
        run = {"sources": sources, "state": scen["state"], "loads": loads, "stop": stop,
               "tmax": TMAX_CHECK, "measures": window_measures(b, windows, ref)}
        return run, windows

    res = max(RES_MIN, RES_REL * rc)
    # first try the narrowest full-swing pulse (plus the resolution): at slow slews the
    # cell takes it, and the search ends there
    return {"lo": rc, "hi": T / 2, "res": res, "make": make, "first": rc + res,
            "reference": lambda: make(T / 2, None), "lo_must_fail": False}


def points(b, ctx):
    out = []
    for high in (True, False):
        for j, sc in enumerate(slews_of(ctx)):
            p = make_point(b, ctx, high, sc)
            p["key"] = f"mpw{'h' if high else 'l'}_{j}"
            out.append((high, j, p))
    return out


def table(ctx, found, pts):
    """{"slews", "rise_constraint" (high pulse), "fall_constraint" (low pulse)} in ns."""
    slews = slews_of(ctx)
    out = {"slews": slews, "rise_constraint": [None] * len(slews),
           "fall_constraint": [None] * len(slews), "at_ramp": []}
    for high, j, p in pts:
        r = found[p["key"]]
        out["rise_constraint" if high else "fall_constraint"][j] = r["value"] * 1e9
        if r["lo"] == p["lo"]:
            out["at_ramp"].append(("high" if high else "low", slews[j]))
    return out
