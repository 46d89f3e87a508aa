"""Timing of combinational arcs: NLDM cell_rise, cell_fall, rise_transition,
fall_transition over input slew x output load.

Units: slews and transitions in ns (Liberty time_unit), loads in pF, delays in ns; the
decks themselves are in SI (s, F, V). Thresholds are the kit Liberty's: delays from the
input's input_threshold_pct_* crossing to the output's output_threshold_pct_* crossing,
transitions between slew_lower/upper_threshold_pct_*, and the input ramp is linear with
its lower..upper threshold time equal to the index slew (so the full 0..VDD ramp is
slew / (upper - lower)).

One ngspice process per (cell, corner, arc) runs every (slew, load) point
(templates/char_arc.sp.j2: alter the source and the load, one transient each). Each
transient carries both input edges, so it also gives the charges of both edges, which
apportion.characterize.power turns into internal energy.
"""
from .logic import arcs
from .ngspice import NgspiceError, require, run_deck
from .decks import render

TD = 0.1e-9            # s, input edge start
# ngspice's time step: the PSP models (OSDI) leave the step to TMAX rather than to the
# truncation error of their charges (results moved by 7% between TMAX 5 and 10 ps),
# so TMAX is set per point from the fastest feature of its waveforms: the shorter of
# the input ramp and an estimate of the output transition (OUT_FIXED + OUT_PER_F x
# load / drive + OUT_PER_RAMP x ramp), divided by STEPS_PER_EDGE. Measured on apc_inv_1
# and apc_buf_4 (typ): 40 steps are within 0.1% of 200 steps on every table entry.
STEPS_PER_EDGE = 40
OUT_PER_RAMP = 0.1
OUT_FIXED = 10e-12     # s
OUT_PER_F = 4e3        # s/F (= 4 ns/pF), about the kit inv_1's rise transition per load
SETTLE_FIXED = 2e-9    # s, settling time after the ramp: fixed part ...
SETTLE_PER_F = 5e4     # s/F (= 50 ns/pF), ... and per farad of load per unit drive
SETTLED = 0.01         # the output must end within 1% of VDD of its rail
# Load indices added below the kit's second load point (as fractions of it): delay and
# transition are concave in the load there (the output ramp is set by the input slew at
# small loads, by the load at large ones), and interpolating linearly between the kit's
# first two points (1 fF and 23.4 fF for drive 1) was up to 15 % off a fresh simulation
# at the middle slew interval (reports/interpolation.md shows both, regenerated).
EXTRA_LOAD_FRACTIONS = (0.1, 0.4)
# A slew index added between the kit's first two (18.6 and 96.6 ps): at small loads the
# output transition follows the input slew non-linearly there (up to 16 % off linear,
# measured on apc_inv_1 at slow; 6 % with this point).
EXTRA_SLEWS = (0.04,)  # ns


def edges(sense, th, vdd):
    """The two input edges of a transient, with the output direction each causes."""
    out = []
    for tag, in_dir in (("e1", "rise"), ("e2", "fall")):
        out_dir = in_dir if sense == "positive_unate" else ("fall" if in_dir == "rise" else "rise")
        lo, hi = th[f"slew_lower_threshold_pct_{out_dir}"], th[f"slew_upper_threshold_pct_{out_dir}"]
        out.append({"tag": tag, "in_dir": in_dir, "out_dir": out_dir,
                    "vin": th[f"input_threshold_pct_{in_dir}"] * vdd,
                    "vout": th[f"output_threshold_pct_{out_dir}"] * vdd,
                    "v_from": (lo if out_dir == "rise" else hi) * vdd,
                    "v_to": (hi if out_dir == "rise" else lo) * vdd})
    return out


def ramp_of(slew_ns, th, direction="rise"):
    """Full 0..VDD ramp time (s) of a linear input whose lower..upper time is slew_ns."""
    frac = th[f"slew_upper_threshold_pct_{direction}"] - th[f"slew_lower_threshold_pct_{direction}"]
    return slew_ns * 1e-9 / frac


def max_step(ramp, load_f, drive):
    """TMAX (s) of a transient with an input ramp (s) and a load (F) on a cell of `drive`."""
    return min(ramp, OUT_FIXED + OUT_PER_F * load_f / drive + OUT_PER_RAMP * ramp) / STEPS_PER_EDGE


def points(ctx, sense, grid, stretch=1):
    """Deck points for grid = [(key, slew ns, load pF)]; stretch lengthens each edge's
    settling window (run_arc, for a cell slower than its drive says)."""
    th, vdd = ctx["corner"]["thresholds"], ctx["corner"]["vdd"]
    if ramp_of(1, th, "rise") != ramp_of(1, th, "fall"):
        raise ValueError("rise and fall slew thresholds differ: the PULSE source has one "
                         "ramp shape for both edges")
    out = []
    for key, slew, load in grid:
        ramp = ramp_of(slew, th)
        half = ramp + stretch * (SETTLE_FIXED + SETTLE_PER_F * load * 1e-12 / ctx["drive"])
        es = edges(sense, th, vdd)
        step = max_step(ramp, load * 1e-12, ctx["drive"])
        es[0].update(t0=TD, t1=TD + half, t_end=TD + half - step)
        es[1].update(t0=TD + half, t1=TD + 2 * half, t_end=TD + 2 * half - step)
        out.append({"key": key, "slew": slew, "load": load * 1e-12, "ramp": ramp, "td": TD,
                    "width": half - ramp, "period": 4 * half, "step": step,
                    "stop": TD + 2 * half, "edges": es})
    return out


