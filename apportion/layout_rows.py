"""Placed-and-routed cells: N and P rows laid independently, nets joined on Metal2.

For topologies with a `placement` (chains of devices per row, left to right), used by
the sequential divider cells whose N and P networks differ. Each chain is one Activ
strip: devices share diffusion in chain order. Every gate is contacted on its own side
of the ring gap (GatPoly never crosses a ring). A net with terminals in more than one
column gets one horizontal Metal2 segment on an in-cell track (the Metal1 track grid);
each terminal reaches it by a vertical Metal1 stub and a Via1. Terminals of one net that
share a column are joined directly by a Metal1 strip.

The track of each net is chosen greedily, longest nets first, under three rules: Metal2
segments on one track keep M2.b apart; at each column, Metal1 of different nets keeps
M1.b apart; pins (Metal1 pads on a Metal1 and a Metal2 track) keep a router's Via1 free
of in-cell Metal2. A placement that cannot be routed stops with an error naming the net.
"""
from dataclasses import dataclass, field
import math

from .cells import Cell, CellError
from .layout import contact_activ, contact_ys
from .template import snap, template

RAILS = {"VSS", "VDD"}
TRACKS = range(1, 12)            # Metal1/Metal2 track indices inside the row (y = k * 0.42)


@dataclass
class Slot:
    kind: str                    # diff | gate
    net: str
    row: str                     # n | p
    col: int
    width: float = 0.0           # Activ height here (diff: max of its neighbours)


@dataclass
class Route:
    """Occupied Metal1 per column: (y0, y1, net) intervals; Metal2 per track."""
    m1: dict = field(default_factory=dict)        # col -> [(y0, y1, net)]
    m2: dict = field(default_factory=dict)        # track -> [(x0, x1, net)]

    def m1_free(self, col, y0, y1, net, space):
        return all(n == net or y1 + space <= a or b + space <= y0
                   for a, b, n in self.m1.get(col, []))

    def m2_free(self, track, x0, x1, net, space):
        return all(n == net or x1 + space <= a or b + space <= x0
                   for a, b, n in self.m2.get(track, []))


def chains(cell: Cell, row: str):
    """Slots of one row. The placement is a list of blocks, each with chains of devices
    for the n and p rows; a block starts where the longer row of the previous one ended,
    so the N and P halves of a stage sit one above the other. Chains share diffusion in
    order and are one gap column apart."""
    slots, start = [], 0
    for block in cell.placement:
        col = start
        for chain in block.get(row, []):
            if chain == "gap":                       # one empty column, to align rows
                col += 1
                continue
            devices = [cell.device(name.rstrip("~")) for name in chain]
            nets = _orient(cell, devices, flip=chain[0].endswith("~"))
            for i, dev in enumerate(devices):
                w = cell.roles[dev.role]["w"]
                if i == 0:
                    slots.append(Slot("diff", nets[0], row, col, w))
                else:
                    slots[-1].width = max(slots[-1].width, w)
                slots.append(Slot("gate", dev.g, row, col + 1, w))
                slots.append(Slot("diff", nets[i + 1], row, col + 2, w))
                col += 2
            col += 2             # the last diffusion, then one gap column
        start += _block_end(cell, block)
    return slots


def _block_end(cell, block):
    """Columns a block takes: the longer of its rows."""
    return max(sum(1 if chain == "gap" else 2 * len(chain) + 2 for chain in block.get(row, []))
               for row in ("n", "p"))


def _orient(cell, devices, flip=False):
    """Nets along a chain: n0, n1, ... with device i between n(i) and n(i+1). The first
    device runs source to drain unless `flip` (a `~` after its name) asks otherwise."""
    d0 = devices[0]
    orders = [(d0.s, d0.d), (d0.d, d0.s)]
    for first in (orders[::-1] if flip else orders):
        nets = list(first)
        for dev in devices[1:]:
            if dev.s == nets[-1]:
                nets.append(dev.d)
            elif dev.d == nets[-1]:
                nets.append(dev.s)
            else:
                break
        else:
            return nets
    raise CellError(f"{cell.name}: chain {[d.name for d in devices]} does not share diffusion")


