"""Bad parameter sets: a clear error naming the cell and the parameter, no output."""
from pathlib import Path

import pytest

from apportion.build import build_cell
from apportion.cells import (CELLS_DIR, DRIVES, CellError, all_cells, cell_names, load_cell,
                             max_sites, read_cell)

CASES = Path(__file__).parent / "cases"
EXPECTED = {
    "apc_bad_narrow": r"apc_bad_narrow: role 'n' w=0.1 um is below the minimum Activ width",
    "apc_bad_offgrid": r"apc_bad_offgrid: role 'n' w=0.742 um is off the 5 nm grid",
    "apc_bad_role": r"apc_bad_role: role 'n_extra' is not in topology 'inverter'",
    "apc_bad_fit": r"apc_bad_fit: role 'n' w=1.5 um does not fit the template",
    "apc_bad_fingers": r"apc_bad_fingers: roles 'n2' and 'p2' share gate columns",
    "apc_bad_from_role": r"apc_bad_from_role: roles_from apc_nor2_1: 'pp' is not a role of apc_nor2_1",
    "apc_bad_from_twice": r"apc_bad_from_twice: role 'nq' has a width of its own and one from roles_from",
    "apc_bad_route": r"apc_bad_route: net a\d+ cannot be routed in the cell: 1[2-9] nets .* cross "
                     r"between columns \d+ and \d+, and the cell has 11 Metal2 tracks",
    # the record's own fields, each by type and range
    "apc_bad_sites_negative": r"apc_bad_sites_negative: sites -3 is out of range: 0 ",
    "apc_bad_sites_huge": r"apc_bad_sites_huge: sites 4473924 is out of range: 0 .* to 4473923 ",
    "apc_bad_ring_string": r"apc_bad_ring_string: ring 'false' is not a boolean",
    "apc_bad_ring_maybe": r"apc_bad_ring_maybe: ring 'maybe' is not a boolean",
    "apc_bad_drive_text": r"apc_bad_drive_text: drive 'huge' is not a whole number",
    "apc_bad_drive_odd": r"apc_bad_drive_odd: drive 3 is not one of 1, 2, 4, 8, 16 ",
    "apc_bad_topology": r"apc_bad_topology: unknown topology 'no_such_circuit' "
                        r"\(no topologies/no_such_circuit.yaml\)",
    "apc_bad_status": r"apc_bad_status: status 'done' is not one of ready, draft",
    "apc_bad_field": r"apc_bad_field: unknown parameter 'rings'",
    "apc_bad_nf_bool": r"apc_bad_nf_bool: role 'n' nf=True must be a whole number",
}


@pytest.mark.parametrize("name", sorted(EXPECTED))
def test_bad_set_is_refused_and_writes_nothing(name, tmp_path):
    out = tmp_path / "gds"
    with pytest.raises(CellError, match=EXPECTED[name]):
        build_cell(read_cell(CASES / f"{name}.yaml"), out)
    leftovers = [p for p in tmp_path.rglob("*") if p.is_file()]
    assert leftovers == []


def test_every_case_file_is_tested():
    assert sorted(p.stem for p in CASES.glob("apc_bad_*.yaml")) == sorted(EXPECTED)


def test_widest_record_the_template_holds_is_read(tmp_path):
    """The upper end of sites' range is a width, not a refusal: max_sites() loads, one
    more is apc_bad_sites_huge."""
    assert max_sites() == 4473923
    path = tmp_path / "apc_fill_widest.yaml"
    path.write_text(f"name: apc_fill_widest\ntopology: fill\nring: false\nsites: {max_sites()}\n")
    assert read_cell(path).sites == max_sites()


def test_drives_are_the_kits_inverters():
    """A record's drive is one the kit has an inverter of: its index vectors are what
    characterization runs the cell on (corners.kit_facts, at every corner)."""
    from apportion.characterize.corners import CORNERS, kit_facts
    for corner in CORNERS:
        assert sorted(kit_facts(corner.name)["indices"]) == list(DRIVES), corner.name


def test_every_record_of_cells_loads():
    """Every committed record passes the field checks (what `make list` reads)."""
    assert len(all_cells()) == len(list(CELLS_DIR.glob("*.yaml")))


def test_library_holds_the_row_cells():
    required = {"apc_inv_1", "apc_inv_2", "apc_inv_4", "apc_buf_1", "apc_buf_2", "apc_buf_4",
                "apc_tiehi", "apc_tielo", "apc_tap", "apc_fill_1", "apc_fill_2",
                "apc_inv_1_tapless", "apc_buf_1_tapless"}
    assert required <= set(cell_names())


def test_same_parameters_same_gds(tmp_path):
    a = build_cell(load_cell("apc_buf_2"), tmp_path / "a")
    b = build_cell(load_cell("apc_buf_2"), tmp_path / "b")
    assert a.read_bytes() == b.read_bytes()


def test_macro_widths_are_its_placed_cells(tmp_path, monkeypatch):
    """apc_div1415's widths come from the records of the cells it places (roles_from),
    not a hand copy: a re-sized apc_sdff is what the macro's flat reference carries."""
    import shutil
    import yaml
    from apportion import cells
    macro = load_cell("apc_div1415")
    sdff, fb, nor = (load_cell(c).roles for c in ("apc_sdff", "apc_fb1415", "apc_nor2_1"))
    assert {r: macro.roles[r] for r in sdff} == sdff
    assert (macro.roles["nfb"], macro.roles["pfb"]) == (fb["n"], fb["p"])
    assert (macro.roles["nmo"], macro.roles["pmo"]) == (nor["n"], nor["p"])
    # damaged: apc_sdff re-sized in a copy of cells/ -> the macro follows it
    shutil.copytree(cells.CELLS_DIR, tmp_path / "cells")
    path = tmp_path / "cells" / "apc_sdff.yaml"
    data = yaml.safe_load(path.read_text())
    data["roles"]["pq"]["w"] = 0.6
    path.write_text(yaml.safe_dump(data))
    monkeypatch.setattr(cells, "CELLS_DIR", tmp_path / "cells")
    assert cells.load_cell("apc_div1415").roles["pq"]["w"] == 0.6
