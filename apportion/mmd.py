"""The multi-modulus divider apc_mmd: four 2/3 cells and the 14/15 hard macro, N = 224..255.

The design is flow/designs/apc_mmd (apc_mmd.v says which cell is which stage and why OUT
is stage 1's MODOUT); the thesis ("Design of Low power Dividers for a Bluetooth Frequency
Synthesizer", 2.1-2.3, Table 2.1) gives the chain: p = 14, n = 5, N = p 2^(n-1) + word,
word = 16 P[4] + 8 P[3] + 4 P[2] + 2 P[1] + P[0] (P[0] to stage 1).

Stages (each a function of its own, `build` runs them in order):
- model_table: Icarus (iverilog -g2012) runs the netlist with the library's Verilog
  models (libs.ref/apc_sg13g2/verilog/apc_sg13g2.v, apc_div1415 among them) for every
  control word: every state reg of every cell set to 0 at t = 0 (a state each cell returns
  to), CLK rising once a nanosecond, the cycle count of every rising OUT printed; the
  first SETTLE output periods left out, the next COUNT compared with 224 + word.
- the flow: apportion.block.build_and_verify on the design (ORFS; the 14/15 macro read
  from its abstract LEF and Liberty in libs.ref and its merged GDS in build/macro; every
  empty row site filled; merged-GDS check; kit DRC with and without fill; kit deep LVS
  against the CDL written from the routed netlist, the macro's subcircuit from its own
  CDL; OpenROAD's antenna check).
- routed_nets: the routed netlist equal to the source netlist, instance for instance and
  pin for pin (the flow adds only tap and fill cells).
- wires: each signal net's routed length per layer, read from the routed DEF, and its
  capacitance extracted by Magic (the cells' extraction script, apportion.extract) on a
  copy of the merged GDS with each net's name as a label on its wire: all the C on the
  net, wire and cell-internal wiring, device capacitance excluded (it is in the models).
- views: the abstract LEF (OpenROAD write_abstract_lef, pins on the boundary), the CDL
  (the block's LVS netlist) and the structural Verilog into libs.ref/apc_sg13g2/, and the
  area beside the sum of its cells' areas.
- reports/mmd.md: all of the above, naming the run that made it; its last section the
  division proofs of the extracted design (apportion/mmd_proof.py, their own run).
"""
import json
import re
import shutil
import subprocess
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from . import block, runs
from .build import BUILD, gds_path
from .cells import load_cell
from .template import ROOT
from .views import LIB_DIR

DESIGN = "apc_mmd"
DESIGN_DIR = block.DESIGNS_DIR / DESIGN
NETLIST = DESIGN_DIR / f"{DESIGN}.v"
MODELS = LIB_DIR / "verilog" / "apc_sg13g2.v"
REPORT = ROOT / "reports" / "mmd.md"
FIGURES = REPORT.with_suffix(".json")
BASE = 224                 # p 2^(n-1): p = 14, n = 5 (thesis Table 2.1)
WORDS = tuple(range(32))   # P[4:0]
SETTLE = 2                 # output periods left out after the state set at t = 0
COUNT = 4                  # output periods counted after them
NAMED = {"CLK": "the input clock (port to stage 1)",
         "o1": "OUT1: stage 1's OUT, stage 2's CLK",
         "m1": "MOD1: stage 1's MODOUT, to the output buffer",
         "m2": "stage 2's MODOUT, stage 1's MODIN"}
# GDS text layers of the routing metals (the kit's layer table): Magic names a net by
# the label on its wire.
TEXT_LAYERS = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25),
               "Metal4": (50, 25), "Metal5": (67, 25)}


class MmdError(RuntimeError):
    """The model check, the flow's views or a figure of the design could not be made."""


def ratio(word):
    return BASE + word


# --------------------------------------------------------------------------- Icarus model

def model_regs(models=MODELS):
    """{module: [state reg names]} of the library's Verilog models (the timing checks'
    notifier left out)."""
    out = {}
    text = Path(models).read_text()
    for name, body in re.findall(r"^module\s+(\w+)\b(.*?)^endmodule", text, re.S | re.M):
        regs = []
        for decl in re.findall(r"^\s*reg\s+([^;]+);", body, re.M):
            regs += [r.strip() for r in decl.split(",") if r.strip() != "notifier"]
        out[name] = regs
    return out