def plan_rows(cell: Cell, pl_cls, frame):
    """A Plan for a placed cell; `frame` draws rails, wells and rings (layout.frame)."""
    tpl = template()
    r, t = tpl.r, tpl.t
    slots = chains(cell, "n") + chains(cell, "p")
    ncols = max(s.col for s in slots) + 1
    first = tpl.edge_keepout + r["Cnt.c"] + r["Cnt.a"] / 2
    x0 = t["m2_offset"] + t["site_width"] * math.ceil((first - t["m2_offset"]) / t["site_width"] - 1e-9)
    pitch = t["column_pitch"]

    def x(col):
        return snap(x0 + col * pitch)

    right = x(ncols - 1) + r["Cnt.a"] / 2 + r["Cnt.c"] + tpl.edge_keepout
    width = snap(t["site_width"] * math.ceil(right / t["site_width"] - 1e-9))
    pl = pl_cls(cell=cell.name, width=width)
    frame(pl, cell, width)

    a, pb = t["nmos_top"], tpl.pmos_bottom
    c = r["Cnt.a"] / 2
    act = c + r["Cnt.c"]
    hs = t["strip_width"] / 2
    endcap = r["M1.c1"]
    space1 = r["M1.b"]
    route = Route()
    rail = t["rail_width"] / 2
    for col in range(ncols):                         # the rails cross every column
        route.m1[col] = [(-rail, rail, "VSS"), (tpl.height - rail, tpl.height + rail, "VDD")]

    # Which diffusion nets need a contact: those seen anywhere else, or ports, or rails.
    uses = {}
    for s in slots:
        uses.setdefault(s.net, []).append(s)
    ports = set(cell.ports)

    def needs_contact(s):
        return s.net in RAILS or s.net in ports or len(uses[s.net]) > 1

    # Activ, poly, contacts; terminal Metal1 per slot.
    terminals = {}                                   # net -> [(col, y0, y1, row)]
    for row in ("n", "p"):
        row_slots = [s for s in slots if s.row == row]
        for g in (s for s in row_slots if s.kind == "gate"):
            xl, xr = x(g.col - 1) - act, x(g.col + 1) + act
            if row == "n":
                pl.add("ndiff", xl, a - g.width, xr, a, f"NMOS Activ, gate {g.net}")
            else:
                pl.add("pdiff", xl, pb, xr, pb + g.width, f"PMOS Activ, gate {g.net}")
    for s in slots:
        xc = x(s.col)
        if s.kind == "gate":
            _gate(pl, tpl, s, xc, a, pb)
            pad = tpl.gate_pad_n if s.row == "n" else tpl.gate_pad_p
            term = (pad[0] - endcap, pad[1] + endcap)
        else:
            if not needs_contact(s):
                continue
            lo, hi = (a - s.width, a) if s.row == "n" else (pb, pb + s.width)
            ys = contact_ys(*contact_activ(pl, s.row, xc, lo, hi))
            layer = "ndc" if s.row == "n" else "pdc"
            for y in ys:
                pl.add(layer, xc - c, y - c, xc + c, y + c, f"diffusion contact, {s.net}")
            term = (ys[0] - c - endcap, ys[-1] + c + endcap)
            if s.net in RAILS:
                term = (0.0, term[1]) if s.row == "n" else (term[0], tpl.height)
        route.m1.setdefault(s.col, []).append((term[0], term[1], s.net))
        terminals.setdefault(s.net, []).append((s.col, term[0], term[1], s.row))
        pl.add("m1", xc - hs, term[0], xc + hs, term[1], f"{'gate pad' if s.kind == 'gate' else 'strip'}, {s.net}")

    # Nets: join same-column terminals by Metal1; the rest on a Metal2 track.
    ph = t["pin_height"] / 2
    vp = t["via_pad"] / 2
    v1_pad = (r["V1.a"] + 2 * r["V1.c1"]) / 2        # Metal1 around a Via1, endcap side
    m2h = t["m2_width"] / 2
    m2_end = r["V1.a"] / 2 + r["M2.c1"]
    nets = sorted((n for n in terminals if n not in RAILS),
                  key=lambda n: -(max(tc[0] for tc in terminals[n]) - min(tc[0] for tc in terminals[n])))
    spans = []                                       # (net, {col: (lo, hi)}) for Metal2
    for net in nets:
        by_col = {}
        for col, y0, y1, row in terminals[net]:
            lo, hi = by_col.get(col, (y0, y1))
            by_col[col] = (min(lo, y0), max(hi, y1))
        for col, (lo, hi) in by_col.items():
            if len([tt for tt in terminals[net] if tt[0] == col]) > 1:
                if not route.m1_free(col, lo, hi, net, space1):
                    raise CellError(f"{cell.name}: net {net} cannot join its terminals in column {col}")
                route.m1[col].append((lo, hi, net))
                pl.add("m1", x(col) - hs, lo, x(col) + hs, hi, f"same-column join, {net}")
        if len(by_col) > 1:
            spans.append((net, by_col))

    def options(net, by_col):
        """Free tracks for a net, cheapest (shortest added Metal1) first."""
        cols = sorted(by_col)
        seg = (x(cols[0]) - m2_end, x(cols[-1]) + m2_end)
        found = []
        for k in TRACKS:
            y = k * t["m1_pitch"]
            if not route.m2_free(k, *seg, net, r["M2.b"]):
                continue
            stubs, cost = [], 0.0
            for col in cols:
                lo, hi = by_col[col]
                s0, s1 = min(lo, y - v1_pad), max(hi, y + v1_pad)
                if not route.m1_free(col, s0, s1, net, space1):
                    break
                stubs.append((col, s0, s1))
                cost += (s1 - s0) - (hi - lo)
            else:
                found.append((round(cost, 3), k, y, seg, stubs))
        return sorted(found)

    # Depth-first, the net with the fewest free tracks next (a later net may need an
    # earlier one to take a dearer track), cheapest track first.
    chosen, budget, stuck = [], [50000], [None]

    def assign(left):
        if not left:
            return True
        ranked = sorted((len(opts), i, opts) for i, opts in
                        ((i, options(*spans[i])) for i in left))
        count, i, opts = ranked[0]
        if count == 0:
            stuck[0] = spans[i][0]
            return False
        net = spans[i][0]
        for _, k, y, seg, stubs in opts:
            budget[0] -= 1
            if budget[0] < 0:
                return False
            route.m2.setdefault(k, []).append((seg[0], seg[1], net))
            for col, s0, s1 in stubs:
                route.m1[col].append((s0, s1, net))
            chosen.append((net, k, y, seg, stubs))
            if assign([j for j in left if j != i]):
                return True
            chosen.pop()
            route.m2[k].pop()
            for col, s0, s1 in stubs:
                route.m1[col].pop()
        return False

    if not assign(list(range(len(spans)))):
        raise CellError(f"{cell.name}: no in-cell Metal2 track assignment routes net "
                        f"{stuck[0] or spans[0][0]}")
    for net, k, y, seg, stubs in chosen:
        pl.add("m2", seg[0], y - m2h, seg[1], y + m2h, f"Metal2 track {k}, {net}")
        for col, s0, s1 in stubs:
            pl.add("m1", x(col) - hs, s0, x(col) + hs, s1, f"stub to Metal2, {net}")
            pl.add("via1", x(col) - vp, y - vp, x(col) + vp, y + vp, f"Via1, {net}")

    _min_area(pl, route, x, hs, r, space1)

    # Pins: a pad on the net's own Metal1 at a track where a router's Via1 and its Metal2
    # landing stay clear of in-cell Metal2 (two tracks away).
    for port in cell.signal_ports:
        if port not in terminals:
            raise CellError(f"{cell.name}: port {port} is on no transistor")
        spot = None
        for col, y0, y1, row in sorted(terminals[port], key=lambda tt: tt[0]):
            for k in TRACKS:
                y = k * t["m1_pitch"]
                s0, s1 = min(y0, y - ph), max(y1, y + ph)
                near_m2 = any(abs(kk - k) < 2 and a0 <= x(col) <= a1
                              for kk, segs in route.m2.items() for a0, a1, n in segs)
                if near_m2 or not route.m1_free(col, s0, s1, port, space1):
                    continue
                cost = (s1 - s0) - (y1 - y0)
                if spot is None or cost < spot[0]:
                    spot = (cost, col, y, s0, s1)
        if spot is None:
            raise CellError(f"{cell.name}: no free pin position for port {port}")
        _, col, y, s0, s1 = spot
        route.m1[col].append((s0, s1, port))
        pl.add("m1", x(col) - hs, s0, x(col) + hs, s1, f"strip reaching pin {port}")
        pl.pins.append((port, snap(x(col) - hs), snap(y - ph), snap(x(col) + hs), snap(y + ph),
                        "signal", cell.ports[port]))
    return pl


