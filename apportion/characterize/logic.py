"""Boolean functions of the cell records (Liberty syntax: ! ' & * | + ^ ( ) 0 1).

evaluate("!A", {"A": 1}) -> 0; arcs(cell) lists the combinational arcs with their
timing sense and the side-input values that make the output follow the related pin.
"""
import itertools
import re

_TOK = re.compile(r"\s*([A-Za-z_]\w*|[01]|[!'&*|+^()])")


def _tokens(expr):
    expr = expr.strip()
    pos, out = 0, []
    while pos < len(expr):
        m = _TOK.match(expr, pos)
        if not m:
            raise ValueError(f"cannot read function '{expr}' at {pos}")
        out.append(m.group(1))
        pos = m.end()
    return out


def evaluate(expr, values):
    toks = _tokens(expr)
    pos = 0

    def peek():
        return toks[pos] if pos < len(toks) else None

    def take():
        nonlocal pos
        pos += 1
        return toks[pos - 1]

    def orexpr():
        v = xorexpr()
        while peek() in ("|", "+"):
            take()
            v = xorexpr() | v
        return v

    def xorexpr():
        v = andexpr()
        while peek() == "^":
            take()
            v ^= andexpr()
        return v

    def andexpr():
        v = unary()
        while peek() in ("&", "*") or (peek() not in (None, "|", "+", "^", ")", "'")):
            if peek() in ("&", "*"):
                take()
            v = unary() & v
        return v

    def unary():
        if peek() == "!":
            take()
            return 1 - unary()
        tok = take()
        if tok == "(":
            v = orexpr()
            if take() != ")":
                raise ValueError(f"unbalanced '(' in '{expr}'")
        elif tok in ("0", "1"):
            v = int(tok)
        else:
            v = int(values[tok])
        while peek() == "'":
            take()
            v = 1 - v
        return v

    v = orexpr()
    if pos != len(toks):
        raise ValueError(f"cannot read function '{expr}'")
    return v


def inputs_of(expr):
    return sorted({t for t in _tokens(expr) if re.match(r"[A-Za-z_]", t)})


def arcs(cell):
    """[(input, output, sense, side)] for every output that depends on an input:
    sense is positive_unate / negative_unate / non_unate, side the values of the other
    inputs (the first assignment under which the output follows the input)."""
    ins = [p for p, k in cell.ports.items() if k == "input"]
    found = []
    for out, expr in cell.function.items():
        for pin in ins:
            senses, side_used = set(), None
            others = [p for p in ins if p != pin]
            for combo in itertools.product((0, 1), repeat=len(others)):
                side = dict(zip(others, combo))
                lo = evaluate(expr, {**side, pin: 0})
                hi = evaluate(expr, {**side, pin: 1})
                if lo != hi:
                    senses.add("positive_unate" if hi > lo else "negative_unate")
                    side_used = side_used or side
            if senses:
                sense = senses.pop() if len(senses) == 1 else "non_unate"
                found.append((pin, out, sense, side_used or {}))
    return found


def states(cell):
    """Every assignment of the inputs, as ({pin: 0|1}, Liberty 'when' string)."""
    ins = [p for p, k in cell.ports.items() if k == "input"]
    out = []
    for combo in itertools.product((0, 1), repeat=len(ins)):
        values = dict(zip(ins, combo))
        when = "&".join(p if v else f"!{p}" for p, v in values.items())
        out.append((values, when))
    return out
