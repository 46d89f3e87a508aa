"""Drawing and routing a placement: slots in, a Plan (rectangles, pins, wires) out.

Each slot becomes Activ, a GatPoly finger with its poly contact on its own side of the
ring gap (GatPoly never crosses a ring), or a diffusion contact column, with a vertical
Metal1 terminal on the slot's column (the columns are the Metal2 tracks, 0.48 um apart).
Terminals of one net in one column are joined by a Metal1 strip (an N and a P gate of
one net in one column: one strip across the gap). A net with terminals in more than one
column runs on horizontal Metal2 on an in-cell track (the Metal1 track grid, y = k x
0.42), reached from each terminal by a Metal1 stub and a Via1; where no single track is
free along the whole net, it takes two tracks joined at one of its terminal columns.

The tracks are assigned by a depth-first search, the net with the fewest free choices
next, cheapest (least added Metal1) first, under three rules: Metal2 on one track keeps
M2.b apart; Metal1 of different nets in one column keeps M1.b apart; a pin (a Metal1 pad
on a Metal1 and a Metal2 track) keeps a router's Via1 clear of in-cell Metal2. A net that
cannot be routed stops the cell with RouteError naming the cell, the net and what blocks
it, before anything is written.
"""
from dataclasses import dataclass, field
import math

from .cells import CellError
from .layout_parts import RAILS, Plan, contact_activ, contact_ys, frame, gate_finger
from .template import snap, template

TRACKS = range(1, 12)            # Metal1/Metal2 track indices inside the row (y = k * 0.42)
SEARCH_BUDGET = 20000


class RouteError(CellError):
    """A placement whose nets the in-cell router cannot join."""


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

    def m1_blockers(self, col, y0, y1, net, space):
        return {n for a, b, n in self.m1.get(col, [])
                if n != net and not (y1 + space <= a or b + space <= y0)}

    def m2_blockers(self, track, x0, x1, net, space):
        return {n for a, b, n in self.m2.get(track, [])
                if n != net and not (x1 + space <= a or b + space <= x0)}


def column_x(col):
    """x of column `col`: the first diffusion contact keeps the edge keep-out, on a track."""
    tpl = template()
    r, t = tpl.r, tpl.t
    first = tpl.edge_keepout + r["Cnt.c"] + r["Cnt.a"] / 2
    x0 = t["m2_offset"] + t["site_width"] * math.ceil((first - t["m2_offset"]) / t["site_width"] - 1e-9)
    return snap(x0 + col * t["column_pitch"])


def width_of(cell, ncols):
    tpl = template()
    r, t = tpl.r, tpl.t
    if ncols == 0:
        return snap(cell.sites * t["site_width"])
    right = column_x(ncols - 1) + r["Cnt.a"] / 2 + r["Cnt.c"] + tpl.edge_keepout
    sites = max(math.ceil(right / t["site_width"] - 1e-9), cell.sites)
    return snap(t["site_width"] * sites)


