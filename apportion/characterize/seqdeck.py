"""Clocked transients of the sequential cells: one deck, many trials
(templates/char_clocked.sp.j2).

A trial is a plain dict, in its own time (t = 0 at its start):
  key       its name in the results
  sources   {pin: [(t s, V), ...]}: piecewise-linear waveform of the clock (starting
            low) and of every data pin
  state     {reg: 0|1}: the state the trial starts in (see below)
  loads     {output: F}
  stop      end of the trial (s); tmax: the largest time step it needs (s)
  history   optional, "held" (default) or "driven": the level the gap gives the cell's
            floating nets (see below)
  measures  [(name, kind, args)], kinds: cross (node, level V, 'rise'|'fall', after t):
            time of the first crossing after t; at (node, t): voltage; max / min (node,
            t0, t1); charge (source, t0, t1): integral of the source's current (negative
            while it delivers charge); current (source, t0, t1): its mean

run_trials() runs the trials in one transient, one after the other, each preceded by a
GAP in which CLK and the data pins go (in GAP_RAMP) to the trial's starting values and
every net of the cell is brought to where that start puts it, so that a trial gives the
same result first in its deck (from the operating point at t = 0) as after any other
trial. The nets, found in the extracted netlist by structural matching and made ports of
a copy of the netlist, are each tied to a source Vset through a switch (Vctl):
  - set to a rail (gap_values) from FORCE[0] to FORCE[1] of every gap, and at the
    operating point at t = 0: the storage nets (apportion.characterize.sequential.STORAGE:
    the stage-3 outputs, which float while CLK is low), every net that state and those
    data drive to a rail while CLK is low (sequential.static_values: stage-1 latches,
    precharged stage-2 nodes, the static gates), and the outputs (left to their gates,
    apc_tspc23's OUT was at 0.27 V of 1.2 V when an arc trial with 0.108 pF on it began
    after a trial that ended with OUT low);
  - held from FORCE[0] to HOLD: every other net inside the cell, the floating stack nodes
    (the 2/3 cell's n4 between MP4O/MP4M and the clock pMOS MP4C, the flip-flop's n1).
    A trial's `history` says where: "held" (the default), its level at the DC operating
    point of the trial's start (CLK low, the nets above set; held_levels: one `op` per
    start, templates/char_seq_levels.sp.j2, kept on the bench); "driven", the one rail
    static_values ever drives it to (b["driven"]: n4 to VDD, x2 to VSS; a net driven to
    both or none takes its "held" level).
When the held nets are let go (as PRIME begins) every node is where the trial's start
and history put it, whatever trial came before; then, with the rail nets still set, CLK
pulses once (PRIME), so the nodes inside the clocked stacks carry the history of one
cycle in that state. The trial's own clock starts T_START after the gap, 0.08 ns after
the last switches opened. So there are no warm-up edges.

Why two histories: a floating net is set only by an earlier cycle (n4 goes to VDD while
OUT = 0, in the cycle before every state with OUT = 1) and then leaks through its stack
towards the operating point's level for as long as the clock and the data leave it.
apc_tspc23 in real operation (typ, extracted, divide by 2, 5 fF, MODIN falling before an
edge with OUT = 1): n4 is at 0.48 V when MODIN falls with a 1 ns clock, 0.38 V at 10 ns,
0.31 V at 100 ns, 0.24 V at 1 us (0.185 V at the operating point), and the setup that
keeps MODOUT low grows as it falls (0.129, 0.134, 0.139 ns at 1, 10, 100 ns). A table
has no period axis and the cells work from their fmax down to their fmin (and a
flip-flop's D may stay at 1 for many cycles, its n1 then at that level): a setup search
takes the slow data path, "held" (constraint.HISTORY); a hold search the fast one,
"driven" (n4 let go from VDD about 0.2 ns before the trial's edge, as a clock of about 2
GHz leaves it after its fall), and every other trial "held". A hold searched from "held"
lets the data change too early for a fast clock: apc_tspc23's MODIN fall hold found that
way, -0.127 ns (typ, [0][0]), fails outright from "driven" and after any other trial in
the old gap; searched from "driven" it is -0.1135 ns (the old gap's search, every trial
after another: -0.1138 ns).

Left to the trial before (the gap without HOLD and without the outputs), apc_tspc23's
MODIN fall setup trial at 0.1905 ns (the table's value then) had a margin of 0.531 first
in its deck and -0.065 after any other trial (n4 at 0.55 V, from VDD after the edge
before); the flip-flop's D fall setup moved by 0.55, the 14/15 macro's P fall setup and
P rise hold by 0.43 and 0.22. With HOLD, every setup and hold trial at the tables' [0][0]
values and both narrowest-pulse trials of every sequential cell (typ, apc_div1415 its P
points) gives the same margin alone and after the trial of every other point within
0.0034 (3e-4 of a delay; apc_tspc23_fs hf_modin_00 the most; apc_tspc23's spread is as
large at a 5 ps time step: the solver's tolerance; test_characterize_seq and test_macro,
the place tests, hold it to 0.01), and the CLK -> output delays of arc trials within 3e-5
(typ, slews 0 and 2, loads 0 and 4). Their half-period energies move by up to 0.4 % and
their CLK charges by up to 5 % (fastest slew) at TMAX_TABLE: the time step (at 2 ps:
0.08 % and 0.4 %, apc_tspc_dff and apc_tspc_div2).

Each output has one capacitor per load value the trials use, switched to ground (or not)
in the gap while the state is set. Returns {key: {measure: value}} in the trial's own
time (crossing times too); a measure that failed in ngspice (no crossing) is absent.

Time steps: the PSP models leave the step to TMAX (see timing.py). Measured on
apc_tspc23 (typ, 31 ps clock ramp, 5 fF): against TMAX 5 ps the CLK->OUT delay moves by
0.2 % at 10 ps, 0.7 % at 20 ps and 1.3 % at 40 ps, and the charge per cycle by 0.4 % at
20 ps. Tables (arcs, energy) use TMAX_TABLE (twice that on their long trials); the
searches and the capacitance use TMAX_CHECK (a reference delay moves by less than 1 %
at 20 ps; at 40 ps the DFF's CLK -> Q at fast moved by 7 %, too much for a 10 %
criterion; 30 ps is the compromise for CPU time).
"""
import re

