"""Input pin capacitance (pF): the charge the ideal input source delivers over an input
edge, divided by VDD (Miller charge through the gate-drain overlap included).

Swept over every input slew of the cell's index at three loads (the first, middle and
last load index) in one deck (templates/char_capacitance.sp.j2). rise_capacitance and
fall_capacitance are the values at the middle slew and middle load; the *_range
attributes are the minimum and maximum over the sweep; capacitance is the mean of rise
and fall.
"""
from .logic import arcs
from .ngspice import require, run_deck
from .decks import render
from .timing import SETTLE_FIXED, SETTLE_PER_F, TD, max_step, ramp_of


def characterize(ctx):
    """{pin: {"capacitance", "rise_capacitance", "fall_capacitance", "rise_range",
    "fall_range"}} in pF for every input pin."""
    cell = ctx["record"]
    th, vdd = ctx["corner"]["thresholds"], ctx["corner"]["vdd"]
    slews, loads = ctx["slews"], ctx["loads"]
    mid_s, mid_l = len(slews) // 2, len(loads) // 2
    result = {}
    for pin in [p for p, k in cell.ports.items() if k == "input"]:
        arc = next((a for a in arcs(cell) if a[0] == pin), None)
        out, side = (arc[1], arc[3]) if arc else (None, {})
        pts = []
        for i, s in enumerate(slews):
            for j in sorted({0, mid_l, len(loads) - 1}):
                ramp = ramp_of(s, th)
                half = ramp + SETTLE_FIXED + SETTLE_PER_F * loads[j] * 1e-12 / ctx["drive"]
                pts.append({"key": f"{i}_{j}", "td": TD, "ramp": ramp, "width": half - ramp,
                            "period": 4 * half, "load": loads[j] * 1e-12,
                            "step": max_step(ramp, loads[j] * 1e-12, ctx["drive"]),
                            "t_half": TD + half, "stop": TD + 2 * half})
        name = f"{ctx['cell']}.{ctx['corner']['corner']}.cap-{pin}"
        deck = render("char_capacitance.sp.j2", title=f"{ctx['cell']} input capacitance {pin}",
                      cell=ctx["cell"], netlist=ctx["netlist"], nodes=ctx["nodes"],
                      corner=ctx["corner"], pin=pin, out=out, side=side, points=pts)
        results, log = run_deck(deck, name)
        rise, fall = {}, {}
        for p in pts:
            # i(vin) is negative while the source charges the pin.
            rise[p["key"]] = -require(results, p["key"], "qin_rise", name, log) / vdd * 1e12
            fall[p["key"]] = require(results, p["key"], "qin_fall", name, log) / vdd * 1e12
        ref = f"{mid_s}_{mid_l}"
        result[pin] = {"rise_capacitance": rise[ref], "fall_capacitance": fall[ref],
                       "capacitance": (rise[ref] + fall[ref]) / 2,
                       "rise_range": [min(rise.values()), max(rise.values())],
                       "fall_range": [min(fall.values()), max(fall.values())]}
    return result


# --- sequential cells -------------------------------------------------------------------

SEQ_HOLD = 0.4e-9       # s between a data pin's rising and falling edge (after the ramp)


def characterize_sequential(ctx, b, slews):
    """Input capacitance (pF) of the data pins of a sequential cell: the charge the pin's
    source delivers over its rising edge (and takes back over its falling edge), / VDD,
    with CLK low (when the data change) in the first state of the cell's arc scenario,
    the other data pins as there, outputs at the smallest load; over `slews` (ns):
    rise/fall capacitance at the middle one, the ranges over all. (The CLK pin's
    capacitance comes from the clocked transients, apportion.characterize.clocked.)"""
    from .clocked import ramp_of
    from .seqdeck import T_START, TMAX_CHECK, clock_pwl, data_pwl, m_charge, run_trials
    from .sequential import arc_scenario
    m, vdd, th = b["machine"], b["vdd"], ctx["corner"]["thresholds"]
    scen = arc_scenario(m)
    loads = {o: ctx["loads"][0] * 1e-12 for o in m.outputs}
    trials = []
    for pin in m.inputs:
        for i, s in enumerate(slews):
            r = ramp_of(s, th)
            t_r = T_START + r / 2
            t_f = t_r + r + SEQ_HOLD
            stop = t_f + r / 2 + SEQ_HOLD
            sources = {m.clock: clock_pwl([], r, vdd)}
            for p in m.inputs:
                start = scen["data"][0][p]
                if p == pin:
                    sources[p] = data_pwl(0, [(t_r, 1), (t_f, 0)], r, vdd)
                else:
                    sources[p] = data_pwl(start, [], r, vdd)
            mid = (t_r + t_f) / 2
            trials.append({"key": f"c_{pin}_{i}".lower(), "sources": sources,
                           "state": scen["state"], "loads": loads, "stop": stop,
                           "tmax": TMAX_CHECK,
                           "measures": [m_charge("q_rise", f"v{pin}", 0.0, mid),
                                        m_charge("q_fall", f"v{pin}", mid, stop)]})
    res = run_trials(b, trials, "capacitance")
    out = {}
    for pin in m.inputs:
        rise = [-res[f"c_{pin}_{i}".lower()]["q_rise"] / vdd * 1e12 for i in range(len(slews))]
        fall = [res[f"c_{pin}_{i}".lower()]["q_fall"] / vdd * 1e12 for i in range(len(slews))]
        mid = len(slews) // 2
        out[pin] = {"rise_capacitance": rise[mid], "fall_capacitance": fall[mid],
                    "capacitance": (rise[mid] + fall[mid]) / 2,
                    "rise_range": [min(rise), max(rise)], "fall_range": [min(fall), max(fall)]}
    return out
