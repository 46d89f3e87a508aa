"""Regenerate only what a change touches (issue 17): the stages of `make` that simulate or
measure per cell, each comparing the hash of a row's inputs (apportion.inputs) with the
one its committed row records, running the rows that differ and writing the merged files
from the rows kept and new, as a full run writes them.

  liberty       the Liberty groups of the row cells (one merged file per corner) and of
                the hard macros (their own files); the hashes and each group's table
                templates in libs.ref/apc_sg13g2/lib/inputs.json. OpenSTA's reports
                (reports/sta.md, sta_macros.md) are rerun when a group changed.
  interpolation reports/interpolation.md and .json: the rows of the cells and corners
                whose Liberty group changed are simulated again, the others kept (their
                hash in the .json beside their figures)
  wires         reports/wires.md and .json (a row per cell, its hash in `inputs`)
  twins         doc/twins.json (one hash for the table: the kit's cells and our ties)
  datasheets    doc/<cell>.png (hashes in doc/inputs.json)
The divider bench is apportion.characterize.divider.write_divider_report (rows in
reports/dividers.json; the macro's doc/<cell>_bench.json is its row, copied).

`full=True` (`--full` on the command line, `make ... FULL=1`) ignores the committed rows:
every row is run again (the way to regenerate after a change to the stages' code, which
no hash holds).
"""
import json
from pathlib import Path

from . import inputs
from .build import BUILD
from .inputs import say


# --- Liberty -----------------------------------------------------------------------

def _units(macro):
    """[(file path, library name, cells)] per corner: the merged library or each macro."""
    from .cells import macros, row_library
    from .characterize.corners import CORNERS
    from .views.liberty import lib_name, liberty_path, macro_liberty_path
    out = {}
    for c in CORNERS:
        if macro:
            out[c.name] = [(macro_liberty_path(m.name, c.name), macro_liberty_path(m.name, c.name).stem, [m])
                           for m in macros()]
        else:
            out[c.name] = [(liberty_path(c.name), lib_name(c.name), row_library())]
    return out


def liberty(build_dir=BUILD, macro=False, full=False, stage="characterize"):
    """The Liberty files of the row cells (macro=False: one merged file per corner) or of
    the hard macros, simulating only the (cell, corner) groups whose hash differs from
    libs.ref/apc_sg13g2/lib/inputs.json's. Returns ({corner: [cells simulated]}, paths
    written)."""
    from .characterize import characterize_all
    from .characterize.corners import kit_facts
    from .extract import extract_all
    from .views.liberty import assemble, cell_groups, cell_templates, liberty_text
    units = _units(macro)
    cells = {c.name: c for us in units.values() for _, _, cs in us for c in cs}
    if not cells:
        return {}, []
    extract_all(build_dir, list(cells.values()))
    side = inputs.read_json(inputs.LIB_INPUTS)
    todo, hashes, kept, dropped = {}, {}, {}, set()
    for corner, us in units.items():
        for path, lib, cs in us:
            groups = cell_groups(path.read_text())[1] if path.exists() else {}
            entry = side.get(path.name, {})
            kept[path.name] = (groups, entry)
            if set(groups) - {c.name for c in cs}:      # a cell no longer in the library
                dropped.add(path.name)
            for cell in cs:
                h = inputs.liberty(cell, corner, build_dir)
                hashes[(path.name, cell.name)] = h
                if full or cell.name not in groups or entry.get(cell.name, {}).get("inputs") != h:
                    todo.setdefault(corner, []).append(cell.name)
    n = sum(len(v) for v in todo.values())
    total = sum(len(cs) for us in units.values() for _, _, cs in us)
    say(stage, f"{n} of {total} (cell, corner) groups to simulate"
        + (": " + "; ".join(f"{c.split('_')[0]} {', '.join(v)}" for c, v in todo.items()) if n else ""))
    if not n and not dropped:
        return {}, []
    names = sorted({x for v in todo.values() for x in v})
    skip = {c: {x for x in names if x not in todo.get(c, ())} for c in units}

    def progress(r, done, jobs):
        say(stage, f"{r['cell']} {r['corner'].split('_')[0]} done, {done} of {jobs} "
            f"(cell, corner) jobs, {r.get('wall_s', 0):.0f} s")
    results = characterize_all(build_dir, cells=[cells[x] for x in names],
                               corners=[c for c in units if c in todo], extract=False,
                               skip=skip, progress=progress) if names else {}
    paths = []
    for corner, us in units.items():
        for path, lib, cs in us:
            groups, entry = kept[path.name]
            entry = dict(entry)
            fresh = {x: r for x, r in results.get(corner, {}).items() if x in {c.name for c in cs}}
            if not fresh and path.name not in dropped:
                continue
            kit = kit_facts(corner)
            for x, r in fresh.items():
                text = liberty_text({x: r}, corner, kit, lib=lib)
                groups[x] = cell_groups(text)[1][x]
                entry[x] = {"inputs": hashes[(path.name, x)], "templates": cell_templates(r)}
            names_here = {c.name for c in cs}
            groups = {x: g for x, g in groups.items() if x in names_here}
            entry = {x: e for x, e in entry.items() if x in names_here}
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(assemble(corner, kit, groups,
                                     {x: e["templates"] for x, e in entry.items()}, lib=lib))
            side[path.name] = entry
            paths.append(path)
    # the file as it is now, with this run's files' entries: the row cells' and the macros'
    # runs may overlap (each would otherwise put back the other's entries as it read them)
    now = inputs.read_json(inputs.LIB_INPUTS)
    now.update({p.name: side[p.name] for p in paths})
    inputs.write_json(inputs.LIB_INPUTS, now)
    return todo, paths


