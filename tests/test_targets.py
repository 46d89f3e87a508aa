"""The one list of what is not yet built or met: SPEC.md, targets.yaml, misses.yaml.

reports/unmet.md and SPEC.md's figures table must be what the sources give now; a figure
is listed exactly when its measurement misses it (made-up measurement files, both
directions); an item not built or a draft is listed; a built item whose evidence is
removed is listed; a garbled measurement file, or a built item's figure with its
measurement gone, stops `python -m apportion unmet` naming the file and writes nothing."""
import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from apportion import spec, targets
from apportion.template import ROOT


def test_committed_unmet_list_is_current():
    assert targets.UNMET.read_text() == targets.unmet_text(targets.unmet_rows())


def test_spec_figures_table_is_current():
    text = spec.SPEC.read_text()
    assert text == spec.spec_with_figures(text, targets.load_targets())


def test_every_target_names_a_known_source_and_a_spec_item():
    ids = {it.id for it in spec.read_spec()}
    for t in targets.load_targets():
        assert t["item"] in ids, t["id"]
        for ref in (t["measure"], t.get("relative")):
            if ref:
                assert ref.partition(":")[0] in targets.SOURCES, t["id"]


def test_every_cell_record_is_a_spec_item_of_its_status():
    """Each cells/*.yaml is named by one cell item whose status is the record's."""
    items = {it.cell: it for it in spec.read_spec() if it.cell}
    for f in sorted((ROOT / "cells").glob("*.yaml")):
        assert f.stem in items, f"{f.stem} is in no cell item of SPEC.md"
        assert spec.cell_status(items[f.stem]) == items[f.stem].status, f.stem


def test_the_list_names_every_part_not_built():
    rows = {r["id"]: r["status"] for r in targets.unmet_rows()}
    for iid in ("proof.mmd-band", "design.chain7", "cell.etspc23", "cell.div3",
                "cell.psc3233", "design.fpd", "cell.iqdiv2"):
        assert rows.get(iid) in ("not built", "draft"), iid
    # a part built has no such row (apc_static23 since it is a ready cell, apc_mmd and its
    # ratio proofs since their flow, views, runs and tests exist); the static cell's unmet
    # figure does, and the band's figure while its search is not built
    assert "cell.static23" not in rows and rows.get("fig.static23-fmax-slow") == "not met"
    assert "design.mmd" not in rows and "proof.mmd-ratios" not in rows
    assert rows.get("fig.mmd-band-fmax") == "not measured (not built)"


def _sources(tmp_path, fmax, base=30.0, energy=12.0):
    f = tmp_path / "dividers.json"
    f.write_text(json.dumps({"cells": {
        "apc_x": {"typ": {"fmax": {"f": fmax}, "energy_2ghz_fJ": energy}},
        "kit": {"typ": {"energy_2ghz_fJ": base}}}}))
    return {"dividers": f}


ROWS = [{"id": "fig.x-fmax", "item": "cell.x", "cell": "apc_x", "measure": "dividers:cells/apc_x/typ/fmax/f",
         "op": ">=", "value": 6.5e9, "unit": "Hz"},
        {"id": "fig.x-energy", "item": "cell.x", "cell": "apc_x", "measure": "dividers:cells/apc_x/typ/energy_2ghz_fJ",
         "op": "<=", "relative": "dividers:cells/kit/typ/energy_2ghz_fJ", "factor": 1 / 3, "unit": "fJ"},
        {"id": "fig.y-fmax", "item": "cell.y", "cell": "apc_y", "measure": "dividers:cells/apc_y/typ/fmax/f",
         "op": ">=", "value": 1e9, "unit": "Hz"}]
STATUS = {"cell.x": "built", "cell.y": "not built"}


def test_a_met_figure_is_not_listed(tmp_path):
    rows = targets.figure_rows(ROWS, _sources(tmp_path, 7e9, base=30.0, energy=9.9), STATUS)
    assert [r["id"] for r in rows] == ["fig.y-fmax"]          # apc_y is not built
    assert rows[0]["measured"] == "not measured"
    assert rows[0]["status"] == "not measured (not built)"


@pytest.mark.parametrize("fmax,energy,missing", [(6.4e9, 9.9, ["fig.x-fmax"]),
                                                 (7e9, 10.1, ["fig.x-energy"]),
                                                 (1e9, 11.0, ["fig.x-fmax", "fig.x-energy"])])
def test_a_missed_figure_is_listed(tmp_path, fmax, energy, missing):
    rows = targets.figure_rows(ROWS, _sources(tmp_path, fmax, base=30.0, energy=energy), STATUS)
    assert [r["id"] for r in rows] == missing + ["fig.y-fmax"]


def test_a_built_items_figure_without_its_measurement_stops(tmp_path):
    src = _sources(tmp_path, 7e9)
    data = json.loads(src["dividers"].read_text())
    del data["cells"]["apc_x"]["typ"]["fmax"]
    src["dividers"].write_text(json.dumps(data))
    with pytest.raises(targets.TargetError, match="dividers.json holds no cells/apc_x/typ/fmax/f"):
        targets.figure_rows(ROWS, src, STATUS)
    # the same figure of a draft item is a row, not a stop
    rows = targets.figure_rows(ROWS[:1], src, {"cell.x": "draft"})
    assert rows[0]["status"] == "not measured (draft)"


