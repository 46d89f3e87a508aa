"""The layout engine's own claims, each with a damaged copy it catches.

- N and P gates of one net share columns (a gate net crosses the ring gap once);
- fingers share diffusion (row cells: one Activ strip per row; a placement that puts
  two nets on one diffusion is refused);
- multi-finger devices are one device each in the kit's LVS;
- in the TSPC cells (dynamic nodes) every stack inner node is one shared diffusion, and
  no dynamic node's Metal2 runs beside another's (both cost fmin);
- reports/wires.json equals the wires measured on a fresh build.
(The router's refusal of an unroutable cell is tests/cases/apc_bad_route.yaml in
tests/test_params.py.)
"""
import json
from pathlib import Path

import pytest

from apportion import verify
from apportion.build import build_cell
from apportion.cells import CellError, load_cell, read_cell
from apportion.layout import place, plan
from apportion.layout_place import activ_breaks, slots, split_gates, wired_inner_nodes
from apportion.layout_route import dynamic_side_by_side
from apportion.layout_wires import REPORT as WIRES, measure
from apportion.netlist import cdl

CASES = Path(__file__).parent / "cases"


def _damaged_split(placed, net):
    """A copy with the P gate of `net` in a shared column moved to a new column at the end."""
    col = next(c for c, f in placed["p"].items() if f.g == net and placed["n"].get(c, None)
               and placed["n"][c].g == net)
    copy = {row: dict(cols) for row, cols in placed.items()}
    f = copy["p"].pop(col)
    end = max(c for cols in copy.values() for c in cols) + 4
    copy["p"][end] = f
    return copy


@pytest.mark.parametrize("name", ["apc_tspc_div2", "apc_tspc_dff"])
def test_critical_gates_cross_the_gap_once(name):
    cell = load_cell(name)
    placed = place(cell)
    split = split_gates(placed)
    assert not set(split) & set(cell.critical), split
    # Damaged: one QB P gate moved off its N gate's column.
    assert "QB" in split_gates(_damaged_split(placed, "QB"))


TSPC = ["apc_tspc_div2", "apc_tspc_dff", "apc_tspc23", "apc_tspc23_fs"]
SIDE_BY_SIDE_UM = 1.0      # um of one dynamic node's Metal2 beside another's, per cell


@pytest.mark.parametrize("name", TSPC)
def test_stack_inner_nodes_are_shared_diffusion(name):
    cell = load_cell(name)
    placed = place(cell)
    assert wired_inner_nodes(cell, placed) == {}
    # Damaged: a finger on a stack's inner node moved to a new column at the end: the
    # inner node becomes a wire between two diffusions.
    gates = {f.g for cols in placed.values() for f in cols.values()}
    row, col, inner = next((row, c, net) for row, cols in sorted(placed.items())
                           for c, f in sorted(cols.items()) for net in (f.left, f.right)
                           if net not in gates and net not in cell.ports)
    copy = {r: dict(cols) for r, cols in placed.items()}
    copy[row][max(c for cols in copy.values() for c in cols) + 4] = copy[row].pop(col)
    assert inner in wired_inner_nodes(cell, copy)


@pytest.mark.parametrize("name", TSPC)
def test_dynamic_nodes_do_not_run_side_by_side(name):
    cell = load_cell(name)
    pl = plan(cell)
    # The router's penalty leaves at most a short run where a gate column meets the
    # drain diffusion it drives (apc_tspc23: A2 beside B2 for 0.77 um).
    assert sum(dynamic_side_by_side(cell, pl).values()) <= SIDE_BY_SIDE_UM
    # Damaged: one dynamic node's Metal2 copied onto the track above another's.
    segs = [w for w in pl.wires if w[0] == "m2" and w[5] in cell.dynamic]
    a = segs[0]
    b = next(w for w in segs if w[5] != a[5])
    pitch = 0.42
    pl.wires.append(("m2", b[1], a[2] + pitch, b[3], a[4] + pitch, b[5]))
    if min(a[3], b[3]) <= max(a[1], b[1]):        # no overlap in x: put it over a's span
        pl.wires[-1] = ("m2", a[1], a[2] + pitch, a[3], a[4] + pitch, b[5])
    assert sum(dynamic_side_by_side(cell, pl).values()) > SIDE_BY_SIDE_UM


