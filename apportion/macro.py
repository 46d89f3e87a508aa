"""Hard macros of the cell list: a cell record with `macro: <design>` (apc_div1415) is laid
out by the ORFS flow on flow/designs/<design> (our row cells placed and routed, fill
mandatory), not by the row engine.

build_macro runs apportion.block's flow and checks on the design (merged GDS, every row
site covered, kit DRC with and without fill, kit deep LVS of the merged GDS against the
macro's CDL written from its routed netlist and placement), then
- compares the macro's CDL, flattened to its transistors, with the cell's flat topology
  (topologies/<topology>.yaml, the functional reference) by KLayout's netlist comparer:
  the macro is the circuit the schematic benches proved (flat_equivalence);
- writes the macro's abstract LEF with OpenROAD's write_abstract_lef on the routed
  database (pins on the macro boundary; the Metal4 straps as VDD/VSS);
- puts the merged GDS, the CDL and the LEF under build/macro/<cell>/ (build.gds_path):
  kept out of build/gds, whose files are the flow's inputs.
Extraction (apportion.extract.extract_cell) and the benches then take the macro like any
cell: Magic flattens its GDS with parasitic C, and the extracted netlist is checked
against the flat topology's devices.
"""
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from . import block
from .build import BUILD, gds_path
from .cells import load_cell, macros
from .netlist import cdl

RING_MODELS = block.TAP_MODELS
RAIL_OF_BULK = {"VPW": "VSS", "VNW": "VDD"}


class MacroError(RuntimeError):
    """The macro's flow, views or comparison went wrong."""


def macro_dir(cell, build_dir=BUILD):
    return Path(build_dir) / "macro" / cell.name


# --------------------------------------------------------------------------- flat comparison

def _subckts(text):
    """{name: (ports, [card tokens])} of a CDL text."""
    out, cur = {}, None
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        tok = line.split()
        if tok[0].upper() == ".SUBCKT":
            cur = (tok[1], tok[2:], [])
        elif tok[0].upper() == ".ENDS":
            out[cur[0]] = (cur[1], cur[2])
            cur = None
        elif cur is not None:
            cur[2].append(tok)
    return out


def _mos_lines(cards, rename):
    """The MOS cards as 'M name d g s b model w l' with nets renamed."""
    lines = []
    for tok in cards:
        if tok[0][0].upper() != "M":
            continue
        params = " ".join(t for t in tok[6:] if t.split("=")[0].lower() in ("w", "l", "ng", "m"))
        lines.append((tok[0], [rename(n) for n in tok[1:5]], tok[5], params))
    return lines


def flat_macro(macro_cdl, top):
    """The macro's CDL flattened to its transistors, each bulk on the rail that ties it:
    a well net VPW_i / VNW_i of the block CDL is the rail of the ring devices on it (a
    well that no ring ties is an error). Returns (ports, [(name, [d, g, s, b], model,
    params)])."""
    subs = _subckts(Path(macro_cdl).read_text())
    ports, cards = subs[top]
    ties = {}
    for tok in cards:
        if tok[0][0].upper() == "R" and len(tok) > 3 and tok[3] in RING_MODELS:
            ties.setdefault(tok[2], set()).add(tok[1])
    for well, rails in ties.items():
        if len(rails) != 1:
            raise MacroError(f"{top}: well {well} is tied to {sorted(rails)}")

    def top_net(n):
        if n in ports:
            return n
        if re.fullmatch(r"VPW_\d+|VNW_\d+", n):
            if n not in ties:
                raise MacroError(f"{top}: well {n} is tied by no ring device")
            return next(iter(ties[n]))
        return n

    flat = _mos_lines(cards, top_net)
    for tok in cards:
        if tok[0][0].upper() != "X":
            continue
        inst, nets, master = tok[0][1:], tok[1:-1], tok[-1]
        sub_ports, sub_cards = subs[master]
        outer = dict(zip(sub_ports, (top_net(n) for n in nets)))

        def rename(n, outer=outer, inst=inst):
            if n in outer:
                return outer[n]
            if n in ("sub!", "well"):        # a ring kept in the cell: the cell's own rail
                return {"sub!": "VSS", "well": "VDD"}[n]
            return f"{inst}/{n}"
        flat += [(f"{inst}/{name}", nets4, model, params)
                 for name, nets4, model, params in _mos_lines(sub_cards, rename)]
    return ports, flat


