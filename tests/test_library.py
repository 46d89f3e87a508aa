"""Every cell rebuilt from source and verified: the kit's DRC and LVS, our checks."""
import json

import pytest

from apportion import library
from apportion.runs import without_run
from apportion.cells import load_cell, row_cell_names

CELLS = row_cell_names()


@pytest.mark.parametrize("name", CELLS)
def test_kit_drc_clean(by_cell, name):
    r = by_cell[name]
    assert r["drc_errors"] == 0, r["drc_rules"]


@pytest.mark.parametrize("name", CELLS)
def test_kit_lvs_matches_topology(by_cell, name):
    r = by_cell[name]
    cell = load_cell(name)
    if not library.has_devices(cell):
        assert r["lvs"] == "n/a (no devices)"
        return
    assert r["lvs"] == "match"
    if cell.ring:
        assert r["lvs_devices"].get("ptap1") == 1 and r["lvs_devices"].get("ntap1") == 1
    else:
        assert "ptap1" not in r["lvs_devices"] and "ntap1" not in r["lvs_devices"]


@pytest.mark.parametrize("name", CELLS)
def test_rings_and_layers(by_cell, name):
    r = by_cell[name]
    assert r["ring"] == ("closed" if load_cell(name).ring else "none (tapless)")
    assert r["layers"] == "ok"


@pytest.mark.parametrize("name", CELLS)
def test_pins_on_tracks(by_cell, name):
    assert by_cell[name]["pins"] == "on tracks"


@pytest.mark.parametrize("name", CELLS)
def test_no_cell_equals_a_kit_cell(by_cell, name):
    assert by_cell[name]["kit_equal"] == []


def test_abutment_array_is_drc_clean(results):
    r = results["arrays"]["apc_abut_array"]
    n = 2 * len(CELLS)
    assert r["pairs"] == n * n            # every (cell, orientation) beside every other
    assert r["drc_errors"] == 0, r["drc_rules"]


def test_tapless_between_taps_is_drc_clean(results):
    r = results["arrays"]["apc_tapless_rows"]
    assert r["drc_errors"] == 0, r["drc_rules"]


def test_tapless_cells_alone_miss_only_their_ties(by_cell):
    # Alone, a tapless cell has no tie by design: the kit flags latch-up distance only.
    for name in library.tapless_names():
        assert set(by_cell[name]["drc_alone"]) <= {"LU.a", "LU.b"}


COMMITTED = json.loads(library.REPORT.with_suffix(".json").read_text())
RINGED = 2 * sum(1 for c in CELLS if load_cell(c).ring)     # (cell, orientation) items


def test_committed_report_matches(results):
    """reports/cells.md and .json regenerated from the test session's verification; their gap
    table is `make`'s every-pair rows (committed in cells.json), which the test session
    re-checks on its sample (below)."""
    full = {**results, "gaps": COMMITTED["gaps"]}
    assert without_run(library.REPORT.read_text()) == without_run(library.report_text(full))
    assert COMMITTED == json.loads(json.dumps(library.figures(full)))


def test_committed_gap_rows_hold_every_pair_of_ringed_cells():
    """`make`'s gap rows: every (cell, orientation) beside every other, at every gap width,
    filled clean and empty failing (fill is mandatory)."""
    gaps = COMMITTED["gaps"]
    assert sorted((r["gap"], r["kind"]) for r in gaps) == \
        [(g, k) for g in library.GAP_SITES for k in ("empty", "filled")]
    for r in gaps:
        assert r["pairs"] == RINGED * RINGED, r
        assert (r["drc_errors"] == 0) == (r["kind"] == "filled"), r


def test_gap_sample_puts_every_ringed_cell_on_both_sides(results):
    """The sample's rows (arrays.ring_sequence, SAMPLE_PER_ROW a row, stacked): as many
    distinct neighbouring pairs as (cell, orientation) items, each once on either side."""
    from apportion.arrays import ring_sequence
    items = [(c, f) for c in sorted(c for c in CELLS if load_cell(c).ring) for f in (False, True)]
    seq = ring_sequence(items)
    pairs = list(zip(seq, seq[1:]))
    assert sorted(a for a, _ in pairs) == sorted(b for _, b in pairs) == sorted(items)
    for r in results["gaps"]:
        assert r["pairs"] == RINGED == len(set(pairs)), r


def test_filled_gaps_are_drc_clean(results):
    """Gaps of 1, 2 and 3 sites between ringed cells (the sample), filled as the flow's
    filler fills them: the kit DRC is clean."""
    filled = [r for r in results["gaps"] if r["kind"] == "filled"]
    assert sorted(r["gap"] for r in filled) == list(library.GAP_SITES)
    for r in filled:
        assert r["fill"] and r["drc_errors"] == 0, r


def test_empty_gaps_fail_the_kit_drc(results):
    """The same rows with the gaps left empty (the damaged copy of the filled rows):
    the kit DRC fails at every gap width, which is why fill is mandatory; on the same
    rules as in `make`'s every-pair rows."""
    empty = [r for r in results["gaps"] if r["kind"] == "empty"]
    assert sorted(r["gap"] for r in empty) == list(library.GAP_SITES)
    full = {(r["gap"], r["kind"]): r for r in COMMITTED["gaps"]}
    for r in empty:
        assert r["drc_errors"] > 0, r
        assert set(r["drc_rules"]) <= set(full[(r["gap"], "empty")]["drc_rules"]), r