@pytest.mark.parametrize("name", ["apc_inv_4", "apc_buf_2", "apc_buf_4", "apc_buf_1"])
def test_row_cells_share_diffusion(name):
    placed = place(load_cell(name))
    assert activ_breaks(placed) == {"n": 0, "p": 0}
    assert split_gates(placed) == {}
    # Damaged: the last finger of each row one column further right breaks the Activ.
    copy = {row: dict(cols) for row, cols in placed.items()}
    for row in copy:
        last = max(copy[row])
        copy[row][last + 2] = copy[row].pop(last)
    assert activ_breaks(copy) == {"n": 1, "p": 1}


def test_two_nets_on_one_diffusion_are_refused():
    cell = load_cell("apc_tspc_div2")
    placed = place(cell)
    slots(cell, placed)            # the engine's own placement is consistent
    # Damaged: a finger that shares diffusion with its left neighbour turned round.
    row, col = next((row, c) for row, cols in placed.items() for c in cols if c - 2 in cols)
    copy = {r: dict(cols) for r, cols in placed.items()}
    copy[row][col] = copy[row][col].flipped()
    with pytest.raises(CellError, match="puts nets .* on one diffusion"):
        slots(cell, copy)


def test_multi_finger_devices_are_one_device_each(tmp_path):
    cell = read_cell(CASES / "apc_case_div2_nf.yaml")
    gds = build_cell(cell, tmp_path / "gds")
    placed = place(cell)
    fingers = [f for cols in placed.values() for f in cols.values() if f.device == "MN6"]
    assert len(fingers) == 2 and len({f.device for f in fingers}) == 1
    good = tmp_path / "good.cdl"
    good.write_text(cdl(cell))
    result = verify.run_lvs(gds, good, cell.name, tmp_path / "lvs_good")
    assert result.match
    # Damaged: the netlist says MN6 is one finger of 0.6 um, the layout has two.
    bad = tmp_path / "bad.cdl"
    bad.write_text(cdl(cell).replace("MN6 Q QB VSS sub! sg13_lv_nmos w=1.2u l=0.13u ng=2",
                                     "MN6 Q QB VSS sub! sg13_lv_nmos w=0.6u l=0.13u ng=1"))
    assert bad.read_text() != good.read_text()
    assert not verify.run_lvs(gds, bad, cell.name, tmp_path / "lvs_bad").match


def wire_differences(committed, measured):
    """Cells and nets whose committed figures differ from the measured ones."""
    out = []
    for cell in sorted(set(committed) | set(measured)):
        a, b = committed.get(cell, {}), measured.get(cell, {})
        for net in sorted((set(a) | set(b)) - {"inputs"}):    # a row's hash: test_inputs.py
            if a.get(net) != b.get(net):
                out.append(f"{cell}/{net}: committed {a.get(net)}, measured {b.get(net)}")
    return out


def test_committed_wire_report_matches_a_fresh_build(built):
    committed = json.loads(WIRES.with_suffix(".json").read_text())
    measured = json.loads(json.dumps(measure(built)))
    assert wire_differences(committed, measured) == []
    for cell in ("apc_tspc_div2", "apc_tspc_dff"):
        assert {"QB", "B", "A"} <= set(measured[cell])
    # Damaged: one figure changed by 10 fF is caught.
    damaged = json.loads(json.dumps(committed))
    damaged["apc_tspc_div2"]["QB"]["c_fF"] += 0.01
    assert wire_differences(damaged, measured) == [
        f"apc_tspc_div2/QB: committed {damaged['apc_tspc_div2']['QB']}, "
        f"measured {measured['apc_tspc_div2']['QB']}"]
