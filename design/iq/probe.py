"""Probe one I/Q parameter set on its extracted netlist: placement, pair C, the bench.

    PYTHONPATH=. .venv/bin/python design/iq/probe.py NAME '{"sense": [0.75, 2], ...}' [--fmax] [--f 3e9 ...]

Builds the variant with the layout engine (mirrored), extracts it with Magic, prints the
placement (N and P rows), the extracted C of I, IB, Q, QB, CLK, CLKB, ta, tb, and runs the
I/Q bench (apportion.characterize.iq) at the given points and (--fmax) the fmax search.
"""
import argparse
import json
import os
import tempfile
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import yaml


def variant(name, roles, folder, topology="iq_div2"):
    from apportion.cells import read_cell
    params = {"name": f"apc_iqsz_{name}", "topology": topology, "ring": True, "status": "draft",
              "roles": {r: {"w": w, "nf": nf} for r, (w, nf) in roles.items()}}
    path = Path(folder) / f"apc_iqsz_{name}.yaml"
    path.write_text(yaml.safe_dump(params))
    return read_cell(path)


def rows(placed):
    out = []
    for row in ("p", "n"):
        cols = placed[row]
        line = []
        for c in range(0, max(max(placed["n"]), max(placed["p"])) + 2):
            f = cols.get(c)
            line.append(f"{f.device}:{f.g}" if f else ".")
        out.append(row + " " + " ".join(line))
    return "\n".join(out)


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("name")
    ap.add_argument("roles")
    ap.add_argument("--fmax", action="store_true")
    ap.add_argument("--f", type=float, nargs="*", default=[])
    ap.add_argument("--slow", type=float, nargs="*", default=[])
    ap.add_argument("--topology", default="iq_div2")
    a = ap.parse_args()
    from apportion.build import build_cell
    from apportion.extract import extract_cell
    from apportion.layout import plan, place
    from apportion.symmetry import pair_capacitance, geometry_check
    from apportion.characterize import iq
    roles = {k: tuple(v) for k, v in json.loads(a.roles).items()}
    keep = Path(os.environ.get("IQ_KEEP", "/tmp/iqprobe")) / a.name
    keep.mkdir(parents=True, exist_ok=True)
    cell = variant(a.name, roles, keep, a.topology)
    build_cell(cell, keep / "gds")
    gds = keep / "gds" / f"{cell.name}.gds"
    net = extract_cell(cell, keep)
    pl = plan(cell)
    print("width", pl.width)
    print(rows(place(cell)))
    print("geometry", geometry_check(gds, cell.name).ok)
    pairs = [("I", "Q"), ("IB", "QB"), ("I", "IB"), ("Q", "QB"), ("CLK", "CLKB"), ("ta", "tb"), ("ha", "hb")]
    for (x, y), (cx, cy, d) in pair_capacitance(cell, gds, pl, pairs).items():
        print(f"C {x}/{y}: {cx} / {cy} fF ({100 * d:.2f} %)")
    jobs = [iq.Job.drawn(cell, "typ_1p20V_25C", f, net) for f in a.f] + \
        [iq.Job.drawn(cell, "slow_1p08V_125C", f, net) for f in a.slow]
    with ProcessPoolExecutor(len(os.sched_getaffinity(0))) as pool:
        for r in pool.map(iq.simulate, jobs):
            print(f"{r.job.corner[:4]} {r.job.freq / 1e9:g} GHz ok={r.ok} err={r.error:.4f} deg "
                  f"swing={r.swing:.3f} {r.why[:1]}", flush=True)
        if a.fmax:
            for c in iq.CORNERS:
                b = iq.find_band(cell, c, pool, netlist=str(net))
                print("fmax", c, b.get("f"), "low", (b.get("low") or {}).get("f"), flush=True)


if __name__ == "__main__":
    main()
