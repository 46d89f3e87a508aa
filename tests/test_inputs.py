"""Regenerate only what a change touches: every committed row records the hash of its
inputs (apportion/inputs.py says what goes into each), and the merged files are written
from the rows (apportion/regen.py, divider_rows.py).

- Every committed row's hash equals the hash of its inputs in the session's fresh build
  (the `extracted` build, the hard macro's flow build, the kit flip-flop extracted from
  the kit's GDS): a stale row fails naming its file and cell.
- Damaged copies: one row's hash changed in a copy of reports/dividers.json and of
  lib/inputs.json is named; a copy of a cell record with a width changed, built and
  extracted in a scratch folder, with the committed rows kept, is caught in every file
  that holds a row of it.
- The merged files are their rows: each committed Liberty equals the one written from
  its groups and inputs.json's templates; reports/dividers.md equals the report written
  from reports/dividers.json's rows (and the report's rows read back write it again);
  reports/interpolation.md and .json equal the report written from their rows; the
  macro's doc/<cell>_bench.json is its row of reports/dividers.json.
"""
import json
import shutil

import pytest
import yaml

from apportion import inputs, regen, runs
from apportion.characterize import divider as dv, divider_rows, tables
from apportion.characterize.corners import CORNERS, kit_facts
from apportion.template import ROOT
from apportion.views.liberty import assemble, cell_groups, liberty_path, macro_liberty_path

COPIED = ["libs.ref/apc_sg13g2/lib", "libs.ref/apc_sg13g2/doc", "reports/dividers.json",
          "reports/wires.json", "reports/interpolation.json"]


@pytest.fixture(scope="module")
def fresh(extracted, macro_1415):
    """The session's build with the kit's flip-flop extracted beside ours (as the divider
    bench's prepare does)."""
    from apportion.extract import extract_kit_cell
    kit = extract_kit_cell(dv.KIT_DFF, extracted)
    (kit.parent / f"{dv.KIT_DFF_PEX}.spice").write_text(kit.read_text())
    return extracted


def _copy(tmp_path):
    for rel in COPIED:
        src, dst = ROOT / rel, tmp_path / rel
        dst.parent.mkdir(parents=True, exist_ok=True)
        (shutil.copytree if src.is_dir() else shutil.copyfile)(src, dst)
    return tmp_path


def test_committed_rows_are_fresh(fresh):
    assert regen.stale(fresh) == []


def test_a_changed_hash_is_named(fresh, tmp_path):
    root = _copy(tmp_path)
    path = root / "reports/dividers.json"
    d = json.loads(path.read_text())
    d["cells"]["apc_tspc_div2"]["inputs"] = "0" * 16
    path.write_text(json.dumps(d))
    side = root / "libs.ref/apc_sg13g2/lib/inputs.json"
    s = json.loads(side.read_text())
    s["apc_sg13g2_slow_1p08V_125C.lib"]["apc_nor2_1"]["inputs"] = "1" * 16
    side.write_text(json.dumps(s))
    problems = regen.stale(fresh, root=root)
    assert any(p.startswith("reports/dividers.json: apc_tspc_div2: recorded inputs 0000")
               for p in problems), problems
    assert any(p.startswith("libs.ref/apc_sg13g2/lib/apc_sg13g2_slow_1p08V_125C.lib "
                            "(libs.ref/apc_sg13g2/lib/inputs.json): apc_nor2_1: recorded inputs 1111")
               for p in problems), problems
    # the pages of those cells' rows: apc_tspc_div2's datasheet reads its divider row
    assert any(p.startswith("libs.ref/apc_sg13g2/doc/apc_tspc_div2.png") for p in problems), problems
    assert len(problems) == 3, problems


def test_a_changed_width_with_the_rows_kept_is_caught(fresh, tmp_path):
    """A copy of apc_tspc_div2's record with one width changed, built and extracted in a
    scratch folder: its Liberty groups, interpolation, divider, wires and datasheet rows,
    kept as committed, are all stale."""
    from apportion.cells import read_cell
    from apportion.extract import extract_cell
    from apportion.library import build_all
    name = "apc_tspc_div2"
    data = yaml.safe_load((ROOT / "cells" / f"{name}.yaml").read_text())
    role = sorted(data["roles"])[0]
    data["roles"][role]["w"] = round(data["roles"][role]["w"] + 0.1, 3)
    src = tmp_path / "cells" / f"{name}.yaml"
    src.parent.mkdir()
    src.write_text(yaml.safe_dump(data))
    cell = read_cell(src)
    out = tmp_path / "build"
    shutil.copytree(fresh, out, ignore=shutil.ignore_patterns("flow", "*.pex.*"))
    build_all([cell], out=out)
    extract_cell(cell, out)
    problems = regen.stale(out, cells=[cell])
    named = {p.split(": ")[0].split(" (")[0] for p in problems if f": {name}" in p}
    assert named == {"libs.ref/apc_sg13g2/lib/apc_sg13g2_typ_1p20V_25C.lib",
                     "libs.ref/apc_sg13g2/lib/apc_sg13g2_slow_1p08V_125C.lib",
                     "libs.ref/apc_sg13g2/lib/apc_sg13g2_fast_1p32V_m40C.lib",
                     "reports/dividers.json", "reports/wires.json",
                     f"libs.ref/apc_sg13g2/doc/{name}.png"}, problems
    # nothing else is stale: the other cells' rows are what the build gives
    assert all(f": {name}" in p for p in problems), problems


