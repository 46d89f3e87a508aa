"""The one layout engine: a Cell record in, a Plan of painted rectangles out.

    plan(cell) = draw(cell, slots(place(cell)))

- apportion.layout_parts: what every cell shares: the Plan, the frame on the row template
  (NWell, rails, pSD, ptap1/ntap1 rings or fill pSD), diffusion contacts, gate fingers.
- apportion.layout_place: which finger of which device sits in which column of the N and
  P rows (diffusion shared along chains, N and P gates of one net in one column).
- apportion.layout_route: Activ, poly, contacts and Metal1 terminals per slot, nets joined
  on Metal1 and in-cell Metal2 tracks, pins.

A row cell (inverter, buffer, tie) is the simplest case of the same placement and
routing; a cell without transistors (tap, fill) is its frame alone.
"""
from .layout_parts import Plan, frame, ring_rects  # noqa: F401  (the engine's public parts)
from .layout_place import slots, written
from .layout_route import RouteError, draw  # noqa: F401


def plan(cell):
    """The Plan of one cell record."""
    if not cell.devices:
        return draw(cell, [])
    return draw(cell, slots(cell, written(cell)))
