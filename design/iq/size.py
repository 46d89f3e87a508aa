"""Sizing of the I/Q divider on its extracted netlist.

Each variant is a parameter set of topologies/iq_div2.yaml: built by the layout engine
(mirrored), extracted by Magic, and run on the I/Q bench (apportion.characterize.iq) at
the proof points: typ 5.0 / 5.5 GHz, slow 3.5 / 4.0 GHz (divides, swing, I leads Q) and
its nominal phase error. Results into design/iq/sizing.json; sizing.md says what was
chosen and why.

    PYTHONPATH=. .venv/bin/python design/iq/size.py [variant ...]
"""
import json
import os
import sys
import tempfile
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import yaml

HERE = Path(__file__).resolve().parent
OUT = HERE / "sizing.json"
POINTS = tuple(("typ_1p20V_25C", f) for f in (2e9, 3e9, 4e9, 5.0e9, 5.5e9, 6.0e9)) + \
    tuple(("slow_1p08V_125C", f) for f in (2e9, 3e9, 3.5e9, 4.0e9))

# role: (w per finger um, nf)
VARIANTS = {
    "v0": dict(sense=(0.4, 4), switch=(0.5, 4), hold=(0.4, 1), hswitch=(0.3, 2), pullup=(0.6, 2)),
    "v1": dict(sense=(0.75, 2), switch=(0.75, 2), hold=(0.4, 1), hswitch=(0.6, 1), pullup=(1.2, 1)),
    "v2": dict(sense=(0.75, 2), switch=(0.75, 2), hold=(0.4, 1), hswitch=(0.6, 1), pullup=(1.6, 1)),
    "v3": dict(sense=(0.75, 2), switch=(0.75, 3), hold=(0.5, 1), hswitch=(0.6, 1), pullup=(1.4, 1)),
    "v4": dict(sense=(0.6, 2), switch=(0.75, 2), hold=(0.4, 1), hswitch=(0.5, 1), pullup=(1.0, 1)),
    "v5": dict(sense=(0.75, 3), switch=(0.75, 3), hold=(0.6, 1), hswitch=(0.75, 1), pullup=(1.6, 1)),
    "v6": dict(sense=(0.75, 3), switch=(0.75, 4), hold=(0.75, 1), hswitch=(0.75, 2), pullup=(1.6, 2)),
    "v7": dict(sense=(0.75, 4), switch=(0.75, 4), hold=(0.75, 2), hswitch=(0.75, 2), pullup=(1.6, 2)),
    "v8": dict(sense=(0.75, 2), switch=(0.75, 3), hold=(0.75, 1), hswitch=(0.75, 1), pullup=(1.6, 2)),
    "v8x2": dict(sense=(0.75, 4), switch=(0.75, 6), hold=(0.75, 2), hswitch=(0.75, 2), pullup=(1.6, 4)),
    "v8x4": dict(sense=(0.75, 8), switch=(0.75, 12), hold=(0.75, 4), hswitch=(0.75, 4), pullup=(1.6, 8)),
    "b1": dict(sense=(0.75, 1), switch=(0.75, 1), hold=(0.3, 1), hswitch=(0.5, 1), pullup=(1.1, 1)),
    "b2": dict(sense=(0.75, 2), switch=(0.75, 2), hold=(0.3, 2), hswitch=(0.5, 2), pullup=(1.1, 2)),
    "b4": dict(sense=(0.75, 4), switch=(0.75, 4), hold=(0.3, 4), hswitch=(0.5, 4), pullup=(1.1, 4)),
    "b8": dict(sense=(0.75, 8), switch=(0.75, 8), hold=(0.3, 8), hswitch=(0.5, 8), pullup=(1.1, 8)),
    "v9": dict(sense=(0.75, 4), switch=(0.75, 6), hold=(0.75, 2), hswitch=(0.75, 3), pullup=(1.6, 3)),
}


def variant_cell(name, roles, folder):
    from apportion.cells import read_cell
    params = {"name": f"apc_iqsz_{name}", "topology": "iq_div2", "ring": True, "status": "draft",
              "roles": {r: {"w": w, "nf": nf} for r, (w, nf) in roles.items()}}
    path = Path(folder) / f"apc_iqsz_{name}.yaml"
    path.write_text(yaml.safe_dump(params))
    return read_cell(path)


def measure(name):
    from apportion.build import build_cell
    from apportion.extract import extract_cell
    from apportion.layout import plan
    from apportion.characterize import iq
    with tempfile.TemporaryDirectory(prefix="iqsz.") as tmp:
        cell = variant_cell(name, VARIANTS[name], tmp)
        build_cell(cell, Path(tmp) / "gds")
        net = extract_cell(cell, tmp)
        width = plan(cell).width
        out = {"roles": VARIANTS[name], "width_um": width, "points": []}
        for corner, f in POINTS:
            r = iq.simulate(iq.Job.drawn(cell, corner, f, net))
            out["points"].append({"corner": corner, "f": f, "ok": r.ok, "error_deg": r.error,
                                  "swing_V": r.swing, "why": r.why[:2]})
    return name, out


def _safe(name):
    try:
        return measure(name)
    except Exception as e:                 # an unroutable variant is a result too
        return name, {"roles": VARIANTS[name], "error": str(e)[:300], "width_um": None, "points": []}


def main(names):
    data = json.loads(OUT.read_text()) if OUT.exists() else {}
    with ProcessPoolExecutor(len(os.sched_getaffinity(0))) as pool:
        for name, out in pool.map(_safe, names):
            data[name] = out
            print(name, out["width_um"], [(p["corner"][:4], p["f"] / 1e9, p["ok"],
                                          round(p["swing_V"], 3), round(p["error_deg"], 3))
                                         for p in out["points"]], flush=True)
            OUT.write_text(json.dumps(data, indent=1, sort_keys=True, default=str) + "\n")


if __name__ == "__main__":
    main(sys.argv[1:] or list(VARIANTS))
