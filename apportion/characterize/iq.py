"""The I/Q 1:2 divider (topologies/iq_div2.yaml, cells/apc_iqdiv2.yaml) on its bench.

Bench (templates/char_iq.sp.j2): a differential clock, two ideal pulses (EDGE 0-100 %)
half a period apart, each through two kit sg13g2_inv_4 on their own supply, into CLK and
CLKB; every output (I, IB, Q, QB) loaded by a kit sg13g2_inv_1 and 2 fF. The drivers and
loads are nominal copies of the kit cells (mismatch.nominal_cells), so that a Monte Carlo
run varies the divider only. The cell on its own supply (its energy). The circuit starts
from I = 1, Q = 0 (.ic), as a symmetric schematic could otherwise sit balanced.

One run (`simulate(job)`) at a corner and input frequency f = 1/T, t_k the k-th rising
VDD/2 crossing of CLK; SETTLE input cycles are not judged, then a window of N = 2 x
PERIODS input cycles:
  - divides: the differential I (v(I) - v(IB)) and Q have exactly N/2 rising zero
    crossings in the window, with exactly 2 CLK rises between consecutive ones;
  - swing: each of I, IB, Q, QB reaches >= HIGH x VDD and <= LOW x VDD in every output
    period (divider._swing, the divider bench's criterion);
  - order: I leads Q: each rising (falling) zero crossing of Q follows the last rising
    (falling) one of I by less than half an output period; phase = 360 x that delay /
    (2 T), averaged over rising and falling crossings of the window; phase error =
    phase - 90 degrees;
  - edges: which CLK edge each output follows (the last CLK edge, rise or fall, before
    each of its zero crossings, VDD/2 crossings of CLK): I must follow CLK falls and Q CLK
    rises, as the model (`negedge CLK` -> I, `posedge CLK` -> Q) says. Reported; part
    of `ok` only where asked (`edges_ok`: below fmax the CLK -> output delay is shorter
    than T/2, so the last edge is the one that moved it).
fmax: the highest f at which divides, swing and order pass (typ and slow), by the divider
bench's search (grid 0.5 .. 32 GHz doubling, 6 bisections of log f).
"""
import math
import os
import subprocess
import tempfile
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from ..cells import load_cell
from .corners import kit_facts
from .decks import render
from .divider import FMAX_GRID, STEPS, _swing, crossings, floor3
from .mismatch import PARAMS, mismatch_section, nominal_cells
from .ngspice import NgspiceError, parse

CELL = "apc_iqdiv2"
CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C")
HIGH, LOW = 0.9, 0.1
SETTLE = 8                  # input cycles not judged
PERIODS = 16                # output periods judged
EDGE = 20e-12
POINTS = 100                # largest step T / POINTS
LENGTH = 0.13               # um: every device (the guide); sizes scale W only
METHODS = ("method=gear", "method=trap", "method=gear rshunt=1e15")
PINS = ("CLK", "CLKB", "I", "IB", "Q", "QB", "VDD", "VSS")


def sized(roles, scale):
    """The parameter set at generator size `scale` (a whole number): every role's finger
    count x scale, finger widths unchanged (W x scale; L stays 0.13 um, the guide's one
    gate length)."""
    if int(scale) != scale or scale < 1:
        raise ValueError(f"size {scale}: a whole number of finger multiples")
    return {r: {"w": v["w"], "nf": v["nf"] * int(scale)} for r, v in roles.items()}


def schematic(cell, roles=None, name="iqdut"):
    """The topology as an ngspice subcircuit (bulks on the rails, L = 0.13 um)."""
    roles = roles or cell.roles
    bulk = {"nmos": "VSS", "pmos": "VDD"}
    lines = [f".subckt {name} {' '.join(PINS)}"]
    for d in cell.devices:
        r = roles[d.role]
        lines.append(f"X{d.name} {d.d} {d.g} {d.s} {bulk[d.type]} sg13_lv_{d.type} "
                     f"w={r['w'] * r['nf']:.4g}u l={LENGTH}u ng={r['nf']} m=1")
    return "\n".join(lines + [".ends"])


def gate_area(cell, roles=None):
    """Total gate area W x L of the cell's devices, um2."""
    roles = roles or cell.roles
    return sum(roles[d.role]["w"] * roles[d.role]["nf"] * LENGTH for d in cell.devices)


