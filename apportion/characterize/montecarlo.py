"""Monte Carlo: the I/Q divider's phase-error sigma at three sizes and the fmax yield of
every 2/3 cell, both on Magic-extracted netlists.

Every run is an independent job (jobs.run_jobs) carrying its seed; mismatch is the kit's
own (mismatch.py: the <corner>_mismatch section, .option seed=<seed>, every device of the
cell drawing per instance; the bench's kit inverters nominal). Seeds are 1..N, so the
first k runs of a sweep are the k-run sweep: the tests rerun the first seeds and compare.

2/3 cells (every ready cell with ports P, MODIN, OUT, MODOUT: resized cells rerun as
they are): the divider bench of divider.py (its deck, its fmax criterion `Run.ok`: count,
0.9/0.1 VDD swing and every output equal to the cell's Icarus model at 0.95 T after each
CLK rise, every mode of sweep_benches: /3, /2 and MODIN = 0, MODOUT included) on the
Magic-extracted netlist at typ; prepare() writes the models beside the netlists, and a
seed's results are resumed only when they were judged by the same criterion
(divider.FMAX_CRITERION, recorded with them). Nominal fmax: the same search as each
seed's, without mismatch. Each seed: the yield point 0.9 x nominal fmax, then a coarse
bisection on the grid YIELD_GRID x nominal fmax (its points are the histogram's bins):
the seed's fmax is the highest grid point that passes with the next one up failing, as
the bisection finds it (a monotone pass/fail in f is assumed between grid points, as in
divider.find_fmax). Modes are run in turn and a point stops at the first failing one.
"""
import json
import math
import threading
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..build import BUILD
from ..cells import all_cells, load_cell
from ..template import ROOT
from . import divider as dv
from .jobs import run_jobs

TYP = "typ_1p20V_25C"
YIELD_AT = 0.9                 # the yield point, x nominal fmax
YIELD_GRID = tuple(round(0.70 + 0.1 * k, 2) for k in range(6))     # 0.7 .. 1.2 x fnom
C23_PORTS = {"P", "MODIN", "OUT", "MODOUT"}
REPORT = ROOT / "reports" / "montecarlo.md"
FIGURES = REPORT.with_suffix(".json")


def c23_cells():
    """Every 2/3 cell (the 2/3 ports), ready or drawn as a draft: apc_tspc23, apc_tspc23_fs
    and apc_static23 (a draft that routes and extracts: prepare() draws and extracts each
    cell, and the divider bench then takes its extracted netlist, divider.netlist_of)."""
    return [c.name for c in all_cells() if C23_PORTS <= set(c.ports)]


def prepare(build_dir, cells):
    """GDS and Magic-extracted netlists of `cells` under build_dir (absolute path), and
    the Verilog models of the 2/3 cells among them (divider.write_models: the fmax
    criterion compares every run with its model)."""
    from ..build import build_cell
    from ..extract import extract_cell
    build_dir = Path(build_dir).resolve()
    for name in cells:
        cell = load_cell(name)
        build_cell(cell, build_dir / "gds")
        extract_cell(cell, build_dir)
    c23 = [c for c in cells if c in c23_cells()]
    if c23:
        dv.write_models(build_dir, c23)
    return build_dir


def divider_run(bench, corner, freq, seed, build_dir):
    """divider.simulate with the kit's mismatch drawn from `seed` (None: nominal)."""
    return dv.simulate(bench, corner, freq, build_dir, mismatch_seed=seed)


def passes(cell, corner, freq, seed, build_dir):
    """(every mode passes at freq, what failed): modes in turn, stopping at a failure."""
    for bench in dv.sweep_benches(cell):
        run = divider_run(bench, corner, freq, seed, build_dir)
        if not run.ok:
            return False, f"{bench.name}: {'; '.join(run.why)[:300]}"
    return True, ""


@dataclass(frozen=True)
class FmaxJob:
    cell: str
    seed: object          # None: nominal
    fnom: float           # Hz, the nominal fmax the grid is scaled by
    build_dir: str
    corner: str = TYP


