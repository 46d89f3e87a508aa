"""The one list of what is not yet built or met: SPEC.md, targets.yaml, misses.yaml.

SPEC.md names every item the library must deliver (apportion/spec.py reads it);
targets.yaml gives each figure of it (`fig.` ids) with the measurement that answers it
(`source:path` into a committed JSON file written by `make`); misses.yaml lists the test
cases that fail and stay in and the findings not yet fixed. unmet_rows() gives one row
for every item not built or a draft, every built item whose evidence is missing, every
figure not met and every listed miss; reports/unmet.md is that list. A measurement file
that does not parse, or a built item's figure whose measurement is missing, stops it with
an error naming the file: "not measured" stands only for items not yet built or drafts.
A shortfall waits only here: no test is skipped, xfailed or loosened for it.
"""
import functools
import json
from pathlib import Path

import yaml

from .template import ROOT

TARGETS = ROOT / "targets.yaml"
MISSES = ROOT / "misses.yaml"
UNMET = ROOT / "reports" / "unmet.md"
SOURCES = {"dividers": ROOT / "reports" / "dividers.json",
           "wires": ROOT / "reports" / "wires.json",
           "cells": ROOT / "reports" / "cells.json",
           "ci": ROOT / "reports" / "ci_time.json",
           "bench": ROOT / "reports" / "bench.json",
           "interpolation": ROOT / "reports" / "interpolation.json",
           "iq": ROOT / "reports" / "iq.json",
           "mmd": ROOT / "reports" / "mmd.json",
           "mmd_proofs": ROOT / "reports" / "mmd_proofs.json",
           "montecarlo": ROOT / "reports" / "montecarlo.json",
           "static": ROOT / "design" / "static" / "sizing.json"}
OPS = {">=": lambda a, b: a >= b, "<=": lambda a, b: a <= b}
FIELDS = {"id", "item", "cell", "what", "corner", "measure", "op", "value", "unit",
          "relative", "factor"}
MISS_FIELDS = {"id", "item", "what", "reason"}
MISSING = object()      # a path a measurement file does not hold


class TargetError(ValueError):
    """A targets.yaml row that cannot be read."""


def load_targets(path=TARGETS):
    rows = yaml.safe_load(Path(path).read_text()) or []
    seen = set()
    for r in rows:
        unknown = set(r) - FIELDS
        if unknown or not {"id", "item", "measure", "op", "unit"} <= set(r):
            raise TargetError(f"target {r.get('id')}: fields {sorted(r)} (unknown {sorted(unknown)})")
        if r["op"] not in OPS or (("value" in r) == ("relative" in r)):
            raise TargetError(f"target {r['id']}: op {r['op']!r}, and exactly one of value / relative")
        for key in ("value", "factor"):
            if key in r:
                try:
                    r[key] = float(r[key])    # YAML reads 6.5e9 (no exponent sign) as text
                except (TypeError, ValueError):
                    raise TargetError(f"target {r['id']}: {key} {r[key]!r} is not a number")
        if not str(r["id"]).startswith("fig."):
            raise TargetError(f"target {r['id']}: a figure's id starts with 'fig.' (SPEC.md)")
        if r["id"] in seen:
            raise TargetError(f"target {r['id']}: id used twice")
        seen.add(r["id"])
    return rows


def _read(name, sources):
    """The parsed measurement file `name` (TargetError naming the file when it is missing
    or does not parse), parsed once while the file stays as it is."""
    sources = sources or SOURCES
    if name not in sources:
        raise TargetError(f"unknown measurement source '{name}'")
    f = Path(sources[name])
    try:
        st = f.stat()
    except (FileNotFoundError, NotADirectoryError):
        raise TargetError(f"{f}: measurement file missing")
    return _parse(str(f), st.st_mtime_ns, st.st_size)


