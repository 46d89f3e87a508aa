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
    rises, as the model (`negedge CLK` -> I, `posedge CLK` -> Q) says (`edges_ok`).
The verdict `ok` is all four: divides, swing, order and edges. It is the one verdict fmax,
the Monte Carlo and the targets read, so a divider with CLK and CLKB swapped (I follows
the CLK rises) fails it.
fmax: the highest f at which the verdict passes (typ and slow), by the divider bench's
search (grid 0.5 .. 32 GHz doubling, 6 bisections of log f).

A run that ngspice aborts is tried again with the next integration method (METHODS); a
run that exceeds its time limit is a failed run, and no other method is tried.

The fault the edge term must catch (CLK and CLKB exchanged at the cell's pins) is no part
of this module: the tests plant it on a copy of the deck (tests/test_iq.py).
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
from .divider import (FMAX_GRID, STEPS, _integral, _swing, bisect_log, ceil3, crossings,
                      floor3)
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
TIMEOUT = 900               # s: a run that takes longer is a failed run


KIT_INVERTERS = (1, 2, 4, 8, 16)    # the kit's sg13g2_inv_<n>


def driver(size):
    """The kit inverter nearest (in log) to sg13g2_inv_4 x size: the clock drivers of a
    size-`size` divider (the kit has no inv_12: size 3 gets inv_16)."""
    return min(KIT_INVERTERS, key=lambda k: (abs(math.log(k / (DRIVE * size))), -k))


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
    seed: None = nominal models, else the kit's mismatch section with this seed."""
    corner: str
    freq: float
    roles: tuple
    seed: int = None
    cell: str = CELL
    netlist: str = ""       # an extracted netlist (its subcircuit named as the cell); "" = schematic
    drive: int = 4          # the clock drivers: kit sg13g2_inv_<drive>, two per clock phase
    l: float = LENGTH       # um, every device's gate length
    size: int = 1           # the generator size it was made at (for the reports)

    @staticmethod
    def of(cell, corner, freq, scale=1, **kw):
        if kw.get("netlist"):
            return Job.drawn(cell, corner, freq, **kw)
        return Job.scaled(cell, corner, freq, scale, **kw)

    @staticmethod
    def drawn(cell, corner, freq, netlist, **kw):
        """A drawn cell's Magic-extracted netlist (the record's own widths and fingers;
        its clock drivers sg13g2_inv_4 x its gate area over apc_iqdiv2's, rounded: a larger
        divider is driven by a larger buffer, as for the schematic sizes; the kit's nearest,
        `driver`)."""
        size = max(1, round(gate_area(cell) / gate_area(load_cell(CELL))))
        return Job(corner, float(freq), tuple((k, v["w"], v["nf"]) for k, v in sorted(cell.roles.items())),
                   cell=cell.name, netlist=str(netlist), drive=driver(size), size=size, **kw)

    @staticmethod
    def scaled(cell, corner, freq, scale=1, **kw):
        """The cell at generator size `scale` (W and L x sqrt(scale)), its clock drivers
        scaled with its clock load (sg13g2_inv_4 x scale: a larger divider is driven by a
        larger buffer, so that the clock edges stay alike)."""
        r = sized(cell.roles, scale)
        return Job(corner, float(freq), tuple((k, v["w"], v["nf"]) for k, v in sorted(r.items())),
                   cell=cell.name, drive=DRIVE * int(scale), l=length(scale), size=int(scale), **kw)


@dataclass
class Result:
    job: Job
    ok: bool = False            # divides, swing, I leads Q and the edges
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
    cell = load_cell(job.cell) if not job.netlist else None     # a sized variant has no cells/ file
    kit = kit_facts(job.corner)
    T = 1.0 / job.freq
    roles = {r: {"w": w, "nf": nf} for r, w, nf in job.roles}
    if job.netlist:
        net = Path(job.netlist).read_text()
        sub = job.cell
    else:
        net, sub = schematic(cell, roles, l=job.l), "iqdut"
    order = _ports(net, sub)
    nodes = {"VDD": "vdd", "VSS": "vss", "I": "i", "IB": "ib", "Q": "q", "QB": "qb",
             "CLK": "clk", "CLKB": "clkb"}
    instance = f"Xdut {' '.join(nodes[p.upper()] for p in order)} {sub}"
    section = kit["section"] if job.seed is None else mismatch_section(kit["section"])
    types = {d.name: d.type for d in cell.devices} if cell else {}
    draws = []
    if job.seed is not None and not job.netlist:
        draws = [(d.lower(), f"@n.xdut.x{d.lower()}.nsg13_lv_{types[d]}") for d in types]
    elif job.seed is not None:
        draws = [(d.lower(), f"@n.xdut.{d.lower()}.nsg13_lv_{t}") for d, t in _instances(net, sub)]
    cycles = SETTLE + 2 * PERIODS + 2
    delay = T / 4
    text = render("char_iq.sp.j2", title=f"{job.cell} I/Q divider", corner=kit, section=section,
                  seed=job.seed, nominal=nominal_cells(("sg13g2_inv_1", f"sg13g2_inv_{job.drive}")),
                  driver=f"apc_nom_sg13g2_inv_{job.drive}", netlist=net, freq=job.freq,
                  cycles=cycles, options=options, delay=delay, edge=EDGE, width=T / 2 - EDGE,
                  period=T, pins={"CLK": "clk", "CLKB": "clkb"}, instance=instance,
                  loads=["i", "ib", "q", "qb"], step=T / POINTS, stop=delay + cycles * T,
                  tmax=T / POINTS, data=str(data), draws=draws, params=PARAMS)
    return text


def _instances(netlist, sub):
    """(instance, nmos | pmos) of every transistor of subcircuit `sub` in a netlist."""
    out, inside = [], False
    for line in netlist.splitlines():
        parts = line.split()
        if not parts:
            continue
        if parts[0].lower() == ".subckt":
            inside = parts[1].lower() == sub.lower()
        elif parts[0].lower() == ".ends":
            inside = False
        elif inside and parts[0][0] in "xX":
            model = next((p for p in parts if p.startswith("sg13_lv_")), None)
            if model:
                out.append((parts[0], model.rsplit("_", 1)[1]))
    return out


def _ports(netlist, sub):
    for line in netlist.splitlines():
        parts = line.split()
        if len(parts) > 1 and parts[0].lower() == ".subckt" and parts[1].lower() == sub.lower():
            return parts[2:]
    raise NgspiceError(f"no .subckt {sub} in the netlist")


def _run(text):
    from .ngspice import SPICEINIT
    from ..kit import NAME, PDK_ROOT
    env = dict(os.environ, PDK=NAME, PDK_ROOT=str(PDK_ROOT))
    with tempfile.TemporaryDirectory(prefix="apc-iq.") as tmp:
        tmp = Path(tmp)
        (tmp / ".spiceinit").write_text(SPICEINIT.read_text() + "\nset num_threads=1\n")
        data = tmp / "wave.txt"
        (tmp / "deck.sp").write_text(text.replace("@DATA@", str(data)))
        run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp, env=env,
                             capture_output=True, text=True, timeout=TIMEOUT)
        if run.returncode != 0:
            raise NgspiceError(f"ngspice exited {run.returncode}\n{run.stdout[-2000:]}")
        names = data.read_text().split("\n", 1)[0].split()
        raw = np.loadtxt(data, skiprows=1)
    return parse(run.stdout), {n.lower(): raw[:, i] for i, n in enumerate(names)}


