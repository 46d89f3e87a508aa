"""Wire report: length and Magic-extracted capacitance of every signal net of every cell.

Length (um): the net's signal Metal1 and Metal2 of the plan (apportion.layout), each layer
merged and divided by its wire width (0.22 um Metal1 strips, 0.20 um Metal2 tracks), so
overlapping pieces count once. C (fF): the sum of every capacitor Magic extracts on the
net (`ext2spice cthresh 0`: to substrate, to the rails and to other nets) from the built
GDS; a copy of it carries a Metal1 text label per internal net at a point of its wire,
so that Magic names the node after the net (the shipped GDS is not changed).

reports/wires.json: {cell: {net: {"c_fF": .., "length_um": .., and what makes the C up:
"m1_um", "m2_um", "c_ground_fF" (to the rails and the substrate), "c_coupling_fF" (to
other nets), "neighbours" (the three largest couplings), "gates", "diffusions" (device
terminals on the net), "why" (the same as one line)}}}, read by targets.yaml
(`wires:apc_tspc_div2/QB/c_fF`; `why` is the "what holds it" of reports/unmet.md);
reports/wires.md: the same as tables.
"""
import json
import tempfile
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import klayout.db as kdb

from . import runs
from .build import BUILD
from .cells import row_library
from .checks import LAYERS
from .extract import parse_netlist, run_magic
from .layout import plan
from .layout_parts import RAILS
from .template import ROOT, template

REPORT = ROOT / "reports" / "wires.md"
DBU = 0.001


def layer_lengths(pl):
    """{(net, layer): um} of a plan's signal Metal1 ("m1") and Metal2 ("m2")."""
    t = template().t
    width = {"m1": t["strip_width"], "m2": t["m2_width"]}
    regions = {}
    for layer, x0, y0, x1, y1, net in pl.wires:
        regions.setdefault((net, layer), kdb.Region()).insert(
            kdb.DBox(x0, y0, x1, y1).to_itype(DBU))
    return {k: region.merged().area() * DBU * DBU / width[k[1]] for k, region in regions.items()}


def lengths(pl):
    """{net: um of Metal1 + Metal2} of a plan's signal wires."""
    out = {}
    for (net, _), um in layer_lengths(pl).items():
        out[net] = out.get(net, 0.0) + um
    return {n: round(v, 2) for n, v in out.items()}


def terminals(cell):
    """{net: (gate fingers, diffusion sides)} of the cell's devices (a finger's source
    and drain are two diffusion sides; side-by-side fingers share one diffusion)."""
    out = {}
    for dev in cell.devices:
        nf = cell.roles[dev.role]["nf"]
        g = out.get(dev.g, (0, 0))
        out[dev.g] = (g[0] + nf, g[1])
        for net in (dev.d, dev.s):
            a = out.get(net, (0, 0))
            out[net] = (a[0], a[1] + nf)
    return out


def label_points(pl):
    """One point on each signal net's Metal1 (the middle of its first strip)."""
    points = {}
    for layer, x0, y0, x1, y1, net in pl.wires:
        if layer == "m1" and net not in points:
            points[net] = ((x0 + x1) / 2, (y0 + y1) / 2)
    return points


def net_capacitance(cell, gds, pl):
    """({net: F}, {net: {neighbour: F}}): the total and the coupling capacitance per net,
    by Magic on a copy of the GDS with every net labelled."""
    layout = kdb.Layout()
    layout.read(str(gds))
    top = layout.cell(cell.name)
    text = layout.layer(*LAYERS["Metal1.text"])
    have = {s.text_string for s in top.shapes(text).each() if s.is_text()}
    for net, (x, y) in sorted(label_points(pl).items()):
        if net not in have:
            top.shapes(text).insert(kdb.DText(net, kdb.DTrans(x, y)))
    with tempfile.TemporaryDirectory(prefix=f"{cell.name}.wires.") as tmp:
        copy = Path(tmp) / f"{cell.name}.gds"
        layout.write(str(copy))
        net = parse_netlist(run_magic(copy, cell.name, tmp))
    caps, pairs = {}, {}
    for a, b, farad in net.caps:
        for n in {a, b}:
            caps[n] = caps.get(n, 0.0) + farad
        if a != b:
            for n, other in ((a, b), (b, a)):
                pairs.setdefault(n, {})[other] = pairs.get(n, {}).get(other, 0.0) + farad
    return caps, pairs


GROUND = {"VSS", "VDD"}          # rails, and Magic's substrate node (named below)


