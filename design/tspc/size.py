"""Sizing of the TSPC divider cells by simulation on their Magic-extracted netlists.

Every candidate width set goes through the project's public stages, as a cell does:
the record (apportion.cells.read_cell, which refuses a width off the grid or too wide),
the layout and GDS (apportion.build.build_cell), Magic extraction with parasitic C
(apportion.extract.extract_cell) and the divider bench (apportion.characterize.divider,
its fmax criterion `Run.ok`: 16 output cycles counted exactly, every output period
swinging to 0.9 / 0.1 VDD, every output equal to the cell's Icarus model at 0.95 T after
each CLK rise (the model written into each variant's folder), every mode of a 2/3 cell
with MODOUT). Nothing here knows how a cell is drawn, so the script
runs unchanged on another layout engine.

Search (a greedy ladder, widths per role group):
  1. measure the starting set: fmax at typ and slow by bisection of log f in a bracket;
  2. one round: every group of roles scaled by each factor of FACTORS (snapped to 5 nm,
     kept within the template's finger limits), each variant simulated once per corner
     at STEP above the current fmax (the fmax criterion) and once at slow at FMIN_AT (the
     fmin criterion: the count, and every dynamic node within 10 % of a rail before the
     edge that reads it); a variant that passes all three is better;
  3. the passing variant with the least total width is taken and measured again
     (bisection), and the next round starts from it; the search stops when no variant
     passes at both corners or after --rounds.
Every variant, its widths and its result go to build/sizing/<cell>/log.json; the chosen
set is measured with the bench's own searches (divider.find_fmax and find_fmin: the
report's grids and bisections), its energy per input cycle at 2 GHz and its wiring C per
net, and written to design/tspc/sizing.json, from which sizing.md is written.

  python design/tspc/size.py apc_tspc_div2 --rounds 4       # sweep, then measure
  python design/tspc/size.py apc_tspc_dff --measure-only    # the set in cells/, measured
  python design/tspc/size.py --report                       # sizing.md from sizing.json

Run it under taskset (the pools are as wide as the cores this process may use).
"""
import argparse
import dataclasses
import hashlib
import json
import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import yaml

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from apportion.build import BUILD, build_cell                      # noqa: E402
from apportion.cells import TOPOLOGY_DIR, CellError, load_cell, read_cell  # noqa: E402
from apportion.characterize import divider as d                      # noqa: E402
from apportion.extract import extract_cell                           # noqa: E402
from apportion.template import template                              # noqa: E402

HERE = Path(__file__).resolve().parent
RESULTS = HERE / "sizing.json"
REPORT = HERE / "sizing.md"
FACTORS = (0.8, 1.25)        # scale of one role group per move
STEP = 1.04                  # a move must pass 4 % above the current fmax
BISECT = 3                   # bisections of log f when a set is measured in a bracket
SPAN = 1.12                  # the bracket: [fmax, SPAN x fmax] around the last figure
FMIN_AT = 1e6                # Hz: the fmin target (<= 1 MHz at slow), screened on every move
SCREEN = 3                   # sweep benches a screening run simulates (--screen; the final
                             # measurement always runs every one)

# Role groups per topology: roles that one move scales together (same stage, same type).
GROUPS = {
    "tspc_div2": {"p1": ["p1d", "p1c"], "n1": ["n1d"], "p2": ["p2c"], "n2": ["n2a", "n2c"],
                  "p3": ["p3b"], "n3": ["n3b", "n3c"], "out": ["pq", "nq"]},
    # the 2/3 cell by function along its two loops: DFF1 (A1, B1, QB1) and the
    # one-and-a-half-period path OUT -> A2 -> B2 -> QB2 -> MODOUT -> B1
    "tspc_23": {"dff1_s1": ["p1d", "p1c", "n1d"], "dff1_s2": ["p2c", "n2a", "n2c"],
                "dff1_p3": ["p3b"], "dff1_n3": ["n3b", "n3c"], "swallow": ["nmc", "nfrc"],
                "out": ["pout", "nout"], "nand_p": ["p4o", "p4m", "p4c"], "nand_n": ["n4o", "n4m"],
                "dff2_s2": ["p5c", "n5a", "n5c"], "dff2_s3": ["p6b", "n6b", "n6c"],
                "modout": ["pg", "ng"]},
}
# One role per group: the finest sweep (--single).
GROUPS["tspc_dff"] = GROUPS["tspc_div2"]
# The specification's targets (SPEC.md; extracted, this bench), GHz typ / slow, as in
# targets.yaml.
TARGETS = {"apc_tspc_div2": (6.5, 4.0), "apc_tspc_dff": (6.5, 4.0),
           "apc_tspc23": (3.5, 2.2), "apc_tspc23_fs": (4.0, 2.5)}
