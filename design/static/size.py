"""Sizing of the static cells by simulation on their schematics, on the divider
bench of apportion.characterize.divider (ideal clock through two kit sg13g2_inv_4, each
output loaded by a kit sg13g2_inv_1 + 2 fF, the bench's fmax criterion `Run.ok`: exact
count over the judged output periods, a 0.9/0.1 VDD swing in every one and every output
equal to the cell's Icarus model at 0.95 T after each CLK rise, every mode, MODOUT
included; the figures in sizing.json written before that model part joined the criterion
were judged on count and swing alone), kit PSP models at typ (mos_tt 1.20 V 25 C) and slow (mos_ss 1.08 V 125 C).

    .venv/bin/python design/static/size.py [sdff|static23|div1415 ...]   (sizing.json)
    .venv/bin/python design/static/size.py proofs                        (proofs.json)
    .venv/bin/python design/static/size.py sdff-extracted [name ...]     (sizing.json)
    .venv/bin/python design/static/size.py static23-extracted [name ...] (sizing.json)
    .venv/bin/python design/static/size.py choose [cell ...]             (sizing.json)

Each step tries a few width sets (CANDIDATES, in um per role, one finger each) and keeps
the one with the lowest energy per input cycle at 1 GHz (typ) among those whose schematic
fmax clears the specification's target (SPEC.md, targets.yaml) by MARGIN at both
corners: the targets are judged on extracted netlists, and wiring C cost the kit's own
sg13g2_dfrbp_1 28 % of its fmax (3.66 -> 2.65 GHz typ, reports/dividers.md of 42fb896,
design/static/README.md [D0]). Results, every candidate's included, go to
design/static/sizing.json; the chosen widths are those of cells/<cell>.yaml (checked).

Run times are long (a 14/15 run is about a minute per 40 input cycles on one core), so a
candidate is screened by pass/fail of every mode at MARGIN x each target and its energy
at 1 GHz; only the chosen one's fmax is searched, by the bench's own find_fmax (the grid,
then 6 bisections: 1.1 %; the 14/15: 3 bisections, 9 %, over 4 judged output periods).
"""
import dataclasses
import json
import math
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from apportion.cells import _check_role, load_cell                 # noqa: E402
from apportion.characterize import divider as d                    # noqa: E402
from apportion.netlist import schematic                            # noqa: E402

sys.path.insert(0, str(ROOT / "tests"))     # the tests' planted fault, for the swap proof
from faults import patching, swapped_chain                          # noqa: E402

OUT = Path(__file__).resolve().parent / "sizing.json"
BUILD = ROOT / "build" / "static_size"
TYP, SLOW = d.CORNERS
MARGIN = 1.35                       # schematic fmax / extracted target (see above)
TARGETS = {"apc_sdff": {TYP: 2.0e9}, "apc_static23": {TYP: 1.2e9, SLOW: 0.8e9},
           "apc_div1415": {TYP: 0.8e9, SLOW: 0.5e9}}

FF = ("nck pck ndi pdi nmd nmc pmk nmk nmf nsd nsc psk nsk nsf").split()


def _ff(nd, nc, pk, nk, nf, ck=(0.3, 0.45), di=(0.2, 0.3)):
    """The flip-flop's roles: data nMOS nd, clocked foot nc, keeper pMOS pk / nMOS nk,
    keeper foot nf (master and slave alike), clock and data inverters (n, p)."""
    return {"nck": ck[0], "pck": ck[1], "ndi": di[0], "pdi": di[1],
            "nmd": nd, "nmc": nc, "pmk": pk, "nmk": nk, "nmf": nf,
            "nsd": nd, "nsc": nc, "psk": pk, "nsk": nk, "nsf": nf}


