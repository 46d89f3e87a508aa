"""A routed design of our cells: ORFS flow, merged GDS, block CDL, kit DRC and LVS.

One way to run ORFS for every structural design under flow/designs/ (`design`): the
test block apc_block (every row cell) and the hard macros of the cell list (a cell
record with `macro: <design>`, apc_div1415; apportion/macro.py adds its views).

run_flow: OpenROAD through ORFS (`make -f $FLOW_HOME/Makefile`) on flow/designs/<design>
with the platform flow/platform/apc_sg13g2, NUM_CORES = the cores this process may use.
ORFS's last step merges the routed DEF with GDS_FILES (our build/gds); check_merged_gds
proves every placed cell in the result carries our cell's geometry, layer by layer.

block_cdl: the block's CDL, hierarchical as the kit's deep LVS extracts it, from its
routed Verilog netlist (X-instances of our cells' subcircuits, taken from
libs.ref/apc_sg13g2/cdl/apc_sg13g2.cdl) and its placement. Ring edges on cell
boundaries merge with the neighbour's (and, under a shared rail, with the mirrored
row's), so the layout holds one ptap1 per merged ptap ring and one ntap1 per merged
ntap ring, not one per cell, and the deck extracts them in the top circuit;
wells_and_rings says which ring devices it keeps in a cell instead. The merged devices
are computed here from the placement (the routed DEF) and the template's ring
rectangles (layout.ring_rects): the rectangles of every placed ringed cell are merged,
and each merged polygon is one device, A its area and P its perimeter (holes included,
as for a single ring). The MOS bulks are the wells they sit in: NWell bands (the
template's NWell rectangle of every placed cell, merged) and the p-substrate (die minus
NWell); the cell subcircuits get their bulk nets as ports (sub!/VPW -> VPW, well/VNW ->
VNW), so a tapless cell's floating VPW/VNW is tied to the well it is placed in, and each
ntap1 ties VDD to the NWell band it lies in. Nothing here reads the extracted layout.

row_gaps: the row sites no placed cell covers; fill is mandatory, so a finished block
has none.

verify_block: the kit's DRC (--no_density: every rule but the density rules, which are a
die's fill figures, not a block's) on the merged GDS as ORFS
wrote it, and on the same GDS without its fill cells (the block before fill); the
kit's LVS (--run_mode=deep, strict ports) through apportion.verify on the merged GDS as
written, once as the deck runs by default (parallel tap devices combined, A and P
summed) and once with --no_parallel_res, where every merged ring is compared as a
device of its own.
"""
import functools
import os
import re
import shutil
import subprocess
import time
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from . import kit, verify
from .antenna import check_block_antennas
from .build import BUILD, gds_path
from .cells import load_cell
from .layout import plan, ring_rects
from .library import workers
from .template import ROOT, template
from .views import LIB_DIR

DESIGN = "apc_block"                    # the default design: the test block
DESIGNS_DIR = ROOT / "flow" / "designs"
DESIGN_DIR = DESIGNS_DIR / DESIGN
PLATFORM = "apc_sg13g2"
PLATFORM_DIR = ROOT / "flow" / "platform" / PLATFORM
WORK = BUILD / "flow"
LIB_CDL = LIB_DIR / "cdl" / "apc_sg13g2.cdl"
LIB_TYP = LIB_DIR / "lib" / "apc_sg13g2_typ_1p20V_25C.lib"
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
DBU = 1000                              # DEF database units per um (checked on reading)
BULK = {"sub!": "VPW", "VPW": "VPW", "well": "VNW", "VNW": "VNW"}
TAP_MODELS = ("ptap1", "ntap1")


def platform_fill_cells(config=PLATFORM_DIR / "config.mk"):
    """The platform's FILL_CELLS (what ORFS's filler step places), read from its config.mk."""
    m = re.search(r"^export\s+FILL_CELLS\s*\??=\s*(.+)$", Path(config).read_text(), re.M)
    if not m:
        raise BlockError(f"{config}: no FILL_CELLS")
    return tuple(m.group(1).split())


FILL_CELLS = platform_fill_cells()


class BlockError(RuntimeError):
    """The flow, the merge or the netlist of the block went wrong."""


# --------------------------------------------------------------------------- flow

@dataclass
class FlowResult:
    results: Path
    seconds: float
    log: Path

    @property
    def gds(self):
        return self.results / "6_final.gds"

    @property
    def def_file(self):
        return self.results / "6_final.def"

    @property
    def verilog(self):
        return self.results / "6_final.v"


def results_dir(work=WORK, design=DESIGN):
    return Path(work) / "results" / PLATFORM / design / "base"