def fmax_run(job):
    """{"seed", "yield_ok", "fmax_x" (grid multiple of fnom, or "<0.7" / ">1.2" bounds as
    text), "tried": {x: pass}}: the yield point first, then a bisection on YIELD_GRID."""
    tried = {}

    def ok(x):
        if x not in tried:
            tried[x] = passes(job.cell, job.corner, x * job.fnom, job.seed, job.build_dir)[0]
        return tried[x]
    grid = list(YIELD_GRID)
    y = grid.index(YIELD_AT)
    if ok(YIELD_AT):
        lo, hi = y, len(grid)          # grid[lo] passes; hi: first failing index (or past the end)
    else:
        lo, hi = -1, y
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if ok(grid[mid]):
            lo = mid
        else:
            hi = mid
    fx = grid[lo] if lo >= 0 else None
    return {"seed": job.seed, "yield_ok": tried[YIELD_AT], "fmax_x": fx,
            "bound": "<" if lo < 0 else (">=" if hi == len(grid) else ""),
            "tried": {f"{k:.2f}": v for k, v in sorted(tried.items())}}


def nominal_fmax(cell, build_dir, corner=TYP):
    """The cell's fmax without mismatch by divider.find_fmax's grid and bisection
    (0.5 .. 32 GHz doubling, 6 bisections of log f), on the same netlist and criterion."""
    pool = _NominalPool(build_dir)
    return dv.find_fmax(pool, cell, corner)


class _NominalPool:
    """What divider.find_fmax asks of a pool (passes), without mismatch, memoised; at
    most as many runs at once as the cores this process may use (find_fmax asks for its
    whole grid at once)."""

    def __init__(self, build_dir):
        self.build_dir, self.memo = build_dir, {}
        self.slots = threading.BoundedSemaphore(dv.workers())

    def passes(self, cell, corner, freq, kind="fmax"):
        key = (cell, corner, round(freq))
        if key not in self.memo:
            with self.slots:
                self.memo[key] = passes(cell, corner, freq, None, self.build_dir)[0]
        return self.memo[key]


# --------------------------------------------------------------------------- I/Q sigma

IQ_SEEDS = 200
IQ_SIZES = {1: "apc_iqdiv2", 2: "apc_iqdiv2_x2", 3: "apc_iqdiv2_x3"}   # every nf x 1, 2, 3 (x4, nf 8, does not route)
THESIS_SIGMA = 0.7            # degrees, post-layout, another node (thesis 7.2.3)
THESIS = "*Design of Low power Dividers for a Bluetooth Frequency Synthesizer*"
IQ_TARGET_FREQ = 4.8e9        # Hz at typ: the thesis's VCO band, where every size reaches it
IQ_FMAX_MARGIN = 0.8          # the Monte Carlo runs at most at 0.8 x the slowest size's fmax
IQ_LOW_MARGIN = 1.25          # and at least 1.25 x the highest lowest-frequency of the sizes
IQ_STEP = 0.1e9               # else on a 0.1 GHz grid


def iq_frequency(bands):
    """The input frequency of the sigma sweep from each size's nominal band at typ
    ({size: {"fmax_hz", "low_hz"}}): 4.8 GHz if every size divides there with margin
    (at most 0.8 x its fmax, at least 1.25 x its lowest frequency); else the 0.1 GHz point
    nearest the geometric middle of the band all sizes share (from the highest lowest
    frequency to the lowest fmax): each size as far inside its band as they can all be.
    At the edge of a band the edges slow down and turn any offset into more phase, and
    near the lowest frequency a dynamic latch droops: both are size-dependent errors
    that are not mismatch."""
    top = min(b["fmax_hz"] for b in bands.values())
    bottom = max((b["low_hz"] or 0.0) for b in bands.values())
    if IQ_FMAX_MARGIN * top >= IQ_TARGET_FREQ >= IQ_LOW_MARGIN * bottom:
        return IQ_TARGET_FREQ
    if bottom >= top:
        raise ValueError(f"no band common to every size: {bands}")
    return round(round(math.sqrt(top * bottom) / IQ_STEP) * IQ_STEP, -6)


