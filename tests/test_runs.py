"""Every generated report names the run that made it: one `Run:` line with the command in
backticks and a commit (apportion/runs.py). Damaged copies: the line removed, doubled,
its commit or its command gone."""
import pytest

from apportion import runs

REPORTS = runs.reports()


def test_the_reports_are_found():
    names = {p.name for p in REPORTS}
    assert {"cells.md", "dividers.md", "wires.md", "interpolation.md", "iq.md",
            "montecarlo.md", "sta.md", "sta_macros.md"} <= names
    assert "unmet.md" not in names


@pytest.mark.parametrize("path", REPORTS, ids=[p.name for p in REPORTS])
def test_every_report_names_its_run(path):
    assert runs.check_report(path.read_text(), path.name) == []


def test_a_fresh_record_makes_a_line_that_passes():
    rec = runs.record("make wires", "typ")
    text = "# T\n\n" + runs.line(rec) + "\n\nbody\n"
    assert runs.check_report(text, "t") == []
    assert runs.without_run(text) == "# T\n\n\nbody\n"


@pytest.mark.parametrize("damage,match", [
    (lambda t, l: t.replace(l + "\n", ""), "0 `Run:` lines"),
    (lambda t, l: t.replace(l, l + "\n" + l), "2 `Run:` lines"),
    (lambda t, l: t.replace(l, l.replace(runs.COMMIT.search(l).group(0), "HEAD")), "names no commit"),
    (lambda t, l: t.replace(l, l.replace("`", "")), "names no command")])
def test_a_damaged_run_line_is_caught(damage, match):
    path = next(p for p in REPORTS if p.name == "wires.md")
    text = path.read_text()
    line = next(l for l in text.split("\n") if l.startswith(runs.PREFIX))
    problems = runs.check_report(damage(text, line), path.name)
    assert any(match in p for p in problems), problems