CORNER = dict(zip(("typ", "slow"), d.CORNERS))


def limits(dev_type):
    tpl = template()
    if dev_type == "nmos":
        return tpl.r["Act.a"], round(tpl.t["nmos_top"] - tpl.nmos_bottom_min, 3)
    return tpl.r["Act.a"], round(tpl.pmos_top_max - tpl.pmos_bottom, 3)


def widths_of(cell):
    return {r: spec["w"] for r, spec in cell.roles.items()}


def scaled(cell, widths, roles, factor):
    """widths with `roles` scaled by factor, on the 5 nm grid, within the finger limits;
    None when nothing changes."""
    out = dict(widths)
    for role in roles:
        kind = next(dv.type for dv in cell.devices if dv.role == role)
        lo, hi = limits(kind)
        out[role] = round(min(hi, max(lo, round(widths[role] * factor / 0.005) * 0.005)), 3)
    return None if out == widths else out


class Variant:
    """One width set of a cell, built and extracted under its own folder."""

    def __init__(self, cell, widths, root):
        self.name, self.widths = cell.name, dict(widths)
        # one folder per topology text, layout engine source and width set: a changed
        # circuit, placement or router never reuses an older netlist
        h = hashlib.sha1((TOPOLOGY_DIR / f"{cell.topology}.yaml").read_bytes())
        for src in sorted((ROOT / "apportion").glob("layout*.py")):
            h.update(src.read_bytes())
        topo = h.hexdigest()[:8]
        key = "_".join(f"{widths[r]:g}" for r in sorted(widths))
        self.dir = Path(root) / topo / key.replace(".", "p")
        self.dir.mkdir(parents=True, exist_ok=True)
        path = self.dir / "cells" / f"{cell.name}.yaml"
        path.parent.mkdir(exist_ok=True)
        data = {"name": cell.name, "topology": cell.topology, "ring": cell.ring,
                "roles": {r: {"w": w, "nf": 1} for r, w in widths.items()}}
        path.write_text(yaml.safe_dump(data, sort_keys=False))
        self.cell = read_cell(path)              # the project's own checks of the set
        if not (self.dir / "pex" / f"{cell.name}.spice").exists():
            build_cell(self.cell, self.dir / "gds")
            extract_cell(self.cell, self.dir)
        d.write_models(self.dir, [cell.name])     # what the fmax criterion compares with

    @property
    def total(self):
        return round(sum(self.widths[dv.role] for dv in self.cell.devices), 3)


class Sims:
    """ngspice runs of the divider bench on one thread pool as wide as the cores."""

    def __init__(self):
        self.ex = ThreadPoolExecutor(d.workers())

    def passes(self, variants_freqs, kind="fmax"):
        """[(variant, corner, f)] -> [all sweep benches pass the fmax (or fmin)
        criterion], all submitted at once."""
        futs = [[self.ex.submit(d.simulate, b, c, f, v.dir) for b in d.sweep_benches(v.name)[:SCREEN]]
                for v, c, f in variants_freqs]
        return [all(d.passed(fu.result(), kind) for fu in fs) for fs in futs]

    def why(self, v, corner, f):
        runs = [self.ex.submit(d.simulate, b, corner, f, v.dir) for b in d.sweep_benches(v.name)]
        return ["%s: %s" % (r.bench.name, "; ".join(r.why[:2])) for r in (fu.result() for fu in runs)
                if not r.ok]

    def bracket(self, v, corner, f0):
        """fmax of a variant near f0 (Hz): widen [lo, hi] until lo passes and hi fails,
        then BISECT bisections of log f. Returns (lo passing, hi failing)."""
        lo, hi = f0, f0 * SPAN
        ok_lo, ok_hi = self.passes([(v, corner, lo), (v, corner, hi)])
        while not ok_lo:
            lo, hi = lo / SPAN, lo
            ok_lo, = self.passes([(v, corner, lo)])
            if lo < 0.2e9:
                return None, lo
        while ok_hi:
            lo, hi = hi, hi * SPAN
            ok_hi, = self.passes([(v, corner, hi)])
        for _ in range(BISECT):
            mid = math.sqrt(lo * hi)
            lo, hi = (mid, hi) if self.passes([(v, corner, mid)])[0] else (lo, mid)
        return lo, hi


