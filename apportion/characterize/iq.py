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
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ..cells import load_cell
from .corners import kit_facts
from .decks import render
from .divider import FMAX_GRID, STEPS, _integral, _swing, bisect_log, ceil3, crossings, floor3
from .mismatch import PARAMS, mismatch_section, nominal_cells
from .ngspice import NgspiceError, parse

CELL = "apc_iqdiv2"
CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C")
HIGH, LOW = 0.9, 0.1
SETTLE = 8                  # input cycles not judged
PERIODS = 16                # output periods judged
EDGE = 20e-12
POINTS = 100                # largest step T / POINTS
DRIVE = 4                   # clock drivers of the size-1 cell: sg13g2_inv_4
LENGTH = 0.13               # um: every device (the guide); sizes scale W only
METHODS = ("method=gear", "method=trap", "method=gear rshunt=1e15")
PINS = ("CLK", "CLKB", "I", "IB", "Q", "QB", "VDD", "VSS")


def sized(roles, scale):
    """The parameter set at generator size `scale` (gate area x scale): every finger width
    x sqrt(scale) on the 5 nm grid, finger counts unchanged; the gate length x sqrt(scale)
    goes with it (Job.length), so that W/L, and with it the drive, stays."""
    k = math.sqrt(scale)
    return {r: {"w": round(round(v["w"] * k / 0.005) * 0.005, 3), "nf": v["nf"]}
            for r, v in roles.items()}


def length(scale):
    """Gate length (um) at generator size `scale`, on the 5 nm grid."""
    return round(round(LENGTH * math.sqrt(scale) / 0.005) * 0.005, 3)


def schematic(cell, roles=None, name="iqdut", l=LENGTH):
    """The topology as an ngspice subcircuit (bulks on the rails, gate length l um)."""
    roles = roles or cell.roles
    bulk = {"nmos": "VSS", "pmos": "VDD"}
    lines = [f".subckt {name} {' '.join(PINS)}"]
    for d in cell.devices:
        r = roles[d.role]
        lines.append(f"X{d.name} {d.d} {d.g} {d.s} {bulk[d.type]} sg13_lv_{d.type} "
                     f"w={r['w'] * r['nf']:.4g}u l={l:.4g}u ng={r['nf']} m=1")
    return "\n".join(lines + [".ends"])


def gate_area(cell, roles=None, l=LENGTH):
    """Total gate area W x L of the cell's devices, um2."""
    roles = roles or cell.roles
    return sum(roles[d.role]["w"] * roles[d.role]["nf"] * l for d in cell.devices)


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
    drive: int = 4          # the clock drivers: kit sg13g2_inv_<drive>, two per clock phase
    l: float = LENGTH       # um, every device's gate length
    size: int = 1           # the generator size it was made at (for the reports)

    @staticmethod
    def of(cell, corner, freq, scale=1, **kw):
        """The cell at generator size `scale` (W and L x sqrt(scale)), its clock drivers
        scaled with its clock load (sg13g2_inv_4 x scale: a larger divider is driven by a
        larger buffer, so that the clock edges stay alike)."""
        r = sized(cell.roles, scale)
        return Job(corner, float(freq), tuple((k, v["w"], v["nf"]) for k, v in sorted(r.items())),
                   cell=cell.name, drive=DRIVE * int(scale), l=length(scale), size=int(scale), **kw)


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
        out = {"seed": self.job.seed, "ok": self.ok, "phase_error_deg": _r6(self.error),
               "swing_V": _r6(self.swing), "edges_ok": self.edges_ok}
        if not self.ok:
            out["why"] = self.why[:2]
        return out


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
        net, sub = schematic(cell, roles, l=job.l), "iqdut"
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
                  seed=job.seed, nominal=nominal_cells(("sg13g2_inv_1", f"sg13g2_inv_{job.drive}")),
                  driver=f"apc_nom_sg13g2_inv_{job.drive}", netlist=net, freq=job.freq,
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




# --------------------------------------------------------------------------- sweeps

FREQS = (1e9, 2e9, 3e9, 3.5e9, 4e9, 4.8e9, 5e9, 6e9, 7e9)     # phase error and swing against f_in
PROOF = {"typ_1p20V_25C": 4.8e9, "slow_1p08V_125C": 3.5e9}   # the division proofs and the fault


