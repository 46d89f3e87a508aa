"""Interpolation error of the NLDM tables where they are least linear: at small loads.

Delay and transition are concave in the load below the kit's second load index, so a
table is checked there against fresh ngspice runs on the extracted netlist, not only at
the middle of its middle interval (apportion.characterize.check). Per combinational
cell and corner, every arc, the four kinds (cell_rise, cell_fall, rise_transition,
fall_transition), relative error |table - simulated| / simulated:

  first    at the middle slew interval's midpoint and the midpoint between the table's
           two smallest loads: the point tests/test_tables.py re-simulates;
  worst    the largest error over every slew interval's midpoint x every load interval's
           midpoint up to the kit's second load index (the loads added below it included);
  kit      at the middle slew interval's midpoint and the midpoint between the kit's
           first two loads, interpolated on the kit's load indices alone (the rows of our
           table at the kit's loads): what the table would give without the added loads.

write_report() writes reports/interpolation.md and .json (the figures targets.yaml reads),
in `make characterize` and `make`.
"""
import json
from pathlib import Path

from .. import runs
from ..build import BUILD
from ..template import ROOT
from ..views.liberty import interpolate, liberty_path, read_liberty, table
from .check import KINDS, midpoint
from .circuit import context
from .logic import arcs
from .timing import run_arc

REPORT = ROOT / "reports" / "interpolation.md"
LIMIT = 0.10            # the stated tolerance of a table against fresh simulation


def _simulated(raw):
    out = {}
    for m in raw.values():
        out[f"cell_{m['out_dir']}"] = m["delay"] * 1e9
        out[f"{m['out_dir']}_transition"] = m["trans"] * 1e9
    return out


def _error(expected, simulated):
    return abs(expected - simulated) / abs(simulated)


def cell_errors(lib, cell, corner, build_dir=BUILD):
    """The three figures (see the module doc) of every arc of the record `cell` at `corner`, from
    the read_liberty() tree `lib`: [{"arc", "first", "worst", "kit"}], each figure
    {"error", "kind", "slew", "load"} (worst kind), plus "first_kinds" {kind: error}."""
    name = cell.name
    ctx = context(cell, corner, build_dir)
    kit_loads = ctx["loads"]
    out = []
    for arc in arcs(ctx["record"]):
        pin, related = arc[1], arc[0]
        tabs = {k: table(lib, name, pin, related, k) for k in KINDS}
        i1, i2, _ = tabs["cell_rise"]
        mid_s = (len(i1) - 1) // 2
        small = [k for k in range(len(i2) - 1) if i2[k + 1] <= kit_loads[1] + 1e-12]
        points = {("first", mid_s, 0): (midpoint(i1, mid_s), midpoint(i2, 0)),
                  ("kit", mid_s, 0): (midpoint(i1, mid_s), midpoint(kit_loads, 0))}
        for s in range(len(i1) - 1):
            for k in small:
                points[("grid", s, k)] = (midpoint(i1, s), midpoint(i2, k))
        keys = sorted(points)
        raw = run_arc(ctx, arc, [(f"{t}_{s}_{k}", *points[(t, s, k)]) for t, s, k in keys])
        rows = [i2.index(l) for l in kit_loads]     # the kit's loads in our table
        figures = {}
        for t, s, k in keys:
            slew, load = points[(t, s, k)]
            sim = _simulated(raw[f"{t}_{s}_{k}"])
            for kind in KINDS:
                x1, x2, values = tabs[kind]
                if t == "kit":
                    expected = interpolate(x1, kit_loads, [[r[j] for j in rows] for r in values],
                                           slew, load)
                else:
                    expected = interpolate(x1, x2, values, slew, load)
                e = {"error": _error(expected, sim[kind]), "kind": kind, "slew": slew,
                     "load": load}
                name_ = "worst" if t == "grid" else t
                if t == "first":
                    figures.setdefault("first_kinds", {})[kind] = e["error"]
                if name_ not in figures or e["error"] > figures[name_]["error"]:
                    figures[name_] = e
        out.append({"arc": f"{related} -> {pin}", **figures})
    return out


def all_errors(build_dir=BUILD, lib_dir=None, names=None, corners=None):
    """{corner: {cell: cell_errors(...)}} for every combinational cell with arcs, one
    (corner, cell) job per worker process over all usable cores."""
    from concurrent.futures import ProcessPoolExecutor
    from ..cells import library
    from . import workers
    from .corners import CORNERS
    from .sequential import is_sequential
    cells = [c for c in library() if not is_sequential(c) and arcs(c)
             and (names is None or c.name in names)]
    corners = corners or [c.name for c in CORNERS]
    jobs = []
    for corner in corners:
        path = liberty_path(corner) if lib_dir is None else Path(lib_dir) / liberty_path(corner).name
        jobs += [(str(path), c, corner, build_dir) for c in cells]
    with ProcessPoolExecutor(workers()) as pool:
        done = list(pool.map(_cell_errors_job, jobs))
    out = {corner: {} for corner in corners}
    for (_, c, corner, _), errors in zip(jobs, done):
        out[corner][c.name] = errors
    return out


