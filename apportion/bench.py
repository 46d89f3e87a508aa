"""Benchmark: regenerate one cell (layout, kit DRC, kit LVS) against the kit's DRC alone.

The unit is the kit's DRC on the same cell, so the figure is a ratio that travels
between machines. Target: regeneration costs at most twice its DRC run.
"""
import statistics
import tempfile
import time
from pathlib import Path

from . import verify
from .build import build_cell
from .netlist import cdl


def _timed(fn):
    start = time.perf_counter()
    fn()
    return time.perf_counter() - start


def bench_cell(name, runs=3):
    with tempfile.TemporaryDirectory(prefix="apc-bench-") as tmp:
        tmp = Path(tmp)
        gds = build_cell(name, tmp / "gds")

        def regenerate():
            path = build_cell(name, tmp / "gds")
            netlist = tmp / f"{name}.cdl"
            netlist.write_text(cdl(name))
            assert verify.run_drc(path, name, tmp / "drc_r").errors == 0
            assert verify.run_lvs(path, netlist, name, tmp / "lvs_r").match

        def layout_only():
            build_cell(name, tmp / "gds")

        def drc_only():
            verify.run_drc(gds, name, tmp / "drc_k")

        rows = []
        for label, fn in (("layout only (jinja2 + Magic + finish)", layout_only),
                          ("regenerate: layout + DRC + LVS", regenerate),
                          ("kit DRC alone (unit)", drc_only)):
            times = [_timed(fn) for _ in range(runs)]
            rows.append((label, statistics.median(times), min(times), max(times)))
    unit = rows[-1][1]
    print(f"cell {name}, {runs} runs each, seconds (median [min, max]) and ratio to the kit's DRC:")
    for label, med, lo, hi in rows:
        print(f"  {label:40s} {med:7.2f} [{lo:.2f}, {hi:.2f}]  x{med / unit:.2f}")
    ratio = rows[1][1] / unit
    print(f"regeneration / DRC = {ratio:.2f} (target <= 2.00): {'met' if ratio <= 2 else 'NOT met'}")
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
