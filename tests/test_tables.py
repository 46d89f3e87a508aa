"""The NLDM tables where they are least linear: a point between the two smallest load
indices re-simulated for every combinational cell at every corner (besides the middle
point of tests/test_characterize.py), a Liberty with one table value there altered
caught, and reports/interpolation.md regenerated equal to the committed one."""
import json
import re

import pytest

from apportion.cells import load_cell
from apportion.characterize import row_cells, tables
from apportion.characterize.check import KINDS, interpolation_error
from apportion.characterize.corners import CORNERS
from apportion.characterize.logic import arcs
from apportion.characterize.timing import EXTRA_LOAD_FRACTIONS, EXTRA_SLEWS, arc_loads, arc_slews
from apportion.views.liberty import liberty_path, read_liberty, table

TIMED = [n for n in row_cells() if arcs(load_cell(n))]
CORNER_NAMES = [c.name for c in CORNERS]
TOLERANCE = 0.10            # the stated one, as in test_characterize.py


@pytest.mark.parametrize("name", TIMED)
def test_table_matches_fresh_simulation_at_small_loads(built, characterized, name):
    for corner in CORNER_NAMES:
        err = interpolation_error(liberty_path(corner), load_cell(name), corner, built, load_k=0)
        i2 = table(read_liberty(liberty_path(corner).read_text()), name, "Y", "A", "cell_rise")[1]
        assert err["load"] == pytest.approx((i2[0] + i2[1]) / 2)
        for kind in KINDS:
            assert err[kind]["error"] <= TOLERANCE, (corner, kind, err[kind])


def test_tables_carry_the_added_indices():
    lib = read_liberty(liberty_path(CORNER_NAMES[0]).read_text())
    for name in TIMED:
        i1, i2, _ = table(lib, name, "Y", "A", "cell_rise")
        kit_second = i2[len(EXTRA_LOAD_FRACTIONS) + 1]
        for f in EXTRA_LOAD_FRACTIONS:
            assert round(f * kit_second, 6) in i2
        assert set(EXTRA_SLEWS) <= set(i1)
    assert arc_loads([0.001, 0.0234, 0.039]) == [0.001, 0.00234, 0.00936, 0.0234, 0.039]
    assert arc_slews([0.0186, 0.0966]) == [0.0186, 0.04, 0.0966]


def _alter_value(text, cell, kind, i, j, factor):
    """The Liberty text with entry [i][j] of `cell`'s first `kind` table times factor."""
    start = text.index(f"  cell ({cell}) {{")
    at = text.index(f"{kind} (", start)
    v0 = text.index("values (", at) + len("values (")
    v1 = text.index(");", v0)
    rows = re.findall(r'"([^"]*)"', text[v0:v1])
    values = [r.split(", ") for r in rows]
    values[i][j] = f"{float(values[i][j]) * factor:.6g}"
    block = text[v0:v1]
    old_row = '"' + rows[i] + '"'
    assert block.count(old_row) >= 1
    new_block = block.replace(old_row, '"' + ", ".join(values[i]) + '"', 1)
    return text[:v0] + new_block + text[v1:]


def test_small_load_check_catches_one_altered_value(built, characterized, tmp_path):
    corner = CORNER_NAMES[0]
    text = liberty_path(corner).read_text()
    lib = read_liberty(text)
    i1, _, _ = table(lib, "apc_inv_1", "Y", "A", "cell_rise")
    mid = (len(i1) - 1) // 2
    damaged = tmp_path / "altered.lib"
    # One value at a corner of the small-load point's cell: the second load, doubled.
    damaged.write_text(_alter_value(text, "apc_inv_1", "cell_rise", mid, 1, 2.0))
    d_lib = read_liberty(damaged.read_text())
    assert table(d_lib, "apc_inv_1", "Y", "A", "cell_rise")[2][mid][1] == pytest.approx(
        2 * table(lib, "apc_inv_1", "Y", "A", "cell_rise")[2][mid][1], rel=1e-5)
    inv = load_cell("apc_inv_1")
    err = interpolation_error(damaged, inv, corner, built, load_k=0)
    assert err["cell_rise"]["error"] > TOLERANCE
    assert all(err[k]["error"] <= TOLERANCE for k in KINDS if k != "cell_rise")
    # The middle-interval point does not see it: this point is needed.
    assert interpolation_error(damaged, inv, corner, built)["cell_rise"]["error"] <= TOLERANCE


