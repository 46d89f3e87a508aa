"""Shared layout primitives of the one engine: the Plan, the frame every cell has on the
row template (NWell, rails, pSD, ptap1/ntap1 rings or fill pSD), diffusion contacts, gate
fingers with their poly contacts, and the Metal1 minimum-area fix.

Every coordinate comes from apportion.template. Placement (apportion.layout_place) and
routing (apportion.layout_route) use these; apportion.layout.plan() joins them.
"""
from dataclasses import dataclass, field
import math

from .cells import CellError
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
    wires: list = field(default_factory=list)     # (layer, x0, y0, x1, y1, net): signal metal

    def wire(self, layer, x0, y0, x1, y1, net, what=""):
        """Paint signal metal of `net` and keep it for the per-net wire report."""
        self.add(layer, x0, y0, x1, y1, what)
        self.wires.append((layer, snap(x0), snap(y0), snap(x1), snap(y1), net))

    def add(self, layer, x0, y0, x1, y1, what=""):
        """Paint a rectangle; `what` becomes a comment in the Magic Tcl."""
        self.paint.append((layer, snap(x0), snap(y0), snap(x1), snap(y1), what))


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




def gate_finger(pl, tpl, row, net, xc, a, pb, width):
    """One GatPoly finger over its Activ, its poly pad and contact beside the ring gap."""
    r = tpl.r
    half_l = r["Gat.a"] / 2
    c = r["Cnt.a"] / 2
    pad = c + r["Cnt.d"]
    if row == "n":
        p0, p1 = tpl.gate_pad_n
        pl.add("poly", xc - half_l, a - width - r["Gat.c"], xc + half_l, p1 + r["Cnt.d"], f"NMOS gate {net}")
    else:
        p0, p1 = tpl.gate_pad_p
        pl.add("poly", xc - half_l, p0 - r["Cnt.d"], xc + half_l, pb + width + r["Gat.c"], f"PMOS gate {net}")
    pl.add("poly", xc - pad, p0 - r["Cnt.d"], xc + pad, p1 + r["Cnt.d"], f"gate pad {net}")
    pl.add("pc", xc - c, p0, xc + c, p1, f"gate contact {net}")
