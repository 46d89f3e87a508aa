"""Checks of a written Liberty against fresh simulation and against OpenSTA.

interpolation_error(): re-simulate one arc of a cell at a (slew, load) point between the
table indices, on the extracted netlist, and compare with the table's bilinear
interpolation (clocked_interpolation_error: the same for a sequential cell's CLK ->
output arc). sta_check(): OpenSTA reads a Liberty and times a Verilog netlist; the
warnings and the path report come back for the caller to judge (sta_run: any script).
"""
import re
import subprocess
import tempfile
from pathlib import Path

from ..build import BUILD
from ..views.liberty import interpolate, read_liberty, table
from .circuit import context
from .timing import simulate_point

KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def midpoint(index, k):
    """The point halfway between index[k] and index[k + 1]."""
    return (index[k] + index[k + 1]) / 2


def interpolation_error(lib_path, cell, corner, build_dir=BUILD, related="A", pin="Y",
                        slew_k=None, load_k=None):
    """Relative error |table - simulated| / simulated per NLDM kind of the arc
    related -> pin of the cell record `cell` in the Liberty at lib_path, at the point halfway between
    index k and k+1 of each axis (default: the middle interval), simulated now with
    ngspice on build_dir/pex/<cell>.spice at `corner`.

    Returns {"slew": ns, "load": pF, "cell_rise": {"table", "simulated", "error"}, ...}."""
    lib = read_liberty(Path(lib_path).read_text())
    i1, i2, _ = table(lib, cell.name, pin, related, "cell_rise")
    sk = (len(i1) - 1) // 2 if slew_k is None else slew_k
    lk = (len(i2) - 1) // 2 if load_k is None else load_k
    slew, load = midpoint(i1, sk), midpoint(i2, lk)
    sim = simulate_point(context(cell, corner, build_dir), related, pin, slew, load)
    out = {"slew": slew, "load": load}
    for kind in KINDS:
        x1, x2, values = table(lib, cell.name, pin, related, kind)
        expected = interpolate(x1, x2, values, slew, load)
        out[kind] = {"table": expected, "simulated": sim[kind],
                     "error": abs(expected - sim[kind]) / abs(sim[kind])}
    return out


def sta_check(lib_paths, verilog, top, inputs, outputs, input_transition=0.1, load=0.02):
    """Run OpenSTA (`sta -no_init -exit`): read each Liberty, read and link the netlist,
    constrain it with a virtual clock and report the worst path from each library.

    Returns {"output": text, "warnings": [lines], "paths": int (reported Startpoints)}."""
    lines = []
    for lib in lib_paths:
        lines += [f"read_liberty {lib}"]
    with tempfile.TemporaryDirectory(prefix="apc-sta-") as tmp:
        script = Path(tmp) / "sta.tcl"
        script.write_text("\n".join(lines + [
            f"read_verilog {verilog}",
            f"link_design {top}",
            "create_clock -name vclk -period 10",
            f"set_input_delay 0 -clock vclk [get_ports {{{' '.join(inputs)}}}]",
            f"set_output_delay 0 -clock vclk [get_ports {{{' '.join(outputs)}}}]",
            f"set_input_transition {input_transition} [get_ports {{{' '.join(inputs)}}}]",
            f"set_load {load} [get_ports {{{' '.join(outputs)}}}]",
            "report_checks -path_delay max -format full",
            "report_checks -path_delay min -format full", ""]))
        run = subprocess.run(["sta", "-no_init", "-exit", str(script)], capture_output=True,
                             text=True, timeout=300)
    text = run.stdout + run.stderr
    warnings = [l for l in text.splitlines() if re.match(r"\s*(Warning|Error)", l)]
    if run.returncode != 0:
        warnings.append(f"sta exited {run.returncode}")
    return {"output": text, "warnings": warnings,
            "paths": len(re.findall(r"^Startpoint:", text, re.M))}