def iq_jobs(seeds=IQ_SEEDS, sizes=tuple(IQ_SIZES), freq=IQ_TARGET_FREQ, corner=TYP,
            build_dir=BUILD / "mc"):
    """One job per size and seed 1..seeds on the Magic-extracted netlist of each size's cell."""
    from . import iq
    out = []
    for size in sizes:
        cell = load_cell(IQ_SIZES[size])
        net = Path(build_dir) / "pex" / f"{cell.name}.spice"
        out += [iq.Job.drawn(cell, corner, freq, net, seed=k) for k in range(1, seeds + 1)]
    return out


def iq_montecarlo(executor=None, seeds=IQ_SEEDS, sizes=tuple(IQ_SIZES), freq=IQ_TARGET_FREQ,
                  build_dir=BUILD / "mc"):
    """{size: [Result.summary() by seed 1..seeds]} of the extracted I/Q divider sizes."""
    from . import iq
    jobs = iq_jobs(seeds, sizes, freq, build_dir=build_dir)
    res = run_jobs(iq.simulate, jobs, executor, label="iq montecarlo")
    out = {}
    for job, r in zip(jobs, res):
        out.setdefault(job.size, []).append(r.summary())
    return out


def iq_bands(executor=None, build_dir=BUILD / "mc", sizes=tuple(IQ_SIZES)):
    """Each size's nominal band at typ on its extracted netlist (iq.find_band)."""
    from . import iq
    out = {}
    for size in sizes:
        cell = load_cell(IQ_SIZES[size])
        b = iq.find_band(cell, TYP, executor, netlist=Path(build_dir) / "pex" / f"{cell.name}.spice")
        out[size] = {"fmax_hz": b.get("pass"), "fmax_text_hz": b.get("f"),
                     "fmax_bound": b.get("bound"), "low_hz": (b.get("low") or {}).get("pass")}
    return out


def passing(run):
    """A seed's result passes the I/Q verdict: divides, swing, I leads Q and the edges
    (`ok` and `edges_ok` of iq.Result.summary; a result without them is an error)."""
    return bool(run["ok"]) and bool(run["edges_ok"])


def left_out(runs):
    """The seeds' results that fail the verdict: left out of sigma, and counted."""
    return [r for r in runs if not passing(r)]


def sigma_stats(runs):
    """(mean, sigma (n-1), n passing, n) of the phase errors of the runs that pass the
    verdict (`passing`); the others are left out of sigma and counted (n - n passing,
    `left_out`). A passing run without a phase error is an error, never dropped."""
    good = [r for r in runs if passing(r)]
    bad = [r["seed"] for r in good if r["phase_error_deg"] is None]
    if bad:
        raise ValueError(f"passing runs without a phase error: seeds {bad}")
    e = np.array([r["phase_error_deg"] for r in good], dtype=float)
    if len(e) < 2:
        return math.nan, math.nan, len(e), len(runs)
    return float(e.mean()), float(e.std(ddof=1)), len(e), len(runs)


def pelgrom_fit(areas, sigmas):
    """A (deg um) of sigma = A / sqrt(area), least squares through the origin in
    1/sqrt(area), and the largest relative residual."""
    x = 1.0 / np.sqrt(np.array(areas, dtype=float))
    y = np.array(sigmas, dtype=float)
    a = float(np.sum(x * y) / np.sum(x * x))
    return a, float(np.max(np.abs(a * x - y) / y))


# --------------------------------------------------------------------------- runs

def load_figures(path=FIGURES):
    return json.loads(Path(path).read_text()) if Path(path).exists() else {}


def save_figures(data, path=FIGURES):
    Path(path).write_text(json.dumps(data, indent=1, sort_keys=True) + "\n")


