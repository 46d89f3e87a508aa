"""Benchmark: regenerate one cell (layout, kit DRC, kit LVS) against the kit's DRC alone.

The unit is the kit's DRC on the same cell, so the figure is a ratio that travels
between machines. Target: regeneration costs at most twice its DRC run.
"""
import json
import os
import platform
import resource
import statistics
import tempfile
import time
from pathlib import Path

from . import verify
from .build import build_cell
from .cells import load_cell
from .netlist import cdl
from .template import ROOT

BENCH_JSON = ROOT / "reports" / "bench.json"   # read by targets.yaml (fig.regen-time)


def _cpu_seconds():
    """CPU time of this process and of every child it has waited for (Magic, KLayout)."""
    own, kids = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + kids.ru_utime + kids.ru_stime


def _timed(fn):
    """CPU seconds of fn and its children: a load from other jobs on the machine stretches
    wall time by a varying factor (seen here: 20 to 105 s for the same run), CPU time not."""
    start = _cpu_seconds()
    fn()
    return _cpu_seconds() - start


def bench_cell(name, runs=3):
    cell = load_cell(name)
    with tempfile.TemporaryDirectory(prefix="apc-bench-") as tmp:
        tmp = Path(tmp)
        gds = build_cell(cell, tmp / "gds")

        def regenerate():
            path = build_cell(cell, tmp / "gds")
            netlist = tmp / f"{name}.cdl"
            netlist.write_text(cdl(cell))
            assert verify.run_drc(path, name, tmp / "drc_r").errors == 0
            assert verify.run_lvs(path, netlist, name, tmp / "lvs_r").match

        def layout_only():
            build_cell(cell, tmp / "gds")

        def drc_only():
            verify.run_drc(gds, name, tmp / "drc_k")

        jobs = (("layout only (jinja2 + Magic + finish)", layout_only),
                ("regenerate: layout + DRC + LVS", regenerate),
                ("kit DRC alone (unit)", drc_only))
        # Round robin, so that a load that comes and goes on the machine falls on all three.
        times = {label: [] for label, _ in jobs}
        for _ in range(runs):
            for label, fn in jobs:
                times[label].append(_timed(fn))
        rows = [(label, statistics.median(t), min(t), max(t)) for label, t in times.items()]
    unit = rows[-1][1]
    print(f"cell {name}, {runs} runs each, CPU seconds incl. children (median [min, max]) "
          f"and ratio to the kit's DRC:")
    for label, med, lo, hi in rows:
        print(f"  {label:40s} {med:7.2f} [{lo:.2f}, {hi:.2f}]  x{med / unit:.2f}")
    ratio = rows[1][1] / unit
    print(f"regeneration / DRC = {ratio:.2f} (target <= 2.00): {'met' if ratio <= 2 else 'NOT met'}")
    # The ratio travels between machines; the seconds are kept only to say what was timed.
    BENCH_JSON.write_text(json.dumps({
        "cell": name, "runs": runs, "regeneration_ratio": round(ratio, 2),
        "cpu_seconds_median": {label: round(med, 2) for label, med, _, _ in rows},
        "machine": f"{platform.machine()}, {os.cpu_count()} cores (nproc {len(os.sched_getaffinity(0))})",
    }, indent=1) + "\n")
    return ratio


def bench_montecarlo(runs=3, sweep=8):
    """Time per Monte Carlo run of the I/Q divider (kit mismatch section, a seed) beside one
    plain transient of the same netlist (nominal models), each the median of `runs`; then
    a sweep of `sweep` seeds on the local process pool against a local Dask cluster of two
    workers (the results compared seed for seed)."""
    from .cells import load_cell
    from .characterize import iq
    from .characterize.jobs import dask_executor, local_executor, run_jobs, workers
    cell = load_cell(iq.CELL)

    def one(seed):
        return lambda: iq.simulate(iq.Job.of(cell, "typ_1p20V_25C", 4.8e9, seed=seed))
    plain = statistics.median(_timed(one(None)) for _ in range(runs))
    mc = statistics.median(_timed(one(k)) for k in range(1, runs + 1))
    print(f"I/Q divider schematic, typ, 4.8 GHz, 42 input cycles; {runs} runs each, median s:")
    print(f"  plain transient (nominal models)        {plain:7.2f}")
    print(f"  Monte Carlo run (mos_tt_mismatch, seed)  {mc:7.2f}  x{mc / plain:.2f}")
    jobs = [iq.Job.of(cell, "typ_1p20V_25C", 4.8e9, seed=k) for k in range(1, sweep + 1)]
    start = time.perf_counter()
    with local_executor() as ex:
        a = run_jobs(iq.simulate, jobs, ex, progress=False)
    t_pool = time.perf_counter() - start
    start = time.perf_counter()
    with dask_executor(2) as ex:
        t_up = time.perf_counter() - start
        b = run_jobs(iq.simulate, jobs, ex, progress=False)
    t_dask = time.perf_counter() - start
    same = all(x.summary() == y.summary() and x.draws == y.draws for x, y in zip(a, b))
    print(f"sweep of {sweep} seeds: local process pool ({workers()} workers) {t_pool:.1f} s; "
          f"local Dask cluster (2 workers) {t_dask:.1f} s including {t_up:.1f} s to start it; "
          f"results equal seed for seed: {same}")
    return {"plain_s": plain, "mc_s": mc, "pool_s": t_pool, "dask_s": t_dask, "equal": same}
