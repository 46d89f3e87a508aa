"""reports/dividers.md and .json written from rows: one row per cell of the bench (and one
for the two-cell chain), so that `make dividers` simulates only the cells whose inputs
changed (issue 17) and writes the merged report from the rows kept and the rows new.

A cell's row is its entry of reports/dividers.json `cells` (divider.figures) with two
fields added:
  inputs   the hash of what the row was computed from (apportion.inputs.divider)
  report   the lines of reports/dividers.md that are the cell's: its results line, its
           notes at 2 GHz, its MODOUT duty, its lines of the fmax and fmin failure tables,
           its division proofs per corner, its energy at the thesis frequency (the two
           2/3 cells) and the runs that needed other integration options
The chain's row is reports/dividers.json `chain` (the grid's runs, as before) with
`chain_inputs` and `chain_report` (its proof lines per corner, its grid lines, the grid
point where its count fails, its fallbacks) beside it.

report_text(rows, chain, run) writes the report from the rows alone; rows_of(m) cuts a
measurement (divider.measure) into rows, so a full run and a run of one cell write the
same bytes. parse_report(text) cuts a committed report into its rows' `report` fields
(what the committed rows were stamped from, issue 17).
"""
import math
import re

from . import divider as dv
from .divider import (CHAIN_FREQ, CORNERS, PROOF_FREQ, REPORT_CELLS, THESIS_FREQ, _c, _f,
                      _fmax_text, _fmin_text, _g, _r3, _yn, dynamic_nodes, modout_duty)

CHAIN = "chain"


def unit_of(bench):
    """The row a bench's runs belong to: the chain, the kit flip-flop (schematic or
    extracted), or the cell."""
    if bench.kind == "chain":
        return CHAIN
    if bench.kind == "dfrbp":
        return dv.KIT_DFF_PEX if bench.extracted else dv.KIT_DFF
    return bench.cell


def _proof_line(run, agree):
    b = run.bench
    swing = [w for w in run.why if "swing" in w or "bands" in w]
    dyn = ("n/a" if not dynamic_nodes(b, run.build_dir) else
           "pass" if not run.dynamic_why else "FAIL: " + "; ".join(run.dynamic_why))
    return (f"| {b.name} | {_c(run.corner)} | {_f(run.freq)} | {b.ratio} "
            f"| {run.counts.get(b.divided[0], '-')} / {b.window} "
            f"| {'pass' if run.count_ok else 'FAIL'} "
            f"| {'pass' if not swing else 'FAIL: ' + '; '.join(swing)} | {dyn} "
            f"| {_yn(agree)} |")


