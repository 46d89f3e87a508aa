"""Bad parameter sets: a clear error naming the cell and the parameter, no output."""
from pathlib import Path

import pytest

from apportion.build import build_cell
from apportion.cells import CellError, cell_names, load_cell, read_cell

CASES = Path(__file__).parent / "cases"
EXPECTED = {
    "apc_bad_narrow": r"apc_bad_narrow: role 'n' w=0.1 um is below the minimum Activ width",
    "apc_bad_offgrid": r"apc_bad_offgrid: role 'n' w=0.742 um is off the 5 nm grid",
    "apc_bad_role": r"apc_bad_role: role 'n_extra' is not in topology 'inverter'",
    "apc_bad_fit": r"apc_bad_fit: role 'n' w=1.5 um does not fit the template",
    "apc_bad_fingers": r"apc_bad_fingers: roles 'n2' and 'p2' share gate columns",
    "apc_bad_route": r"apc_bad_route: net a\d+ cannot be routed in the cell: 1[2-9] nets .* cross "
                     r"between columns \d+ and \d+, and the cell has 11 Metal2 tracks",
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


def test_library_holds_the_row_cells():
    required = {"apc_inv_1", "apc_inv_2", "apc_inv_4", "apc_buf_1", "apc_buf_2", "apc_buf_4",
                "apc_tiehi", "apc_tielo", "apc_tap", "apc_fill_1", "apc_fill_2",
                "apc_inv_1_tapless", "apc_buf_1_tapless"}
    assert required <= set(cell_names())


def test_same_parameters_same_gds(tmp_path):
    a = build_cell(load_cell("apc_buf_2"), tmp_path / "a")
    b = build_cell(load_cell("apc_buf_2"), tmp_path / "b")
    assert a.read_bytes() == b.read_bytes()
