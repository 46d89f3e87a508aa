"""Checks of our own, in KLayout Python: rings, layers, and likeness to kit cells.

ring_check: with the ring on, the ptap ring (p-Activ on Substrate, outside NWell) and the
ntap ring (n-Activ in NWell) must each be one closed loop -- a polygon with a hole --
whose hole holds every NMOS (resp. PMOS) gate. LVS cannot see this: a ring cut open
still extracts with matching area and perimeter.
layer_check: a cell carries only the layers the template uses; nBuLay (32/0), which
Magic's ntap type would write under the whole NWell, is never one of them.
kit_likeness: XOR of Activ, GatPoly and Metal1 against every kit standard cell.
"""
from dataclasses import dataclass, field
from pathlib import Path
import os

import klayout.db as kdb

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0),
    "Metal1.pin": (8, 2), "Metal1.text": (8, 25), "pSD": (14, 0), "NWell": (31, 0),
    "Substrate": (40, 0), "TEXT": (63, 0), "prBoundary": (189, 4),
}
FORBIDDEN = {"nBuLay": (32, 0)}
KIT_GDS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / \
    "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"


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
