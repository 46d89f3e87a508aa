"""Pass/fail searches of the sequential cells (setup, hold, minimum pulse width): one
search per table point, all points of a cell and corner stepped together, one deck
(apportion.characterize.seqdeck) per step.

A point is a dict: key, lo (must fail), hi (must pass), res (s), optional lo_failed /
hi_passed (the end was seen to fail / pass in an earlier search), make(x, ref) -> (trial,
windows) and reference() -> (trial, windows); a window is {"t0": clock rise start,
"t50": its input-threshold crossing, "stop": end of the window, "before"/"after":
outputs before and after the edge}, and in the trials of a cell with falling-edge
outputs (sequential.Machine.fall_outputs) "fall": {"t0", "t50", "stop"} of the CLK fall
that follows the rise: such an output is timed from that fall and judged up to its own
stop (a holding one from the window's t0).

Step 0 runs every point's reference trial: the data long stable (the new value from the
start for setup, the old value throughout for hold; the nominal pulse for a pulse
width). It must give the model's outputs, and its CLK -> output delays (CLK input
threshold to output threshold) are the references. Then each step runs every unfinished
point once inside its bracket [lo (fails), hi (passes)] and keeps the part where pass
turns to fail, until the bracket is no wider than `res` or the passing end is within
F_TOL of the pass/fail line. The step is the middle of the bracket, or, once the
failing end has a finite margin, the false-position point of the two margins (Illinois
variant), kept at least a tenth of the bracket from either end. The value reported is
the passing end, the smallest value seen to pass.

Pass criterion of a trial, per window and output (its margin f <= 0; the trial's margin
is the largest):
  - an output that must switch: its CLK -> output delay may exceed the reference (the
    data long stable) by 10 %, or by DELAY_FLOOR where that is more (outputs faster than
    50 ps, whose delay the time step moves by a few ps): f = growth / allowed growth - 1;
    it must not cross the output threshold back between the allowed delay and the end
    of the window, and must end within SETTLED x VDD of its rail (else f = inf);
  - an output that must hold: f = its largest excursion from its rail over the window /
    (GLITCH x VDD) - 1; it must end within SETTLED x VDD of its rail (else f = inf).
"""
import math

from .seqdeck import m_at, m_cross, m_max, m_min, run_trials

DELAY_MARGIN = 1.10
DELAY_FLOOR = 5e-12     # s: the least growth allowed (outputs faster than 50 ps)
SETTLED = 0.10
GLITCH = 0.20
F_TOL = 0.1       # of the allowed delay growth (1 % of the delay) or glitch


def allowed(ref):
    """The longest CLK -> output delay that passes, for a reference delay (s)."""
    return ref + max((DELAY_MARGIN - 1) * ref, DELAY_FLOOR)


def _span(m, w, o):
    """(t0, t50, stop) of output o in window w: the window's, or for a falling-edge output
    those of the window's CLK fall."""
    if "fall" in w and m.edge(o) == "fall":
        f = w["fall"]
        return f["t0"], f["t50"], f["stop"]
    return w["t0"], w["t50"], w["stop"]


def window_measures(b, windows, ref):
    """The measures of a trial's windows; ref: {window: {output: delay s}}, or None in
    the reference trial."""
    vdd, th = b["vdd"], b["corner"]["thresholds"]
    out = []
    m = b["machine"]
    for n, w in enumerate(windows):
        for o in m.outputs:
            tag = f"{o}_{n}".lower()
            before, after = w["before"][o], w["after"][o]
            t0, t50, stop = _span(m, w, o)
            out.append(m_at(f"e_{tag}", o, stop))
            if before != after:
                d = "rise" if after else "fall"
                mid = th[f"output_threshold_pct_{d}"] * vdd
                out.append(m_cross(f"x_{tag}", o, mid, d, t0))
                if ref is not None:
                    t_chk = t50 + allowed(ref[n][o])
                    back = "fall" if after else "rise"
                    out.append(m_cross(f"r_{tag}", o, mid, back, t_chk))
            else:
                out.append((m_max if before == 0 else m_min)(f"k_{tag}", o, w["t0"], stop))
    return out


def margin(b, windows, values, ref):
    """(f, delays {window: {output: s}}): f <= 0 passes (see the module doc)."""
    vdd, th = b["vdd"], b["corner"]["thresholds"]
    f, delays = -math.inf, {}
    m = b["machine"]
    for n, w in enumerate(windows):
        delays[n] = {}
        for o in m.outputs:
            tag = f"{o}_{n}".lower()
            _, t50, stop = _span(m, w, o)
            before, after = w["before"][o], w["after"][o]
            end = values.get(f"e_{tag}")
            if end is None or (end < (1 - SETTLED) * vdd if after else end > SETTLED * vdd):
                return math.inf, None
            if before != after:
                d = "rise" if after else "fall"
                mid = th[f"output_threshold_pct_{d}"] * vdd
                x = values.get(f"x_{tag}")
                if x is None:
                    return math.inf, None
                delays[n][o] = x - t50
                if ref is None:
                    continue
                fo = (delays[n][o] - ref[n][o]) / max((DELAY_MARGIN - 1) * ref[n][o], DELAY_FLOOR) - 1
                back = values.get(f"r_{tag}")
                if fo <= 0 and back is not None and back < stop:
                    return math.inf, None          # it crossed back inside the window
                f = max(f, fo)
            else:
                k = values.get(f"k_{tag}")
                if k is None:
                    return math.inf, None
                f = max(f, (vdd - k if before else k) / (GLITCH * vdd) - 1)
    return f, delays


