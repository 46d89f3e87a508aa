"""Liberty view: one file per corner, libs.ref/apc_sg13g2/lib/apc_sg13g2_<corner>.lib.

write_liberty(results) renders templates/liberty.lib.j2 from the characterization
results (apportion.characterize.characterize_all). The library header (units, default
attributes, measurement thresholds) is copied from the kit's own Liberty of the same
corner, so our cells and sg13g2_stdcell time alike; operating conditions and nom_* are
the corner's. Numbers are written with 6 significant digits and nothing in the file
depends on the date or the machine, so regenerating gives identical bytes.

read_liberty(text) is a small reader of Liberty groups and attributes (enough for the
kit's files and ours), and table(...) / interpolate(...) look up an NLDM table.
"""
import re
from dataclasses import dataclass, field
from pathlib import Path

from . import LIB, LIB_DIR
from ..characterize.decks import ENV

LIB_OUT = LIB_DIR / "lib"


def lib_name(corner):
    return f"{LIB}_{corner}"


def liberty_path(corner, out_dir=LIB_OUT):
    return Path(out_dir) / f"{lib_name(corner)}.lib"


def macro_liberty_path(cell, corner, out_dir=LIB_OUT):
    """A hard macro's own Liberty, beside its own LEF (libs.ref/apc_sg13g2/lef/<cell>.lef):
    libs.ref/apc_sg13g2/lib/<cell>_<corner>.lib, library <cell>_<corner>."""
    return Path(out_dir) / f"{cell}_{corner}.lib"


def liberty_text(corner_results, corner, kit, lib=None):
    """The Liberty of one corner: corner_results = {cell: result}, kit = corners.kit_facts;
    lib: the library name (default the cell library's, apc_sg13g2_<corner>)."""
    cells = [corner_results[name] for name in sorted(corner_results)]
    templates = {}
    for r in cells:
        if r.get("sequential"):
            continue
        for arc in r.get("arcs", []):
            templates[arc["template"]] = (arc["slews"], arc["loads"])
    return ENV.get_template("liberty.lib.j2").render(
        lib=lib or lib_name(corner), corner=corner, kit=kit, cells=cells,
        templates=sorted(templates.items()), seq=seq_templates(cells))


def cell_groups(text):
    """A Liberty text as (the library's header up to its first cell, {cell: its group's
    text}): what a sampled comparison compares cell by cell."""
    starts = [m.start() for m in re.finditer(r"^  cell \(", text, re.M)]
    if not starts:
        return text, {}
    ends = starts[1:] + [text.rindex("\n}")]
    groups = {re.match(r"  cell \((\S+)\)", text[a:]).group(1): text[a:b]
              for a, b in zip(starts, ends)}
    return text[:starts[0]], groups


def seq_templates(cells):
    """The table templates of the sequential cells, by kind, each sorted by name:
    delay (CLK slew x load), power (CLK slew x load), passive (CLK slew),
    constraint (data slew x CLK slew), mpw (CLK slew)."""
    out = {k: {} for k in ("delay", "power", "passive", "constraint", "mpw")}
    for r in cells:
        if not r.get("sequential"):
            continue
        for a in r["arcs"]:
            out["delay"][a["template"]] = (a["slews"], a["loads"])
        for a in r["output_power"]:
            out["power"][a["template"]] = (a["slews"], a["loads"])
        for p in r["clock_power"]:
            out["passive"][f"seq_{len(p['slews'])}"] = (p["slews"], None)
        for t in r["constraints"]:
            out["constraint"][f"seq_{len(t['slews'])}x{len(t['slews'])}"] = (t["slews"], t["slews"])
        out["mpw"][f"seq_{len(r['mpw']['slews'])}"] = (r["mpw"]["slews"], None)
    return {k: sorted(v.items()) for k, v in out.items()}