def rows_of(m, cells):
    """{cell: its `report` field} for `cells` of a measurement m (divider.measure), and
    the chain's `chain_report` (None when m holds no chain runs)."""
    S = m["sweep"]
    before = dv._before()
    out = {}
    for cell in cells:
        row = [cell, f"{m['area'][cell]:.4g}"]
        row += [_fmax_text(S[f"{cell}/{c}/fmax"]) for c in CORNERS]
        row += [_fmin_text(S[f"{cell}/{c}/fmin"]) for c in CORNERS]

        def first(corner, f):
            runs = m["table"].get((cell, corner, f))
            return (runs[0], all(r.ok for r in runs)) if runs else (None, False)
        e2 = {c: first(c, dv.TABLE_FREQ) for c in CORNERS}
        ef = {c: first(c, S[f"{cell}/{c}/fmax"]["f"]) for c in CORNERS}

        def mark(run_ok, value):
            run, ok = run_ok
            return "-" if run is None else _g(value(run)) + ("" if ok else " (fails)")
        row += [mark(e2[c], lambda r: r.energy * 1e15) for c in CORNERS]
        row += [mark(ef[c], lambda r: r.energy * 1e15) for c in CORNERS]
        row.append(_g(e2[CORNERS[0]][0].clk_energy, 1e15))
        row += [mark(e2[c], lambda r: r.tcq * 1e12) for c in CORNERS]
        was = before.get(cell, {})
        row.append(" / ".join(_f((was.get(_c(c)) or {}).get("fmax")) for c in CORNERS)
                   if was else "-")
        notes = []
        for c in CORNERS:
            if not e2[c][1]:
                bad = [f"{r.bench.name}: {'; '.join(r.why)}"
                       for r in m["table"][(cell, c, dv.TABLE_FREQ)] if not r.ok]
                notes.append(f"- {cell} at 2 GHz {_c(c)}: " + " | ".join(bad))
        duty = []
        for c in CORNERS:
            runs = m["table"].get((cell, c, S[f"{cell}/{c}/fmax"].get("pass")))
            if runs and "modout" in runs[0].duty:
                duty.append(f"{cell} {_c(c)} {modout_duty(runs):.3f}")
        fmax, fmin = [], []
        for c in CORNERS:
            r = S[f"{cell}/{c}/fmax"]
            if "fail" in r:
                fmax.append(f"| {cell} | {_c(c)} | {_fmax_text(r)} | {_f(_r3(r['fail']))} "
                            f"| {' / '.join(r['why'])} |")
            if r.get("above"):
                fmax.append(f"| {cell} | {_c(c)} | | passes again at | "
                            f"{', '.join(_f(x) for x in r['above'])} (not counted) |")
        for c in CORNERS:
            r = S[f"{cell}/{c}/fmin"]
            if "fail" in r:
                fmin.append(f"| {cell} | {_c(c)} | {_fmin_text(r)} | {_f(_r3(r['fail']))} "
                            f"| {' / '.join(r['why'])} |")
            else:
                fmin.append(f"| {cell} | {_c(c)} | {_fmin_text(r)} | - | - |")
        thesis = None
        if cell in m.get("thesis", {}):
            runs = m["thesis"][cell]
            ok = all(r.ok for r in runs)
            thesis = (f"{_g(runs[0].energy, 1e15)} fJ (/3 mode, typ; the cell "
                      f"{'passes' if ok else 'does not pass'} at {_f(THESIS_FREQ)})")
        out[cell] = {"result": "| " + " | ".join(row) + " |", "notes": notes, "duty": duty,
                     "fmax": fmax, "fmin": fmin, "thesis": thesis,
                     "proofs": {c: [] for c in CORNERS}, "fallbacks": []}
    chain = None
    if m["chain_grid"]:
        chain = {"proofs": {c: [] for c in CORNERS}, "grid": [], "fallbacks": []}
        by = {}
        for run, (agree, _) in m["chain_grid"]:
            by.setdefault((run.freq, run.corner), []).append((run, agree))
        for (f, c), rs in by.items():
            bad = sorted({w.split(":")[0] for r, _ in rs for w in r.why if "swing" in w or "bands" in w})
            chain["grid"].append(
                f"| {_f(f)} | {_c(c)} | {' '.join('pass' if r.count_ok else 'FAIL' for r, _ in rs)} "
                f"| {' '.join('agrees' if a else 'DIFFERS' for _, a in rs)} "
                f"| {', '.join(bad) or 'pass'} |")
        low = {}
        for run, _ in m["chain_grid"]:
            if run.freq < CHAIN_FREQ and not run.count_ok:
                low[run.corner] = max(low.get(run.corner, 0), run.freq)
        chain_low = " and ".join(f"{_f(low[c])} {_c(c)}" for c in CORNERS if c in low) or "no grid point"
        chain["low"] = chain_low + f" (the highest grid point below {_f(CHAIN_FREQ)} where a count fails)"
    for run, (agree, _) in m["proofs"]:
        unit = unit_of(run.bench)
        target = chain if unit == CHAIN else out.get(unit)
        if target is not None:
            target["proofs"][run.corner].append(_proof_line(run, agree))
    for name, corner, freq, options in m["fallbacks"]:
        unit = CHAIN if name.startswith("chain 2x") else _unit_of_name(name)
        target = chain if unit == CHAIN else out.get(unit)
        if target is not None:
            target["fallbacks"].append([name, corner, freq, options])
    return out, chain


def _unit_of_name(name):
    """The row of a bench named in the report (Bench.name)."""
    if name.startswith("chain 2x"):
        return CHAIN
    if name.startswith(dv.KIT_DFF):
        return dv.KIT_DFF_PEX if "extracted" in name else dv.KIT_DFF
    return name.split()[0]