from .decks import render
from .ngspice import require, run_deck
from .sequential import machine, match_nets, static_values

TMAX_TABLE = 10e-12     # s
TMAX_CHECK = 30e-12     # s
T_START = 0.05e-9       # s: a trial's signals move no earlier than this
GAP = 0.2e-9            # s before each trial
GAP_RAMP = 0.03e-9      # s: CLK and data ramps inside the gap
FORCE = (0.01e-9, 0.16e-9)   # s into the gap: the setting switches closed (fully from
                             # FORCE[0], opening from FORCE[1] over SWITCH_RAMP)
SWITCH_RAMP = 0.01e-9
CLIP_EPS = 1e-15        # s: a trial's end closer than this to its last PWL point is that point
PRIME = (0.04e-9, 0.08e-9)     # s into the gap: CLK rise and fall starts of the priming pulse
HOLD = 0.03e-9          # s into the gap: the held nets' switches open (over SWITCH_RAMP,
                        # open when PRIME rises). The gap without it (the nets keep the
                        # last trial's history) is a damaged copy of the deck that only
                        # the tests make


def bench(ctx):
    """What every sequential deck of one (cell, corner) shares."""
    from ..extract import read_netlist
    cell = ctx["record"]
    m = machine(cell)
    net = read_netlist(cell.name, ctx["build_dir"])
    names = match_nets(cell, net)
    # every net that some state and data drive to a rail while CLK is low (with falling
    # registers, in the states CLK low allows: each falling register's latch is
    # transparent then, and holds what it loads)
    forced, rails = set(), {}
    for state in m.states():
        for data in m.vectors():
            for clk in (0, 1):
                if m.falling and not clk and m.fall(state, data) != state:
                    continue
                for n, v in static_values(cell, m, state, data, clk).items():
                    forced.add(n)
                    rails.setdefault(n, set()).add(v)
    rail = sorted(forced)
    # every other net inside the cell: held at its level in the trial's starting state
    # (HOLD), where no rail drives it; and the outputs
    inner = {n for d in cell.devices for n in (d.d, d.g, d.s)} - set(cell.ports)
    forced = sorted(forced | inner | set(m.outputs))
    extra = [names[n] for n in forced if names[n] not in net.ports]
    text = open(ctx["netlist"]).read()
    sub = f"{cell.name}_st"
    text, count = re.subn(rf"^\.subckt {re.escape(cell.name)} (.*)$",
                          lambda g: f".subckt {sub} {g.group(1)} {' '.join(extra)}".rstrip(),
                          text, count=1, flags=re.M)
    if count != 1:
        raise ValueError(f"{cell.name}: no .subckt line in {ctx['netlist']}")
    nets = []
    for k, n in enumerate(forced):
        node = names[n].lower() if names[n] in net.ports else f"st{k}"
        nets.append({"net": n, "node": node, "k": k})
    return {"machine": m, "record": cell, "netlist_text": text.strip(), "subckt": sub,
            "nodes": ctx["nodes"] + [x["node"] for x in nets if x["node"].startswith("st")],
            "forced": nets, "rail": rail, "held": sorted(inner), "levels": {},
            # a held net's one rail (a stack node: its pMOS or nMOS side), for "driven"
            "driven": {n: min(rails[n]) for n in inner if len(rails.get(n, ())) == 1},
            "vdd": ctx["corner"]["vdd"], "corner": ctx["corner"],
            "cell": cell.name, "outputs": list(m.outputs), "sources": [m.clock] + list(m.inputs)}