def cell_templates(r):
    """The table templates one cell's result adds to its library's header:
    {"comb": {name: [slews, loads]}} for a combinational cell (liberty_text), the
    seq_templates kinds for a sequential one; what a merged Liberty's header is written
    from when the cell's group is kept (assemble)."""
    if r.get("sequential"):
        return {k: {n: [list(a), None if b is None else list(b)] for n, (a, b) in v}
                for k, v in seq_templates([r]).items() if v}
    comb = {a["template"]: [list(a["slews"]), list(a["loads"])] for a in r.get("arcs", [])}
    return {"comb": comb} if comb else {}


def assemble(corner, kit, groups, templates, lib=None):
    """A library's Liberty from its cells' groups: groups = {cell: group text, as
    cell_groups gives it}, templates = {cell: cell_templates(result)}. Equal, byte for
    byte, to liberty_text of the same cells' results (the header's templates are the
    union over the cells, later cells in name order winning as there; every group ends
    in a newline, the last one's added)."""
    merged = {k: {} for k in ("comb", "delay", "power", "passive", "constraint", "mpw")}
    for name in sorted(groups):
        for kind, tpls in templates.get(name, {}).items():
            for t, (a, b) in tpls.items():
                merged[kind][t] = (a, b)
    empty = ENV.get_template("liberty.lib.j2").render(
        lib=lib or lib_name(corner), corner=corner, kit=kit, cells=[],
        templates=sorted(merged.pop("comb").items()),
        seq={k: sorted(v.items()) for k, v in merged.items()})
    end = empty.rindex("}")
    body = "".join(g if g.endswith("\n") else g + "\n" for _, g in sorted(groups.items()))
    return empty[:end] + body + empty[end:]


def write_liberty(results, out_dir=LIB_OUT):
    """Write one Liberty per corner; results = {corner: {cell: result}} as
    characterize_all returns them. Returns the paths."""
    from ..characterize.corners import kit_facts
    paths = []
    for corner in sorted(results):
        path = liberty_path(corner, out_dir)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(liberty_text(results[corner], corner, kit_facts(corner)))
        paths.append(path)
    return paths


def write_macro_liberty(results, out_dir=LIB_OUT):
    """One Liberty per hard macro and corner (macro_liberty_path); results as
    characterize_all returns them for the macros. Returns the paths."""
    from ..characterize.corners import kit_facts
    paths = []
    for corner in sorted(results):
        for cell, r in sorted(results[corner].items()):
            path = macro_liberty_path(cell, corner, out_dir)
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(liberty_text({cell: r}, corner, kit_facts(corner),
                                         lib=path.stem))
            paths.append(path)
    return paths


# --- reading -----------------------------------------------------------------------

@dataclass
class Group:
    kind: str
    args: list
    attrs: dict = field(default_factory=dict)      # simple and complex attributes
    groups: list = field(default_factory=list)

    def find(self, kind, *args):
        """Child groups of `kind` (whose first args equal `args`, if given)."""
        return [g for g in self.groups if g.kind == kind and g.args[:len(args)] == list(args)]

    def one(self, kind, *args):
        found = self.find(kind, *args)
        if len(found) != 1:
            raise KeyError(f"{self.kind}({', '.join(self.args)}): {len(found)} groups "
                           f"{kind}({', '.join(args)})")
        return found[0]


_TOKEN = re.compile(r'/\*.*?\*/|"(?:[^"\\]|\\.)*"|\\\r?\n|[{}();:,]|[^\s{}();:,"\\]+', re.S)


def _unquote(tok):
    return tok[1:-1] if tok.startswith('"') else tok