@functools.lru_cache(maxsize=32)
def _parse(path, mtime_ns, size):
    """json of the file at path. mtime and size are in the key so that a rewritten file is
    read again (not one rewritten at the same size within one tick of the file clock).
    An error is not cached: a garbled file raises on every call. The result is shared
    between callers: read it, never change it."""
    try:
        return json.loads(Path(path).read_text())
    except ValueError as e:
        raise TargetError(f"{path}: measurement file does not parse ({e})")


def lookup(ref, sources=None):
    """The value at `source:a/b/c`; MISSING when the file holds no such path (a file that
    is missing or does not parse raises TargetError)."""
    name, _, path = ref.partition(":")
    value = _read(name, sources)
    for key in path.split("/"):
        if not isinstance(value, dict) or key not in value:
            return MISSING
        value = value[key]
    return value


def evaluate(target, sources=None):
    """(met: bool, measured value (MISSING when the file holds none), the figure it is held
    to or None). A figure that is no number (a search that found no passing point) is
    shown by the `text` the measurement file gives beside it."""
    measured = lookup(target["measure"], sources)
    if measured is MISSING or measured is None:
        parent = target["measure"].rsplit("/", 1)[0]
        text = lookup(parent + "/text", sources) if "/" in parent else MISSING
        measured = measured if text is MISSING else text
    if "relative" in target:
        base = lookup(target["relative"], sources)
        figure = None if base is MISSING or base is None else base * target.get("factor", 1.0)
    else:
        figure = target["value"]
    if not isinstance(measured, (int, float)) or isinstance(measured, bool) or figure is None:
        return False, measured, figure
    return OPS[target["op"]](measured, figure), measured, figure


def held_by(target, sources=None):
    """What holds a figure that is not met: the `why` the measurement file gives beside it
    (the divider bench: what fails at the first failing point; the wire report: what makes
    up the net's C; a top-level figure such as the chain's failing grid points: its
    `<key>_why`; a file's own `how`), else the report that explains the measurement."""
    name = target["measure"].partition(":")[0]
    parent = target["measure"].rsplit("/", 1)[0]
    why = (lookup(parent + "/why", sources) if "/" in parent
           else lookup(target["measure"] + "_why", sources))      # a top-level figure: <key>_why
    if why is MISSING or not why:
        how = lookup(f"{name}:how", sources)
        why = how if how is not MISSING else None
    if why:
        return str(why).replace("|", "/")
    return f"see reports/{Path((sources or SOURCES)[name]).stem}.md"


def _fmt(value, unit):
    if value is None or value is MISSING:
        return "not measured"
    if not isinstance(value, (int, float)):
        return str(value)
    if unit == "Hz":
        for u, scale in (("GHz", 1e9), ("MHz", 1e6), ("kHz", 1e3)):
            if abs(value) >= scale:
                return f"{value / scale:.3g} {u}"
        return f"{value:.3g} Hz"
    return f"{value:.3g} {unit}"


def limit_text(target, figure=None):
    """The limit in words: '>= 6.5 GHz', or '<= 0.333 x cells/kit/typ/energy_2ghz_fJ'."""
    if "relative" in target:
        base = f"{target.get('factor', 1.0):.3g} x {target['relative'].split(':', 1)[1]}"
        return f"{target['op']} {_fmt(figure, target['unit'])} ({base})" if figure is not None \
            else f"{target['op']} {base}"
    return f"{target['op']} {_fmt(target['value'], target['unit'])}"


def figure_rows(targets, sources=None, status=None):
    """Rows for the figures not met. status: {item id: status}; a figure of a built item
    whose measurement is missing raises TargetError (its evidence should exist)."""
    rows = []
    for t in targets:
        met, measured, figure = evaluate(t, sources)
        state = (status or {}).get(t["item"], "built")
        if measured is MISSING and state == "built":
            name, _, path = t["measure"].partition(":")
            raise TargetError(f"{t['id']}: {Path((sources or SOURCES)[name])} holds no {path} "
                              f"(the figure of built item {t['item']})")
        if met:
            continue
        what = f"{t.get('cell', '-')}: {t.get('what', '')}"
        if t.get("corner", "-") not in ("-", ""):
            what += f" ({t['corner']})"
        rows.append({"id": t["id"], "status": "not met" if measured is not MISSING else f"not measured ({state})",
                     "what": what.replace("|", "/"), "limit": limit_text(t, figure),
                     "measured": _fmt(measured, t["unit"]),
                     "reason": "-" if measured is MISSING else held_by(t, sources)})
    return rows