def run_flow(work=WORK, gds_dir=BUILD / "gds", typ_lib=None, clean=True, cores=None,
             design=DESIGN, extra=()):
    """Run ORFS on flow/designs/<design> from the netlist to the merged GDS; returns a
    FlowResult.

    gds_dir: our cells' GDS (built beforehand); typ_lib: a Liberty file in place of
    libs.ref/apc_sg13g2/lib/apc_sg13g2_typ_1p20V_25C.lib; extra: more make targets
    or variables after the flow's default (the macro's abstract LEF)."""
    config = DESIGNS_DIR / design / "config.mk"
    if not config.exists():
        raise BlockError(f"no design {design}: {config} does not exist")
    work = Path(work).resolve()
    gds_dir = Path(gds_dir).resolve()
    kit.check()            # a kit not named right or not installed: stop before writing
    missing = [p for p in (FLOW_HOME / "Makefile",) if not p.exists()]
    if missing:
        raise BlockError(f"ORFS not found: {missing[0]} (set FLOW_HOME)")
    typ_lib = Path(typ_lib) if typ_lib else LIB_TYP
    if not typ_lib.exists():
        raise BlockError(f"no Liberty {typ_lib}: the flow needs the library's typical Liberty")
    if not sorted(gds_dir.glob("apc_*.gds")):
        raise BlockError(f"no cell GDS in {gds_dir}: run `python -m apportion build` first")
    if clean:
        for sub in ("logs", "objects", "reports", "results"):
            shutil.rmtree(work / sub / PLATFORM / design, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ)
    env["PDK_ROOT"] = str(kit.PDK_ROOT)
    env["FLOW_HOME"] = str(FLOW_HOME)
    env.setdefault("TMPDIR", "/tmp")       # Yosys's abc hangs on a long TMPDIR
    cmd = ["make", "-f", str(FLOW_HOME / "Makefile"),
           f"DESIGN_CONFIG={config}", f"WORK_HOME={work}",
           f"NUM_CORES={cores or workers()}", f"APC_GDS_DIR={gds_dir}",
           f"APC_MACRO_DIR={gds_dir.parent / 'macro'}",
           f"TYP_LIB_FILES={typ_lib.resolve()}"]
    cmd += list(extra)
    log = work / f"{design}_flow.log"
    start = time.monotonic()
    with open(log, "w") as out:
        proc = subprocess.run(cmd, cwd=work, env=env, stdout=out, stderr=subprocess.STDOUT)
    seconds = time.monotonic() - start
    result = FlowResult(results_dir(work, design), seconds, log)
    if proc.returncode != 0 or not result.gds.exists():
        tail = log.read_text()[-4000:]
        raise BlockError(f"ORFS exited {proc.returncode} after {seconds:.0f} s; log {log}\n{tail}")
    return result


# --------------------------------------------------------------------------- DEF

@dataclass
class Component:
    name: str
    master: str
    x: int                 # DEF database units (nm), lower left of the placed outline
    y: int
    orient: str


@dataclass
class DefInfo:
    die: tuple                                   # (x0, y0, x1, y1) in nm
    components: list = field(default_factory=list)


def read_def(path):
    text = Path(path).read_text()
    units = re.search(r"UNITS\s+DISTANCE\s+MICRONS\s+(\d+)", text)
    if not units or int(units.group(1)) != DBU:
        raise BlockError(f"{path}: DEF units are not {DBU} per um")
    die = re.search(r"DIEAREA\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)", text)
    info = DefInfo(die=tuple(int(v) for v in die.groups()))
    section = re.search(r"^COMPONENTS\s+(\d+)\s*;(.*?)^END COMPONENTS", text, re.S | re.M)
    for stmt in section.group(2).split(";"):
        m = re.match(r"\s*-\s+(\S+)\s+(\S+)(.*)", stmt, re.S)
        if not m:
            continue
        place = re.search(r"\+\s+(?:PLACED|FIXED)\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)\s+(\w+)", m.group(3))
        if not place:
            raise BlockError(f"{path}: component {m.group(1)} is not placed")
        info.components.append(Component(m.group(1), m.group(2), int(place.group(1)),
                                         int(place.group(2)), place.group(3)))
    if len(info.components) != int(section.group(1)):
        raise BlockError(f"{path}: {section.group(1)} components declared, "
                         f"{len(info.components)} read")
    return info


def _nm(v):
    return int(round(v * DBU))


def placed_box(comp, width_nm, box_um):
    """A cell-coordinate rectangle (um) of a component, in block coordinates (nm)."""
    h = _nm(template().height)
    x0, y0, x1, y1 = (_nm(v) for v in box_um)
    if comp.orient == "N":
        xs, ys = (comp.x + x0, comp.x + x1), (comp.y + y0, comp.y + y1)
    elif comp.orient == "FS":
        xs, ys = (comp.x + x0, comp.x + x1), (comp.y + h - y1, comp.y + h - y0)
    elif comp.orient == "FN":
        xs, ys = (comp.x + width_nm - x1, comp.x + width_nm - x0), (comp.y + y0, comp.y + y1)
    elif comp.orient == "S":
        xs, ys = (comp.x + width_nm - x1, comp.x + width_nm - x0), (comp.y + h - y1, comp.y + h - y0)
    else:
        raise BlockError(f"{comp.name}: orientation {comp.orient} is not a row orientation")
    return kdb.Box(xs[0], ys[0], xs[1], ys[1])