def _gate(pl, tpl, s, xc, a, pb):
    r = tpl.r
    half_l = r["Gat.a"] / 2
    c = r["Cnt.a"] / 2
    pad = c + r["Cnt.d"]
    if s.row == "n":
        p0, p1 = tpl.gate_pad_n
        pl.add("poly", xc - half_l, a - s.width - r["Gat.c"], xc + half_l, p1 + r["Cnt.d"], f"NMOS gate {s.net}")
    else:
        p0, p1 = tpl.gate_pad_p
        pl.add("poly", xc - half_l, p0 - r["Cnt.d"], xc + half_l, pb + s.width + r["Gat.c"], f"PMOS gate {s.net}")
    pl.add("poly", xc - pad, p0 - r["Cnt.d"], xc + pad, p1 + r["Cnt.d"], f"gate pad {s.net}")
    pl.add("pc", xc - c, p0, xc + c, p1, f"gate contact {s.net}")


def _min_area(pl, route, x, hs, r, space):
    """Grow any Metal1 piece below M1.d (a lone contact's strip) along its column."""
    need = snap(math.ceil(r["M1.d"] / (2 * hs) / 0.005) * 0.005)
    for col, pieces in route.m1.items():
        for net in {n for _, _, n in pieces} - RAILS:
            spans = sorted((a, b) for a, b, n in pieces if n == net)
            merged = [list(spans[0])]
            for a, b in spans[1:]:
                if a <= merged[-1][1]:
                    merged[-1][1] = max(merged[-1][1], b)
                else:
                    merged.append([a, b])
            for a, b in merged:
                if b - a >= need - 1e-9:
                    continue
                grow = need - (b - a)
                for lo, hi in ((a, a + need), (b - need, b), (a - grow / 2, b + grow / 2)):
                    lo, hi = snap(lo), snap(hi)
                    if route.m1_free(col, lo, hi, net, space):
                        pieces.append((lo, hi, net))
                        pl.add("m1", x(col) - hs, lo, x(col) + hs, hi, f"grown to M1.d, {net}")
                        break
                else:
                    raise CellError(f"{pl.cell}: Metal1 of {net} in column {col} is below M1.d "
                                    "and cannot grow")
