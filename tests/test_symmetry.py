"""Mirror-symmetric cells (topology `mirror:`): the engine draws them so, the check says
so, and the check catches a copy that is not.

- the placement's right half is the left half's image, finger for finger;
- geometry: the device layers of the built cell equal their mirror image (XOR empty);
  caught: one GatPoly finger moved 50 nm, and the same circuit drawn without `mirror:`;
- wiring: each net pair's extracted C within symmetry.PAIR_C_TOLERANCE; caught: the drawn
  cell with one Metal2 wire of Q cut out, and a pair naming a net that does not exist (the same circuit drawn without `mirror:` is
  caught by the geometry check; its pair C lie within the tolerance at these sizes);
- routing: the paired nets' Metal2 runs beside one another's less than where the router
  does not keep them apart (layout_route.MIRROR_COUPLING_PENALTY set to 0: the damaged
  copy);
- no net's Metal2 on one track ends closer than M2.b to its own next piece (a notch the
  kit's DRC flags; the router checks it in mirrored cells); caught: a piece added 0.12 um
  from one of the net's own;
- a bad `mirror:` is refused naming the cell.
"""
import shutil
from pathlib import Path

import klayout.db as kdb
import pytest
import yaml

from apportion import layout_route, symmetry
from apportion.build import build_cell
from apportion.cells import CellError, TOPOLOGY_DIR, load_cell, read_cell
from apportion.checks import LAYERS
from apportion.layout import place, plan
from apportion.layout_place import slots
from apportion.layout_route import draw, paired_side_by_side

CELL = "apc_iqdiv2"


@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    return build_cell(load_cell(CELL), tmp_path_factory.mktemp("sym") / "gds")


def test_placement_is_mirrored():
    cell = load_cell(CELL)
    placed = place(cell)
    pair = dict(cell.mirror)
    pair.update({b: a for a, b in cell.mirror})
    last = max(c for cols in placed.values() for c in cols) + 1    # the last diffusion column
    first = min(c for cols in placed.values() for c in cols) - 1
    for row, cols in placed.items():
        for col, f in cols.items():
            g = cols.get(first + last - col)
            assert g is not None and g.device == pair[f.device] and g.index == f.index, (row, col)
            assert (g.left, g.right) == (cell.net_image(f.right), cell.net_image(f.left))


def test_geometry_mirrored_and_damage_caught(gds, tmp_path):
    assert symmetry.geometry_check(gds, CELL).ok
    layout = kdb.Layout()
    layout.read(str(gds))
    top = layout.cell(CELL)
    poly = layout.layer(*LAYERS["GatPoly"])
    shape = next(s for s in top.shapes(poly).each() if s.is_box() and s.box.height() > s.box.width())
    shape.transform(kdb.Trans(50, 0))                          # one finger 50 nm to the right
    bad = tmp_path / f"{CELL}.gds"
    layout.write(str(bad))
    res = symmetry.geometry_check(bad, CELL)
    assert not res.ok and any(p.startswith("GatPoly") for p in res.problems)


def test_wiring_pairs_within_tolerance(gds):
    res = symmetry.wiring_check(load_cell(CELL), gds)
    assert res.ok, res.problems
    assert len(res.pairs) == len(load_cell(CELL).mirror_nets)


def test_missing_net_fails_naming_it(gds):
    """A pair naming a net that the extraction does not hold fails (the wiring check) or
    raises (the figures), naming the net: never 0 fF on both sides, which would pass."""
    cell = load_cell(CELL)
    res = symmetry.wiring_check(cell, gds, pairs=[("I", "Q"), ("NO_SUCH_NET", "QB")])
    assert not res.ok and len(res.problems) == 1, res.problems
    assert "net NO_SUCH_NET" in res.problems[0] and "no such net" in res.problems[0]
    assert list(res.pairs) == [("I", "Q")]
    with pytest.raises(symmetry.MissingNet, match="net NO_SUCH_NET"):
        symmetry.pair_capacitance(cell, gds, pairs=[("NO_SUCH_NET", "QB")])


def test_paired_nets_kept_apart(monkeypatch):
    """The router keeps the paired nets' Metal2 off one another's neighbouring tracks
    (their coupling is most of the outputs' C); the same placement routed without that
    rule has more of it side by side."""
    cell = load_cell(CELL)
    kept = sum(paired_side_by_side(cell, plan(cell)).values())
    monkeypatch.setattr(layout_route, "MIRROR_COUPLING_PENALTY", 0.0)
    loose = sum(paired_side_by_side(cell, draw(cell, slots(cell, place(cell)))).values())
    assert kept < loose, (kept, loose)