def placed_point(comp, width_nm, x_um, y_um):
    return placed_box(comp, width_nm, (x_um, y_um, x_um, y_um)).center()


# --------------------------------------------------------------------------- wells and rings

@dataclass
class Wells:
    """Merged NWell bands, p-substrate regions and ring devices of a placed block."""
    nwell: list                      # kdb.Polygon per NWell net, index = VNW_<i>
    pwell: list                      # kdb.Polygon per substrate net, index = VPW_<i>
    rings: list                      # top-level ring devices: dicts model, tie, well (net),
                                     # area (um2), perim (um), bbox, members (component names)
    bulk: dict                       # component name -> {"VPW": net, "VNW": net}
    local: dict                      # model -> masters whose ring device stays in the cell


@functools.lru_cache(maxsize=None)
def _width_nm(master):
    """The cell's width as its layout plan draws it (the same figure the GDS carries); a
    hard macro's, the SIZE of its abstract LEF (libs.ref/apc_sg13g2/lef/<cell>.lef)."""
    cell = load_cell(master)
    if cell.macro:
        return _nm(macro_size(master)[0])
    return _nm(plan(cell).width)


def macro_size(master, lef_dir=LIB_DIR / "lef"):
    """(width, height) in um of a hard macro, from its abstract LEF."""
    lef = Path(lef_dir) / f"{master}.lef"
    if not lef.exists():
        raise BlockError(f"{master}: no abstract LEF {lef}: run `python -m apportion.macro {master}`")
    m = re.search(rf"MACRO {master}\b.*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", lef.read_text(), re.S)
    if not m:
        raise BlockError(f"{lef}: no SIZE for {master}")
    return float(m.group(1)), float(m.group(2))


def _area_perimeter(poly):
    """Area (um2) and perimeter (um), holes included, exact in nm then scaled."""
    return poly.area() / DBU ** 2, poly.perimeter() / DBU


def _index_of(polys, point, what):
    hits = [i for i, p in enumerate(polys) if p.inside(point)]
    if len(hits) != 1:
        raise BlockError(f"{what} lies in {len(hits)} regions, not one")
    return hits[0]


def wells_and_rings(def_info):
    """Wells, bulk nets and ring devices of the placed block.

    Where the deck's hierarchical (deep) extraction puts a ring device (measured on
    the lvsdb of apc_block): KLayout keeps a device in a cell's circuit only when no
    instance of that cell joins the device's terminal shapes to shapes outside it. The
    ptap1 terminals are the ring (p-Activ and its Substrate marker): a ptap ring that
    touches another cell's ring merges with it into one device, extracted in the top
    cell. The ntap1 well terminal is the NWell, which overlaps every neighbour's NWell:
    a cell with any neighbour has its ntap1 at the top, one device per merged ntap ring.
    So a master's ring device stays in its circuit when none of its placed instances
    shares that terminal cluster with another cell; otherwise every instance's ring of
    that kind is a top-level device (merged or alone).

    A hard macro (apc_div1415 in apc_mmd) keeps its wells and rings inside its outline,
    its margin apart from every neighbour's: it adds no NWell band and no ring here. Its
    p-substrate is the block's, so its bulk VPW is the one substrate region its outline
    meets (more than one is an error: the macro's CDL has one substrate net)."""
    tpl = template()
    nw0, nw1, over = tpl.nwell
    nwell = kdb.Region()
    ring_boxes = {"ptap1": [], "ntap1": []}         # (component, kdb.Region of its ring)
    well_boxes = []                                 # (component, kdb.Region of its NWell)
    placed, macros = [], []
    for comp in def_info.components:
        if not comp.master.startswith("apc_"):
            raise BlockError(f"{comp.name}: {comp.master} is not a cell of ours")
        cell = load_cell(comp.master)
        w = _width_nm(comp.master)
        if cell.macro:
            macros.append(comp)
            continue
        placed.append((comp, cell, w))
        well_boxes.append((comp, kdb.Region(placed_box(comp, w, (-over, nw0, w / DBU + over, nw1)))))
        nwell += well_boxes[-1][1]
        if cell.ring:
            p_ring, n_ring = ring_rects(w / DBU)
            for model, (outer, inner) in (("ptap1", p_ring), ("ntap1", n_ring)):
                ring_boxes[model].append((comp, kdb.Region(placed_box(comp, w, outer))
                                          - kdb.Region(placed_box(comp, w, inner))))
    nwell.merge()
    nwells = sorted(nwell.each(), key=lambda p: (p.bbox().bottom, p.bbox().left))
    die = kdb.Region(kdb.Box(*def_info.die))
    pwells = sorted((die - nwell).each(), key=lambda p: (p.bbox().bottom, p.bbox().left))

    rings, local = [], {}
    for model, tie, wells, prefix in (("ptap1", "VSS", pwells, "VPW"),
                                      ("ntap1", "VDD", nwells, "VNW")):
        region = kdb.Region()
        for _, r in ring_boxes[model]:
            region += r
        merged = []
        for poly in sorted(region.merged().each(), key=lambda p: (p.bbox().bottom, p.bbox().left)):
            pr = kdb.Region(poly)
            members = [c for c, r in ring_boxes[model] if not (r & pr).is_empty()]
            merged.append((poly, members))
        shared = {c.master for _, members in merged if len(members) > 1 for c in members}
        if model == "ntap1":            # the well terminal: the merged NWell
            for poly in nwells:
                pr = kdb.Region(poly)
                members = [c for c, r in well_boxes if not (r & pr).is_empty()]
                if len(members) > 1:
                    shared |= {c.master for c in members}
        local[model] = sorted({c.master for c, _ in ring_boxes[model]} - shared)
        for poly, members in merged:
            if len(members) == 1 and members[0].master in local[model]:
                continue                    # stated in the master's subcircuit
            well = _ring_well(poly, wells, f"{model} ring at {poly.bbox()}")
            area, perim = _area_perimeter(poly)
            rings.append(dict(model=model, tie=tie, well=f"{prefix}_{well}", area=area,
                              perim=perim, bbox=poly.bbox(),
                              members=[c.name for c in members]))

    bulk = {}
    h = tpl.height
    for comp, cell, w in placed:
        if not (cell.devices or cell.ring):
            continue
        x = w / DBU / 2
        n_pt = placed_point(comp, w, x, nw0 / 2)             # inside the NMOS zone
        p_pt = placed_point(comp, w, x, (nw0 + h) / 2)       # inside the PMOS zone
        bulk[comp.name] = {
            "VPW": f"VPW_{_index_of(pwells, n_pt, f'{comp.name} NMOS zone')}",
            "VNW": f"VNW_{_index_of(nwells, p_pt, f'{comp.name} PMOS zone')}"}
    for comp in macros:
        if comp.orient != "N":
            raise BlockError(f"{comp.name}: macro orientation {comp.orient} (only N is read)")
        w, h = (_nm(v) for v in macro_size(comp.master))
        outline = kdb.Region(kdb.Box(comp.x, comp.y, comp.x + w, comp.y + h))
        hits = [i for i, p in enumerate(pwells) if not (outline & kdb.Region(p)).is_empty()]
        if len(hits) != 1:
            raise BlockError(f"{comp.name}: its outline meets {len(hits)} substrate regions, not one")
        bulk[comp.name] = {"VPW": f"VPW_{hits[0]}"}
    return Wells(nwells, pwells, rings, bulk, local)


