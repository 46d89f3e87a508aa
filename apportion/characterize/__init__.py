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

Sequential (TSPC) cells, on the same extracted netlists (characterize_sequential):
  sequential   what the cell's Verilog model says (state, next state, outputs), the
               stimulus plans, the storage nets found in the extracted netlist
  seqdeck      clocked decks: many trials in one transient, each from a set state
  clocked      CLK -> output NLDM arcs, clock energy per edge, CLK capacitance
  bisection    the pass/fail searches (criterion there)
  constraint   setup_rising / hold_rising of the data pins
  pulse        minimum CLK pulse widths
  capacitance, leakage   (their characterize_sequential) data pin capacitance, leakage

characterize_all(build_dir) extracts every cell (apportion.extract) and characterizes it
at every corner, one (cell, corner) job per worker process over all cores; it returns
{corner: {cell: result}} and writes build_dir/char/results.json. Units in the results:
ns, pF, pJ (internal energy), pW (leakage), um2, V, A.
"""
import json
import re
import os
import resource
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from pathlib import Path

from ..build import BUILD
from ..cells import row_library
from ..template import template
from . import capacitance, leakage, power, tie, timing
from .corners import CORNERS, kit_facts
from .circuit import context
from .sequential import is_sequential


def cell_width(gds, name):
    """Width (um) of the cell's prBoundary (189/4) in its GDS."""
    import klayout.db as kdb
    layout = kdb.Layout()
    layout.read(str(gds))
    return round(layout.cell(name).dbbox_per_layer(layout.layer(189, 4)).width(), 3)


def cell_size(cell, build_dir):
    """(width um, area um2): a row cell's prBoundary on the row height, a hard macro's die
    as the flow drew it (its merged GDS, build_dir/macro/<cell>/)."""
    if cell.macro:
        import klayout.db as kdb
        from ..build import gds_path
        layout = kdb.Layout()
        layout.read(str(gds_path(cell, build_dir)))
        box = layout.cell(cell.name).dbbox()
        return round(box.width(), 3), round(box.width() * box.height(), 6)
    width = cell_width(Path(build_dir) / "gds" / f"{cell.name}.gds", cell.name)
    return width, round(width * template().height, 6)


def _cpu():
    own, kids = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + kids.ru_utime + kids.ru_stime