def _start(b, tr):
    """(state, data) a trial starts in, as a hashable key, and the data as a dict."""
    m, vdd = b["machine"], b["vdd"]
    data = {p: round(tr["sources"][p][0][1] / vdd) for p in m.inputs}
    return (tuple(sorted(tr["state"].items())), tuple(sorted(data.items()))), data


def gap_values(b, state, data):
    """{net: 0|1} set in the gap before a trial that starts in `state` with `data`: the nets
    static_values drives to a rail with CLK low, and the outputs (static gates of the
    state's nets, or storage nets: their loads charge at once)."""
    m = b["machine"]
    return {**{o: v for o, v in m.out(state).items()},
            **static_values(b["record"], m, state, data)}


def held_levels(b, trials):
    """Fill b["levels"]: {start key: {net: V}} for every (state, data) the trials start in,
    the level of each held net (b["held"] not driven to a rail there, static_values) at
    the DC operating point of that start, CLK low, with the state's nets set as in the
    gap (templates/char_seq_levels.sp.j2: one ngspice run, one `op` per new start). A
    "driven" trial takes b["driven"]'s rail instead where there is one (_pack)."""
    m, vdd = b["machine"], b["vdd"]
    todo = {}
    for tr in trials:
        key, data = _start(b, tr)
        if key not in b["levels"] and key not in todo:
            sets = {n: v * vdd for n, v in gap_values(b, tr["state"], data).items()}
            todo[key] = {"key": f"s{len(todo)}", "sets": sets,
                         "pins": {m.clock: 0.0, **{p: data[p] * vdd for p in m.inputs}},
                         "free": [f for f in b["forced"] if f["net"] in b["held"] and f["net"] not in sets]}
    if not todo:
        return b["levels"]
    starts = list(todo.values())
    name = f"{b['cell']}.{b['corner']['corner']}.levels{len(b['levels'])}"
    deck = render("char_seq_levels.sp.j2", title=f"{b['cell']} held levels", corner=b["corner"],
                  netlist=b["netlist_text"], subckt=b["subckt"], nodes=b["nodes"],
                  forced=b["forced"], sources=b["sources"], starts=starts)
    results, log = run_deck(deck, name)
    for key, s in todo.items():
        b["levels"][key] = {f["net"]: require(results, s["key"], f"h{f['k']}", name, log)
                            for f in s["free"]}
    return b["levels"]


