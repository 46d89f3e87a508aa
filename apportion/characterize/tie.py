"""Tie-cell DC test: the output level, unloaded and under a stated DC load.

Stated requirement (checked at every corner):
  tie-high: HI >= 0.9 x VDD while sourcing 10 uA (drawn from HI to ground);
  tie-low:  LO <= 0.1 x VDD while sinking 10 uA (pushed into LO).
The level is read from a DC operating point on the extracted netlist
(templates/char_tie.sp.j2). check() returns the measured levels and the verdict, so a
test can also show that the same check fails under a load the cell cannot carry.
"""
from .ngspice import require, run_deck
from .decks import render

LOAD_A = 10e-6          # A, the stated DC load
HIGH_MIN = 0.9          # x VDD
LOW_MAX = 0.1           # x VDD


def tie_pin(cell):
    """(pin, 'high' | 'low') of a tie cell, or None for any other cell."""
    for pin, expr in cell.function.items():
        if expr.strip() in ("1", "0"):
            return pin, "high" if expr.strip() == "1" else "low"
    return None


def check(ctx, load=LOAD_A):
    """{"pin", "level", "load_A", "v_unloaded", "v_loaded", "limit_V", "ok"} (volts)."""
    pin, level = tie_pin(ctx["record"])
    vdd = ctx["corner"]["vdd"]
    name = f"{ctx['cell']}.{ctx['corner']['corner']}.tie"
    deck = render("char_tie.sp.j2", title=f"{ctx['cell']} DC test", cell=ctx["cell"],
                  netlist=ctx["netlist"], nodes=ctx["nodes"], corner=ctx["corner"],
                  pin=pin, level=level, load=load,
                  loads=[("unloaded", 0.0), ("loaded", load)])
    results, log = run_deck(deck, name)
    v0 = require(results, "unloaded", "vout", name, log)
    v1 = require(results, "loaded", "vout", name, log)
    limit = (HIGH_MIN if level == "high" else LOW_MAX) * vdd
    ok = v1 >= limit if level == "high" else v1 <= limit
    return {"pin": pin, "level": level, "load_A": load, "v_unloaded": v0, "v_loaded": v1,
            "limit_V": limit, "ok": ok}


# DC load currents (A) of the level-against-load curve on the datasheets.
CURVE_A = (0.0, 1e-6, 2e-6, 5e-6, 10e-6, 20e-6, 50e-6, 100e-6, 200e-6, 500e-6, 1e-3)


def level_curve(ctx, currents=CURVE_A):
    """The tie output level (V) under each DC load current (A) of `currents`, sourced
    by a tie-high, sunk by a tie-low, in one deck: {"pin", "level", "current_A": [..],
    "v": [..]}."""
    pin, level = tie_pin(ctx["record"])
    name = f"{ctx['cell']}.{ctx['corner']['corner']}.tiecurve"
    keys = [(f"i{k}", i) for k, i in enumerate(currents)]
    deck = render("char_tie.sp.j2", title=f"{ctx['cell']} output level against load",
                  cell=ctx["cell"], netlist=ctx["netlist"], nodes=ctx["nodes"],
                  corner=ctx["corner"], pin=pin, level=level, load=max(currents), loads=keys)
    results, log = run_deck(deck, name)
    return {"pin": pin, "level": level, "current_A": list(currents),
            "v": [require(results, k, "vout", name, log) for k, _ in keys]}


def max_current(curve, vdd):
    """The largest load current (A) at which the curve's level is still inside its limit
    (HIGH_MIN / LOW_MAX x VDD), interpolated linearly between curve points; None when
    the level is within it at every point."""
    limit = (HIGH_MIN if curve["level"] == "high" else LOW_MAX) * vdd
    ok = [(v >= limit) if curve["level"] == "high" else (v <= limit) for v in curve["v"]]
    for k in range(1, len(ok)):
        if ok[k - 1] and not ok[k]:
            (i0, v0), (i1, v1) = [(curve["current_A"][j], curve["v"][j]) for j in (k - 1, k)]
            return i0 + (limit - v0) / (v1 - v0) * (i1 - i0)
    return None if all(ok) else 0.0