def read_liberty(text):
    """The top group (library) of a Liberty text as a Group tree. Attribute values are
    strings (quotes removed); complex attributes are lists of strings."""
    toks = [t for t in _TOKEN.findall(text) if not t.startswith("/*") and not t.startswith("\\")]
    pos = 0

    def statement():
        nonlocal pos
        name = toks[pos]
        pos += 1
        if toks[pos] == ":":
            value = []
            pos += 1
            while toks[pos] != ";" and toks[pos] != "}":
                value.append(_unquote(toks[pos]))
                pos += 1
            if toks[pos] == ";":
                pos += 1
            return name, " ".join(value)
        assert toks[pos] == "(", f"expected '(' after {name}"
        pos += 1
        args = []
        while toks[pos] != ")":
            if toks[pos] != ",":
                args.append(_unquote(toks[pos]))
            pos += 1
        pos += 1
        if pos < len(toks) and toks[pos] == "{":
            pos += 1
            g = Group(name, args)
            while toks[pos] != "}":
                child = statement()
                if isinstance(child, Group):
                    g.groups.append(child)
                else:
                    key, value = child
                    g.attrs[key] = _merge(g.attrs[key], value) if key in g.attrs else value
            pos += 1
            return g
        if pos < len(toks) and toks[pos] == ";":
            pos += 1
        return name, args

    return statement()


def _merge(old, new):
    """Repeated complex attributes (fanout_length, voltage_map): kept as a list of lists."""
    if old and isinstance(old, list) and isinstance(old[0], list):
        return old + [new]
    return [old, new]


def numbers(value):
    """A Liberty index / values attribute -> list of floats (or list of rows)."""
    if isinstance(value, list):
        rows = [[float(x) for x in v.replace(",", " ").split()] for v in value]
        return rows if len(rows) > 1 else rows[0]
    return [float(x) for x in value.replace(",", " ").split()]


def table(lib, cell, pin, related, kind):
    """(index_1, index_2, values) of the NLDM table `kind` (cell_rise, ...) of the arc
    related -> pin of `cell` in a read_liberty() tree."""
    c = lib.one("cell", cell)
    p = c.one("pin", pin)
    for t in p.find("timing"):
        if t.attrs.get("related_pin") == related:
            g = t.find(kind)[0]
            vals = numbers(g.attrs["values"])
            if vals and not isinstance(vals[0], list):
                vals = [vals]
            return numbers(g.attrs["index_1"]), numbers(g.attrs["index_2"]), vals
    raise KeyError(f"{cell}: no arc {related} -> {pin}")


def interpolate(index_1, index_2, values, x, y):
    """Bilinear interpolation of a table at (x in index_1, y in index_2), inside it."""
    def bracket(index, v):
        if not index[0] <= v <= index[-1]:
            raise ValueError(f"{v} outside the table index {index[0]}..{index[-1]}")
        i = max(k for k in range(len(index) - 1) if index[k] <= v)
        return i, (v - index[i]) / (index[i + 1] - index[i])
    i, fx = bracket(index_1, x)
    j, fy = bracket(index_2, y)
    v00, v01 = values[i][j], values[i][j + 1]
    v10, v11 = values[i + 1][j], values[i + 1][j + 1]
    return (v00 * (1 - fx) * (1 - fy) + v01 * (1 - fx) * fy
            + v10 * fx * (1 - fy) + v11 * fx * fy)


_BLOCK = re.compile(r"^  (?:lu_table_template|power_lut_template) \((\w+)\) \{\n(.*?)^  \}\n", re.M | re.S)


def templates_of_text(text):
    """{cell: cell_templates} read back from a Liberty text as liberty_text wrote it: the
    header's template definitions each cell's group names (what a committed file's
    groups are kept with when its results are not at hand)."""
    head, groups = cell_groups(text)
    defs = {}
    for name, body in _BLOCK.findall(head):
        idx = [numbers(v) for v in re.findall(r'index_\d \("([^"]*)"\)', body)]
        kind, _, rest = name.partition("_")
        if not rest.startswith("seq_"):
            kind = "comb"
        elif kind == "mpw" or kind == "passive":
            idx = [idx[0], None]
        defs[(kind, rest)] = [idx[0], idx[1]]
    out = {}
    for cell, g in groups.items():
        used = set(re.findall(r"\((?:delay|power|passive|constraint|mpw)_(\w+)\)", g))
        mine = {}
        for (kind, name), value in defs.items():
            if name in used and f"_{name})" in g:
                prefix = "delay" if kind == "comb" else kind
                if f"({prefix}_{name})" in g:
                    mine.setdefault(kind, {})[name] = value
        out[cell] = mine
    return out
