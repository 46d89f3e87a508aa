"""Damaged copies: each check must catch the fault planted for it.

Each test copies a freshly built cell, plants one known fault with KLayout, and asserts
that the named check reports it -- proof that the check can fail.
"""
import os
from pathlib import Path

import klayout.db as kdb
import pytest

from apportion import checks, verify
from apportion.build import build_cell
from apportion.cells import load_cell
from apportion.layout import plan
from apportion.netlist import cdl
from apportion.template import template

DBU = 0.001


def damaged(tmp_path, name, edit):
    """Build `name`, apply edit(layout, top) to a copy, return (good, damaged) paths."""
    good = build_cell(load_cell(name), tmp_path / "good")
    layout = kdb.Layout()
    layout.read(str(good))
    edit(layout, layout.cell(name))
    bad = tmp_path / "bad" / f"{name}.gds"
    bad.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(bad))
    return good, bad


def layer(layout, name):
    return layout.layer(*checks.LAYERS[name])


def box(x0, y0, x1, y1):
    return kdb.DBox(x0, y0, x1, y1).to_itype(DBU)


def cut(layout, top, name, b):
    """Remove the area b from a layer of the top cell."""
    index = layer(layout, name)
    region = kdb.Region(top.shapes(index)) - kdb.Region(b)
    top.shapes(index).clear()
    top.shapes(index).insert(region)


def pin(name, port):
    return next(p for p in plan(load_cell(name)).pins if p[0] == port)


def test_drc_catches_metal1_spacing_below_rule(tmp_path):
    # Widen the input's Metal1 at its pin towards the output's strip until their gap is
    # 0.14 < M1.b.
    pl = plan(load_cell("apc_inv_1"))
    _, _, a_y0, _, a_y1, *_ = pin("apc_inv_1", "A")
    level = [w for w in pl.wires if w[0] == "m1" and w[2] < a_y1 and w[4] > a_y0]
    a_right = max(w[3] for w in level if w[5] == "A")
    y_left = min(w[1] for w in level if w[5] == "Y" and w[1] > a_right)
    gap = 0.14
    assert gap < template().r["M1.b"] <= y_left - a_right

    def edit(layout, top):
        top.shapes(layer(layout, "Metal1")).insert(box(a_right - 0.01, a_y0, y_left - gap, a_y1))

    good, bad = damaged(tmp_path, "apc_inv_1", edit)
    assert verify.run_drc(good, "apc_inv_1", tmp_path / "drc_good").errors == 0
    result = verify.run_drc(bad, "apc_inv_1", tmp_path / "drc_bad")
    assert "M1.b" in result.by_rule


def _lvs(tmp_path, name, gds):
    netlist = tmp_path / f"{name}.cdl"
    netlist.write_text(cdl(load_cell(name)))
    return verify.run_lvs(gds, netlist, name, tmp_path / f"lvs_{gds.parent.name}")


def test_lvs_catches_the_only_gate_contact_removed(tmp_path):
    # The NMOS gate of the inverter has one contact (its poly pad); without it the gate floats.
    pc = next(p for p in plan(load_cell("apc_inv_1")).paint if p[0] == "pc")

    def edit(layout, top):
        cut(layout, top, "Cont", box(*pc[1:5]))

    good, bad = damaged(tmp_path, "apc_inv_1", edit)
    assert _lvs(tmp_path, "apc_inv_1", good).match
    assert not _lvs(tmp_path, "apc_inv_1", bad).match


def test_lvs_catches_the_buffers_inner_node_cut(tmp_path):
    # Cut the Metal2 that carries n1 from the first stage's drain to the second gate.
    segments = [w for w in plan(load_cell("apc_buf_1")).wires if w[5] == "n1" and w[0] == "m2"]
    assert len(segments) == 1
    _, x0, y0, x1, y1, _ = segments[0]
    mid = (x0 + x1) / 2

    def edit(layout, top):
        cut(layout, top, "Metal2", box(mid - 0.1, y0 - 0.01, mid + 0.1, y1 + 0.01))

    good, bad = damaged(tmp_path, "apc_buf_1", edit)
    assert _lvs(tmp_path, "apc_buf_1", good).match
    assert not _lvs(tmp_path, "apc_buf_1", bad).match


def test_ring_check_catches_a_ring_broken_open(tmp_path):
    tpl = template()
    y0, y1 = tpl.ptap_bar
    width = plan(load_cell("apc_inv_1")).width

    def edit(layout, top):
        cut(layout, top, "Activ", box(width / 2 - 0.15, y0 - 0.01, width / 2 + 0.15, y1 + 0.01))

    good, bad = damaged(tmp_path, "apc_inv_1", edit)
    assert checks.ring_check(good, "apc_inv_1").ok
    result = checks.ring_check(bad, "apc_inv_1")
    assert not result.ok and "ptap ring is not one closed loop" in result.problems[0]


def test_ring_check_catches_a_gate_outside_its_ring(tmp_path):
    # A PMOS-like gate drawn below the ntap ring, in the NWell gap, is outside the ring.
    tpl = template()

    def edit(layout, top):
        y = tpl.nwell_bottom + 0.05
        top.shapes(layer(layout, "Activ")).insert(box(1.0, y, 1.4, y + 0.15))
        top.shapes(layer(layout, "GatPoly")).insert(box(1.135, y - 0.05, 1.265, y + 0.2))

    _, bad = damaged(tmp_path, "apc_inv_1", edit)
    result = checks.ring_check(bad, "apc_inv_1")
    assert not result.ok and any("outside" in p for p in result.problems)


def test_layer_check_catches_nbulay(tmp_path):
    def edit(layout, top):
        top.shapes(layout.layer(32, 0)).insert(box(0, 2.5, 1.0, 5.0))

    good, bad = damaged(tmp_path, "apc_inv_1", edit)
    assert checks.layer_check(good, "apc_inv_1").ok
    result = checks.layer_check(bad, "apc_inv_1")
    assert not result.ok and "nBuLay" in result.problems[0]


def test_xor_catches_a_kit_cell_under_our_name(tmp_path):
    # Scratch build: the kit's inverter copied and renamed as one of ours.
    kit = kdb.Layout()
    kit.read(str(checks.KIT_GDS))
    kit_cell = kit.cell("sg13g2_inv_1")
    planted = kdb.Layout()
    planted.dbu = kit.dbu
    top = planted.create_cell("apc_inv_1")
    top.copy_tree(kit_cell)
    path = tmp_path / "apc_inv_1.gds"
    planted.write(str(path))
    result = checks.kit_likeness(path, "apc_inv_1")
    assert not result.ok and result.problems == ["equals kit cell sg13g2_inv_1"]


def test_pin_check_catches_a_pin_off_its_track(tmp_path):
    def edit(layout, top):
        index = layer(layout, "Metal1.pin")
        for shape in list(top.shapes(index).each()):
            shape.transform(kdb.DTrans(0.0, 0.05))     # every pin 50 nm up, off the track

    good, bad = damaged(tmp_path, "apc_inv_1", edit)
    assert checks.pin_check(good, "apc_inv_1").ok
    result = checks.pin_check(bad, "apc_inv_1")
    assert not result.ok and any("off the tracks" in p for p in result.problems)
