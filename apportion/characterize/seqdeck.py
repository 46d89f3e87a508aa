"""Clocked transients of the sequential cells: one deck, many trials
(templates/char_clocked.sp.j2).

A trial is a plain dict, in its own time (t = 0 at its start):
  key       its name in the results
  sources   {pin: [(t s, V), ...]}: piecewise-linear waveform of the clock (starting
            low) and of every data pin
  state     {reg: 0|1}: the state the trial starts in (see below)
  loads     {output: F}
  stop      end of the trial (s); tmax: the largest time step it needs (s)
  measures  [(name, kind, args)], kinds: cross (node, level V, 'rise'|'fall', after t):
            time of the first crossing after t; at (node, t): voltage; max / min (node,
            t0, t1); charge (source, t0, t1): integral of the source's current (negative
            while it delivers charge); current (source, t0, t1): its mean

run_trials() runs the trials in one transient, one after the other, each preceded by a
GAP in which CLK and the data pins go (in GAP_RAMP) to the trial's starting values and
the trial's state is set. The nets set are the storage nets
(apportion.characterize.sequential.STORAGE: the stage-3 outputs, which float while CLK
is low) and every net that state and those data drive to a rail while CLK is low
(sequential.static_values: stage-1 latches, precharged stage-2 nodes, the static
gates); found in the extracted netlist by structural matching, they are made ports of
a copy of the netlist, each tied to a source Vset through a switch (Vctl) closed from
FORCE[0] to FORCE[1] of every gap, and at the operating point at t = 0. While they are
held, CLK pulses once (PRIME), so the nodes inside the clocked stacks carry the history
of one cycle in that state whatever trial came before: a trial's CLK -> output delays
then move by less than 1 % with the trial before it (2/3 cell, typ; about 3 % without
the pulse). The trial's own clock starts T_START after the gap, 0.07 ns after the
switches opened. So there are no warm-up edges, and one operating point per deck. Each
output has one capacitor per load value the trials use, switched to ground (or not) in
the gap while the state is held. Returns {key: {measure: value}} in the trial's own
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
PRIME = (0.04e-9, 0.08e-9)     # s into the gap: CLK rise and fall starts of the priming pulse


def bench(ctx):
    """What every sequential deck of one (cell, corner) shares."""
    from ..extract import read_netlist
    cell = ctx["record"]
    m = machine(cell)
    net = read_netlist(cell.name, ctx["build_dir"])
    names = match_nets(cell, net)
    # every net that some state and data drive to a rail while CLK is low
    forced = set()
    for state in m.states():
        for data in m.vectors():
            for clk in (0, 1):
                forced |= set(static_values(cell, m, state, data, clk))
    forced = sorted(forced)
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
            "forced": nets, "vdd": ctx["corner"]["vdd"], "corner": ctx["corner"],
            "cell": cell.name, "outputs": list(m.outputs), "sources": [m.clock] + list(m.inputs)}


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
            if p == m.clock and PRIME:
                r0, f0 = g0 + PRIME[0], g0 + PRIME[1]
                srcs[p] += [(r0, 0.0), (r0 + GAP_RAMP, vdd), (f0, vdd), (f0 + GAP_RAMP, 0.0)]
            srcs[p] += [(ti + off, v) for ti, v in pts]
            last[p] = pts[-1][1]
        data = {p: round(tr["sources"][p][0][1] / vdd) for p in m.inputs}
        force = static_values(b["record"], m, tr["state"], data)
        # Few distinct corner times (each is a breakpoint of the transient): the levels
        # ramp freely while their switches are open, the controls take SWITCH_RAMP.
        t_on, t_off = g0 + FORCE[0], g0 + FORCE[1]
        for net in sets:
            on = 1.0 if net in force else 0.0
            level = force.get(net, 0) * vdd      # flat while its switch may be closed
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
        if any(t1 <= t0 for (t0, _), (t1, _) in zip(pts, pts[1:])):
            raise ValueError(f"{b['cell']}: PWL of {name} does not advance in time")
    return {"sources": srcs, "sets": sets, "ctls": ctls, "loads": loads,
            "stop": t + 2 * max(tr["tmax"] for tr in trials), "tmax": min(tr["tmax"] for tr in trials),
            "measures": measures, "offsets": offsets}


def _clip(pts, stop):
    """A PWL cut at `stop` (its value there interpolated); points at t = 0 dropped but
    the first, which gives the starting value."""
    out = [pts[0]]
    for (t0, v0), (t1, v1) in zip(pts, pts[1:]):
        if t1 <= 0:
            continue
        if t1 < stop:
            out.append((t1, v1))
        else:
            out.append((stop, v0 + (v1 - v0) * (stop - t0) / (t1 - t0) if t1 > t0 else v1))
            break
    return [(max(t, 0.0) if k else 0.0, v) for k, (t, v) in enumerate(out)]


def run_trials(b, trials, name):
    if not trials:
        return {}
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
