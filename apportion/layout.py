"""Cell geometry on the row template: a Cell record in, painted rectangles out.

plan(cell) returns a Plan: the Magic paint list (Activ, GatPoly, Cont, Metal1, NWell,
taps), the ports, and the layers Magic cannot paint (pSD, TEXT 63/0 tap labels) that the
KLayout finishing step adds. Every coordinate comes from apportion.template.

Column scheme: diffusion and gate columns alternate at column_pitch (0.48 um) on the
Metal2 tracks, so every vertical Metal1 strip can take a Via1. NMOS sit below the
ring-to-ring gap, PMOS above; GatPoly never crosses the rings, so each gate has a poly
contact on both sides and one Metal1 strip joins them across the gap ("middle zone").
Nets meet in the middle zone on one horizontal Metal1 bridge at bridge_y.
"""
from dataclasses import dataclass, field
import math

from .cells import Cell, CellError
from .template import snap, template

RAILS = {"VSS", "VDD"}


@dataclass
class Plan:
    cell: str
    width: float
    paint: list = field(default_factory=list)     # (magic type, x0, y0, x1, y1, what)
    pins: list = field(default_factory=list)      # (net, x0, y0, x1, y1, use, class)
    psd: list = field(default_factory=list)       # (x0, y0, x1, y1)
    tap_labels: list = field(default_factory=list)  # (text, x, y) on TEXT 63/0
    ptap_ring: tuple = None                       # ((outer), (inner)) rectangles
    ntap_ring: tuple = None

    def add(self, layer, x0, y0, x1, y1, what=""):
        """Paint a rectangle; `what` becomes a comment in the Magic Tcl."""
        self.paint.append((layer, snap(x0), snap(y0), snap(x1), snap(y1), what))


@dataclass
class Column:
    kind: str             # diff | gate | gap
    x: float = 0.0
    n: str = None         # diff: NMOS net; gate: gate net
    p: str = None         # diff: PMOS net
    n_role: str = None    # role of the stage's NMOS / PMOS (finger width)
    p_role: str = None
    stage: int = 0


def columns(cell: Cell):
    """Left-to-right columns: per stage s g d g s ... , one gap column between stages."""
    tpl = template()
    cols = []
    for k, (n_name, p_name) in enumerate(cell.stages):
        mn, mp = cell.device(n_name), cell.device(p_name)
        if mn.g != mp.g:
            raise CellError(f"{cell.name}: stage {n_name}/{p_name} pairs devices with "
                            f"different gates ({mn.g}, {mp.g})")
        if cols:
            cols.append(Column("gap"))
        nf = cell.roles[mn.role]["nf"]
        for i in range(nf + 1):
            src = i % 2 == 0
            cols.append(Column("diff", n=mn.s if src else mn.d, p=mp.s if src else mp.d,
                               n_role=mn.role, p_role=mp.role, stage=k))
            if i < nf:
                cols.append(Column("gate", n=mn.g, n_role=mn.role, p_role=mp.role, stage=k))
    # First diffusion contact: Activ keeps edge_keepout from the cell edge, on a track.
    first = tpl.edge_keepout + tpl.r["Cnt.c"] + tpl.r["Cnt.a"] / 2
    x0 = tpl.t["m2_offset"] + tpl.t["site_width"] * math.ceil(
        (first - tpl.t["m2_offset"]) / tpl.t["site_width"] - 1e-9)
    for i, c in enumerate(cols):
        c.x = snap(x0 + i * tpl.t["column_pitch"])
    return cols


def cell_width(cell: Cell, cols):
    tpl = template()
    site = tpl.t["site_width"]
    if not cols:
        return snap(cell.sites * site)
    right = cols[-1].x + tpl.r["Cnt.a"] / 2 + tpl.r["Cnt.c"] + tpl.edge_keepout
    sites = max(math.ceil(right / site - 1e-9), cell.sites)
    return snap(sites * site)


def plan(cell: Cell) -> Plan:
    if cell.placement:
        from .layout_rows import plan_rows     # placed-and-routed (sequential) cells
        return plan_rows(cell, Plan, frame)
    cols = columns(cell)
    width = cell_width(cell, cols)
    pl = Plan(cell=cell.name, width=width)
    frame(pl, cell, width, bool(cols))
    if cols:
        _devices(pl, cell, cols)
    return pl


