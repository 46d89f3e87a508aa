"""What every committed figure of a cell was computed from, as one hash per row (issue 17).

A figure is simulated again only when the hash of its inputs differs from the one its
committed row records; the merged files (the Liberty of a corner, reports/dividers.md and
.json, reports/wires.md and .json, reports/interpolation.md and .json) are then written
from the rows, kept and new, exactly as a full run writes them. `tests/test_inputs.py`
computes every committed row's hash from the tests' fresh build and fails naming the cell
and the file when one differs (a stale row).

Each hash is SHA-256 (the first 16 hex digits) over a list of named parts, each part's
name and length before its bytes. What goes into each, and why:

  record(cell)     the cell record as read (apportion.cells.read_cell: topology, ring,
                   roles with w and nf, ports, function, sequential model, dynamic nodes,
                   state, mirror, ...; not the path it was read from): a width changed in
                   cells/<cell>.yaml changes it even before anything is rebuilt; comments
                   and the file's layout do not.
  netlist(cell)    the bytes of build_dir/pex/<cell>.spice, the Magic-extracted netlist
                   (devices and parasitic C, canonical order: apportion.extract): every
                   change to the layout that the simulator can see.
  corner(c)        the corner (name, model section, VDD, temperature) and the bytes of the
                   kit's MOS model files that section reads (cornerMOSlv.lib,
                   sg13g2_moslv_mod.lib, sg13g2_moslv_parm.lib, sg13g2_moslv_stat.lib).
  templates        the bytes of the deck templates the stage renders (templates/char_*).

  liberty(cell, corner)   record, netlist, corner, the characterization decks (every
                   templates/char_*.sp.j2 but the divider and I/Q benches), the Liberty
                   template (liberty.lib.j2: it writes the group) and the kit's Liberty of
                   that corner (the header we copy, the slew and load indices). The
                   interpolation rows (reports/interpolation.*) of the cell and corner take
                   the same hash: they are the group's tables against fresh runs of the
                   same netlist.
  divider(cell)    record, netlist (the kit's flip-flop: the kit's spice netlist, or its
                   Magic-extracted netlist for sg13g2_dfrbp_1_pex), the cell's Verilog
                   model (what the fmax criterion compares with), the divider deck
                   (char_divider.sp.j2), the kit's stdcell spice (the clock drivers and the
                   loads are the kit's inverters), corners typ and slow, and the bench's
                   criterion and search constants (divider.CRITERION: settling, window,
                   swing margins, sample point, grids, bisection steps, table frequencies).
                   The chain row (reports/dividers.json `chain`) hashes apc_tspc23's hash
                   under the stage name "chain".
  wires(cell)      record and the bytes of the cell's GDS (build_dir/gds/<cell>.gds; the
                   dates in its BGNLIB/BGNSTR records zeroed, see gds()): the wires are
                   measured on the built layout and its placement plan.
  datasheet(cell)  the GDS, the cell's Liberty groups at the three corners as committed,
                   the kit's Liberty at the three corners (the kit cell's area and
                   figures beside ours), doc/twins.json, for a clocked cell its divider row and the kit
                   flip-flop's, for a hard macro its doc/<cell>_bench.json: everything the
                   page is drawn from.
  twins            the kit's GDS and spice of the stdcells, the characterization decks,
                   the three corners, and the liberty hashes of our tie cells (whose
                   level curves the table holds).

Not in any hash: the Python code of the stages. A change to how a figure is computed
(a criterion, a search, a measurement) is regenerated in full: `python -m apportion
<stage> --full` (or `make ... FULL=1`), which ignores the committed rows.
"""
import dataclasses
import hashlib
import json
from functools import lru_cache
from pathlib import Path

from .build import BUILD
from .kit import MODELS, STDCELL_GDS, STDCELL_SPICE
from .template import ROOT