def sweep(name, rounds, start=None, single=False):
    cell = load_cell(name)
    root = BUILD / "sizing" / name
    log = []
    sims = Sims()
    best = Variant(cell, start or widths_of(cell), root)
    guess = {c: TARGETS[name][i] * 0.8e9 for i, c in enumerate(CORNER)}
    fmax = {}
    for c in CORNER:
        fmax[c] = sims.bracket(best, CORNER[c], guess[c])[0]
    log.append({"round": 0, "widths": best.widths, "fmax": fmax, "total": best.total})
    print(f"{name} start: typ {fmax['typ']/1e9:.3f} slow {fmax['slow']/1e9:.3f} GHz, total {best.total} um",
          flush=True)
    groups = ({r: [r] for r in sorted(cell.roles)} if single else GROUPS[cell.topology])
    for k in range(1, rounds + 1):
        moves = []
        for group, roles in groups.items():
            for factor in FACTORS:
                w = scaled(cell, best.widths, roles, factor)
                if w is None:
                    continue
                try:
                    moves.append((group, factor, Variant(cell, w, root)))
                except CellError as e:            # a set the layout cannot draw
                    log.append({"round": k, "move": f"{group} x{factor}", "error": str(e)})
        t = time.time()
        res = sims.passes([(v, CORNER[c], fmax[c] * STEP) for _, _, v in moves for c in CORNER])
        low = sims.passes([(v, CORNER["slow"], FMIN_AT) for _, _, v in moves], "fmin")
        ok = []
        for i, (group, factor, v) in enumerate(moves):
            p = dict(zip(CORNER, res[2 * i:2 * i + 2]))
            p["fmin_slow"] = low[i]
            log.append({"round": k, "move": f"{group} x{factor}", "widths": v.widths, "total": v.total,
                        "at": {c: fmax[c] * STEP for c in CORNER}, "fmin_at": FMIN_AT, "passes": p})
            print(f"  round {k} {group} x{factor}: typ {'pass' if p['typ'] else 'fail'} slow "
                  f"{'pass' if p['slow'] else 'fail'} fmin {'pass' if low[i] else 'fail'} "
                  f"(total {v.total} um)", flush=True)
            if all(p.values()):
                ok.append((v.total, group, factor, v))
        print(f"  round {k}: {len(moves)} moves in {time.time() - t:.0f} s", flush=True)
        if not ok:
            break
        _, group, factor, best = min(ok, key=lambda o: o[0])
        fmax = {c: sims.bracket(best, CORNER[c], fmax[c] * STEP)[0] for c in CORNER}
        log.append({"round": k, "taken": f"{group} x{factor}", "widths": best.widths, "fmax": fmax,
                    "total": best.total})
        print(f"{name} round {k}: {group} x{factor} -> typ {fmax['typ']/1e9:.3f} slow "
              f"{fmax['slow']/1e9:.3f} GHz, total {best.total} um", flush=True)
    path = root / "log.json"                 # every sweep of the cell, appended
    path.write_text(json.dumps((json.loads(path.read_text()) if path.exists() else []) + log, indent=1))
    return best


def net_c(v):
    """fF per topology net: every parasitic capacitor Magic extracted on the net (wiring,
    diffusion, coupling to any other net), summed; gate C is in the device models."""
    from apportion.characterize.sequential import match_nets
    from apportion.extract import read_netlist
    net = read_netlist(v.name, v.dir)
    names = {node: topo for topo, node in match_nets(v.cell, net).items()}
    total = {}
    for a, b, farad in net.caps:
        for node in (a, b):
            total[node] = total.get(node, 0.0) + farad
    return {names[n]: round(c * 1e15, 2) for n, c in sorted(total.items(), key=lambda x: -x[1])
            if n in names and names[n] not in ("VDD", "VSS")}


