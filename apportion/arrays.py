"""Abutment test arrays, built in KLayout from the cells' GDS.

abutment_array: every cell beside every other cell (and itself), each in both
orientations (as drawn and mirrored left-right), in one sequence that visits every
ordered pair of (cell, orientation) once (an Euler circuit of the complete graph with
loops); the sequence is folded into rows stacked with every other row mirrored in Y, so
rows share their rails as in a placed block.
tapless_rows: the tapless cells between tap cells, as they are meant to be placed.
gap_rows: the abutment sequence of a set of cells with a gap of whole sites between
neighbours, empty or filled with fill cells as the flow's filler fills it.
"""
from pathlib import Path

import klayout.db as kdb

from .checks import LAYERS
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
    """rows: lists of (cell, mirrored_lr), or (None, width in um) for an empty gap. Row k
    is mirrored in Y when k is odd."""
    h = template().height
    for k, row in enumerate(rows):
        x = 0.0
        for name, flip in row:
            if name is None:                  # an empty gap: flip holds its width
                x += flip
                continue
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


def fill_for(gap_sites, fills):
    """The fill cells for a gap of `gap_sites` sites, widest first, as the flow's filler
    places them. fills: {cell: width in sites}."""
    out, left = [], gap_sites
    for name, w in sorted(fills.items(), key=lambda kv: -kv[1]):
        while left >= w:
            out.append(name)
            left -= w
    if left:
        raise ValueError(f"a gap of {gap_sites} sites cannot be filled with {sorted(fills)}")
    return out


SAMPLE_PER_ROW = 8      # the sample's rows: short, so that its gaps stack over other rows' cells


def ring_sequence(nodes):
    """The nodes in order and back to the first: each node once on the left and once on
    the right of a neighbour (len(nodes) pairs, against the Euler sequence's len**2)."""
    return list(nodes) + list(nodes[:1])


def gap_rows(cell_gds, cells, gap_sites, path, fills=None, top_name=None, per_row=40,
             sample=False):
    """The cells (every ordered pair, both orientations, an Euler sequence as in the
    abutment array; sample: each cell in each orientation once on either side of a gap,
    ring_sequence) with a gap of `gap_sites` sites between neighbours, empty, or filled
    with the fill cells `fills` ({cell: width in sites}, their GDS in cell_gds); rows
    stacked, every other one mirrored in Y. Each row edge carries a Metal1 rail over the
    row's whole length, as the flow's power grid draws it (followpins), so an empty gap
    does not cut VDD/VSS. Returns (top name, cells placed, pairs)."""
    site = template().t["site_width"]
    top_name = top_name or (f"apc_gap{gap_sites}_{'filled' if fills else 'empty'}"
                            + ("_sample" if sample else ""))
    layout, widths = _load(cell_gds)
    items = [(n, flip) for n in sorted(cells) for flip in (False, True)]
    seq = ring_sequence(items) if sample else euler_sequence(items)
    if sample:
        per_row = SAMPLE_PER_ROW
    rows = [seq[i:i + per_row + 1] for i in range(0, len(seq) - 1, per_row)]
    gap = [(f, False) for f in fill_for(gap_sites, fills)] if fills else [(None, gap_sites * site)]
    spaced = []
    for row in rows:
        out = []
        for k, item in enumerate(row):
            if k:
                out += gap
            out.append(item)
        spaced.append(out)
    top = layout.create_cell(top_name)
    _place_rows(layout, top, spaced, widths)
    tpl = template()
    m1, half = layout.layer(*LAYERS["Metal1"]), tpl.t["rail_width"] / 2
    for k, row in enumerate(spaced):
        length = sum(w if name is None else widths[name] for name, w in row)
        for y in (k * tpl.height, (k + 1) * tpl.height):
            top.shapes(m1).insert(kdb.DBox(0, y - half, length, y + half))
    _write(layout, path)
    pairs = {(a, b) for row in rows for a, b in zip(row, row[1:])}
    return top_name, sum(len(r) for r in rows), len(pairs)