def _ring_well(poly, wells, what):
    """Index of the well region that holds the whole ring polygon."""
    ring = kdb.Region(poly)
    hits = [i for i, w in enumerate(wells) if (ring - kdb.Region(w)).is_empty()]
    if len(hits) != 1:
        raise BlockError(f"{what} lies wholly in {len(hits)} well regions, not one")
    return hits[0]


def row_gaps(def_file):
    """Sites of the DEF's rows that no placed cell covers, as (row, x0, x1) in nm. Fill
    is mandatory: the template leaves every whole-site gap to the filler (reports/cells.md
    gives the kit DRC of empty and filled gaps), so a finished block has none."""
    text = Path(def_file).read_text()
    info = read_def(def_file)
    gaps = []
    for name, x, y, nx, ny, sx in re.findall(
            r"^ROW\s+(\S+)\s+\S+\s+(-?\d+)\s+(-?\d+)\s+\w+\s+DO\s+(\d+)\s+BY\s+(\d+)"
            r"\s+STEP\s+(\d+)\s+\d+", text, re.M):
        x, y, nx, ny, sx = (int(v) for v in (x, y, nx, ny, sx))
        if ny != 1:
            raise BlockError(f"{def_file}: row {name} is not one site high")
        free = kdb.Region(kdb.Box(x, y, x + nx * sx, y + 1))
        for c in info.components:
            if c.y == y:
                free -= kdb.Region(kdb.Box(c.x, y, c.x + _width_nm(c.master), y + 1))
        gaps += [(name, b.left, b.right) for b in sorted(free.each(), key=lambda p: p.bbox().left)
                 for b in [b.bbox()]]
    if not re.search(r"^ROW\s", text, re.M):
        raise BlockError(f"{def_file}: no ROW statements")
    return gaps


# --------------------------------------------------------------------------- Verilog

@dataclass
class Netlist:
    name: str
    ports: list                      # (bit name, direction) in header order, buses expanded
    instances: list                  # (name, master, {pin: net})


def _bits(name, rng):
    if not rng:
        return [name]
    hi, lo = (int(v) for v in rng)
    step = -1 if hi >= lo else 1
    return [f"{name}[{i}]" for i in range(hi, lo + step, step)]


