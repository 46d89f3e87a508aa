"""The one list of figures not yet met: targets.yaml against the committed measurements.

reports/unmet.md must be what targets.yaml and the committed reports/*.json give now; a
target is listed exactly when its measurement misses it (checked on made-up measurement
files in both directions) or does not exist."""
import json

import pytest

from apportion import targets


def test_committed_unmet_list_is_current():
    assert targets.UNMET.read_text() == targets.unmet_text(targets.unmet_rows())


def test_every_target_names_a_known_source():
    for t in targets.load_targets():
        for ref in (t["measure"], t.get("relative")):
            if ref:
                assert ref.partition(":")[0] in targets.SOURCES, t["id"]


def _sources(tmp_path, fmax, base=30.0, energy=12.0):
    f = tmp_path / "dividers.json"
    f.write_text(json.dumps({"cells": {
        "apc_x": {"typ": {"fmax": {"f": fmax}, "energy_2ghz_fJ": energy}},
        "kit": {"typ": {"energy_2ghz_fJ": base}}}}))
    return {"dividers": f}


ROWS = [{"id": "x-fmax", "issue": 0, "cell": "apc_x", "measure": "dividers:cells/apc_x/typ/fmax/f",
         "op": ">=", "value": 6.5e9, "unit": "Hz"},
        {"id": "x-energy", "issue": 0, "cell": "apc_x", "measure": "dividers:cells/apc_x/typ/energy_2ghz_fJ",
         "op": "<=", "relative": "dividers:cells/kit/typ/energy_2ghz_fJ", "factor": 1 / 3, "unit": "fJ"},
        {"id": "y-fmax", "issue": 0, "cell": "apc_y", "measure": "dividers:cells/apc_y/typ/fmax/f",
         "op": ">=", "value": 1e9, "unit": "Hz"}]


def test_a_met_target_is_not_listed(tmp_path):
    rows = targets.unmet_rows(ROWS, _sources(tmp_path, 7e9, base=30.0, energy=9.9))
    assert [r["id"] for r in rows] == ["y-fmax"]          # apc_y is not measured
    assert rows[0]["measured"] == "not measured"


@pytest.mark.parametrize("fmax,energy,missing", [(6.4e9, 9.9, ["x-fmax"]), (7e9, 10.1, ["x-energy"]),
                                                 (1e9, 11.0, ["x-fmax", "x-energy"])])
def test_a_missed_target_is_listed(tmp_path, fmax, energy, missing):
    rows = targets.unmet_rows(ROWS, _sources(tmp_path, fmax, base=30.0, energy=energy))
    assert [r["id"] for r in rows] == missing + ["y-fmax"]


def test_a_damaged_targets_file_is_refused(tmp_path):
    bad = tmp_path / "targets.yaml"
    bad.write_text("- {id: a, issue: 7, measure: 'dividers:x', op: '>', value: 1, unit: Hz}\n")
    with pytest.raises(targets.TargetError):
        targets.load_targets(bad)
    bad.write_text("- {id: a, issue: 7, measure: 'dividers:x', op: '>=', value: fast, unit: Hz}\n")
    with pytest.raises(targets.TargetError):
        targets.load_targets(bad)


def test_a_missed_figure_says_what_holds_it(tmp_path):
    """The bench's `why` beside a figure (what fails at the first failing point) is the row's
    'what holds it'; without one the row points at the report."""
    src = _sources(tmp_path, 6.4e9)
    data = json.loads(src["dividers"].read_text())
    data["cells"]["apc_x"]["typ"]["fmax"]["why"] = "apc_x: q: 15 of 15 output periods do not swing"
    src["dividers"].write_text(json.dumps(data))
    row = targets.unmet_rows(ROWS[:1], src)[0]
    assert row["held_by"] == "apc_x: q: 15 of 15 output periods do not swing"
    del data["cells"]["apc_x"]["typ"]["fmax"]["why"]
    src["dividers"].write_text(json.dumps(data))
    assert targets.unmet_rows(ROWS[:1], src)[0]["held_by"] == "see reports/dividers.md"


def test_a_top_level_figure_and_a_wire_say_what_holds_them(tmp_path):
    """A top-level figure (the chain's failing grid points) takes its `<key>_why`; a wire
    row takes the net's `why` (what makes up its C); without them the report is named."""
    f = tmp_path / "dividers.json"
    w = tmp_path / "wires.json"
    rows = [{"id": "chain", "issue": 0, "cell": "2 x apc_x", "measure": "dividers:chain_failures",
             "op": "<=", "value": 0, "unit": "points"},
            {"id": "wire", "issue": 0, "cell": "apc_x", "measure": "wires:apc_x/QB/c_fF",
             "op": "<=", "value": 1.5, "unit": "fF"}]
    why = {"chain_failures": 2, "chain_failures_why": "slow 1.2e+09 Hz P0=1 P1=0: out1: 14 rising edges"}
    net = {"c_fF": 2.2, "why": "2.2 fF = 0.8 to rails/substrate + 1.4 coupling (most: CLK 0.6)"}
    f.write_text(json.dumps(why))
    w.write_text(json.dumps({"apc_x": {"QB": net}}))
    src = {"dividers": f, "wires": w}
    held = [r["held_by"] for r in targets.unmet_rows(rows, src)]
    assert held == [why["chain_failures_why"], net["why"]]
    # Damaged: the reasons removed; the rows point at the reports.
    f.write_text(json.dumps({"chain_failures": 2}))
    w.write_text(json.dumps({"apc_x": {"QB": {"c_fF": 2.2}}}))
    held = [r["held_by"] for r in targets.unmet_rows(rows, src)]
    assert held == ["see reports/dividers.md", "see reports/wires.md"]