def clocked_interpolation_error(lib_path, cell, corner, build_dir=BUILD, pin=None,
                                slew_k=None, load_k=None):
    """As interpolation_error, for the CLK -> `pin` arc of a sequential cell (default: its
    first output): every output is loaded halfway between its own load indices k and
    k+1 (default: the middle interval), the CLK slew halfway between index k and k+1, and
    the cell's clocked transient (apportion.characterize.clocked) is run now."""
    from .clocked import simulate_point
    ctx = context(cell, corner, build_dir)
    lib = read_liberty(Path(lib_path).read_text())
    outputs = [p for p, k in ctx["record"].ports.items() if k == "output"]
    pin = pin or outputs[0]
    clock = "CLK"
    i1, _, _ = table(lib, cell.name, pin, clock, "cell_rise")
    sk = (len(i1) - 1) // 2 if slew_k is None else slew_k
    slew = midpoint(i1, sk)
    loads = {}
    for o in outputs:
        _, i2, _ = table(lib, cell.name, o, clock, "cell_rise")
        lk = (len(i2) - 1) // 2 if load_k is None else load_k
        loads[o] = midpoint(i2, lk)
    sim = simulate_point(ctx, slew, loads)[pin]
    out = {"slew": slew, "load": loads[pin]}
    for kind in KINDS:
        x1, x2, values = table(lib, cell.name, pin, clock, kind)
        expected = interpolate(x1, x2, values, slew, loads[pin])
        out[kind] = {"table": expected, "simulated": sim[kind],
                     "error": abs(expected - sim[kind]) / abs(sim[kind])}
    return out


def sta_run(lib_paths, script_lines):
    """OpenSTA on the Liberty files and a script: {"output", "warnings"}."""
    lines = [f"read_liberty {lib}" for lib in lib_paths] + list(script_lines) + [""]
    with tempfile.TemporaryDirectory(prefix="apc-sta-") as tmp:
        script = Path(tmp) / "sta.tcl"
        script.write_text("\n".join(lines))
        run = subprocess.run(["sta", "-no_init", "-exit", str(script)], capture_output=True,
                             text=True, timeout=300)
    text = run.stdout + run.stderr
    warnings = [l for l in text.splitlines() if re.match(r"\s*(Warning|Error)", l)]
    if run.returncode != 0:
        warnings.append(f"sta exited {run.returncode}")
    return {"output": text, "warnings": warnings}


def setup_capture(cell, corner, pin, direction, setup_ns, build_dir=BUILD,
                  data_k=0, clock_k=0, arcs=None):
    """Simulate one rising edge of a sequential cell with `pin` changing (`direction`)
    setup_ns before the CLK crossing, in the state of its setup table point (data slew
    index data_k, CLK slew index clock_k of the setup table), as the characterization does.

    Returns {"margin": the pass criterion's margin (<= 0: passes), "end": {output: V at
    the end of the window}, "new": {output: 0|1 when the new value is captured}, "old":
    {output: 0|1 when the old one is}, "vdd"}."""
    from .bisection import margin
    from .clocked import characterize as clocked_arcs
    from .constraint import points
    from .seqdeck import bench, run_trials
    ctx = context(cell, corner, build_dir)
    b = bench(ctx)
    m = b["machine"]
    arcs = arcs or clocked_arcs(ctx)["arcs"]
    key = f"s{direction[0]}_{pin}_{data_k}{clock_k}".lower()
    p = next(pt for *_, pt in points(b, ctx, arcs) if pt["key"] == key)
    trial, windows = p["reference"]()
    got = run_trials(b, [{**trial, "key": "ref"}], "capture.ref")["ref"]
    _, ref = margin(b, windows, got, None)
    trial, windows = p["make"](setup_ns * 1e-9, ref)
    got = run_trials(b, [{**trial, "key": "try"}], "capture")["try"]
    f, _ = margin(b, windows, got, ref)
    sc = p["scenario"]
    old = m.out(m.step(sc["state"], sc["data"]))
    return {"margin": f, "end": {o: got.get(f"e_{o}_0".lower()) for o in m.outputs},
            "new": sc["outputs_after"], "old": old, "vdd": b["vdd"]}