def simulate(job):
    """One run -> Result (a run ngspice cannot finish is a failure, its message in why).
    A run that ngspice aborts is tried with the next of METHODS; a time-out is a failed
    run at once (no other method). A deck that cannot be written (no such subcircuit, a
    patch that does not apply) raises: that is a broken bench, not a failing circuit."""
    errors = []
    for options in METHODS:
        text = deck(job, "@DATA@", options)
        try:
            points, cols = _run(text)
        except subprocess.TimeoutExpired as e:
            errors.append(f"{options}: timed out after {e.timeout} s (a failed run; no "
                          "other method tried)")
            break
        except (NgspiceError, OSError, ValueError) as e:
            lines = str(e).splitlines() or [repr(e)]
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
    """For each time, the CLK edge ("rise" / "fall") last before it ("none" when no CLK
    edge comes before it: that follows neither, and fails the edge check)."""
    out = []
    for t in times:
        r = rises[rises < t]
        f = falls[falls < t]
        out.append("none" if not len(r) and not len(f) else
                   "rise" if len(r) and (not len(f) or r[-1] > f[-1]) else "fall")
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
    res.ok = res.divides and res.swing_ok and res.leads and res.edges_ok
    res.energy = -vdd * _integral(t, cols["i(vvdd)"], t0, t1) / N
    return res




