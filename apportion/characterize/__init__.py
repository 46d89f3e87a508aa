"""Characterization of the row cells on their extracted netlists, with ngspice.

One module per measurement kind, each rendering its deck from templates/char_*.sp.j2:
  timing       NLDM delays and transitions of combinational arcs (also the charges for power)
  power        internal energy per transition, from the timing transients
  capacitance  input pin capacitance
  leakage      leakage power per input state
  tie          the tie cells' DC output level under a stated load
  ngspice      the runner; corners: the three corners and what we read from the kit Liberty;
  circuit      what the decks of one (cell, corner) share; check: table vs fresh simulation,
               OpenSTA; bench: characterization time against a kit-inverter transient

characterize_all(build_dir) extracts every row cell (apportion.extract; sequential
cells are left out, see row_cells) and characterizes it at every corner, one
(cell, corner) job per worker process over all cores; it returns {corner: {cell:
result}} and writes build_dir/char/results.json. Units in the results:
ns, pF, pJ (internal energy), pW (leakage), um2, V, A.
"""
import json
import os
import resource
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from ..build import BUILD
from ..cells import cell_names
from ..template import template
from . import capacitance, leakage, power, tie, timing
from .corners import CORNERS, kit_facts
from .circuit import context


def cell_width(gds, name):
    """Width (um) of the cell's prBoundary (189/4) in its GDS."""
    import klayout.db as kdb
    layout = kdb.Layout()
    layout.read(str(gds))
    return round(layout.cell(name).dbbox_per_layer(layout.layer(189, 4)).width(), 3)


def _cpu():
    own, kids = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + kids.ru_utime + kids.ru_stime


def characterize_cell(name, corner, build_dir=BUILD):
    """Everything we measure of one cell at one corner (the cell must be extracted)."""
    cpu0, wall0 = _cpu(), time.perf_counter()
    ctx = context(name, corner, build_dir)
    cell = ctx["record"]
    width = cell_width(Path(build_dir) / "gds" / f"{name}.gds", name)
    result = {"cell": name, "corner": corner, "width": width,
              "area": round(width * template().height, 6),
              "footprint": cell.topology + ("" if cell.ring or not cell.stages else "_tapless"),
              "function": dict(cell.function),
              "inputs": [p for p, k in cell.ports.items() if k == "input"],
              "outputs": [p for p, k in cell.ports.items() if k == "output"]}
    arcs = timing.characterize(ctx)
    result["power"] = power.characterize(arcs)
    result["arcs"] = [{k: v for k, v in a.items() if k != "raw"} for a in arcs]
    result["pins"] = capacitance.characterize(ctx)
    result["leakage"] = leakage.characterize(ctx)
    if tie.tie_pin(cell):
        result["tie"] = tie.check(ctx)
    result["cpu_s"] = _cpu() - cpu0
    result["wall_s"] = time.perf_counter() - wall0
    return result


def _job(args):
    return characterize_cell(*args)


def row_cells():
    """The cells characterized here: every cell but sequential ones (those need clock,
    setup/hold and state-dependent arcs, which this package does not measure)."""
    from ..cells import load_cell
    return [n for n in cell_names() if not getattr(load_cell(n), "sequential", "")]


def workers():
    return len(os.sched_getaffinity(0))   # the cores `nproc` reports


def characterize_all(build_dir=BUILD, names=None, corners=None, extract=True):
    """Extract and characterize every cell at every corner, in parallel.

    Returns {corner: {cell: result}}; also written to build_dir/char/results.json."""
    from ..extract import extract_all
    names = names or row_cells()
    corners = corners or [c.name for c in CORNERS]
    if extract:
        extract_all(build_dir, names)
    for corner in corners:
        kit_facts(corner)
    # Longest jobs first (more devices, more arcs), so the pool ends together.
    jobs = sorted(((n, c, build_dir) for c in corners for n in names),
                  key=lambda j: (-_cost(j[0]), j[0], j[1]))
    with ProcessPoolExecutor(workers()) as pool:
        done = list(pool.map(_job, jobs))
    results = {c: {} for c in corners}
    for r in done:
        results[r["corner"]][r["cell"]] = r
    out = Path(build_dir) / "char"
    out.mkdir(parents=True, exist_ok=True)
    (out / "results.json").write_text(json.dumps(results, indent=1, sort_keys=True))
    return results


def _cost(name):
    """A rough size of a cell's characterization: its fingers (0 for tap and fill)."""
    from ..cells import load_cell
    return sum(r["nf"] for r in load_cell(name).roles.values())
