"""Antenna data of the cells' pins, read from the built GDS, and the block's antenna check.

pin_antenna: per signal pin, the gate area (GatPoly over Activ) and the diffusion area
(Activ outside GatPoly) of the net the pin is on, found through the layer stack
GatPoly/Activ - Cont - Metal1 - Via1 - Metal2 by KLayout's LayoutToNetlist. These are
the ANTENNAGATEAREA / ANTENNADIFFAREA figures of the LEF (apportion/views/lef.py), in
um2, exact (nm2 integers). The gate area is the oxide a router's metal charges on an
input; the diffusion area the drains that drain that charge on an output.

check_block_antennas: OpenROAD `check_antennas` on the routed block's database
(ORFS's 6_final.odb), which reads the LEF's figures against the kit's technology LEF
ratios (ANTENNAAREARATIO and the rest); its report and summary.
"""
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

@dataclass
class AntennaCheck:
    report: Path
    log: Path
    nets: int              # nets checked
    pin_violations: int
    net_violations: int
    gate_pins: int         # cell input pins in the LEF read that carry ANTENNAGATEAREA
    text: str


SUMMARY = re.compile(r"Found (\d+) pin violations?\.\s*Found (\d+) net violations?\.\s*"
                     r"Checked (\d+) nets?\.", re.S)
SUMMARY_ALT = re.compile(r"Found (\d+) net violations?\..*?Found (\d+) pin violations?\."
                         r".*?Checked (\d+) nets?", re.S)


def parse_summary(text):
    """(nets checked, pin violations, net violations) from OpenROAD's ANT-0002 lines."""
    nets = re.search(r"Checked (\d+) nets?", text)
    pins = re.search(r"Found (\d+) pin violations?", text)
    netv = re.search(r"Found (\d+) net violations?", text)
    if not (nets and pins and netv):
        raise RuntimeError("no check_antennas summary (Found .. violations / Checked .. nets) "
                           "in the OpenROAD log")
    return int(nets.group(1)), int(pins.group(1)), int(netv.group(1))


def check_block_antennas(odb, out_dir, openroad=None):
    """OpenROAD check_antennas on a routed database; writes out_dir/antenna.{tcl,rpt,log}.

    Also counts, in the database's libraries (the LEF the flow read), the macro input
    pins that carry a gate area: the check runs on real data only if that is non-zero."""
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    report, log, tcl = out_dir / "antenna.rpt", out_dir / "antenna.log", out_dir / "antenna.tcl"
    tcl.write_text(
        f"read_db {{{Path(odb).resolve()}}}\n"
        "set gate_pins 0\n"
        "foreach lib [[ord::get_db] getLibs] {\n"
        "  foreach master [$lib getMasters] {\n"
        "    foreach mterm [$master getMTerms] {\n"
        "      if {[$mterm getIoType] eq \"INPUT\" && [$mterm hasDefaultAntennaModel]} {\n"
        "        if {[llength [[$mterm getDefaultAntennaModel] getGateArea]]} {incr gate_pins}\n"
        "      }\n"
        "    }\n"
        "  }\n"
        "}\n"
        "puts \"APC gate pins with ANTENNAGATEAREA: $gate_pins\"\n"
        f"check_antennas -verbose -report_file {{{report.resolve()}}}\n"
        "exit\n")
    cmd = [openroad or os.environ.get("OPENROAD_EXE", "openroad"), "-no_init", "-no_splash",
           "-exit", str(tcl)]
    proc = subprocess.run(cmd, capture_output=True, text=True)
    text = proc.stdout + proc.stderr
    log.write_text(text)
    if proc.returncode != 0:
        raise RuntimeError(f"openroad check_antennas exited {proc.returncode}; log {log}\n"
                           f"{text[-2000:]}")
    m = re.search(r"APC gate pins with ANTENNAGATEAREA: (\d+)", text)
    nets, pin_v, net_v = parse_summary(text)
    return AntennaCheck(report, log, nets, pin_v, net_v, int(m.group(1)), text)