# --------------------------------------------------------------------------- sweeps

FREQS = (1e9, 2e9, 3e9, 3.5e9, 4e9, 4.8e9, 5e9, 6e9, 7e9)     # phase error and swing against f_in
PROOF = {"typ_1p20V_25C": 4.8e9, "slow_1p08V_125C": 3.5e9}   # the division proofs (the tests plant their faults there too)


def find_band(cell, corner, executor=None, scale=1, netlist=""):
    """The band where the divider passes, by divider.find_fmax's grid and steps: the grid
    FMAX_GRID (0.5 .. 32 GHz, doubling) all at once; from the first passing grid point up
    the run of passing points; STEPS["fmax"] bisections of log f between its last point
    and the next (fmax, rounded down to 3 digits) and as many between its first point and
    the one below (the lowest passing frequency, rounded up: the latches hold their state
    dynamically, so the divider also has a lower limit)."""
    from .jobs import run_jobs
    grid = run_jobs(simulate, [Job.of(cell, corner, f, scale, netlist=netlist) for f in FMAX_GRID],
                    executor, progress=False)
    res = [r.ok for r in grid]
    if True not in res:
        return {"f": None, "bound": "none", "low": None}

    def trial(f):
        r = simulate(Job.of(cell, corner, f, scale, netlist=netlist))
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


def sweep(cell, executor=None, netlist=""):
    """Phase error, swing and energy against f_in at typ and slow: [Result]."""
    from .jobs import run_jobs
    jobs = [Job.of(cell, c, f, netlist=netlist) for c in CORNERS for f in FREQS]
    return run_jobs(simulate, jobs, executor, label="iq sweep")


# --------------------------------------------------------------------------- report

REPORT = Path(__file__).resolve().parents[2] / "reports" / "iq.md"
FIGURES = REPORT.with_suffix(".json")
THESIS = "*Design of Low power Dividers for a Bluetooth Frequency Synthesizer*"


def _c(corner):
    return corner.split("_")[0]


def _fx(x):
    return "-" if x is None else f"{x / 1e9:.3g} GHz"


def measure(executor=None, netlist=""):
    """fmax at typ and slow and the sweep against f_in, on the schematic or (netlist) the
    extracted cell: a plain dict (iq.json "schematic" / "extracted"). The proof points
    (`proof_hz`) are where the cell divides: PROOF, or 0.8 x the corner's fmax where that
    is lower; the extracted cell is run there too (its systematic error; the tests plant
    their faults there)."""
    cell = load_cell(CELL)
    fmax = {_c(c): find_band(cell, c, executor, netlist=netlist) for c in CORNERS}
    proof = {}
    for c, f in PROOF.items():
        top = fmax[_c(c)].get("pass")
        proof[c] = f if top is None or top >= f else round(0.8 * top, -7)
    runs = sweep(cell, executor, netlist)
    rows = [{"corner": _c(r.job.corner), "f_hz": r.job.freq, "ok": r.ok,
             "divides": r.divides, "leads": r.leads, "edges_ok": r.edges_ok,
             "phase_deg": _r6(r.phase), "error_deg": _r6(r.error), "swing_V": _r6(r.swing),
             "energy_fJ": _r6(r.energy * 1e15), "why": r.why[:2]} for r in runs]
    if netlist:                       # the proof points
        good = run_jobs_plain([Job.of(cell, c, f, netlist=netlist) for c, f in proof.items()], executor)
        rows += [{"corner": _c(r.job.corner), "f_hz": r.job.freq, "proof": True,
                  "ok": r.ok, "divides": r.divides, "leads": r.leads, "edges_ok": r.edges_ok,
                  "phase_deg": _r6(r.phase), "error_deg": _r6(r.error), "swing_V": _r6(r.swing),
                  "energy_fJ": _r6(r.energy * 1e15), "why": r.why[:2]} for r in good]
    roles = {r: dict(v) for r, v in cell.roles.items()}
    out = {}
    if netlist:     # the layout's systematic I-to-Q error: the nominal cell at its proof points
        out["systematic_deg"] = systematic(rows)
    return {**out, "netlist": "Magic-extracted" if netlist else "schematic", "roles": roles, "l_um": LENGTH,
            "gate_area_um2": round(gate_area(cell), 4), "proof_hz": {_c(c): f for c, f in proof.items()},
            "fmax": {k: {"f": v["f"], "pass": v.get("pass"), "fail": v.get("fail"),
                         "bound": v.get("bound"), "limit": v.get("limit"), "why": v.get("why", []),
                         "low": v.get("low"), "grid": v.get("grid")} for k, v in fmax.items()},
            "sweep": rows}