CANDIDATES = {
    "apc_sdff": {
        "A": {**_ff(0.4, 0.5, 0.2, 0.2, 0.3), "nq": 0.3, "pq": 0.45},
        "B": {**_ff(0.6, 0.8, 0.15, 0.2, 0.3), "nq": 0.4, "pq": 0.6},
        "C": {**_ff(0.5, 0.6, 0.15, 0.15, 0.2), "nq": 0.4, "pq": 0.6},
        "D": {**_ff(0.8, 0.87, 0.15, 0.2, 0.3, ck=(0.4, 0.6)), "nq": 0.5, "pq": 0.8},
        "E": {**_ff(0.4, 0.5, 0.15, 0.15, 0.15, ck=(0.2, 0.3), di=(0.15, 0.2)), "nq": 0.3, "pq": 0.45},
        "F": {**_ff(0.3, 0.4, 0.15, 0.15, 0.15, ck=(0.2, 0.3), di=(0.15, 0.2)), "nq": 0.3, "pq": 0.45},
    },
    # gates: NAND MCB (nna/pna), OAI21 D1 (noa/poa), NOR D2 (nnr/pnr), NAND D3B (nne/pne);
    # OUT and MODOUT inverters (nout/pout) drive the pins
    "apc_static23": {
        "A": {**_ff(0.4, 0.5, 0.2, 0.2, 0.3, ck=(0.4, 0.6)), "nna": 0.2, "pna": 0.2,
              "noa": 0.3, "poa": 0.4, "nnr": 0.3, "pnr": 0.4, "nne": 0.2, "pne": 0.2,
              "nout": 0.3, "pout": 0.45},
        "S": {**_ff(0.3, 0.4, 0.15, 0.15, 0.2, ck=(0.3, 0.45), di=(0.15, 0.2)),
              "nna": 0.15, "pna": 0.15, "noa": 0.2, "poa": 0.3, "nnr": 0.2, "pnr": 0.3,
              "nne": 0.15, "pne": 0.15, "nout": 0.3, "pout": 0.45},
        "E": {**_ff(0.4, 0.5, 0.15, 0.15, 0.15, ck=(0.3, 0.45), di=(0.15, 0.2)),
              "nna": 0.15, "pna": 0.15, "noa": 0.2, "poa": 0.3, "nnr": 0.2, "pnr": 0.3,
              "nne": 0.15, "pne": 0.15, "nout": 0.3, "pout": 0.45},
        "XS": {**_ff(0.2, 0.3, 0.15, 0.15, 0.15, ck=(0.2, 0.3), di=(0.15, 0.15)),
               "nna": 0.15, "pna": 0.15, "noa": 0.15, "poa": 0.2, "nnr": 0.15, "pnr": 0.2,
               "nne": 0.15, "pne": 0.15, "nout": 0.2, "pout": 0.3},
    },
}


SDFF = CANDIDATES["apc_sdff"]["E"]       # the flip-flop the 14/15 was sized with (sizing.json)
# the 14/15 is eight apc_sdff: only its feedback gate (nfb/pfb, up to three in series)
# and the MODOUT NOR (nmo/pmo, drives the pin) are its own. Its record takes every width
# from the cells it places (roles_from in cells/apc_div1415.yaml): the flip-flop roles are
# apc_sdff's whatever apc_sdff is sized to, so only the gates' are checked against this.
MACRO_SOURCES = {"apc_div1415": "apc_sdff"}
CANDIDATES["apc_div1415"] = {
    "A": {**SDFF, "nfb": 0.3, "pfb": 0.5, "nmo": 0.3, "pmo": 0.6},
}

# the 14/15's runs are long: its figures judge 4 output periods (60 input cycles) and
# its fmax is found with 3 bisections
# (its grid stops at 4 GHz: no 14/15 outruns its own flip-flop's /2 fmax, 3.08 GHz typ on
# the schematic: `size.py sdff`, ec7861a, design/static/README.md [S1])
OPTIONS = {"apc_div1415": {"steps": 3, "periods": 4, "grid": (0.5e9, 1e9, 2e9, 4e9)}}


def _spec(w):
    """A role's width: w (um, one finger) or [w, nf] (nf fingers of w each)."""
    return {"w": w[0], "nf": w[1]} if isinstance(w, (list, tuple)) else {"w": w, "nf": 1}


def record(cell, roles, critical=None):
    """The cell's record with other widths (checked as cells/*.yaml are: a width that does
    not fit the template is refused) and, if given, other critical nets."""
    base = load_cell(cell)
    types = {d.role: d.type for d in base.devices}
    checked = {r: _check_role(cell, r, _spec(w), types[r]) for r, w in roles.items()}
    if critical is None:
        return dataclasses.replace(base, roles=checked)
    return dataclasses.replace(base, roles=checked, critical=tuple(critical))