def test_liberty_is_its_groups():
    side = json.loads(inputs.LIB_INPUTS.read_text())
    for c in CORNERS:
        for path in [liberty_path(c.name)] + sorted(liberty_path(c.name).parent.glob(f"*_{c.name}.lib")):
            if path.name not in side:
                continue
            text = path.read_text()
            groups = cell_groups(text)[1]
            assert set(groups) == set(side[path.name]), path.name
            assert assemble(c.name, kit_facts(c.name), groups,
                            {x: e["templates"] for x, e in side[path.name].items()},
                            lib=path.stem) == text, path.name
    assert {p.name for p in inputs.LIB_INPUTS.parent.glob("*.lib")} == set(side)


def test_divider_report_is_its_rows():
    d = json.loads(dv.FIGURES.read_text())
    text = dv.REPORT.read_text()
    written = divider_rows.report_text(d["cells"], d["chain_report"], runs.line(d["run"]))
    assert written == text
    cells, chain = divider_rows.parse_report(text)
    assert divider_rows.report_text({c: {**d["cells"][c], "report": cells[c]} for c in cells},
                                    chain, runs.line(d["run"])) == text
    # damaged: one row's results line changed in a copy: the report written differs there
    d["cells"]["apc_tspc23"]["report"]["result"] += " x"
    assert divider_rows.report_text(d["cells"], d["chain_report"], runs.line(d["run"])) != text


def test_macro_bench_file_is_its_row():
    from apportion.cells import macros
    from apportion.macro import bench_text
    from apportion.views.datasheet import macro_bench_path
    rows = json.loads(dv.FIGURES.read_text())["cells"]
    for m in macros():
        assert macro_bench_path(m.name).read_text() == bench_text(m.name, rows[m.name])
        # the figures the datasheet and unmet.md read are there (modout_duty at both corners)
        row = json.loads(macro_bench_path(m.name).read_text())[m.name]
        assert row["typ"]["modout_duty"] and row["slow"]["modout_duty"]
    damaged = json.loads(json.dumps(rows["apc_div1415"]))
    del damaged["typ"]["modout_duty"]
    assert bench_text("apc_div1415", damaged) != macro_bench_path("apc_div1415").read_text()


def test_macro_bench_command_copies_the_row(monkeypatch, tmp_path):
    """`python -m apportion.macro --bench` writes each macro's bench file from its row of
    reports/dividers.json (never a run of its own, without the row's hash): on the
    committed files it rewrites nothing; with the row removed from a copy of the figures
    it stops (exit 2) and writes nothing."""
    from apportion import macro
    from apportion.cells import macros
    from apportion.views.datasheet import macro_bench_path
    before = {m.name: macro_bench_path(m.name).read_text() for m in macros()}
    assert macro.main(["--bench"]) == 0
    assert {m.name: macro_bench_path(m.name).read_text() for m in macros()} == before
    figures = json.loads(dv.FIGURES.read_text())
    del figures["cells"]["apc_div1415"]
    copy = tmp_path / "dividers.json"
    copy.write_text(json.dumps(figures))
    monkeypatch.setattr(dv, "FIGURES", copy)
    out = tmp_path / "doc"
    monkeypatch.setattr("apportion.views.datasheet.macro_bench_path",
                        lambda name, out_dir=out: out / f"{name}_bench.json")
    assert macro.main(["--bench"]) == 2
    assert not out.exists()


def test_interpolation_report_is_its_rows():
    text = tables.REPORT.read_text()
    data = json.loads(tables.REPORT.with_suffix(".json").read_text())
    lines = {}
    for line in text.split("\n"):
        parts = [p.strip() for p in line.strip("|").split("|")]
        if line.startswith("| apc_") and len(parts) == 8:
            lines.setdefault((parts[1], parts[0]), []).append(line)
    rows = {(corner, name): {"lines": lines[(corner, name)], "figures": figs}
            for corner in [c.name for c in CORNERS]
            for name, figs in data["cells"][corner].items()}
    written = tables.report_from_rows(rows, {"text": "the run"})
    # below the title and the run line (the run that wrote it is its own)
    assert written.split("\nGenerated by ", 1)[1] == text.split("\nGenerated by ", 1)[1]
    assert tables.json_from_rows(rows) == tables.REPORT.with_suffix(".json").read_text()


def test_wire_report_is_its_rows():
    from apportion.layout_wires import REPORT, report_text
    data = json.loads(REPORT.with_suffix(".json").read_text())
    assert runs.without_run(report_text(data, {"text": "the run"})) == runs.without_run(REPORT.read_text())


def test_macro_views_are_the_flows(fresh, macro_1415):
    """`make` copies the flow's abstract LEF and the macro's CDL into libs.ref: the
    committed ones equal the session's flow build."""
    from apportion.views import LIB_DIR
    result, _ = macro_1415
    for src, sub in ((result.lef, "lef"), (result.cdl, "cdl")):
        assert (LIB_DIR / sub / src.name).read_text() == src.read_text(), src.name