def flat_topology(cell):
    """The cell's topology CDL as transistors only, bulks on their rails (the rings tie
    them: ptap1 to VSS, ntap1 to VDD)."""
    subs = _subckts(cdl(cell))
    ports, cards = subs[cell.name]
    return ports, _mos_lines(cards, lambda n: {"sub!": "VSS", "well": "VDD"}.get(n, n))


def _spice(name, ports, mos):
    lines = [f".SUBCKT {name} {' '.join(ports)}"]
    lines += [f"M{i} {' '.join(nets)} {model} {params}" for i, (_, nets, model, params)
              in enumerate(mos)]
    return "\n".join(lines + [".ENDS", ""])


def flat_equivalence(cell, macro_cdl, work):
    """KLayout's netlist comparer on the macro's flat transistors against the topology's:
    (match, report text). Device classes by model, W and L compared."""
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    a_ports, a = flat_macro(macro_cdl, cell.name)
    b_ports, b = flat_topology(cell)
    pa, pb = work / "macro_flat.cir", work / "topology_flat.cir"
    signal = [p for p in b_ports]
    pa.write_text(_spice(cell.name, [p for p in a_ports if p in signal], a))
    pb.write_text(_spice(cell.name, signal, b))
    nets = []
    for path in (pa, pb):
        nl = kdb.Netlist()
        nl.read(str(path), kdb.NetlistSpiceReader())
        nl.flatten()
        nl.simplify()
        nets.append(nl)
    log = kdb.NetlistCrossReference()
    comparer = kdb.NetlistComparer()
    match = comparer.compare(nets[0], nets[1], log)
    counts = (len(a), len(b))
    report = [f"macro flattened: {counts[0]} transistors; topology: {counts[1]} transistors",
              f"netlist comparer: {'match' if match else 'MISMATCH'}"]
    if not match:
        for pair in log.each_circuit_pair():
            for npair in log.each_net_pair(pair):
                if npair.status() != kdb.NetlistCrossReference.Match:
                    first, second = npair.first(), npair.second()
                    report.append(f"net {first.name if first else '-'} / "
                                  f"{second.name if second else '-'}: {npair.status()}")
    (work / "flat_compare.txt").write_text("\n".join(report) + "\n")
    return match, "\n".join(report[:12])


# --------------------------------------------------------------------------- LEF

ABSTRACT_TCL = """\
read_db {odb}
write_abstract_lef -bloat_occupied_layers {lef}
exit
"""


def write_macro_lef(odb, lef, openroad=None):
    """OpenROAD's abstract LEF of the routed macro: size, pins where the flow put them (on
    the boundary; VDD/VSS on the Metal4 straps), obstructions over every used layer."""
    lef = Path(lef).resolve()
    lef.parent.mkdir(parents=True, exist_ok=True)
    script = lef.with_suffix(".tcl")
    script.write_text(ABSTRACT_TCL.format(odb=Path(odb).resolve(), lef=lef))
    proc = subprocess.run([openroad or os.environ.get("OPENROAD_EXE", "openroad"), "-no_init",
                           "-no_splash", "-exit", str(script)], capture_output=True, text=True)
    if proc.returncode != 0 or not lef.exists():
        raise MacroError(f"write_abstract_lef failed ({proc.returncode}):\n{proc.stdout[-2000:]}"
                         f"\n{proc.stderr[-2000:]}")
    return lef


