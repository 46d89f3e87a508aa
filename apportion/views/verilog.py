"""Verilog models of the library in the kit's style (sg13g2_stdcell.v).

Like the kit: `timescale 1ns/10ps, `celldefine, outputs then inputs in the port list,
gate primitives for the function, and a specify block with one zero-delay path per input
edge and output, written `(posedge A => (Y : A)) = (0.0,0.0);` for inverting and
non-inverting paths alike (the kit never uses `-:`). Supply ports are left out, as the
kit leaves them out of every module: tap and fill modules have no ports at all.
"""
from pathlib import Path

from ..cells import library


def primitive(cell, out, expr):
    """The gate primitive for one output: the functions the topologies use."""
    expr = expr.strip()
    if expr in ("0", "1"):
        return f"buf ({out}, 1'b{expr});"
    inputs = [p for p, k in cell.ports.items() if k == "input"]
    if expr in inputs:
        return f"buf ({out}, {expr});"
    if expr.startswith("!") and expr[1:].strip() in inputs:
        return f"not ({out}, {expr[1:].strip()});"
    return f"assign {out} = {verilog_expr(cell, out, expr)};"


VERILOG_OPS = {"!": "~", "&": "&", "*": "&", "|": "|", "+": "|", "^": "^", "(": "(", ")": ")"}


def verilog_expr(cell, out, expr):
    """A Liberty function (logic.py's syntax) as a Verilog expression of the input pins:
    a complex gate (apc_fb1415) is one continuous assignment."""
    from ..characterize.logic import _tokens
    inputs = [p for p, k in cell.ports.items() if k == "input"]
    words, prev = [], None
    for tok in _tokens(expr):
        if tok in inputs:
            if prev is not None and (prev in inputs or prev == ")"):
                raise ValueError(f"{cell.name}: function {out} = {expr!r}: write '&' between terms")
            words.append(tok)
        elif tok in VERILOG_OPS:
            words.append(VERILOG_OPS[tok])
        elif tok in ("0", "1"):
            words.append(f"1'b{tok}")
        else:
            raise ValueError(f"{cell.name}: function {out} = {expr!r}: '{tok}' has no Verilog form here")
        prev = tok
    return "".join(words)


def module_text(cell):
    name = cell.name
    outputs = [p for p, k in cell.ports.items() if k == "output"]
    inputs = [p for p, k in cell.ports.items() if k == "input"]
    if not cell.model and set(outputs) != set(cell.function):
        raise ValueError(f"{name}: outputs {outputs} and function {sorted(cell.function)} differ")
    lines = [f"// type: {cell.topology}",
             "`timescale 1ns/10ps",
             "`celldefine",
             "//*****************************************************************",
             "//   technology       : SG13G2",
             f"//   module name      : {name}",
             f"//   cell_description : {cell.topology}, drive {cell.drive}",
             "//*****************************************************************",
             "",
             f"module {name} ({', '.join(outputs + inputs)});",
             ""]
    if outputs:
        lines.append(f"\toutput {', '.join(outputs)};")
    if inputs:
        lines.append(f"\tinput {', '.join(inputs)};")
    if cell.model:                       # a sequential cell: its model as the topology has it
        lines += ["", "\t// Function", ""]
        lines += [f"\t{line}" for line in cell.model.strip().splitlines()]
    elif outputs:
        lines += ["", "\t// Function", ""]
        lines += [f"\t{primitive(cell, o, cell.function[o])}" for o in outputs]
    lines += ["", "\t// Timing", "", "\tspecify"]
    if cell.model:
        lines += [f"\t\t{line}" for line in cell.timing.strip().splitlines()]
    else:
        for o in outputs:
            for i in inputs:
                for edge in ("posedge", "negedge"):
                    lines.append(f"\t\t({edge} {i} => ({o} : {i})) = (0.0,0.0);")
    lines += ["\tendspecify", "", "endmodule", "`endcelldefine", "", ""]
    return "\n".join(lines)


def verilog_text():
    head = ["// apc_sg13g2 Verilog models: written by apportion-cells",
            "// (apportion/views/verilog.py) from topologies/*.yaml -- do not edit.",
            "// Functional models with zero-delay specify paths; no supply ports (as in",
            "// the kit's sg13g2_stdcell.v).",
            "", ""]
    return "\n".join(head) + "".join(module_text(c) for c in library())


def write_verilog(path):
    path = Path(path)
    text = verilog_text()
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path
