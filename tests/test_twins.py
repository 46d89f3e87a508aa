"""The kit's equivalent cells on our bench (apportion.characterize.twin): extracted from
the kit's GDS and checked against the kit's CDL, never in our library; the committed
twin table (doc/twins.json) complete and equal to a fresh simulation at one point per
cell; each check caught on a damaged copy."""
import copy
import json
import re

import pytest

from apportion.cells import library, load_cell
from apportion.characterize import tie, twin
from apportion.characterize.corners import CORNERS
from apportion.extract import extract_cell, parse_netlist
from apportion.views import LIB, LIB_DIR

PAIRS = twin.pairs()
CORNER_NAMES = [c.name for c in CORNERS]


@pytest.fixture(scope="module")
def twins_built(built):
    """The kit twins extracted into the session's build, and our tie cells."""
    for _, kit in PAIRS:
        twin.extract_twin(kit, built)
    for cell in library():
        if tie.tie_pin(cell):
            extract_cell(cell, built)
    return built


def test_every_row_cell_of_a_family_has_its_twin():
    got = {c.name: twin.twin_of(c) for c in library()}
    assert got["apc_inv_1"] == got["apc_inv_1_tapless"] == "sg13g2_inv_1"
    assert got["apc_buf_4"] == "sg13g2_buf_4"
    assert got["apc_tiehi"] == "sg13g2_tiehi" and got["apc_tielo"] == "sg13g2_tielo"
    assert got["apc_tap"] is None and got["apc_fill_1"] is None
    assert {k for _, k in PAIRS} == {v for v in got.values() if v}
    assert twin.pin_map(load_cell("apc_buf_1"), "sg13g2_buf_1") == {"A": "A", "X": "Y", "VDD": "VDD",
                                                          "VSS": "VSS"}


@pytest.mark.parametrize("kit", [k for _, k in PAIRS])
def test_twin_extraction_matches_the_kit_cdl(twins_built, kit):
    text = (twins_built / "pex" / "kit" / f"{kit}.spice").read_text()
    net = parse_netlist(text)
    assert twin.check_twin_netlist(net, kit) == []
    assert any(c[2] > 0 for c in net.caps)          # parasitic C extracted


def test_twin_netlist_check_fails_on_damage(twins_built):
    text = (twins_built / "pex" / "kit" / "sg13g2_buf_2.spice").read_text()
    lines = text.splitlines()
    first = next(i for i, l in enumerate(lines) if l.startswith("X"))
    dropped = "\n".join(lines[:first] + lines[first + 1:])
    assert any("devices" in p for p in twin.check_twin_netlist(parse_netlist(dropped), "sg13g2_buf_2"))
    narrow = re.sub(r"w=1\.12u", "w=1.0u", text, count=1)
    assert any("devices" in p for p in twin.check_twin_netlist(parse_netlist(narrow), "sg13g2_buf_2"))
    short = re.sub(r"l=0\.13u", "l=0.15u", text, count=1)
    assert any("l=0.15" in p for p in twin.check_twin_netlist(parse_netlist(short), "sg13g2_buf_2"))


def test_kit_cells_are_not_in_our_library():
    for view in (LIB_DIR / "lef" / f"{LIB}.lef", LIB_DIR / "cdl" / f"{LIB}.cdl",
                 LIB_DIR / "verilog" / f"{LIB}.v", *sorted((LIB_DIR / "lib").glob("*.lib"))):
        assert not re.search(r"(MACRO|SUBCKT|module|cell \()\s*sg13g2_", view.read_text(), re.I), view


def test_twin_table_is_complete():
    table = twin.read_table()
    assert table["slew_ns"] == twin.SLEW_NS
    assert sorted(table["corners"]) == sorted(CORNER_NAMES)
    for corner in CORNER_NAMES:
        entries = table["corners"][corner]
        for cell, kit in PAIRS:
            e = entries[kit]
            assert e["leakage_pW"] > 0
            if tie.tie_pin(cell):
                assert len(e["tie"]["v"]) == len(tie.CURVE_A)
                assert len(entries[cell.name]["tie"]["v"]) == len(tie.CURVE_A)
            else:
                assert e["pins"]["A"] > 0
                assert len(e["arc"]["cell_rise"]) == len(e["arc"]["loads"]) >= 9


@pytest.mark.parametrize("cell,kit", PAIRS, ids=[k for _, k in PAIRS])
def test_twin_table_matches_fresh_simulation(twins_built, cell, kit):
    assert twin.check_point(twin.read_table(), cell, twins_built) == []


def test_twin_check_fails_on_an_altered_value(twins_built):
    table = twin.read_table()
    bad = copy.deepcopy(table)
    arc = bad["corners"][twin.CHECK_CORNER]["sg13g2_inv_1"]["arc"]
    k = arc["loads"].index(0.0234)
    arc["cell_fall"][k] *= 1.02
    problems = twin.check_point(bad, load_cell("apc_inv_1"), twins_built)
    assert len(problems) == 1 and "cell_fall" in problems[0], problems
    bad = copy.deepcopy(table)
    curve = bad["corners"][twin.CHECK_CORNER]["apc_tiehi"]["tie"]
    curve["v"][curve["current_A"].index(tie.LOAD_A)] -= 0.02
    problems = twin.check_point(bad, load_cell("apc_tiehi"), twins_built)
    assert len(problems) == 1 and problems[0].startswith("apc_tiehi"), problems


def test_twin_table_text_is_canonical():
    text = twin.TABLE.read_text()
    data = json.loads(text)
    assert twin.table_text(data["corners"], data.get("inputs")) == text   # its hash: test_inputs.py