def testbench(net, regs, cycles):
    """An Icarus testbench of the netlist `net` (block.Netlist): P from +WORD, CLK rising
    at k ns (k = 1, 2, ..., `cycles`), every state reg of every instance 0 at t = 0, the
    count of CLK rises printed at each edge of OUT ("@ <count> r" or "f")."""
    ports = {p for p, _ in net.ports}
    for want in ("CLK", "OUT", *(f"P[{i}]" for i in range(5))):
        if want not in ports:
            raise MmdError(f"{net.name}: no port {want}")
    init = []
    for inst, master, _ in net.instances:
        if master not in regs:
            raise MmdError(f"{net.name}: {inst} ({master}) has no model in {MODELS.name}")
        init += [f"    dut.{inst}.{r} = 1'b0;" for r in regs[master]]
    return "\n".join([
        "`timescale 1ns/1ps",
        "module tb;",
        "  reg CLK = 1'b0;",
        "  reg [4:0] P;",
        "  wire OUT;",
        "  integer word, count;",
        f"  {net.name} dut (.CLK(CLK), .P(P), .OUT(OUT));",
        "  initial begin",
        "    if (!$value$plusargs(\"WORD=%d\", word)) $fatal(1, \"no +WORD\");",
        "    P = word;",
        "    count = 0;",
        *init,
        f"    repeat ({cycles}) begin #0.5 CLK = 1'b1; count = count + 1; #0.5 CLK = 1'b0; end",
        "    $display(\"end %0d\", count);",
        "    $finish;",
        "  end",
        "  always @(posedge OUT) $display(\"@ %0d r\", count);",
        "  always @(negedge OUT) $display(\"@ %0d f\", count);",
        "endmodule", ""])


def output_edges(text):
    """[(input cycle, "r"|"f")] of OUT in a testbench's printout; the printout must end
    with its `end` line."""
    if not re.search(r"^end \d+$", text, re.M):
        raise MmdError("the model run did not reach its end:\n" + text[-500:])
    return [(int(c), k) for c, k in re.findall(r"^@ (\d+) ([rf])$", text, re.M)]


def output_periods(text):
    """The output periods (in input cycles) between the rising OUT edges of a printout."""
    rises = [c for c, k in output_edges(text) if k == "r"]
    return [b - a for a, b in zip(rises, rises[1:])]


def icarus(netlist, models, cycles, words):
    """{word: printout} of the netlist's testbench (`testbench`) in Icarus, compiled once
    and run once per control word."""
    net = block.read_verilog(netlist, DESIGN)
    tb_text = testbench(net, model_regs(models), cycles)
    out = {}
    with tempfile.TemporaryDirectory(prefix="apc-mmd-model.") as tmp:
        tb = Path(tmp) / "tb.v"
        tb.write_text(tb_text)
        comp = subprocess.run(["iverilog", "-g2012", "-o", f"{tmp}/sim", str(tb), str(netlist),
                               str(models)], capture_output=True, text=True, timeout=300)
        if comp.returncode:
            raise MmdError(f"iverilog: {comp.stdout}{comp.stderr}")
        for word in words:
            run = subprocess.run(["vvp", "-n", f"{tmp}/sim", f"+WORD={word}"],
                                 capture_output=True, text=True, timeout=300)
            if run.returncode:
                raise MmdError(f"vvp, word {word}: {run.stdout[-500:]}{run.stderr[-500:]}")
            out[word] = run.stdout
    return out


def model_table(netlist=NETLIST, models=MODELS, words=WORDS, periods=COUNT, settle=SETTLE):
    """{word: [the counted output periods]}: the netlist's Icarus run per control word
    (SETTLE periods left out, then up to `periods` kept: fewer when the output stops,
    which table_problems reports)."""
    cycles = (settle + periods + 1) * ratio(max(WORDS))
    return {word: output_periods(text)[settle:settle + periods]
            for word, text in icarus(netlist, models, cycles, words).items()}


