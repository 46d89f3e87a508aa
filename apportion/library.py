"""The library as a whole: build every cell, verify it, write the report.

verify_cell runs, for one built cell, the kit's DRC (tapless cells also inside a
tap | cell | tap frame, since alone they have no tie by design), the kit's LVS against the
topology CDL, the ring check, the layer check and the kit-likeness XOR.
"""
import json
import os
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from . import arrays, checks, runs, verify
from .antenna import pin_antenna, um2
from .build import BUILD, build_cell
from .cells import load_cell, row_library
from .netlist import cdl
from .template import ROOT, template

REPORT = ROOT / "reports" / "cells.md"
TAP_CELL = "apc_tap"


def workers():
    """The cores this process may use (what `nproc` reports), not the machine's total."""
    return len(os.sched_getaffinity(0))


def build_all(cells=None, out=BUILD):
    """GDS and CDL of every cell record (default: the row cells), built in parallel; a
    hard macro named in `cells` is built by its flow (apportion.macro.build_gds) after
    the row cells it places."""
    cells = cells or row_library()
    out = Path(out)
    (out / "cdl").mkdir(parents=True, exist_ok=True)
    rows = [c for c in cells if not c.macro]
    with ProcessPoolExecutor(workers()) as pool:
        paths = dict(zip((c.name for c in rows), pool.map(build_cell, rows, [out / "gds"] * len(rows))))
    from .macro import build_gds
    for cell in cells:
        if cell.macro:
            paths[cell.name] = build_gds(cell, out)
    for cell in cells:
        (out / "cdl" / f"{cell.name}.cdl").write_text(cdl(cell))
    return paths


def tapless_names():
    return [c.name for c in row_library() if not c.ring and has_devices(c)]


def has_devices(cell):
    return bool(cell.devices) or cell.ring


def verify_cell(cell, out=BUILD):
    out = Path(out)
    name = cell.name
    gds = out / "gds" / f"{name}.gds"
    run = out / "runs" / name
    result = {"cell": name}
    drc = verify.run_drc(gds, name, run / "drc")
    result["drc_alone"] = drc.by_rule
    if cell.devices and not cell.ring:
        framed = out / "runs" / name / f"{name}_framed.gds"
        top = arrays.tapless_rows({name: gds, TAP_CELL: out / "gds" / f"{TAP_CELL}.gds"},
                                  TAP_CELL, [name], framed, top_name=f"{name}_framed")
        drc = verify.run_drc(framed, top, run / "drc_framed")
        result["drc_context"] = "between apc_tap cells"
    result["drc_errors"] = drc.errors
    result["drc_rules"] = drc.by_rule
    if has_devices(cell):
        lvs = verify.run_lvs(gds, out / "cdl" / f"{name}.cdl", name, run / "lvs")
        result["lvs"] = "match" if lvs.match else "MISMATCH"
        result["lvs_devices"] = lvs.devices
    else:
        result["lvs"] = "n/a (no devices)"
    ring = checks.ring_check(gds, name, cell.ring)
    layers = checks.layer_check(gds, name)
    kit = checks.kit_likeness(gds, name)
    pins = checks.pin_check(gds, name)
    result["pins"] = "on tracks" if pins.ok else "; ".join(pins.problems)
    result["ring"] = ("closed" if cell.ring else "none (tapless)") if ring.ok else "; ".join(ring.problems)
    result["layers"] = "ok" if layers.ok else "; ".join(layers.problems)
    result["kit_equal"] = kit.problems
    if cell.mirror:
        from .symmetry import symmetry
        result["mirror"], result["mirror_pairs"] = symmetry(cell, gds)
    result["width"] = _width(gds, name)
    area = pin_antenna(gds, name)
    result["antenna_gate"] = {p: um2(area[p]["gate"]) for p, kind in cell.ports.items()
                              if kind == "input"}
    return result


def _width(gds, name):
    import klayout.db as kdb
    layout = kdb.Layout()
    layout.read(str(gds))
    return round(layout.cell(name).dbbox_per_layer(layout.layer(189, 4)).width(), 3)


def verify_arrays(out=BUILD):
    out = Path(out)
    gds = {c.name: out / "gds" / f"{c.name}.gds" for c in row_library()}
    results = {}
    top, cells, pairs = arrays.abutment_array(gds, out / "arrays" / "abut.gds")
    drc = verify.run_drc(out / "arrays" / "abut.gds", top, out / "runs" / top)
    results[top] = {"cells": cells, "pairs": pairs, "drc_errors": drc.errors, "drc_rules": drc.by_rule}
    top = arrays.tapless_rows(gds, TAP_CELL, tapless_names(), out / "arrays" / "tapless.gds")
    drc = verify.run_drc(out / "arrays" / "tapless.gds", top, out / "runs" / top)
    results[top] = {"drc_errors": drc.errors, "drc_rules": drc.by_rule}
    return results


