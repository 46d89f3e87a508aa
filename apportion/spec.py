"""SPEC.md read as data: every item of the specification, its status and its evidence.

SPEC.md's tables whose first column is `id` are the items (cell.*, view.*, design.*,
proof.*, fault.*, ...). A built item's evidence tokens are checked against the committed
files (`evidence_missing`); a file that a token names and that cannot be read stops the
reader with a SpecError naming the file: an unreadable measurement is never a pass.
The figures (fig.*) are targets.yaml's; SPEC.md shows them in a table written from it.
"""
import re
from dataclasses import dataclass
from pathlib import Path

from .template import ROOT

SPEC = ROOT / "SPEC.md"
STATUSES = ("built", "draft", "not built")
ID = re.compile(r"^[a-z]+\.[a-z0-9-]+$")
TOKEN = re.compile(r"`([^`]*)`")
KINDS = ("views", "macro", "row", "lib", "lef", "verilog", "cdl", "doc", "json", "test", "file")
CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C")
FIGURES_BEGIN = "<!-- figures: written from targets.yaml -->"
FIGURES_END = "<!-- figures: end -->"


class SpecError(ValueError):
    """SPEC.md, or a file its evidence names, cannot be read."""


@dataclass(frozen=True)
class Item:
    id: str
    what: str
    reference: str
    evidence: tuple
    status: str
    section: str
    note: str = ""      # why an item is a draft or not built (after "status:" in SPEC.md)

    @property
    def cell(self):
        """A cell item's cell name: the first `apc_...` name of its text ('' for others)."""
        m = re.match(r"\s*`(apc_[a-z0-9_]+)`", self.what)
        return m.group(1) if self.id.startswith("cell.") and m else ""


def _cells(line):
    """The cells of a Markdown table row (an escaped \\| stays inside its cell)."""
    parts = re.split(r"(?<!\\)\|", line.strip())
    return [p.strip().replace("\\|", "|") for p in parts[1:-1]]


def read_spec(path=SPEC):
    """[Item] of every id-table of SPEC.md, in file order."""
    path = Path(path)
    if not path.exists():
        raise SpecError(f"{path}: the specification is missing")
    items, seen, section, header, figures = [], set(), "", None, False
    for n, line in enumerate(path.read_text().splitlines(), 1):
        if line.strip() in (FIGURES_BEGIN, FIGURES_END):     # targets.yaml's table, not items
            figures = line.strip() == FIGURES_BEGIN
            continue
        if figures:
            continue
        if line.startswith("#"):
            section, header = line.lstrip("# ").strip(), None
            continue
        if not line.startswith("|"):
            header = None
            continue
        row = _cells(line)
        if header is None:
            header = row
            continue
        if set("".join(row)) <= set("-: ") or header[0] != "id":
            continue
        if header != ["id", "what", "reference", "evidence", "status"]:
            raise SpecError(f"{path}:{n}: an id table has columns {header}, "
                            "want id | what | reference | evidence | status")
        if len(row) != 5:
            raise SpecError(f"{path}:{n}: {len(row)} cells, want 5")
        iid, what, ref, evidence, state = row
        status, _, note = (p.strip() for p in state.partition(":"))
        if not ID.match(iid):
            raise SpecError(f"{path}:{n}: id {iid!r} is not kind.name (lower case)")
        if iid in seen:
            raise SpecError(f"{path}:{n}: id {iid} used twice")
        if status not in STATUSES:
            raise SpecError(f"{path}:{n}: {iid}: status {status!r}, want one of {STATUSES}")
        tokens = tuple(TOKEN.findall(evidence))
        for tok in tokens:
            if tok.partition(":")[0] not in KINDS or not tok.partition(":")[2]:
                raise SpecError(f"{path}:{n}: {iid}: evidence token {tok!r} (kinds: {KINDS})")
        if evidence not in ("-", "") and not tokens:
            raise SpecError(f"{path}:{n}: {iid}: evidence {evidence!r} names no token")
        if status == "built" and not tokens:
            raise SpecError(f"{path}:{n}: {iid} is built but names no evidence")
        seen.add(iid)
        if status != "built" and not note:
            raise SpecError(f"{path}:{n}: {iid} is {status}: say why after '{status}:'")
        items.append(Item(iid, what, ref, tokens, status, section, note))
    if not items:
        raise SpecError(f"{path}: no item tables")
    return items