def find_band(cell, corner, executor=None, scale=1):
    """The band where the divider passes, by divider.find_fmax's grid and steps: the grid
    FMAX_GRID (0.5 .. 32 GHz, doubling) all at once; from the first passing grid point up
    the run of passing points; STEPS["fmax"] bisections of log f between its last point
    and the next (fmax, rounded down to 3 digits) and as many between its first point and
    the one below (the lowest passing frequency, rounded up: the latches hold their state
    dynamically, so the divider also has a lower limit)."""
    from .jobs import run_jobs
    grid = run_jobs(simulate, [Job.of(cell, corner, f, scale) for f in FMAX_GRID], executor,
                    progress=False)
    res = [r.ok for r in grid]
    if True not in res:
        return {"f": None, "bound": "none", "low": None}

    def trial(f):
        r = simulate(Job.of(cell, corner, f, scale))
        return r.ok, r.why
    first = res.index(True)
    i = first
    while i + 1 < len(res) and res[i + 1]:
        i += 1
    out = {"grid": {f"{f:.6g}": ok for f, ok in zip(FMAX_GRID, res)}}
    if i == len(res) - 1:
        out.update(f=None, bound=">", limit=FMAX_GRID[-1])
    else:
        lo, hi, why = bisect_log(FMAX_GRID[i], FMAX_GRID[i + 1], STEPS["fmax"], trial,
                                 grid[i + 1].why)
        out.update(f=floor3(lo), bound=None, limit=None, **{"pass": lo, "fail": hi, "why": why[:3]})
    if first == 0:
        out["low"] = {"f": None, "bound": "<=", "limit": FMAX_GRID[0]}
    else:
        hi, lo, why = bisect_log(FMAX_GRID[first], FMAX_GRID[first - 1], STEPS["fmax"], trial,
                                 grid[first - 1].why)
        out["low"] = {"f": ceil3(hi), "pass": hi, "fail": lo, "why": why[:3]}
    return out


def sweep(cell, executor=None):
    """Phase error, swing and energy against f_in at typ and slow: [Result]."""
    from .jobs import run_jobs
    jobs = [Job.of(cell, c, f) for c in CORNERS for f in FREQS]
    jobs += [Job.of(cell, c, f, swap=True) for c, f in PROOF.items()]
    return run_jobs(simulate, jobs, executor, label="iq sweep")


# --------------------------------------------------------------------------- report

REPORT = Path(__file__).resolve().parents[2] / "reports" / "iq.md"
FIGURES = REPORT.with_suffix(".json")
THESIS = "000_171882d107f46a4b.txt"


def _c(corner):
    return corner.split("_")[0]


def _fx(x):
    return "-" if x is None else f"{x / 1e9:.3g} GHz"


def measure(executor=None):
    """fmax at typ and slow, the sweep against f_in and the swapped-clock fault, on the
    schematic: a plain dict (iq.json["schematic"])."""
    cell = load_cell(CELL)
    fmax = {_c(c): find_band(cell, c, executor) for c in CORNERS}
    runs = sweep(cell, executor)
    rows = [{"corner": _c(r.job.corner), "f_hz": r.job.freq, "swap": r.job.swap, "ok": r.ok,
             "divides": r.divides, "leads": r.leads, "edges_ok": r.edges_ok,
             "phase_deg": _r6(r.phase), "error_deg": _r6(r.error), "swing_V": _r6(r.swing),
             "energy_fJ": _r6(r.energy * 1e15), "why": r.why[:2]} for r in runs]
    roles = {r: dict(v) for r, v in cell.roles.items()}
    return {"netlist": "schematic", "roles": roles, "l_um": LENGTH,
            "gate_area_um2": round(gate_area(cell), 4),
            "fmax": {k: {"f": v["f"], "pass": v.get("pass"), "fail": v.get("fail"),
                         "bound": v.get("bound"), "limit": v.get("limit"), "why": v.get("why", []),
                         "low": v.get("low"), "grid": v.get("grid")} for k, v in fmax.items()},
            "sweep": rows}