def read_verilog(path, top=DESIGN):
    """The structural netlist ORFS writes (6_final.v): ports and cell instances."""
    text = re.sub(r"//[^\n]*|/\*.*?\*/", "", Path(path).read_text(), flags=re.S)
    mod = re.search(rf"\bmodule\s+{re.escape(top)}\s*\((.*?)\)\s*;(.*?)\bendmodule", text, re.S)
    if not mod:
        raise BlockError(f"{path}: no module {top}")
    header = [p.strip() for p in mod.group(1).split(",") if p.strip()]
    body = mod.group(2)
    decl = {}
    for kind, rng, names in re.findall(
            r"\b(input|output|inout)\s+(?:wire\s+)?(\[\s*\d+\s*:\s*\d+\s*\]\s*)?([^;]+);", body):
        bounds = re.findall(r"\d+", rng) if rng else None
        for n in names.split(","):
            decl[n.strip()] = (kind, bounds)
    ports = []
    for p in header:
        kind, bounds = decl[p]
        ports += [(b, kind) for b in _bits(p, bounds)]
    instances = []
    for master, name, conns in re.findall(r"\b(apc_\w+)\s+(\S+)\s*\((.*?)\)\s*;", body, re.S):
        pins = {pin: " ".join(net.split()) for pin, net in
                re.findall(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)", conns)}
        instances.append((name.lstrip("\\"), master, pins))
    other = re.findall(r"^\s*(\w+)\s+\S+\s*\(", body, re.M)
    foreign = sorted({m for m in other if not m.startswith("apc_")
                      and m not in ("input", "output", "inout", "wire", "assign")})
    if foreign:
        raise BlockError(f"{path}: instances of cells not ours: {foreign}")
    if re.search(r"\bassign\b", body):
        raise BlockError(f"{path}: assign statements are not supported in the block CDL")
    return Netlist(top, ports, instances)


# --------------------------------------------------------------------------- CDL

def library_subckts(path=LIB_CDL):
    """{cell: (pins, device lines)} from the library CDL."""
    subckts, current = {}, None
    for raw in Path(path).read_text().splitlines():
        line = raw.strip()
        if line.upper().startswith(".SUBCKT"):
            tok = line.split()
            current = (tok[1], tok[2:], [])
        elif line.upper().startswith(".ENDS"):
            subckts[current[0]] = (current[1], current[2])
            current = None
        elif current and line and not line.startswith("*"):
            current[2].append(line)
    return subckts


def macro_subckts(master, cdl_dir=LIB_DIR / "cdl"):
    """A hard macro's subcircuits for a block that places it, from the macro's CDL (the
    LVS netlist of its GDS, libs.ref/apc_sg13g2/cdl/<cell>.cdl): (ports, lines, children)
    of its top subcircuit, with its p-substrate nets VPW_<i> joined into a port VPW (the
    macro's substrate is the block's: see wells_and_rings), and its child subcircuits
    {name: (pins, lines)} as written there."""
    path = Path(cdl_dir) / f"{master}.cdl"
    if not path.exists():
        raise BlockError(f"{master}: no macro CDL {path}: run `python -m apportion.macro {master}`")
    subs = library_subckts(path)
    if master not in subs:
        raise BlockError(f"{path}: no subcircuit {master}")
    pins, lines = subs.pop(master)
    lines = [re.sub(r"\bVPW_\d+\b", "VPW", line) for line in lines]
    if not any(" VPW " in f" {line} " for line in lines):
        raise BlockError(f"{path}: {master} names no substrate net VPW_<i>")
    return list(pins) + ["VPW"], lines, subs


def block_subckt(cell, pins, devices, keep_rings=()):
    """A library subcircuit for the block: the ring devices (ptap1/ntap1) of the models
    in keep_rings kept (the deck extracts them in the cell), the others lifted out to the
    block, where the merged rings are stated; bulks and ring wells become ports VPW/VNW
    (those used). Returns (ports, device lines, lifted ring lines)."""
    kept, lifted = [], []
    for line in devices:
        tok = line.split()
        if tok[0][0].upper() == "R" and len(tok) > 3 and tok[3] in TAP_MODELS:
            if tok[3] not in keep_rings:
                lifted.append(line)
                continue
            well = 2
        elif tok[0][0].upper() == "M":
            well = 4
        else:
            raise BlockError(f"{cell}: unexpected card in the library CDL: {line}")
        if tok[well] not in BULK:
            raise BlockError(f"{cell}: bulk {tok[well]} of {tok[0]} is no well net")
        tok[well] = BULK[tok[well]]
        kept.append(" ".join(tok))
    used = {line.split()[2 if line[0].upper() == "R" else 4] for line in kept}
    ports = list(pins) + [p for p in ("VPW", "VNW") if p in used]
    return ports, kept, lifted


def _um(v):
    return f"{v:.6f}".rstrip("0").rstrip(".")


def block_cdl(verilog, def_file, lib_cdl=LIB_CDL, top=DESIGN):
    """The CDL text of the routed block, hierarchical as the deck's deep mode extracts
    it: one subcircuit per master, from the library CDL (MOS bulks and the rings kept in
    the cell on ports VPW/VNW), an X-instance per placed cell that holds a device, and
    at the top one tap device per merged ring (see wells_and_rings)."""
    net = read_verilog(verilog, top)
    info = read_def(def_file)
    wells = wells_and_rings(info)
    lib = library_subckts(lib_cdl)
    placed = {c.name: c for c in info.components}
    logical = {name for name, _, _ in net.instances}
    missing = sorted(logical - set(placed))
    if missing:
        raise BlockError(f"instances of the netlist not in the DEF: {missing}")
    physical = [c for c in info.components if c.name not in logical]
    wrong = sorted({c.master for c in physical if load_cell(c.master).devices})
    if wrong:
        raise BlockError(f"DEF components with devices missing from the netlist: {wrong}")
    macros = {m: macro_subckts(m) for m in sorted({c.master for c in info.components})
              if load_cell(m).macro}
    unknown = sorted(m for m in {c.master for c in info.components} - set(lib) - set(macros)
                     if load_cell(m).devices or load_cell(m).ring)
    if unknown:
        raise BlockError(f"cells placed but not in {lib_cdl}: {unknown}")

    subckts, children = {}, {}
    for master, (pins, lines, subs) in macros.items():
        subckts[master] = (pins, lines, [])
        for name, body in subs.items():
            if children.setdefault(name, body) != body:
                raise BlockError(f"{name}: two macros hold different subcircuits of that name")
    for master in sorted({c.master for c in info.components}):
        if master not in lib or master in macros:
            continue
        keep = [m for m in TAP_MODELS if master in wells.local[m]]
        subckts[master] = block_subckt(master, *lib[master], keep_rings=keep)
    # Physical cells (taps) appear only where the deck keeps their rings in the cell.
    instances = [(name, master, conns) for name, master, conns in net.instances]
    instances += [(c.name, c.master, {}) for c in physical
                  if c.master in subckts and subckts[c.master][1]]
    used = sorted({m for _, m, _ in instances})

    ports = [p for p, _ in net.ports] + ["VDD", "VSS"]
    out = [f"* {top}: the routed block's CDL, written by apportion-cells (apportion/block.py)",
           "* from the block's netlist (6_final.v) and placement (6_final.def), hierarchical as",
           "* the kit's deep LVS extracts it. Subcircuits: the library's",
           "* (libs.ref/apc_sg13g2/cdl/apc_sg13g2.cdl), MOS bulks and ring wells as ports",
           "* VPW/VNW; rings that merge across abutting cells are lifted to the top, one tap",
           "* device per merged ring, A/P from the placed ring rectangles.", ""]
    clash = sorted(set(children) & set(used))
    if clash:
        raise BlockError(f"{clash}: placed in the block and inside a macro (one subcircuit each)")
    for name, (pins, lines) in sorted(children.items()):
        out.append(f".SUBCKT {name} {' '.join(pins)}")
        out += lines
        out += [".ENDS", ""]
    for cell in used:
        sub_ports, kept, lifted = subckts[cell]
        out.append(f".SUBCKT {cell} {' '.join(sub_ports)}")
        out += [f"* ring device lifted to the block: {r}" for r in lifted]
        out += kept
        out += [".ENDS", ""]
    out.append(f".SUBCKT {top} {' '.join(ports)}")
    for name, master, conns in instances:
        nets = []
        for p in subckts[master][0]:
            if p in ("VDD", "VSS"):
                nets.append(p)
            elif p in ("VPW", "VNW"):
                nets.append(wells.bulk[name][p])
            elif p in conns:
                nets.append(conns[p])
            else:
                raise BlockError(f"{name} ({master}): pin {p} is not connected")
        out.append(f"X{name} {' '.join(nets)} {master}")
    for i, ring in enumerate(wells.rings):
        out.append(f"R{ring['model']}_{i} {ring['tie']} {ring['well']} {ring['model']} "
                   f"A={_um(ring['area'])}p P={_um(ring['perim'])}u")
    out.append(f"* physical cells: {len(physical)}; in the cell: "
               + "; ".join(f"{m} {', '.join(wells.local[m]) or 'none'}" for m in TAP_MODELS))
    out += [".ENDS", ""]
    return "\n".join(out)


def write_block_cdl(verilog, def_file, path, lib_cdl=LIB_CDL, top=DESIGN):
    path = Path(path)
    text = block_cdl(verilog, def_file, lib_cdl, top)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


# --------------------------------------------------------------------------- merged GDS

def check_merged_gds(gds, def_file, gds_dir=BUILD / "gds", top=DESIGN):
    """Problems of the merged GDS; empty when every placed master is a cell carrying,
    layer by layer, exactly the geometry of our built cell GDS, and the top cell
    instantiates each DEF component once."""
    layout = kdb.Layout()
    layout.read(str(gds))
    problems = []
    top_cell = layout.cell(top)
    if top_cell is None:
        return [f"{gds}: no top cell {top}"]
    info = read_def(def_file)
    masters = sorted({c.master for c in info.components})
    counts = {}
    for inst in top_cell.each_inst():
        name = inst.cell.name
        counts[name] = counts.get(name, 0) + inst.size()
    for m in masters:
        want = sum(1 for c in info.components if c.master == m)
        if counts.get(m, 0) != want:
            problems.append(f"{m}: {counts.get(m, 0)} instances in the GDS, {want} in the DEF")
        cell = layout.cell(m)
        if cell is None:
            problems.append(f"{m}: no such cell in the GDS")
            continue
        if cell.is_empty() or cell.bbox().empty():
            problems.append(f"{m}: empty cell in the GDS")
            continue
        ref = kdb.Layout()
        ref.read(str(master_gds(m, gds_dir)))
        rcell = ref.cell(m)
        layers = {(ref.get_info(i).layer, ref.get_info(i).datatype) for i in ref.layer_indexes()}
        for li in layout.layer_indexes():
            info_l = layout.get_info(li)
            if not kdb.Region(cell.begin_shapes_rec(li)).is_empty():
                layers.add((info_l.layer, info_l.datatype))
        for ln, dt in sorted(layers):
            a = _region(layout, cell, ln, dt)
            b = _region(ref, rcell, ln, dt)
            if not (a ^ b).is_empty():
                problems.append(f"{m}: layer {ln}/{dt} differs from {master_gds(m, gds_dir)}")
            ta, tb = _texts(layout, cell, ln, dt), _texts(ref, rcell, ln, dt)
            if ta != tb:
                problems.append(f"{m}: labels on {ln}/{dt} differ from {master_gds(m, gds_dir)}")
    return problems


def master_gds(master, gds_dir=BUILD / "gds"):
    """The built GDS a placed master must equal: gds_dir/<cell>.gds for a row cell, the
    macro's merged GDS beside it (gds_dir/../macro/<cell>/<cell>.gds, build.gds_path)."""
    cell = load_cell(master)
    if cell.macro:
        return gds_path(cell, Path(gds_dir).parent)
    return Path(gds_dir) / f"{master}.gds"


def _region(layout, cell, ln, dt):
    li = layout.find_layer(ln, dt)
    return kdb.Region() if li is None else kdb.Region(cell.begin_shapes_rec(li))


def _texts(layout, cell, ln, dt):
    li = layout.find_layer(ln, dt)
    if li is None:
        return []
    out = set()
    it = cell.begin_shapes_rec(li)
    while not it.at_end():
        if it.shape().is_text():
            t = it.shape().text.transformed(it.trans())
            out.add((t.string, t.x, t.y))
        it.next()
    # A set: a cell both placed in the block and held in a macro's GDS (apc_tap, the fill
    # cells) is read twice by the merge, which adds the second copy's shapes to the first;
    # the same label twice at one place is one label (shapes compare merged).
    return sorted(out)


# --------------------------------------------------------------------------- verification

def without_fill(gds, path, top=DESIGN, fills=FILL_CELLS):
    """The merged GDS with every fill instance removed: the routed block as it stands
    before the filler step. Returns the number of instances removed."""
    layout = kdb.Layout()
    layout.read(str(gds))
    top_cell = layout.cell(top)
    gone = [inst for inst in top_cell.each_inst() if inst.cell.name in fills]
    for inst in gone:
        inst.delete()
    opts = kdb.SaveLayoutOptions()
    opts.write_context_info = False
    opts.gds2_write_timestamps = False
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path), opts)
    return len(gone)


