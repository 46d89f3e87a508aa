"""CDL from the topology: devices, roles and finger counts, never the layout.

Ring devices: with the ring on, the kit's LVS deck sees the ptap ring as a ptap1 device
(VSS to the substrate net `sub!`) and the ntap ring as an ntap1 device (VDD to `well`);
their area and perimeter are computed from the template's ring rectangles
(layout.ring_rects), which the deck compares exactly. Without rings the bulks are the
floating wells VPW/VNW, tied by a neighbouring tap cell.
"""
from .layout import plan, ring_rects
from .render import render
from .template import snap, template

PININFO = {"input": "I", "output": "O", "power": "B", "ground": "B"}


def ring_area_perimeter(ring):
    """Area (um2) and perimeter (um) of a rectangle ring given as (outer, inner)."""
    (ox0, oy0, ox1, oy1), (ix0, iy0, ix1, iy1) = ring
    area = (ox1 - ox0) * (oy1 - oy0) - (ix1 - ix0) * (iy1 - iy0)
    perim = 2 * ((ox1 - ox0) + (oy1 - oy0) + (ix1 - ix0) + (iy1 - iy0))
    return round(area, 6), round(perim, 6)


def cdl(cell):
    """The topology CDL of one cell record. A hard macro's is its flat circuit, bulks on
    the rails (its rings are its placed cells': the macro's own CDL, apportion.macro,
    states them as the layout holds them)."""
    bulk = {"nmos": "sub!" if cell.ring else "VPW", "pmos": "well" if cell.ring else "VNW"}
    if cell.macro:
        bulk = {"nmos": "VSS", "pmos": "VDD"}
    mos = []
    for d in cell.devices:
        role = cell.roles[d.role]
        # a CDL card's first letter is its kind: F1_MNCK is written MF1_MNCK
        name = d.name if d.name[:1].upper() == "M" else f"M{d.name}"
        mos.append(dict(name=name, d=d.d, g=d.g, s=d.s, b=bulk[d.type], type=d.type,
                        w=snap(role["w"] * role["nf"]), l=template().r["Gat.a"], ng=role["nf"]))
    taps = []
    if cell.ring and not cell.macro:
        ptap, ntap = ring_rects(plan(cell).width)
        for name, tie, well, model, ring in (("RPTAP", "VSS", "sub!", "ptap1", ptap),
                                             ("RNTAP", "VDD", "well", "ntap1", ntap)):
            area, perim = ring_area_perimeter(ring)
            taps.append(dict(name=name, tie=tie, well=well, model=model, area=area, perim=perim))
    pins = sorted(cell.ports)
    return render("cell.cdl.j2", cell=cell.name, topology=cell.topology, pins=pins,
                  pininfo={p: PININFO[cell.ports[p]] for p in pins}, mos=mos, taps=taps)


def schematic(cell):
    """The schematic spice netlist of one cell record for ngspice: the topology's devices
    as the kit's model subcircuits (X-cards sg13_lv_nmos/pmos d g s b, w per finger x nf,
    l, ng; diffusion areas left to the model, as in the kit's own schematic netlists), the
    bulks on the rails, no parasitics. The port order is the CDL's (sorted). This is what
    the divider bench simulates for a cell that is not drawn yet (status draft)."""
    pins = sorted(cell.ports)
    bulk = {"nmos": "VSS", "pmos": "VDD"}
    lines = [f"* {cell.name}: schematic from topologies/{cell.topology}.yaml and "
             f"cells/{cell.name}.yaml (apportion.netlist.schematic)",
             f".subckt {cell.name} {' '.join(pins)}"]
    for d in cell.devices:
        role = cell.roles[d.role]
        w = snap(role["w"] * role["nf"])
        lines.append(f"X{d.name} {d.d} {d.g} {d.s} {bulk[d.type]} sg13_lv_{d.type} "
                     f"w={w:.3f}u l={template().r['Gat.a']:.3f}u ng={role['nf']} m=1")
    lines += [f".ends {cell.name}", ""]
    return "\n".join(lines)