def _sampled_errors(built):
    """tables.all_errors of CI's sample (conftest.CHARACTERIZE_SKIP left out: apc_fb1415,
    whose six arcs were half of the report's simulations; its tables are re-simulated at
    small loads above, and `make characterize` writes its rows)."""
    from conftest import CHARACTERIZE_SKIP
    errors = {}
    for corner in CORNER_NAMES:
        names = [n for n in TIMED if n not in CHARACTERIZE_SKIP.get(corner, ())]
        errors.update(tables.all_errors(built, names=names, corners=[corner]))
    return errors


def assert_report_holds(committed_md, committed_json, errors):
    """Every row the sample regenerates is a row of the committed report, and its figures
    are the committed JSON's."""
    rows = set(committed_md.splitlines())
    for line in tables.report_text(errors).splitlines():
        if line.startswith("| apc_"):
            assert line in rows, f"reports/interpolation.md lacks or differs in: {line}"
    regenerated = json.loads(tables.figures_json(errors))["cells"]
    committed = json.loads(committed_json)
    for corner, cells in regenerated.items():
        for name, fig in cells.items():
            row = {k: v for k, v in committed["cells"][corner][name].items() if k != "inputs"}
            assert row == fig, (corner, name)    # its hash "inputs": tests/test_inputs.py
    every = [v for by in committed["cells"].values() for v in by.values()]
    assert committed["max_first"] == max(v["first"] for v in every)
    assert committed["max_worst"] == max(v["worst"] for v in every)


def test_interpolation_report_regenerates_within_limit(built, characterized, tmp_path):
    errors = _sampled_errors(built)
    assert_report_holds(tables.REPORT.read_text(), tables.REPORT.with_suffix(".json").read_text(),
                        errors)
    for corner, cells in errors.items():
        for name, arcs_ in cells.items():
            for a in arcs_:
                assert a["first"]["error"] <= tables.LIMIT, (corner, name, a["first"])
                assert a["worst"]["error"] <= tables.LIMIT, (corner, name, a["worst"])
    committed = json.loads(tables.REPORT.with_suffix(".json").read_text())
    assert committed["max_first"] <= tables.LIMIT and committed["max_worst"] <= tables.LIMIT
    # damaged copies: one figure of a sampled row changed, in the text and in the JSON
    name = next(iter(errors[CORNER_NAMES[0]]))
    md = tables.REPORT.read_text()
    row = next(l for l in md.splitlines() if l.startswith(f"| {name} | {CORNER_NAMES[0]} |"))
    bad_row = re.sub(r"(\d+\.\d) %", lambda m: f"{float(m.group(1)) + 0.1:.1f} %", row, count=1)
    assert bad_row != row
    with pytest.raises(AssertionError, match="lacks or differs"):
        assert_report_holds(md.replace(row, bad_row), tables.REPORT.with_suffix(".json").read_text(), errors)
    js = json.loads(tables.REPORT.with_suffix(".json").read_text())
    js["cells"][CORNER_NAMES[0]][name]["first"] *= 1.01
    with pytest.raises(AssertionError):
        assert_report_holds(md, json.dumps(js), errors)


def test_interpolation_report_names_a_cell_over_the_limit():
    e = {"error": 0.2, "kind": "cell_rise", "slew": 0.1, "load": 0.01}
    ok = {"error": 0.01, "kind": "cell_rise", "slew": 0.1, "load": 0.01}
    text = tables.report_text({"typ_1p20V_25C": {"apc_x": [{"arc": "A -> Y", "first": ok,
                                                            "worst": e, "kit": ok}]}})
    assert "Over the limit with the loads as written: apc_x typ_1p20V_25C." in text
    # ... and the figure targets.yaml reads (fig.nldm-below-kit-load) is over its 0.10.
    figures = json.loads(tables.figures_json({"typ_1p20V_25C": {"apc_x": [{"arc": "A -> Y", "first": ok,
                                                                          "worst": e, "kit": ok}]}}))
    assert figures["max_worst"] == 0.2 and figures["max_first"] == 0.01