def run_iq(executor=None, seeds=IQ_SEEDS, path=FIGURES, build_dir=BUILD / "mc", freq=None,
           sizes=tuple(IQ_SIZES)):
    """The sizes built and extracted, their bands, the frequency, the sigma sweep on the
    extracted netlists into montecarlo.json["iq_extracted"]. A size whose netlist, band,
    frequency and seed count the file already holds is kept (a sweep resumes)."""
    import time
    from . import iq
    from .. import runs
    run = runs.record("make montecarlo --part sigma", "typ")     # the tree it starts on
    start = time.perf_counter()
    build_dir = prepare(build_dir, [IQ_SIZES[k] for k in sizes])
    old = load_figures(path).get("iq_extracted") or {}
    kept = {}
    for size in sizes:
        v = (old.get("sizes") or {}).get(str(size))
        if v and v.get("netlist_sha") == netlist_sha(IQ_SIZES[size], build_dir) and v.get("band"):
            kept[size] = v
    bands = {k: v["band"] for k, v in kept.items()}
    for k, v in (load_figures(path).get("iq_bands") or {}).items():
        if int(k) in sizes and v.get("netlist_sha") == netlist_sha(IQ_SIZES[int(k)], build_dir):
            bands.setdefault(int(k), {n: x for n, x in v.items() if n != "netlist_sha"})
    bands.update(iq_bands(executor, build_dir, [k for k in sizes if k not in bands]))
    data = load_figures(path)
    data.setdefault("iq_bands", {}).update({str(k): dict(v, netlist_sha=netlist_sha(IQ_SIZES[k], build_dir))
                                            for k, v in bands.items()})
    save_figures(data, path)
    freq = freq or iq_frequency(bands)
    kept = {k: v for k, v in kept.items() if old.get("freq_hz") == freq and v["runs"] == seeds}
    todo = [k for k in sizes if k not in kept]
    runs = iq_montecarlo(executor, seeds, todo, freq=freq, build_dir=build_dir) if todo else {}
    runs.update({k: v["seeds"] for k, v in kept.items()})
    out = {}
    for size, rs in sorted(runs.items()):
        cell = load_cell(IQ_SIZES[size])
        mean, sigma, n_ok, n = sigma_stats(rs)
        out[str(size)] = {"cell": cell.name, "gate_area_um2": round(iq.gate_area(cell), 4),
                          "l_um": iq.LENGTH, "drive": iq.driver(size),
                          "roles": {r: dict(v) for r, v in cell.roles.items()},
                          "netlist_sha": netlist_sha(cell.name, build_dir),
                          "band": bands[size], "freq_over_fmax": _r4(freq / bands[size]["fmax_hz"]),
                          "mean_deg": _r4(mean), "sigma_deg": _r4(sigma),
                          "dividing": n_ok, "left_out": n - n_ok, "runs": n, "seeds": rs}
    no_sigma = [k for k, s in out.items() if s["sigma_deg"] is None]
    if no_sigma:        # the fit needs every size's sigma: none, with the reason
        a, resid = None, None
    else:
        a, resid = pelgrom_fit([s["gate_area_um2"] for s in out.values()],
                               [s["sigma_deg"] for s in out.values()])
    largest = out[str(max(runs))]["sigma_deg"]
    data = load_figures(path)
    for stale in ("iq", "iq_low"):           # the schematic sweeps of the draft cell
        data.pop(stale, None)
    data["iq_extracted"] = {"cell": iq.CELL, "corner": TYP, "freq_hz": freq, "seeds": seeds,
                            "netlist": "Magic-extracted (apportion.extract)",
                            "sizes": out, "pelgrom_deg_um": _r4(a),
                            "pelgrom_max_rel_residual": _r4(resid),
                            **({"pelgrom_why": "no sigma (fewer than 2 passing runs) at size "
                                + ", ".join(no_sigma)} if no_sigma else {}),
                            "largest_size_sigma_deg": largest, "thesis_sigma_deg": THESIS_SIGMA,
                            "wall_s": round(time.perf_counter() - start)}
    data.setdefault("runs", {})["sigma"] = run
    if largest is None:
        data["iq_extracted"]["why"] = (f"largest size (x{max(runs)}): fewer than 2 of its "
                                       f"{seeds} runs pass the verdict, no sigma")
    elif largest > THESIS_SIGMA and a:
        data["iq_extracted"]["why"] = (
            f"largest size (x{max(runs)}, {out[str(max(runs))]['gate_area_um2']} um2) sigma "
            f"{_t(largest)} deg at {freq / 1e9:.3g} GHz; the Pelgrom fit ({_t(a)} deg um) asks "
            f"{(a / THESIS_SIGMA) ** 2:.3g} um2 of gate area for 0.7 deg")
    save_figures(data, path)
    return data["iq_extracted"]


