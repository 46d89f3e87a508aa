"""Division proofs of the routed multi-modulus divider after extraction (apc_mmd).

Extraction (`extract_design`): Magic, with the cells' own script (apportion.extract), on
the merged GDS of the flow with every routed net's name as a label on its wire (the copy
mmd.build writes for its C figures), finished as a cell's netlist is (finish_netlist:
devices and capacitors sorted) into build/pex/apc_mmd.spice, the ports P[i] renamed P<i>
(plain SPICE node names). Checked before any run: its ports are the design's, every
bulk is VSS or VDD, and it holds as many transistors as its cells (mmd.cells_area_and_devices).

The bench (`deck`): the divider bench's deck (templates/char_divider.sp.j2, the deck of
apportion.characterize.divider): the input clock an ideal pulse shaped by two kit
sg13g2_inv_4, the divider on its own supply, OUT loaded by a kit sg13g2_inv_1 and 2 fF,
the largest step T / POINTS; P<i> held at the word's bits. Two things differ, each
measured on this netlist:
- every latch of the static 2/3 cells and of the 14/15 macro starts at register 0 (its
  pair .ic, divider.latch_pairs under each instance's name in the flat netlist), as the
  divider bench's mixed chain does (divider.latch_states says why: a free latch has a
  metastable DC solution); without it the operating point failed (gmin and source
  stepping, "timestep too small");
- the integration options are `method=gear rshunt=1e15`, the divider bench's third option
  alone: the fill cells beside the macro have NWell islands that no tie reaches, nodes
  with capacitors only, on which the operating point is singular without a DC path.
  1e15 ohm carries 1.2 fA at VDD.

Count (`analyse`): t_k the k-th rising VDD/2 crossing of CLK; each OUT edge (rising and
falling VDD/2 crossings) is given the number of CLK rises before it (its input cycle).
The first SETTLE input cycles are not judged; from the first rising OUT edge after them
(the end of a division cycle: every stage then starts its cycle as in the steady state),
COUNT (or the job's `periods`) output periods are counted: each must hold exactly N =
224 + word CLK rises; a run whose OUT has fewer rising edges there fails ("k of n
periods").
Swing: OUT reaches >= HIGH x VDD and <= LOW x VDD in every counted period (the divider
bench's bands).
Model (`model_edges`): the same netlist in Icarus (mmd.testbench: every state reg 0, the
same word), run for the same number of input cycles; its OUT edges (rising and falling,
each at its input cycle) from the model's first rising edge after SETTLE. The
spice edges from the first counted rise must equal the model's edge for edge: the same
kind at the same input cycle counted from that rise, over the counted periods.
A run ngspice cannot finish (an abort, a time-out) is a failed proof, never a skipped one.

Jobs: each proof is one ProofJob, run by run_proof on the project's job runner
(apportion.characterize.jobs.run_jobs: a local process pool, one ngspice thread each, or
a Dask executor); its result records the simulated time and the ngspice CPU time
(getrusage of the worker's children around the run).
"""
import json
import re
import resource
import subprocess
import tempfile
import time
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np

from . import mmd, runs
from .build import BUILD
from .cells import load_cell
from .characterize import divider
from .characterize.corners import kit_facts
from .characterize.decks import render
from .characterize.ngspice import NgspiceError, run_deck
from .kit import STDCELL_SPICE as KIT_SPICE

CORNERS = {"typ": "typ_1p20V_25C", "slow": "slow_1p08V_125C"}
# The stated input frequency of the ratio proofs: below where the chain stops. Measured
# on the extracted netlist over 100 input cycles (word 0): at typ every stage toggles at
# 3 GHz, and at 4 GHz stage 1's OUT swings to 1.01 V only and stage 2 stops; at slow every
# stage toggles at 2 GHz, stage 2's OUT reaching 1.0 V of 1.08 V. The divider's fmax is
# the search of proof.mmd-fmax, not these.
FREQ = {"typ": 2.5e9, "slow": 1.6e9}
WORDS = {"224": 0, "240": 16, "248": 24, "255": 31}
SETTLE = 32                               # input cycles not judged
COUNT = 4                                 # output periods counted (make); CI counts 2
OPTIONS = "method=gear rshunt=1e15"
TIMEOUT = 4 * 3600                        # s: a run that takes longer has failed
NETLIST_NAME = f"{mmd.DESIGN}.spice"