class Evidence:
    """The committed files evidence tokens are checked against, each read once (the
    measurement files by targets.lookup, which keeps them)."""

    def __init__(self, root=ROOT, sources=None):
        from .targets import SOURCES
        self.root = Path(root)
        self.sources = sources or SOURCES
        self._text, self._rows = {}, None

    def text(self, rel):
        p = self.root / rel
        if rel not in self._text:
            self._text[rel] = p.read_text() if p.exists() else None
        return self._text[rel]

    def texts(self, folder, suffix):
        d = self.root / folder
        return [p.read_text() for p in sorted(d.glob(f"*{suffix}"))] if d.is_dir() else []

    def cell_rows(self):
        """{cell: (DRC, LVS, ring)} of reports/cells.md's verification table."""
        if self._rows is None:
            rel = "reports/cells.md"
            text = self.text(rel)
            if text is None:
                raise SpecError(f"{self.root / rel}: missing")
            lines = text.splitlines()
            head = "| cell | W x H (um) | area (um2) | antenna gate area per input (um2) | DRC errors | LVS | ring check |"
            if head not in lines:
                raise SpecError(f"{self.root / rel}: no verification table (header {head!r})")
            rows = {}
            for line in lines[lines.index(head) + 2:]:
                if not line.startswith("|"):
                    break
                cells = _cells(line)
                if len(cells) != 7:
                    raise SpecError(f"{self.root / rel}: row {line!r} has {len(cells)} cells, want 7")
                rows[cells[0]] = (cells[4], cells[5], cells[6])
            self._rows = rows
        return self._rows

    def missing(self, token):
        """What of `token` does not hold ('' when it holds)."""
        kind, _, arg = token.partition(":")
        if kind == "views":
            return "; ".join(m for k in ("row", "lib", "lef", "verilog", "cdl", "doc")
                             if (m := self.missing(f"{k}:{arg}")))
        if kind == "macro":
            return "; ".join(m for k in ("lib", "lef", "verilog", "cdl", "doc")
                             if (m := self.missing(f"{k}:{arg}")))
        if kind == "row":
            row = self.cell_rows().get(arg)
            if row is None:
                return f"{arg}: no row in reports/cells.md"
            drc, lvs, ring = row
            bad = [w for w, ok in (("DRC " + drc, drc.split(" ")[0] == "0"),
                                   ("LVS " + lvs, lvs.startswith("match") or lvs.startswith("n/a")),
                                   ("ring " + ring, ring in ("closed", "none (tapless)"))) if not ok]
            return f"{arg}: reports/cells.md says {', '.join(bad)}" if bad else ""
        if kind == "lib":
            lost = [c for c in CORNERS
                    if not any(re.search(rf"^\s*cell \({re.escape(arg)}\)", t, re.M)
                               for t in self.texts("libs.ref/apc_sg13g2/lib", f"_{c}.lib"))]
            return f"{arg}: no Liberty group at {', '.join(lost)}" if lost else ""
        pattern = {"lef": (r"^MACRO {}\s*$", "lef", ".lef"),
                   "verilog": (r"^module {}\b", "verilog", ".v"),
                   "cdl": (r"^\.SUBCKT {}\s", "cdl", ".cdl")}
        if kind in pattern:
            rx, folder, suffix = pattern[kind]
            rx = re.compile(rx.format(re.escape(arg)), re.M | re.I)
            found = any(rx.search(t) for t in self.texts(f"libs.ref/apc_sg13g2/{folder}", suffix))
            return "" if found else f"{arg}: no {kind} view"
        if kind == "doc":
            return "" if (self.root / f"libs.ref/apc_sg13g2/doc/{arg}.png").exists() else f"{arg}: no datasheet"
        if kind == "file":
            return "" if (self.root / arg).exists() else f"{arg}: missing"
        if kind == "test":
            rel, _, name = arg.partition("::")
            text = self.text(rel)
            if text is None or not re.search(rf"^def {re.escape(name)}\(", text, re.M):
                return f"{arg}: no such test"
            return ""
        if kind == "json":
            from .targets import MISSING, TargetError, lookup
            source, _, path = arg.partition(":")
            try:
                value = lookup(arg, self.sources)
            except TargetError as e:        # SPEC.md's reader stops with its own error
                raise SpecError(str(e)) from e
            if value is MISSING:
                return f"{source}:{path}: not in {Path(self.sources[source]).name}"
            return "" if value is not None else f"{source}:{path}: null"
        raise SpecError(f"evidence token {token!r}: unknown kind")


def cell_status(item, root=ROOT):
    """The status a cell item's record gives: built (ready), draft, or not built (none)."""
    import yaml
    f = Path(root) / "cells" / f"{item.cell}.yaml"
    if not f.exists():
        return "not built"
    status = (yaml.safe_load(f.read_text()) or {}).get("status", "ready")
    return {"ready": "built", "draft": "draft"}.get(status, status)


def item_rows(items, evidence):
    """Rows of the one list for the items: not built, draft, or built with evidence missing."""
    rows = []
    for it in items:
        if it.status != "built":
            rows.append({"id": it.id, "status": it.status, "what": _short(it.what),
                         "limit": "-", "measured": "-",
                         "reason": it.note.replace("|", "/")})
            continue
        lost = [m for tok in it.evidence if (m := evidence.missing(tok))]
        if lost:
            rows.append({"id": it.id, "status": "evidence missing", "what": _short(it.what),
                         "limit": "-", "measured": "-", "reason": "; ".join(lost).replace("|", "/")})
    return rows


def _short(text, n=140):
    text = text.replace("|", "/")
    return text if len(text) <= n else text[:n - 3].rstrip() + "..."


def figures_table(targets):
    from .targets import limit_text
    lines = ["| id | item | cell | what | corner | limit | measurement |",
             "|---|---|---|---|---|---|---|"]
    for t in targets:
        lines.append(f"| {t['id']} | {t['item']} | {t.get('cell', '-')} | {_short(str(t.get('what', '')), 200)} "
                     f"| {t.get('corner', '-')} | {limit_text(t)} | `{t['measure']}` |")
    return lines


def spec_with_figures(text, targets):
    """SPEC.md's text with its figures table rewritten from targets."""
    if FIGURES_BEGIN not in text or FIGURES_END not in text:
        raise SpecError(f"SPEC.md: the figures markers ({FIGURES_BEGIN} ... {FIGURES_END}) are missing")
    head, rest = text.split(FIGURES_BEGIN, 1)
    _, tail = rest.split(FIGURES_END, 1)
    return head + FIGURES_BEGIN + "\n" + "\n".join(figures_table(targets)) + "\n" + FIGURES_END + tail