def run_yield(executor=None, seeds=100, build_dir=BUILD / "mc", path=FIGURES, cells=None):
    """Nominal fmax and the per-seed yield / fmax of every 2/3 cell into
    montecarlo.json["yield"][cell]."""
    from .. import runs
    run = runs.record("make montecarlo --part yield", "typ")     # the tree it starts on
    cells = cells or c23_cells()
    build_dir = prepare(build_dir, cells)
    data = load_figures(path)
    data.setdefault("runs", {})["yield"] = run
    out = data.setdefault("yield", {})
    for cell in cells:
        sha = netlist_sha(cell, build_dir)
        nom = nominal_fmax(cell, build_dir)
        if nom["f"] is None:
            out[cell] = {"nominal": nom, "error": "no nominal fmax on the grid"}
            continue
        fnom = nom["pass"]
        # a longer sweep of the same netlist resumes: the seeds it already holds are kept
        old = out.get(cell, {})
        done = ({r["seed"]: r for r in old.get("seeds", [])}
                if old.get("netlist_sha") == sha and old.get("nominal_fmax_hz") == fnom
                and old.get("grid_x") == list(YIELD_GRID)
                and old.get("criterion") == dv.FMAX_CRITERION else {})
        jobs = [FmaxJob(cell, k, fnom, str(build_dir)) for k in range(1, seeds + 1) if k not in done]
        new = dict(zip((j.seed for j in jobs), run_jobs(fmax_run, jobs, executor, label=f"{cell} fmax")))
        runs = [done.get(k) or new[k] for k in range(1, seeds + 1)]
        good = sum(r["yield_ok"] for r in runs)
        out[cell] = {"corner": TYP, "nominal_fmax_hz": fnom, "nominal_fmax_text": dv._f(nom["f"]),
                     "netlist_sha": sha, "criterion": dv.FMAX_CRITERION,
                     "yield_freq_hz": YIELD_AT * fnom, "runs": len(runs), "passing": good,
                     "yield": _r4(good / len(runs)), "grid_x": list(YIELD_GRID), "seeds": runs}
        fresh = load_figures(path)           # other parts may have written meanwhile
        fresh.setdefault("yield", {})[cell] = out[cell]
        save_figures(fresh, path)
    return out


def netlist_sha(cell, build_dir):
    """SHA-256 of the cell's extracted netlist (what a resumed sweep must share)."""
    import hashlib
    return hashlib.sha256((Path(build_dir) / "pex" / f"{cell}.spice").read_bytes()).hexdigest()


def _r4(x):
    return None if x is None or (isinstance(x, float) and math.isnan(x)) else float(f"{x:.4g}")


# --------------------------------------------------------------------------- report

SIGMA_PNG = ROOT / "reports" / "montecarlo_sigma.png"
HIST_PNG = ROOT / "reports" / "montecarlo_fmax.png"


