"""Drawing and routing a placement: slots in, a Plan (rectangles, pins, wires) out.

Each slot becomes Activ, a GatPoly finger with its poly contact on its own side of the
ring gap (GatPoly never crosses a ring), or a diffusion contact column, with a vertical
Metal1 terminal on the slot's column (column_pitch apart).
Terminals of one net in one column are joined by a Metal1 strip (an N and a P gate of
one net in one column: one strip across the gap). A net with terminals in more than one
column runs on horizontal Metal2 on an in-cell track (the Metal1 track grid, y = k x
0.42), reached from each terminal by a Metal1 stub and a Via1; where no single track is
free along the whole net, it takes two tracks joined at one of its terminal columns.

The tracks are assigned by a depth-first search, the net with the fewest free choices
next, cheapest first (least added Metal1; in a cell with dynamic nodes also least Metal2
beside another dynamic node's, which couples its swing into a held level), under three
rules: Metal2 on one track keeps
M2.b apart; Metal1 of different nets in one column keeps M1.b apart; a pin (a Metal1 pad
on a Metal1 and a Metal2 track) keeps a router's Via1 clear of in-cell Metal2. A net that
cannot be routed stops the cell with RouteError naming the cell, the net and what blocks
it, before anything is written.
"""
from dataclasses import dataclass, field
from functools import lru_cache
import math

from .cells import CellError
from .layout_parts import RAILS, Plan, contact_activ, contact_ys, frame, gate_finger
from .template import snap, template

TRACKS = range(1, 12)            # Metal1/Metal2 track indices inside the row (y = k * 0.42)
SEARCH_BUDGET = 20000
COUPLING_PENALTY = 2.0           # um of Metal1 a track choice may add to keep one dynamic net's
# Metal2 off the tracks next to another's (per um of side-by-side run): a node held by its
# charge alone loses level when its neighbour swings (fmin; cells with `dynamic:` only)
MIRROR_COUPLING_PENALTY = 1.0    # um of Metal1 a track choice may add, per um of a paired net's
# Metal2 beside another paired net's (mirrored cells only: apc_iqdiv2, measured in design/iq)
MIDDLE = (4, 5, 6)               # tracks in the ring gap, where gate nets cross
PIN_MIDDLE_PENALTIES = (0.0, 1.0, None)   # pins first where cheapest, then off the gap
# tracks, then pins after the nets (None)


class RouteError(CellError):
    """A placement whose nets the in-cell router cannot join."""


@dataclass
class Route:
    """Occupied Metal1 per column: (y0, y1, net) intervals; Metal2 per track."""
    m1: dict = field(default_factory=dict)        # col -> [(y0, y1, net)]
    m2: dict = field(default_factory=dict)        # track -> [(x0, x1, net)]
    beside: set = field(default_factory=set)      # (col, y0, y1, net): a pin jog near a column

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


def column_pitch(cell):
    """The tight pitch, or the wider one where the topology marks critical nets."""
    t = template().t
    return t["column_pitch_critical"] if cell.critical else t["column_pitch"]


@lru_cache(maxsize=None)        # pure; the router asks for the same columns millions of times
def column_x(col, pitch):
    """x of column `col`: the first diffusion contact as close to the cell edge as the edge
    keep-out lets its Activ come; columns `pitch` apart (pins jog to the tracks)."""
    tpl = template()
    r = tpl.r
    x0 = tpl.edge_keepout + r["Cnt.c"] + r["Cnt.a"] / 2
    return snap(x0 + col * pitch)


def track_xs(width):
    """x of the Metal2 (vertical) tracks inside a cell `width` wide."""
    t = template().t
    n = int(round(width / t["site_width"]))
    return [snap(t["m2_offset"] + i * t["site_width"]) for i in range(n)]