def load_misses(path=MISSES):
    rows = yaml.safe_load(Path(path).read_text()) or [] if Path(path).exists() else None
    if rows is None:
        raise TargetError(f"{path}: the list of misses is missing")
    for r in rows:
        if not isinstance(r, dict) or set(r) != MISS_FIELDS or not str(r["id"]).startswith("miss."):
            raise TargetError(f"{path}: entry {r!r}: fields {sorted(MISS_FIELDS)}, id miss.*")
    return rows


def unmet_rows(targets=None, sources=None, spec=None, misses=None, root=ROOT):
    """Every row of the one list: items (SPEC.md), figures (targets.yaml), misses."""
    from .spec import Evidence, SpecError, cell_status, item_rows, read_spec
    items = read_spec(spec) if spec is not None else read_spec(Path(root) / "SPEC.md")
    targets = targets if targets is not None else load_targets(Path(root) / "targets.yaml")
    misses = misses if misses is not None else load_misses(Path(root) / "misses.yaml")
    status = {it.id: it.status for it in items}
    for it in items:
        if it.cell and cell_status(it, root) != it.status:
            raise SpecError(f"SPEC.md {it.id}: status {it.status!r}, but cells/{it.cell}.yaml "
                            f"says {cell_status(it, root)!r}")
    for t in targets:
        if t["item"] not in status:
            raise TargetError(f"target {t['id']}: item {t['item']} is not in SPEC.md")
    for m in misses:
        if m["item"] not in status:
            raise TargetError(f"miss {m['id']}: item {m['item']} is not in SPEC.md")
    try:
        rows = item_rows(items, Evidence(root, sources))
    except SpecError as e:
        raise TargetError(str(e))
    rows += figure_rows(targets, sources, status)
    rows += [{"id": m["id"], "status": "listed miss", "what": f"{m['item']}: {m['what']}".replace("|", "/"),
              "limit": "-", "measured": "-", "reason": str(m["reason"]).replace("|", "/")} for m in misses]
    return rows


def unmet_text(rows):
    lines = ["# Not yet built or met",
             "",
             "Regenerated by `make` (`python -m apportion unmet`) from SPEC.md, targets.yaml, "
             "misses.yaml and the committed measurements (reports/*.json, libs.ref/, "
             "reports/cells.md); `.ci/run` prints it. One row for every item of the "
             "specification not built or a draft, every built item whose evidence is missing, "
             "every figure not met and every listed miss. No release is cut while this list "
             "holds a row.",
             ""]
    if not rows:
        return "\n".join(lines + ["None: everything is built and met.", ""])
    lines += ["| id | status | what | limit | measured | reason |",
              "|---|---|---|---|---|---|"]
    lines += [f"| {r['id']} | {r['status']} | {r['what']} | {r['limit']} | {r['measured']} "
              f"| {r['reason']} |" for r in rows]
    count = {}
    for r in rows:
        count[r["status"]] = count.get(r["status"], 0) + 1
    tally = ", ".join(f"{n} {s}" for s, n in count.items())
    return "\n".join(lines + ["", f"{len(rows)} rows: {tally}.", ""])


def write_unmet(path=UNMET, spec_path=None):
    """reports/unmet.md and SPEC.md's figures table, both from the sources; nothing is
    written when any source cannot be read."""
    from .spec import SPEC, spec_with_figures
    spec_path = Path(spec_path or SPEC)
    targets = load_targets()
    spec_text = spec_with_figures(spec_path.read_text(), targets)
    text = unmet_text(unmet_rows(targets=targets))
    spec_path.write_text(spec_text)
    Path(path).write_text(text)
    return path