def measure(name, widths=None, sweep_log=None):
    """The bench's own fmax search (divider.find_fmax) on one width set; what fails at
    the first failing point. Written into sizing.json under the cell's name."""
    cell = load_cell(name)
    v = Variant(cell, widths or widths_of(cell), BUILD / "sizing" / name)
    pool = d.Pool(v.dir)
    out = {"widths": v.widths, "total_width_um": v.total, "criterion": d.FMAX_CRITERION,
           "area_um2": d.cell_area(name, v.dir), "net_c_fF": net_c(v)}
    for c, corner in CORNER.items():
        r = d.find_fmax(pool, name, corner)
        fail = r.get("fail")
        why = []
        if fail:
            for b in d.sweep_benches(name):
                run = pool.submit(b, corner, fail).result()
                if not run.ok:
                    why.append(f"{b.name}: {'; '.join(run.why[:2])}")
        agrees = None
        if r.get("pass"):
            agrees = all(d.model_agrees(pool.submit(b, corner, r["pass"]).result())[0]
                         for b in d.sweep_benches(name))
        out[c] = {"fmax_ghz": r["f"] and round(r["f"] / 1e9, 3), "pass_hz": r.get("pass"),
                  "fail_hz": fail, "fails_there": why, "model_agrees_at_fmax": agrees,
                  "target_ghz": TARGETS[name][list(CORNER).index(c)]}
        print(f"{name} {c}: fmax {out[c]['fmax_ghz']} GHz (target {out[c]['target_ghz']}), "
              f"model {'agrees' if agrees else 'DIFFERS'}; at {fail and fail / 1e9:.3f} GHz: {why}",
              flush=True)
    for c, corner in CORNER.items():
        r = d.find_fmin(pool, name, corner)
        why = []
        if r.get("fail"):
            for b in d.sweep_benches(name):
                run = pool.submit(b, corner, r["fail"]).result()
                if not run.fmin_ok:
                    why.append(f"{b.name}: {'; '.join((run.dynamic_why + run.why)[:2])}")
        out[c].update({"fmin_hz": r["f"], "fmin_bound": r.get("bound"), "fmin_fails_there": why,
                       "fmin_target_hz": FMIN_AT if c == "slow" else None})
        runs = [pool.submit(b, corner, d.TABLE_FREQ).result() for b in d.sweep_benches(name)]
        out[c]["energy_2ghz_fJ"] = round(runs[0].energy * 1e15, 1)
        print(f"{name} {c}: fmin {r['f']} Hz {r.get('bound') or ''}, energy at 2 GHz "
              f"{out[c]['energy_2ghz_fJ']} fJ ({runs[0].bench.name}); {why}", flush=True)
    pool.close()
    data = json.loads(RESULTS.read_text()) if RESULTS.exists() else {}
    data[name] = out
    RESULTS.write_text(json.dumps(data, indent=1, sort_keys=True) + "\n")
    return out


# The run that measured the committed sets (sizing.json), written into sizing.md's header.
RUNS = """Run (all figures below): `design/tspc/size.py <cell> --measure-only` for apc_tspc_div2,
apc_tspc23 and apc_tspc23_fs and the sweep `design/tspc/size.py apc_tspc_dff` (with the
fmin screen, 5f96225) for apc_tspc_dff, typ and slow, recorded in sizing.json by commit
8c52980 (the engine and topologies of its parent dca0a18); cores not recorded. This table
was written again by `design/tspc/size.py --report` in 27c2805 (the 'criterion' and
'model at fmax' columns; no figure changed)."""


