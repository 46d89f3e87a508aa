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
        out.append({"when": s["when"], "power": vdd * current * 1e12})
    return {"states": out, "cell_leakage_power": sum(s["power"] for s in out) / len(out)}
