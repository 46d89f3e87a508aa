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

from .. import runs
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
    the cell's clocked transient (apportion.characterize.clocked) is run now. The arc's
    timing_type comes back beside the one its output's clock edge gives
    ("timing_type": {"table", "expected"}: rising_edge, or falling_edge for an output of
    falling-edge registers, whose delays the transient times from the CLK fall)."""
    from .clocked import simulate_point
    from .clocked import TIMING_TYPE
    from .sequential import machine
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
    arc = next(t for t in lib.one("cell", cell.name).one("pin", pin).find("timing")
               if t.attrs.get("related_pin") == clock)
    out = {"slew": slew, "load": loads[pin],
           "timing_type": {"table": arc.attrs.get("timing_type"),
                           "expected": TIMING_TYPE[machine(ctx['record']).edge(pin)]}}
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
    old = m.out(m.cycle(sc["state"], sc["data"]))
    return {"margin": f, "end": {o: got.get(f"e_{o}_0".lower()) for o in m.outputs},
            "new": sc["outputs_after"], "old": old, "vdd": b["vdd"]}


def liberty_arcs(lib_path, cell):
    """The CLK -> output arcs of a sequential cell as the constraint searches take them
    ([{"pin", "slews", "cell_rise", "cell_fall"}], ns) from a written Liberty (a hard
    macro's clocked tables take minutes to simulate again)."""
    from .sequential import machine
    lib = read_liberty(Path(lib_path).read_text())
    m = machine(cell)
    arcs = []
    for o in m.outputs:
        slews, _, rise = table(lib, cell.name, o, m.clock, "cell_rise")
        _, _, fall = table(lib, cell.name, o, m.clock, "cell_fall")
        arcs.append({"pin": o, "slews": slews, "cell_rise": rise, "cell_fall": fall})
    return arcs


def place_values(lib_path, name):
    """{point key: ns} of a sequential cell from a written Liberty, for place_margins: every
    setup and hold value at its table's [0][0] point (fastest data and CLK slews) and the
    narrowest high and low CLK pulse at the fastest slew: values on the pass/fail line,
    where a margin moves most."""
    from ..cells import load_cell
    from ..views.liberty import numbers
    from .sequential import machine
    cell = read_liberty(Path(lib_path).read_text()).one("cell", name)
    m = machine(load_cell(name))
    values = {}
    for pin in m.inputs:
        for t in cell.one("pin", pin).find("timing"):
            kind = t.attrs["timing_type"]
            if kind in ("setup_rising", "hold_rising"):
                for d in ("rise", "fall"):
                    values[f"{kind[0]}{d[0]}_{pin}_00".lower()] = \
                        numbers(t.one(f"{d}_constraint").attrs["values"])[0][0]
    for t in cell.one("pin", m.clock).find("timing"):
        if t.attrs["timing_type"] == "min_pulse_width":
            values["mpwh_0"] = numbers(t.one("rise_constraint").attrs["values"])[0]
            values["mpwl_0"] = numbers(t.one("fall_constraint").attrs["values"])[0]
    return values


def place_problems(got, tol):
    """[(point, the trial before it, margin alone, margin after)] of a place_margins result
    where the two margins differ by more than tol, or either is inf (a trial whose outputs
    cannot be measured, or are wrong, in a place: undecided, never the same result); a
    point with no trial after another is one problem too ("none after")."""
    import math
    bad = []
    for key, r in got.items():
        a = r["alone"]
        if not r["after"]:
            bad.append((key, "none after", a, math.nan))
        for other, f in r["after"].items():
            same = not (math.isinf(a) or math.isinf(f)) and abs(a - f) <= tol
            if not same:
                bad.append((key, other, a, f))
    return bad


def place_margins(cell, corner, values, build_dir=BUILD, arcs=None):
    """Whether a trial's result depends on its place in its deck. values: {point key: ns},
    keys of the setup/hold table points (constraint.points: "sf_modin_00") and of the
    pulse-width points (pulse.points: "mpwh_0"). Each point's trial at its value is run
    alone (first in its deck: from the operating point at t = 0) and after the trial of
    every other point (one deck of all pairs); the references (the data long stable) are
    run together, as the searches do.

    Returns {key: {"alone": margin, "after": {other key: margin}}} (the pass criterion of
    apportion.characterize.bisection; inf where it cannot be measured)."""
    from .bisection import margin
    from .clocked import characterize as clocked_arcs
    from .constraint import points
    from .pulse import points as pulse_points
    from .seqdeck import bench, run_trials
    ctx = context(cell, corner, build_dir)
    b = bench(ctx)
    arcs = arcs or clocked_arcs(ctx)["arcs"]
    pts = [p for *_, p in points(b, ctx, arcs)] + [p for *_, p in pulse_points(b, ctx)]
    pts = {p["key"]: p for p in pts if p["key"] in values}
    if set(pts) != set(values):
        raise KeyError(f"{cell.name}: no points {sorted(set(values) - set(pts))}")
    got = run_trials(b, [{**p["reference"]()[0], "key": k} for k, p in pts.items()], "place.ref")
    trials = {}
    for k, p in pts.items():
        f, ref = margin(b, p["reference"]()[1], got[k], None)
        if f > 0:
            raise RuntimeError(f"{cell.name} {corner} {k}: the reference trial gives the wrong outputs")
        trial, windows = p["make"](values[k] * 1e-9, ref)
        trials[k] = (trial, windows, ref)
    pairs = []
    for k in trials:
        for o in trials:
            if o != k:
                pairs += [{**trials[o][0], "key": f"{o}.{k}.w", "measures": []},
                          {**trials[k][0], "key": f"{o}.{k}"}]
    # every deck at once (each its own ngspice): the alone trials and the deck of pairs;
    # their held levels (seqdeck's cache in b) found first, once
    from concurrent.futures import ThreadPoolExecutor
    from . import seqdeck, workers
    seqdeck.held_levels(b, [t for t, *_ in trials.values()])
    with ThreadPoolExecutor(workers()) as ex:
        paired = ex.submit(run_trials, b, pairs, "place.pairs") if pairs else None   # longest first
        alone = {k: ex.submit(run_trials, b, [{**t[0], "key": k}], f"place.{k}")
                 for k, t in trials.items()}
        out = {k: {"alone": margin(b, windows, alone[k].result()[k], ref)[0], "after": {}}
               for k, (trial, windows, ref) in trials.items()}
        got = paired.result() if paired else None
    if pairs:
        for k, (trial, windows, ref) in trials.items():
            for o in trials:
                if o != k:
                    out[k]["after"][o] = margin(b, windows, got[f"{o}.{k}"], ref)[0]
    return out


# A small netlist with flops (apc_tspc_dff -> apc_buf_1 -> apc_tspc_dff; a 2/3 cell into
# a divide-by-2): OpenSTA times a setup and a hold check on r2/D and one on c1/MODIN.
SEQ_NETLIST = """module apc_seq (clk, d, p, modin, q, out2);
  input clk, d, p, modin;
  output q, out2;
  wire q1, q1b, n1, q2b, o23, mo23;
  apc_tspc_dff r1 (.CLK(clk), .D(d), .Q(q1), .QB(q1b));
  apc_buf_1 u1 (.A(q1), .Y(n1));
  apc_tspc_dff r2 (.CLK(clk), .D(n1), .Q(q), .QB(q2b));
  apc_tspc23 c1 (.CLK(clk), .P(p), .MODIN(modin), .OUT(o23), .MODOUT(mo23));
  apc_tspc_div2 v1 (.CLK(o23), .Q(out2));
endmodule
"""
STA_REPORT = Path(__file__).resolve().parents[2] / "reports" / "sta.md"


def sta_sequential(lib, netlist):
    """OpenSTA on one Liberty and the SEQ_NETLIST file: setup and hold to r2/D, setup to
    c1/MODIN, with a 1 GHz clock."""
    return sta_run([lib], [f"read_verilog {netlist}", "link_design apc_seq",
                           "create_clock -name clk -period 1 [get_ports clk]",
                           "set_input_delay 0.1 -clock clk [get_ports {d p modin}]",
                           "set_input_transition 0.05 [all_inputs]",
                           "set_load 0.005 [all_outputs]",
                           "report_checks -path_delay max -to [get_pins r2/D]",
                           "report_checks -path_delay min -to [get_pins r2/D]",
                           "report_checks -path_delay max -to [get_pins c1/MODIN]"])


# The lines of an OpenSTA report a committed STA report keeps: the path ends, the library
# setup/hold time, required and arrival times, the slack (and the clock's period and pulse
# checks where asked).
STA_KEEP = r"Startpoint|Endpoint|Path Type|library (setup|hold) time|data (required|arrival) time|slack"
CLOCK_KEEP = r"|[Pp]eriod|[Pp]ulse|Pin"


def sta_section(title, result, clock_checks=False):
    """One report section: the kept lines of an OpenSTA run and its warning count."""
    keep = re.compile(f"({STA_KEEP}{CLOCK_KEEP if clock_checks else ''})")
    return ([f"## {title}", "", "```"]
            + [l.rstrip() for l in result["output"].splitlines() if keep.search(l)]
            + ["```", f"warnings: {len(result['warnings'])}", ""])


def sta_report_text(lib_paths, run=None):
    """reports/sta.md: per corner, the setup and hold checks OpenSTA reports on the flops
    of SEQ_NETLIST (library setup / hold time, required and arrival time, slack). run: the
    record of the run it is part of (runs.record; default: this call's)."""
    lines = ["# OpenSTA on the library's flip-flops", "",
             runs.line(run or runs.record("make characterize (its OpenSTA step)", "typ, slow, fast")), "",
             "Regenerated by `make` (apportion/characterize/check.py, `sta_report_text`): "
             "OpenSTA reads one Liberty of ours and times a small netlist (two apc_tspc_dff "
             "with an apc_buf_1 between them, an apc_tspc23 into an apc_tspc_div2; clk 1 GHz, "
             "inputs 0.1 ns after clk). Lines kept from `report_checks`: the path ends, the "
             "library setup/hold time, required and arrival times and the slack.", ""]
    with tempfile.TemporaryDirectory(prefix="apc-sta-") as tmp:
        netlist = Path(tmp) / "apc_seq.v"
        netlist.write_text(SEQ_NETLIST)
        for lib in lib_paths:
            lines += sta_section(Path(lib).name, sta_sequential(lib, netlist))
    return "\n".join(lines)


def write_sta_report(lib_paths, path=STA_REPORT, run=None):
    Path(path).write_text(sta_report_text(lib_paths, run))
    return path


# A hard macro timed with the library (its own Liberty read after the cell library's): P
# from an input port into the macro, and MODOUT into an apc_tspc_dff on the same clock
# (the stage before a 14/15 takes its MODOUT on its own edge).
MACRO_NETLIST = """module apc_mac_{cell} (clk, p, out, q);
  input clk, p;
  output out, q;
  wire modout, qb;
  {cell} u1 (.CLK(clk), .P(p), .OUT(out), .MODOUT(modout));
  apc_tspc_dff r1 (.CLK(clk), .D(modout), .Q(q), .QB(qb));
endmodule
"""
MACRO_STA_REPORT = STA_REPORT.parent / "sta_macros.md"


def sta_macro(libs, cell, netlist):
    """OpenSTA on the cell library's and a macro's Liberty and MACRO_NETLIST: setup and
    hold to u1/P, setup through u1/MODOUT to r1/D, the clock's period and pulse checks
    (clk 0.5 GHz)."""
    return sta_run(libs, [f"read_verilog {netlist}", f"link_design apc_mac_{cell}",
                          "create_clock -name clk -period 2 [get_ports clk]",
                          "set_input_delay 0.1 -clock clk [get_ports p]",
                          "set_input_transition 0.05 [all_inputs]",
                          "set_load 0.005 [all_outputs]",
                          "report_checks -path_delay max -to [get_pins u1/P]",
                          "report_checks -path_delay min -to [get_pins u1/P]",
                          "report_checks -path_delay max -to [get_pins r1/D]",
                          "report_check_types -min_period -min_pulse_width -verbose"])


def macro_sta_text(cells, run=None):
    """reports/sta_macros.md: per macro and corner, the checks sta_macro reports. run: the
    record of the run it is part of (runs.record; default: this call's)."""
    from ..views.liberty import liberty_path, macro_liberty_path
    from .corners import CORNERS
    lines = ["# OpenSTA on the hard macros", "",
             runs.line(run or runs.record("python -m apportion characterize --macros (its OpenSTA step)",
                                          "typ, slow, fast")), "",
             "Regenerated by `python -m apportion characterize --macros` (apportion/characterize/"
             "check.py, `macro_sta_text`): OpenSTA reads the cell library's Liberty and the "
             "macro's own (libs.ref/apc_sg13g2/lib/<macro>_<corner>.lib) and times P from an "
             "input port (0.1 ns after clk) and the macro's MODOUT into an apc_tspc_dff on "
             "the same 0.5 GHz clock, and the clock's minimum period and pulse widths. Lines "
             "kept from `report_checks` and `report_check_types`.", ""]
    with tempfile.TemporaryDirectory(prefix="apc-sta-") as tmp:
        for cell in cells:
            netlist = Path(tmp) / f"{cell}.v"
            netlist.write_text(MACRO_NETLIST.format(cell=cell))
            for c in CORNERS:
                lib = macro_liberty_path(cell, c.name)
                lines += sta_section(lib.name, sta_macro([liberty_path(c.name), lib], cell, netlist),
                                     clock_checks=True)
    return "\n".join(lines)


def write_macro_sta_report(cells, path=MACRO_STA_REPORT, run=None):
    Path(path).write_text(macro_sta_text(cells, run))
    return path