MAX_STRETCH = 4          # settling windows doubled up to this x when an output has not settled


def run_arc(ctx, arc, grid, stretch=1):
    """Simulate one arc at grid points; returns {key: {edge tag: {measure: value}}} (SI)
    with, per edge, its input and output directions. Where an output has not settled to
    its rail by the end of its window (a complex gate's series stack is slower than its
    drive's settling estimate: apc_fb1415 at slow, the largest loads), those points alone
    are run again with every window twice as long, up to MAX_STRETCH; the measures are
    taken on settled edges only, each point's from the shortest window it settled in."""
    pin, out, sense, side = arc
    pts = points(ctx, sense, grid, stretch)
    vdd = ctx["corner"]["vdd"]
    name = f"{ctx['cell']}.{ctx['corner']['corner']}.{pin}-{out}"
    deck = render("char_arc.sp.j2", title=f"{ctx['cell']} arc {pin}->{out}", cell=ctx["cell"],
                  netlist=ctx["netlist"], nodes=ctx["nodes"], corner=ctx["corner"],
                  arc={"pin": pin, "out": out, "sense": sense}, side=side, points=pts,
                  th={"input_rise": ctx["corner"]["thresholds"]["input_threshold_pct_rise"],
                      "output_rise": ctx["corner"]["thresholds"]["output_threshold_pct_rise"],
                      "lower": ctx["corner"]["thresholds"]["slew_lower_threshold_pct_rise"],
                      "upper": ctx["corner"]["thresholds"]["slew_upper_threshold_pct_rise"]})
    results, log = run_deck(deck, name)
    raw, unsettled = {}, []
    for p in pts:
        raw[p["key"]] = {}
        for e in p["edges"]:
            m = {k: require(results, p["key"], f"{e['tag']}_{k}", name, log)
                 for k in ("delay", "trans", "qvdd", "qvss", "end")}
            rail = vdd if e["out_dir"] == "rise" else 0.0
            if abs(m["end"] - rail) > SETTLED * vdd:
                if stretch >= MAX_STRETCH:
                    raise NgspiceError(f"{name} point {p['key']}: output at {m['end']:.4f} V at "
                                       f"the end of the {e['tag']} window, not settled to {rail} V")
                unsettled.append(p["key"])
                break
            m.update(in_dir=e["in_dir"], out_dir=e["out_dir"], load=p["load"], vdd=vdd)
            raw[p["key"]][e["tag"]] = m
    if unsettled:
        raw.update(run_arc(ctx, arc, [g for g in grid if g[0] in unsettled], 2 * stretch))
    return raw


def arc_loads(kit_loads):
    """The load index (pF) of a combinational arc: the kit's loads for the drive plus
    EXTRA_LOAD_FRACTIONS of its second one."""
    extra = [round(f * kit_loads[1], 6) for f in EXTRA_LOAD_FRACTIONS]
    return sorted(set(list(kit_loads) + extra))


def arc_slews(kit_slews):
    """The slew index (ns) of a combinational arc: the kit's plus EXTRA_SLEWS."""
    return sorted(set(list(kit_slews) + list(EXTRA_SLEWS)))


def characterize(ctx):
    """Every arc of the cell on the full slew x load grid: a list of arc dicts with the
    index vectors (ns, pF), the four NLDM tables (ns) and the raw per-point measures.
    Indices: arc_slews() and arc_loads() of the kit's for the cell's drive."""
    slews, loads = arc_slews(ctx["slews"]), arc_loads(ctx["loads"])
    grid = [(f"{i}_{j}", s, c) for i, s in enumerate(slews) for j, c in enumerate(loads)]
    result = []
    for arc in arcs(ctx["record"]):
        raw = run_arc(ctx, arc, grid)
        tables = {k: [[None] * len(loads) for _ in slews] for k in
                  ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
        for i in range(len(slews)):
            for j in range(len(loads)):
                for m in raw[f"{i}_{j}"].values():
                    tables[f"cell_{m['out_dir']}"][i][j] = m["delay"] * 1e9
                    tables[f"{m['out_dir']}_transition"][i][j] = m["trans"] * 1e9
        pin, out, sense, side = arc
        result.append({"pin": out, "related_pin": pin, "timing_sense": sense,
                       "when": "&".join(p if v else f"!{p}" for p, v in side.items()),
                       "slews": slews, "loads": loads,
                       "template": f"x{ctx['drive']}_{len(slews)}x{len(loads)}",
                       "raw": raw, **tables})
    return result


def simulate_point(ctx, related_pin, pin, slew_ns, load_pf):
    """Delays and transitions (ns) of one arc at one (slew, load) point, simulated now:
    {"cell_rise": .., "cell_fall": .., "rise_transition": .., "fall_transition": ..}."""
    arc = next(a for a in arcs(ctx["record"]) if a[0] == related_pin and a[1] == pin)
    raw = run_arc(ctx, arc, [("check", slew_ns, load_pf)])["check"]
    out = {}
    for m in raw.values():
        out[f"cell_{m['out_dir']}"] = m["delay"] * 1e9
        out[f"{m['out_dir']}_transition"] = m["trans"] * 1e9
    return out
