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