def frame(pl, cell, width, has_devices=True):
    """What every cell has on the template: NWell, rails, pSD band, rings or fill pSD."""
    _wells_and_rails(pl, cell, width, has_devices)
    if cell.ring:
        _rings(pl, width)
    elif not has_devices:
        _fill_psd(pl, width)
    else:
        # The VSS rail band of pSD runs through tapless cells too: rows mirrored in Y
        # share it, and a ringed cell above a tapless one, a site apart from a ringed
        # cell below, would otherwise leave a pSD.b notch across the rail.
        pl.psd.append(_psd_ring_level(width)[0])


def _wells_and_rails(pl, cell, width, has_devices):
    tpl = template()
    nw0, nw1, over = tpl.nwell
    pl.add("nwell", -over, nw0, width + over, nw1, "NWell band")
    half = tpl.t["rail_width"] / 2
    pl.pins.append(("VSS", 0, -half, width, half, "ground", "inout"))
    pl.pins.append(("VDD", 0, tpl.height - half, width, tpl.height + half, "power", "inout"))
    pl.add("m1", 0, -half, width, half, "VSS rail")
    pl.add("m1", 0, tpl.height - half, width, tpl.height + half, "VDD rail")
    if has_devices:
        y0, y1 = tpl.psd_pmos
        pl.psd.append((tpl.psd_side_inset, y0, snap(width - tpl.psd_side_inset), y1))


def ring_rects(width):
    """Outer and inner rectangles of the ptap1 and ntap1 rings of a cell `width` wide.

    Ring edges on the cell edges are centred on them, so abutting cells share them."""
    tpl = template()
    bar = tpl.t["tap_bar_width"] / 2
    rail = tpl.rail_tap
    h = tpl.height
    ptap = ((-bar, -rail, width + bar, tpl.ptap_bar[1]),
            (bar, rail, width - bar, tpl.ptap_bar[0]))
    ntap = ((-bar, tpl.ntap_bar[0], width + bar, h + rail),
            (bar, tpl.ntap_bar[1], width - bar, h - rail))
    return tuple(tuple(tuple(snap(v) for v in r) for r in ring) for ring in (ptap, ntap))


def _rings(pl, width):
    tpl = template()
    ptap, ntap = ring_rects(width)
    pl.ptap_ring, pl.ntap_ring = ptap, ntap
    for (o, i), diff, cont, y_rail in ((ptap, "ptap", "ptapc", 0.0),
                                       (ntap, "nsd", "nsc", tpl.height)):
        # A ring is four rectangles: the edges between outer and inner.
        pl.add(diff, o[0], o[1], o[2], i[1], f"{diff} ring, bottom edge")
        pl.add(diff, o[0], i[3], o[2], o[3], f"{diff} ring, top edge")
        pl.add(diff, o[0], o[1], i[0], o[3], f"{diff} ring, left edge")
        pl.add(diff, i[2], o[1], o[2], o[3], f"{diff} ring, right edge")
        c = tpl.r["Cnt.a"] / 2
        for x in _rail_contact_xs(width):
            pl.add(cont, x - c, y_rail - c, x + c, y_rail + c, "ring contact to the rail")
    # pSD over the ptap ring; the ntap ring stays clear of it.
    pl.psd += _psd_ring_level(width)
    pl.tap_labels += [("sub!", tpl.t["m2_offset"], 0.0),
                      ("well", tpl.t["m2_offset"], tpl.height)]


def _psd_ring_level(width):
    """pSD over the ptap ring, or over where a ring would run: rail, top bar, sides."""
    tpl = template()
    r, rr = tpl.psd_ring_half, tpl.psd_rail_half
    bar_c = (tpl.ptap_bar[0] + tpl.ptap_bar[1]) / 2
    return [(snap(-r), -rr, snap(width + r), rr),
            (snap(-r), snap(bar_c - r), snap(width + r), snap(bar_c + r)),
            (snap(-r), -rr, r, snap(bar_c + r)),
            (snap(width - r), -rr, snap(width + r), snap(bar_c + r))]


def _fill_psd(pl, width):
    """A fill cell narrower than pSD.b + pSD.a would leave a pSD notch between two
    ringed neighbours: it carries the ring-level pSD across its whole width instead."""
    shapes = _psd_ring_level(width)
    pl.psd.append((min(b[0] for b in shapes), min(b[1] for b in shapes),
                   max(b[2] for b in shapes), max(b[3] for b in shapes)))


def _rail_contact_xs(width):
    tpl = template()
    n = int(round(width / tpl.t["tap_contact_pitch"]))
    return [snap(tpl.t["m2_offset"] + k * tpl.t["tap_contact_pitch"]) for k in range(n)]