GAP_SITES = (1, 2, 3)


def fill_sites():
    """The fill cells and their widths in sites: what the flow's filler places."""
    return {c.name: c.sites for c in row_library() if not has_devices(c)}


def verify_gap(gap_sites, filled, out=BUILD, sample=False):
    """Kit DRC of every ordered pair of ringed cells (both orientations, rows stacked and
    mirrored) with `gap_sites` empty sites between neighbours, or those sites filled.
    sample: each ringed cell in each orientation once on either side of a gap (32 pairs
    instead of 1024: what `make test` re-checks of `make`'s every-pair rows)."""
    out = Path(out)
    ringed = [c.name for c in row_library() if c.ring]
    fills = fill_sites() if filled else None
    gds = {n: out / "gds" / f"{n}.gds" for n in ringed + sorted(fills or {})}
    kind = "filled" if filled else "empty"
    path = out / "arrays" / f"gap{gap_sites}_{kind}{'_sample' if sample else ''}.gds"
    top, cells, pairs = arrays.gap_rows(gds, ringed, gap_sites, path, fills, sample=sample)
    drc = verify.run_drc(path, top, out / "runs" / top)
    return {"gap": gap_sites, "kind": kind, "cells": cells, "pairs": pairs,
            "fill": arrays.fill_for(gap_sites, fills) if fills else [],
            "drc_errors": drc.errors, "drc_rules": drc.by_rule}


def verify_all(out=BUILD, gap_sample=False):
    """Every row cell, the arrays and the gap rows (gap_sample: their sample, see
    verify_gap) verified; also written to out/results.json."""
    records = row_library()
    run = runs.record("make verify" + (" (CI's gap sample)" if gap_sample else ""))   # the tree it starts on
    with ProcessPoolExecutor(workers()) as pool:
        # The long DRC runs (arrays, gap rows) first, so the cells fill the pool beside them.
        gap_jobs = [pool.submit(verify_gap, g, filled, out, gap_sample)
                    for g in GAP_SITES for filled in (False, True)]
        array_job = pool.submit(verify_arrays, out)
        cells = list(pool.map(verify_cell, records, [out] * len(records)))
        array_results = array_job.result()
        gaps = [j.result() for j in gap_jobs]
    results = {"cells": cells, "arrays": array_results, "gaps": gaps, "run": run}
    (Path(out) / "results.json").write_text(json.dumps(results, indent=1, sort_keys=True))
    return results


def report_text(results):
    h = template().height
    lines = ["# Row cells: size and verification",
             "",
             runs.line(results.get("run") or runs.record("make verify")),
             "",
             "Regenerated by `make` from the last build (`python -m apportion report`); "
             "DRC is the kit's `run_drc.py --no_density` (its density rules, a whole chip's "
             "fill figures that a cell cannot meet, are not checked), LVS the kit's `run_lvs.py` "
             "against the topology CDL, the ring check our own.",
             "",
             "| cell | W x H (um) | area (um2) | antenna gate area per input (um2) | DRC errors "
             "| LVS | ring check |",
             "|---|---|---|---|---|---|---|"]
    for r in results["cells"]:
        drc = str(r["drc_errors"])
        if r.get("drc_context"):
            alone = ", ".join(f"{k} {v}" for k, v in r["drc_alone"].items()) or "none"
            drc += f" ({r['drc_context']}; alone: {alone})"
        lvs = r["lvs"]
        if r.get("lvs_devices"):
            lvs += " (" + ", ".join(f"{v} {k}" for k, v in r["lvs_devices"].items()) + ")"
        ring = r["ring"] if r["layers"] == "ok" else f"{r['ring']}; {r['layers']}"
        order = list(load_cell(r["cell"]).ports)      # the topology's order, also from a sorted results.json
        gate = ", ".join(f"{p} {a}" for p, a in sorted(r.get("antenna_gate", {}).items(),
                                                        key=lambda kv: order.index(kv[0]))) or "-"
        lines.append(f"| {r['cell']} | {r['width']:.2f} x {h:.2f} | {r['width'] * h:.2f} | "
                     f"{gate} | {drc} | {lvs} | {ring} |")
    lines += ["", "| array | DRC errors |", "|---|---|"]
    for top, r in results["arrays"].items():
        extra = f" ({r['cells']} cells, {r['pairs']} distinct abutting pairs)" if "pairs" in r else ""
        lines.append(f"| {top}{extra} | {r['drc_errors']} |")
    lines += area_table(results)
    lines += gap_table(results["gaps"])
    kit = [f"{r['cell']}: {', '.join(r['kit_equal'])}" for r in results["cells"] if r["kit_equal"]]
    lines += ["", "Kit likeness (XOR of Activ, GatPoly, Metal1 against every cell of sg13g2_stdcell.gds): "
              + ("no cell equals a kit cell." if not kit else "; ".join(kit)), ""]
    return "\n".join(lines)