def draw(cell, slots):
    """The Plan of a cell whose transistors sit in `slots` (apportion.layout_place)."""
    tpl = template()
    r, t = tpl.r, tpl.t
    ncols = max((s.col for s in slots), default=-1) + 1
    width = width_of(cell, ncols)
    pl = Plan(cell=cell.name, width=width)
    frame(pl, cell, width, bool(slots))
    if not slots:
        return pl
    x = column_x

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
    for g in (s for s in slots if s.kind == "gate"):
        xl, xr = x(g.col - 1) - act, x(g.col + 1) + act
        if g.row == "n":
            pl.add("ndiff", xl, a - g.width, xr, a, f"NMOS Activ, {g.device} gate {g.net}")
        else:
            pl.add("pdiff", xl, pb, xr, pb + g.width, f"PMOS Activ, {g.device} gate {g.net}")
    for s in slots:
        xc = x(s.col)
        if s.kind == "gate":
            gate_finger(pl, tpl, s.row, s.net, xc, a, pb, s.width)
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
        what = f"{'gate pad' if s.kind == 'gate' else 'strip'}, {s.net}"
        if s.net in RAILS:
            pl.add("m1", xc - hs, term[0], xc + hs, term[1], what)
        else:
            pl.wire("m1", xc - hs, term[0], xc + hs, term[1], s.net, what)

    # Nets: join same-column terminals by Metal1; the rest on Metal2 tracks.
    ph = t["pin_height"] / 2
    vp = t["via_pad"] / 2
    v1_pad = (r["V1.a"] + 2 * r["V1.c1"]) / 2        # Metal1 around a Via1, endcap side
    m2h = t["m2_width"] / 2
    m2_end = r["V1.a"] / 2 + r["M2.c1"]
    nets = sorted((n for n in terminals if n not in RAILS),
                  key=lambda n: -(max(tc[0] for tc in terminals[n]) - min(tc[0] for tc in terminals[n])))
    joined = {}                                      # net -> {col: (lo, hi)}
    for net in nets:
        by_col = {}
        for col, y0, y1, row in terminals[net]:
            lo, hi = by_col.get(col, (y0, y1))
            by_col[col] = (min(lo, y0), max(hi, y1))
        for col, (lo, hi) in by_col.items():
            if len([tt for tt in terminals[net] if tt[0] == col]) > 1:
                if not route.m1_free(col, lo, hi, net, space1):
                    blockers = route.m1_blockers(col, lo, hi, net, space1)
                    raise RouteError(f"{cell.name}: net {net} cannot join its terminals in "
                                     f"column {col} on Metal1: {', '.join(sorted(blockers))} "
                                     "lies between them")
                route.m1[col].append((lo, hi, net))
                pl.wire("m1", x(col) - hs, lo, x(col) + hs, hi, net, f"same-column join, {net}")
        joined[net] = by_col

    # Hops: a net with terminals in columns c0 < c1 < ... runs from each to the next on
    # Metal2; each hop takes its own track (consecutive hops on one track merge), and in
    # each column the net's Metal1 grows from its terminal to the tracks of its hops.
    hops = []
    for net in nets:
        cols = sorted(joined[net])
        hops += [(net, cols[i], cols[i + 1]) for i in range(len(cols) - 1)]
    hops.sort(key=lambda h: -(h[2] - h[1]))
    extent = {(net, col): lo_hi for net, by_col in joined.items() for col, lo_hi in by_col.items()}
    m2s = r["M2.b"]

    def track_y(k):
        return k * t["m1_pitch"]

    def seg_of(c0, c1):
        return (x(c0) - m2_end, x(c1) + m2_end)

    def reach(net, col, k):
        lo, hi = extent[(net, col)]
        y = track_y(k)
        return min(lo, y - v1_pad), max(hi, y + v1_pad)

    def hop_options(hop):
        """Free tracks for one hop, cheapest (least added Metal1) first."""
        net, c0, c1 = hop
        found = []
        for k in TRACKS:
            if not route.m2_free(k, *seg_of(c0, c1), net, m2s):
                continue
            cost = 0.0
            for col in (c0, c1):
                s0, s1 = reach(net, col, k)
                if not route.m1_free(col, s0, s1, net, space1):
                    break
                lo, hi = extent[(net, col)]
                cost += (s1 - s0) - (hi - lo)
            else:
                found.append((round(cost, 3), k))
        return sorted(found)

    def blocked_why(hop):
        net, c0, c1 = hop
        who = set()
        for k in TRACKS:
            who |= route.m2_blockers(k, *seg_of(c0, c1), net, m2s)
            for col in (c0, c1):
                who |= route.m1_blockers(col, *reach(net, col, k), net, space1)
        return who

    # More nets across one column gap than there are tracks: no search can help.
    for gap in range(ncols - 1):
        across = sorted({h[0] for h in hops if h[1] <= gap < h[2]})
        if len(across) > len(TRACKS):
            raise RouteError(f"{cell.name}: net {across[0]} cannot be routed in the cell: "
                             f"{len(across)} nets ({', '.join(across)}) cross between columns "
                             f"{gap} and {gap + 1}, and the cell has {len(TRACKS)} Metal2 tracks")

    chosen, budget, stuck = [], [SEARCH_BUDGET], [None]

    def assign(left):
        """Depth-first: the hop with the fewest free tracks next, cheapest track first."""
        if not left:
            return True
        pick = None
        for i in left:
            opts = hop_options(hops[i])
            if pick is None or len(opts) < len(pick[1]):
                pick = (i, opts)
            if not opts:
                break
        i, opts = pick
        net, c0, c1 = hops[i]
        if not opts:
            if stuck[0] is None:
                stuck[0] = (hops[i], blocked_why(hops[i]))
            return False
        rest = [j for j in left if j != i]
        for _, k in opts:
            budget[0] -= 1
            if budget[0] < 0:
                return False
            seg = seg_of(c0, c1)
            route.m2.setdefault(k, []).append((seg[0], seg[1], net))
            saved = []
            for col in (c0, c1):
                s0, s1 = reach(net, col, k)
                saved.append((col, extent[(net, col)]))
                extent[(net, col)] = (s0, s1)
                route.m1[col].append((s0, s1, net))
            chosen.append((net, c0, c1, k))
            if assign(rest):
                return True
            chosen.pop()
            route.m2[k].pop()
            for col, old in reversed(saved):
                route.m1[col].pop()
                extent[(net, col)] = old
        return False

    if not assign(list(range(len(hops)))):
        if stuck[0]:
            (net, c0, c1), who = stuck[0]
            why = (f"between columns {c0} and {c1} every in-cell track (k = {TRACKS[0]}.."
                   f"{TRACKS[-1]}) or the Metal1 reaching it meets "
                   f"{', '.join(sorted(who)) or 'nothing else'}")
        else:
            net, why = hops[0][0], f"the track search gave up after {SEARCH_BUDGET} tries"
        raise RouteError(f"{cell.name}: net {net} cannot be routed in the cell: {why}")
    vias = set()
    for net, c0, c1, k in chosen:
        y = track_y(k)
        seg = seg_of(c0, c1)
        pl.wire("m2", seg[0], y - m2h, seg[1], y + m2h, net, f"Metal2 track {k}, {net}")
        for col in (c0, c1):
            if (col, k) not in vias:
                vias.add((col, k))
                pl.add("via1", x(col) - vp, y - vp, x(col) + vp, y + vp, f"Via1, {net}")
    for (net, col), (lo, hi) in sorted(extent.items()):
        if (lo, hi) != joined[net][col]:
            pl.wire("m1", x(col) - hs, lo, x(col) + hs, hi, net, f"Metal1 to the Metal2 tracks, {net}")

    _min_area(pl, route, x, hs, r, space1)

    # Pins: a pad on the net's own Metal1 at a track where a router's Via1 and its Metal2
    # landing stay clear of in-cell Metal2 (two tracks away).
    for port in cell.signal_ports:
        if port not in terminals:
            raise RouteError(f"{cell.name}: port {port} is on no transistor")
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
            raise RouteError(f"{cell.name}: port {port} has no free pin position (every "
                             "Metal1 track on its columns is taken or near in-cell Metal2)")
        _, col, y, s0, s1 = spot
        route.m1[col].append((s0, s1, port))
        pl.wire("m1", x(col) - hs, s0, x(col) + hs, s1, port, f"strip reaching pin {port}")
        pl.pins.append((port, snap(x(col) - hs), snap(y - ph), snap(x(col) + hs), snap(y + ph),
                        "signal", cell.ports[port]))
    return pl


def _min_area(pl, route, x, hs, r, space):
    """Grow any Metal1 piece below M1.d (a lone contact's strip) along its column."""
    need = snap(math.ceil(r["M1.d"] / (2 * hs) / 0.005) * 0.005)
    for col, pieces in route.m1.items():
        for net in sorted({n for _, _, n in pieces} - RAILS):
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
                        pl.wire("m1", x(col) - hs, lo, x(col) + hs, hi, net, f"grown to M1.d, {net}")
                        break
                else:
                    raise RouteError(f"{pl.cell}: Metal1 of {net} in column {col} is below M1.d "
                                     "and cannot grow")