TEMPLATES = ROOT / "templates"
LIB_DIR = ROOT / "libs.ref" / "apc_sg13g2"
LIB_INPUTS = LIB_DIR / "lib" / "inputs.json"          # the Liberty groups' hashes
DATASHEET_INPUTS = LIB_DIR / "doc" / "inputs.json"    # the datasheets' hashes
MODEL_FILES = ("cornerMOSlv.lib", "sg13g2_moslv_mod.lib", "sg13g2_moslv_parm.lib",
               "sg13g2_moslv_stat.lib")
CHAR_DECKS = ("char_arc.sp.j2", "char_capacitance.sp.j2", "char_clocked.sp.j2",
              "char_leakage.sp.j2", "char_seq_leakage.sp.j2", "char_seq_levels.sp.j2",
              "char_setup.sp.j2", "char_tie.sp.j2", "char_vectors.sp.j2")


class InputError(RuntimeError):
    """An input of a hash is missing (a cell not built or not extracted)."""


def digest(parts):
    """SHA-256 over [(name, bytes or str)], each name and length before its bytes; the
    first 16 hex digits."""
    h = hashlib.sha256()
    for name, data in parts:
        data = data.encode() if isinstance(data, str) else bytes(data)
        h.update(f"{name}\0{len(data)}\0".encode())
        h.update(data)
    return h.hexdigest()[:16]


def _read(path):
    path = Path(path)
    if not path.exists():
        raise InputError(f"no {path}")
    return path.read_bytes()


@lru_cache(maxsize=None)
def _file(path):
    return _read(path)


def record(cell):
    """The record as read, without the path it was read from (see the module doc)."""
    data = {f.name: getattr(cell, f.name) for f in dataclasses.fields(cell) if f.name != "source"}
    return json.dumps(data, sort_keys=True, default=repr)


def netlist(name, build_dir=BUILD):
    return _read(Path(build_dir) / "pex" / f"{name}.spice")


def gds(cell, build_dir=BUILD):
    """The bytes of the cell's GDS with the dates of its BGNLIB and BGNSTR records zeroed:
    the flow's merged GDS of a hard macro carries the time it was written, which is not
    an input of anything drawn from it (two builds of the same source differ there
    alone)."""
    import struct
    from .build import gds_path
    data = bytearray(_read(gds_path(cell, build_dir)))
    i = 0
    while i + 4 <= len(data):
        n = struct.unpack(">H", data[i:i + 2])[0]
        if n < 4:
            break
        if data[i + 2] in (0x01, 0x05):           # BGNLIB, BGNSTR: 12 int16 of dates
            data[i + 4:i + n] = bytes(n - 4)
        i += n
    return bytes(data)


@lru_cache(maxsize=None)
def corner(name):
    from .characterize.corners import BY_NAME
    c = BY_NAME[name]
    return digest([("corner", f"{c.name} {c.section} {c.vdd!r} {c.temp!r}")]
                  + [(f, _file(MODELS / f)) for f in MODEL_FILES])


def templates(names):
    return [(n, _file(TEMPLATES / n)) for n in names]


@lru_cache(maxsize=None)
def _kit_liberty(name):
    from .characterize.corners import kit_lib_path
    return digest([("kit liberty", _file(kit_lib_path(name)))])


def liberty(cell, corner_name, build_dir=BUILD):
    """The hash of a cell's Liberty group at one corner (module doc)."""
    return digest([("stage", "liberty"), ("record", record(cell)),
                   ("netlist", netlist(cell.name, build_dir)), ("corner", corner(corner_name)),
                   ("kit liberty", _kit_liberty(corner_name))]
                  + templates(CHAR_DECKS + ("liberty.lib.j2",)))


