"""The extracted layout against the Verilog model: same stimulus, outputs compared.

Every input vector of a combinational cell is applied in turn (twice, in Gray order, so
every input rises and falls), one vector per PERIOD_NS, edges of EDGE_NS, a LOAD_F load on
each output. ngspice runs the Magic-extracted netlist (with parasitic C); Icarus runs the
cell's model from libs.ref/apc_sg13g2/verilog on the same vectors. Each output is sampled
at the end of every period: in ngspice a level counts as 1 above HIGH x VDD, 0 below
LOW x VDD and as X (a failure) between; the two sample lists must be equal.
"""
import subprocess
import tempfile
from pathlib import Path

from ..views import LIB, LIB_DIR
from .circuit import context
from .decks import render
from .ngspice import require, run_deck

PERIOD_NS = 2.0
EDGE_NS = 0.05
LOAD_F = 10e-15
HIGH, LOW = 0.8, 0.2
SAMPLE_AT = (0.5, 0.7, 0.9)   # of a period, after the edge at its start


def vectors(inputs):
    """Gray-code order over all input values, twice around."""
    n = len(inputs)
    gray = [i ^ (i >> 1) for i in range(2 ** n)]
    seq = gray + gray
    return [{p: (g >> k) & 1 for k, p in enumerate(inputs)} for g in seq]


def _pwl(values, vdd):
    points, last = [], None
    for k, v in enumerate(values):
        t = k * PERIOD_NS
        level = v * vdd
        if last is None:
            points.append((0.0, level))
        elif level != last:
            points += [(t, last), (t + EDGE_NS, level)]
        last = level
    return " ".join(f"{t:g}n {v:g}" for t, v in points)


def spice_samples(cell, corner, build_dir):
    name = cell.name
    ctx = context(cell, corner, build_dir)
    inputs = [p for p, k in cell.ports.items() if k == "input"]
    outputs = [p for p, k in cell.ports.items() if k == "output"]
    vecs = vectors(inputs)
    vdd = ctx["corner"]["vdd"]
    samples = [(k + f) * PERIOD_NS * 1e-9 for k in range(len(vecs)) for f in SAMPLE_AT]
    deck = render("char_vectors.sp.j2", title=f"{name} logic check", cell=name,
                  netlist=ctx["netlist"], nodes=ctx["nodes"], corner=ctx["corner"],
                  sources=[(p, _pwl([v[p] for v in vecs], vdd)) for p in inputs],
                  outputs=outputs, load=LOAD_F, step=1e-12, stop=len(vecs) * PERIOD_NS * 1e-9,
                  samples=samples)
    key = f"{name}.{corner}.vectors"
    results, log = run_deck(deck, key)
    out = {}
    for pin in outputs:
        levels = []
        for k in range(len(samples)):
            v = require(results, "samples", f"{pin.lower()}_{k}", key, log)
            levels.append("1" if v > HIGH * vdd else "0" if v < LOW * vdd else "X")
        out[pin] = "".join(levels)
    return vecs, out


def verilog_samples(cell, vecs, model=None):
    """Icarus on the model (default: the library's Verilog) with the same vectors."""
    name = cell.name
    inputs = [p for p, k in cell.ports.items() if k == "input"]
    outputs = [p for p, k in cell.ports.items() if k == "output"]
    model = Path(model or LIB_DIR / "verilog" / f"{LIB}.v")
    lines = ["`timescale 1ns/10ps", "module tb;"]
    lines += [f"  reg {p};" for p in inputs] + [f"  wire {p};" for p in outputs]
    ports = ", ".join(f".{p}({p})" for p in inputs + outputs)
    lines += [f"  {name} dut ({ports});", "  initial begin"]
    show = '    $display("@ ' + " ".join("%b" for _ in outputs) + '", ' + ", ".join(outputs) + ");"
    for k, vec in enumerate(vecs):
        lines += [f"    {p} = 1'b{vec[p]};" for p in inputs]
        at = 0.0
        for f in SAMPLE_AT:
            lines += [f"    #{PERIOD_NS * (f - at):g};", show]
            at = f
        lines.append(f"    #{PERIOD_NS * (1 - at):g};")
    lines += ["    $finish;", "  end", "endmodule", ""]
    with tempfile.TemporaryDirectory(prefix="apc-vec.") as tmp:
        tb = Path(tmp) / "tb.v"
        tb.write_text("\n".join(lines))
        subprocess.run(["iverilog", "-g2012", "-o", f"{tmp}/sim", str(tb), str(model)],
                       check=True, capture_output=True, text=True)
        run = subprocess.run(["vvp", "-n", f"{tmp}/sim"], check=True, capture_output=True, text=True)
    rows = [l.split()[1:] for l in run.stdout.splitlines() if l.startswith("@ ")]
    return {pin: "".join(r[i] for r in rows) for i, pin in enumerate(outputs)}


def compare(cell, corner, build_dir, model=None):
    """(spice samples, model samples) of a cell record: equal strings per output when they agree."""
    vecs, spice = spice_samples(cell, corner, build_dir)
    return spice, verilog_samples(cell, vecs, model)