def table_problems(table, periods=COUNT):
    """Words whose counted periods are not `periods` periods of 224 + word each (fewer:
    the output stopped or never settled) (empty when right)."""
    missing = [w for w in WORDS if w not in table]
    wrong = [f"word {w}: periods {p}, want {periods} of {ratio(w)}" for w, p in sorted(table.items())
             if len(p) != periods or any(v != ratio(w) for v in p)]
    return ([f"words {missing} not run"] if missing else []) + wrong


# --------------------------------------------------------------------------- routed netlist

def routed_nets(verilog, source=NETLIST):
    """Problems of the routed netlist against the source: the same logical instances,
    masters and pin connections (the flow adds only physical cells)."""
    got = {n: (m, c) for n, m, c in block.read_verilog(verilog, DESIGN).instances}
    want = {n: (m, c) for n, m, c in block.read_verilog(source, DESIGN).instances}
    problems = [f"{n}: not in the routed netlist" for n in sorted(set(want) - set(got))]
    for name, (master, conns) in sorted(want.items()):
        if name in got and got[name] != (master, conns):
            problems.append(f"{name}: routed {got[name]}, source {(master, conns)}")
    extra = sorted(n for n, (m, _) in got.items() if n not in want and load_cell(m).devices)
    problems += [f"{n}: in the routed netlist only" for n in extra]
    return problems


# --------------------------------------------------------------------------- wires

_SEG = re.compile(r"(?:ROUTED|NEW)\s+(Metal\d)\s+\(\s*(-?\d+)\s+(-?\d+)(?:\s+-?\d+)?\s*\)"
                  r"\s*\(\s*(\*|-?\d+)\s+(\*|-?\d+)(?:\s+-?\d+)?\s*\)")


def routed_wires(def_file):
    """{net: {"layers": {layer: um}, "label": (layer, x um, y um)}} of the routed DEF's
    NETS: every wire segment's length (vias and patches left out), and the middle of the
    net's longest segment, where its label goes."""
    text = Path(def_file).read_text()
    section = re.search(r"^NETS\s+\d+\s*;(.*?)^END NETS", text, re.S | re.M)
    if not section:
        raise MmdError(f"{def_file}: no NETS section")
    out = {}
    for stmt in section.group(1).split(";"):
        m = re.match(r"\s*-\s+(\S+)", stmt)
        if not m:
            continue
        layers, best = {}, None
        for layer, x0, y0, x1, y1 in _SEG.findall(stmt):
            x0, y0 = int(x0), int(y0)
            x1 = x0 if x1 == "*" else int(x1)
            y1 = y0 if y1 == "*" else int(y1)
            um = (abs(x1 - x0) + abs(y1 - y0)) / block.DBU
            layers[layer] = layers.get(layer, 0.0) + um
            if um > 0 and (best is None or um > best[0]):
                best = (um, layer, (x0 + x1) / 2 / block.DBU, (y0 + y1) / 2 / block.DBU)
        out[m.group(1)] = {"layers": layers, "label": best[1:] if best else None}
    return out


def net_capacitance(gds, wires, work):
    """{net: F}: every capacitor Magic extracts on each labelled net of a copy of the
    merged GDS (apportion.extract's script), the label of each routed net on its wire."""
    from .extract import parse_netlist, run_magic
    layout = kdb.Layout()
    layout.read(str(gds))
    top = layout.cell(DESIGN)
    for net, w in sorted(wires.items()):
        if w["label"]:
            layer, x, y = w["label"]
            top.shapes(layout.layer(*TEXT_LAYERS[layer])).insert(kdb.DText(net, kdb.DTrans(x, y)))
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    copy = work / f"{DESIGN}.gds"
    layout.write(str(copy))
    net = parse_netlist(run_magic(copy.resolve(), DESIGN, work))
    caps = {}
    for a, b, farad in net.caps:
        for n in {a, b}:
            caps[n] = caps.get(n, 0.0) + farad
    return caps, len(net.devices)


# --------------------------------------------------------------------------- build