def test_a_garbled_or_missing_measurement_file_stops(tmp_path):
    src = _sources(tmp_path, 7e9)
    src["dividers"].write_text('{"cells": {"apc_x": ')
    with pytest.raises(targets.TargetError, match="dividers.json: measurement file does not parse"):
        targets.figure_rows(ROWS, src, STATUS)
    src["dividers"].unlink()
    with pytest.raises(targets.TargetError, match="dividers.json: measurement file missing"):
        targets.figure_rows(ROWS, src, STATUS)


def test_a_damaged_targets_file_is_refused(tmp_path):
    bad = tmp_path / "targets.yaml"
    for text in ("- {id: fig.a, item: cell.a, measure: 'dividers:x', op: '>', value: 1, unit: Hz}\n",
                 "- {id: fig.a, item: cell.a, measure: 'dividers:x', op: '>=', value: fast, unit: Hz}\n",
                 "- {id: fig.a, issue: 7, measure: 'dividers:x', op: '>=', value: 1, unit: Hz}\n",
                 "- {id: a, item: cell.a, measure: 'dividers:x', op: '>=', value: 1, unit: Hz}\n"):
        bad.write_text(text)
        with pytest.raises(targets.TargetError):
            targets.load_targets(bad)


def test_a_missed_figure_says_what_holds_it(tmp_path):
    """The bench's `why` beside a figure (what fails at the first failing point) is the row's
    reason; without one the row points at the report."""
    src = _sources(tmp_path, 6.4e9)
    data = json.loads(src["dividers"].read_text())
    data["cells"]["apc_x"]["typ"]["fmax"]["why"] = "apc_x: q: 15 of 15 output periods do not swing"
    src["dividers"].write_text(json.dumps(data))
    row = targets.figure_rows(ROWS[:1], src, STATUS)[0]
    assert row["reason"] == "apc_x: q: 15 of 15 output periods do not swing"
    del data["cells"]["apc_x"]["typ"]["fmax"]["why"]
    src["dividers"].write_text(json.dumps(data))
    assert targets.figure_rows(ROWS[:1], src, STATUS)[0]["reason"] == "see reports/dividers.md"


def test_a_top_level_figure_and_a_wire_say_what_holds_them(tmp_path):
    """A top-level figure (the chain's failing grid points) takes its `<key>_why`; a wire
    row takes the net's `why` (what makes up its C); a file's `how` stands for a figure
    without either; without them the report is named."""
    f, w, c = tmp_path / "dividers.json", tmp_path / "wires.json", tmp_path / "ci_time.json"
    rows = [{"id": "fig.chain", "item": "cell.x", "cell": "2 x apc_x", "measure": "dividers:chain_failures",
             "op": "<=", "value": 0, "unit": "points"},
            {"id": "fig.wire", "item": "cell.x", "cell": "apc_x", "measure": "wires:apc_x/QB/c_fF",
             "op": "<=", "value": 1.5, "unit": "fF"},
            {"id": "fig.ci", "item": "cell.x", "measure": "ci:minutes", "op": "<=", "value": 60, "unit": "min"}]
    why = {"chain_failures": 2, "chain_failures_why": "slow 1.2e+09 Hz P0=1 P1=0: out1: 14 rising edges"}
    net = {"c_fF": 2.2, "why": "2.2 fF = 0.8 to rails/substrate + 1.4 coupling (most: CLK 0.6)"}
    f.write_text(json.dumps(why))
    w.write_text(json.dumps({"apc_x": {"QB": net}}))
    c.write_text(json.dumps({"minutes": 61.0, "how": "taskset -c 0,1 on commit abc"}))
    src = {"dividers": f, "wires": w, "ci": c}
    held = [r["reason"] for r in targets.figure_rows(rows, src, STATUS)]
    assert held == [why["chain_failures_why"], net["why"], "taskset -c 0,1 on commit abc"]
    # Damaged: the reasons removed; the rows point at the reports.
    f.write_text(json.dumps({"chain_failures": 2}))
    w.write_text(json.dumps({"apc_x": {"QB": {"c_fF": 2.2}}}))
    c.write_text(json.dumps({"minutes": 61.0}))
    held = [r["reason"] for r in targets.figure_rows(rows, src, STATUS)]
    assert held == ["see reports/dividers.md", "see reports/wires.md", "see reports/ci_time.md"]


SPEC_HEAD = "# t\n\n## Cells\n\n| id | what | reference | evidence | status |\n|---|---|---|---|---|\n"


@pytest.mark.parametrize("row,match", [
    ("| cell.a | `apc_a` | - | `file:x` | done |", "status 'done'"),
    ("| cell.a | `apc_a` | - | - | built |", "names no evidence"),
    ("| cell.a | `apc_a` | - | - | not built |", "say why"),
    ("| cell.a | `apc_a` | - | `nokind:x` | built |", "evidence token"),
    ("| Cell A | `apc_a` | - | `file:x` | built |", "is not kind.name"),
    ("| cell.a | `apc_a` | - | `file:x` | built |\n| cell.a | `apc_a` | - | `file:x` | built |", "used twice"),
    ("| cell.a | `apc_a` | - | built |", "4 cells, want 5")])
