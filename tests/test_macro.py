"""The hard macro apc_div1415 (cells/apc_div1415.yaml, `macro: apc_div1415`), built from
source: eight apc_sdff, apc_fb1415 and apc_nor2_1 placed and routed by ORFS on our
platform (flow/designs/apc_div1415, through apportion/block.py), every row site filled;
the kit's DRC and deep LVS of the merged GDS as written against the macro's CDL; the
macro's transistors equal to the flat topology's (topologies/div_1415.yaml); the abstract
LEF with its pins on the boundary, equal to the committed one; and one extracted divide
point: Magic's netlist of the merged GDS divides by 15 and by 14 at 0.5 GHz typ, equal to
the Verilog model, MODOUT high one input period per output period."""
import shutil
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from apportion import block, macro, verify
from apportion.build import build_cell
from apportion.cells import CellError, load_cell
from apportion.characterize import divider as d
from apportion.views import LIB_DIR

CELL = "apc_div1415"
F = 0.5e9                     # the slow target; well inside the typ range


@pytest.fixture(scope="module")
def built_macro(macro_1415):
    return macro_1415           # conftest: the flow, the checks, the extraction


def test_macro_is_not_drawn_by_the_row_engine():
    with pytest.raises(CellError, match="hard macro"):
        build_cell(load_cell(CELL))


def test_macro_drc_and_lvs(built_macro):
    r, _ = built_macro
    b = r.block
    assert not b.merge_problems, b.merge_problems
    assert not b.gaps, b.gaps                       # fill is mandatory
    assert b.drc.errors == 0, b.drc.by_rule
    assert b.drc_no_fill.errors == 0, b.drc_no_fill.by_rule
    assert b.lvs.match and b.lvs.circuits_match, b.lvs.errors
    assert b.lvs_rings.match, b.lvs_rings.errors
    assert r.flat_match, r.flat_report


def test_macro_lef(built_macro):
    r, _ = built_macro
    text = r.lef.read_text()
    assert macro.boundary_pins(text, CELL) == []
    for pin in ("CLK", "P", "OUT", "MODOUT", "VDD", "VSS"):
        assert f"PIN {pin}\n" in text
    assert f"SIZE {r.width:g} BY {r.height:g}" in text
    assert (LIB_DIR / "lef" / f"{CELL}.lef").read_text() == text


def _swap_net(text):
    """The routed netlist with F5's D on q3 instead of OUT (Q4): a shift register stage
    skipped, the counter's length changed."""
    lines = text.splitlines(keepends=True)
    start = next(i for i, l in enumerate(lines) if l.strip().startswith("apc_sdff F5"))
    end = next(i for i in range(start, len(lines)) if lines[i].rstrip().endswith(";"))
    body = "".join(lines[start:end + 1])
    damaged = body.replace(".D(OUT)", ".D(q3)")
    assert damaged != body, body
    return "".join(lines[:start]) + damaged + "".join(lines[end + 1:])


def test_swapped_net_is_caught(built_macro, tmp_path):
    """One net of the macro's netlist swapped: the kit's LVS of the (unchanged) merged
    GDS against the CDL written from it mismatches, and so does the flat comparison."""
    r, work = built_macro
    results = block.results_dir(work, CELL)
    bad_v = tmp_path / "6_final.v"
    bad_v.write_text(_swap_net((results / "6_final.v").read_text()))
    bad_cdl = block.write_block_cdl(bad_v, results / "6_final.def", tmp_path / f"{CELL}.cdl",
                                    top=CELL)
    gds = tmp_path / f"{CELL}.gds"
    shutil.copyfile(r.gds, gds)
    lvs = verify.run_lvs(gds, bad_cdl, CELL, tmp_path / "lvs", mode="deep")
    assert not lvs.match
    match, report = macro.flat_equivalence(load_cell(CELL), bad_cdl, tmp_path / "flat")
    assert not match, report


@pytest.fixture(scope="module")
def divides(built_macro, built, tmp_path_factory):
    # the models for Icarus (the same set test_static_cells writes into this build)
    build_dir = d.prepare_schematics(built, models=(d.MIX_CELLS[0], CELL))
    benches = [d.Bench("j1415", CELL, p, periods=3) for p in (1, 0)]
    with ThreadPoolExecutor(2) as ex:
        return list(ex.map(lambda b: d.simulate(b, d.CORNERS[0], F, build_dir), benches))


@pytest.mark.parametrize("i,p", [(0, 1), (1, 0)], ids=["P1", "P0"])
def test_extracted_macro_divides(divides, i, p):
    r = divides[i]
    assert d.netlist_of(CELL, r.build_dir).parent.name == "pex"
    assert r.ok, r.why
    assert r.bench.ratio == 14 + p and r.counts["out"] == r.counts["modout"] == 3
    agrees, pairs, state = d.model_agrees(r)
    assert agrees, (pairs, state)
    assert abs(r.duty["modout"] - 1 / r.bench.ratio) < 0.02, r.duty
    assert r.duty["modout"] < 0.5


def test_wrong_14_15_model_is_caught(divides, tmp_path):
    """The model comparison can fail: the feedback's P term inverted in the model."""
    r = divides[0]
    text = d.models_path(r.build_dir).read_text()
    wrong = tmp_path / "wrong.v"
    damaged = text.replace("(q6 | delayed_P)", "(q6 | !delayed_P)")
    assert damaged != text
    wrong.write_text(damaged)
    assert d.model_agrees(r)[0]
    assert not d.model_agrees(r, model=wrong)[0]