@dataclass
class LvsOutcome:
    """What the deck said, read from its database: the netlist comparison of the top
    circuit, and the errors it logged (port name mismatches among them)."""
    match: bool
    circuits_match: bool
    errors: list
    devices: dict


def lvs_outcome(lvs_result, run_dir):
    lvsdb = next(Path(run_dir).glob("*.lvsdb"))
    db = kdb.LayoutVsSchematic()
    db.read(str(lvsdb))
    statuses = [pair.status() == kdb.NetlistCrossReference.Match
                for pair in db.xref().each_circuit_pair()]
    # Error entries of the cross reference, as the database stores them: M(E B('...')).
    errors = [m.replace("\\'", "'") for m in re.findall(r"M\(E B\('(.*?)'\)\)", lvsdb.read_text())]
    return LvsOutcome(lvs_result.match, bool(statuses) and all(statuses), errors,
                      lvs_result.devices)


def verify_block(gds, cdl, run_dir, top=DESIGN):
    """The kit's DRC (--no_density) and its hierarchical LVS (--run_mode=deep, strict
    ports) on the merged GDS exactly as ORFS wrote it; the LVS once as the deck runs by
    default (parallel tap devices combined, A and P summed) and once with
    --no_parallel_res, where every merged ring is compared as a device of its own. The
    DRC also runs on the block without its fill cells (before fill)."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    # The kit's runners name their logs after the layout file: give it the top's name.
    merged = run_dir / f"{top}.gds"
    shutil.copyfile(gds, merged)
    drc = verify.run_drc(merged, top, run_dir / "drc", threads=len(os.sched_getaffinity(0)))
    bare = run_dir / "no_fill" / f"{top}.gds"
    without_fill(merged, bare, top)
    drc_no_fill = verify.run_drc(bare, top, run_dir / "drc_no_fill", threads=len(os.sched_getaffinity(0)))
    lvs = verify.run_lvs(merged, cdl, top, run_dir / "lvs", mode="deep")
    # Stricter: no parallel combination, so each merged ring is one device on each side
    # and its own A and P are compared (not only their sum per well).
    rings = verify.run_lvs(merged, cdl, top, run_dir / "lvs_rings", mode="deep",
                           options=("--no_parallel_res",))
    return (drc, drc_no_fill, lvs_outcome(lvs, run_dir / "lvs"),
            lvs_outcome(rings, run_dir / "lvs_rings"))


@dataclass
class BlockResult:
    flow_seconds: float
    merge_problems: list
    drc: object
    drc_no_fill: object
    lvs: LvsOutcome
    lvs_rings: LvsOutcome
    cdl: Path
    gds: Path
    rings: list
    gaps: list
    antenna: object = None     # apportion.antenna.AntennaCheck on the routed database


def build_and_verify(work=WORK, gds_dir=BUILD / "gds", typ_lib=None, design=DESIGN, extra=()):
    """Flow, merge check, fill check, block CDL, DRC and LVS; returns a BlockResult."""
    flow = run_flow(work, gds_dir, typ_lib, design=design, extra=extra)
    merge = check_merged_gds(flow.gds, flow.def_file, gds_dir, top=design)
    check = Path(work) / "check" / design
    cdl = write_block_cdl(flow.verilog, flow.def_file, check / f"{design}.cdl", top=design)
    rings = wells_and_rings(read_def(flow.def_file)).rings
    drc, drc_no_fill, lvs, lvs_rings = verify_block(flow.gds, cdl, check, top=design)
    antenna = check_block_antennas(check, odb=flow.results / "6_final.odb")
    return BlockResult(flow.seconds, merge, drc, drc_no_fill, lvs, lvs_rings, cdl, flow.gds,
                       rings, row_gaps(flow.def_file), antenna)


def main(argv=None):
    """python -m apportion.block [--design D] [--lib TYP.lib]: flow, merge check, DRC, LVS; summary."""
    import argparse
    import sys
    ap = argparse.ArgumentParser(prog="python -m apportion.block", description=main.__doc__)
    ap.add_argument("--lib", help="typical Liberty (default: libs.ref/apc_sg13g2/lib/...typ...)")
    ap.add_argument("--work", default=str(WORK), help="ORFS WORK_HOME (default build/flow)")
    ap.add_argument("--design", default=DESIGN, help=f"a design of flow/designs/ (default {DESIGN})")
    args = ap.parse_args(argv)
    try:
        kit.check()        # the kit named (APC_KIT) and installed, before the flow writes
    except kit.KitError as err:
        print(f"error: {err}", file=sys.stderr)
        return 2
    res = build_and_verify(Path(args.work), BUILD / "gds", args.lib, design=args.design)
    print(f"flow: {res.flow_seconds:.0f} s on {workers()} cores -> {res.gds}")
    print(f"merged GDS: " + ("our cells' geometry in every placed cell" if not res.merge_problems
                             else "; ".join(res.merge_problems)))
    print(f"rows: " + ("every site covered (fill complete)" if not res.gaps
                       else f"{len(res.gaps)} uncovered gaps {res.gaps[:5]}"))
    print(f"DRC (kit, --no_density): {res.drc.errors} errors {res.drc.by_rule or ''}")
    print(f"DRC before fill (fill instances removed): {res.drc_no_fill.errors} errors "
          f"{res.drc_no_fill.by_rule or ''}")
    print(f"LVS (kit, deep, strict ports) of the merged GDS as written against {res.cdl}: "
          f"{'match' if res.lvs.match else 'MISMATCH'} {res.lvs.errors or ''}")
    print(f"LVS, no tap combined (--no_parallel_res): "
          f"{'match' if res.lvs_rings.match else 'MISMATCH'} {res.lvs_rings.errors or ''}")
    print(f"antennas (OpenROAD check_antennas, {res.antenna.report}): {res.antenna.summary}")
    print(f"merged rings: " + ", ".join(f"{r['model']} {r['well']} A={_um(r['area'])} P={_um(r['perim'])}"
                                        for r in res.rings))
    ok = (not res.merge_problems and not res.gaps and res.drc.errors == 0 and res.lvs.match
          and res.lvs_rings.match and res.antenna.pins
          and not (res.antenna.net_violations or res.antenna.pin_violations))
    return 0 if ok else 1


if __name__ == "__main__":
    raise SystemExit(main())