def characterize(build_dir=BUILD, full=False, rows_only=False):
    """`make characterize`: the row cells' Liberty, OpenSTA's report and the interpolation
    rows of what changed, then (unless rows_only) the hard macros' (their Liberty,
    reports/sta_macros.md)."""
    from . import runs
    from .characterize.check import write_macro_sta_report, write_sta_report
    from .characterize.corners import CORNERS
    from .cells import macros
    from .views.liberty import liberty_path
    run = runs.record("python -m apportion characterize --rows" if rows_only else "make characterize",
                      "typ, slow, fast")     # the tree it starts on
    todo, paths = liberty(build_dir, full=full)
    if todo:
        write_sta_report([liberty_path(c.name) for c in CORNERS], run=run)
    paths += interpolation(build_dir, todo, run, full=full)
    if rows_only:
        return paths
    mtodo, mpaths = liberty(build_dir, macro=True, full=full, stage="characterize --macros")
    if mtodo:
        mrun = runs.record("python -m apportion characterize --macros", "typ, slow, fast")
        mpaths.append(write_macro_sta_report([c.name for c in macros()], run=mrun))
    return paths + mpaths


# --- interpolation -----------------------------------------------------------------

def interpolation(build_dir, todo, run, full=False):
    """reports/interpolation.md and .json: the rows (cell, corner) whose Liberty group
    was simulated now are simulated again, the others kept; the report written from the
    rows in the order of a full run. Returns the paths written ([] when nothing changed)."""
    from .cells import library
    from .characterize import tables
    from .characterize.corners import CORNERS
    from .characterize.logic import arcs
    from .characterize.sequential import is_sequential
    cells = [c for c in library() if not is_sequential(c) and arcs(c)]
    path = tables.REPORT
    old = inputs.read_json(path.with_suffix(".json")) if not full else {}
    lines = {}
    if path.exists() and not full:
        for line in path.read_text().split("\n"):
            parts = [p.strip() for p in line.strip("|").split("|")]
            if line.startswith("| apc_") and len(parts) == 8:
                lines.setdefault((parts[1], parts[0]), []).append(line)
    want = {(corner, c.name): inputs.liberty(c, corner, build_dir)
            for corner in [x.name for x in CORNERS] for c in cells}
    redo = {k for k, h in want.items()
            if full or k not in lines or (old.get("cells", {}).get(k[0], {}).get(k[1], {}).get("inputs") != h)}
    if not redo:
        return []
    say("characterize", f"interpolation: {len(redo)} of {len(want)} (cell, corner) rows to simulate")
    names = sorted({n for _, n in redo})
    corners = [x.name for x in CORNERS if any(k[0] == x.name for k in redo)]
    errors = tables.all_errors(build_dir, names=names, corners=corners)
    rows = {}
    for corner in [x.name for x in CORNERS]:
        for c in cells:
            k = (corner, c.name)
            if k in redo:
                e = errors[corner][c.name]
                rows[k] = {"lines": tables.row_lines(c.name, corner, e),
                           "figures": {**tables.cell_figures(e), "inputs": want[k]}}
            else:
                rows[k] = {"lines": lines[k], "figures": old["cells"][corner][c.name]}
    path.write_text(tables.report_from_rows(rows, run))
    path.with_suffix(".json").write_text(tables.json_from_rows(rows))
    return [path]