class ProofError(RuntimeError):
    """The extracted netlist or the proof's inputs are wrong (not a failing divider)."""


# --------------------------------------------------------------------------- extraction

def netlist_path(build_dir=BUILD):
    return Path(build_dir) / "pex" / NETLIST_NAME


def extract_design(labelled_gds, build_dir=BUILD):
    """The flat netlist of the labelled merged GDS (see the module doc) into
    build_dir/pex/apc_mmd.spice; returns its path. Raises ProofError when it is wrong."""
    from .extract import finish_netlist, parse_netlist, run_magic
    out = netlist_path(build_dir)
    out.parent.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory(prefix="apc_mmd.pex.", dir=out.parent) as tmp:
        text = finish_netlist(run_magic(Path(labelled_gds).resolve(), mmd.DESIGN, tmp),
                              mmd.DESIGN, source=f"the merged GDS of {mmd.DESIGN}, nets labelled")
        text = re.sub(r"\bP\[(\d)\]", r"P\1", text)
        problems = netlist_problems(text)
        if problems:
            raise ProofError(f"{mmd.DESIGN}: extracted netlist is wrong: " + "; ".join(problems))
        out.write_text(text)
    return out


def netlist_problems(text):
    """Problems of the extracted design netlist: ports, bulks, transistor count."""
    from .extract import parse_netlist
    net = parse_netlist(text)
    want = {"CLK", "OUT", "VDD", "VSS"} | {f"P{i}" for i in range(5)}
    problems = []
    if set(net.ports) != want:
        problems.append(f"ports {sorted(net.ports)} != {sorted(want)}")
    bad = sorted({d.b for d in net.devices} - {"VDD", "VSS"})
    if bad:
        problems.append(f"bulks {bad} are not VDD/VSS")
    cells = mmd.cells_area_and_devices(mmd.NETLIST)[1]
    if len(net.devices) != cells:
        problems.append(f"{len(net.devices)} transistors extracted, the cells hold {cells}")
    return problems


def latch_ic(text, vdd, build_dir=BUILD):
    """[(node, volts)]: every latch pair of every static 2/3 cell and 14/15 macro instance
    of the flat netlist at register 0 (low node 0 V, high node VDD), from the cells' own
    extracted names (divider.extracted_names: build_dir/pex/<cell>.spice) under the
    instance prefix Magic gives (<cell>_<k>/). A node not in the netlist is an error."""
    nodes = set(re.findall(r"\S+", text))
    out = []
    for cell in ("apc_static23", "apc_div1415"):
        prefixes = sorted(set(re.findall(rf"\b({cell}_\d+)/", text)))
        if not prefixes:
            raise ProofError(f"no instance of {cell} in the extracted netlist")
        names = divider.extracted_names(cell, build_dir)
        for low, high in divider.latch_pairs(load_cell(cell)):
            for pre in prefixes:
                for net, volts in ((low, 0.0), (high, vdd)):
                    node = f"{pre}/{names.get(net, net)}"
                    if node not in nodes:
                        raise ProofError(f"latch node {node} ({cell} {net}) not in the netlist")
                    out.append((f"xdut.{node}".lower(), volts))
    return out


# --------------------------------------------------------------------------- jobs

@dataclass(frozen=True)
class ProofJob:
    word: int
    corner: str                 # "typ" or "slow"
    freq: float
    periods: int = COUNT
    netlist: str = ""           # the extracted netlist (default build/pex/apc_mmd.spice)
    build_dir: str = str(BUILD)

    @property
    def ratio(self):
        return mmd.ratio(self.word)

    @property
    def settle(self):
        return SETTLE

    @property
    def cycles(self):
        """Input cycles simulated: settling, one period's room for the first counted edge
        to come, the counted periods, and 2."""
        return self.settle + (self.periods + 1) * self.ratio + 2

    @property
    def name(self):
        return f"N={self.ratio} {self.corner} {self.freq / 1e9:g} GHz"


