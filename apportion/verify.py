"""Verification stage: the kit's own DRC and LVS runners, read for their real outcome.

run_drc: $PYTHON_EXE run_drc.py --no_density: the runner's default decks (the main deck
ihp-sg13g2.drc and sg13g2_maximal.drc) less density.drc, whose rules are skipped: density
is not checked per cell. (The optional antenna deck, --antenna, is not run either; antennas
are checked from the LEF and by OpenROAD, README's check table.) The density rules
are a whole chip's: global minimum and maximum densities of Activ, GatPoly, Metal1-5,
TopMetal1-2 (e.g. AFil.g Activ >= 35 %, M1.j Metal1 >= 35 %, TM1.c TopMetal1 >= 25 %) and
coverage in 800 x 800 um windows, which a chip meets with its fill; a single cell or a
small array holds no TopMetal at all and cannot meet them, so the kit's runner keeps them
apart (--no_density / --density_only). The error count is the number of <item> elements
in the *_full.lyrdb, by category.
run_lvs: $PYTHON_EXE run_lvs.py --run_mode=deep; it exits 0 on a mismatch, so the outcome
is read from its log, and the extracted netlist is read for the ring devices.
"""
import collections
import os
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from .kit import KLAYOUT_TECH
RUN_DRC = KLAYOUT_TECH / "drc/run_drc.py"
RUN_LVS = KLAYOUT_TECH / "lvs/run_lvs.py"


def kit_python():
    """The interpreter with the kit runners' dependencies (klayout, docopt, pandas)."""
    return os.environ.get("PYTHON_EXE") or shutil.which("python3")


@dataclass
class DrcResult:
    cell: str
    errors: int
    by_rule: dict = field(default_factory=dict)
    ran: bool = True


@dataclass
class LvsResult:
    cell: str
    match: bool
    devices: dict = field(default_factory=dict)   # model -> count in the extracted netlist
    log: str = ""


def run_drc(gds, topcell, run_dir, threads=1):
    """threads: KLayout threads per deck. One by default: the library runs many decks side
    by side in a process pool, and KLayout 0.30.8 with 8 threads in each crashed (SIGSEGV
    in DeepShapeStore's destructor, at the end of the maximal deck) twice in a row in CI."""
    run_dir = Path(run_dir)
    shutil.rmtree(run_dir, ignore_errors=True)
    run_dir.mkdir(parents=True)
    for attempt in range(3):
        # A run that dies without writing its report (a KLayout crash: no verdict) is run
        # again, at most twice; the outcome is only ever read from a report.
        proc = subprocess.run([kit_python(), str(RUN_DRC), f"--path={gds}", f"--topcell={topcell}",
                               f"--run_dir={run_dir}", "--no_density", f"--density_thr={threads}"],
                              capture_output=True, text=True)
        reports = list(run_dir.glob("*_full.lyrdb"))
        if reports:
            break
    if not reports:
        raise RuntimeError(f"{topcell}: DRC wrote no report (exit {proc.returncode})\n"
                           f"{proc.stdout[-3000:]}{proc.stderr[-3000:]}")
    text = reports[0].read_text()
    cats = re.findall(r"<item>.*?<category>'?([^<']*)'?</category>", text, re.S)
    by_rule = dict(sorted(collections.Counter(cats).items()))
    result = DrcResult(topcell, len(cats), by_rule)
    # The runner's exit code must agree with the report; a disagreement is a broken run.
    if (proc.returncode != 0) != (result.errors > 0):
        raise RuntimeError(f"{topcell}: DRC exit {proc.returncode} but {result.errors} items")
    return result


def run_lvs(gds, cdl, topcell, run_dir, mode="deep", options=()):
    """options: further runner switches, e.g. --no_parallel_res (stricter: no tap device
    is combined with another before the comparison)."""
    run_dir = Path(run_dir)
    shutil.rmtree(run_dir, ignore_errors=True)
    run_dir.mkdir(parents=True)
    proc = subprocess.run([kit_python(), str(RUN_LVS), f"--layout={gds}", f"--netlist={cdl}",
                           f"--topcell={topcell}", f"--run_dir={run_dir}", f"--run_mode={mode}",
                           *options],
                          capture_output=True, text=True)
    log_file = run_dir / f"{topcell}.log"
    log = log_file.read_text() if log_file.exists() else proc.stdout + proc.stderr
    matched = "Congratulations! Netlists match." in log
    mismatched = "Netlists don't match" in log
    if matched == mismatched:
        raise RuntimeError(f"{topcell}: LVS gave no comparison outcome\n{log[-3000:]}")
    devices = collections.Counter()
    extracted = run_dir / f"{topcell}_extracted.cir"
    if extracted.exists():
        for line in extracted.read_text().splitlines():
            parts = line.split()
            if parts and parts[0][0] in "MR":
                model = next((p for p in parts if p.startswith(("sg13_", "ptap1", "ntap1"))), None)
                if model:
                    devices[model] += 1
    return LvsResult(topcell, matched, dict(sorted(devices.items())), log)