def plot_sigma(iqd, path=SIGMA_PNG):
    """sigma of the I-to-Q phase error against total gate area, the Pelgrom fit."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    sizes = [v for v in iqd["sizes"].values() if v["sigma_deg"] is not None]
    if len(sizes) != len(iqd["sizes"]) or iqd["pelgrom_deg_um"] is None:
        raise ValueError("a size without sigma (or no Pelgrom fit): nothing to plot "
                         f"({iqd.get('pelgrom_why', 'no reason recorded')})")
    area = np.array([v["gate_area_um2"] for v in sizes])
    sig = np.array([v["sigma_deg"] for v in sizes])
    fig, ax = plt.subplots(figsize=(4.2, 3.0), dpi=100)
    ax.plot(area, sig, "o", label=f"{iqd['seeds']} seeds per size")
    xs = np.linspace(area.min() * 0.8, area.max() * 1.2, 50)
    ax.plot(xs, iqd["pelgrom_deg_um"] / np.sqrt(xs), "-",
            label=f"fit {iqd['pelgrom_deg_um']:.3g} deg um / sqrt(area)")
    ax.axhline(THESIS_SIGMA, ls=":", color="grey", label="thesis 0.7 deg (other node)")
    ax.set_xlabel("total gate area W x L (um2)")
    ax.set_ylabel("sigma of I-to-Q phase error (deg)")
    ax.set_title(f"apc_iqdiv2 x1/x2/x4 extracted, typ, {iqd['freq_hz'] / 1e9:.3g} GHz", fontsize=9)
    ax.legend(fontsize=7)
    ax.set_ylim(bottom=0)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)
    return path


def plot_fmax(yd, path=HIST_PNG):
    """Histogram of the per-seed fmax (multiples of nominal fmax) of every 2/3 cell."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    cells = [c for c, v in yd.items() if "seeds" in v]
    fig, axes = plt.subplots(1, max(1, len(cells)), figsize=(3.2 * max(1, len(cells)), 2.8),
                             dpi=100, squeeze=False)
    for ax, cell in zip(axes[0], cells):
        v = yd[cell]
        grid = v["grid_x"]
        labels = ["<" + f"{grid[0]:.2f}"] + [f"{x:.2f}" for x in grid]
        counts = [sum(1 for s in v["seeds"] if s["fmax_x"] is None)]
        counts += [sum(1 for s in v["seeds"] if s["fmax_x"] == x) for x in grid]
        fn = v["nominal_fmax_hz"]
        ax.bar(range(len(counts)), counts)
        ax.set_xticks(range(len(counts)))
        ax.set_xticklabels([f"{float(l.lstrip('<')) * fn / 1e9:.2f}" if not l.startswith("<") else
                            f"<{grid[0] * fn / 1e9:.2f}" for l in labels], rotation=90, fontsize=7)
        ax.set_xlabel("fmax GHz (last passing grid point)", fontsize=8)
        ax.set_ylabel("runs", fontsize=8)
        ax.set_title(f"{cell}: {v['runs']} runs, nominal {fn / 1e9:.3g} GHz", fontsize=8)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)
    return path


def run_line(data):
    """One Run: line naming the run of each part (the sigma sweep, the yield), as
    montecarlo.json's `runs` records them; a part without its record stops the report."""
    from .. import runs
    parts = [(p, data.get("runs", {}).get(p)) for p, key in (("sigma", "iq_extracted"), ("yield", "yield"))
             if data.get(key)]
    missing = [p for p, r in parts if not r]
    if missing:
        raise ValueError(f"montecarlo.json: no run recorded for {', '.join(missing)}")
    return runs.PREFIX + "; ".join(f"{p}: {runs.line(r)[len(runs.PREFIX):]}" for p, r in parts)


