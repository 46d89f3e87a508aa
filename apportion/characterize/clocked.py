"""Clocked arcs of the sequential cells (CLK rising edge -> every output: NLDM cell_rise,
cell_fall, rise_transition, fall_transition over CLK slew x output load; CLK falling edge
-> the outputs of registers loaded on the falling edge, sequential.Machine.fall_outputs,
timing_type falling_edge), the clock's internal energy per edge, and the CLK pin
capacitance; all from one deck of clocked transients per (cell, corner)
(apportion.characterize.seqdeck).

Indices. CLK slews: the first SLEW_POINTS entries of the kit inverter's slew index
(0.0186 .. 0.6408 ns at every corner; at 2.5 ns the 2/3 cell miscounts at fast, and a
GHz divider is not clocked that slowly). Loads: the first LOAD_POINTS entries of the
kit's load index (0.001 .. 0.108 pF) on static outputs (Q, OUT: inverter-driven);
DYNAMIC_LOADS on the outputs that are TSPC stage-3 nodes themselves (QB of the
flip-flop, MODOUT of the 2/3 cell), which float while CLK is low and must complete their
swing while CLK is high. Point (i, j) loads every output with its own j-th load.

Clock. Each point runs the edge sequence of sequential.arc_scenario (every output rises
once and falls once; two edges in all our cells) with a 50 % duty clock of period
    T = max(T_MIN, 2 x (ramp + settle(dynamic loads)), ramp + settle(static loads)),
    settle(C) = SETTLE_FIXED + SETTLE_PER_F x the largest C,
ramp = the CLK slew / (slew upper - lower threshold): a dynamic output must swing while
CLK is high, a static one before the next rising edge, a falling-edge output (counted
with the dynamic ones, Machine.half_outputs) between the CLK fall and the next rise.
T is 1 ns (1 GHz) at the fast
slews and small loads, and up to about 5 ns where a 0.108 pF output needs that long.
Each run checks that every output is within SETTLED x VDD of (or beyond) the rail the
cell's model gives, just before the next rising edge (and at the end); a run that fails
this is run again with its period STRETCH times longer (at most STRETCHES times), after
which the characterization stops with an error (a cell that misses an edge). Data pins
change in the middle of a low phase with the fastest slew. The 2/3 cells still divide
correctly (by 2 and by 3, on their extracted netlists, 5 fF on OUT) with a 20 ns period
at all three corners, so these periods are well inside their working range. The
searches (setup, hold, pulse width) use the period of their CLK slew at the smallest
load: 1 ns at 0.0186 ns, 1.28 ns at 0.174, 1.80 ns at 0.3294, 2.84 ns at 0.6408.

Delays are measured from the CLK input_threshold crossing of the edge (the rising one,
or the falling one for a falling-edge output) to the output's output_threshold crossing,
transitions between slew_lower/upper thresholds, like the combinational arcs.

Energy. Per half period (rising half: from the start of the CLK rise to the start of
the fall; falling half: the rest of the period) the cell's internal energy is
    E = VDD x (Q_dd + Q_ss) / 2 - sum over outputs switching in it of C_load x VDD^2 / 2
(power.py's convention; a falling-edge output switches in the falling half). The
clock's internal power per edge is measured per mode
(sequential.modes: each constant data vector and the state cycle it settles into; data
vectors with the same cycle form one mode, its `when` the data condition) at the
smallest loads and at the CLK slews of POWER_INDEX: rise_power / fall_power = mean E of
the rising / falling halves over one cycle; their sum is the energy per clock cycle. Where the arc scenario is itself a mode's cycle (the divider cells) its load-0
runs give that mode; otherwise (the flip-flop, whose outputs switch only when D differs
from Q) extra mode runs do, and the energy a switching edge takes beyond its mode is put
on the first output that switches at that edge, as its internal_power (rise_power /
fall_power over CLK slew x load, related_pin CLK).

CLK capacitance: the charge the CLK source delivers over each rising half (and takes
back over each falling half) at the smallest loads, / VDD, averaged over the run's
edges: rise/fall capacitance at the middle slew, ranges over all slews.
"""
from .seqdeck import (T_START, TMAX_TABLE, bench, clock_pwl, data_pwl, m_at, m_charge,
                      m_cross, run_trials)