def test_a_damaged_spec_is_refused(tmp_path, row, match):
    f = tmp_path / "SPEC.md"
    f.write_text(SPEC_HEAD + row + "\n")
    with pytest.raises(spec.SpecError, match=match):
        spec.read_spec(f)


def test_every_evidence_kind_holds_and_fails(tmp_path):
    """Each token kind on the committed files, and on a made-up name that has none."""
    ev = spec.Evidence()
    good = ["views:apc_inv_1", "macro:apc_div1415", "row:apc_fill_1", "row:apc_inv_1_tapless",
            "json:dividers:cells/apc_tspc23/typ/fmax", "test:tests/test_targets.py::test_spec_figures_table_is_current",
            "file:SPEC.md"]
    assert [t for t in good if ev.missing(t)] == []
    bad = ["views:apc_nocell", "macro:apc_nocell", "row:apc_nocell", "lib:apc_nocell", "lef:apc_nocell",
           "verilog:apc_nocell", "cdl:apc_nocell", "doc:apc_nocell", "json:dividers:cells/apc_nocell",
           "test:tests/test_targets.py::test_nothing", "file:NOFILE.md"]
    assert [t for t in bad if not ev.missing(t)] == []


# --- `python -m apportion unmet` on a copy of the repository -------------------------------

def _copy(tmp_path):
    """The repository's files (tracked and new, not ignored) copied into tmp_path/repo."""
    files = subprocess.run(["git", "ls-files", "-co", "--exclude-standard"], cwd=ROOT,
                           capture_output=True, text=True, check=True).stdout.split("\n")
    dst = tmp_path / "repo"
    for rel in filter(None, files):
        if (ROOT / rel).is_file():
            (dst / rel).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(ROOT / rel, dst / rel)
    return dst


def _unmet(repo):
    return subprocess.run([sys.executable, "-m", "apportion", "unmet"], cwd=repo,
                          capture_output=True, text=True)


def test_removed_evidence_gives_the_cells_row(tmp_path):
    """A built cell's datasheet removed, and another's Liberty group removed at the slow
    corner only: each cell is a row (evidence missing), every other cell is not."""
    repo = _copy(tmp_path)
    (repo / "libs.ref/apc_sg13g2/doc/apc_inv_2.png").unlink()
    lib = repo / "libs.ref/apc_sg13g2/lib/apc_sg13g2_slow_1p08V_125C.lib"
    lib.write_text(lib.read_text().replace("cell (apc_nor2_1)", "cell (apc_nor2_gone)"))
    run = _unmet(repo)
    assert run.returncode == 0, run.stderr
    text = (repo / "reports/unmet.md").read_text()
    rows = {line.split(" | ")[0][2:]: line for line in text.splitlines() if line.startswith("| cell.")}
    assert "evidence missing" in rows["cell.inv-2"] and "apc_inv_2: no datasheet" in rows["cell.inv-2"]
    assert "apc_nor2_1: no Liberty group at slow_1p08V_125C" in rows["cell.nor2-1"]
    assert [k for k, v in rows.items() if "evidence missing" in v] == ["cell.inv-2", "cell.nor2-1"]
    assert text != targets.UNMET.read_text()


def _drop(f, *path):
    """The JSON file f without the entry at path (a built cell's figure gone)."""
    data = json.loads(f.read_text())
    node = data
    for key in path[:-1]:
        node = node[key]
    del node[path[-1]]
    f.write_text(json.dumps(data))


@pytest.mark.parametrize("damage,named", [
    (lambda r: (r / "reports/dividers.json").write_text('{"cells": {'), "dividers.json"),
    (lambda r: (r / "reports/ci_time.json").unlink(), "ci_time.json"),
    (lambda r: (r / "reports/cells.md").write_text("# Row cells\n\nno table\n"), "cells.md"),
    (lambda r: _drop(r / "reports/wires.json", "apc_tspc_div2", "QB"), "wires.json")])
def test_garbled_measurement_file_stops_unmet(tmp_path, damage, named):
    """A measurement file garbled or missing, or a built cell's figure gone from it:
    `unmet` exits non-zero naming the file and leaves reports/unmet.md and SPEC.md as they were."""
    repo = _copy(tmp_path)
    before = {p: (repo / p).read_bytes() for p in ("reports/unmet.md", "SPEC.md")}
    damage(repo)
    run = _unmet(repo)
    assert run.returncode != 0
    assert named in run.stderr, run.stderr
    assert {p: (repo / p).read_bytes() for p in before} == before


def test_a_status_against_the_cell_record_stops_unmet(tmp_path):
    repo = _copy(tmp_path)
    f = repo / "cells/apc_inv_2.yaml"
    f.write_text(f.read_text() + "status: draft\n")
    run = _unmet(repo)
    assert run.returncode != 0 and "cell.inv-2" in run.stderr and "draft" in run.stderr
