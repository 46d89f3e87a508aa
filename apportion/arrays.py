"""Abutment test arrays, built in KLayout from the cells' GDS.

abutment_array: every cell beside every other cell (and itself), each in both
orientations (as drawn and mirrored left-right), in one sequence that visits every
ordered pair of (cell, orientation) once (an Euler circuit of the complete graph with
loops); the sequence is folded into rows stacked with every other row mirrored in Y, so
rows share their rails as in a placed block.
tapless_rows: the tapless cells between tap cells, as they are meant to be placed.
"""
from pathlib import Path

import klayout.db as kdb

from .template import template

DBU = 0.001


def euler_sequence(nodes):
    """Nodes in an order in which every ordered pair (a, b), a == b too, is adjacent once."""
    out = {n: list(reversed(nodes)) for n in nodes}
    stack, circuit = [nodes[0]], []
    while stack:
        v = stack[-1]
        if out[v]:
            stack.append(out[v].pop())
        else:
            circuit.append(stack.pop())
    return circuit[::-1]


def _load(cell_gds):
    layout = kdb.Layout()
    layout.dbu = DBU
    widths = {}
    for name, path in cell_gds.items():
        layout.read(str(path))
        cell = layout.cell(name)
        bound = cell.dbbox_per_layer(layout.layer(189, 4))
        widths[name] = bound.width()
    return layout, widths


def _place_rows(layout, top, rows, widths):
    """rows: lists of (cell, mirrored_lr). Row k is mirrored in Y when k is odd."""
    h = template().height
    for k, row in enumerate(rows):
        x = 0.0
        for name, flip in row:
            w = widths[name]
            mirrored_y = k % 2 == 1
            if flip and mirrored_y:
                trans = kdb.DTrans(kdb.DTrans.R180, x + w, (k + 1) * h)
            elif flip:
                trans = kdb.DTrans(kdb.DTrans.M90, x + w, k * h)
            elif mirrored_y:
                trans = kdb.DTrans(kdb.DTrans.M0, x, (k + 1) * h)
            else:
                trans = kdb.DTrans(kdb.DTrans.R0, x, k * h)
            top.insert(kdb.DCellInstArray(layout.cell(name).cell_index(), trans))
            x += w


def _write(layout, path):
    opts = kdb.SaveLayoutOptions()
    opts.write_context_info = False
    opts.gds2_write_timestamps = False
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path), opts)


def abutment_array(cell_gds, path, top_name="apc_abut_array", per_row=60):
    layout, widths = _load(cell_gds)
    nodes = [(n, flip) for n in sorted(cell_gds) for flip in (False, True)]
    seq = euler_sequence(nodes)
    rows = [seq[i:i + per_row + 1] for i in range(0, len(seq) - 1, per_row)]
    # Consecutive rows repeat the boundary cell so no pair is lost at a fold.
    top = layout.create_cell(top_name)
    _place_rows(layout, top, rows, widths)
    _write(layout, path)
    pairs = {(a, b) for row in rows for a, b in zip(row, row[1:])}
    return top_name, len(seq), len(pairs)


def tapless_rows(cell_gds, tap, tapless, path, top_name="apc_tapless_rows"):
    """Each tapless cell, in both orientations, between two tap cells; two rows, the
    second mirrored in Y."""
    layout, widths = _load(cell_gds)
    row = [(tap, False)]
    for name in sorted(tapless):
        for flip in (False, True):
            row += [(name, flip), (tap, False)]
    top = layout.create_cell(top_name)
    _place_rows(layout, top, [row, row], widths)
    _write(layout, path)
    return top_name
