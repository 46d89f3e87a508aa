"""Antenna figures of the LEF, recomputed another way: gate areas from the topology
(w x nf x L of every device whose gate is on the pin's net) and both areas from a flood
fill of plain KLayout regions over the built GDS (not LayoutToNetlist, which the writer
uses). Damaged copies of the LEF (a gate area halved, a diffusion area changed, a figure
removed) must be caught."""
import re
from pathlib import Path

import klayout.db as kdb
import pytest

from apportion import kit
from apportion.cells import load_cell, row_cell_names
from apportion.checks import LAYERS
from apportion.template import template
from apportion.views import LIB, LIB_DIR
from apportion.views.lef import parse_lef

LEF = LIB_DIR / "lef" / f"{LIB}.lef"
KIT_LEF = kit.STDCELL_LEF


def topology_gate_nm2(cell, net):
    """Gate area on a net from the parameter set: sum of w x nf x L, in nm2."""
    length = round(template().r["Gat.a"] * 1000)
    total = 0
    for d in cell.devices:
        if d.g == net:
            role = cell.roles[d.role]
            total += round(role["w"] * 1000) * role["nf"] * length
    return total


def flood_fill_areas(gds, name):
    """{pin: {"gate": nm2, "diff": nm2}} by growing each pin's net layer by layer with
    Region.interacting until it stops changing (a flat, separate path from the writer's)."""
    layout = kdb.Layout()
    layout.read(str(gds))
    top = layout.cell(name)

    def reg(key):
        li = layout.find_layer(*LAYERS[key])
        return kdb.Region(top.begin_shapes_rec(li)).merged() if li is not None else kdb.Region()

    activ, poly, cont, m1, via1, m2 = (reg(k) for k in
                                       ("Activ", "GatPoly", "Cont", "Metal1", "Via1", "Metal2"))
    diff = activ - poly
    out = {}
    li = layout.find_layer(*LAYERS["Metal1.text"])
    it = top.begin_shapes_rec(li)
    while not it.at_end():
        t = it.shape().text.transformed(it.trans())
        it.next()
        seed = kdb.Box(t.x - 1, t.y - 1, t.x + 1, t.y + 1)
        net = {"m1": m1.interacting(kdb.Region(seed)), "cont": kdb.Region(),
               "via1": kdb.Region(), "m2": kdb.Region(), "poly": kdb.Region(),
               "diff": kdb.Region()}
        size = -1
        while size != sum(r.count() for r in net.values()):
            size = sum(r.count() for r in net.values())
            net["cont"] = cont.interacting(net["m1"] + net["poly"] + net["diff"])
            net["via1"] = via1.interacting(net["m1"] + net["m2"])
            net["m2"] = m2.interacting(net["via1"])
            net["m1"] = m1.interacting(net["cont"] + net["via1"] + net["m1"])
            # Cont lands on Activ outside the gate, or on GatPoly off Activ.
            net["poly"] = poly.interacting(net["cont"])
            net["diff"] = diff.interacting(net["cont"])
        out[t.string] = {"gate": int((net["poly"] & activ).area()),
                         "diff": int(net["diff"].area())}
    return out


def antenna_problems(lef_path, gds_dir):
    """Every signal pin's LEF figures against the topology and the flood fill."""
    macros = parse_lef(Path(lef_path).read_text())
    problems = []
    for name in row_cell_names():
        cell = load_cell(name)
        lef = macros[name]["antenna"]
        fill = flood_fill_areas(Path(gds_dir) / f"{name}.gds", name)
        for pin in cell.signal_ports:
            got = lef.get(pin, {"gate": 0, "diff": 0})
            want = {"gate": topology_gate_nm2(cell, pin), "diff": fill[pin]["diff"]}
            if fill[pin]["gate"] != want["gate"]:
                problems.append(f"{name} {pin}: GDS gate area {fill[pin]['gate']} nm2 differs "
                                f"from the topology's {want['gate']} nm2")
            for kind in ("gate", "diff"):
                if got[kind] != want[kind]:
                    problems.append(f"{name} {pin}: LEF {kind} area {got[kind]} nm2, "
                                    f"recomputed {want[kind]} nm2")
        for pin in lef:
            if pin not in cell.signal_ports:
                problems.append(f"{name} {pin}: antenna figures on a supply pin")
    return problems


def test_lef_antenna_figures(built):
    assert antenna_problems(LEF, built / "gds") == []


def test_every_input_and_output_carries_data():
    """Every input of a cell with devices has a gate area, every output a drain area."""
    macros = parse_lef(LEF.read_text())
    for name in row_cell_names():
        cell = load_cell(name)
        for pin, kind in cell.ports.items():
            if kind == "input":
                assert macros[name]["antenna"][pin]["gate"] > 0, (name, pin)
            if kind == "output":
                assert macros[name]["antenna"][pin]["diff"] > 0, (name, pin)


def _damage(tmp_path, old, new):
    text = LEF.read_text()
    start = text.index("MACRO apc_inv_1\n")
    end = text.index("END apc_inv_1\n", start)
    assert text.count(old, start, end) == 1, old
    bad = text[:start] + text[start:end].replace(old, new) + text[end:]
    path = tmp_path / "damaged.lef"
    path.write_text(bad)
    return path


def test_halved_gate_area_is_caught(built, tmp_path):
    path = _damage(tmp_path, "ANTENNAGATEAREA 0.2418", "ANTENNAGATEAREA 0.1209")
    problems = antenna_problems(path, built / "gds")
    assert problems == ["apc_inv_1 A: LEF gate area 120900 nm2, recomputed 241800 nm2"]


def test_changed_diff_area_is_caught(built, tmp_path):
    text = LEF.read_text()
    line = next(l for l in text[text.index("MACRO apc_inv_1\n"):].splitlines()
                if "ANTENNADIFFAREA" in l)
    value = re.search(r"ANTENNADIFFAREA ([\d.]+)", line).group(1)
    path = _damage(tmp_path, line, line.replace(f"ANTENNADIFFAREA {value}",
                                                f"ANTENNADIFFAREA {float(value) * 2:.4f}"))
    problems = antenna_problems(path, built / "gds")
    assert len(problems) == 1 and problems[0].startswith("apc_inv_1 Y: LEF diff area")


def test_missing_gate_area_is_caught(built, tmp_path):
    path = _damage(tmp_path, "      ANTENNAGATEAREA 0.2418 LAYER Metal1 ;\n", "")
    problems = antenna_problems(path, built / "gds")
    assert problems == ["apc_inv_1 A: LEF gate area 0 nm2, recomputed 241800 nm2"]


def test_inv_1_gate_area_equals_the_kit_inv_1():
    """Sanity: apc_inv_1 has the kit inv_1's finger widths (N 0.74, P 1.12, L 0.13), so
    its input gate area must be the kit LEF's 0.2418 um2. (Drain areas differ: ours
    0.9207 um2 = 1.86 um x 0.495 um of drain against the kit's 0.6324 = 1.86 x 0.34.)"""
    kit = parse_lef(KIT_LEF.read_text())["sg13g2_inv_1"]["antenna"]["A"]["gate"]
    ours = parse_lef(LEF.read_text())["apc_inv_1"]["antenna"]["A"]["gate"]
    assert kit == ours == 241800