def systematic(rows):
    """{corner: |I-to-Q phase error| in degrees} of the nominal cell at the corner's proof
    point: what the drawing adds, since the
    schematic's is below 0.01 degree (target iq-systematic). A corner whose proof run has
    no phase error (it does not divide) is None there, never left out."""
    return {r["corner"]: None if r["error_deg"] is None else abs(r["error_deg"])
            for r in rows if r.get("proof")}


def library_checks(build_dir):
    """Every library check of the drawn sizes (apportion.library.verify_cell: kit DRC, kit
    LVS, ring, layers, pins on tracks, XOR against the kit, the mirror check): the cells
    are drafts, so `make`'s reports/cells.md does not hold them yet."""
    from ..library import verify_cell
    from ..netlist import cdl
    from .montecarlo import IQ_SIZES, prepare
    out = {}
    names = list(IQ_SIZES.values())
    prepare(build_dir, names)
    (Path(build_dir) / "cdl").mkdir(parents=True, exist_ok=True)
    for name in names:
        cell = load_cell(name)
        (Path(build_dir) / "cdl" / f"{name}.cdl").write_text(cdl(cell))
        r = verify_cell(cell, build_dir)
        out[name] = {k: r[k] for k in ("drc_errors", "drc_rules", "lvs", "ring", "layers", "pins",
                                       "kit_equal", "width", "mirror", "mirror_pairs")}
    return out


def run_jobs_plain(jobs, executor=None):
    from .jobs import run_jobs
    return run_jobs(simulate, jobs, executor, progress=False)


def write_report(executor=None, path=REPORT, build_dir=None):
    import json
    from .montecarlo import prepare
    from ..build import BUILD
    from .. import runs
    run = runs.record("make montecarlo --part iq", "typ, slow")     # the tree it starts on
    build_dir = prepare(build_dir or BUILD / "mc", [CELL])
    cell = load_cell(CELL)
    net = build_dir / "pex" / f"{CELL}.spice"
    data = {"cell": CELL, "schematic": measure(executor),
            "extracted": measure(executor, netlist=str(net))}
    from ..layout import plan
    from ..symmetry import pair_capacitance
    data["extracted"]["width_um"] = plan(cell).width
    data["extracted"]["pairs_fF"] = {f"{a}/{b}": list(v) for (a, b), v in
                                     pair_capacitance(cell, build_dir / "gds" / f"{CELL}.gds").items()}
    data["extracted"]["netlist_file"] = f"build/mc/pex/{CELL}.spice"
    data["checks"] = library_checks(build_dir)
    data["run"] = run
    Path(path).with_suffix(".json").write_text(json.dumps(data, indent=1, sort_keys=True) + "\n")
    Path(path).write_text(report_text(data))
    return data


def _fmax_rows(m):
    out = []
    for corner in sorted(m["fmax"], key=[_c(c) for c in CORNERS].index):   # typ, slow
        v = m["fmax"][corner]
        f = _fx(v["f"]) if v["f"] else f"{v.get('bound')} {_fx(v.get('limit'))}"
        low = v.get("low") or {}
        lf = _fx(low.get("f")) if low.get("f") else f"{low.get('bound', '-')} {_fx(low.get('limit'))}"
        out.append(f"| {corner} | {f} | {_fx(v.get('fail'))} | {' / '.join(v.get('why') or []) or '-'} "
                   f"| {lf} | {_fx(low.get('fail'))} | {' / '.join(low.get('why') or []) or '-'} |")
    return out


def _sweep_rows(m):
    out = []
    for r in m["sweep"]:
        if r.get("proof"):
            continue
        out.append(f"| {r['corner']} | {_fx(r['f_hz'])} | {'yes' if r['ok'] else 'no'} "
                   f"| {'yes' if r['divides'] else 'no'} | {'yes' if r['leads'] else 'no'} "
                   f"| {_g(r['error_deg'])} | {_g(r['swing_V'])} | {_g(r['energy_fJ'])} |")
    return out


