"""Cell LEF of the library, read from the built GDS, and a check of it against the GDS.

The LEF is what a router trusts, so it is taken from the GDS that was built (Metal1 pin
shapes 8/2 named by their 8/25 labels, all drawn Metal1 8/0 as OBS, the prBoundary as
SIZE), never from the layout plan. Signal pins carry their antenna figures
(ANTENNAGATEAREA, ANTENNADIFFAREA; apportion/antenna.py), read from the same GDS through
its layer stack. Coordinates are integers in database units (1 nm) and
are written with three fixed decimals, so the same GDS gives the same bytes.
"""
from pathlib import Path

import klayout.db as kdb

from ..antenna import pin_antenna, um2
from ..cells import row_cell_names, row_library
from ..template import template

SITE = "apc_site"
GRID_DBU = 5                       # 5 nm manufacturing grid, in database units of 1 nm
LAYERS = {"m1": (8, 0), "pin": (8, 2), "label": (8, 25), "boundary": (189, 4),
          "m2": (10, 0), "via1": (19, 0)}
# In-cell Metal2 and Via1 (placed sequential cells) are obstructions too.
OBS_LAYERS = (("m1", "Metal1"), ("via1", "Via1"), ("m2", "Metal2"))
DIRECTION = {"input": "INPUT", "output": "OUTPUT", "power": "INOUT", "ground": "INOUT"}
USE = {"input": "SIGNAL", "output": "SIGNAL", "power": "POWER", "ground": "GROUND"}


def macro_class(name):
    """LEF CLASS: tap and fill cells are told apart so placers treat them as such."""
    if name == "apc_tap":
        return "CORE WELLTAP"
    if name.startswith("apc_fill_"):
        return "CORE SPACER"
    return {"apc_tiehi": "CORE TIEHIGH", "apc_tielo": "CORE TIELOW"}.get(name, "CORE")


def fill_cells():
    """The fill (spacer) cells, by LEF class."""
    return [n for n in row_cell_names() if macro_class(n) == "CORE SPACER"]


def um(dbu):
    """Database units (nm) as um with three fixed decimals, exact (no float rounding)."""
    sign = "-" if dbu < 0 else ""
    q, r = divmod(abs(int(dbu)), 1000)
    return f"{sign}{q}.{r:03d}"


def _dbu(value_um):
    return int(round(float(value_um) * 1000))


def read_gds_cell(gds, name):
    """Geometry of one built cell, in database units, and the problems found reading it.

    Returns ({"size": (w, h), "pins": {net: set of rects}, "m1": Region}, problems)."""
    layout = kdb.Layout()
    layout.read(str(gds))
    problems = []
    if abs(layout.dbu - 0.001) > 1e-12:
        problems.append(f"database unit {layout.dbu}, not 0.001 um")
    top = layout.cell(name)
    if top is None:
        return None, [f"{gds}: no cell {name}"]
    li = {k: layout.find_layer(*v) for k, v in LAYERS.items()}

    def region(key):
        if li[key] is None:
            return kdb.Region()
        return kdb.Region(top.begin_shapes_rec(li[key]))

    bound = list(region("boundary").each())
    if len(bound) != 1 or not bound[0].is_box():
        problems.append(f"prBoundary is {len(bound)} shape(s), not one rectangle")
        size = (0, 0)
    else:
        box = bound[0].bbox()
        if (box.left, box.bottom) != (0, 0):
            problems.append(f"prBoundary starts at ({box.left}, {box.bottom}) nm, not the origin")
        size = (box.width(), box.height())

    labels = []
    if li["label"] is not None:
        it = top.begin_shapes_rec(li["label"])
        while not it.at_end():
            if it.shape().is_text():
                t = it.shape().text.transformed(it.trans())
                labels.append((t.string, kdb.Point(t.x, t.y)))
            it.next()

    pins = {}
    used = set()
    for poly in region("pin").each():      # not merged: one rectangle per drawn pin shape
        if not poly.is_box():
            problems.append(f"pin shape {poly} is not a rectangle")
            continue
        box = poly.bbox()
        names = sorted({s for s, p in labels if box.contains(p)})
        used |= {(s, p.x, p.y) for s, p in labels if box.contains(p)}
        if len(names) != 1:
            problems.append(f"pin shape {um(box.left)} {um(box.bottom)} {um(box.right)} "
                            f"{um(box.top)} carries labels {names or 'none'}")
            continue
        pins.setdefault(names[0], set()).add((box.left, box.bottom, box.right, box.top))
    for s, p in labels:
        if (s, p.x, p.y) not in used:
            problems.append(f"label {s} at ({um(p.x)}, {um(p.y)}) lies on no pin shape")

    m1 = region("m1").merged()
    for net, rects in sorted(pins.items()):
        for r in sorted(rects):
            if not (kdb.Region(kdb.Box(*r)) - m1).is_empty():
                problems.append(f"pin {net} shape {' '.join(um(v) for v in r)} is not all on "
                                f"drawn Metal1 (8/0)")
        for r in rects:
            if any(v % GRID_DBU for v in r):
                problems.append(f"pin {net} shape off the 5 nm grid")
    return {"size": size, "pins": pins, "m1": m1,
            "m2": region("m2").merged(), "via1": region("via1").merged()}, problems