def report_text(data):
    L = ["# Monte Carlo: I-to-Q phase error (apc_iqdiv2) and fmax yield of the 2/3 cells", "",
         run_line(data), "",
         "Generated by `apportion.characterize.montecarlo.write_report` (`make montecarlo`); do "
         "not edit. The figures and every seed's result are in `reports/montecarlo.json`.", "",
         "## How mismatch is applied", "",
         "From the kit's own statistical sections (`apportion/characterize/mismatch.py`): the deck "
         "loads `cornerMOSlv.lib <corner>_mismatch` (here `mos_tt_mismatch`), whose "
         "`sg13g2_moslv_mod_mismatch.lib` redefines `sg13_lv_nmos` / `sg13_lv_pmos` so that every "
         "instance draws, while ngspice reads the netlist, `w = agauss(w, dw_mm)`, "
         "`l = agauss(l, dl_mm)`, `delvto = agauss(0, delvto_mm / sqrt(m W L / um2))`, "
         "`factuo = agauss(1, factuo_mm / sqrt(m W L / um2))` (one sigma; constants in "
         "`sg13g2_moslv_mismatch.lib`):", ""]
    from .mismatch import card_sigmas
    sg = card_sigmas()
    L += ["| device | delvto_mm V um | factuo_mm um | dw_mm m | dl_mm m |", "|---|---|---|---|---|"]
    for t in ("nmos", "pmos"):
        L.append(f"| sg13_lv_{t} | {sg[f'sg13g2_lv_{t}_delvto_mm']} | {sg[f'sg13g2_lv_{t}_factuo_mm']} "
                 f"| {sg[f'sg13g2_lv_{t}_dw_mm']:.3g} | {sg[f'sg13g2_lv_{t}_dl_mm']:.3g} |")
    L += ["", "The draws are per instance and come from ngspice's generator seeded by "
          "`.option seed=<seed>`: the same deck and seed give the same draws, device by device "
          "(each run reads them back from the PSP instances; `tests/test_montecarlo.py` reruns the "
          "first seeds and compares). Only the cell draws: the bench's kit inverters are "
          "nominal copies with `mm_ok=0`, which draw nothing. What the cards lack: nothing our "
          "devices need (every device is sg13_lv_nmos / sg13_lv_pmos); wiring and junction "
          "capacitance carry no mismatch anywhere, so no table of extra offsets is used. Seeds are "
          "1..N; every run is one ngspice job (`apportion/characterize/jobs.py`).", ""]
    iqd = data.get("iq_extracted")
    if iqd:
        sizes = _by_size(iqd["sizes"])
        L += ["## I-to-Q phase-error sigma at three sizes (Magic-extracted)", "",
              f"{iqd['cell']} and its two larger sizes, each drawn by the layout engine "
              "(mirror-symmetric) and extracted by Magic (`apportion.extract`), at typ "
              f"(mos_tt_mismatch, 1.20 V, 25 C), input {iqd['freq_hz'] / 1e9:.3g} GHz, "
              f"{iqd['seeds']} seeds per size, the bench of `reports/iq.md`. Sizes: the "
              "parameter set with every finger count x " + ", ".join(k for k, _ in sizes) + " "
              "(`cells/apc_iqdiv2*.yaml`; x4, every nf 8, does not route in the one-row template: "
              "the router finds no track for IB near the cell's right end, `design/iq/sizing.json` b8): "
              "**W scales by nf; every device keeps L = 0.13 um** (the library draws no other "
              "length), so each size keeps its W/L per finger; the clock drivers are "
              "the kit inverter nearest sg13g2_inv_4 x size. Each finger is its own instance in the extracted netlist, "
              "so it draws its own offsets (w, l, delvto, factuo), as fingers do in silicon. "
              "Sigma over the runs that pass the I/Q verdict (divides, swing, I leads Q and "
              "the edges; n - 1 in the denominator); a run that fails it is left out of sigma "
              "and counted ('left out' below, each listed after the table), never dropped.", "",
              "The frequency: 4.8 GHz (the thesis's VCO band) where every size divides there "
              f"with margin (at most {IQ_FMAX_MARGIN} x its fmax, at least {IQ_LOW_MARGIN} x its "
              "lowest frequency); else the 0.1 GHz point nearest the geometric middle of the "
              "band all sizes share (`montecarlo.iq_frequency`). No size reaches 4.8 GHz with "
              "margin here (the nominal bands below).", "",
              "| size | cell | total gate area um2 | clock drivers | nominal band typ | f / fmax "
              "| passing / runs | left out of sigma | mean deg | sigma deg |",
              "|---|---|---|---|---|---|---|---|---|---|"]
        for k, v in sizes:
            b = v.get("band") or {}
            band = (f"{_t((b.get('low_hz') or 0) / 1e9)} - {_t((b.get('fmax_hz') or 0) / 1e9)} GHz"
                    if b.get("fmax_hz") else "-")
            out = left_out(v["seeds"])
            if (len(v["seeds"]) != v["runs"] or v["runs"] - len(out) != v["dividing"]
                    or v.get("left_out", len(out)) != len(out)):
                raise ValueError(f"size {k}: the counts ({v['dividing']} passing, "
                                 f"{v.get('left_out')} left out, {v['runs']} runs) do not "
                                 f"match its {len(v['seeds'])} seeds ({len(out)} failing)")
            L.append(f"| {k} | {v['cell']} | {v['gate_area_um2']} | sg13g2_inv_{v['drive']} | {band} "
                     f"| {_t(v['freq_over_fmax'])} | {v['dividing']} / {v['runs']} | {len(out)} "
                     f"| {_t(v['mean_deg'])} | {_t(v['sigma_deg'])} |")
        fit = (f"A = {_t(iqd['pelgrom_deg_um'])} deg um, largest relative residual "
               f"{_t(iqd['pelgrom_max_rel_residual'])}" if iqd["pelgrom_deg_um"] is not None
               else f"none: {iqd.get('pelgrom_why', 'no reason recorded')}")
        L += ["", f"Pelgrom fit sigma = A / sqrt(area): {fit}.", "",
              "![sigma against gate area](montecarlo_sigma.png)", "",
              f"Against the thesis (another node, post-layout; comparison only, never a pass "
              f"mark): sigma {THESIS_SIGMA} deg (thesis {THESIS}, 7.2.3, line 548); here "
              f"{_t(iqd['largest_size_sigma_deg'])} deg at the largest size, extracted. The "
              "mean is each size's systematic error (its layout), not part of sigma.", "",
              "Why the earlier schematic sweep's sigma did not fall with size: its sizes scaled "
              "L with W (sqrt(size) each), which the library does not draw and which made each "
              "larger size slower, so at 4.8 GHz the largest ran at 95 % of its own fmax, where "
              "the slowed edges turn any offset into more phase; and each multi-finger device "
              "was one instance drawing one w and l offset (dw_mm, dl_mm do not shrink with "
              "area), where the drawn fingers draw one each. Here every size keeps L and its "
              "speed, the frequency sits inside every size's band, and the offsets are per "
              "finger.", ""]
        fails = [(k, s) for k, v in sizes for s in left_out(v["seeds"])]
        if fails:
            L += ["Runs that fail the verdict (left out of sigma, counted above):", ""]
            L += [f"- size {k}, seed {s['seed']}: "
                  f"{'; '.join(s.get('why') or ['passes ok but not the edges'])}" for k, s in fails]
            L.append("")
    yd = data.get("yield")
    if yd:
        L += ["## fmax yield of the 2/3 cells (Magic-extracted, typ)", "",
              "Every ready cell with the 2/3 ports (P, MODIN, OUT, MODOUT), built and extracted "
              "from its current parameter set (`apportion.extract`). Criterion: the divider bench "
              "(`reports/dividers.md`): every mode (/3, /2, MODIN = 0) divides exactly over 16 "
              "output cycles with every output period swinging to >= 0.9 and <= 0.1 VDD and every "
              f"output equal to the cell's Icarus model at {dv.SAMPLE:g} T after each CLK rise, "
              "MODOUT included (the fmax criterion of `reports/dividers.md`). Nominal fmax: the divider bench's own search (0.5 .. 32 GHz doubling, "
              "6 bisections) without mismatch, on the same netlist. Each seed: the yield point "
              "0.9 x nominal fmax, then a coarse bisection on the grid 0.7 .. 1.2 x nominal fmax "
              "in steps of 0.1 (the histogram's bins; a seed's fmax is the last passing grid "
              "point below the first failing one).", "",
              "| cell | nominal fmax | yield point | runs | dividing there | yield | fmax spread (grid points, runs) |",
              "|---|---|---|---|---|---|---|"]
        for cell, v in sorted(yd.items(), key=lambda kv: kv[0]):
            if "seeds" not in v:
                L.append(f"| {cell} | - | - | - | - | - | {v.get('error', '')} |")
                continue
            spread = {}
            for s in v["seeds"]:
                key = "below" if s["fmax_x"] is None else f"{s['fmax_x'] * v['nominal_fmax_hz'] / 1e9:.3g} GHz"
                spread[key] = spread.get(key, 0) + 1
            L.append(f"| {cell} | {v['nominal_fmax_hz'] / 1e9:.4g} GHz | "
                     f"{v['yield_freq_hz'] / 1e9:.4g} GHz | {v['runs']} | {v['passing']} | "
                     f"{100 * v['yield']:.3g} % | "
                     f"{', '.join(f'{k}: {n}' for k, n in sorted(spread.items()))} |")
        L += ["", "![fmax histograms](montecarlo_fmax.png)", ""]
    return "\n".join(L)


def _t(x):
    return "-" if x is None else f"{x:.3g}"


def _by_size(sizes):
    """[(size, figures)] of iq_extracted's sizes by size, then cell name: the report's
    order stated here, not taken from the order of the file's keys."""
    return sorted(sizes.items(), key=lambda kv: (int(kv[0]), kv[1]["cell"]))


def write_report(path=REPORT):
    data = load_figures()
    if data.get("iq_extracted"):
        plot_sigma(data["iq_extracted"])
    if data.get("yield"):
        plot_fmax(data["yield"])
    Path(path).write_text(report_text(data))
    return path