def composition(net, caps, pairs, layers, terms, substrate):
    """What makes up one net's C: {"m1_um", "m2_um", "c_ground_fF" (to the rails and the
    substrate), "c_coupling_fF" (to other signal nets), "neighbours" (the largest three
    from 0.005 fF; an inner node without wires keeps Magic's name), "gates", "diffusions"} and the same as one line ("why")."""
    ground = sum(f for other, f in pairs.get(net, {}).items() if other in GROUND or other == substrate)
    ground += caps[net] - sum(pairs.get(net, {}).values())          # caps to the node itself
    coupling = {o: f for o, f in pairs.get(net, {}).items() if o not in GROUND and o != substrate}
    top = [kv for kv in sorted(coupling.items(), key=lambda kv: -kv[1])[:3] if kv[1] >= 5e-18]
    g, dsides = terms.get(net, (0, 0))
    out = {"m1_um": round(layers.get((net, "m1"), 0.0), 2), "m2_um": round(layers.get((net, "m2"), 0.0), 2),
           "c_ground_fF": round(ground * 1e15, 3), "c_coupling_fF": round(sum(coupling.values()) * 1e15, 3),
           "neighbours": {o: round(f * 1e15, 3) for o, f in top}, "gates": g, "diffusions": dsides}
    out["why"] = (f"{caps[net] * 1e15:.2f} fF = {out['c_ground_fF']:.2f} to rails/substrate + "
                  f"{out['c_coupling_fF']:.2f} coupling (most: "
                  + ", ".join(f"{o} {f:.2f}" for o, f in out["neighbours"].items())
                  + f"); Metal1 {out['m1_um']:.1f} um, Metal2 {out['m2_um']:.1f} um; "
                  f"{g} gate and {dsides} diffusion terminals")
    return out


def cell_wires(cell, build_dir=BUILD):
    pl = plan(cell)
    gds = Path(build_dir) / "gds" / f"{cell.name}.gds"
    caps, pairs = net_capacitance(cell, gds, pl)
    nets = sorted({w[5] for w in pl.wires} - RAILS)
    missing = [n for n in nets if n not in caps]
    if missing:
        raise RuntimeError(f"{cell.name}: Magic named no node after net(s) {', '.join(missing)}")
    # Magic's substrate node: the one node that is neither a net of the cell nor a rail
    known = set(nets) | RAILS | set(cell.ports) | {n for d in cell.devices for n in (d.d, d.g, d.s)}
    others = [n for n in caps if n not in known]
    substrate = others[0] if len(others) == 1 else None
    layers, terms = layer_lengths(pl), terminals(cell)
    return cell.name, {n: {"c_fF": round(caps[n] * 1e15, 3), "length_um": lengths(pl).get(n, 0.0),
                           **composition(n, caps, pairs, layers, terms, substrate)}
                       for n in nets}


def measure(build_dir=BUILD, cells=None, workers=None):
    """{cell: {net: {c_fF, length_um}}} of every cell with transistors."""
    import os
    cells = [c for c in (cells or row_library()) if c.devices]
    with ProcessPoolExecutor(workers or len(os.sched_getaffinity(0))) as pool:
        return dict(pool.map(cell_wires, cells, [build_dir] * len(cells)))


HASH = "inputs"     # a row's field beside its nets: the hash of its inputs (apportion.inputs.wires)


def report_text(data, run=None):
    lines = ["# Wires per net", "",
             runs.line(run or runs.record("make wires")), "",
             "Regenerated by `make` (`python -m apportion wires`) from the built GDS: "
             "length = the net's Metal1 + Metal2 in the cell (merged area / wire width), "
             "C = every capacitor Magic extracts on the net (`cthresh 0`: to substrate, "
             "rails and other nets; device capacitance is in the models, not here), split into "
             "C to the rails and substrate and C coupling to other nets (the largest named), "
             "with the net's Metal1 and Metal2 length and its device terminals. "
             "Critical nets (the topology's `critical:`) are marked *.", ""]
    from .cells import load_cell
    for cell, nets in sorted(data.items()):
        nets = {n: v for n, v in nets.items() if n != HASH}
        critical = set(load_cell(cell).critical)
        lines += [f"## {cell}", "", "| net | length (um) | C (fF) | what makes it up |", "|---|---|---|---|"]
        for net, v in sorted(nets.items(), key=lambda kv: -kv[1]["c_fF"]):
            mark = " *" if net in critical else ""
            lines.append(f"| {net}{mark} | {v['length_um']:.2f} | {v['c_fF']:.3f} | {v['why'].split(' = ', 1)[1]} |")
        lines.append("")
    return "\n".join(lines)


def write_report(data, path=REPORT):
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(report_text(data))
    Path(path).with_suffix(".json").write_text(json.dumps(data, indent=1, sort_keys=True) + "\n")
    return Path(path)