def build_dir(cell, name):
    """A bench folder holding the candidate's schematic under the cell's own name and the
    cell's Verilog model (the fmax criterion compares every run with it)."""
    out = BUILD / cell / name
    (out / "schematic").mkdir(parents=True, exist_ok=True)
    (out / "schematic" / f"{cell}.spice").write_text(schematic(record(cell, CANDIDATES[cell][name])))
    d.write_models(out, [cell])
    return out


SWEEP = d.sweep_benches


def benches(cell, periods=0):
    return [dataclasses.replace(b, periods=periods) for b in SWEEP(cell)]


def passes(pool, cell, corner, f, periods=0):
    """Every mode of the cell meets the fmax criterion at f."""
    runs = pool.runs([(b, corner, f) for b in benches(cell, periods)])
    return all(r.ok for r in runs), [w for r in runs for w in r.why]


def fmax(pool, cell, corner, steps, periods=0, grid=None):
    """The divider bench's find_fmax with `steps` bisections (and, for the long 14/15
    runs, `periods` judged output periods instead of 16, a shorter grid)."""
    saved, sweep, saved_grid = dict(d.STEPS), d.sweep_benches, d.FMAX_GRID
    d.STEPS["fmax"] = steps
    d.FMAX_GRID = grid or d.FMAX_GRID
    if periods:
        d.sweep_benches = lambda c: benches(c, periods)
    try:
        return d.find_fmax(pool, cell, corner)
    finally:
        d.STEPS.clear()
        d.STEPS.update(saved)
        d.sweep_benches = sweep
        d.FMAX_GRID = saved_grid


def screen(cell, name, periods=0):
    """A candidate: pass/fail of every mode at MARGIN x each target, energy at 1 GHz."""
    t = time.time()
    pool = d.Pool(build_dir(cell, name))
    try:
        out = {"roles": CANDIDATES[cell][name]}
        for corner, f in TARGETS[cell].items():
            ok, why = passes(pool, cell, corner, MARGIN * f, periods)
            out[f"passes_{corner.split('_')[0]}_at_{MARGIN * f / 1e9:.3g}GHz"] = ok
            if not ok:
                out[f"why_{corner.split('_')[0]}"] = why[:3]
        runs = pool.runs([(b, TYP, d.ENERGY_FREQ) for b in benches(cell, periods)])
        out["energy_1ghz_typ_fJ"] = round(runs[0].energy * 1e15, 2)
        out["clk_energy_1ghz_typ_fJ"] = round(runs[0].clk_energy * 1e15, 2)
        out["clk_to_out_1ghz_typ_ps"] = None if math.isnan(runs[0].tcq) else round(runs[0].tcq * 1e12, 1)
        out["ok_1ghz"] = all(x.ok for x in runs)
        out["meets"] = all(v for k, v in out.items() if k.startswith("passes_"))
    finally:
        pool.close()
    out["seconds"] = round(time.time() - t)
    return out


def size(cell, results, steps=6, periods=0, grid=None):
    res = results.setdefault(cell, {"candidates": {}})
    for name in CANDIDATES[cell]:
        if name not in res["candidates"]:
            res["candidates"][name] = screen(cell, name, periods)
            print(cell, name, res["candidates"][name], flush=True)
            save(results)
    ok = [n for n, f in res["candidates"].items() if f["meets"]]
    chosen = min(ok, key=lambda n: res["candidates"][n]["energy_1ghz_typ_fJ"]) if ok else None
    res["chosen"] = chosen
    if chosen and res.get("fmax", {}).get("candidate") != chosen:
        pool = d.Pool(build_dir(cell, chosen))
        try:
            res["fmax"] = {"candidate": chosen, "bisections": steps, "periods": periods or d.PERIODS,
                           "grid": list(grid or d.FMAX_GRID)}
            for corner in (TYP, SLOW):
                r = fmax(pool, cell, corner, steps, periods, grid)
                res["fmax"][corner.split("_")[0]] = {k: r.get(k) for k in ("f", "pass", "fail")}
                print(cell, chosen, corner, res["fmax"][corner.split("_")[0]], flush=True)
                save(results)
        finally:
            pool.close()
    save(results)
    return chosen


def save(results):
    OUT.write_text(json.dumps(results, indent=1, sort_keys=True) + "\n")