@dataclass
class MmdResult:
    block: block.BlockResult
    routed: list               # problems of the routed netlist against the source
    wires: dict                # net -> {"layers", "label"}
    caps: dict                 # net -> F
    devices: int               # transistors Magic extracted from the merged GDS
    cell_devices: int          # the sum of its cells' transistors
    lef: Path
    width: float
    height: float
    cells_area: float          # um2: the sum of the placed logic cells' areas
    lef_problems: list
    labelled: Path = None      # the merged GDS with its nets labelled (what Magic extracted)

    @property
    def ok(self):
        b = self.block
        return (not b.merge_problems and not b.gaps and b.drc.errors == 0
                and b.drc_no_fill.errors == 0 and b.lvs.match and b.lvs_rings.match
                and not self.routed and not self.lef_problems
                and self.devices == self.cell_devices)


def cells_area_and_devices(verilog):
    """(um2, transistors) summed over the logical instances of the netlist: a row cell's
    LEF width x 5.04 um, a macro's LEF size; transistors from each cell record."""
    from .template import template
    area, devices = 0.0, 0
    for _, master, _ in block.read_verilog(verilog, DESIGN).instances:
        cell = load_cell(master)
        if cell.macro:
            w, h = block.macro_size(master)
            flat = cell_devices_of_topology(cell)
        else:
            w, h = block._width_nm(master) / block.DBU, template().height
            flat = sum(cell.roles[d.role]["nf"] for d in cell.devices)
        area += w * h
        devices += flat
    return area, devices


def cell_devices_of_topology(cell):
    """A macro's transistors: its flat topology's (apportion.macro.flat_topology)."""
    from .macro import flat_topology
    _, mos = flat_topology(cell)
    return len(mos)


def build(build_dir=BUILD, work=None):
    """The flow and every check of the design (the module doc), into build_dir/flow."""
    from .macro import boundary_pins, write_macro_lef
    build_dir = Path(build_dir)
    work = Path(work or build_dir / "flow")
    for m in ("apc_div1415",):
        if not gds_path(load_cell(m), build_dir).exists():
            raise MmdError(f"{gds_path(load_cell(m), build_dir)} missing: run "
                           f"`python -m apportion.macro {m}` first")
    res = block.build_and_verify(work, build_dir / "gds", design=DESIGN)
    results = block.results_dir(work, DESIGN)
    routed = routed_nets(results / "6_final.v")
    wires = routed_wires(results / "6_final.def")
    caps, devices = net_capacitance(res.gds, wires, work / "check" / DESIGN / "pex")
    area, cell_devices = cells_area_and_devices(NETLIST)
    out = build_dir / "macro" / DESIGN
    out.mkdir(parents=True, exist_ok=True)
    lef = write_macro_lef(results / "6_final.odb", out / f"{DESIGN}.lef")
    die = block.read_def(results / "6_final.def").die
    return MmdResult(res, routed, wires, caps, devices, cell_devices, lef,
                     (die[2] - die[0]) / block.DBU, (die[3] - die[1]) / block.DBU, area,
                     boundary_pins(lef.read_text(), DESIGN),
                     work / "check" / DESIGN / "pex" / f"{DESIGN}.gds")


VERILOG_HEAD = """\
// apc_mmd: the multi-modulus divider of apc_sg13g2 as a hard macro (flow/designs/apc_mmd,
// placed and routed by ORFS; its LEF lef/apc_mmd.lef, its LVS netlist cdl/apc_mmd.cdl).
// The structural netlist the flow places, over the library's cell models
// (verilog/apc_sg13g2.v, whose specify blocks carry the cells' timing arcs).
"""


def write_views(result, out_dir=LIB_DIR):
    """lef/apc_mmd.lef, cdl/apc_mmd.cdl and verilog/apc_mmd.v under libs.ref/apc_sg13g2."""
    out_dir = Path(out_dir)
    paths = []
    for src, sub in ((result.lef, "lef"), (result.block.cdl, "cdl")):
        dst = out_dir / sub / f"{DESIGN}.{sub}"
        dst.parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(src, dst)
        paths.append(dst)
    dst = out_dir / "verilog" / f"{DESIGN}.v"
    dst.write_text(VERILOG_HEAD + NETLIST.read_text())
    return paths + [dst]