from .sequential import arc_scenario, modes

SLEW_POINTS = 5
LOAD_POINTS = 5
POWER_INDEX = (0, 2, 4)     # of the CLK slews: the energy tables (0.0186, 0.174, 0.6408 ns)
DYNAMIC_LOADS = (0.001, 0.0025, 0.005, 0.01, 0.02)    # pF
T_MIN = 1e-9            # s: 1 GHz
SETTLE_FIXED = 0.35e-9  # s
SETTLE_PER_F = 28e3     # s/F (28 ns/pF): Q of apc_tspc_dff settles within it at 0.108 pF, slow corner
SETTLED = 0.10          # x VDD (a floating stage-3 node is coupled by CLK and its neighbours)
STRETCH, STRETCHES = 1.5, 3
TIMING_TYPE = {"rise": "rising_edge", "fall": "falling_edge"}     # Liberty, by Machine.edge


def indices(ctx, m):
    """(CLK slews ns, {output: loads pF})."""
    slews = ctx["slews"][:SLEW_POINTS]
    static = ctx["loads"][:LOAD_POINTS]
    return slews, {o: list(DYNAMIC_LOADS if o in m.dynamic else static) for o in m.outputs}


def ramp_of(slew_ns, th):
    return slew_ns * 1e-9 / (th["slew_upper_threshold_pct_rise"] - th["slew_lower_threshold_pct_rise"])


def period(ramp, loads_f, dynamic, floor=0.0):
    """Clock period (s) of a run with CLK ramp (s) and loads {output: F}; at least `floor`
    (the machine's min_period: a cell too slow for T_MIN at its slow corner)."""
    def settle(outs):
        return SETTLE_FIXED + SETTLE_PER_F * max([loads_f[o] for o in outs] or [0.0])
    dyn = [o for o in loads_f if o in dynamic]
    static = [o for o in loads_f if o not in dynamic]
    return max(T_MIN, floor, 2 * (ramp + settle(dyn)), ramp + settle(static))


def tmax_of(T):
    """TMAX of a table trial: TMAX_TABLE, twice that on trials with periods of 2.5 ns and
    more (slow CLK ramps, slow outputs: delays of 0.3 ns and more)."""
    return TMAX_TABLE if T < 2.5e-9 else 2 * TMAX_TABLE


def edge_t50(m, o, rise_start, fall_start, ramp, th):
    """The CLK input-threshold crossing an arc of output o is timed from: of the rising
    edge starting at rise_start, or for a falling-edge output (m.edge(o) == 'fall') of
    the falling edge starting at fall_start (linear ramps of `ramp` s)."""
    if m.edge(o) == "fall":
        return fall_start + ramp * (1 - th["input_threshold_pct_fall"])
    return rise_start + ramp * th["input_threshold_pct_rise"]


def cycle_run(b, key, scenario, ramp, data_ramp, loads, T, measure_arcs, tmax=None):
    """A run of len(scenario['data']) clock cycles from scenario['state']; returns the run
    and the plan of its edges (times, expected outputs)."""
    m, vdd, th = b["machine"], b["vdd"], b["corner"]["thresholds"]
    tmax = tmax or tmax_of(T)
    data = scenario["data"]
    K = len(data)
    rises = [T_START + k * T for k in range(K)]
    edges = [(t, t + T / 2) for t in rises]
    sources = {m.clock: clock_pwl(edges, ramp, vdd)}
    for pin in m.inputs:
        changes = [(rises[k] - (T / 2 - ramp) / 2, data[k][pin]) for k in range(1, K)]
        sources[pin] = data_pwl(data[0][pin], changes, data_ramp, vdd)
    stop = T_START + K * T
    measures = []
    before = m.out(scenario["state"])
    expect = []
    for k in range(K):
        after = m.out(scenario["states"][k])
        expect.append(after)
        t_check = (rises[k + 1] if k + 1 < K else stop) - 2 * tmax
        for o in m.outputs:
            measures.append(m_at(f"v_{o}_{k}".lower(), o, t_check))
            if measure_arcs and before[o] != after[o]:
                d = "rise" if after[o] else "fall"
                lo = th[f"slew_lower_threshold_pct_{d}"] * vdd
                hi = th[f"slew_upper_threshold_pct_{d}"] * vdd
                mid = th[f"output_threshold_pct_{d}"] * vdd
                first, second = (lo, hi) if d == "rise" else (hi, lo)
                # a falling-edge output changes after the CLK fall of its cycle
                t = edges[k][1] if m.edge(o) == "fall" else rises[k]
                measures += [m_cross(f"x_{o}_{k}".lower(), o, mid, d, t),
                             m_cross(f"a_{o}_{k}".lower(), o, first, d, t),
                             m_cross(f"b_{o}_{k}".lower(), o, second, d, t)]
        for half, (t0, t1) in (("r", (rises[k], edges[k][1])), ("f", (edges[k][1], rises[k] + T))):
            measures += [m_charge(f"qdd_{half}{k}", "vvdd", t0, t1),
                         m_charge(f"qss_{half}{k}", "vvss", t0, t1),
                         m_charge(f"qck_{half}{k}", f"v{m.clock}", t0, t1)]
        before = after
    run = {"key": key, "sources": sources, "state": scenario["state"], "loads": loads,
           "stop": stop, "tmax": tmax, "measures": measures}
    plan = {"rises": rises, "falls": [f for _, f in edges], "ramp": ramp, "T": T,
            "expect": expect, "K": K, "start": m.out(scenario["state"]), "loads": loads}
    return run, plan


