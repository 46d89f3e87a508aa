"""The one list of figures not yet met: targets.yaml against the committed measurements.

Every target an issue sets is a row of targets.yaml naming the measurement that answers
it (`source:path` into a committed JSON file written by `make`). unmet_rows() compares
each with its figure; reports/unmet.md lists every target not met, and every target whose
measurement does not exist yet (a cell not drawn, a bench not run) as "not measured".
A shortfall waits only here: no test is skipped, xfailed or loosened for it.
"""
import json
from pathlib import Path

import yaml

from .template import ROOT

TARGETS = ROOT / "targets.yaml"
UNMET = ROOT / "reports" / "unmet.md"
SOURCES = {"dividers": ROOT / "reports" / "dividers.json",
           "wires": ROOT / "reports" / "wires.json",
           "cells": ROOT / "reports" / "cells.json",
           "ci": ROOT / "reports" / "ci_time.json",
           "bench": ROOT / "reports" / "bench.json",
           "interpolation": ROOT / "reports" / "interpolation.json",
           "iq": ROOT / "reports" / "iq.json",
           "montecarlo": ROOT / "reports" / "montecarlo.json",
           "static": ROOT / "design" / "static" / "sizing.json"}
OPS = {">=": lambda a, b: a >= b, "<=": lambda a, b: a <= b}
FIELDS = {"id", "issue", "cell", "what", "corner", "measure", "op", "value", "unit",
          "relative", "factor"}


class TargetError(ValueError):
    """A targets.yaml row that cannot be read."""


def load_targets(path=TARGETS):
    rows = yaml.safe_load(Path(path).read_text()) or []
    seen = set()
    for r in rows:
        unknown = set(r) - FIELDS
        if unknown or not {"id", "issue", "measure", "op", "unit"} <= set(r):
            raise TargetError(f"target {r.get('id')}: fields {sorted(r)} (unknown {sorted(unknown)})")
        if r["op"] not in OPS or (("value" in r) == ("relative" in r)):
            raise TargetError(f"target {r['id']}: op {r['op']!r}, and exactly one of value / relative")
        for key in ("value", "factor"):
            if key in r:
                try:
                    r[key] = float(r[key])    # YAML reads 6.5e9 (no exponent sign) as text
                except (TypeError, ValueError):
                    raise TargetError(f"target {r['id']}: {key} {r[key]!r} is not a number")
        if r["id"] in seen:
            raise TargetError(f"target {r['id']}: id used twice")
        seen.add(r["id"])
    return rows


def lookup(ref, sources=None):
    """The value at `source:a/b/c` (None when the file or the path does not exist)."""
    sources = sources or SOURCES
    name, _, path = ref.partition(":")
    if name not in sources:
        raise TargetError(f"unknown measurement source '{name}' in {ref}")
    f = Path(sources[name])
    if not f.exists():
        return None
    value = json.loads(f.read_text())
    for key in path.split("/"):
        if not isinstance(value, dict) or key not in value:
            return None
        value = value[key]
    return value


def evaluate(target, sources=None):
    """(met: bool, measured value or None, the figure it is held to or None). A figure
    that is no number (a search that found no passing point) is shown by the `text` the
    measurement file gives beside it."""
    measured = lookup(target["measure"], sources)
    if measured is None:
        parent = target["measure"].rsplit("/", 1)[0]
        measured = lookup(parent + "/text", sources) if "/" in parent else None
    if "relative" in target:
        base = lookup(target["relative"], sources)
        figure = None if base is None else base * target.get("factor", 1.0)
    else:
        figure = target["value"]
    if not isinstance(measured, (int, float)) or isinstance(measured, bool) or figure is None:
        return False, measured, figure
    return OPS[target["op"]](measured, figure), measured, figure


def held_by(target, sources=None):
    """What holds a figure that is not met: the `why` the measurement file gives beside it
    (the divider bench: what fails at the first failing point; the wire report: what makes
    up the net's C; a top-level figure such as the chain's failing grid points: its
    `<key>_why`), else the report that explains the measurement."""
    parent = target["measure"].rsplit("/", 1)[0]
    why = (lookup(parent + "/why", sources) if "/" in parent
           else lookup(target["measure"] + "_why", sources))      # a top-level figure: <key>_why
    if why:
        return str(why).replace("|", "/")
    name = target["measure"].partition(":")[0]
    return f"see reports/{Path((sources or SOURCES)[name]).stem}.md"


def _fmt(value, unit):
    if value is None:
        return "not measured"
    if not isinstance(value, (int, float)):
        return str(value)
    if unit == "Hz":
        for u, scale in (("GHz", 1e9), ("MHz", 1e6), ("kHz", 1e3)):
            if abs(value) >= scale:
                return f"{value / scale:.3g} {u}"
        return f"{value:.3g} Hz"
    return f"{value:.3g} {unit}"


def unmet_rows(targets=None, sources=None):
    rows = []
    for t in targets if targets is not None else load_targets():
        met, measured, figure = evaluate(t, sources)
        if not met:
            rows.append({"id": t["id"], "issue": t["issue"], "cell": t.get("cell", "-"),
                         "what": t.get("what", ""), "corner": t.get("corner", "-"),
                         "target": f"{t['op']} {_fmt(figure, t['unit'])}"
                                   + (f" ({t['factor']:.3g} x {t['relative'].split(':')[1]})"
                                      if "relative" in t else ""),
                         "measured": _fmt(measured, t["unit"]),
                         "held_by": "-" if measured is None else held_by(t, sources)})
    return rows


def unmet_text(rows):
    lines = ["# Figures not yet met",
             "",
             "Regenerated by `make` (`python -m apportion unmet`) from targets.yaml and the "
             "committed measurements (reports/*.json); `.ci/run` prints it. One row per target "
             "not met; \"not measured\" where the measurement does not exist yet. No release "
             "is cut while this list holds a row.",
             ""]
    if not rows:
        return "\n".join(lines + ["None: every target is met.", ""])
    lines += ["| target | issue | cell | what | corner | target figure | measured | what holds it |",
              "|---|---|---|---|---|---|---|---|"]
    lines += [f"| {r['id']} | {r['issue']} | {r['cell']} | {r['what']} | {r['corner']} "
              f"| {r['target']} | {r['measured']} | {r['held_by']} |" for r in rows]
    return "\n".join(lines + [f"", f"{len(rows)} rows.", ""])


def write_unmet(path=UNMET):
    text = unmet_text(unmet_rows())
    Path(path).write_text(text)
    return path