# --------------------------------------------------------------------------- report

def figures(result, table):
    """The report's figures as data (reports/mmd.json)."""
    b = result.block
    return {
        "ratios": {str(w): {"want": ratio(w), "periods": p} for w, p in sorted(table.items())},
        "area_um2": round(result.width * result.height, 2),
        "size_um": [result.width, result.height],
        "cells_area_um2": round(result.cells_area, 2),
        "devices": {"extracted": result.devices, "cells": result.cell_devices},
        "wires": {n: {"length_um": round(sum(w["layers"].values()), 2),
                      "layers": {k: round(v, 2) for k, v in sorted(w["layers"].items())},
                      "c_fF": round(result.caps.get(n, 0.0) * 1e15, 3) if w["label"] else None}
                  for n, w in sorted(result.wires.items())},
        "drc_errors": b.drc.errors, "drc_no_fill_errors": b.drc_no_fill.errors,
        "lvs": b.lvs.match, "lvs_no_parallel": b.lvs_rings.match,
        "merge_problems": b.merge_problems, "gaps": len(b.gaps), "routed": result.routed,
        "lef_problems": result.lef_problems,
        "antenna": b.antenna.summary if b.antenna else None,
    }


def report_text(fig, run):
    lines = ["# The multi-modulus divider apc_mmd", "", runs.line(run), "",
             "Four 2/3 cells in a ripple chain ended by the 14/15 hard macro (thesis \"Design of "
             "Low power Dividers for a Bluetooth Frequency Synthesizer\", 2.1-2.3, Table 2.1): "
             "stage 1 apc_tspc23_fs, stage 2 apc_tspc23, stages 3 and 4 apc_static23, stage 5 "
             "apc_div1415; N = 224 + 16 P[4] + 8 P[3] + 4 P[2] + 2 P[1] + P[0] (P[0] to stage 1). "
             "OUT is stage 1's MODOUT through apc_buf_2 (flow/designs/apc_mmd/apc_mmd.v says "
             "why). Made by `python -m apportion.mmd` (apportion/mmd.py).", "",
             "## Ratios: Icarus, the netlist with the library's Verilog models", "",
             f"Every state reg 0 at t = 0; the first {SETTLE} output periods left out, the next "
             f"{COUNT} counted in input cycles (CLK rises between rises of OUT).", "",
             "| word | P[4:0] | N wanted | counted periods | |", "|---|---|---|---|---|"]
    for w, r in sorted(fig["ratios"].items(), key=lambda kv: int(kv[0])):   # JSON sorts as text
        ok = len(r["periods"]) == COUNT and all(p == r["want"] for p in r["periods"])
        lines.append(f"| {w} | {int(w):05b} | {r['want']} | {', '.join(map(str, r['periods']))} "
                     f"| {'ok' if ok else 'WRONG'} |")
    lines += ["", "## Layout", "",
              f"- Size {fig['size_um'][0]:g} x {fig['size_um'][1]:g} um = {fig['area_um2']} um2; "
              f"its logic cells' own areas sum to {fig['cells_area_um2']} um2 (the 2/3 cells' row "
              f"width x 5.04 um, the 14/15 macro's 1896.7 um2 outline), "
              f"{100 * fig['cells_area_um2'] / fig['area_um2']:.0f} % of it; the rest is fill, "
              "the tap cells and the margin that carries the pins.",
              f"- Merged GDS: {'our cells and the macro in every instance' if not fig['merge_problems'] else fig['merge_problems']}; "
              f"rows: {'every site covered' if not fig['gaps'] else str(fig['gaps']) + ' gaps'}.",
              f"- Kit DRC (`run_drc.py --no_density`) on the merged GDS as written: "
              f"{fig['drc_errors']} errors; before fill: {fig['drc_no_fill_errors']}. The density "
              "rules are a die's fill figures and were not run on a block this size.",
              f"- Kit LVS (`run_lvs.py --run_mode=deep`, strict ports) against the CDL written from "
              f"the routed netlist: {'match' if fig['lvs'] else 'MISMATCH'}; with "
              f"--no_parallel_res: {'match' if fig['lvs_no_parallel'] else 'MISMATCH'}.",
              f"- Routed netlist against the source netlist: "
              f"{'equal, instance for instance and pin for pin' if not fig['routed'] else fig['routed']}.",
              f"- Magic (the cells' extraction script) on the merged GDS: {fig['devices']['extracted']} "
              f"transistors; the cells hold {fig['devices']['cells']}.",
              f"- Antennas (OpenROAD check_antennas): {fig['antenna']}.",
              f"- Abstract LEF: {'pins on the boundary' if not fig['lef_problems'] else fig['lef_problems']}.",
              "", "## Routed wires", "",
              "Length: the net's routed segments in the DEF (vias left out). C: every capacitor "
              "Magic extracts on the net (`cthresh 0`: its wires and the cells' wiring on it, to "
              "the substrate, the rails and other nets; device capacitance is in the models).", "",
              "| net | what | length (um) | by layer (um) | C (fF) |", "|---|---|---|---|---|"]
    order = list(NAMED) + sorted(n for n in fig["wires"] if n not in NAMED)
    for n in order:
        w = fig["wires"].get(n)
        if w is None:
            continue
        layers = ", ".join(f"{k} {v:g}" for k, v in w["layers"].items()) or "-"
        c = f"{w['c_fF']:.2f}" if w["c_fF"] is not None else "- (not routed)"
        lines.append(f"| {n} | {NAMED.get(n, '')} | {w['length_um']:.2f} | {layers} | {c} |")
    return "\n".join(lines) + "\n"