@dataclass(frozen=True)
class Job:
    """One independent ngspice run of the I/Q divider. roles: ((role, w, nf), ...);
    seed: None = nominal models, else the kit's mismatch section with this seed;
    swap: CLK and CLKB exchanged at the cell's pins (the fault)."""
    corner: str
    freq: float
    roles: tuple
    seed: int = None
    swap: bool = False
    cell: str = CELL
    netlist: str = ""       # an extracted netlist (its subcircuit named as the cell); "" = schematic

    @staticmethod
    def of(cell, corner, freq, scale=1, **kw):
        r = sized(cell.roles, scale)
        return Job(corner, float(freq), tuple((k, v["w"], v["nf"]) for k, v in sorted(r.items())),
                   cell=cell.name, **kw)


@dataclass
class Result:
    job: Job
    ok: bool = False            # divides, swing and I leads Q
    divides: bool = False
    swing_ok: bool = False
    leads: bool = False         # I leads Q (phase in (0, 180))
    edges_ok: bool = False      # I follows CLK falls, Q CLK rises
    phase: float = math.nan     # degrees, I to Q
    error: float = math.nan     # phase - 90
    swing: float = math.nan     # V: smallest peak-to-peak of I, IB, Q, QB over the window's periods
    energy: float = math.nan    # J per input cycle (the cell's supply)
    why: list = field(default_factory=list)
    draws: dict = field(default_factory=dict)   # device -> {delvto, factuo, w, l}
    options: str = METHODS[0]

    def summary(self):
        return {"seed": self.job.seed, "ok": self.ok, "phase_error_deg": _r6(self.error),
                "swing_V": _r6(self.swing), "edges_ok": self.edges_ok}


def _r6(x):
    return None if x is None or math.isnan(x) else float(f"{x:.6g}")


def deck(job, data, options=METHODS[0]):
    cell = load_cell(job.cell)
    kit = kit_facts(job.corner)
    T = 1.0 / job.freq
    roles = {r: {"w": w, "nf": nf} for r, w, nf in job.roles}
    if job.netlist:
        net = Path(job.netlist).read_text()
        sub = job.cell
    else:
        net, sub = schematic(cell, roles), "iqdut"
    pins = {"CLK": "clk", "CLKB": "clkb"}
    if job.swap:
        pins = {"CLK": "clkb", "CLKB": "clk"}
    order = _ports(net, sub)
    nodes = {"VDD": "vdd", "VSS": "vss", "I": "i", "IB": "ib", "Q": "q", "QB": "qb",
             "CLK": pins["CLK"], "CLKB": pins["CLKB"]}
    instance = f"Xdut {' '.join(nodes[p.upper()] for p in order)} {sub}"
    section = kit["section"] if job.seed is None else mismatch_section(kit["section"])
    types = {d.name: d.type for d in cell.devices}
    draws = []
    if job.seed is not None and not job.netlist:
        draws = [(d.lower(), f"@n.xdut.x{d.lower()}.nsg13_lv_{types[d]}") for d in types]
    cycles = SETTLE + 2 * PERIODS + 2
    delay = T / 4
    return render("char_iq.sp.j2", title=f"{job.cell} I/Q divider", corner=kit, section=section,
                  seed=job.seed, nominal=nominal_cells(), netlist=net, freq=job.freq,
                  cycles=cycles, options=options, delay=delay, edge=EDGE, width=T / 2 - EDGE,
                  period=T, pins={"CLK": "clk", "CLKB": "clkb"}, instance=instance,
                  loads=["i", "ib", "q", "qb"], step=T / POINTS, stop=delay + cycles * T,
                  tmax=T / POINTS, data=str(data), draws=draws, params=PARAMS)


def _ports(netlist, sub):
    for line in netlist.splitlines():
        parts = line.split()
        if len(parts) > 1 and parts[0].lower() == ".subckt" and parts[1].lower() == sub.lower():
            return parts[2:]
    raise NgspiceError(f"no .subckt {sub} in the netlist")


def _run(text):
    from .ngspice import SPICEINIT
    from .corners import PDK_ROOT
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(PDK_ROOT))
    with tempfile.TemporaryDirectory(prefix="apc-iq.") as tmp:
        tmp = Path(tmp)
        (tmp / ".spiceinit").write_text(SPICEINIT.read_text() + "\nset num_threads=1\n")
        data = tmp / "wave.txt"
        (tmp / "deck.sp").write_text(text.replace("@DATA@", str(data)))
        run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp, env=env,
                             capture_output=True, text=True, timeout=900)
        if run.returncode != 0:
            raise NgspiceError(f"ngspice exited {run.returncode}\n{run.stdout[-2000:]}")
        names = data.read_text().split("\n", 1)[0].split()
        raw = np.loadtxt(data, skiprows=1)
    return parse(run.stdout), {n.lower(): raw[:, i] for i, n in enumerate(names)}