def report():
    data = json.loads(RESULTS.read_text())
    for name, r in data.items():          # sets measured before the C column existed
        if "net_c_fF" not in r:
            r["net_c_fF"] = net_c(Variant(load_cell(name), r["widths"], BUILD / "sizing" / name))
    RESULTS.write_text(json.dumps(data, indent=1, sort_keys=True) + "\n")
    lines = ["# TSPC divider cells: widths chosen by simulation on the extracted netlist", "",
             "Written by `design/tspc/size.py --report` from `sizing.json`; do not edit.",
             "Each set is measured with the divider bench's own fmax search",
             "(`apportion.characterize.divider.find_fmax`: 16 output cycles counted exactly, every",
             "output period to >= 0.9 and <= 0.1 VDD, every output equal to the cell's Icarus model",
             "at 0.95 T after each CLK rise, a 2/3 cell in its /3, /2 and MODIN = 0 modes with",
             "MODOUT) on the Magic-extracted netlist of the cell built from that set; typ = mos_tt",
             "1.20 V 25 C, slow = mos_ss 1.08 V 125 C. 'criterion': the fmax criterion a set was",
             "measured with (sets measured before the model part joined it: count and swing",
             "alone, their 'model at fmax' the comparison made beside it). 'fails there': what the first failing",
             "point of the bisection shows. Measured on the layout engine and topologies of the",
             "commit that wrote this file.",
             *RUNS.splitlines(),
             "fmin: the bench's own search (`divider.find_fmin`: the count, and every dynamic node",
             "within 10 % of a rail just before the CLK edge that reads it), target <= 1 MHz at slow;",
             "energy per input cycle at 2 GHz from the cell's supply (the first sweep bench: a 2/3",
             "cell's /3 mode).", "",
             "| cell | fmax typ | target | fmax slow | target | criterion | model at fmax (typ / slow) "
             "| fmin typ | fmin slow | E 2 GHz typ fJ | total gate width | area | fails there (typ / slow) |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]

    def fmin(r):
        if "fmin_hz" not in r:
            return "not measured"
        if r["fmin_hz"]:
            return f"{r['fmin_hz'] / 1e6:.3g} MHz"
        return "none >= 1 kHz" if r.get("fmin_bound") == "<" else "fails at every grid point"
    for name in sorted(data):
        r = data[name]
        agrees = " / ".join({True: "agrees", False: "DIFFERS"}.get(r[c].get("model_agrees_at_fmax"), "-")
                            for c in CORNER)
        lines.append(f"| {name} | {r['typ']['fmax_ghz']} GHz | {r['typ']['target_ghz']} | "
                     f"{r['slow']['fmax_ghz']} GHz | {r['slow']['target_ghz']} | "
                     f"{r.get('criterion', 'count, swing')} | {agrees} | {fmin(r['typ'])} | "
                     f"{fmin(r['slow'])} | {r['typ'].get('energy_2ghz_fJ', '-')} | {r['total_width_um']} um | "
                     f"{r['area_um2']} um2 | "
                     f"{' / '.join('; '.join(r[c]['fails_there']) or '-' for c in CORNER)} |")
    fails = [(n, c, data[n][c].get("fmin_fails_there")) for n in sorted(data) for c in CORNER]
    if any(w for _, _, w in fails):
        lines += ["", "## What fails at fmin (the first failing point below it)", ""]
        lines += [f"- {n} {c}: {'; '.join(w)}" for n, c, w in fails if w]
    lines += ["", "## Extracted parasitic C per net (fF, largest first)", ""]
    for name in sorted(data):
        c = sorted(data[name]["net_c_fF"].items(), key=lambda kv: -kv[1])
        lines.append(f"- {name}: " + ", ".join(f"{k} {v:g}" for k, v in c))
    lines += ["", "## Widths (um, one finger each)", ""]
    for name in sorted(data):
        w = data[name]["widths"]
        lines.append(f"- {name}: " + ", ".join(f"{k} {v:g}" for k, v in w.items()))
    REPORT.write_text("\n".join(lines) + "\n")


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("cell", nargs="?")
    ap.add_argument("--rounds", type=int, default=3)
    ap.add_argument("--measure-only", action="store_true")
    ap.add_argument("--report", action="store_true")
    ap.add_argument("--start", help="a parameter file whose widths start the sweep")
    ap.add_argument("--single", action="store_true", help="one role per move")
    ap.add_argument("--factors", help="scale factors of a move, e.g. 0.9,1.1")
    ap.add_argument("--step", type=float, help="a move must pass this factor above fmax")
    ap.add_argument("--screen", type=int, help="sweep benches simulated per screening run "
                    "(2/3 cells: 2 = the /3 and /2 modes, MODIN = 0 only in the final measurement)")
    a = ap.parse_args()
    if a.report:
        report()
        return
    global FACTORS, STEP, SCREEN
    SCREEN = a.screen or SCREEN
    FACTORS = tuple(float(x) for x in a.factors.split(",")) if a.factors else FACTORS
    STEP = a.step or STEP
    start = widths_of(read_cell(a.start)) if a.start else None
    best = None if a.measure_only else sweep(a.cell, a.rounds, start, a.single)
    measure(a.cell, best.widths if best else None)
    report()


if __name__ == "__main__":
    main()
