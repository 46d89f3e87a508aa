"""The hard macro apc_div1415 (cells/apc_div1415.yaml, `macro: apc_div1415`), built from
source: eight apc_sdff, apc_fb1415 and apc_nor2_1 placed and routed by ORFS on our
platform (flow/designs/apc_div1415, through apportion/block.py), every row site filled;
the kit's DRC and deep LVS of the merged GDS as written against the macro's CDL; the
macro's transistors equal to the flat topology's (topologies/div_1415.yaml); the abstract
LEF with its pins on the boundary, equal to the committed one; and one extracted divide
point: Magic's netlist of the merged GDS divides by 15 and by 14 at 0.5 GHz typ, equal to
the Verilog model, MODOUT high one input period per output period."""
import re
import shutil
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from apportion import block, macro, verify
from apportion.build import build_cell
from apportion.cells import CellError, load_cell
from apportion.runs import without_run
from apportion.characterize import divider as d
from apportion.views import LIB_DIR

CELL = "apc_div1415"
F = 0.5e9                     # the slow target; well inside the typ range
PLACE_TOL = 0.01              # as test_characterize_seq: margins first in a deck and after another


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


# --- its Liberty (libs.ref/apc_sg13g2/lib/apc_div1415_<corner>.lib) --------------------------

LIB_TOLERANCE = 0.10        # table vs fresh simulation, as for every clocked cell


def _macro_lib(corner):
    from apportion.views.liberty import macro_liberty_path
    return macro_liberty_path(CELL, corner)


def test_macro_liberty_groups():
    """Each corner's Liberty: one cell, its die as area, a statetable of the eight
    registers, OUT and MODOUT as its nodes' functions, CLK -> OUT and CLK -> MODOUT
    rising-edge arcs with NLDM tables, setup and hold of P, the clock's pulse widths."""
    from apportion.characterize.corners import CORNERS
    from apportion.views.liberty import read_liberty
    for c in CORNERS:
        lib = read_liberty(_macro_lib(c.name).read_text())
        cell = lib.one("cell", CELL)
        assert abs(float(cell.attrs["area"]) - 53.76 * 35.28) < 0.01
        table = cell.one("statetable")
        assert len(table.args[1].split()) == 8
        for pin, function in (("OUT", "IQ4"), ("MODOUT", "IQ1 & !IQ2")):
            p = cell.one("pin", pin)
            assert p.attrs["state_function"] == function
            arc = p.one("timing")
            assert (arc.attrs["related_pin"], arc.attrs["timing_type"]) == ("CLK", "rising_edge")
            assert arc.find("cell_rise") and arc.find("cell_fall")
        kinds = {t.attrs["timing_type"] for t in cell.one("pin", "P").find("timing")}
        assert kinds == {"setup_rising", "hold_rising"}, kinds
        clk = cell.one("pin", "CLK")
        assert clk.attrs["clock"] == "true" and float(clk.attrs["capacitance"]) > 0


def test_macro_liberty_arc_matches_fresh_simulation(built_macro, built, tmp_path):
    """CLK -> OUT of the typ Liberty against ngspice run now on the macro's extracted
    netlist (mid-table slew and load); the same check fails on the table halved."""
    from apportion.characterize.check import KINDS, clocked_interpolation_error
    from apportion.characterize.corners import CORNERS
    typ = CORNERS[0].name
    err = clocked_interpolation_error(_macro_lib(typ), load_cell(CELL), typ, built, pin="OUT")
    for kind in KINDS:
        assert err[kind]["error"] <= LIB_TOLERANCE, (kind, err[kind])
    text = _macro_lib(typ).read_text()
    at = text.index("cell_rise (", text.index("pin (OUT)"))
    v0 = text.index("values (", at)
    v1 = text.index(");", v0)
    halved = re.sub(r"[-+0-9.]+(?:e[-+]?\d+)?", lambda m: f"{float(m.group(0)) / 2:.6g}",
                    text[v0 + len("values ("):v1])
    damaged = tmp_path / "halved.lib"
    damaged.write_text(text[:v0] + "values (" + halved + text[v1:])
    bad = clocked_interpolation_error(damaged, load_cell(CELL), typ, built, pin="OUT")
    assert bad["cell_rise"]["error"] > LIB_TOLERANCE
    assert bad["cell_fall"]["error"] <= LIB_TOLERANCE


@pytest.mark.xfail(reason="listed miss miss.macro-place-hold (misses.yaml): on the pass-latch "
                   "macro the place check stops at hf_p_00, its reference trial's outputs wrong")