# apc_sdff drawn by the layout engine (apportion.layout: placement weighted by the
# topology's `critical:` nets), checked by the kit's DRC and LVS, Magic-extracted with
# parasitic C, on the same bench: the sizing on the extracted netlist
SDFF_J0 = {**_ff(0.6, 0.79, 0.3, 0.15, 0.15, ck=(0.3, 0.45), di=(0.2, 0.3)), "nq": 0.3, "pq": 0.45}
SDFF_N0 = {**_ff(0.79, 0.79, 0.3, 0.15, 0.15, ck=(0.4, 0.6), di=(0.3, 0.45)), "nq": 0.3, "pq": 0.45}
GATES_E = {k: v for k, v in CANDIDATES["apc_static23"]["E"].items() if k not in FF}

# The flip-flop of nMOS pass latches (topologies.py pass_latch, LATCH = "pass"): master
# pass nMOS nmp, slave pass nMOS nsp, keepers pmk/nmk/nmf and psk/nsk/nsf, the slave's
# two input inverters nx/px, clock inverter, data inverter and Q/QB inverters.
LATCH = "pass"
FF_PASS = ("nck pck ndi pdi nmp pmk nmk nmf nx px nsp psk nsk nsf").split()


def _pf(mp, sp, pk, nk=0.15, nf=0.15, ck=(0.79, 1.2), di=(0.5, 0.75), x=(0.5, 0.3), q=(0.6, 0.6)):
    return {"nck": ck[0], "pck": ck[1], "ndi": di[0], "pdi": di[1], "nmp": mp, "pmk": pk,
            "nmk": nk, "nmf": nf, "nx": x[0], "px": x[1], "nsp": sp, "psk": pk, "nsk": nk,
            "nsf": nf, "nq": q[0], "pq": q[1]}


SDFF_C1 = _pf(0.79, 0.79, 0.15)
EXTRACTED = {      # cell: {name: (roles, critical nets: None = the topology's list)}
    "apc_sdff": {
        "E": (CANDIDATES["apc_sdff"]["E"], None),
        "L": ({**_ff(0.4, 0.5, 0.3, 0.15, 0.15, ck=(0.2, 0.3), di=(0.15, 0.2)), "nq": 0.3, "pq": 0.45}, None),
        "E0": (CANDIDATES["apc_sdff"]["E"], ()),
        "J0": (SDFF_J0, ()),
        "L0": ({**_ff(0.4, 0.5, 0.3, 0.15, 0.15, ck=(0.2, 0.3), di=(0.15, 0.2)), "nq": 0.3, "pq": 0.45}, ()),
        "J": (SDFF_J0, None),
        "N0": (SDFF_N0, ()),
        # pass latches (LATCH = "pass"); C1: the X and Q inverters skewed to the nMOS (they
        # answer the slow rising edge of a latch node), keepers at the minimum
        "C1": (SDFF_C1, ()),
        "P11": (_pf(0.79, 0.79, 0.2, x=(0.79, 0.45), q=(0.79, 0.8)), ()),
        "C2": (_pf(0.79, 0.79, 0.15, di=(0.3, 0.45)), ()),
    },
    # the 2/3 cell: gates as chosen on the schematic (E), flip-flops as apc_sdff's sets
    "apc_static23": {
        "E": (CANDIDATES["apc_static23"]["E"], None),
        "N0": ({**{k: v for k, v in SDFF_N0.items() if k in FF}, **GATES_E}, None),
        # the one clock inverter drives CLKB to four latches across the cell (23 fF in N0,
        # Magic C of `size.py static23-extracted`, f48a5d0, design/static/README.md [S5])
        "N0C": ({**{k: v for k, v in SDFF_N0.items() if k in FF}, **GATES_E, "nck": 0.79, "pck": 1.2}, None),
        # the gates drive 12-18 fF of wire each in N0 (D2, F2_S, D3B; same run [S5]): 2.5 x wider
        "N0G": ({**{k: v for k, v in SDFF_N0.items() if k in FF}, **GATES_E, "nna": 0.3, "pna": 0.3,
                 "noa": 0.5, "poa": 0.75, "nnr": 0.5, "pnr": 0.75, "nne": 0.4, "pne": 0.4}, None),
        "N0G2": ({**{k: v for k, v in SDFF_N0.items() if k in FF}, **GATES_E, "nna": 0.5, "pna": 0.5,
                  "noa": 0.79, "poa": 1.2, "nnr": 0.79, "pnr": 1.2, "nne": 0.6, "pne": 0.6}, None),
        # pass-latch flip-flops (apc_sdff's C1), the states read through inverters (q: A1,
        # A1B, A2), the MODOUT latch a pass latch; one clock inverter of two fingers for
        # the four latches; gates as N0G2
        "C1S2": ({**{k: v for k, v in SDFF_C1.items() if k in FF_PASS or k in ("nq", "pq")},
                  "nck": [0.79, 2], "pck": [1.2, 2], "nna": 0.5, "pna": 0.5, "noa": 0.79, "poa": 1.2,
                  "nnr": 0.79, "pnr": 1.2, "nne": 0.6, "pne": 0.6, "nout": 0.3, "pout": 0.45}, None),
    },
}


