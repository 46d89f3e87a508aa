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