# --- wires -------------------------------------------------------------------------

def wires(build_dir=BUILD, full=False):
    """reports/wires.md and .json: the cells whose wires hash differs measured again."""
    from .cells import row_library
    from .layout_wires import REPORT, measure, write_report
    cells = [c for c in row_library() if c.devices]
    old = inputs.read_json(REPORT.with_suffix(".json")) if not full else {}
    hashes = {c.name: inputs.wires(c, build_dir) for c in cells}
    todo = [c for c in cells if full or c.name not in old
            or old[c.name].get("inputs") != hashes[c.name]]
    say("wires", f"{len(todo)} of {len(cells)} cells to measure"
        + (f" ({', '.join(c.name for c in todo)})" if todo else ""))
    if not todo:
        return None
    fresh = measure(build_dir, cells=todo)
    data = {c.name: old[c.name] for c in cells if c not in todo}
    for c in todo:
        data[c.name] = {**fresh[c.name], "inputs": hashes[c.name]}
    return write_report(data)


# --- twins ---------------------------------------------------------------------------

def twins(build_dir=BUILD, full=False):
    """doc/twins.json measured again when its hash (inputs.twins) differs."""
    from .characterize import twin
    h = inputs.twins(build_dir)
    old = inputs.read_json(twin.TABLE)
    if not full and old.get("inputs") == h:
        say("twins", "kit twins unchanged: nothing to simulate")
        return None
    say("twins", "the kit twins and our tie cells to simulate")
    return twin.write_table(build_dir, inputs_hash=h)


# --- datasheets ----------------------------------------------------------------------

def datasheets(build_dir=BUILD, full=False):
    """doc/<cell>.png of the cells whose datasheet hash differs (doc/inputs.json)."""
    from .cells import macros, row_library
    from .views.datasheet import write_datasheet
    side = inputs.read_json(inputs.DATASHEET_INPUTS)
    cells = row_library() + macros()
    doc = inputs.LIB_DIR / "doc"
    hashes = {c.name: inputs.datasheet(c, build_dir) for c in cells}
    todo = [c for c in cells if full or side.get(c.name) != hashes[c.name]
            or not (doc / f"{c.name}.png").exists()]
    say("datasheets", f"{len(todo)} of {len(cells)} pages to draw"
        + (f" ({', '.join(c.name for c in todo)})" if todo else ""))
    paths = [write_datasheet(c, Path(build_dir) / "gds", doc) for c in todo]
    side = {c.name: hashes[c.name] for c in cells}
    inputs.write_json(inputs.DATASHEET_INPUTS, side)
    return paths


def bench_figures(rows, cells=None):
    """Each macro's (or each of `cells`') doc/<cell>_bench.json: its row of
    reports/dividers.json (bench_text), written when it differs."""
    from .cells import macros
    from .macro import bench_text
    from .views.datasheet import macro_bench_path
    paths = []
    cells = macros() if cells is None else cells
    for cell in cells:
        path = macro_bench_path(cell.name)
        text = bench_text(cell.name, rows[cell.name])
        if not path.exists() or path.read_text() != text:
            path.write_text(text)
            paths.append(path)
    say("macro bench", f"{len(paths)} of {len(cells)} bench files rewritten")
    return paths


# --- stale rows --------------------------------------------------------------------