# The fmax grid of the static cells' extracted sizing: the bench's from 0.5 GHz up, with
# 0.25 and 0.125 GHz below it (apc_static23 under the model criterion fails at 0.5 GHz at
# slow); above 0.5 GHz the same points, so a cell passing there gets the same search.
STATIC_GRID = (0.125e9, 0.25e9) + d.FMAX_GRID


def extracted(results, cell, names=None):
    """Each EXTRACTED[cell] width set drawn by the layout engine, checked by the kit's DRC
    and LVS, Magic-extracted with parasitic C, and measured on the divider bench: fmax
    (every mode the sweeps require) at both corners, energy and CLK -> output at 1 GHz
    (typ, the first mode). Results in sizing.json under "<cell>_extracted"."""
    from apportion import extract as ex
    from apportion.build import build_cell
    from apportion.characterize import cell_width
    from apportion.netlist import cdl
    from apportion.verify import run_drc, run_lvs
    res = results.setdefault(f"{cell}_extracted", {})
    source = d.netlist_of
    d.netlist_of = lambda c, build_dir: Path(build_dir).resolve() / "pex" / f"{c}.spice"
    try:
        for name, (roles, critical) in EXTRACTED[cell].items():
            if name in res or (names and name not in names):
                continue
            bd = BUILD / "extracted" / cell / name
            rec = record(cell, roles, critical)
            gds = build_cell(rec, bd / "gds")
            (bd / f"{cell}.cdl").write_text(cdl(rec))
            drc = run_drc(gds, cell, bd / "drc")
            lvs = run_lvs(gds, bd / f"{cell}.cdl", cell, bd / "lvs")
            ex.extract_cell(rec, bd)
            d.write_models(bd, [cell])
            pool = d.Pool(bd)
            try:
                out = {"roles": roles, "latch": LATCH, "critical": list(rec.critical), "drc_errors": drc.errors,
                       "lvs_match": lvs.match, "width_um": cell_width(gds, cell)}
                out["criterion"] = d.FMAX_CRITERION
                for corner in (TYP, SLOW):
                    r = d.find_fmax(pool, cell, corner, STATIC_GRID)
                    out[corner.split("_")[0]] = {k: r.get(k) for k in ("f", "pass", "fail")}
                runs = pool.runs([(b, TYP, d.ENERGY_FREQ) for b in d.sweep_benches(cell)])
                out["energy_1ghz_typ_fJ"] = round(runs[0].energy * 1e15, 2)
                out["clk_energy_1ghz_typ_fJ"] = round(runs[0].clk_energy * 1e15, 2)
                out["clk_to_out_1ghz_typ_ps"] = None if math.isnan(runs[0].tcq) else round(runs[0].tcq * 1e12, 1)
            finally:
                pool.close()
            res[name] = out
            print("extracted", cell, name, out, flush=True)
            save(results)
    finally:
        d.netlist_of = source


PROOFS = Path(__file__).resolve().parent / "proofs.json"
MIX_F = 0.7e9


def proof_items():
    """The longer proofs (the tests run shorter ones): the mixed chain at every control
    word at typ and at all-ones at slow, 2 judged output periods (56..63 input cycles
    each) after MIX_SETTLE; the 14/15 in both modes at both corners at its targets, 4
    output periods; the P/MODIN swap on apc_static23 in a two-cell chain at slow (typ is
    in the tests; the tests' patch on a copy of the chain's deck), 4 output periods."""
    items = [(dataclasses.replace(b, periods=2), TYP, MIX_F) for b in d.mix_benches()]
    items += [(dataclasses.replace(b, periods=2), SLOW, MIX_F) for b in d.mix_benches()
              if b.p == b.p1 == b.p2 == 1]
    for corner, f in ((TYP, 0.8e9), (SLOW, 0.5e9)):
        items += [(dataclasses.replace(b, periods=4), corner, f) for b in d.cell_benches("apc_div1415")]
    items += [(d.Bench("chain", "apc_static23", 1, 1, 0, periods=4), SLOW, 0.8e9),
              (swapped_chain("apc_static23", periods=4), SLOW, 0.8e9)]
    return items


