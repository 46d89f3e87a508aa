"""A small Liberty reader: enough to look up tables and attributes for datasheets.

parse() turns a Liberty file into nested Group records (name, args, attributes,
children); lookup helpers interpolate NLDM tables bilinearly, as a timer does.
"""
import re
from bisect import bisect_right
from dataclasses import dataclass, field

TOKEN = re.compile(r'"(?:\\.|[^"\\])*"|/\*.*?\*/|\\\n|[{}();:,]|[^\s{}();:,"]+', re.S)


@dataclass
class Group:
    kind: str
    args: list
    attrs: dict = field(default_factory=dict)      # simple and complex attributes
    children: list = field(default_factory=list)

    def groups(self, kind, arg=None):
        return [g for g in self.children if g.kind == kind and (arg is None or arg in g.args)]

    def group(self, kind, arg=None):
        found = self.groups(kind, arg)
        if not found:
            raise KeyError(f"{self.kind}({', '.join(self.args)}) has no {kind} {arg or ''}")
        return found[0]


def _tokens(text):
    for tok in TOKEN.findall(text):
        if tok.startswith("/*") or tok == "\\\n":
            continue
        yield tok[1:-1] if tok.startswith('"') else tok


def parse(text):
    toks = list(_tokens(text))
    pos = 0

    def read_args():
        nonlocal pos
        args = []
        assert toks[pos] == "("
        pos += 1
        while toks[pos] != ")":
            if toks[pos] != ",":
                args.append(toks[pos])
            pos += 1
        pos += 1
        return args

    def read_group(kind, args):
        nonlocal pos
        group = Group(kind, args)
        while toks[pos] != "}":
            name = toks[pos]
            pos += 1
            if toks[pos] == ":":
                group.attrs[name] = toks[pos + 1]
                pos += 2
                if toks[pos] == ";":
                    pos += 1
            elif toks[pos] == "(":
                args = read_args()
                if toks[pos] == "{":
                    pos += 1
                    group.children.append(read_group(name, args))
                    pos += 1
                else:
                    group.attrs.setdefault(name, args)
                    if toks[pos] == ";":
                        pos += 1
            else:
                raise ValueError(f"Liberty: unexpected {toks[pos]!r} after {name}")
        return group

    kind = toks[pos]
    pos += 1
    args = read_args()
    assert toks[pos] == "{"
    pos += 1
    return read_group(kind, args)


def read(path):
    with open(path) as f:
        return parse(f.read())


def _floats(text):
    return [float(v) for v in text.replace("\\", " ").replace(",", " ").split()]


def table(group, lib=None):
    """(index_1, index_2, values as rows) of an NLDM table group; indices the group does
    not state come from its lu_table_template / power_lut_template in `lib`."""
    template = {}
    if lib is not None and group.args:
        found = [g for g in lib.children if g.kind in ("lu_table_template", "power_lut_template")
                 and g.args and g.args[0] == group.args[0]]
        template = found[0].attrs if found else {}
    index = {k: group.attrs.get(k, template.get(k)) for k in ("index_1", "index_2")}
    if index["index_1"] is None:                     # a scalar table
        return [0.0, 1.0], [0.0], [[v, v] for v in _floats(group.attrs["values"][0])]
    i1 = _floats(index["index_1"][0])
    i2 = _floats(index["index_2"][0]) if index["index_2"] else [0.0]
    rows = [_floats(r) for r in group.attrs["values"]]
    return i1, i2, rows


def _bracket(index, x):
    k = min(max(bisect_right(index, x) - 1, 0), len(index) - 2)
    return k, (x - index[k]) / (index[k + 1] - index[k])


def interpolate(group, x1, x2, lib=None):
    """Bilinear interpolation (extrapolation at the edges) of a 2-D table."""
    i1, i2, rows = table(group, lib)
    if len(i2) == 1:                                 # a 1-D table
        a, fa = _bracket(i1, x1)
        return rows[0][a] * (1 - fa) + rows[0][a + 1] * fa if len(rows) == 1 else \
            rows[a][0] * (1 - fa) + rows[a + 1][0] * fa
    a, fa = _bracket(i1, x1)
    b, fb = _bracket(i2, x2)
    v00, v01 = rows[a][b], rows[a][b + 1]
    v10, v11 = rows[a + 1][b], rows[a + 1][b + 1]
    return (v00 * (1 - fa) * (1 - fb) + v01 * (1 - fa) * fb
            + v10 * fa * (1 - fb) + v11 * fa * fb)
