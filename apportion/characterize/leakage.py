"""Leakage power (pW) per input state: DC operating point, VDD x the current drawn from
VDD (templates/char_leakage.sp.j2, one deck for all states). cell_leakage_power is the
mean over the states (all states equally likely), as the kit's Liberty has it."""
from .logic import states
from .ngspice import require, run_deck
from .decks import render


def characterize(ctx):
    """{"states": [{"when": str, "power": pW}], "cell_leakage_power": pW}."""
    cell = ctx["record"]
    vdd = ctx["corner"]["vdd"]
    sts = [{"key": f"s{k}", "inputs": values, "when": when}
           for k, (values, when) in enumerate(states(cell))]
    name = f"{ctx['cell']}.{ctx['corner']['corner']}.leakage"
    deck = render("char_leakage.sp.j2", title=f"{ctx['cell']} leakage", cell=ctx["cell"],
                  netlist=ctx["netlist"], nodes=ctx["nodes"], corner=ctx["corner"],
                  inputs=[p for p, k in cell.ports.items() if k == "input"], states=sts)
    results, log = run_deck(deck, name)
    out = []
    for s in sts:
        # vvdd#branch is negative while VDD delivers current.
        current = -require(results, s["key"], "vvdd#branch", name, log)
        power = vdd * current * 1e12
        # a cell without devices (fill) draws nothing: 0 is its figure, not an error
        out.append({"when": s["when"], "power": _drawn(power, name, s["when"]) if cell.devices else power})
    return {"states": out, "cell_leakage_power": sum(s["power"] for s in out) / len(out)}


class LeakageError(RuntimeError):
    """A state whose operating point has VDD taking current in: not a leakage figure."""


def _drawn(power, name, when):
    """A state's leakage (pW), which must be drawn from VDD: zero or less is an operating
    point that cannot be a cell at rest (nets above VDD), an error, never a figure."""
    if not power > 0:
        raise LeakageError(f"{name}: state {when}: VDD draws {power:.4g} pW (not above 0)")
    return power


# --- sequential cells -------------------------------------------------------------------

ALL_PAIRS = 16          # up to this many (state, data) pairs: all of them


def characterize_sequential(ctx, b):
    """Leakage (pW) of a sequential cell per state: VDD x the current drawn from VDD at
    the DC operating point (templates/char_seq_leakage.sp.j2), with CLK low and with CLK
    high (the state the rising edge gives), for every (state, data) pair (with more
    than ALL_PAIRS of them: the states the cell cycles through with each constant data
    vector, sequential.modes). The state's nets are held by switches as in the
    clocked decks (sequential.static_values; with CLK high each stage-2 node is its
    stage-3 output's complement), so the floating stage-3 nodes keep their levels; the
    nets the clocked decks only hold (seqdeck.HOLD) and the outputs are left to the
    operating point, without a switch (an open one would leak 1 fA).
    `when` names CLK, the data pins and the outputs; pairs with the same `when` are
    averaged; cell_leakage_power is the mean over all pairs."""
    from .sequential import modes, static_values
    m, vdd = b["machine"], b["vdd"]
    pairs = [(s, d) for s in m.states() for d in m.vectors()]
    if len(pairs) > ALL_PAIRS:
        pairs = [(s, md["data"]) for md in modes(m) for s in md["cycle"]]
    states, whens = [], {}
    for k, (state, data) in enumerate(pairs):
        for clk in (0, 1):
            now = m.step(state, data) if clk else state
            sets = {n: v * vdd for n, v in static_values(b["record"], m, now, data, clk).items()}
            outs = m.out(now)
            key = f"l{k}_{clk}"
            whens[key] = "&".join([m.clock if clk else f"!{m.clock}"]
                                  + [p if data[p] else f"!{p}" for p in m.inputs]
                                  + [o if outs[o] else f"!{o}" for o in m.outputs])
            states.append({"key": key, "sets": sets,
                           "pins": {m.clock: clk * vdd, **{p: data[p] * vdd for p in m.inputs}}})
    name = f"{b['cell']}.{b['corner']['corner']}.leakage"
    deck = render("char_seq_leakage.sp.j2", title=f"{b['cell']} leakage", corner=b["corner"],
                  netlist=b["netlist_text"], subckt=b["subckt"], nodes=b["nodes"],
                  forced=[f for f in b["forced"] if f["net"] in b["rail"]],
                  sources=b["sources"], states=states)
    results, log = run_deck(deck, name)
    groups = {}
    for s in states:
        current = -require(results, s["key"], "vvdd#branch", name, log)
        groups.setdefault(whens[s["key"]], []).append(_drawn(vdd * current * 1e12, name, whens[s["key"]]))
    out = [{"when": w, "power": sum(v) / len(v)} for w, v in groups.items()]
    allp = [p for v in groups.values() for p in v]
    return {"states": out, "cell_leakage_power": sum(allp) / len(allp)}