def _cell_errors_job(job):
    path, cell, corner, build_dir = job
    return cell_errors(read_liberty(Path(path).read_text()), cell, corner, build_dir)


def _pct(e):
    return f"{100 * e['error']:.1f} %"


def _at(e):
    return f"{e['kind']} at {e['slew'] * 1000:.1f} ps, {e['load'] * 1000:.2f} fF"


def row_lines(name, corner, arcs_):
    """The report's lines of one cell at one corner."""
    return [f"| {name} | {corner} | {a['arc']} | {_pct(a['first'])} | "
            f"{_pct(a['worst'])} | {_at(a['worst'])} | {_pct(a['kit'])} | "
            f"{_at(a['kit'])} |" for a in arcs_]


def cell_figures(arcs_):
    """The .json's figures of one cell at one corner: the largest of each kind over its
    arcs (4 significant digits) and how many of its arcs are over LIMIT (unrounded)."""
    out = {k: float(f"{max(a[k]['error'] for a in arcs_):.4g}") for k in ("first", "worst", "kit")}
    out["over"] = sum(1 for a in arcs_ if max(a["first"]["error"], a["worst"]["error"]) > LIMIT)
    return out


def rows_of(errors):
    """{(corner, cell): {"lines", "figures"}} of all_errors' result, in its order: the rows
    the report and the .json are written from (apportion.regen keeps the rows of cells
    not simulated again)."""
    return {(corner, name): {"lines": row_lines(name, corner, arcs_), "figures": cell_figures(arcs_)}
            for corner, cells in errors.items() for name, arcs_ in cells.items()}


def report_text(errors, run=None):
    return report_from_rows(rows_of(errors), run)


def report_from_rows(rows, run=None):
    lines = ["# Interpolation error of the NLDM tables at small loads", "",
             runs.line(run or runs.record("make characterize", "typ, slow, fast")), "",
             "Generated by `python -m apportion characterize` (apportion/characterize/tables.py); "
             "do not edit.", "",
             "Relative error |table - simulated| / simulated of bilinear interpolation in the "
             "committed Liberty against a fresh ngspice run of the extracted netlist, the worst "
             "of cell_rise, cell_fall, rise_transition, fall_transition. *first*: at the middle "
             "slew interval and the midpoint of the two smallest load indices (the point "
             "tests/test_tables.py re-simulates). *worst below the kit's 2nd load*: over every "
             "slew interval and every load interval up to the kit's second load index. "
             "*kit loads only*: at the middle slew interval and the midpoint of the kit's first "
             "two loads, interpolated on the kit's load indices alone, as the table was before "
             "the loads below the kit's second one were added "
             f"(apportion/characterize/timing.py, EXTRA_LOAD_FRACTIONS). Limit {LIMIT:.0%}.", "",
             "| cell | corner | arc | first | worst below the kit's 2nd load | where | "
             "kit loads only | where |",
             "|---|---|---|---|---|---|---|---|"]
    over = []
    for (corner, name), row in rows.items():
        lines += row["lines"]
        over += [f"{name} {corner}"] * row["figures"]["over"]
    lines += ["", "Over the limit with the loads as written: "
              + (", ".join(over) if over else "none") + ".", ""]
    return "\n".join(lines)


def figures_json(errors):
    return json_from_rows(rows_of(errors))


def json_from_rows(rows):
    """The report's figures for targets.yaml (reports/interpolation.json): the largest
    error at the first-interval point and below the kit's second load over every cell and
    corner, and per corner and cell the three figures (4 significant digits), how many of
    its arcs are over the limit, and (apportion.regen) the hash of the inputs of its Liberty group."""
    cells = {}
    for (corner, name), row in rows.items():
        cells.setdefault(corner, {})[name] = row["figures"]
    every = [v for by_cell in cells.values() for v in by_cell.values()]
    return json.dumps({"max_first": max(v["first"] for v in every),
                       "max_worst": max(v["worst"] for v in every),
                       "cells": cells}, indent=1, sort_keys=True) + "\n"


def write_report(build_dir=BUILD, path=REPORT, run=None, **kw):
    """reports/interpolation.md and .json; returns the .md path. run: the record of the
    run it is part of (runs.record; default: this call's)."""
    run = run or runs.record("make characterize", "typ, slow, fast")
    errors = all_errors(build_dir, **kw)
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(report_text(errors, run))
    Path(path).with_suffix(".json").write_text(figures_json(errors))
    return Path(path)