def report_text(rows, chain, run_line):
    """reports/dividers.md from the rows: rows = {cell: row with its `report`} (every
    cell of REPORT_CELLS), chain = the chain's `chain_report`, run_line its Run: line."""
    R = {cell: rows[cell]["report"] for cell in REPORT_CELLS}
    L = [dv.TITLE, "", run_line, "", dv.HEAD, "## Results", "",
         "| cell | area um2 | fmax typ | fmax slow | fmin typ | fmin slow "
         "| E/cycle 2 GHz typ fJ | E/cycle 2 GHz slow fJ | E/cycle at fmax typ fJ "
         "| E/cycle at fmax slow fJ | E_CLK 2 GHz typ fJ | CLK->out 2 GHz typ ps "
         "| CLK->out 2 GHz slow ps | fmax typ / slow before |",
         "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    L += [R[c]["result"] for c in REPORT_CELLS]
    notes = [n for c in REPORT_CELLS for n in R[c]["notes"]]
    duty = [d for c in REPORT_CELLS for d in R[c]["duty"]]
    if duty:
        L += ["", "MODOUT duty cycle of the 14/15 cells at their fmax (time above VDD/2 over "
              "the judged window, the larger of P = 0 and P = 1): " + ", ".join(duty) + "."]
    L += ["", "(fails): the cell does not pass the criterion at that frequency and corner; the "
          "figure is what was measured all the same. \"before\": " + dv._before_note()]
    if notes:
        L += ["", "### Cells that do not pass at 2 GHz", ""] + notes
    L += ["", "### What fails at fmax (the first failing point of the bisection)", "",
          "| cell | corner | fmax | fails at | what fails there |", "|---|---|---|---|---|"]
    L += [x for c in REPORT_CELLS for x in R[c]["fmax"]]
    L += ["", "### What fails at fmin", "",
          "| cell | corner | fmin | fails at | what fails there |", "|---|---|---|---|---|"]
    L += [x for c in REPORT_CELLS for x in R[c]["fmin"]]
    L += ["", "## Division proofs", "",
          f"Single cells at {_f(PROOF_FREQ)}, the chain at {_f(CHAIN_FREQ)}, both corners. "
          "Edges: rising edges of the divided output (chain: cell 1's OUT) in the judged "
          "window / window input cycles. Model: the Icarus model against the spice samples; "
          "n/a: the kit's model (a UDP) is not compared.", "",
          "| circuit | corner | f | ratio | edges | count | swing | dynamic nodes | model |",
          "|---|---|---|---|---|---|---|---|---|"]
    for corner in CORNERS:
        L += [x for c in REPORT_CELLS for x in R[c]["proofs"][corner]]
        L += chain["proofs"][corner]
    L += ["", "The chain's fault (P and MODIN exchanged on cell 1, intended ratio 5) is not "
          "run here: tests/test_dividers.py plants it on a copy of the chain's deck, where it "
          "must fail the count (cell 1 then has MODIN = 0, never pulses MODOUT, and the chain "
          "divides by 4).", "",
          "### The chain over frequency", "",
          "Count / model / swing per (P0, P1) = (0,0) (1,0) (0,1) (1,1); 'swing' names the "
          "nodes that miss the 0.9/0.1 VDD swing in some run.", "",
          "| f | corner | count | model | swing |", "|---|---|---|---|---|"]
    L += chain["grid"]
    L += ["", "## Against the thesis (another node: comparison only, never a pass mark)", "",
          "The thesis (*Design of Low power Dividers for a Bluetooth Frequency "
          "Synthesizer*) designs with 60 nm gates (note to "
          "Fig. 3.4) at 1.2 V (900 uA for 1080 uW, sec. 7.3); SG13G2 is a 130 nm process.", "",
          "| quantity | thesis | this library |", "|---|---|---|"]

    def text(cell, corner, kind):
        return rows[cell][_c(corner)][kind]["text"]
    ft = {c: text(c, CORNERS[0], "fmax") for c in REPORT_CELLS}
    fs = {c: text(c, CORNERS[1], "fmax") for c in REPORT_CELLS}
    nt = {c: text(c, CORNERS[0], "fmin") for c in REPORT_CELLS}
    ns = {c: text(c, CORNERS[1], "fmin") for c in REPORT_CELLS}
    area = {c: rows[c]["area_um2"] for c in REPORT_CELLS}
    L += [f"| input frequency of the first 2/3 cell | 4.804-4.96 GHz (the VCO band, sec. 1.2) "
          f"| fmax apc_tspc23_fs {ft['apc_tspc23_fs']} typ / {fs['apc_tspc23_fs']} slow; "
          f"apc_tspc23 {ft['apc_tspc23']} / {fs['apc_tspc23']} |",
          f"| TSPC flip-flop as a divide-by-2 | 'high-frequency (10 GHz) applications' "
          f"(sec. 3.1.1; no figure of its own) | apc_tspc_div2 {ft['apc_tspc_div2']} typ / "
          f"{fs['apc_tspc_div2']} slow; apc_tspc_dff {ft['apc_tspc_dff']} / {fs['apc_tspc_dff']} |",
          f"| lowest frequency of a TSPC stage | fails 'below 100 MHz' (sec. 2.3) and 'below "
          f"500 MHz' (sec. 3.1.5 heading) | fmin apc_tspc_dff {nt['apc_tspc_dff']} typ / "
          f"{ns['apc_tspc_dff']} slow; apc_tspc23 {nt['apc_tspc23']} / {ns['apc_tspc23']}; "
          f"the two-cell chain miscounts at {chain['low']} |",
          f"| energy per input cycle | the whole programmable divider (224-255): 150 uA x "
          f"1.2 V / 4.88 GHz = {150e-6 * 1.2 / THESIS_FREQ * 1e15:.3g} fJ (Table 7.1) | one "
          f"apc_tspc23_fs at {_f(THESIS_FREQ)}: {R['apc_tspc23_fs']['thesis']}; one apc_tspc23: "
          f"{R['apc_tspc23']['thesis']} |",
          f"| layout area | programmable divider 18 x 27.5 um = 495 um2; I/Q divider 8 x 10.3 um "
          f"= 82.4 um2 (sec. 6.1, 6.2) | two-cell chain 2 x apc_tspc23 = "
          f"{2 * area['apc_tspc23']:.4g} um2; two apc_tspc_dff = "
          f"{2 * area['apc_tspc_dff']:.4g} um2 |"]
    fallbacks = sorted({(n, c, f, o) for unit in list(R.values()) + [chain]
                        for n, c, f, o in unit["fallbacks"]}, key=str)
    L += ["", "## Runs that needed other integration options", ""]
    L += [f"- {n}, {_c(c)}, {f:.6g} Hz: {o}" for n, c, f, o in fallbacks] or ["- none"]
    return "\n".join(L) + "\n"


# --- a committed report cut into its rows ------------------------------------------

def _section(lines, start, stop):
    """The lines after the first line starting with `start`, up to one starting with `stop`."""
    i = next(k for k, l in enumerate(lines) if l.startswith(start))
    j = next((k for k in range(i + 1, len(lines)) if lines[k].startswith(stop)), len(lines))
    return lines[i + 1:j]


def parse_report(text):
    """The `report` fields of every cell and the chain's `chain_report`, read back from a
    report that report_text wrote: what report_text(...) writes again byte for byte
    (parse_report is checked against that in tests/test_inputs.py)."""
    lines = text.split("\n")
    corner = {_c(c): c for c in CORNERS}
    R = {cell: {"result": None, "notes": [], "duty": [], "fmax": [], "fmin": [], "thesis": None,
                "proofs": {c: [] for c in CORNERS}, "fallbacks": []} for cell in REPORT_CELLS}
    chain = {"proofs": {c: [] for c in CORNERS}, "grid": [], "fallbacks": [], "low": None}

    def cols(line):
        return [x.strip() for x in line.strip().strip("|").split("|")]
    for line in _section(lines, "| cell | area um2 |", "\n"):
        if line.startswith("| ") and not line.startswith("|---"):
            R[cols(line)[0]]["result"] = line
        elif not line.startswith("|"):
            break
    for line in lines:
        if line.startswith("MODOUT duty cycle of the 14/15 cells"):
            for d in line.split("): ", 1)[1].rstrip(".").split(", "):
                R[d.split()[0]]["duty"].append(d)
        m = re.match(r"- (\S+) at 2 GHz (\w+): ", line)
        if m and m.group(1) in R:
            R[m.group(1)]["notes"].append(line)
    for kind, head in (("fmax", "### What fails at fmax"), ("fmin", "### What fails at fmin")):
        for line in _section(lines, head, "#"):
            if line.startswith("| ") and not line.startswith("| cell |"):
                R[cols(line)[0]][kind].append(line)
    for line in _section(lines, "| circuit | corner | f |", "###"):
        if line.startswith("| "):
            unit = _unit_of_name(cols(line)[0])
            (chain if unit == CHAIN else R[unit])["proofs"][corner[cols(line)[1]]].append(line)
    for line in _section(lines, "| f | corner | count | model | swing |", "#"):
        if line.startswith("| "):
            chain["grid"].append(line)
    for line in lines:
        m = re.search(r"the two-cell chain miscounts at (.*) \|$", line)
        if m:
            chain["low"] = m.group(1)
        m = re.search(r"one apc_tspc23_fs at [^:]*: (.*); one apc_tspc23: (.*) \|$", line)
        if m:
            R["apc_tspc23_fs"]["thesis"], R["apc_tspc23"]["thesis"] = m.group(1), m.group(2)
    for line in _section(lines, "## Runs that needed other integration options", "#"):
        m = re.match(r"- (.*), (typ|slow), (\S+) Hz: (.*)$", line)
        if m:
            unit = _unit_of_name(m.group(1))
            (chain if unit == CHAIN else R[unit])["fallbacks"].append(
                [m.group(1), corner[m.group(2)], float(m.group(3)), m.group(4)])
    return R, chain


def nan_free(x):
    return None if isinstance(x, float) and math.isnan(x) else x