def _measure(name, kind, args, off):
    if kind == "cross":
        node, level, direction, after = args
        return f"when v({node.lower()})={level:.6e} {direction}=1 td={after + off:.9e}"
    if kind == "at":
        node, t = args
        return f"find v({node.lower()}) at={t + off:.9e}"
    if kind in ("max", "min"):
        node, t0, t1 = args
        return f"{kind} v({node.lower()}) from={t0 + off:.9e} to={t1 + off:.9e}"
    if kind == "charge":
        source, t0, t1 = args
        return f"integ i({source.lower()}) from={t0 + off:.9e} to={t1 + off:.9e}"
    if kind == "current":
        source, t0, t1 = args
        return f"avg i({source.lower()}) from={t0 + off:.9e} to={t1 + off:.9e}"
    raise ValueError(kind)


def _pack(b, trials):
    """All trials, one after the other, as one transient."""
    vdd, m = b["vdd"], b["machine"]
    srcs = {p: [] for p in b["sources"]}
    sets = {x["net"]: [] for x in b["forced"]}
    ctls = {x["net"]: [] for x in b["forced"]}
    values = {o: sorted({tr["loads"][o] for tr in trials}) for o in b["outputs"]}
    sel = {(o, c): [] for o in values for c in values[o]}
    measures, offsets = [], {}
    t = 0.0
    last = {p: 0.0 for p in srcs}
    for n, tr in enumerate(trials):
        g0, off = t, t + GAP
        for p, pts in tr["sources"].items():
            pts = _clip(pts, tr["stop"])
            start = pts[0][1]
            if n == 0:
                srcs[p].append((0.0, start))
            elif last[p] != start:
                if srcs[p][-1][0] < g0:
                    srcs[p].append((g0, last[p]))
                srcs[p].append((g0 + GAP_RAMP, start))
            if p == m.clock:
                r0, f0 = g0 + PRIME[0], g0 + PRIME[1]
                srcs[p] += [(r0, 0.0), (r0 + GAP_RAMP, vdd), (f0, vdd), (f0 + GAP_RAMP, 0.0)]
            srcs[p] += [(ti + off, v) for ti, v in pts]
            last[p] = pts[-1][1]
        key, data = _start(b, tr)
        force = gap_values(b, tr["state"], data)
        held = b["levels"][key]
        if tr.get("history", "held") == "driven":
            held = {n: b["driven"][n] * vdd if n in b["driven"] else v for n, v in held.items()}
        # Few distinct corner times (each is a breakpoint of the transient): the levels
        # ramp freely while their switches are open, the controls take SWITCH_RAMP.
        t_on = g0 + FORCE[0]
        for net in sets:
            if net in force:          # driven to a rail: held through PRIME
                on, level, t_off = 1.0, force[net] * vdd, g0 + FORCE[1]
            elif net in held:         # floating: its DC level, let go before PRIME
                on, level, t_off = 1.0, held[net], g0 + HOLD
            else:
                on, level, t_off = 0.0, 0.0, g0 + FORCE[1]
            # level flat while its switch may be closed
            if n == 0:
                sets[net] += [(0.0, level), (t_off + SWITCH_RAMP, level)]
                ctls[net] += [(0.0, on), (t_off, on), (t_off + SWITCH_RAMP, 0.0)]
            else:
                sets[net] += [(g0, level), (t_off + SWITCH_RAMP, level)]
                ctls[net] += [(g0, 0.0), (t_on, on), (t_off, on), (t_off + SWITCH_RAMP, 0.0)]
        for (o, c), pts in sel.items():
            # a load is switched in or out while the state is held
            v = 1.0 if tr["loads"][o] == c else 0.0
            pts += [(0.0, v)] if n == 0 else [(g0, pts[-1][1]), (t_on, v)]
        offsets[tr["key"]] = off
        for name, kind, args in tr["measures"]:
            measures.append((tr["key"], name, f"m{len(measures)}", _measure(name, kind, args, off)))
        t = off + tr["stop"]
    loads = []
    for (o, c), pts in sel.items():
        loads.append({"out": o, "c": c, "k": len(loads), "fixed": len(values[o]) == 1,
                      "ctl": pts})
    checks = [*srcs.items(), *sets.items(), *ctls.items(), *((f"load{l['k']}", l["ctl"]) for l in loads)]
    for name, pts in checks:
        back = [k for k, ((t0, _), (t1, _)) in enumerate(zip(pts, pts[1:])) if t1 <= t0]
        if back:
            at = pts[max(0, back[0] - 3):back[0] + 3]
            raise ValueError(f"{b['cell']}: PWL of {name} does not advance in time: {at}")
    return {"sources": srcs, "sets": sets, "ctls": ctls, "loads": loads,
            "stop": t + 2 * max(tr["tmax"] for tr in trials), "tmax": min(tr["tmax"] for tr in trials),
            "measures": measures, "offsets": offsets}


