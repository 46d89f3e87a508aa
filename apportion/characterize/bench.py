"""Benchmark: characterization time per cell and corner, and of the whole library, in
units of one ngspice transient of the kit's own inverter.

The unit: the kit's sg13g2_inv_1 subcircuit (libs.ref/sg13g2_stdcell/spice), one
transient of templates/char_arc.sp.j2 at the middle (slew, load) point of the kit's
inv_1 index at typ_1p20V_25C, ngspice started and run as for our cells; the median CPU
time (ngspice process) of `runs` runs. The figures are CPU seconds (our Python worker
plus its ngspice processes), so they do not depend on how many cores share the work.
"""
import re
import resource
import statistics
import tempfile
import time
from pathlib import Path

from ..build import BUILD
from .corners import kit_facts
from .timing import run_arc

from ..kit import STDCELL_SPICE as KIT_SPICE  # noqa: E402
UNIT_CORNER = "typ_1p20V_25C"


def kit_inverter(path):
    """Write the kit's sg13g2_inv_1 subcircuit alone into `path`; returns its ports."""
    text = KIT_SPICE.read_text()
    m = re.search(r"^\.subckt sg13g2_inv_1 (.*?)$.*?^\.ends.*?$", text, re.M | re.S | re.I)
    Path(path).write_text(f"* sg13g2_inv_1 from {KIT_SPICE}\n{m.group(0)}\n")
    return m.group(1).split()


def _children_cpu():
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


def unit_seconds(runs=5):
    """CPU seconds of one ngspice transient of the kit's inverter (median of `runs`)."""
    kit = kit_facts(UNIT_CORNER)
    slews, loads = kit["indices"][1]
    with tempfile.TemporaryDirectory(prefix="apc-bench-") as tmp:
        netlist = Path(tmp) / "sg13g2_inv_1.spice"
        ports = kit_inverter(netlist)
        nodes = [{"VDD": "vdd", "VSS": "vss"}.get(p, p.lower()) for p in ports]
        ctx = {"cell": "sg13g2_inv_1", "corner": kit, "netlist": str(netlist),
               "nodes": nodes, "drive": 1}
        point = [("unit", slews[len(slews) // 2], loads[len(loads) // 2])]
        times = []
        for _ in range(runs):
            before = _children_cpu()
            run_arc(ctx, ("A", "Y", "negative_unate", {}), point)
            times.append(_children_cpu() - before)
    return statistics.median(times)


def bench(build_dir=BUILD, runs=5, results=None):
    """Characterize the library (unless `results` from characterize_all are given), print
    the CPU time per cell per corner and of the whole library, absolute and as a ratio
    to the kit-inverter transient; returns (unit seconds, total seconds)."""
    from . import characterize_all
    wall = None
    if results is None:
        start = time.perf_counter()
        results = characterize_all(build_dir)
        wall = time.perf_counter() - start
    unit = unit_seconds(runs)
    corners = list(results)
    names = sorted({n for c in corners for n in results[c]})
    print(f"unit: one ngspice transient of the kit's sg13g2_inv_1 = {unit:.3f} CPU s "
          f"(median of {runs})")
    print(f"{'cell':22s}" + "".join(f"{c:>26s}" for c in corners))
    for name in names:
        cols = [results[c][name]["cpu_s"] for c in corners]
        print(f"{name:22s}" + "".join(f"{s:10.2f} s {s / unit:9.0f} x  " for s in cols))
    total = sum(r["cpu_s"] for c in corners for r in results[c].values())
    print(f"whole library, {len(corners)} corners: {total:.1f} CPU s = {total / 60:.2f} CPU min "
          f"= {total / unit:.0f} x the unit")
    if wall is not None:
        print(f"wall time (characterization incl. extraction) {wall:.1f} s")
    return unit, total