def boundary_pins(lef_text, macro):
    """Problems of the abstract LEF: every signal pin must touch the SIZE outline."""
    m = re.search(rf"MACRO {macro}\b(.*?)END {macro}\b", lef_text, re.S)
    if not m:
        return [f"no MACRO {macro}"]
    body = m.group(1)
    w, h = (float(v) for v in re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", body).groups())
    problems = []
    for pin, pbody in re.findall(r"PIN (\S+)(.*?)END \1", body, re.S):
        if re.search(r"USE (POWER|GROUND)", pbody):
            continue
        rects = [tuple(float(v) for v in r) for r in
                 re.findall(r"RECT\s+([-\d.]+)\s+([-\d.]+)\s+([-\d.]+)\s+([-\d.]+)", pbody)]
        on_edge = any(min(x0, y0) <= 1e-6 or x1 >= w - 1e-6 or y1 >= h - 1e-6
                      for x0, y0, x1, y1 in rects)
        if not on_edge:
            problems.append(f"pin {pin} does not reach the boundary")
    return problems


# --------------------------------------------------------------------------- build

def build_gds(cell, build_dir=BUILD):
    """The GDS of any cell record into build_dir: the row engine's for a row cell
    (build_dir/gds), the flow's merged GDS for a macro (build_dir/macro/<cell>/, the row
    cells it places built into build_dir/gds first when missing). Returns the path."""
    from .build import build_cell
    from .cells import row_library
    build_dir = Path(build_dir)
    if not cell.macro:
        return build_cell(cell, build_dir / "gds")
    for row in row_library():
        if not (build_dir / "gds" / f"{row.name}.gds").exists():
            build_cell(row, build_dir / "gds")
    flow = block.run_flow(build_dir / "flow", build_dir / "gds", design=cell.macro)
    gds = gds_path(cell, build_dir)
    gds.parent.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(flow.gds, gds)
    return gds


@dataclass
class MacroResult:
    cell: str
    block: block.BlockResult
    flat_match: bool
    flat_report: str
    gds: Path
    cdl: Path
    lef: Path
    width: float
    height: float

    @property
    def ok(self):
        b = self.block
        return (not b.merge_problems and not b.gaps and b.drc.errors == 0 and b.lvs.match
                and b.lvs_rings.match and self.flat_match)


def build_macro(cell, build_dir=BUILD, work=None):
    """The macro's flow, checks and views into build/macro/<cell>/ (see the module doc)."""
    cell = load_cell(cell) if isinstance(cell, str) else cell
    if not cell.macro:
        raise MacroError(f"{cell.name} is a row cell, not a macro")
    build_dir = Path(build_dir)
    work = Path(work or build_dir / "flow")
    res = block.build_and_verify(work, build_dir / "gds", design=cell.macro)
    return finish_macro(cell, res, build_dir, work)


def finish_macro(cell, res, build_dir=BUILD, work=None):
    """The flat comparison and the views of a macro whose flow has run (res)."""
    build_dir = Path(build_dir)
    work = Path(work or build_dir / "flow")
    out = macro_dir(cell, build_dir)
    out.mkdir(parents=True, exist_ok=True)
    gds = gds_path(cell, build_dir)
    shutil.copyfile(res.gds, gds)
    macro_cdl = out / f"{cell.name}.cdl"
    shutil.copyfile(res.cdl, macro_cdl)
    match, report = flat_equivalence(cell, macro_cdl, out / "flat")
    lef = write_macro_lef(block.results_dir(work, cell.macro) / "6_final.odb",
                          out / f"{cell.name}.lef")
    die = block.read_def(block.results_dir(work, cell.macro) / "6_final.def").die
    return MacroResult(cell.name, res, match, report, gds, macro_cdl, lef,
                       (die[2] - die[0]) / block.DBU, (die[3] - die[1]) / block.DBU)


def write_macro_views(result, out_dir=None):
    """The macro's abstract LEF and its CDL (the LVS netlist of its GDS) beside the
    library's merged views: libs.ref/apc_sg13g2/{lef,cdl}/<cell>.{lef,cdl}."""
    from .views import LIB_DIR
    out_dir = Path(out_dir or LIB_DIR)
    paths = []
    for src, sub in ((result.lef, "lef"), (result.cdl, "cdl")):
        dst = out_dir / sub / src.name
        dst.parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(src, dst)
        paths.append(dst)
    return paths


def write_bench_figures(cells):
    """Each macro's doc/<cell>_bench.json from its row of reports/dividers.json (the divider
    bench's figures with the hash of their inputs, written by `make dividers`): never a run
    of its own, so the file always carries its row's hash. A macro without a row there
    stops here (exit 2), nothing written."""
    import json
    from . import regen
    from .characterize.divider import FIGURES
    try:
        rows = json.loads(FIGURES.read_text())["cells"]
    except (OSError, ValueError, KeyError) as err:
        print(f"error: {FIGURES}: cannot read the divider bench's rows ({err})", file=sys.stderr)
        return 2
    missing = [c.name for c in cells if c.name not in rows]
    if missing:
        print(f"error: {', '.join(missing)}: no row in {FIGURES.name}; run `make dividers` first",
              file=sys.stderr)
        return 2
    for path in regen.bench_figures(rows, cells):
        print(path)
    return 0


def bench_text(name, row):
    """doc/<cell>_bench.json: the macro's row of reports/dividers.json (its hash `inputs`
    kept, its report lines left out)."""
    import json
    return json.dumps({name: {k: v for k, v in row.items() if k != "report"}},
                      indent=1, sort_keys=True) + "\n"


def main(argv=None):
    """python -m apportion.macro [CELL ...]: build and check every ready macro (or those named)."""
    import argparse
    ap = argparse.ArgumentParser(prog="python -m apportion.macro", description=main.__doc__)
    ap.add_argument("cells", nargs="*")
    ap.add_argument("--bench", action="store_true",
                    help="instead: each macro's divider-bench figures (fmax typ/slow, energy and "
                         "CLK -> out there), its row of reports/dividers.json, into "
                         "libs.ref/apc_sg13g2/doc/<cell>_bench.json")
    args = ap.parse_args(argv)
    from . import kit
    try:
        kit.check()        # the kit named (APC_KIT) and installed, before anything is written
    except kit.KitError as err:
        print(f"error: {err}", file=sys.stderr)
        return 2
    cells = [load_cell(n) for n in args.cells] if args.cells else macros()
    if args.bench:
        return write_bench_figures(cells)
    ok = True
    for cell in cells:
        r = build_macro(cell)
        b = r.block
        print(f"{cell.name}: flow {b.flow_seconds:.0f} s; {r.width:.2f} x {r.height:.2f} um "
              f"= {r.width * r.height:.1f} um2 -> {r.gds}")
        print(f"  merged GDS: {'our cells in every instance' if not b.merge_problems else b.merge_problems}")
        print(f"  rows: {'every site covered' if not b.gaps else b.gaps[:5]}")
        print(f"  DRC (kit): {b.drc.errors} {b.drc.by_rule or ''}; before fill "
              f"{b.drc_no_fill.errors} {b.drc_no_fill.by_rule or ''}")
        print(f"  LVS (kit, deep) against {r.cdl}: {'match' if b.lvs.match else 'MISMATCH'} "
              f"{b.lvs.errors or ''}; --no_parallel_res: "
              f"{'match' if b.lvs_rings.match else 'MISMATCH'}")
        print(f"  flat topology: {r.flat_report}")
        print(f"  LEF: {r.lef} {boundary_pins(r.lef.read_text(), cell.name) or 'pins on the boundary'}")
        if r.ok:
            print("  views: " + ", ".join(str(p) for p in write_macro_views(r)))
        ok &= r.ok
    return 0 if ok else 1


if __name__ == "__main__":
    raise SystemExit(main())
