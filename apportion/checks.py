"""Checks of our own, in KLayout Python: rings, layers, and likeness to kit cells.

ring_check: with the ring on, the ptap ring (p-Activ on Substrate, outside NWell) and the
ntap ring (n-Activ in NWell) must each be one closed loop -- a polygon with a hole --
whose hole holds every NMOS (resp. PMOS) gate. LVS cannot see this: a ring cut open
still extracts with matching area and perimeter.
layer_check: a cell carries only the layers the template uses; nBuLay (32/0), which
Magic's ntap type would write under the whole NWell, is never one of them.
kit_likeness: XOR of Activ, GatPoly and Metal1 against every kit standard cell.
pin_check: every signal pin is a Metal1 pad centred on a Metal1 (horizontal) track and a
Metal2 (vertical) track, large enough to enclose a Via1, so a router reaches it.
"""
from dataclasses import dataclass, field

import klayout.db as kdb

from .template import template

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0),
    "Metal1.pin": (8, 2), "Metal1.text": (8, 25), "Via1": (19, 0), "Metal2": (10, 0),
    "pSD": (14, 0), "NWell": (31, 0),
    "Substrate": (40, 0), "TEXT": (63, 0), "prBoundary": (189, 4),
}
FORBIDDEN = {"nBuLay": (32, 0)}
from .kit import STDCELL_GDS as KIT_GDS  # noqa: E402


@dataclass
class CheckResult:
    cell: str
    ok: bool
    problems: list = field(default_factory=list)


def _read(gds):
    layout = kdb.Layout()
    layout.read(str(gds))
    return layout


def _region(layout, cell, name):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(index)).merged()


def _top(layout, name):
    cell = layout.cell(name)
    if cell is None:
        raise ValueError(f"{name}: no such cell in the GDS")
    return cell


def layer_check(gds, name):
    layout = _read(gds)
    top = _top(layout, name)
    allowed = set(LAYERS.values())
    problems = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        key = (info.layer, info.datatype)
        if top.bbox_per_layer(index).empty():
            continue
        if key in FORBIDDEN.values():
            problems.append(f"carries forbidden layer {key[0]}/{key[1]} (nBuLay)")
        elif key not in allowed:
            problems.append(f"carries layer {key[0]}/{key[1]}, which the template does not use")
    return CheckResult(name, not problems, problems)


def ring_check(gds, name, ring=True):
    layout = _read(gds)
    top = _top(layout, name)
    activ = _region(layout, top, "Activ")
    poly = _region(layout, top, "GatPoly")
    nwell = _region(layout, top, "NWell")
    psd = _region(layout, top, "pSD")
    sub = _region(layout, top, "Substrate")
    gates = activ & poly
    problems = []
    rings = {
        "ptap": ((activ & psd & sub) - nwell - poly, gates - nwell),
        "ntap": ((activ & nwell) - psd - poly, gates & nwell),
    }
    for kind, (ring_region, kind_gates) in rings.items():
        if not ring:
            if not ring_region.is_empty():
                problems.append(f"{kind} ring present in a tapless cell")
            continue
        polys = list(ring_region.each_merged())
        loops = [p for p in polys if p.holes() >= 1]
        if len(loops) != 1:
            problems.append(f"{kind} ring is not one closed loop "
                            f"({len(polys)} pieces, {len(loops)} with a hole)")
            continue
        loop = loops[0]
        holes = kdb.Region()
        for h in range(loop.holes()):
            holes.insert(kdb.Polygon(list(loop.each_point_hole(h))))
        outside = kind_gates - holes
        if not outside.is_empty():
            problems.append(f"{kind} ring leaves {outside.count()} gate(s) outside")
    return CheckResult(name, not problems, problems)


def _normalised(layout, cell, name):
    """A layer of a cell moved so its prBoundary (or bbox) starts at the origin."""
    bound = _region(layout, cell, "prBoundary").bbox()
    if bound.empty():
        bound = cell.bbox()
    return _region(layout, cell, name).moved(-bound.left, -bound.bottom)


def kit_likeness(gds, name, kit_gds=KIT_GDS, layers=("Activ", "GatPoly", "Metal1")):
    """Names of kit cells whose Activ, GatPoly and Metal1 all XOR to nothing with ours."""
    ours_layout = _read(gds)
    ours = _top(ours_layout, name)
    mine = {l: _normalised(ours_layout, ours, l) for l in layers}
    kit = _read(kit_gds)
    equal = []
    for kcell in kit.each_cell():
        if not kcell.is_top():
            continue
        if all((_normalised(kit, kcell, l) ^ mine[l]).is_empty() for l in layers):
            equal.append(kcell.name)
    return CheckResult(name, not equal, [f"equals kit cell {k}" for k in equal])


def pin_check(gds, name):
    """Signal pins (Metal1.pin shapes labelled on Metal1.text, rails excepted) on tracks."""
    tpl = template()
    layout = _read(gds)
    top = _top(layout, name)
    pins = _region(layout, top, "Metal1.pin")
    metal1 = _region(layout, top, "Metal1")
    text_index = layout.find_layer(*LAYERS["Metal1.text"])
    labels = [(s.text_string, s.text_dpos) for s in top.shapes(text_index).each() if s.is_text()]
    need_w = tpl.r["V1.a"] + 2 * tpl.r["V1.c"]
    need_h = tpl.r["V1.a"] + 2 * tpl.r["V1.c1"]
    problems = []
    for text, pos in labels:
        if text in ("VDD", "VSS"):
            continue
        shape = next((p for p in pins.each() if p.bbox().to_dtype(layout.dbu).contains(pos)), None)
        if shape is None:
            problems.append(f"{text}: no pin shape under its label")
            continue
        box = shape.bbox().to_dtype(layout.dbu)
        cx, cy = box.center().x, box.center().y
        track_x = (cx - tpl.t["m2_offset"]) / tpl.t["site_width"]
        track_y = cy / tpl.t["m1_pitch"]
        if abs(track_x - round(track_x)) > 1e-6 or abs(track_y - round(track_y)) > 1e-6:
            problems.append(f"{text}: pin centre ({cx:.3f}, {cy:.3f}) is off the tracks")
        if box.width() < need_w - 1e-6 or box.height() < need_h - 1e-6:
            problems.append(f"{text}: pin {box.width():.3f} x {box.height():.3f} cannot enclose a Via1")
        if not (kdb.Region(shape) - metal1).is_empty():
            problems.append(f"{text}: pin shape not covered by Metal1")
    return CheckResult(name, not problems, problems)