def divider(name, build_dir=BUILD, cell_record=None):
    """The hash of a divider-bench row (module doc): our cells and the kit's flip-flop
    (sg13g2_dfrbp_1 from the kit's spice, sg13g2_dfrbp_1_pex extracted). cell_record:
    the cell's record (default: cells/<name>.yaml)."""
    from .characterize import divider as dv
    parts = [("stage", "divider"), ("criterion", json.dumps(dv.criterion(), sort_keys=True))]
    if name == dv.KIT_DFF:
        parts.append(("kit lef", _file(dv.KIT_LEF)))
    elif name == dv.KIT_DFF_PEX:
        parts += [("netlist", _read(Path(build_dir) / "pex" / "kit" / f"{dv.KIT_DFF}.spice")),
                  ("kit lef", _file(dv.KIT_LEF))]
    else:
        from .cells import load_cell
        from .views.verilog import module_text
        cell = cell_record or load_cell(name)
        parts += [("record", record(cell)), ("netlist", netlist(name, build_dir)),
                  ("model", module_text(cell))]
    parts += [("kit spice", _file(STDCELL_SPICE))]
    parts += [(f"corner {c}", corner(c)) for c in dv.CORNERS]
    return digest(parts + templates(("char_divider.sp.j2",)))


def chain(build_dir=BUILD, cell_record=None):
    """The hash of the chain rows (two apc_tspc23; cell_record: a damaged record in place
    of the library's)."""
    return digest([("stage", "chain"),
                   ("cell", divider("apc_tspc23", build_dir, cell_record=cell_record))])


def wires(cell, build_dir=BUILD):
    return digest([("stage", "wires"), ("record", record(cell)), ("gds", gds(cell, build_dir))])


def datasheet(cell, build_dir=BUILD, lib_dir=LIB_DIR / "lib", doc_dir=LIB_DIR / "doc",
              dividers=None):
    """The hash of a cell's datasheet page (module doc); the Liberty, twins and bench
    files as they are in lib_dir / doc_dir (written before the pages are drawn)."""
    from .characterize.corners import CORNERS
    from .characterize import divider as dv
    from .views.liberty import cell_groups, liberty_path, macro_liberty_path
    parts = [("stage", "datasheet"), ("gds", gds(cell, build_dir)),
             ("twins", _read(Path(doc_dir) / "twins.json"))]
    parts += [(f"kit liberty {c.name}", _kit_liberty(c.name)) for c in CORNERS]
    for c in CORNERS:
        path = (macro_liberty_path(cell.name, c.name, lib_dir) if cell.macro
                else liberty_path(c.name, lib_dir))
        groups = cell_groups(_read(path).decode())[1]
        if cell.name not in groups:
            raise InputError(f"{path}: no group of {cell.name}")
        parts.append((f"liberty {c.name}", groups[cell.name]))
    if cell.macro:
        parts.append(("bench", _read(Path(doc_dir) / f"{cell.name}_bench.json")))
    if cell.sequential or cell.macro:
        rows = (dividers or json.loads(_read(dv.FIGURES)))["cells"]
        for n in (cell.name, dv.KIT_DFF, dv.KIT_DFF_PEX):
            parts.append((f"divider {n}", json.dumps(rows.get(n), sort_keys=True)))
    return digest(parts)


def twins(build_dir=BUILD):
    from .characterize.corners import CORNERS
    from .characterize import tie
    from .cells import library
    parts = [("stage", "twins"), ("kit gds", _file(STDCELL_GDS)), ("kit spice", _file(STDCELL_SPICE))]
    parts += [(f"corner {c.name}", corner(c.name)) for c in CORNERS]
    parts += [(f"kit liberty {c.name}", _kit_liberty(c.name)) for c in CORNERS]
    for cell in library():
        if tie.tie_pin(cell):
            parts += [(f"tie {cell.name} {c.name}", liberty(cell, c.name, build_dir)) for c in CORNERS]
    return digest(parts + templates(CHAR_DECKS))


# --- the side files --------------------------------------------------------------

def read_json(path):
    path = Path(path)
    return json.loads(path.read_text()) if path.exists() else {}


def write_json(path, data):
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(json.dumps(data, indent=1, sort_keys=True) + "\n")
    return Path(path)


def say(stage, text):
    """One progress line of `make` (python -m apportion all): '<stage>: <text>'."""
    print(f"{stage}: {text}", flush=True)
