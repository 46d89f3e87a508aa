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