def stale(build_dir, root=None, cells=None):
    """Every committed row whose recorded hash differs from the hash of its inputs in
    build_dir (a fresh build, extracted: the tests' session build), as lines naming the
    file and the cell: [] when every row is what its inputs give. root: the repository
    whose committed files are read (a damaged copy in the tests); cells: records that
    replace the library's of the same name (a damaged copy of a record). A row whose
    inputs cannot be hashed (a cell not built or extracted) is reported, never passed;
    a file or row missing is reported too."""
    from .cells import library, macros, row_library
    from .characterize import divider as dv, tables
    from .characterize.corners import CORNERS
    from .characterize.logic import arcs
    from .characterize.sequential import is_sequential
    from .characterize.twin import TABLE
    from .layout_wires import REPORT as WIRES
    from .macro import bench_text
    from .template import ROOT
    from .views.liberty import cell_groups, liberty_path, macro_liberty_path
    root = Path(root or ROOT)
    given = {c.name: c for c in cells or ()}
    lib = [given.get(c.name, c) for c in library()]
    rows_lib = [c for c in lib if not c.macro]
    problems = []

    def rel(path):
        return str(Path(path).relative_to(ROOT))

    def load(path):
        p = root / rel(path)
        if not p.exists():
            problems.append(f"{rel(path)}: missing")
            return None
        return p

    def check(file, cell, recorded, compute):
        try:
            fresh = compute()
        except Exception as err:        # an input missing: the row cannot be checked
            problems.append(f"{file}: {cell}: its inputs cannot be hashed ({err})")
            return
        if recorded != fresh:
            problems.append(f"{file}: {cell}: recorded inputs {recorded}, fresh build {fresh}")

    side_path = load(inputs.LIB_INPUTS)
    side = json.loads(side_path.read_text()) if side_path else {}
    for corner in [c.name for c in CORNERS]:
        units = [(liberty_path(corner), rows_lib)] + [(macro_liberty_path(m.name, corner), [m])
                                                        for m in lib if m.macro]
        for path, cs in units:
            p = load(path)
            groups = cell_groups(p.read_text())[1] if p else {}
            entry = side.get(path.name, {})
            if set(groups) != {c.name for c in cs}:
                problems.append(f"{rel(path)}: groups {sorted(groups)}, library {sorted(c.name for c in cs)}")
            for c in cs:
                check(f"{rel(path)} ({rel(inputs.LIB_INPUTS)})", c.name,
                      entry.get(c.name, {}).get("inputs"),
                      lambda c=c: inputs.liberty(c, corner, build_dir))
    p = load(tables.REPORT.with_suffix(".json"))
    interp = json.loads(p.read_text())["cells"] if p else {}
    for corner in [c.name for c in CORNERS]:
        for c in lib:
            if not is_sequential(c) and arcs(c):
                check(rel(tables.REPORT.with_suffix(".json")), f"{c.name} {corner}",
                      interp.get(corner, {}).get(c.name, {}).get("inputs"),
                      lambda c=c: inputs.liberty(c, corner, build_dir))
    p = load(dv.FIGURES)
    div = json.loads(p.read_text()) if p else {"cells": {}}
    for name in dv.REPORT_CELLS:
        check(rel(dv.FIGURES), name, div["cells"].get(name, {}).get("inputs"),
              lambda name=name: _divider_hash(name, given, build_dir))
    check(rel(dv.FIGURES), "the two-cell chain", div.get("chain_inputs"),
          lambda: inputs.chain(build_dir, cell_record=given.get("apc_tspc23")))
    p = load(WIRES.with_suffix(".json"))
    wires_rows = json.loads(p.read_text()) if p else {}
    for c in rows_lib:
        if c.devices:
            check(rel(WIRES.with_suffix(".json")), c.name, wires_rows.get(c.name, {}).get("inputs"),
                  lambda c=c: inputs.wires(c, build_dir))
    p = load(TABLE)
    twins = json.loads(p.read_text()) if p else {}
    check(rel(TABLE), "the kit twins", twins.get("inputs"), lambda: inputs.twins(build_dir))
    from .views.datasheet import macro_bench_path
    for m in [c for c in lib if c.macro]:
        p = load(macro_bench_path(m.name))
        if p and m.name in div["cells"] and p.read_text() != bench_text(m.name, div["cells"][m.name]):
            problems.append(f"{rel(macro_bench_path(m.name))}: {m.name}: not its row of "
                            f"{rel(dv.FIGURES)}")
    p = load(inputs.DATASHEET_INPUTS)
    sheets = json.loads(p.read_text()) if p else {}
    for c in rows_lib + [c for c in lib if c.macro]:
        check(f"libs.ref/apc_sg13g2/doc/{c.name}.png ({rel(inputs.DATASHEET_INPUTS)})", c.name,
              sheets.get(c.name),
              lambda c=c: inputs.datasheet(c, build_dir, lib_dir=root / rel(inputs.LIB_DIR / "lib"),
                                           doc_dir=root / rel(inputs.LIB_DIR / "doc"),
                                           dividers=div))
    return problems


def _divider_hash(name, given, build_dir):
    """inputs.divider, with a damaged record in place of the library's when given."""
    return inputs.divider(name, build_dir, cell_record=given.get(name))