def contact_activ(pl, row, x, lo, hi):
    """A diffusion narrower than a contact (Cnt.a + 2 Cnt.c) widens around it, away from
    the ring gap (a dog-bone); returns the (lo, hi) the contacts may use."""
    tpl = template()
    need = tpl.r["Cnt.a"] + 2 * tpl.r["Cnt.c"]
    if hi - lo >= need - 1e-9:
        return lo, hi
    lo, hi = (hi - need, hi) if row == "n" else (lo, lo + need)
    half = need / 2
    pl.add("ndiff" if row == "n" else "pdiff", x - half, lo, x + half, hi,
           "Activ widened around a contact")
    return snap(lo), snap(hi)


def contact_ys(y0, y1):
    """Centres of a Cont column filling Activ from y0 to y1 (Cnt.c clear at both ends)."""
    tpl = template()
    a, pitch = tpl.r["Cnt.a"], tpl.contact_run
    room = (y1 - y0) - 2 * tpl.r["Cnt.c"]
    n = max(1, int(math.floor((room - a) / pitch + 1e-9)) + 1)
    stack = a + (n - 1) * pitch
    start = y0 + (y1 - y0 - stack) / 2 + a / 2
    return [snap(start + k * pitch) for k in range(n)]


def _devices(pl, cell, cols):
    tpl = template()
    r = tpl.r
    a = tpl.t["nmos_top"]
    pb = tpl.pmos_bottom
    hs = tpl.t["strip_width"] / 2
    c = r["Cnt.a"] / 2
    act = c + r["Cnt.c"]                 # Activ half width around a contact column
    half_l = r["Gat.a"] / 2
    pad = c + r["Cnt.d"]                 # gate pad half size around its Cont
    endcap = r["M1.c1"]
    bridge_y = tpl.t["bridge_y"]
    mid_lo, mid_hi = tpl.gate_pad_n[0] - endcap, tpl.gate_pad_p[1] + endcap

    def wn(col):
        return cell.roles[col.n_role]["w"]

    def wp(col):
        return cell.roles[col.p_role]["w"]

    # Activ, one strip per stage and row.
    stages = sorted({col.stage for col in cols if col.kind != "gap"})
    for k in stages:
        sc = [col for col in cols if col.stage == k and col.kind == "diff"]
        x0, x1 = sc[0].x - act, sc[-1].x + act
        pl.add("ndiff", x0, a - wn(sc[0]), x1, a, f"stage {k} NMOS Activ")
        pl.add("pdiff", x0, pb, x1, pb + wp(sc[0]), f"stage {k} PMOS Activ")

    # Gates: poly fingers, poly bars joining a stage's gates, one contact pair per stage.
    middle = {}                          # net -> x of its vertical strips in the middle zone
    for k in stages:
        gates = [col for col in cols if col.stage == k and col.kind == "gate"]
        n_pad, p_pad = tpl.gate_pad_n, tpl.gate_pad_p
        for g in gates:
            pl.add("poly", g.x - half_l, a - wn(g) - r["Gat.c"], g.x + half_l, n_pad[1] + r["Cnt.d"], f"NMOS gate {g.n}")
            pl.add("poly", g.x - half_l, p_pad[0] - r["Cnt.d"], g.x + half_l, pb + wp(g) + r["Gat.c"], f"PMOS gate {g.n}")
        gx0, gx1 = gates[0].x, gates[-1].x
        pl.add("poly", gx0 - pad, n_pad[0] - r["Cnt.d"], gx1 + pad, n_pad[1] + r["Cnt.d"], f"NMOS gate pad and bar, {gates[0].n}")
        pl.add("poly", gx0 - pad, p_pad[0] - r["Cnt.d"], gx1 + pad, p_pad[1] + r["Cnt.d"], f"PMOS gate pad and bar, {gates[0].n}")
        pl.add("pc", gx0 - c, n_pad[0], gx0 + c, n_pad[1], f"NMOS gate contact, {gates[0].n}")
        pl.add("pc", gx0 - c, p_pad[0], gx0 + c, p_pad[1], f"PMOS gate contact, {gates[0].n}")
        pl.add("m1", gx0 - hs, mid_lo, gx0 + hs, mid_hi, f"gate strip across the ring gap, {gates[0].n}")
        middle.setdefault(gates[0].n, []).append(gx0)

    # Diffusion columns: contacts, and a Metal1 strip to the rail or into the middle zone.
    diffs = [col for col in cols if col.kind == "diff"]
    seen = {}
    for col in diffs:
        for net in (col.n, col.p):
            seen[net] = seen.get(net, 0) + 1
    gate_nets = set(middle)
    local = {}                           # net -> (x, y0, y1) of a strip that stays in its row
    for col in diffs:
        n_y = contact_ys(*contact_activ(pl, "n", col.x, a - wn(col), a))
        p_y = contact_ys(*contact_activ(pl, "p", col.x, pb, pb + wp(col)))
        for y in n_y:
            pl.add("ndc", col.x - c, y - c, col.x + c, y + c, f"NMOS diffusion contact, {col.n}")
        for y in p_y:
            pl.add("pdc", col.x - c, y - c, col.x + c, y + c, f"PMOS diffusion contact, {col.p}")
        n0, n1 = n_y[0] - c - endcap, n_y[-1] + c + endcap
        p0, p1 = p_y[0] - c - endcap, p_y[-1] + c + endcap
        if col.n in RAILS:
            n0 = 0.0
        if col.p in RAILS:
            p1 = tpl.height
        if col.n == col.p:
            # The same net on both rows (an output): one strip from N to P.
            pl.add("m1", col.x - hs, n0, col.x + hs, p1, f"output strip N to P, {col.n}")
            middle.setdefault(col.n, []).append(col.x)
            continue
        n_mid = col.n not in RAILS and (seen[col.n] > 1 or col.n in gate_nets)
        p_mid = col.p not in RAILS and (seen[col.p] > 1 or col.p in gate_nets)
        if n_mid and p_mid:
            raise CellError(f"{cell.name}: nets {col.n} and {col.p} both need the middle "
                            f"zone at x={col.x}")
        if n_mid:
            n1 = bridge_y + hs
            middle.setdefault(col.n, []).append(col.x)
        if p_mid:
            p0 = bridge_y - hs
            middle.setdefault(col.p, []).append(col.x)
        pl.add("m1", col.x - hs, n0, col.x + hs, n1, f"NMOS diffusion strip, {col.n}")
        pl.add("m1", col.x - hs, p0, col.x + hs, p1, f"PMOS diffusion strip, {col.p}")
        if not n_mid and col.n not in RAILS:
            local[col.n] = (col.x, n0, n1, "n")
        if not p_mid and col.p not in RAILS:
            local[col.p] = (col.x, p0, p1, "p")

    # One bridge per net that has more than one strip in the middle zone.
    for net, xs in middle.items():
        x0, x1 = min(xs), max(xs)
        if x1 > x0:
            for other, oxs in middle.items():
                if other != net and any(x0 <= ox <= x1 for ox in oxs):
                    raise CellError(f"{cell.name}: bridge of {net} would cross {other}")
            pl.add("m1", x0 - hs, bridge_y - hs, x1 + hs, bridge_y + hs, f"bridge, {net}")

    # Pins: a Via1 landing pad centred on a Metal1 track and a Metal2 track.
    ph = tpl.t["pin_height"] / 2
    space = r["M1.b"]
    zones = {"n": (tpl.t["rail_width"] / 2 + space + ph, mid_lo - space - ph),
             "p": (mid_hi + space + ph, tpl.height - tpl.t["rail_width"] / 2 - space - ph)}
    for port in cell.signal_ports:
        kind = cell.ports[port]
        if port in middle:
            x, y = min(middle[port]), bridge_y
        elif port in local:
            # A strip that stays in its row: the pin takes the track nearest its middle,
            # and the strip grows to reach the pad.
            x, s0, s1, row = local[port]
            y = _track_in(*zones[row], (s0 + s1) / 2, cell.name, port)
            pl.add("m1", x - hs, min(s0, y - ph), x + hs, max(s1, y + ph), f"strip reaching pin {port}")
        else:
            raise CellError(f"{cell.name}: port {port} is on no strip")
        pl.add("m1", x - hs, y - ph, x + hs, y + ph, f"pin {port}")
        pl.pins.append((port, snap(x - hs), snap(y - ph), snap(x + hs), snap(y + ph),
                        "signal", kind))


def _track_in(y0, y1, mid, cell, port):
    """The Metal1 track in [y0, y1] nearest `mid`."""
    pitch = template().t["m1_pitch"]
    ks = [k for k in range(13) if y0 - 1e-9 <= k * pitch <= y1 + 1e-9]
    if not ks:
        raise CellError(f"{cell}: no Metal1 track is free for port {port}")
    return snap(min(ks, key=lambda k: abs(k * pitch - mid)) * pitch)