PROOFS_HEADING = "## Division proofs after extraction"


def proofs_section(path=REPORT.with_name("mmd_proofs.json")):
    """The report's proofs section, from reports/mmd_proofs.json (apportion.mmd_proof),
    or a line saying they have not been run."""
    from .mmd_proof import proofs_text
    path = Path(path)
    if not path.exists():
        return f"{PROOFS_HEADING}\n\nNot run: `python -m apportion.mmd_proof` (make mmd-proofs).\n"
    return proofs_text(json.loads(path.read_text()))


def write_proofs_section(text, path=REPORT):
    """reports/mmd.md with its proofs section replaced by `text`."""
    path = Path(path)
    head = path.read_text().split(PROOFS_HEADING)[0].rstrip("\n")
    path.write_text(head + "\n\n" + text)
    return path


def write_report(fig, run, path=REPORT):
    path = Path(path)
    path.write_text(report_text(fig, run) + "\n" + proofs_section())
    path.with_suffix(".json").write_text(json.dumps(fig, indent=1, sort_keys=True) + "\n")
    return path


def main(argv=None):
    """python -m apportion.mmd: the model check, the flow and its checks, the views, reports/mmd.md."""
    import argparse
    from . import kit
    ap = argparse.ArgumentParser(prog="python -m apportion.mmd", description=main.__doc__)
    ap.add_argument("--model-only", action="store_true", help="only the Icarus ratio table")
    args = ap.parse_args(argv)
    try:
        kit.check()
    except kit.KitError as err:
        print(f"error: {err}", file=sys.stderr)
        return 2
    run = runs.record("python -m apportion.mmd")
    table = model_table()
    problems = table_problems(table)
    print(f"Icarus ratio table: {'224..255 as asked' if not problems else problems}")
    if args.model_only:
        return 0 if not problems else 1
    result = build()
    b = result.block
    print(f"flow {b.flow_seconds:.0f} s; {result.width:g} x {result.height:g} um; DRC {b.drc.errors} "
          f"(before fill {b.drc_no_fill.errors}); LVS {'match' if b.lvs.match else 'MISMATCH'} "
          f"(--no_parallel_res {'match' if b.lvs_rings.match else 'MISMATCH'}); gaps {len(b.gaps)}; "
          f"merge {b.merge_problems or 'ok'}; routed netlist {result.routed or 'equal to the source'}; "
          f"transistors {result.devices} extracted, {result.cell_devices} in the cells")
    ok = result.ok and not problems
    if ok:
        for p in write_views(result):
            print(p)
    print(write_report(figures(result, table), run))
    return 0 if ok else 1


if __name__ == "__main__":
    raise SystemExit(main())