def proofs():
    pool = d.Pool(d.prepare_schematics(BUILD / "proofs", extracted=(d.MIX_CELLS[0],)))
    out = []
    with patching(d):       # the swapped chain's deck gets the tests' patch; others unchanged
        _proofs(pool, out)


def _proofs(pool, out):
    try:
        items = proof_items()
        for it in items:
            pool.submit(*it)
        for b, corner, f in items:
            r = pool.submit(b, corner, f).result()
            agrees, pairs, state = d.model_agrees(r)
            row = {"bench": b.name, "corner": corner.split("_")[0], "f": f, "ratio": b.ratio,
                   "window": b.window, "counts": r.counts, "ok": r.ok, "count_ok": r.count_ok,
                   "model_agrees": agrees, "why": r.why[:4],
                   "duty": {k: round(float(v), 4) for k, v in r.duty.items()},
                   "measured_ratio": {k: round(b.window / v, 3) for k, v in r.counts.items() if v},
                   "options": r.options}
            if not agrees:
                row["model_diff"] = {n: [i for i, (x, y) in enumerate(zip(*p)) if x != y][:5]
                                     for n, p in pairs.items() if isinstance(p, tuple)}
            out.append(row)
            print(row, flush=True)
            PROOFS.write_text(json.dumps(out, indent=1) + "\n")
    finally:
        pool.close()


EXTRACTED_TARGETS = {"apc_sdff": {"typ": 2.0e9}, "apc_static23": {"typ": 1.2e9, "slow": 0.8e9}}


def choose_extracted(cell, res, energy_limit=None):
    """The extracted choice: among the clean sets (kit DRC 0, LVS match) that meet every
    fmax target (and, for apc_sdff, the energy below `energy_limit`, the kit's extracted
    sg13g2_dfrbp_1 on the same bench), the lowest energy; when none meets them, the set
    with the highest fmax at the corner whose target is hardest (the lowest fmax / target
    ratio of the best set), which is what the chain above it needs."""
    # like with like: the sets measured under today's fmax criterion (a set measured before
    # the model part joined it is listed, not chosen, until it is measured again)
    # and the flip-flop of today's topology (sets of the earlier stacked latch, "latch"
    # absent, are listed, not chosen: their roles no longer exist)
    clean = {n: r for n, r in res.items() if n in EXTRACTED[cell] and r["drc_errors"] == 0
             and r["lvs_match"] and r.get("criterion") == d.FMAX_CRITERION
             and r.get("latch", "stack") == LATCH}
    if not clean:
        raise ValueError(f"{cell}: no clean extracted set measured under the criterion "
                         f"'{d.FMAX_CRITERION}': measure them again (size.py ...-extracted)")

    def f(r, c):
        return (r.get(c) or {}).get("f") or 0.0

    def meets(r):
        return (all(f(r, c) >= t for c, t in EXTRACTED_TARGETS[cell].items())
                and (energy_limit is None or r["energy_1ghz_typ_fJ"] < energy_limit))
    ok = [n for n, r in clean.items() if meets(r)]
    if ok:
        return min(ok, key=lambda n: clean[n]["energy_1ghz_typ_fJ"]), "meets the targets, lowest energy"
    hard = min(EXTRACTED_TARGETS[cell], key=lambda c: max(f(r, c) for r in clean.values()) / EXTRACTED_TARGETS[cell][c])
    best = max(clean, key=lambda n: (f(clean[n], hard), -clean[n]["energy_1ghz_typ_fJ"]))
    return best, f"no clean set meets the targets: the highest fmax at {hard}"