def width_of(cell, ncols):
    tpl = template()
    r, t = tpl.r, tpl.t
    if ncols == 0:
        return snap(cell.sites * t["site_width"])
    right = column_x(ncols - 1, column_pitch(cell)) + r["Cnt.a"] / 2 + r["Cnt.c"] + tpl.edge_keepout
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
    pitch = column_pitch(cell)
    # A mirrored cell (topology `mirror:`) centres its columns in its width, so that
    # column c and column last - c are mirror images about the cell's centre line (the
    # slack is an even number of grid steps: both column pitches are).
    last = ncols - 1
    mirrored = bool(cell.mirror)
    shift = 0.0
    if mirrored:
        used_right = column_x(last, pitch) + r["Cnt.a"] / 2 + r["Cnt.c"]
        used_left = column_x(0, pitch) - r["Cnt.a"] / 2 - r["Cnt.c"]
        shift = snap((width - used_right - used_left) / 2)

    @lru_cache(maxsize=None)
    def x(col):
        return snap(column_x(col, pitch) + shift)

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

    start_m1 = {c: list(v) for c, v in route.m1.items()}
    start_joined = {n: dict(v) for n, v in joined.items()}

    def track_y(k):
        return k * t["m1_pitch"]

    @lru_cache(maxsize=None)
    def seg_of(c0, c1):
        """Metal2 of a hop: Via1 end caps, at least M2.d in area."""
        x0, x1 = x(c0) - m2_end, x(c1) + m2_end
        short = r["M2.d"] / t["m2_width"] - (x1 - x0)
        if short > 0:
            x0, x1 = snap(x0 - short / 2 - 0.0025), snap(x1 + short / 2 + 0.0025)
        return (x0, x1)

    def connect(middle):
        """Pins, then every net's hops on Metal2; `middle` is the penalty of a pin on the
        middle tracks (those the gate nets cross the gap on). Raises RouteError."""
        route.m1 = {c: list(v) for c, v in start_m1.items()}
        route.m2 = {}
        route.beside = set()
        joined.clear()
        joined.update({n: dict(v) for n, v in start_joined.items()})
        # Pins first: a pad centred on a Metal2 track and a Metal1 track, on the net's own
        # Metal1 or joined to it by a short horizontal Metal1 jog. The Metal2 tracks around
        # it (two either side) are then kept free of in-cell Metal2, so a router's Via1 and
        # its Metal2 landing stay clear of it.
        def near_columns(x0, x1):
            return [c for c in range(ncols) if max(x(c) - hs - x1, x0 - x(c) - hs, 0.0) < space1 - 1e-9]

        tracks = track_xs(width)
        pin_spots = []

        def choose_pins(after):
            """Pins (before the hops, reserving the Metal2 around them; or after, clear of
            the Metal2 the hops took)."""
            for port in cell.signal_ports:
                if port not in terminals:
                    raise RouteError(f"{cell.name}: port {port} is on no transistor")
                # A mirrored cell puts a pin where its image port's pin lies mirrored, if it can.
                image = [(last - col, snap(width - tx), k) for p, col, tx, k, *_ in pin_spots
                         if mirrored and p == cell.net_image(port) and p != port]
                spot = None
                for forced in image + [None]:
                    for col, y0, y1, row in sorted(terminals[port], key=lambda tt: tt[0]):
                        if forced and col != forced[0]:
                            continue
                        xc = x(col)
                        lo, hi = joined[port][col]
                        for tx in sorted(tracks, key=lambda v: abs(v - xc))[:2]:
                            for k in TRACKS:
                                if forced and (abs(tx - forced[1]) > 1e-6 or k != forced[2]):
                                    continue
                                y = k * t["m1_pitch"]
                                s0, s1 = min(lo, y - ph), max(hi, y + ph)
                                if not route.m1_free(col, s0, s1, port, space1):
                                    continue
                                if after and any(abs(kk - k) < 2 and a0 - hs <= tx <= a1 + hs
                                                 for kk, segs in route.m2.items()
                                                 for a0, a1, n in segs):
                                    continue
                                jog = (min(xc, tx) - hs, y - ph, max(xc, tx) + hs, y + ph)
                                if any(not route.m1_free(c, y - ph, y + ph, port, space1)
                                       for c in near_columns(jog[0], jog[2])):
                                    continue
                                cost = (s1 - s0) - (hi - lo) + 2 * abs(tx - xc) + (middle or 0.0) * (k in MIDDLE)
                                if spot is None or cost < spot[0]:
                                    spot = (cost, col, tx, k, s0, s1, jog)
                    if spot is not None:
                        break
                if spot is None:
                    raise RouteError(f"{cell.name}: port {port} has no free pin position (every "
                                     "Metal1 track on its columns is taken)")
                _, col, tx, k, s0, s1, jog = spot
                route.m1[col].append((s0, s1, port))
                joined[port][col] = (s0, s1)
                for c in near_columns(jog[0], jog[2]):
                    route.m1.setdefault(c, []).append((jog[1], jog[3], port))
                    route.beside.add((c, jog[1], jog[3], port))
                for kk in (k - 1, k, k + 1):
                    route.m2.setdefault(kk, []).append((tx - hs, tx + hs, f"pin {port}"))
                pin_spots.append((port, col, tx, k, s0, s1, jog))

        if middle is not None:
            choose_pins(False)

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
        dynamic = set(cell.dynamic or ())
        # A mirrored cell: the nets of its net pairs keep their Metal2 off the tracks next
        # to one another's (MIRROR_COUPLING_PENALTY): their coupling is most of the I/Q
        # divider's output C, and its part that the mirror cannot make equal (the twisted
        # feedback's hops) is that cell's systematic phase error (design/iq/sizing.md).
        coupled = {n for pair in cell.mirror_nets for n in pair} if mirrored else set()

        def reach(net, col, k):
            lo, hi = extent[(net, col)]
            y = track_y(k)
            return min(lo, y - v1_pad), max(hi, y + v1_pad)

        def beside_dynamic(net, k, seg):
            """um of another dynamic net's Metal2 on the tracks next to track k along seg."""
            if net not in dynamic:
                return 0.0
            return sum(max(0.0, min(seg[1], b) - max(seg[0], a))
                       for kk in (k - 1, k + 1) for a, b, n in route.m2.get(kk, [])
                       if n != net and n in dynamic)

        def beside_coupled(net, k, seg):
            """um of another paired net's Metal2 on the tracks next to track k along seg
            (a mirrored cell)."""
            return sum(max(0.0, min(seg[1], b) - max(seg[0], a))
                       for kk in (k - 1, k + 1) for a, b, n in route.m2.get(kk, [])
                       if n != net and n in coupled)

        def notch(net, k, seg):
            """The net's own Metal2 on track k ends closer than M2.b to seg without
            meeting it (a notch: two hops of one net on one track with a hop on another
            track between them, one column apart). Checked in mirrored cells, whose
            coupling penalty moves hops off their cheapest tracks (apc_iqdiv2 met it)."""
            return any(n == net and (0 < a - seg[1] < m2s or 0 < seg[0] - b < m2s)
                       for a, b, n in route.m2.get(k, []))

        def hop_options(hop):
            """Free tracks for one hop, cheapest (least added Metal1, and Metal2 beside
            another dynamic net's) first."""
            net, c0, c1 = hop
            found = []
            for k in TRACKS:
                if not route.m2_free(k, *seg_of(c0, c1), net, m2s):
                    continue
                if mirrored and notch(net, k, seg_of(c0, c1)):
                    continue
                cost = COUPLING_PENALTY * beside_dynamic(net, k, seg_of(c0, c1))
                if net in coupled:
                    cost += MIRROR_COUPLING_PENALTY * beside_coupled(net, k, seg_of(c0, c1))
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

        # In a mirrored cell a hop's twin is its image (the image net, the mirrored
        # columns); the two take one track together where both fit.
        twin = {}
        if mirrored:
            where = {h: i for i, h in enumerate(hops)}
            for i, (net, c0, c1) in enumerate(hops):
                j = where.get((cell.net_image(net), last - c1, last - c0))
                if j is not None and j != i:
                    twin[i] = j

        def take(hop, k):
            """Put one hop on track k (its Metal2 and the Metal1 reaching it); the undo."""
            net, c0, c1 = hop
            seg = seg_of(c0, c1)
            route.m2.setdefault(k, []).append((seg[0], seg[1], net))
            saved = []
            for col in (c0, c1):
                s0, s1 = reach(net, col, k)
                saved.append((col, extent[(net, col)]))
                extent[(net, col)] = (s0, s1)
                route.m1[col].append((s0, s1, net))
            chosen.append((net, c0, c1, k))

            def undo():
                chosen.pop()
                route.m2[k].pop()
                for col, old in reversed(saved):
                    route.m1[col].pop()
                    extent[(net, col)] = old
            return undo

        def assign(left):
            """Depth-first: the hop with the fewest free tracks next, cheapest track first
            (its twin, where it has one and that track is free for it, taken with it)."""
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
            if not opts:
                if stuck[0] is None:
                    stuck[0] = (hops[i], blocked_why(hops[i]))
                return False
            rest = [j for j in left if j != i]
            j = twin.get(i)
            if j not in rest:
                j = None
            for _, k in opts:
                budget[0] -= 1
                if budget[0] < 0:
                    return False
                undo = take(hops[i], k)
                undo_twin = None
                if j is not None and any(kk == k for _, kk in hop_options(hops[j])):
                    undo_twin = take(hops[j], k)       # the twin on the same track, no choice
                if assign([jj for jj in rest if not (undo_twin and jj == j)]):
                    return True
                if undo_twin:
                    undo_twin()
                undo()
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
        if middle is None:
            choose_pins(True)
        return pin_spots, chosen, extent

    first_error = None
    # A mirrored cell's nets are long and routed in twins: pins reserved first block the
    # twins' tracks (on apc_iqdiv2 both pins-first modes exhaust the search, about a
    # minute each), so its pins go after the nets first.
    modes = PIN_MIDDLE_PENALTIES if not mirrored else \
        (None,) + tuple(m for m in PIN_MIDDLE_PENALTIES if m is not None)
    for middle in modes:
        try:
            pin_spots, chosen, extent = connect(middle)
            break
        except RouteError as err:
            first_error = first_error or err
    else:
        raise first_error
    for port, col, tx, k, s0, s1, jog in pin_spots:
        y = k * t["m1_pitch"]
        pl.wire("m1", x(col) - hs, s0, x(col) + hs, s1, port, f"strip reaching pin {port}")
        if abs(tx - x(col)) > 1e-9:
            pl.wire("m1", *jog, port, f"jog to the pin's Metal2 track, {port}")
        pl.wire("m1", tx - hs, y - ph, tx + hs, y + ph, port, f"pin {port}")
        pl.pins.append((port, snap(tx - hs), snap(y - ph), snap(tx + hs), snap(y + ph),
                        "signal", cell.ports[port]))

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

    return pl


