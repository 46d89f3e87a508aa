"""The one layout engine: a Cell record in, a Plan of painted rectangles out.

    plan(cell) = draw(cell, slots(cell, place(cell)))

- apportion.layout_parts: what every cell shares: the Plan, the frame on the row template
  (NWell, rails, pSD, ptap1/ntap1 rings or fill pSD), diffusion contacts, gate fingers.
- apportion.layout_place: which finger of which device sits in which column of the N and
  P rows (diffusion shared along chains, N and P gates of one net in one column, the
  topology's `critical:` nets shortest), chosen by a seeded search.
- apportion.layout_route: Activ, poly, contacts and Metal1 terminals per slot, nets joined
  on Metal1 and in-cell Metal2 tracks, pins.

A row cell (inverter, buffer, tie) is the simplest case of the same placement and
routing; a cell without transistors (tap, fill) is its frame alone. The placement search
takes seconds for the large cells: its result is kept in build/place/, under a hash of
everything it depends on (the cell's devices, widths, critical nets and the engine's
source), so every stage and process reads the same placement.
"""
import hashlib
import json
import os
import tempfile
from pathlib import Path

from .layout_parts import Plan, frame, ring_rects  # noqa: F401  (the engine's public parts)
from .layout_place import MORE_SEEDS, candidates, fingers, slots, truncated
from .layout_route import RouteError, draw
from .template import ROOT

CACHE = ROOT / "build" / "place"
ENGINE = [Path(__file__).with_name(n) for n in ("layout_place.py", "layout_route.py", "layout_parts.py")]


def plan(cell):
    """The Plan of one cell record. A cell none of whose candidate placements routes
    raises RouteError (naming the cell and the net) before anything is written."""
    if not cell.devices:
        return draw(cell, [])
    path = CACHE / f"{cell.name}-{_key(cell)}.json"
    if path.exists():
        return draw(cell, slots(cell, _load(cell, json.loads(path.read_text()))))
    first_error = None
    for placed in _candidates(cell):
        try:
            pl = draw(cell, slots(cell, placed))
        except RouteError as err:
            first_error = first_error or err
            continue
        _store(path, placed)
        return pl
    raise first_error


def _candidates(cell):
    """The seeded placements from shuffled starts, then (when none of them routes) those
    of more seeds (layout_place.MORE_SEEDS), then those started from the topology's device
    order; the device order first for a cell whose anneal
    is cut short by its step cap (layout_place.truncated: more than 20 items, so fewer
    steps than a small cell gets), where a shuffled start seldom routes (apc_static23:
    none of three did) and each failed routing costs minutes of track search."""
    if truncated(cell) and not cell.mirror:
        runs = ((None, True), (None, False), (MORE_SEEDS, False))
    else:       # the search's own seeds first, then more seeds (a mirrored cell's way),
        runs = ((None, False), (MORE_SEEDS, False), (None, True))   # then the device order
    for seeds, ordered in runs:
        yield from candidates(cell, seeds, ordered)


def place(cell):
    """The chosen placement {row: {col: Finger}} (what plan() draws)."""
    plan(cell)
    path = CACHE / f"{cell.name}-{_key(cell)}.json"
    return _load(cell, json.loads(path.read_text()))


def _key(cell):
    data = {"devices": [d.__dict__ for d in cell.devices], "roles": cell.roles,
            "ports": cell.ports, "critical": list(cell.critical),
            "mirror": [list(cell.mirror), list(cell.mirror_nets)],
            "engine": [hashlib.sha256(p.read_bytes()).hexdigest() for p in ENGINE]}
    return hashlib.sha256(json.dumps(data, sort_keys=True).encode()).hexdigest()[:16]


def _store(path, placed):
    rows = [[row, col, f.device, f.index, f.left] for row, cols in placed.items()
            for col, f in sorted(cols.items())]
    path.parent.mkdir(parents=True, exist_ok=True)
    fd, tmp = tempfile.mkstemp(dir=path.parent, suffix=".tmp")
    with os.fdopen(fd, "w") as f:
        json.dump(rows, f)
    os.replace(tmp, path)


def _load(cell, rows):
    by = {(f.device, f.index): f for f in fingers(cell)}
    placed = {"n": {}, "p": {}}
    for row, col, device, index, left in rows:
        f = by[(device, index)]
        placed[row][col] = f if f.left == left else f.flipped()
    return placed
