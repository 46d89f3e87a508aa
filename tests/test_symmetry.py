"""Mirror-symmetric cells (topology `mirror:`): the engine draws them so, the check says
so, and the check catches a copy that is not.

- the placement's right half is the left half's image, finger for finger;
- geometry: the device layers of the built cell equal their mirror image (XOR empty);
  caught: one GatPoly finger moved 50 nm, and the same circuit drawn without `mirror:`;
- wiring: each net pair's extracted C within symmetry.PAIR_C_TOLERANCE; caught: the same
  circuit drawn without `mirror:` (the engine's ordinary placement);
- a bad `mirror:` is refused naming the cell.
"""
import shutil
from pathlib import Path

import klayout.db as kdb
import pytest
import yaml

from apportion import symmetry
from apportion.build import build_cell
from apportion.cells import CellError, TOPOLOGY_DIR, load_cell, read_cell
from apportion.checks import LAYERS
from apportion.layout import place, plan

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


def test_plain_placement_caught(tmp_path):
    """The same circuit without `mirror:`: the engine's ordinary placement is not mirrored,
    and its net pairs differ by more than the tolerance."""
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
    res = symmetry.wiring_check(plain, built, plan(plain), pairs=cell.mirror_nets)
    assert not res.ok, res.pairs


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