def level_problem(b, key, plan, res):
    """None if every output sits at its model value before each next edge, else why not."""
    vdd = b["vdd"]
    for k, exp in enumerate(plan["expect"]):
        for o, v in exp.items():
            got = res.get(f"v_{o}_{k}".lower())
            # beyond the rail is fine: a floating stage-3 node is pushed past it by CLK
            if got is None or (got < (1 - SETTLED) * vdd if v else got > SETTLED * vdd):
                return (f"{b['cell']} {b['corner']['corner']} run {key}: {o} is {got} V after "
                        f"edge {k}, expected {v * vdd:g} V (period {plan['T'] * 1e9:.3g} ns)")
    return None


def run_checked(b, builders, name):
    """Run the trials builders[key](T or None) -> (trial, plan); a trial whose outputs have
    not settled before the next edge is run again with its period STRETCH times longer
    (up to STRETCHES times). Returns (results, plans)."""
    trials, plans = {}, {}
    for key, build in builders.items():
        trials[key], plans[key] = build(None)
    todo, res = list(builders), {}
    for attempt in range(STRETCHES + 1):
        group = [trials[k] for k in todo]
        # one deck per time step: the long, slow-output trials take the larger steps
        for k, tmax in enumerate(sorted({t["tmax"] for t in group})):
            res.update(run_trials(b, [t for t in group if t["tmax"] == tmax],
                                  f"{name}{attempt}.{k}"))
        bad = [k for k in todo if level_problem(b, k, plans[k], res.get(k, {}))]
        if not bad:
            return res, plans
        if attempt == STRETCHES:
            raise RuntimeError(level_problem(b, bad[0], plans[bad[0]], res.get(bad[0], {})))
        for k in bad:
            trials[k], plans[k] = builders[k](plans[k]["T"] * STRETCH)
        todo = bad


def half_energies(b, plan, res):
    """[(E rising half pJ, E falling half pJ)] per edge, and CLK charges [(rise, fall)] C."""
    vdd, m = b["vdd"], b["machine"]
    out, clk = [], []
    before = plan["start"]
    for k in range(plan["K"]):
        after = plan["expect"][k]
        # the loads switched in each half: the rising half's outputs, and the falling
        # half's (the outputs of falling registers; none in a rising-edge-only cell)
        switched = {h: sum(plan["loads"][o] for o in m.outputs
                           if before[o] != after[o] and m.edge(o)[0] == h) for h in "rf"}
        e = []
        for half in "rf":
            q = -res[f"qdd_{half}{k}"] + res[f"qss_{half}{k}"]
            load = switched[half]
            e.append((vdd * q / 2 - load * vdd * vdd / 2) * 1e12)
        out.append(tuple(e))
        clk.append((-res[f"qck_r{k}"], res[f"qck_f{k}"]))
        before = after
    return out, clk