def test_macro_trial_does_not_depend_on_its_place_in_the_deck(built_macro, built, monkeypatch):
    """As test_characterize_seq's place test and its damaged deck, on the macro's extracted
    netlist: P's setup and hold trials at the [0][0] values of the committed typ Liberty
    give the same margin first in their deck (from the operating point) and after each
    other. With the floating nets left to the trial before (the planted bug
    tests/faults/seq_unheld_gap.py on a copy of every clocked deck) P's fall
    setup trial does not (the feedback gate's series-pMOS nodes f4 and m1 keep what the
    edge before left: at the committed 0.866 ns, margin -0.056 first, -0.42 to -0.44 after
    another)."""
    from apportion.characterize import seqdeck
    from apportion.characterize.check import (liberty_arcs, place_margins, place_problems,
                                              place_values)
    from apportion.characterize.corners import CORNERS
    typ = CORNERS[0].name
    cell = load_cell(CELL)
    values = {k: v for k, v in place_values(_macro_lib(typ), CELL).items() if k.endswith("_p_00")}
    assert len(values) == 4, values
    kw = dict(build_dir=built, arcs=liberty_arcs(_macro_lib(typ), cell))
    got = place_margins(cell, typ, values, **kw)
    assert all(len(r["after"]) == 3 for r in got.values())
    assert place_problems(got, PLACE_TOL) == []
    from faults.seq_unheld_gap import wrap
    count = {}
    monkeypatch.setattr(seqdeck, "run_deck", wrap(seqdeck.run_deck, count))
    bad = place_problems(place_margins(cell, typ, values, **kw), PLACE_TOL)
    assert count.get("decks") and count.get("opened"), count     # the damage applied
    assert {key for key, *_ in bad} >= {"sf_p_00"}, bad


def test_macro_liberty_in_opensta(tmp_path):
    """OpenSTA reads the cell library's and the macro's Liberty (every corner) without a
    warning and times P and MODOUT; the committed reports/sta_macros.md is what it
    reports. A damaged copy (the statetable's closing brace gone) is refused."""
    from apportion.characterize.check import (MACRO_NETLIST, MACRO_STA_REPORT, macro_sta_text,
                                              sta_macro)
    from apportion.characterize.corners import CORNERS
    from apportion.views.liberty import liberty_path
    netlist = tmp_path / "mac.v"
    netlist.write_text(MACRO_NETLIST.format(cell=CELL))
    for c in CORNERS:
        r = sta_macro([liberty_path(c.name), _macro_lib(c.name)], CELL, netlist)
        assert r["warnings"] == [], r["warnings"]
        assert "library setup time" in r["output"] and "slack" in r["output"]
    assert without_run(MACRO_STA_REPORT.read_text()) == without_run(macro_sta_text([CELL]))
    text = _macro_lib(CORNERS[0].name).read_text()
    at = text.index("statetable (")
    end = text.index("}", at)
    bad = tmp_path / "damaged.lib"
    bad.write_text(text[:end] + text[end + 1:])
    r = sta_macro([liberty_path(CORNERS[0].name), bad], CELL, netlist)
    assert r["warnings"]


def test_macro_datasheet_regenerates(built_macro, built, tmp_path):
    """The committed page libs.ref/apc_sg13g2/doc/apc_div1415.png is what its Liberty,
    its bench figures (doc/apc_div1415_bench.json, 'not measured' without it) and the
    merged GDS built now give; the bench rows show the figures of the file they read
    (a file with another fmax gives another row)."""
    import json
    from apportion.views import LIB_DIR
    from apportion.views.datasheet import macro_bench_rows, write_datasheet
    path = write_datasheet(load_cell(CELL), built / "gds", tmp_path)
    assert path.read_bytes() == (LIB_DIR / "doc" / f"{CELL}.png").read_bytes()
    key = "fmax, bench (typ; kit: divide-by-2)"

    def rows(f):
        corner = {"fmax": {"f": f}, "energy_fmax_fJ": 10.0, "clk_to_out_fmax_ps": 300.0}
        bench = tmp_path / f"bench_{f:g}.json"
        bench.write_text(json.dumps({CELL: {"typ": corner, "slow": corner}}))
        return {r[0]: r[1] for r in macro_bench_rows(CELL, bench)}
    assert rows(0.7e9)[key] == "0.7 GHz"
    assert rows(1.4e9)[key] == "1.4 GHz"