def _clip(pts, stop):
    """A PWL cut at `stop` (its value there interpolated; not where a point lies within
    CLIP_EPS before it, which then ends it: apc_tspc23's P setup trial at slew 2 with
    data 0.01 ns after the edge stops at its CLK fall start plus 1e-25 s, one point once
    offset in the deck); points at t = 0 dropped but the first, which gives the starting
    value."""
    out = [pts[0]]
    for (t0, v0), (t1, v1) in zip(pts, pts[1:]):
        if t1 <= 0:
            continue
        if t1 < stop:
            out.append((t1, v1))
        else:
            if stop - out[-1][0] > CLIP_EPS:
                out.append((stop, v0 + (v1 - v0) * (stop - t0) / (t1 - t0) if t1 > t0 else v1))
            break
    return [(max(t, 0.0) if k else 0.0, v) for k, (t, v) in enumerate(out)]


def run_trials(b, trials, name):
    if not trials:
        return {}
    held_levels(b, trials)
    run = _pack(b, trials)
    deck = render("char_clocked.sp.j2", title=f"{b['cell']} {name}", corner=b["corner"],
                  netlist=b["netlist_text"], subckt=b["subckt"], nodes=b["nodes"],
                  forced=b["forced"], run=run)
    deck_name = f"{b['cell']}.{b['corner']['corner']}.{name}"
    results, log = run_deck(deck, deck_name)
    got = results.get("run")
    if got is None:
        require(results, "run", "m0", deck_name, log)      # raises: the run failed
    out = {tr["key"]: {} for tr in trials}
    for key, name_, tag, text in run["measures"]:
        v = got.get(tag)
        if v is not None:
            out[key][name_] = v - run["offsets"][key] if text.startswith("when") else v
    return out


# --- waveforms -----------------------------------------------------------------------

def clock_pwl(edges, ramp, vdd):
    """CLK from 0 V: edges = [(t rise start, t fall start or None)], linear ramps."""
    pts = [(0.0, 0.0)]
    for rise, fall in edges:
        pts += [(rise, 0.0), (rise + ramp, vdd)]
        if fall is not None:
            pts += [(fall, vdd), (fall + ramp, 0.0)]
    return pts


def data_pwl(start, changes, ramp, vdd):
    """A data pin starting at `start` (0|1), then [(t 50 % crossing, new value)]."""
    pts, v = [(0.0, start * vdd)], start
    for t50, new in changes:
        if new == v:
            continue
        pts += [(t50 - ramp / 2, v * vdd), (t50 + ramp / 2, new * vdd)]
        v = new
    return pts


# --- measures ------------------------------------------------------------------------

def m_cross(name, node, level, direction, after):
    return (name, "cross", (node, level, direction, after))


def m_at(name, node, t):
    return (name, "at", (node, t))


def m_max(name, node, t0, t1):
    return (name, "max", (node, t0, t1))


def m_min(name, node, t0, t1):
    return (name, "min", (node, t0, t1))


def m_charge(name, source, t0, t1):
    return (name, "charge", (source, t0, t1))


def m_current(name, source, t0, t1):
    """Mean current of a source over [t0, t1] (negative while it delivers current)."""
    return (name, "current", (source, t0, t1))
