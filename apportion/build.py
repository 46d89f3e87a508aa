"""Layout stage: parameter set -> Magic Tcl -> Magic (batch) -> KLayout finish -> GDS.

Magic paints what its technology knows (Activ, GatPoly, Cont, Metal1, NWell, the ptap
ring with its Substrate marker, pins). The finish step adds what Magic cannot paint: the
template's pSD shapes (Magic's own pSD is replaced, so the pSD edges are exactly the ones
in rules.yaml) and the TEXT 63/0 `sub!` / `well` labels by which the kit's LVS deck
recognises the rings as ptap1 / ntap1 devices. Output is written to a temporary folder
and moved into place only when complete.
"""
import os
import shutil
import subprocess
import tempfile
from pathlib import Path

import klayout.db as kdb

from .cells import CellError
from .layout import plan
from .render import render
from .template import ROOT, template

BUILD = ROOT / "build"
from .kit import MAGICRC  # noqa: E402
LAYERS = {"pSD": (14, 0), "TEXT": (63, 0)}
DBU = 0.001


def magic_script(cell, gds_path):
    pl = plan(cell)
    return pl, render("cell.tcl.j2", cell=cell.name, paint=pl.paint, pins=pl.pins,
                      width=pl.width, height=template().height, gds=str(gds_path))


def gds_path(cell, build_dir=BUILD):
    """Where a cell's GDS is built: build/gds/<cell>.gds for a row cell (the engine's),
    build/macro/<cell>/<cell>.gds for a hard macro (the flow's merged GDS; kept out of
    build/gds, whose files are the flow's inputs)."""
    build_dir = Path(build_dir)
    if cell.macro:
        return build_dir / "macro" / cell.name / f"{cell.name}.gds"
    return build_dir / "gds" / f"{cell.name}.gds"


def build_cell(cell, out_dir=None):
    """Build one cell (its record) into out_dir (default build/gds); returns the GDS path.
    A set the layout cannot draw raises CellError before anything is written."""
    cell_name = cell.name
    if cell.macro:
        raise CellError(f"{cell_name}: a hard macro (flow/designs/{cell.macro}): the ORFS flow "
                        "lays it out (python -m apportion.macro), not the row engine")
    out_dir = Path(out_dir or BUILD / "gds")
    out_dir.mkdir(parents=True, exist_ok=True)
    tcl_dir = out_dir.parent / "tcl"
    tcl_dir.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory(prefix=f"{cell_name}.", dir=out_dir.parent) as tmp:
        raw = Path(tmp) / f"{cell_name}.magic.gds"
        pl, script = magic_script(cell, raw.name)  # Magic runs in tmp
        tcl = Path(tmp) / f"{cell_name}.tcl"
        tcl.write_text(script)
        run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(tcl)],
                             cwd=tmp, capture_output=True, text=True, timeout=300)
        if run.returncode != 0 or not raw.exists():
            raise RuntimeError(f"{cell_name}: Magic failed\n{run.stdout[-2000:]}\n{run.stderr[-2000:]}")
        final = Path(tmp) / f"{cell_name}.gds"
        finish(raw, final, pl)
        shutil.copy(tcl, tcl_dir / tcl.name)
        os.replace(final, out_dir / f"{cell_name}.gds")
    return out_dir / f"{cell_name}.gds"


def finish(raw, final, pl):
    layout = kdb.Layout()
    layout.read(str(raw))
    layout.dbu = DBU
    top = layout.cell(pl.cell)
    psd = layout.layer(*LAYERS["pSD"])
    text = layout.layer(*LAYERS["TEXT"])
    top.shapes(psd).clear()
    region = kdb.Region()
    for x0, y0, x1, y1 in pl.psd:
        region.insert(kdb.DBox(x0, y0, x1, y1).to_itype(DBU))
    top.shapes(psd).insert(region.merged())
    for label, x, y in pl.tap_labels:
        top.shapes(text).insert(kdb.DText(label, kdb.DTrans(x, y)))
    opts = kdb.SaveLayoutOptions()
    opts.write_context_info = False
    opts.gds2_write_timestamps = False   # same parameters, same bytes
    layout.write(str(final), opts)