def simulate(job):
    """One run -> Result (a run ngspice cannot finish is a failure, its message in why)."""
    errors = []
    for options in METHODS:
        try:
            points, cols = _run(deck(job, "@DATA@", options))
        except (NgspiceError, OSError, ValueError, subprocess.TimeoutExpired) as e:
            lines = str(e).splitlines()
            errors.append(next((l for l in lines if "too small" in l), lines[0])[:200])
            continue
        res = analyse(job, cols)
        res.options = options
        got = points.get("draws", {})
        for key, value in got.items():
            dev, p = key.rsplit("_", 1)
            res.draws.setdefault(dev.upper(), {})[p] = value
        return res
    res = Result(job)
    res.why.append("simulation failed: " + " / ".join(errors))
    return res


def _follows(times, rises, falls):
    """For each time, the CLK edge ("rise" / "fall") last before it."""
    out = []
    for t in times:
        r = rises[rises < t]
        f = falls[falls < t]
        out.append("rise" if len(r) and (not len(f) or r[-1] > f[-1]) else "fall")
    return out


def analyse(job, cols):
    vdd = kit_facts(job.corner)["vdd"]
    T = 1.0 / job.freq
    res = Result(job)
    t = cols["time"]
    rises = crossings(t, cols["v(clk)"], vdd / 2)
    falls = crossings(t, cols["v(clk)"], vdd / 2, rising=False)
    S, N = SETTLE, 2 * PERIODS
    if len(rises) < S + N + 2:
        res.why.append(f"only {len(rises)} CLK rises")
        return res
    t0, t1 = rises[S], rises[S + N]
    di, dq = cols["v(i)"] - cols["v(ib)"], cols["v(q)"] - cols["v(qb)"]
    win = {}
    count_ok = True
    for name, v in (("I", di), ("Q", dq)):
        up, dn = crossings(t, v, 0.0), crossings(t, v, 0.0, rising=False)
        win[name] = (up[(up >= t0) & (up < t1)], dn[(dn >= t0) & (dn < t1)], up, dn)
        inside = win[name][0]
        if len(inside) != N // 2:
            count_ok = False
            res.why.append(f"{name}: {len(inside)} rising crossings in {N} input cycles, want {N // 2}")
        per = [int(np.sum((rises > a) & (rises <= b))) for a, b in zip(inside, inside[1:])]
        if any(p != 2 for p in per):
            count_ok = False
            res.why.append(f"{name}: CLK rises between rising crossings {sorted(set(per))}, want 2")
    res.divides = count_ok
    swing_why, pp = [], []
    for node in ("i", "ib", "q", "qb"):
        v = cols[f"v({node})"]
        swing_why += _swing(node, t, v, t0, t1, vdd)
        ups = crossings(t, v, vdd / 2)
        ups = ups[(ups >= t0) & (ups < t1)]
        for a, b in zip(ups, ups[1:]):
            m = (t >= a) & (t <= b)
            pp.append(float(v[m].max() - v[m].min()))
    res.swing = min(pp) if pp else math.nan
    res.swing_ok = not swing_why
    res.why += swing_why
    if count_ok:
        delays = []
        for k in (0, 1):                       # rising, then falling crossings
            q_cross, i_all = win["Q"][k], win["I"][k + 2]
            for tq in q_cross:
                before = i_all[i_all < tq]
                if len(before):
                    delays.append(tq - before[-1])
        phase = 360.0 * np.array(delays) / (2 * T)
        res.phase = float(np.mean(phase)) if len(phase) else math.nan
        res.error = res.phase - 90.0
        res.leads = bool(len(phase)) and bool(np.all((phase > 0) & (phase < 180)))
        if not res.leads:
            res.why.append(f"I does not lead Q (phase I to Q {res.phase:.1f} deg)")
        fi = set(_follows(np.concatenate(win["I"][:2]), rises, falls))
        fq = set(_follows(np.concatenate(win["Q"][:2]), rises, falls))
        res.edges_ok = fi == {"fall"} and fq == {"rise"}
        if not res.edges_ok:
            res.why.append(f"edges: I follows CLK {'/'.join(sorted(fi))}, Q follows CLK "
                           f"{'/'.join(sorted(fq))} (want fall, rise)")
    res.ok = res.divides and res.swing_ok and res.leads
    res.energy = -vdd * _integral(t, cols["i(vvdd)"], t0, t1) / N
    return res


def _integral(t, y, t0, t1):
    from .divider import _integral as integral
    return integral(t, y, t0, t1)