def deck(job, data, text=None):
    """The deck of one proof (module doc)."""
    kit = kit_facts(CORNERS[job.corner])
    vdd, T = kit["vdd"], 1.0 / job.freq
    net = Path(job.netlist or netlist_path(job.build_dir))
    text = net.read_text() if text is None else text
    ports = re.search(r"^\.subckt\s+\S+\s+(.*)$", text, re.M | re.I).group(1).split()
    conn = {"CLK": "clk", "OUT": "out", "VDD": "vdd", "VSS": "vss"}
    conn.update({f"P{i}": f"p{i}" for i in range(5)})
    body = [f"Xdut {' '.join(conn[p] for p in ports)} {mmd.DESIGN}"]
    body += [f"Vp{i} p{i} vss {((job.word >> i) & 1) * vdd:.6g}" for i in range(5)]
    delay = T / 4
    return render("char_divider.sp.j2", title=f"{mmd.DESIGN} {job.name}: division proof",
                  corner=kit, freq=job.freq, cycles=job.cycles, kit_spice=str(KIT_SPICE),
                  netlists=[str(net.resolve())], delay=delay, edge=divider.EDGE,
                  width=T / 2 - divider.EDGE, period=T, body=body, loads=["out"],
                  step=T / divider.POINTS, stop=delay + job.cycles * T,
                  tmax=T / divider.POINTS, data=str(data), probes=["out"],
                  initial=latch_ic(text, vdd, job.build_dir), options=OPTIONS)


def edges(t, clk, out, vdd):
    """([(input cycle, "r"|"f")] of OUT's VDD/2 crossings in time order, each with the
    number of CLK rises before it; [their times])."""
    rises = divider.crossings(t, clk, vdd / 2)
    up = divider.crossings(t, out, vdd / 2)
    down = divider.crossings(t, out, vdd / 2, rising=False)
    marks = sorted([(x, "r") for x in up] + [(x, "f") for x in down])
    return ([(int(np.searchsorted(rises, x)), kind) for x, kind in marks],
            [x for x, _ in marks])


def counted(marks, settle, periods):
    """The edges from the first rising edge at or after input cycle `settle`, up to the
    rising edge that ends the `periods`-th period (fewer when OUT stops): (edges, [period
    lengths in input cycles])."""
    ups = [k for k, (c, kind) in enumerate(marks) if kind == "r" and c >= settle]
    if not ups:
        return [], []
    first = ups[0]
    ends = ups[1:periods + 1]
    last = ends[-1] if ends else first
    window = marks[first:last + 1]
    rises = [marks[k][0] for k in [first] + ends]
    return window, [b - a for a, b in zip(rises, rises[1:])]


def model_edges(word, cycles, netlist=mmd.NETLIST, models=mmd.MODELS):
    """[(input cycle, "r"|"f")] of OUT in the Icarus run of the netlist (mmd.testbench,
    every state reg 0) for `cycles` input cycles."""
    return mmd.output_edges(mmd.icarus(netlist, models, cycles, [word])[word])


def aligned(window):
    """Edges counted from the window's first (rising) edge."""
    if not window:
        return []
    c0 = window[0][0]
    return [(c - c0, k) for c, k in window]


@dataclass
class ProofResult:
    job: dict
    ok: bool = False
    periods: list = field(default_factory=list)      # counted, in input cycles
    model_periods: list = field(default_factory=list)
    model_equal: bool = False
    swing_ok: bool = False
    why: list = field(default_factory=list)
    sim_ns: float = 0.0                              # simulated time
    cpu_s: float = 0.0                               # ngspice CPU time
    first_counted_cycle: int = -1
    inputs: str = ""                                 # job_inputs: what it was computed from


