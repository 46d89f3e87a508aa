# Deliberate test bug: the gap before each trial of a clocked deck
# (templates/char_clocked.sp.j2, apportion.characterize.seqdeck) does not hold the cell's
# floating nets: the switches that tie them to their operating-point level from FORCE[0]
# to HOLD of every gap (and from t = 0 to HOLD of the first) never close, so those nets
# keep what the trial before left. The nets set to a rail (closed to FORCE[1]) are kept.
# A test applies it to a copy of each deck on its way to ngspice (`wrap`); the product's
# decks never carry it.
"""The unheld gap, as a damage to a copy of a clocked deck's text.

A hold switch is told from a rail switch by how long it stays closed: the hold switches
from FORCE[0] to HOLD (0.02 ns; the first gap from 0 to HOLD, 0.03 ns), the rail ones to
FORCE[1] (0.15 ns, 0.16 ns). Every closed stretch of a switch control (Vctl) shorter than
SHORT is set open.
"""
import re

SHORT = 0.1e-9        # s: a switch closed for less than this is a hold switch
_START = re.compile(r"^Vctl\d+ ctl\d+ 0 PWL\($")


def damage(text):
    """(damaged copy of the deck, number of hold stretches opened)."""
    lines = text.split("\n")
    opened, k = 0, 0
    while k < len(lines):
        if not _START.match(lines[k]):
            k += 1
            continue
        first = k + 1
        end = first
        while lines[end] != "+ )":
            end += 1
        pts = [[float(x) for x in lines[i][1:].split()] for i in range(first, end)]
        for i in range(len(pts) - 1):
            (t0, v0), (t1, v1) = pts[i], pts[i + 1]
            if v0 == 1.0 and v1 == 1.0 and t1 - t0 < SHORT:
                pts[i][1] = pts[i + 1][1] = 0.0
                opened += 1
        for i, (t, v) in zip(range(first, end), pts):
            lines[i] = f"+ {t:.9e} {v:.6e}"
        k = end + 1
    return "\n".join(lines), opened


def wrap(run_deck, count):
    """run_deck with every clocked deck damaged first; count["opened"] adds up the hold
    stretches opened, count["decks"] the decks damaged (a test asserts they are not 0:
    a damage that finds nothing to damage is not a fault)."""
    def damaged_run(text, name="deck", **kw):
        if "PWL(" in text and "Vctl" in text:
            text, n = damage(text)
            count["opened"] = count.get("opened", 0) + n
            count["decks"] = count.get("decks", 0) + 1
        return run_deck(text, name, **kw)
    return damaged_run