def _next(s, p):
    lo, hi, f_lo, f_hi = s["lo"], s["hi"], s["f_lo"], s["f_hi"]
    if s["runs"] == 1 and lo < p.get("first", lo) < hi:
        return p["first"]
    width = hi - lo
    if math.isinf(f_lo) or f_lo <= f_hi:
        return (lo + hi) / 2
    x = hi - f_hi * width / (f_hi - f_lo)
    return min(max(x, lo + 0.1 * width), hi - 0.1 * width)


def search(b, points, name):
    """Run the searches; returns {key: {"value", "lo", "hi", "ref", "runs", "open"}} (s).

    Raises RuntimeError when a reference trial fails. `open` names the end of a bracket
    that never changed side ("hi": never passed; "lo": never failed); see check_closed."""
    by_key = {p["key"]: p for p in points}
    # reference trials, each distinct one run once (a setup and a hold point can share it)
    trials, wins, owner, first = [], {}, {}, {}
    for p in points:
        trial, windows = p["reference"]()
        sig = repr((sorted(trial["sources"].items()), sorted(trial["state"].items()),
                    sorted(trial["loads"].items()), trial["stop"], trial["measures"], windows,
                    trial.get("history")))
        if sig not in first:
            first[sig] = p["key"]
            trials.append({**trial, "key": p["key"]})
        owner[p["key"]] = first[sig]
        wins[p["key"]] = windows
    got = run_trials(b, trials, f"{name}.ref")
    res = {key: got.get(owner[key], {}) for key in owner}
    state = {}
    for p in points:
        f, delays = margin(b, wins[p["key"]], res.get(p["key"], {}), None)
        if f > 0:
            raise RuntimeError(f"{b['cell']} {b['corner']['corner']} {name} {p['key']}: the "
                               "reference trial (data long stable) gives the wrong outputs")
        # the passing end starts with the reference's margin: no growth at all
        state[p["key"]] = {"lo": p["lo"], "hi": p["hi"], "f_lo": math.inf,
                           "f_hi": -1.0, "ref": delays, "runs": 1, "side": None,
                           "passed": p.get("hi_passed", False), "failed": p.get("lo_failed", False)}
    step = 0
    while True:
        active = [k for k, s in state.items()
                  if s["hi"] - s["lo"] > by_key[k]["res"] and not (s["passed"] and -F_TOL <= s["f_hi"] <= 0)]
        if not active:
            break
        step += 1
        trials, wins, xs = [], {}, {}
        for key in active:
            s = state[key]
            x = _next(s, by_key[key])
            trial, windows = by_key[key]["make"](x, s["ref"])
            trials.append({**trial, "key": key})
            wins[key], xs[key] = windows, x
        res = run_trials(b, trials, f"{name}.step{step}")
        for key in active:
            s = state[key]
            f, _ = margin(b, wins[key], res.get(key, {}), s["ref"])
            side = "hi" if f <= 0 else "lo"
            s[side], s[f"f_{side}"] = xs[key], f
            s["passed" if side == "hi" else "failed"] = True
            # Illinois: the end kept twice in a row has its margin halved
            other = "lo" if side == "hi" else "hi"
            if s["side"] == side and not math.isinf(s[f"f_{other}"]):
                s[f"f_{other}"] /= 2
            s["side"] = side
            s["runs"] += 1
    out = {}
    for key, s in state.items():
        # open: the end of the bracket the answer may lie beyond ("" when bracketed)
        near = s["passed"] and -F_TOL <= s["f_hi"] <= 0     # stopped on the line itself
        open_end = "hi" if not s["passed"] else "lo" if not (s["failed"] or near) else ""
        out[key] = {"value": s["hi"], "lo": s["lo"], "hi": s["hi"], "ref": s["ref"],
                    "runs": s["runs"], "open": open_end, "on_line": near}
    return out


def check_closed(b, name, points, found):
    """Raise unless every point was bracketed (mpw points may stay open at `lo`)."""
    for p in points:
        r = found[p["key"]]
        where = f"{b['cell']} {b['corner']['corner']} {name} {p['key']}"
        if r["open"] == "hi":
            raise RuntimeError(f"{where}: never passes below {p['hi'] * 1e9:.4g} ns: widen the bracket")
        if r["open"] == "lo" and p.get("lo_must_fail"):
            raise RuntimeError(f"{where}: passes down to {p['lo'] * 1e9:.4g} ns: widen the bracket")