def analyse(job, cols, model=None):
    """The verdict of one proof run from its waveforms {name: array} (module doc)."""
    vdd = kit_facts(CORNERS[job.corner])["vdd"]
    missing = [c for c in ("time", "v(clk)", "v(out)") if c not in cols]
    if missing:
        raise ProofError(f"{job.name}: no {', '.join(missing)} in the waveforms")
    t, clk, out = cols["time"], cols["v(clk)"], cols["v(out)"]
    res = ProofResult(asdict(job), sim_ns=float(t[-1]) * 1e9)
    marks, when = edges(t, clk, out, vdd)
    window, periods = counted(marks, job.settle, job.periods)
    res.periods = periods
    res.first_counted_cycle = window[0][0] if window else -1
    if len(periods) < job.periods:
        res.why.append(f"{len(periods)} of {job.periods} output periods after cycle {job.settle}")
    wrong = [p for p in periods if p != job.ratio]
    if wrong:
        res.why.append(f"periods {periods}, want {job.ratio}")
    # swing over each counted period: between its two rising crossings
    start = next((k for k, (c, kind) in enumerate(marks) if kind == "r" and c >= job.settle), None)
    times = [] if start is None else [when[k] for k in range(start, len(marks))
                                      if marks[k][1] == "r"][:len(periods) + 1]
    short = 0
    for a, b in zip(times, times[1:]):
        m = (t >= a) & (t <= b)
        if out[m].max() < divider.HIGH * vdd or out[m].min() > divider.LOW * vdd:
            short += 1
    res.swing_ok = bool(periods) and short == 0
    if short:
        res.why.append(f"{short} of {len(periods)} periods do not swing to the "
                       f"{divider.LOW:.0%}/{divider.HIGH:.0%} VDD bands")
    # the model, edge for edge
    m_marks = model if model is not None else model_edges(job.word, job.cycles)
    m_window, m_periods = counted(m_marks, job.settle, job.periods)
    res.model_periods = m_periods
    res.model_equal = bool(window) and aligned(window) == aligned(m_window)
    if not res.model_equal:
        res.why.append(f"OUT edges differ from the model's: spice {aligned(window)[:6]}..., "
                       f"model {aligned(m_window)[:6]}...")
    res.ok = not res.why and res.swing_ok and res.model_equal and len(periods) == job.periods
    return res