def choose(results, cells=None):
    """Writes each extracted sizing's choice and why into sizing.json (`cells`: those
    only, default every cell with an extracted sizing)."""
    kit = json.loads((ROOT / "reports" / "dividers.json").read_text())
    limit = kit["cells"][d.KIT_DFF_PEX]["typ"]["energy_1ghz_fJ"]
    for cell in cells or EXTRACTED:
        res = results.get(f"{cell}_extracted")
        if res:
            names = {n: r for n, r in res.items() if n in EXTRACTED[cell]}
            chosen, why = choose_extracted(cell, names, limit if cell == "apc_sdff" else None)
            res.update({"chosen": chosen, "why": why,
                        "targets": {**EXTRACTED_TARGETS[cell],
                                    **({"energy_below_fJ": limit} if cell == "apc_sdff" else {})}})
            if cell == "apc_static23":       # a draft: its target rows read these (targets.yaml)
                res["figures"] = figures(cell, chosen, res[chosen])
            print(cell, chosen, why)
    save(results)


def figures(cell, name, r):
    """{corner: {"fmax": {"f", "text", "why"}}}: the chosen set's fmax and what fails at
    its first failing point (the bench's reasons, as reports/dividers.json gives them)."""
    bd = BUILD / "extracted" / cell / name
    d.write_models(bd, [cell])
    source = d.netlist_of
    d.netlist_of = lambda c, build_dir: Path(build_dir).resolve() / "pex" / f"{c}.spice"
    pool = d.Pool(bd)
    out = {}
    try:
        for corner in (TYP, SLOW):
            got = r.get(corner.split("_")[0]) or {}
            fail = got.get("fail") or STATIC_GRID[0]
            runs = pool.runs([(b, corner, fail) for b in d.sweep_benches(cell)])
            why = "; ".join(f"{x.bench.name}: {'; '.join(x.why)}" for x in runs if not x.ok)
            out[corner.split("_")[0]] = {"fmax": {
                "f": got.get("f"), "why": f"at {fail / 1e9:.3g} GHz: {why}"[:600],
                "text": d._f(got["f"]) if got.get("f") else f"< {STATIC_GRID[0] / 1e9:.3g} GHz"}}
    finally:
        pool.close()
        d.netlist_of = source
    return out


def check_records(results):
    """cells/<cell>.yaml carries the chosen candidate's widths: the extracted sizing's
    choice where there is one (and its critical nets), else the schematic one."""
    bad = []
    for cell in sorted(set(CANDIDATES) | {c[:-len("_extracted")] for c in results if c.endswith("_extracted")}):
        rec = load_cell(cell)
        have = {r: v["w"] if v.get("nf", 1) == 1 else [v["w"], v["nf"]] for r, v in rec.roles.items()}
        ext = results.get(f"{cell}_extracted", {}).get("chosen")
        if ext:
            want, critical = EXTRACTED[cell][ext]
            name = f"extracted candidate {ext}"
            if critical is not None and tuple(critical) != tuple(rec.critical):
                bad.append(f"{cell}: topology critical {list(rec.critical)} != {name} {list(critical)}")
        elif results.get(cell, {}).get("chosen"):
            want, name = CANDIDATES[cell][results[cell]["chosen"]], f"candidate {results[cell]['chosen']}"
        else:
            continue
        if cell in MACRO_SOURCES:
            # the flip-flop roles are the placed cell's (the loader), not the sizing's
            placed = load_cell(MACRO_SOURCES[cell]).roles
            want = {r: w for r, w in want.items() if r not in placed and r not in FF}
            have = {r: w for r, w in have.items() if r not in placed}
        if have != want:
            bad.append(f"{cell}: cells/{cell}.yaml {have} != {name} {want}")
    return bad


def main(argv):
    results = json.loads(OUT.read_text()) if OUT.exists() else {}
    steps = {"sdff": "apc_sdff", "static23": "apc_static23", "div1415": "apc_div1415"}
    if argv == ["proofs"]:
        return proofs()
    if argv[:1] == ["choose"]:
        return choose(results, argv[1:] or None)
    if argv[:1] in (["sdff-extracted"], ["static23-extracted"]):
        cell = {"sdff-extracted": "apc_sdff", "static23-extracted": "apc_static23"}[argv[0]]
        return extracted(results, cell, argv[1:])
    for arg in argv or list(steps):
        cell = steps[arg]
        print(cell, "chosen:", size(cell, results, **OPTIONS.get(cell, {})))
    for problem in check_records(results):
        print("MISMATCH", problem)


if __name__ == "__main__":
    main(sys.argv[1:])