FMAX_HEAD = ["| corner | fmax | first failing point above | what fails there | lowest passing f | "
             "first failing point below | what fails there |", "|---|---|---|---|---|---|---|"]
SWEEP_HEAD = ["| corner | f_in | passes | divides | I leads Q | phase error deg | swing V | "
              "energy per input cycle fJ |", "|---|---|---|---|---|---|---|---|"]


def report_text(data):
    m, x = data["schematic"], data.get("extracted")
    cell = load_cell(CELL)
    from .. import runs
    if not data.get("run"):
        raise ValueError("iq.json: no run recorded")
    L = ["# I/Q 1:2 divider (apc_iqdiv2): circuit, sizing, phase error and swing", "",
         runs.line(data["run"]), "",
         "Generated by `apportion.characterize.iq.write_report` (`make montecarlo`); do not "
         "edit. Figures also in `reports/iq.json`. The I/Q targets of `targets.yaml` are judged on the "
         "**Magic-extracted** netlist of the drawn cell (`iq.json` `extracted`); the schematic "
         "of the same parameter set is shown beside it for what the wiring costs.", "",
         "## Circuit", "",
         f"The thesis ({THESIS}), chapter 4, 4.2 (lines 432-446): two identical latches in master-slave "
         "with negative feedback, one clocked on CLK, one on CLKB (`topologies/iq_div2.yaml`). "
         "Each latch: two sense devices on one source node with an nMOS switch under them "
         "(gated by the latch's clock), a cross-coupled pair of hold devices with its own nMOS "
         "switch (gated by the other clock), two pMOS pull-ups gated by the other clock (on, "
         "low impedance, while the latch samples; off while it holds: thesis lines 437-441). "
         "Latch A samples while CLK = 0 (I <- QB), latch B while CLK = 1 (Q <- I), so I "
         "toggles after each CLK fall and Q copies it after each CLK rise: I leads Q by a "
         "quarter of the output period.", "",
         "| role | devices | w per finger um | fingers | W um | L um |", "|---|---|---|---|---|---|"]
    # rows in the topology's order of roles and mirror pairs, sizes in name order: never
    # the order of iq.json's keys (written sorted), so the report reads the same from it
    for role in sorted(m["roles"], key=list(cell.roles).index):
        v = m["roles"][role]
        devs = [d.name for d in cell.devices if d.role == role]
        L.append(f"| {role} | {', '.join(devs)} | {v['w']} | {v['nf']} | {v['w'] * v['nf']:.3g} "
                 f"| {m['l_um']} |")
    L += ["", f"Total gate area {m['gate_area_um2']} um2 (16 devices). Widths chosen by simulation "
          "on the extracted netlist: `design/iq/sizing.md`.", ""]
    if x:
        L += ["## Layout", "",
              f"Drawn by the one layout engine, mirror-symmetric (`mirror:` in the topology): "
              f"{x['width_um']} um wide, one row. Latch B is latch A's mirror image device for "
              "device; `apportion/symmetry.py` holds the device layers to an exact mirror image "
              "and each net pair's extracted C within 15 %. The feedback is twisted (latch A "
              "senses Q/QB, latch B senses I/IB), so the output nets' wiring cannot be an exact "
              "image; Magic-extracted C of the pairs (fF):", "",
              "| pair | C | C image | apart |", "|---|---|---|---|"]
        order = [f"{a}/{b}" for a, b in cell.mirror_nets]
        for k in sorted(x["pairs_fF"], key=order.index):
            a, b, d = x["pairs_fF"][k]
            L.append(f"| {k} | {a} | {b} | {100 * d:.1f} % |")
        L += [""]
    if data.get("checks"):
        L += ["Library checks of the drawn sizes (`apportion.library.verify_cell`; drafts, so "
              "not in `reports/cells.md`):", "",
              "| cell | width um | kit DRC | kit LVS | ring | pins | XOR vs kit | mirror check |",
              "|---|---|---|---|---|---|---|---|"]
        for name in sorted(data["checks"]):
            r = data["checks"][name]
            L.append(f"| {name} | {r['width']} | {r['drc_errors']} | {r['lvs']} | {r['ring']} "
                     f"| {r['pins']} | {'equal to ' + ', '.join(r['kit_equal']) if r['kit_equal'] else 'no kit cell equal'} "
                     f"| {r['mirror']} |")
        L += [""]
    L += ["## Bench", "",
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
          "- Passes (`ok`, the verdict): divides, swing, I leads Q and the edges.",
          "- fmax: the divider bench's search (0.5 .. 32 GHz doubling, 6 bisections of log f) "
          "on the verdict.",
          "- A run that ngspice aborts is repeated with the next integration method; a run "
          "that exceeds its time limit is a failed run (no other method tried).", ""]
    for label, d in (("extracted", x), ("schematic", m)):
        if not d:
            continue
        L += [f"## fmax and the lowest frequency ({label})", ""] + FMAX_HEAD + _fmax_rows(d) + [""]
    L += ["The latches hold their state dynamically (in the holding phase the pull-ups are off "
          "and the high side floats), so below some frequency the outputs lose their swing: "
          "the divider has a lowest frequency, like the thesis's TSPC stages.", ""]
    for label, d in (("extracted", x), ("schematic", m)):
        if not d:
            continue
        L += [f"## Phase error, swing and energy against input frequency ({label}, nominal)", ""]
        L += SWEEP_HEAD + _sweep_rows(d) + [""]
    if x:
        typ = [r for r in x["sweep"] if r["corner"] == "typ" and r["ok"] and not r.get("proof")]
        if typ:
            L += ["The nominal extracted cell's phase error is the layout's systematic error "
                  "(the schematic's is the simulator's, below 0.01 deg): "
                  + ", ".join(f"{_g(r['error_deg'])} deg at {_fx(r['f_hz'])}" for r in typ)
                  + " (typ, where it divides). It comes from the extracted capacitors' "
                  "departure from the circuit's quadrature symmetry (latch A -> latch B with "
                  "I -> Q -> IB -> QB, a 4-cycle that no mirror realises), not from the pairs' "
                  "total C: averaged over that symmetry the capacitors leave no error, and "
                  "equalising each pair's total C does not remove it (`design/iq/coupling.py`, "
                  "`design/iq/sizing.md`).", ""]
    L += ["## The fault: CLK and CLKB swapped at the pins", "",
          "Not run here: `tests/test_iq.py` plants it on a copy of the deck (CLK and CLKB "
          "exchanged on the cell's card) and runs it on the schematic and the extracted cell "
          "at typ and slow, at the proof points (`iq.json` `proof_hz`). Swapping the clocks "
          "does not reverse I and Q in this circuit: which latch feeds which sets the order, "
          "and both latches move by half an input period together. What changes is the CLK "
          "edge each output follows (I after the CLK rises instead of the falls), which the "
          "verdict's edge term and the Verilog model catch: the swapped cell divides with I "
          "leading Q and still fails `ok`, the one verdict fmax, the Monte Carlo and the "
          "targets read.", "",
          "## Against the thesis (another node: comparison only, never a pass mark)", "",
          "| quantity | thesis | here |", "|---|---|---|"]
    ref = x or m
    rows = [r for r in ref["sweep"] if r["corner"] == "typ" and r["ok"] and not r.get("proof")]
    top = max(rows, key=lambda r: r["f_hz"]) if rows else None
    L += [f"| phase error of the nominal divider | 0.1 deg (thesis 7.2.1, line 534) | "
          f"{_g(top['error_deg']) if top else '-'} deg at {_fx(top['f_hz']) if top else '-'} typ "
          f"({ref['netlist']}) |",
          "| Monte Carlo sigma of the phase error | 0.7 deg post-layout (thesis 7.2.3, line 548) | "
          "`reports/montecarlo.md` |",
          f"| current of the I/Q divider | 350 uA (thesis 7.3, line 556) | "
          f"{_g(top['energy_fJ'] * 1e-15 * top['f_hz'] / 1.2 * 1e6) if top else '-'} uA at "
          f"{_fx(top['f_hz']) if top else '-'} typ (cell supply) |",
          f"| layout | 8 x 10.3 um (thesis 6.2, line 484) | {x['width_um'] if x else '-'} x 5.04 um |", ""]
    return "\n".join(L)


def _g(x):
    return "-" if x is None else f"{x:.3g}"