def characterize_cell(cell, corner, build_dir=BUILD):
    """Everything we measure of one cell record at one corner (it must be extracted)."""
    cpu0, wall0 = _cpu(), time.perf_counter()
    name = cell.name
    ctx = context(cell, corner, build_dir)
    if is_sequential(cell):
        result = characterize_sequential(ctx)
        result["cpu_s"] = _cpu() - cpu0
        result["wall_s"] = time.perf_counter() - wall0
        return result
    width = cell_width(Path(build_dir) / "gds" / f"{name}.gds", name)
    result = {"cell": name, "corner": corner, "width": width,
              "area": round(width * template().height, 6),
              "footprint": cell.topology + ("" if cell.ring or not cell.devices else "_tapless"),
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


def characterize_sequential(ctx):
    """A sequential (TSPC) cell at one corner: clocked arcs, clock energy and CLK
    capacitance (clocked), setup/hold (constraint), minimum pulse widths (pulse), data
    pin capacitance and leakage per state (capacitance, leakage)."""
    from . import capacitance, clocked, constraint, leakage, pulse
    from .sequential import ff_var, liberty_expr, needs_statetable, statetable
    from .seqdeck import bench
    cell = ctx["record"]
    b = bench(ctx)
    m = b["machine"]
    width, area = cell_size(cell, ctx["build_dir"])
    clk = clocked.characterize(ctx)
    mpw_points = pulse.points(b, ctx)
    tables, found, _ = constraint.characterize(b, ctx, clk["arcs"], [p for *_, p in mpw_points])
    pins = capacitance.characterize_sequential(ctx, b, constraint.slews_of(ctx))
    pins[m.clock] = clk["clk_pin"]
    table = statetable(m) if needs_statetable(m) else None
    # outputs read the statetable's internal nodes, or an ff's variable and its complement
    functions = {o: liberty_expr(m, e) if table or not re.fullmatch(r"!?\w+", e)
                 else ff_var(e.lstrip("!")) + ("N" if e.startswith("!") else "")
                 for o, e in m.outputs.items()}
    return {"cell": cell.name, "corner": ctx["corner"]["corner"], "width": width,
            "area": area, "footprint": cell.topology, "macro": cell.macro,
            "sequential": cell.sequential, "clock": m.clock,
            "inputs": [p for p, k in cell.ports.items() if k == "input"],
            "outputs": list(m.outputs), "data_pins": list(m.inputs),
            "ff": [] if table else [{"var": ff_var(r), "next_state": liberty_expr(m, m.next_state[r])}
                                    for r in m.regs],
            "statetable": table,
            "functions": functions, "dynamic_outputs": list(m.dynamic),
            "arcs": clk["arcs"], "clock_power": clk["clock_power"],
            "output_power": clk["output_power"], "constraints": tables,
            "mpw": pulse.table(ctx, found, mpw_points), "pins": pins,
            "leakage": leakage.characterize_sequential(ctx, b),
            "clock_periods_ns": sorted(set(round(t, 6) for t in clk["periods"].values())),
            "search_runs": sum(r["runs"] for r in found.values())}


def _job(args):
    return characterize_cell(*args)


def row_cells():
    """The combinational row cells (the sequential ones are characterized too, see
    sequential_cells and characterize_sequential)."""
    return [c.name for c in row_library() if not is_sequential(c)]


def sequential_cells():
    return [c.name for c in row_library() if is_sequential(c)]


def workers():
    return len(os.sched_getaffinity(0))   # the cores `nproc` reports


def characterize_all(build_dir=BUILD, cells=None, corners=None, extract=True, skip=None,
                     progress=None):
    """Extract and characterize every cell record (default: the library) at every
    corner, in parallel; skip: {corner: cell names} left out there (a sample: CI's).
    progress(result, done, total): called as each (cell, corner) job ends (`make`'s
    running count). Returns {corner: {cell: result}}; also written to
    build_dir/char/results.json."""
    from ..extract import extract_all
    # the row cells (the merged library Liberty); the hard macros are characterized the
    # same way into their own Liberty files (cells=macros(), __main__.characterize_macros)
    cells = cells or row_library()
    corners = corners or [c.name for c in CORNERS]
    if extract:
        extract_all(build_dir, cells)
    for corner in corners:
        kit_facts(corner)
    # Longest jobs first (sequential cells, then more devices, more arcs), so the pool
    # ends together.
    skip = skip or {}
    jobs = sorted(((cell, c, build_dir) for c in corners for cell in cells
                   if cell.name not in skip.get(c, ())),
                  key=lambda j: (-_cost(j[0]), j[0].name, j[1]))
    done = []
    with ProcessPoolExecutor(workers()) as pool:
        for fut in as_completed([pool.submit(_job, j) for j in jobs]):
            done.append(fut.result())
            if progress:
                progress(done[-1], len(done), len(jobs))
    done.sort(key=lambda r: (r["corner"], r["cell"]))
    results = {c: {} for c in corners}
    for r in done:
        results[r["corner"]][r["cell"]] = r
    out = Path(build_dir) / "char"
    out.mkdir(parents=True, exist_ok=True)
    (out / "results.json").write_text(json.dumps(results, indent=1, sort_keys=True))
    return results


def _cost(cell):
    """A rough size of a cell's characterization: its fingers (0 for tap and fill), and
    for a sequential cell a thousand per transistor, the clocked transients and
    searches being many times longer than a combinational cell's arcs."""
    fingers = sum(r["nf"] for r in cell.roles.values())
    return fingers + (1000 * len(cell.devices) if is_sequential(cell) else 0)