def obs_rects(region):
    """A merged layer cut into rectangles (horizontal slabs), sorted: a stable OBS."""
    rects = []
    for poly in region.decompose_trapezoids_to_region(kdb.Polygon.TD_htrapezoids).each():
        if not poly.is_box():
            raise ValueError(f"obstruction is not Manhattan: {poly}")
        b = poly.bbox()
        rects.append((b.left, b.bottom, b.right, b.top))
    return sorted(rects)


def _rect(r, indent):
    return f"{indent}RECT {' '.join(um(v) for v in r)} ;"


def antenna_lines(area):
    """A signal pin's antenna figures as the kit's LEF writes them (um2, LAYER Metal1,
    the pin layer): the gate area under the oxide model, then the drain diffusion area."""
    lines = []
    if area["diff"]:
        lines.append(f"    ANTENNADIFFAREA {um2(area['diff'])} LAYER Metal1 ;")
    if area["gate"]:
        lines += ["    ANTENNAMODEL OXIDE1 ;",
                  f"      ANTENNAGATEAREA {um2(area['gate'])} LAYER Metal1 ;"]
    return lines


def macro_text(cell, gds):
    name = cell.name
    geo, problems = read_gds_cell(gds, name)
    missing = [p for p in cell.ports if geo and p not in geo["pins"]]
    extra = [p for p in (geo["pins"] if geo else {}) if p not in cell.ports]
    problems += [f"port {p} has no pin shape" for p in missing]
    problems += [f"pin {p} is not a port of the cell" for p in extra]
    if problems:
        raise ValueError(f"{name}: cannot write LEF: " + "; ".join(problems))
    antenna = pin_antenna(gds, name)
    w, h = geo["size"]
    lines = [f"MACRO {name}",
             f"  CLASS {macro_class(name)} ;",
             "  ORIGIN 0 0 ;",
             f"  FOREIGN {name} 0 0 ;",
             f"  SIZE {um(w)} BY {um(h)} ;",
             "  SYMMETRY X Y ;",
             f"  SITE {SITE} ;"]
    for port, kind in cell.ports.items():
        lines += [f"  PIN {port}",
                  f"    DIRECTION {DIRECTION[kind]} ;",
                  f"    USE {USE[kind]} ;"]
        if kind in ("power", "ground"):
            lines.append("    SHAPE ABUTMENT ;")
        else:
            lines += antenna_lines(antenna[port])
        lines += ["    PORT", "      LAYER Metal1 ;"]
        lines += [_rect(r, "        ") for r in sorted(geo["pins"][port])]
        lines += ["    END", f"  END {port}"]
    lines.append("  OBS")
    for key, layer in OBS_LAYERS:
        if key == "m1" or not geo[key].is_empty():
            lines.append(f"    LAYER {layer} ;")
            lines += [_rect(r, "      ") for r in obs_rects(geo[key])]
    lines += ["  END", f"END {name}", ""]
    return "\n".join(lines)


def lef_text(gds_dir):
    tpl = template()
    site_w, site_h = _dbu(tpl.t["site_width"]), _dbu(tpl.height)
    lines = ["# apc_sg13g2 cell LEF: written by apportion-cells (apportion/views/lef.py)",
             "# from the built GDS of every cell -- do not edit.",
             "# Fill is mandatory: every site of a row between placed cells must hold a",
             f"# fill cell ({', '.join(fill_cells())}, CLASS CORE SPACER). An empty gap of",
             "# whole sites fails the kit DRC (pSD.b, NW.b, NBL.b; reports/cells.md).",
             "",
             "VERSION 5.7 ;",
             'BUSBITCHARS "[]" ;',
             'DIVIDERCHAR "/" ;',
             "",
             f"SITE {SITE}",
             "  CLASS CORE ;",
             "  SYMMETRY Y ;",
             f"  SIZE {um(site_w)} BY {um(site_h)} ;",
             f"END {SITE}",
             ""]
    for cell in row_library():
        lines.append(macro_text(cell, Path(gds_dir) / f"{cell.name}.gds"))
    lines += ["END LIBRARY", ""]
    return "\n".join(lines)