def area_table(results):
    """Area against the kit's cell of the same function and drive (SPEC.md fig.*-area: at most 2.0x),
    and for a cell above that, what sets its width."""
    from .cells import load_cell
    from .layout import place
    tpl = template()
    fig = figures(results)
    pitch, keep = tpl.t["column_pitch"], tpl.edge_keepout
    n_max = round(tpl.t["nmos_top"] - tpl.nmos_bottom_min, 3)
    lines = ["", "Area against the kit's cell of the same function and drive (`reports/cells.json`; "
             "the row is 5.04 um against the kit's 3.78 um, 1.33x of any ratio). Columns "
             f"(diffusion and gate alternating) are {pitch} um apart (V1.a + V1.b: Via1 in "
             f"neighbouring columns on one track keep V1.b; Metal1 strips 0.22 + M1.b fit), the "
             f"outer diffusion contacts {keep + tpl.r['Cnt.c'] + tpl.r['Cnt.a'] / 2:.3f} um from "
             f"the cell edge (edge keep-out {keep} um = pSD.a/2 + pSD.d from the ptap side bar, "
             "+ Cnt.c + Cnt.a/2), the width rounded up to whole 0.48 um sites.", "",
             "| cell | area (um2) | kit cell area (um2) | ratio | what sets the width |",
             "|---|---|---|---|---|"]
    for cell, ratio in sorted(fig["area_ratio"].items()):
        why = "-"
        if ratio > 2.0:
            rec = load_cell(cell)
            placed = place(rec)
            ncols = max(c for cols in placed.values() for c in cols) + 2
            nf = max(rec.roles[d.role]["nf"] for d in rec.devices if d.type == "nmos")
            why = (f"{ncols} columns (one Activ strip per row, every diffusion shared); the "
                   f"largest NMOS role needs nf = {nf}: an NMOS finger is at most {n_max} um "
                   "between the ptap rail (Gat.c + Gat.d, pSD.j) and the ring gap (Cnt.e + "
                   "gate pad + Gat.d to the ptap bar)")
        lines.append(f"| {cell} | {fig['area_um2'][cell]:.2f} | {fig['kit_area_um2'][cell]:.2f} | "
                     f"{ratio:.3f} | {why} |")
    return lines


def gap_table(gaps):
    """The gap DRC table: empty and filled gaps of whole sites between ringed cells."""
    by = {(r["gap"], r["kind"]): r for r in gaps}
    some = gaps[0]
    lines = ["", "Gaps between ringed cells: every ordered pair of ringed cells, both orientations "
             f"({some['cells']} cells, {some['pairs']} distinct neighbouring pairs), "
             "rows stacked and mirrored in Y as in a placed block, a Metal1 rail along every "
             "row edge as the power grid draws it, the gap left empty or filled as the "
             "flow's filler fills it. Fill is mandatory: an empty gap of any "
             "of these widths fails the kit DRC.", "",
             "| gap (sites) | empty: DRC errors | filled with | filled: DRC errors |",
             "|---|---|---|---|"]
    for g in sorted({r["gap"] for r in gaps}):
        e, f = by[(g, "empty")], by[(g, "filled")]
        lines.append(f"| {g} | {_drc_cell(e)} | {' + '.join(f['fill'])} | {_drc_cell(f)} |")
    return lines


def _drc_cell(r):
    rules = ", ".join(f"{k} {v}" for k, v in r["drc_rules"].items())
    return f"{r['drc_errors']} ({rules})" if rules else str(r["drc_errors"])


from .kit import STDCELL_LEF as KIT_LEF  # noqa: E402


def kit_areas():
    """{kit cell: area um2} from the kit's LEF SIZE lines."""
    import re
    text = KIT_LEF.read_text()
    return {m.group(1): round(float(m.group(2)) * float(m.group(3)), 4) for m in
            re.finditer(r"^MACRO (\S+)\n(?:.*\n)*?\s*SIZE ([\d.]+) BY ([\d.]+)", text, re.M)}


def figures(results):
    """reports/cells.json: area per cell and, where the kit has a cell of the same
    function and drive, the ratio of ours to its area (targets.yaml reads these)."""
    from .cells import load_cell
    from .characterize.twin import twin_of
    h = template().height
    kit = kit_areas()
    area = {r["cell"]: round(r["width"] * h, 4) for r in results["cells"]}
    twins = {c: twin_of(load_cell(c)) for c in area}
    ratio = {c: round(a / kit[twins[c]], 3) for c, a in area.items() if twins[c] in kit}
    return {"area_um2": area, "area_ratio": ratio,
            "kit_area_um2": {c: kit[twins[c]] for c in ratio},
            "gaps": sorted(results["gaps"], key=lambda r: (r["gap"], r["kind"]))}


def write_report(results, path=REPORT):
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(report_text(results))
    Path(path).with_suffix(".json").write_text(json.dumps(figures(results), indent=1, sort_keys=True) + "\n")