def run_proof(job, text=None, keep=None):
    """One proof: ngspice on the deck, then analyse. A run ngspice cannot finish is a
    failed proof (its message in `why`). text: the netlist text to use instead of the
    job's file (a copy the tests patch); keep: a folder to copy the waveforms into."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.monotonic()
    with tempfile.TemporaryDirectory(prefix="apc-mmd-proof.") as tmp:
        data = Path(tmp) / "wave.txt"
        try:
            if text is not None:
                net = Path(tmp) / NETLIST_NAME
                net.write_text(text)
                job = ProofJob(**{**asdict(job), "netlist": str(net)})
            run_deck(deck(job, data), f"mmd.{job.corner}.{job.word}", timeout=TIMEOUT)
            if keep:
                Path(keep).mkdir(parents=True, exist_ok=True)
                (Path(keep) / f"{job.corner}_{job.word}.txt").write_bytes(data.read_bytes())
            raw = np.loadtxt(data, skiprows=1)
            names = data.read_text().split("\n", 1)[0].split()
            cols = {n.lower(): raw[:, i] for i, n in enumerate(names)}
        except subprocess.TimeoutExpired as e:
            cols, err = None, f"timed out after {e.timeout} s (a failed proof)"
        except (NgspiceError, OSError, ValueError) as e:
            cols, err = None, "simulation failed: " + (str(e).splitlines() or [repr(e)])[0][:300]
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    if cols is None:
        res = ProofResult(asdict(job), why=[err])
    else:
        res = analyse(job, cols)
    res.cpu_s = round((after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime), 1)
    res.job["wall_s"] = round(time.monotonic() - start, 1)
    return res


def job_inputs(job):
    """The hash of what a proof is computed from: the extracted netlist, the deck
    template, the design's netlist and the library's models (the Icarus side), the job.
    This module's code is not in it (as for every committed row: miss.code-not-hashed):
    after a change to it, `--full`."""
    import hashlib
    from .template import ROOT
    h = hashlib.sha256()
    for path in (Path(job.netlist or netlist_path(job.build_dir)), ROOT / "templates" / "char_divider.sp.j2",
                 mmd.NETLIST, mmd.MODELS):
        h.update(path.read_bytes())
    h.update(json.dumps({k: v for k, v in asdict(job).items() if k not in ("netlist", "build_dir")},
                        sort_keys=True).encode())
    return h.hexdigest()[:16]


def _run_kept(job):
    """run_proof with the waveforms kept in build_dir/mmd_proofs/ (never committed)."""
    return run_proof(job, keep=Path(job.build_dir) / "mmd_proofs")


def proof_jobs(build_dir=BUILD):
    """The full set (make mmd-proofs): every ratio of WORDS at typ and slow."""
    return [ProofJob(word, corner, FREQ[corner], build_dir=str(build_dir))
            for corner in CORNERS for word in WORDS.values()]


def prepare(build_dir=BUILD, labelled=None):
    """The extracted netlist and the cells' own extractions the latch names come from.
    labelled: the merged GDS with its nets labelled that mmd.build wrote (MmdResult.labelled;
    default, where `make mmd` puts it: build_dir/flow/check/apc_mmd/pex/)."""
    from .extract import extract_cell
    build_dir = Path(build_dir)
    for cell in ("apc_static23", "apc_div1415"):
        extract_cell(load_cell(cell), build_dir)
    labelled = Path(labelled or build_dir / "flow" / "check" / mmd.DESIGN / "pex" / f"{mmd.DESIGN}.gds")
    if not labelled.exists():
        raise ProofError(f"{labelled} missing: run `make mmd` first")
    return extract_design(labelled, build_dir)


# --------------------------------------------------------------------------- fmax

# The divider bench's search (divider.find_fmax): the grid all at once, then bisections of
# log f between the last point of the passing run from the first and the first failing
# one, the figure rounded down to 3 digits. The grid is the design's own, around where the
# 100-cycle runs put the chain's limit (FREQ's comment), not the bench's 0.5..32 GHz
# doubling: a run of this design costs 14 to 26 CPU-minutes whatever its frequency, and
# the bisections run one after another. Three bisections of the widest interval (3/2.5
# GHz) leave 2.3 % between the passing and the failing frequency; the bench's six of a
# doubling, 1.1 %. Each run is judged by the proofs' criterion over FMAX_PERIODS periods.
FMAX_GRID = {"typ": (2.5e9, 3.0e9, 3.5e9, 4.0e9), "slow": (1.6e9, 2.0e9, 2.5e9, 3.0e9)}
FMAX_STEPS = 3
FMAX_PERIODS = 2
FMAX_WORDS = (0, 31)


def find_fmax(searches, build_dir=BUILD, executor=None, progress=None, runner=None):
    """{(word, corner): {"f", "pass", "fail", "grid", "above"} or {"f": None, "bound"}}
    for the (word, corner) pairs of `searches`: every grid point of every search as one
    job list, then FMAX_STEPS rounds of one bisection job per open search. runner: the
    job function (default: run_proof, waveforms kept in build_dir/mmd_fmax/)."""
    from .characterize.jobs import run_jobs
    say = progress or (lambda *_: None)
    runner = runner or _run_kept_fmax

    def jobs(points):
        return [ProofJob(w, c, f, periods=FMAX_PERIODS, build_dir=str(build_dir))
                for (w, c), f in points]

    grid_points = [((w, c), f) for w, c in searches for f in FMAX_GRID[c]]
    results = run_jobs(runner, jobs(grid_points), executor, label="mmd fmax grid",
                       progress=True)
    runs_of, cost = {}, {}
    for (key, f), r in zip(grid_points, results):
        runs_of.setdefault(key, []).append((f, r))
        cost.setdefault(key, []).append((r.sim_ns, r.cpu_s))
    out, open_ = {}, {}
    for key in searches:
        points = FMAX_GRID[key[1]]
        res = [r.ok for _, r in runs_of[key]]
        grid = {f"{f:.4g}": ok for f, ok in zip(points, res)}
        if not res[0]:
            out[key] = {"f": None, "bound": "<", "limit": points[0], "grid": grid, "above": []}
            continue
        i = res.index(False) - 1 if False in res else len(res) - 1
        above = [points[k] for k in range(i + 2, len(res)) if res[k]]
        if i == len(res) - 1:
            out[key] = {"f": None, "bound": ">", "limit": points[-1], "grid": grid, "above": []}
            continue
        open_[key] = {"lo": points[i], "hi": points[i + 1], "grid": grid, "above": above,
                      "runs": []}
    for step in range(FMAX_STEPS):
        if not open_:
            break
        mids = [(key, (s["lo"] * s["hi"]) ** 0.5) for key, s in open_.items()]
        say(f"mmd fmax: bisection {step + 1} of {FMAX_STEPS}: "
            + ", ".join(f"N={mmd.ratio(w)} {c} {f / 1e9:.4g} GHz" for (w, c), f in mids))
        for (key, f), r in zip(mids, run_jobs(runner, jobs(mids), executor,
                                              label="mmd fmax", progress=False)):
            s = open_[key]
            s["runs"].append({"f": f, "ok": r.ok})
            cost[key].append((r.sim_ns, r.cpu_s))
            s["lo" if r.ok else "hi"] = f
    for key, s in open_.items():
        out[key] = {"f": divider.floor3(s["lo"]), "pass": s["lo"], "fail": s["hi"],
                    "grid": s["grid"], "above": s["above"], "bisections": s["runs"]}
    for key, c in cost.items():          # every run of the search: simulated and CPU time
        out[key].update(runs=len(c), sim_ns=round(sum(x for x, _ in c), 1),
                        cpu_s=round(sum(y for _, y in c), 1))
    return out


def _run_kept_fmax(job):
    return run_proof(job, keep=Path(job.build_dir) / "mmd_fmax")


def band_fmax(typ):
    """The band's figure: the lower fmax of its ends (words 16 and 24), None when either
    has no fmax inside the grid."""
    ends = [typ[f"w{w}"]["f"] for w in BAND_WORDS]
    return None if None in ends else min(ends)


def fmax_figures(found):
    """reports/mmd_proofs.json "fmax": {corner: {"w<word>": result}}."""
    out = {}
    for (w, c), r in sorted(found.items()):
        out.setdefault(c, {})[f"w{w}"] = r
    return out


# --------------------------------------------------------------------------- report

PROOFS = mmd.REPORT.with_name("mmd_proofs.json")


def proofs_text(data):
    """The proofs' section of reports/mmd.md (and its fmax part, when searched)."""
    lines = [mmd.PROOFS_HEADING, ""]
    if "proofs" not in data:
        lines += ["Ratio proofs not run: `python -m apportion.mmd_proof --part proofs`.", ""]
        return "\n".join(lines + fmax_text(data)) + "\n"
    lines += [data["run"].replace("Run: ", "Made by "), "",
             "The merged GDS extracted by Magic (devices and parasitic C); the divider bench's "
             f"clock, load and step; latches of the static cells and the macro at register 0 "
             f"(.ic), `{data['options']}`. Settling: {data['settle']} input cycles; from the first "
             "rising OUT edge after them the periods counted between rising OUT edges, and every "
             "OUT edge from there compared with the Icarus model's (same word, same cycles, all "
             "state regs 0 at the start), kind and input cycle.", "",
             "| N | word | corner | f (GHz) | counted periods | Icarus | edges equal | swing | "
             "simulated (ns) | ngspice CPU (s) | verdict |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    for r in data["proofs"]:
        j = r["job"]
        lines.append(f"| {224 + j['word']} | {j['word']} | {j['corner']} | {j['freq'] / 1e9:g} | "
                     f"{', '.join(map(str, r['periods'])) or '-'} | "
                     f"{', '.join(map(str, r['model_periods'])) or '-'} | "
                     f"{'yes' if r['model_equal'] else 'no'} | {'full' if r['swing_ok'] else 'no'} | "
                     f"{r['sim_ns']:.0f} | {r['cpu_s']:.0f} | "
                     f"{'divides' if r['ok'] else 'FAILS: ' + '; '.join(r['why'])[:200]} |")
    return "\n".join(lines + [""] + fmax_text(data)) + "\n"


def fmax_text(data):
    """The fmax part of the proofs' section."""
    if "fmax" not in data:
        return ["### fmax", "", "Not searched: `python -m apportion.mmd_proof --part fmax`."]
    lines = ["### fmax", "", data["fmax_run"].replace("Run: ", "Made by "), "",
             f"The divider bench's search on the extracted design: the grid "
             f"(typ {', '.join(f'{f / 1e9:g}' for f in data['fmax_grid']['typ'])} GHz, slow "
             f"{', '.join(f'{f / 1e9:g}' for f in data['fmax_grid']['slow'])} GHz) all at once, then "
             f"{data['fmax_steps']} bisections of log f; each run judged as the proofs are, over "
             f"{data['fmax_periods']} output periods. Stage 1 alone (apc_tspc23_fs on the divider "
             "bench, reports/dividers.md) beside it.", "",
             "| N | word | corner | fmax (GHz) | passes / fails at (GHz) | grid | stage 1 alone (GHz) | "
             "runs: simulated (ns), ngspice CPU (s) |",
             "|---|---|---|---|---|---|---|---|"]
    alone = stage1_fmax()
    for corner, words in sorted(data["fmax"].items(), key=lambda kv: kv[0] != "typ"):
        for key, r in sorted(((k, v) for k, v in words.items() if k != "band"),
                             key=lambda kv: int(kv[0][1:])):
            w = int(key[1:])
            f = f"{r['f'] / 1e9:.3g}" if r.get("f") else f"{r['bound']} {r['limit'] / 1e9:g}"
            around = (f"{r['pass'] / 1e9:.4g} / {r['fail'] / 1e9:.4g}" if r.get("f") else "-")
            grid = ", ".join(f"{float(k) / 1e9:g}: {'pass' if v else 'fail'}"
                             for k, v in sorted(r["grid"].items(), key=lambda kv: float(kv[0])))
            lines.append(f"| {224 + w} | {w} | {corner} | {f} | {around} | {grid} | "
                         f"{alone.get(corner, '-')} | {r.get('runs', '-')}: {r.get('sim_ns', 0):.0f}, "
                         f"{r.get('cpu_s', 0):.0f} |")
    typ = data["fmax"].get("typ", {})
    if "band" in typ:
        lines += ["", f"The Bluetooth band's ends (N = 240, 248) at typ: fmax "
                  f"{typ['band'] / 1e9:.3g} GHz against the 4.96 GHz the band needs "
                  "(fig.mmd-band-fmax)." if typ["band"] else
                  "The band's ends (N = 240, 248) at typ: no fmax inside the grid."]
    else:
        lines += ["", "The band's ends (N = 240, 248) are not searched (fig.mmd-band-fmax, "
                  "SPEC.md proof.mmd-band)."]
    return lines


def stage1_fmax():
    """{corner: GHz text} of apc_tspc23_fs's fmax in reports/dividers.json."""
    try:
        cells = json.loads(divider.FIGURES.read_text())["cells"]["apc_tspc23_fs"]
    except (OSError, ValueError, KeyError):
        return {}
    return {c: f"{cells[c]['fmax']['f'] / 1e9:.3g}" for c in ("typ", "slow")
            if cells.get(c, {}).get("fmax", {}).get("f")}


def fmax_inputs(build_dir=BUILD):
    """The hash of what the fmax searches are computed from: the proofs' inputs of a
    grid job, the searches, the grids, the steps and the periods."""
    import hashlib
    job = ProofJob(0, "typ", 1.0, periods=FMAX_PERIODS, build_dir=str(build_dir))
    what = json.dumps({"searches": FMAX_SEARCHES, "grid": FMAX_GRID, "steps": FMAX_STEPS},
                      sort_keys=True)
    return hashlib.sha256((job_inputs(job) + what).encode()).hexdigest()[:16]


# (word, corner): words 0 and 31 at typ and slow (proof.mmd-fmax). The band's ends (16
# and 24 at typ, fig.mmd-band-fmax) are not searched yet (SPEC.md proof.mmd-band).
FMAX_SEARCHES = ((0, "typ"), (31, "typ"), (0, "slow"), (31, "slow"))
BAND_WORDS = (16, 24)


def main(argv=None):
    """python -m apportion.mmd_proof: the extracted divider's ratio proofs and fmax
    searches (needs make mmd); each part only when its inputs changed."""
    import argparse
    import sys
    from contextlib import nullcontext
    from . import kit
    from .characterize.jobs import dask_executor, run_jobs
    ap = argparse.ArgumentParser(prog="python -m apportion.mmd_proof", description=main.__doc__)
    ap.add_argument("--full", action="store_true", help="run every proof and search again, "
                    "whatever the committed results' input hashes say")
    ap.add_argument("--part", choices=("proofs", "fmax", "all"), default="all")
    ap.add_argument("--dask", type=int, default=0, help="run the jobs on a local Dask cluster "
                    "of N workers (default: the local process pool)")
    args = ap.parse_args(argv)
    try:
        kit.check()
    except kit.KitError as err:
        print(f"error: {err}", file=sys.stderr)
        return 2
    run = runs.record(f"python -m apportion.mmd_proof --part {args.part}", "typ, slow")
    prepare()
    prev = json.loads(PROOFS.read_text()) if PROOFS.exists() else {}
    updates = {}
    with (dask_executor(args.dask) if args.dask else nullcontext()) as ex:
        if args.part in ("proofs", "all"):
            jobs = proof_jobs()
            old = {} if args.full else {r.get("inputs"): r for r in prev.get("proofs", [])}
            hashes = [job_inputs(j) for j in jobs]
            todo = [j for j, h in zip(jobs, hashes) if h not in old]
            print(f"mmd proofs: {len(todo)} of {len(jobs)} to simulate", flush=True)
            fresh = iter(run_jobs(_run_kept, todo, ex, label="mmd proofs", progress=True)
                         if todo else [])
            results = []
            for h in hashes:
                if h in old:
                    results.append(ProofResult(**old[h]))
                else:
                    results.append(next(fresh))
                    results[-1].inputs = h
            for r in results:
                print(f"{ProofJob(**{k: v for k, v in r.job.items() if k != 'wall_s'}).name}: "
                      f"{'divides' if r.ok else 'FAILS ' + '; '.join(r.why)} "
                      f"(periods {r.periods}; {r.sim_ns:.0f} ns simulated, {r.cpu_s:.0f} s CPU)")
            for r in results:     # the committed rows name no folder of this machine
                r.job.pop("build_dir", None)
                r.job.pop("netlist", None)
            if todo:
                updates.update({"run": runs.line(run), "settle": SETTLE, "options": OPTIONS,
                             "proofs": [asdict(r) for r in results],
                             "failed": sum(1 for r in results if not r.ok)})
        if args.part in ("fmax", "all"):
            h = fmax_inputs()
            if args.full or prev.get("fmax_inputs") != h:
                print(f"mmd fmax: {len(FMAX_SEARCHES)} searches", flush=True)
                found = find_fmax(FMAX_SEARCHES, executor=ex, progress=print)
                fmax = fmax_figures(found)
                if all(f"w{w}" in fmax["typ"] for w in BAND_WORDS):
                    fmax["typ"]["band"] = band_fmax(fmax["typ"])
                updates.update({"fmax": fmax, "fmax_inputs": h, "fmax_run": runs.line(run),
                             "fmax_grid": {c: list(g) for c, g in FMAX_GRID.items()},
                             "fmax_steps": FMAX_STEPS, "fmax_periods": FMAX_PERIODS})
                for (w, c), r in sorted(found.items()):
                    print(f"fmax N={mmd.ratio(w)} {c}: {r.get('f') or r.get('bound')}")
            else:
                print("mmd fmax: inputs unchanged")
    # read again: a run of the other part may have written it meanwhile
    data = json.loads(PROOFS.read_text()) if PROOFS.exists() else {}
    data.update(updates)
    PROOFS.write_text(json.dumps(data, indent=1, sort_keys=True) + "\n")
    mmd.write_proofs_section(proofs_text(data))
    return 0 if data.get("failed", 1) == 0 else 1


if __name__ == "__main__":
    raise SystemExit(main())