def write_lef(gds_dir, path):
    path = Path(path)
    text = lef_text(gds_dir)             # raises before anything is written
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def parse_lef(text):
    """The macros of a cell LEF: {name: {"size": (w, h), "pins": {pin: set}, "obs": set,
    "antenna": {pin: {"gate": nm2, "diff": nm2}}}}.

    Only what check_lef_pins and the antenna test compare; rectangles in database units,
    keyed by layer."""
    macros, macro, pin, section, layer = {}, None, None, None, None
    for raw in text.splitlines():
        tok = raw.split("#", 1)[0].replace(";", " ").split()
        if not tok:
            continue
        key = tok[0]
        if key == "MACRO":
            macro = macros.setdefault(tok[1], {"size": None, "pins": {}, "obs": set(),
                                               "antenna": {}})
            section = None
        elif macro is None:
            continue
        elif key == "SIZE":
            macro["size"] = (_dbu(tok[1]), _dbu(tok[3]))
        elif key == "PIN":
            pin = tok[1]
            macro["pins"].setdefault(pin, set())
        elif key in ("ANTENNAGATEAREA", "ANTENNADIFFAREA") and pin is not None:
            kind = "gate" if key == "ANTENNAGATEAREA" else "diff"
            area = macro["antenna"].setdefault(pin, {"gate": 0, "diff": 0})
            area[kind] += int(round(float(tok[1]) * 10 ** 6))     # um2 -> nm2
        elif key == "PORT":
            section = "port"
        elif key == "OBS":
            section = "obs"
        elif key == "LAYER":
            layer = tok[1]
        elif key == "RECT":
            r = (layer,) + tuple(_dbu(v) for v in tok[1:5])
            if section == "port":
                macro["pins"][pin].add(r)
            elif section == "obs":
                macro["obs"].add(r)
        elif key == "END":
            if len(tok) == 1:
                section = None
            elif tok[1] == pin:
                pin = None
            elif macro is not None and len(tok) > 1 and tok[1] in macros:
                macro = None
    return macros


def check_lef_pins(lef_path, gds_dir):
    """Problems of a cell LEF against the built GDS; an empty list means they agree.

    Per cell: the SIZE equals the prBoundary and the row height, every pin's Metal1
    rectangles equal the GDS pin shapes (set equality), no pin is missing or extra, and
    pins plus OBS cover all drawn Metal1 (a router must not see free metal that is not)."""
    macros = parse_lef(Path(lef_path).read_text())
    problems = []
    names = row_cell_names()
    for extra in sorted(set(macros) - set(names)):
        problems.append(f"{extra}: MACRO in the LEF but no such cell")
    row_h = _dbu(template().height)
    site_w = _dbu(template().t["site_width"])
    for name in names:
        gds = Path(gds_dir) / f"{name}.gds"
        if name not in macros:
            problems.append(f"{name}: no MACRO in the LEF")
            continue
        if not gds.exists():
            problems.append(f"{name}: no GDS {gds}")
            continue
        m = macros[name]
        geo, gds_problems = read_gds_cell(gds, name)
        problems += [f"{name}: GDS: {p}" for p in gds_problems]
        if geo is None:
            continue
        if m["size"] != geo["size"]:
            got = "none" if m["size"] is None else f"{um(m['size'][0])} BY {um(m['size'][1])}"
            problems.append(f"{name}: SIZE {got} differs from the prBoundary "
                            f"{um(geo['size'][0])} BY {um(geo['size'][1])}")
        elif m["size"][1] != row_h or m["size"][0] % site_w:
            problems.append(f"{name}: SIZE {um(m['size'][0])} BY {um(m['size'][1])} is not "
                            f"whole sites of {um(site_w)} BY {um(row_h)}")
        for pin in sorted(set(m["pins"]) | set(geo["pins"])):
            lef = m["pins"].get(pin, set())
            other = sorted(r for r in lef if r[0] != "Metal1")
            if other:
                problems.append(f"{name}: pin {pin} has shapes on {other[0][0]}, not Metal1")
            lef_m1 = {r[1:] for r in lef if r[0] == "Metal1"}
            gds_m1 = geo["pins"].get(pin, set())
            for r in sorted(lef_m1 - gds_m1):
                problems.append(f"{name}: pin {pin} LEF rect {' '.join(um(v) for v in r)} "
                                f"is no GDS pin shape")
            for r in sorted(gds_m1 - lef_m1):
                problems.append(f"{name}: pin {pin} GDS pin shape {' '.join(um(v) for v in r)} "
                                f"is missing from the LEF")
        for key, layer in OBS_LAYERS:
            covered = kdb.Region()
            for r in m["obs"] | {r for rects in m["pins"].values() for r in rects}:
                if r[0] == layer:
                    covered.insert(kdb.Box(*r[1:]))
            uncovered = geo[key] - covered
            if not uncovered.is_empty():
                b = uncovered.bbox()
                problems.append(f"{name}: drawn {layer} not in any pin or OBS rect (within "
                                f"{um(b.left)} {um(b.bottom)} {um(b.right)} {um(b.top)})")
    return problems