def mode_groups(m):
    """Modes with the same state cycle merged: [{"data": [vectors], "cycle", "when"}]."""
    groups = []
    for md in modes(m):
        for g in groups:
            if g["cycle"] == md["cycle"]:
                g["data"].append(md["data"])
                break
        else:
            groups.append({"data": [md["data"]], "cycle": md["cycle"]})
    for g in groups:
        g["when"] = condition(m.inputs, g["data"]) if len(groups) > 1 else ""
    return groups


def condition(pins, vectors):
    """A Liberty condition true exactly for `vectors` (dicts pin -> 0|1)."""
    const = [p for p in pins if len({v[p] for v in vectors}) == 1]
    if len(vectors) == 2 ** (len(pins) - len(const)):
        return "&".join(p if vectors[0][p] else f"!{p}" for p in const) or "1"
    return " | ".join("&".join(p if v[p] else f"!{p}" for p in pins) for v in vectors)


def characterize(ctx):
    """{"arcs": [...], "clock_power": [...], "output_power": [...], "clk_pin": {...},
    "indices": {...}, "periods": {...}} (ns, pF, pJ)."""
    b = bench(ctx)
    m = b["machine"]
    th = ctx["corner"]["thresholds"]
    slews, loads = indices(ctx, m)
    scen = arc_scenario(m)
    data_ramp = ramp_of(ctx["slews"][0], th)
    builders = {}
    n_loads = len(next(iter(loads.values())))

    def builder(key, sc, r, ld, arcs_too):
        return lambda T: cycle_run(b, key, sc, r, data_ramp, ld, T or period(r, ld, m.half_outputs, m.min_period), arcs_too)

    for i, s in enumerate(slews):
        for j in range(n_loads):
            ld = {o: loads[o][j] * 1e-12 for o in m.outputs}
            builders[f"a{i}_{j}"] = builder(f"a{i}_{j}", scen, ramp_of(s, th), ld, True)
    groups = mode_groups(m)
    scen_mode = None
    for gi, g in enumerate(groups):
        if all(d == scen["data"][0] for d in scen["data"]) and scen["data"][0] in g["data"] \
                and scen["state"] in g["cycle"]:
            scen_mode = gi
    for gi, g in enumerate(groups):
        if gi == scen_mode:
            continue
        cyc = g["cycle"]
        # start at the cycle's last state, so the run's edges walk the whole cycle once
        sc = {"state": cyc[-1], "data": [g["data"][0]] * len(cyc), "states": cyc}
        for i in POWER_INDEX:
            ld = {o: loads[o][0] * 1e-12 for o in m.outputs}
            builders[f"m{gi}_{i}"] = builder(f"m{gi}_{i}", sc, ramp_of(slews[i], th), ld, False)
    res, plans = run_checked(b, builders, "clocked")
    vdd = b["vdd"]

    # NLDM tables per output
    arcs = []
    for o in m.outputs:
        tables = {k: [[None] * n_loads for _ in slews]
                  for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
        for i in range(len(slews)):
            for j in range(n_loads):
                key = f"a{i}_{j}"
                plan, r = plans[key], res[key]
                for (oo, d), k in scen["events"].items():
                    if oo != o:
                        continue
                    t50 = edge_t50(m, o, plan["rises"][k], plan["falls"][k], plan["ramp"], th)
                    name = f"{o}_{k}".lower()
                    for need in (f"x_{name}", f"a_{name}", f"b_{name}"):
                        if need not in r:
                            raise RuntimeError(f"{b['cell']} {key}: {o} {d} at edge {k}: no crossing ({need})")
                    tables[f"cell_{d}"][i][j] = (r[f"x_{name}"] - t50) * 1e9
                    tables[f"{d}_transition"][i][j] = (r[f"b_{name}"] - r[f"a_{name}"]) * 1e9
        arcs.append({"pin": o, "related_pin": m.clock, "timing_type": TIMING_TYPE[m.edge(o)],
                     "timing_sense": "non_unate", "slews": slews, "loads": loads[o],
                     "template": f"seq_{len(slews)}x{n_loads}_{'dyn' if o in m.dynamic else 'static'}",
                     **tables})

    # clock energy per mode, CLK capacitance
    clock_power, cap_r, cap_f, mode_rise, mode_fall = [], [], [], {}, {}
    for gi, g in enumerate(groups):
        rise, fall = [], []
        for i in POWER_INDEX:
            key = f"a{i}_0" if gi == scen_mode else f"m{gi}_{i}"
            e, q = half_energies(b, plans[key], res[key])
            if gi == scen_mode:
                e = e[:len(g["cycle"])]
            rise.append(sum(x[0] for x in e) / len(e))
            fall.append(sum(x[1] for x in e) / len(e))
        mode_rise[gi], mode_fall[gi] = rise, fall
        clock_power.append({"when": g["when"], "slews": [slews[i] for i in POWER_INDEX], "rise_power": rise,
                            "fall_power": fall, "cycle": len(g["cycle"]),
                            "data": g["data"]})
    for i in range(len(slews)):
        _, q = half_energies(b, plans[f"a{i}_0"], res[f"a{i}_0"])
        cap_r.append(sum(x[0] for x in q) / len(q) / vdd * 1e12)
        cap_f.append(sum(x[1] for x in q) / len(q) / vdd * 1e12)
    mid = len(slews) // 2
    clk_pin = {"rise_capacitance": cap_r[mid], "fall_capacitance": cap_f[mid],
               "capacitance": (cap_r[mid] + cap_f[mid]) / 2,
               "rise_range": [min(cap_r), max(cap_r)], "fall_range": [min(cap_f), max(cap_f)]}

    # energy of switching edges beyond their mode (cells whose arc run is not a mode)
    output_power = []
    if scen_mode is None:
        # per edge (cycle k, its rising half 0 or falling half 1): the first output that
        # switches there (a falling-edge output's edge is its cycle's falling half)
        owner = {}
        for (o, d), k in sorted(scen["events"].items(), key=lambda x: (x[1], list(m.outputs).index(x[0][0]))):
            owner.setdefault((k, int(m.edge(o) == "fall")), (o, d))
        per_out = {}
        for (k, h), (o, d) in sorted(owner.items()):
            gi = next(n for n, g in enumerate(groups) if scen["data"][k] in g["data"])
            base = mode_fall[gi] if h else mode_rise[gi]
            table = [[None] * n_loads for _ in POWER_INDEX]
            for n, i in enumerate(POWER_INDEX):
                for j in range(n_loads):
                    e, _ = half_energies(b, plans[f"a{i}_{j}"], res[f"a{i}_{j}"])
                    table[n][j] = e[k][h] - base[n]
            per_out.setdefault(o, {})[f"{d}_power"] = table
        for o, t in per_out.items():
            output_power.append({"pin": o, "related_pin": m.clock, "slews": [slews[i] for i in POWER_INDEX],
                                 "loads": loads[o], "template": f"seq_{len(POWER_INDEX)}x{n_loads}_"
                                 f"{'dyn' if o in m.dynamic else 'static'}", **t})
    periods = {k: p["T"] * 1e9 for k, p in plans.items()}
    return {"arcs": arcs, "clock_power": clock_power, "output_power": output_power,
            "clk_pin": clk_pin, "slews": slews, "loads": loads, "periods": periods}


def simulate_point(ctx, slew_ns, loads_pf):
    """The CLK -> output delays and transitions (ns) of every output, simulated now at one
    CLK slew (ns) with loads {output: pF}, as the table points are:
    {output: {"cell_rise", "cell_fall", "rise_transition", "fall_transition"}}."""
    b = bench(ctx)
    m, th = b["machine"], ctx["corner"]["thresholds"]
    scen = arc_scenario(m)
    ld = {o: loads_pf[o] * 1e-12 for o in m.outputs}
    r = ramp_of(slew_ns, th)
    build = (lambda T: cycle_run(b, "check", scen, r, ramp_of(ctx["slews"][0], th), ld,
                                 T or period(r, ld, m.half_outputs, m.min_period), True))
    res, plans = run_checked(b, {"check": build}, "check")
    plan, got = plans["check"], res["check"]
    out = {o: {} for o in m.outputs}
    for (o, d), k in scen["events"].items():
        name = f"{o}_{k}".lower()
        t50 = edge_t50(m, o, plan["rises"][k], plan["falls"][k], plan["ramp"], th)
        out[o][f"cell_{d}"] = (got[f"x_{name}"] - t50) * 1e9
        out[o][f"{d}_transition"] = (got[f"b_{name}"] - got[f"a_{name}"]) * 1e9
    return out
