"""Antenna data of the cells' pins, read from the built GDS, and the block's antenna check.

pin_antenna: per signal pin, the gate area (GatPoly over Activ) and the diffusion area
(Activ outside GatPoly) of the net the pin is on, found through the layer stack
GatPoly/Activ - Cont - Metal1 - Via1 - Metal2 by KLayout's LayoutToNetlist. These are
the ANTENNAGATEAREA / ANTENNADIFFAREA figures of the LEF (apportion/views/lef.py), in
um2, exact (nm2 integers). The gate area is the oxide a router's metal charges on an
input; the diffusion area the drains that drain that charge on an output.

check_block_antennas: OpenROAD `check_antennas -verbose` on the routed block's database
(ORFS's 6_final.odb), which weighs the metal on every net against the gate areas of the
LEF the flow read, by the kit's technology-LEF ratios (ANTENNAAREARATIO and the rest).
The report lists a net only where its pins carry a gate area, so its net and pin counts
show the check had data to work on; the gate areas in the database are returned too.
"""
import json
import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from .checks import LAYERS


def _label_points(layout, top):
    li = layout.find_layer(*LAYERS["Metal1.text"])
    points = []
    if li is None:
        return points
    it = top.begin_shapes_rec(li)
    while not it.at_end():
        if it.shape().is_text():
            t = it.shape().text.transformed(it.trans())
            points.append((t.string, kdb.Point(t.x, t.y)))
        it.next()
    return points


def pin_antenna(gds, name):
    """{pin: {"gate": nm2, "diff": nm2}} for every labelled Metal1 pin of the cell."""
    layout = kdb.Layout()
    layout.read(str(gds))
    top = layout.cell(name)
    if top is None:
        raise ValueError(f"{name}: no cell {name} in {gds}")
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, top, []))
    layer = {}
    for key in ("Activ", "GatPoly", "Cont", "Metal1", "Via1", "Metal2"):
        li = layout.find_layer(*LAYERS[key])
        layer[key] = l2n.make_layer(li, key) if li is not None else l2n.make_layer(key)
    gate = layer["GatPoly"] & layer["Activ"]
    diff = layer["Activ"] - layer["GatPoly"]
    l2n.register(gate, "gate")
    l2n.register(diff, "diff")
    stack = [(gate, layer["GatPoly"]), (layer["GatPoly"], layer["Cont"]),
             (diff, layer["Cont"]), (layer["Cont"], layer["Metal1"]),
             (layer["Metal1"], layer["Via1"]), (layer["Via1"], layer["Metal2"])]
    for region in (gate, diff, *layer.values()):
        l2n.connect(region)
    for a, b in stack:
        l2n.connect(a, b)
    l2n.extract_netlist()
    out = {}
    for pin, point in _label_points(layout, top):
        net = l2n.probe_net(layer["Metal1"], point)
        if net is None:
            raise ValueError(f"{name}: pin label {pin} lies on no Metal1")
        area = {k: int(l2n.shapes_of_net(net, region, True).merged().area())
                for k, region in (("gate", gate), ("diff", diff))}
        if pin in out and out[pin] != area:
            raise ValueError(f"{name}: pin {pin} labels two different nets")
        out[pin] = area
    return out


def um2(nm2):
    """nm2 (an integer) as um2, exact, with at least four decimals (as the kit's LEF)."""
    q, r = divmod(int(nm2), 10 ** 6)
    frac = f"{r:06d}".rstrip("0")
    return f"{q}.{frac:0<4}"


# --------------------------------------------------------------------------- block