def test_wiring_damage_caught(gds, tmp_path):
    """The drawn cell with net Q's longest Metal2 cut out (an open: the labelled part of Q
    loses that wire's C): the wiring check names the I/Q pair."""
    cell = load_cell(CELL)
    pl = plan(cell)
    seg = max((w for w in pl.wires if w[0] == "m2" and w[5] == "Q"), key=lambda w: w[3] - w[1])
    layout = kdb.Layout()
    layout.read(str(gds))
    top = layout.cell(CELL)
    m2 = layout.layer(*LAYERS["Metal2"])
    region = kdb.Region(top.shapes(m2)) - kdb.Region(kdb.DBox(*seg[1:5]).to_itype(layout.dbu))
    top.shapes(m2).clear()
    top.shapes(m2).insert(region)
    bad = tmp_path / f"{CELL}.gds"
    layout.write(str(bad))
    assert symmetry.geometry_check(bad, CELL).ok          # the devices are untouched
    res = symmetry.wiring_check(cell, bad, pl)
    assert not res.ok and any(p.startswith("I ") for p in res.problems), res.pairs


def m2_notches(pl, space=0.21):
    """(net, y, gap um) where one net's Metal2 pieces on one track are closer than `space`
    (M2.b) without meeting."""
    pieces = {}
    for layer, x0, y0, x1, y1, net in pl.wires:
        if layer == "m2":
            pieces.setdefault((net, round((y0 + y1) / 2, 3)), []).append((x0, x1))
    out = []
    for (net, y), segs in sorted(pieces.items()):
        segs.sort()
        reach = segs[0][1]
        for a, b in segs[1:]:
            if 1e-9 < a - reach < space - 1e-9:
                out.append((net, y, round(a - reach, 3)))
            reach = max(reach, b)
    return out


def test_no_metal2_notch():
    cell = load_cell(CELL)
    pl = plan(cell)
    assert m2_notches(pl) == []
    layer, x0, y0, x1, y1, net = next(w for w in pl.wires if w[0] == "m2")
    pl.wires.append((layer, x1 + 0.12, y0, x1 + 0.5, y1, net))       # damaged: a notch
    assert m2_notches(pl) == [(net, round((y0 + y1) / 2, 3), 0.12)]


def test_plain_placement_caught(tmp_path):
    """The same circuit without `mirror:`: the engine's ordinary placement is not mirrored
    (the geometry check). Its net pairs' C are not held to the tolerance here: at the
    sizes of design/iq/sizing.md (second round) they happen to lie within it (I/Q 9.9 %,
    ta/tb 13.5 %, ha/hb 14.4 %), so the wiring check is exercised on a damaged copy of
    the drawn cell instead (test_wiring_damage_caught)."""
    cell = load_cell(CELL)
    topo = yaml.safe_load((TOPOLOGY_DIR / f"{cell.topology}.yaml").read_text())
    topo.pop("mirror")
    (tmp_path / "topologies").mkdir()
    (tmp_path / "topologies" / "iq_plain.yaml").write_text(yaml.safe_dump(topo))
    params = yaml.safe_load(Path(cell.source).read_text())
    params.update(name="apc_case_iq_plain", topology="iq_plain")
    (tmp_path / "apc_case_iq_plain.yaml").write_text(yaml.safe_dump(params))
    plain = read_cell(tmp_path / "apc_case_iq_plain.yaml")
    assert not plain.mirror
    built = build_cell(plain, tmp_path / "gds")
    assert not symmetry.geometry_check(built, plain.name).ok


@pytest.mark.parametrize("change, words", [
    (lambda m: m["devices"].pop(), "in no pair"),
    (lambda m: m["devices"].append(["MSA1", "MSB2"]), "in two pairs"),
    (lambda m: m["nets"].pop(0), "are not the images"),
    (lambda m: m["devices"].__setitem__(slice(0, 4), [["MSA1", "MHB1"], ["MSA2", "MSB2"],
                                                       ["MSWA1", "MSWB1"], ["MHA1", "MSB1"]]),
     "differ in type or role"),
])
def test_bad_mirror_refused(tmp_path, change, words):
    cell = load_cell(CELL)
    topo = yaml.safe_load((TOPOLOGY_DIR / f"{cell.topology}.yaml").read_text())
    change(topo["mirror"])
    (tmp_path / "topologies").mkdir()
    (tmp_path / "topologies" / "iq_bad.yaml").write_text(yaml.safe_dump(topo))
    params = yaml.safe_load(Path(cell.source).read_text())
    params.update(name="apc_case_iq_bad", topology="iq_bad")
    (tmp_path / "apc_case_iq_bad.yaml").write_text(yaml.safe_dump(params))
    with pytest.raises(CellError, match=words) as err:
        read_cell(tmp_path / "apc_case_iq_bad.yaml")
    assert "apc_case_iq_bad" in str(err.value)
