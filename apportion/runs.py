"""The run a generated report names: its command, the commit of the tree it ran on, its
corners and the cores it could use, as one `Run:` line under the report's title.

A report regenerated in a test differs from the committed one in that line alone (another
commit, other cores): `without_run` drops it before the two are compared. `check_report`
is what tests/test_runs.py asks of every committed report."""
import os
import re
import subprocess
from pathlib import Path

from .template import ROOT

PREFIX = "Run: "
COMMIT = re.compile(r"\b[0-9a-f]{7,40}\b")


def _git(*args):
    try:
        out = subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True, timeout=60)
    except (OSError, subprocess.TimeoutExpired):
        return None
    return out.stdout.strip() if out.returncode == 0 else None


def record(command, corners="-"):
    """This run: {command, commit, dirty, corners, cores}."""
    commit = _git("rev-parse", "--short=7", "HEAD") or "unknown"
    dirty = bool(_git("status", "--porcelain", "--untracked-files=no"))
    return {"command": command, "commit": commit, "dirty": dirty, "corners": corners,
            "cores": len(os.sched_getaffinity(0))}


def line(run):
    """The report's `Run:` line of a record (a record taken from the history may carry
    `text` instead: what is known of a run made before reports named theirs)."""
    if run.get("text"):
        return PREFIX + run["text"]
    tree = f"commit {run['commit']}" + (" with uncommitted changes" if run["dirty"] else "")
    corners = f"; corners {run['corners']}" if run.get("corners") not in (None, "", "-") else ""
    note = f" {run['note']}" if run.get("note") else ""     # e.g. which rows this run made
    return (f"{PREFIX}`{run['command']}` on {tree}{corners}; {run['cores']} "
            f"core{'s' if run['cores'] != 1 else ''}.{note}")


def without_run(text):
    """The report's text without its `Run:` line (what a regeneration must reproduce)."""
    return "\n".join(l for l in text.split("\n") if not l.startswith(PREFIX))


def check_report(text, name):
    """Problems of a report's run line: exactly one, naming a command in backticks and a
    commit (7 to 40 hex digits; whether the history holds it is not asked, so that a
    shallow clone reads the same)."""
    runs = [l for l in text.split("\n") if l.startswith(PREFIX)]
    if len(runs) != 1:
        return [f"{name}: {len(runs)} `Run:` lines, want 1"]
    problems = []
    if not re.search(r"`[^`]+`", runs[0]):
        problems.append(f"{name}: its run names no command")
    if not re.search(r"commits? " + COMMIT.pattern, runs[0]):
        problems.append(f"{name}: its run names no commit")
    return problems


def reports(folder=ROOT / "reports"):
    """The generated reports that name their run (every reports/*.md but the one list,
    which quotes other files' figures and measures none)."""
    return [p for p in sorted(Path(folder).glob("*.md")) if p.name != "unmet.md"]