def write_report(executor=None, path=REPORT):
    import json
    m = measure(executor)
    data = {"cell": CELL, "schematic": m, "extracted": None}
    Path(path).with_suffix(".json").write_text(json.dumps(data, indent=1, sort_keys=True) + "\n")
    Path(path).write_text(report_text(data))
    return data


def report_text(data):
    m = data["schematic"]
    cell = load_cell(CELL)
    L = ["# I/Q 1:2 divider (apc_iqdiv2): circuit, sizing, phase error and swing", "",
         "Generated by `apportion.characterize.iq.write_report` (`make montecarlo`); do not "
         "edit. Figures also in `reports/iq.json`. **Schematic** figures: the cell is a draft "
         "(`cells/apc_iqdiv2.yaml`, `status: draft`), not drawn yet; the targets of issue 10 "
         "are judged on the extracted netlist (`iq.json` `extracted`, empty until the cell is "
         "drawn), so they stay in `reports/unmet.md` as not measured until then.", "",
         "## Circuit", "",
         f"Thesis chapter 4 ({THESIS}, lines 432-446): two identical latches in master-slave "
         "with negative feedback, one clocked on CLK, one on CLKB (`topologies/iq_div2.yaml`). "
         "Each latch: two sense devices on one source node with an nMOS switch under them "
         "(gated by the latch's clock), a cross-coupled pair of hold devices with its own nMOS "
         "switch (gated by the other clock), two pMOS pull-ups gated by the other clock (on, "
         "low impedance, while the latch samples; off while it holds: thesis lines 437-441). "
         "Latch A samples while CLK = 0 (I <- QB), latch B while CLK = 1 (Q <- I), so I "
         "toggles after each CLK fall and Q copies it after each CLK rise: I leads Q by a "
         "quarter of the output period.", "",
         "| role | devices | w per finger um | fingers | W um | L um |", "|---|---|---|---|---|---|"]
    for role, v in m["roles"].items():
        devs = [d.name for d in cell.devices if d.role == role]
        L.append(f"| {role} | {', '.join(devs)} | {v['w']} | {v['nf']} | {v['w'] * v['nf']:.3g} "
                 f"| {m['l_um']} |")
    L += ["", f"Total gate area {m['gate_area_um2']} um2 (16 devices).", "",
          "The sizing: a latch with its hold pair always on (no switch under it) fought its "
          "own sense devices and did not divide at 4 GHz typ even at 3x these widths; with "
          "the hold pair switched off while sampling, the set above divides at 6 GHz typ. "
          "The pull-ups are sized against the sense path: weaker ones leave the rising side "
          "too slow at 5 GHz, stronger ones leave the falling side above the next latch's "
          "threshold.", "",
          "## Bench", "",
          "- Differential clock: an ideal pulse (20 ps edges) and its exact complement, each "
          "through two kit sg13g2_inv_4 on their own supply into CLK and CLKB; each output "
          "(I, IB, Q, QB) loaded by a kit sg13g2_inv_1 and 2 fF. The kit inverters are nominal "
          "copies (`mm_ok=0`), so that Monte Carlo varies the divider only. mos_tt 1.20 V 25 C "
          "(typ), mos_ss 1.08 V 125 C (slow). Start from I = 1, Q = 0 (`.ic`).",
          "- Divides: 8 input cycles settle, then over 32 input cycles the differential I "
          "(v(I) - v(IB)) and Q have 16 rising zero crossings each, 2 CLK rises apart.",
          "- Swing: I, IB, Q, QB each reach >= 0.9 VDD and <= 0.1 VDD in every output period "
          "(the divider bench's criterion). 'swing' below: the smallest peak-to-peak of the "
          "four over the window.",
          "- I leads Q: each zero crossing of Q follows the last like crossing of I by less "
          "than half an output period. Phase = 360 x that delay / output period, averaged over "
          "the rising and falling crossings of the window; phase error = phase - 90 deg.",
          "- Edges: I must follow CLK falls and Q CLK rises (the Verilog model).",
          "- fmax: the divider bench's search (0.5 .. 32 GHz doubling, 6 bisections of log f) "
          "on divides + swing + I leads Q.", "",
          "## fmax and the lowest frequency (schematic)", "",
          "| corner | fmax | first failing point above | what fails there | lowest passing f | "
          "first failing point below | what fails there |",
          "|---|---|---|---|---|---|---|"]
    for corner, v in m["fmax"].items():
        f = _fx(v["f"]) if v["f"] else f"{v.get('bound')} {_fx(v.get('limit'))}"
        low = v.get("low") or {}
        lf = _fx(low.get("f")) if low.get("f") else f"{low.get('bound', '-')} {_fx(low.get('limit'))}"
        L.append(f"| {corner} | {f} | {_fx(v.get('fail'))} | {' / '.join(v.get('why') or []) or '-'} "
                 f"| {lf} | {_fx(low.get('fail'))} | {' / '.join(low.get('why') or []) or '-'} |")
    L += ["", "The latches hold their state dynamically (in the holding phase the pull-ups are off "
          "and the high side floats; the sense pair's shared source node joins the two sides "
          "while both of its gates are high), so below some frequency the two sides of a latch "
          "drift together and the outputs lose their swing: the divider has a lowest "
          "frequency, like the thesis's TSPC stages. It is meant for the 4.8-5 GHz VCO band."]
    L += ["", "## Phase error, swing and energy against input frequency (schematic, nominal)", "",
          "| corner | f_in | passes | divides | I leads Q | phase error deg | swing V | energy per input cycle fJ |",
          "|---|---|---|---|---|---|---|---|"]
    for r in m["sweep"]:
        if r["swap"]:
            continue
        L.append(f"| {r['corner']} | {_fx(r['f_hz'])} | {'yes' if r['ok'] else 'no'} "
                 f"| {'yes' if r['divides'] else 'no'} "
                 f"| {'yes' if r['leads'] else 'no'} | {_g(r['error_deg'])} | {_g(r['swing_V'])} "
                 f"| {_g(r['energy_fJ'])} |")
    L += ["", "The nominal schematic is symmetric, so its phase error is the simulator's (the "
          "systematic error of the layout is measured on the extracted cell, once drawn).", "",
          "## The fault: CLK and CLKB swapped at the pins", "",
          "| corner | f_in | divides | I leads Q | phase error deg | I follows CLK | verdict |",
          "|---|---|---|---|---|---|---|"]
    for r in m["sweep"]:
        if not r["swap"]:
            continue
        L.append(f"| {r['corner']} | {_fx(r['f_hz'])} | {'yes' if r['divides'] else 'no'} "
                 f"| {'yes' if r['leads'] else 'no'} | {_g(r['error_deg'])} "
                 f"| {'falls' if r['edges_ok'] else 'rises'} "
                 f"| {'caught' if not r['edges_ok'] else 'NOT caught'} |")
    L += ["", "Swapping the clocks does not reverse I and Q in this circuit: which latch feeds "
          "which sets the order, and both latches move by half an input period together. What "
          "changes is the CLK edge each output follows (I after the CLK rises instead of the "
          "falls), which the bench's edge check and the Verilog model catch "
          "(`tests/test_iq.py`).", "",
          "## Against the thesis (another node: comparison only, never a pass mark)", "",
          "| quantity | thesis | here (schematic) |", "|---|---|---|"]
    typ48 = next((r for r in m["sweep"] if r["corner"] == "typ" and abs(r["f_hz"] - 4.8e9) < 1
                  and not r["swap"]), None)
    L += [f"| phase error of the nominal divider | 0.1 deg ({THESIS} line 534) | "
          f"{_g(typ48['error_deg']) if typ48 else '-'} deg at 4.8 GHz typ |",
          "| Monte Carlo sigma of the phase error | 0.7 deg post-layout (line 548) | "
          "`reports/montecarlo.md` |",
          f"| current of the I/Q divider | 350 uA (line 556) | "
          f"{_g(typ48['energy_fJ'] * 1e-15 * 4.8e9 / 1.2 * 1e6) if typ48 else '-'} uA at 4.8 GHz typ "
          "(cell supply) |",
          "| layout | 8 x 10.3 um (line 484) | not drawn yet |", ""]
    return "\n".join(L)


def _g(x):
    return "-" if x is None else f"{x:.3g}"