# Run under `openroad -python`: the gate areas of the masters in the database (the LEF
# the flow read; getGateArea returns through an argument Tcl cannot pass), then the check.
ANTENNA_PY = """\
import json
from openroad import Design, Tech
tech = Tech()
design = Design(tech)
{read}
areas = {{}}
for lib in tech.getDB().getLibs():
    for master in lib.getMasters():
        for mterm in master.getMTerms():
            if mterm.hasDefaultAntennaModel():
                gate = sum(a for a, _ in mterm.getDefaultAntennaModel().getGateArea())
                areas.setdefault(master.getName(), {{}})[mterm.getName()] = gate
print("APC_GATE_AREAS " + json.dumps(areas, sort_keys=True))
design.evalTclString("check_antennas -verbose -report_file {{{report}}}")
"""


@dataclass
class AntennaCheck:
    report: Path
    log: Path
    nets: int              # nets the report lists
    gate_nets: int         # of those, nets with a gate pin (checked layer by layer)
    pins: int              # gate pins on those nets
    pin_violations: int
    net_violations: int
    gate_areas: dict       # {master: {pin: um2}} as the database holds them
    used: dict             # the same for the masters placed in the block

    @property
    def summary(self):
        return (f"{self.gate_nets} of {self.nets} nets with gate pins ({self.pins} pins) "
                f"checked; {self.net_violations} net and {self.pin_violations} pin violations")


def parse_check(text, report_text):
    """(nets listed, nets with gate pins, gate pins, net violations, pin violations) from
    the log and the -verbose report."""
    netv = re.search(r"Found (\d+) net violations?", text)
    pinv = re.search(r"Found (\d+) pin violations?", text)
    if not (netv and pinv):
        raise RuntimeError("no check_antennas summary (Found .. net/pin violations) in the "
                           "OpenROAD log")
    blocks = re.split(r"^Net: ", report_text, flags=re.M)[1:]
    pins = [len(re.findall(r"^\s+Pin: ", b, re.M)) for b in blocks]
    return len(blocks), sum(1 for n in pins if n), sum(pins), int(netv.group(1)), int(pinv.group(1))


def check_block_antennas(out_dir, odb=None, tech_lef=None, lef=None, def_file=None,
                         openroad=None):
    """OpenROAD check_antennas on the routed block: its database (odb: the LEF the flow
    read) or tech_lef + lef + def_file. Writes out_dir/antenna.{py,log,rpt}."""
    out_dir = Path(out_dir).resolve()
    out_dir.mkdir(parents=True, exist_ok=True)
    report, log, script = out_dir / "antenna.rpt", out_dir / "antenna.log", out_dir / "antenna.py"
    if odb:
        read = f"design.readDb({str(Path(odb).resolve())!r})"
    else:
        read = "\n".join(f"design.evalTclString({cmd!r})" for cmd in
                         (f"read_lef {{{Path(tech_lef).resolve()}}}",
                          f"read_lef {{{Path(lef).resolve()}}}",
                          f"read_def {{{Path(def_file).resolve()}}}"))
    script.write_text(ANTENNA_PY.format(read=read, report=report))
    report.unlink(missing_ok=True)
    # -no_init: no ~/.openroad is read, so a file in HOME changes no run
    cmd = [openroad or os.environ.get("OPENROAD_EXE", "openroad"), "-python", "-no_init",
           "-no_splash", "-exit", str(script)]
    proc = subprocess.run(cmd, capture_output=True, text=True, cwd=out_dir)
    text = proc.stdout + proc.stderr
    log.write_text(text)
    m = re.search(r"^APC_GATE_AREAS (.*)$", text, re.M)
    if proc.returncode != 0 or m is None or not report.exists():
        raise RuntimeError(f"openroad check_antennas failed (exit {proc.returncode}); log {log}"
                           f"\n{text[-2000:]}")
    areas = json.loads(m.group(1))
    masters = set(re.findall(r"^\s+Pin:\s+\S+ \((\S+)\)", report.read_text(), re.M))
    nets, gate_nets, pins, net_v, pin_v = parse_check(text, report.read_text())
    return AntennaCheck(report, log, nets, gate_nets, pins, pin_v, net_v, areas,
                        {k: v for k, v in areas.items() if k in masters})
