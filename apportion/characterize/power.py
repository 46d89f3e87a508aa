"""Internal power of combinational arcs (rise_power / fall_power tables, pJ per
transition, over input slew x output load), from the charges the timing transients
measure (apportion.characterize.timing runs both in one deck).

Per output edge, over the half period that follows the input edge:
    Q_dd = charge drawn from VDD  (-integral of i(Vvdd))
    Q_ss = charge sunk into VSS   (+integral of i(Vvss))
    E_internal = VDD * (Q_dd + Q_ss) / 2 - C_load * VDD^2 / 2
Over a full cycle Q_dd = Q_ss + (net charge left in the load, 0), so the two edges sum
to VDD * Q_dd - C_load * VDD^2: the supply energy less what charging the external load
costs, which the tool adds as switching power (C V^2 / 2 per toggle). Averaging the VDD
and VSS charge splits the cell's own node charging and the crowbar current evenly
between the rise and fall edges. Charge the input driver couples through the gate
capacitance also passes through the rails and is counted here (it cancels over a cycle).
"""


def energy(m):
    """Internal energy (pJ) of one measured edge (SI values from timing.run_arc)."""
    vdd = m["vdd"]
    return (vdd * (-m["qvdd"] + m["qvss"]) / 2 - m["load"] * vdd * vdd / 2) * 1e12


def characterize(arcs):
    """Add rise_power / fall_power tables (pJ) to each timing arc dict; returns them as
    [{"pin", "related_pin", "slews", "loads", "rise_power", "fall_power"}]."""
    out = []
    for arc in arcs:
        slews, loads = arc["slews"], arc["loads"]
        tables = {k: [[None] * len(loads) for _ in slews] for k in ("rise_power", "fall_power")}
        for i in range(len(slews)):
            for j in range(len(loads)):
                for m in arc["raw"][f"{i}_{j}"].values():
                    tables[f"{m['out_dir']}_power"][i][j] = energy(m)
        out.append({"pin": arc["pin"], "related_pin": arc["related_pin"], "slews": slews,
                    "loads": loads, "template": arc["template"], **tables})
    return out