def _min_area(pl, route, x, hs, r, space):
    """Grow any Metal1 piece below M1.d (a lone contact's strip) along its column."""
    need = snap(math.ceil(r["M1.d"] / (2 * hs) / 0.005) * 0.005)
    for col, pieces in route.m1.items():
        for net in sorted({n for _, _, n in pieces} - RAILS):
            spans = sorted((a, b) for a, b, n in pieces
                           if n == net and (col, a, b, n) not in route.beside)
            if not spans:
                continue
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


def dynamic_side_by_side(cell, pl):
    """{(net, other): um} of Metal2 of one dynamic node on the track next to another's,
    side by side (the router keeps it least; the coupling lowers a held level, fmin)."""
    return _side_by_side(pl, set(cell.dynamic or ()))


def paired_side_by_side(cell, pl):
    """{(net, other): um} of Metal2 of a mirrored cell's paired nets (its `mirror:` net
    pairs) on the track next to another paired net's, side by side (the router keeps it
    least: MIRROR_COUPLING_PENALTY)."""
    return _side_by_side(pl, {n for pair in cell.mirror_nets for n in pair})


def _side_by_side(pl, nets):
    """{(net, other): um} of Metal2 of one of `nets` on the track next to another's (one
    track up), overlapping in x."""
    pitch = template().t["m1_pitch"]
    segs = [(round((y0 + y1) / 2 / pitch), x0, x1, net) for layer, x0, y0, x1, y1, net in pl.wires
            if layer == "m2" and net in nets]
    out = {}
    for k, a0, a1, net in segs:
        for kk, b0, b1, other in segs:
            if kk == k + 1 and other != net:
                run = min(a1, b1) - max(a0, b0)
                if run > 0:
                    key = tuple(sorted((net, other)))
                    out[key] = round(out.get(key, 0.0) + run, 3)
    return out
