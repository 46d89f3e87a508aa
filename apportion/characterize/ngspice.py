"""ngspice runner: one deck in, measured values out.

A deck is written into a fresh temporary folder beside a copy of the kit's
libs.tech/ngspice/.spiceinit (with `set num_threads=1` added; it loads the PSP OSDI models and puts the kit's model
folder on the sourcepath, so `.lib cornerMOSlv.lib mos_tt` resolves), and run as
`ngspice -b deck.sp` with PDK=ihp-sg13g2. Decks report their results in the control
section as

    echo "@point <key>"
    print <name> ...        (set numdgt=12: "name = 1.234567890000e-12")

run_deck() returns {key: {name: value}} (SI units, as ngspice prints them). A
measurement that fails in ngspice leaves no vector behind, so its value is missing:
require() turns that into an error naming the deck, the point and the value.
"""
import os
import re
import subprocess
import tempfile
from pathlib import Path

from ..kit import NAME as KIT_NAME, PDK_ROOT, SPICEINIT

_VALUE = re.compile(r"^([A-Za-z_][\w#.]*) = ([-+0-9.eE]+)$")


class NgspiceError(RuntimeError):
    """ngspice failed, or a deck did not report a value it must."""


def run_deck(text, name="deck", keep=None, timeout=600):
    """Run one deck; returns ({key: {name: value}}, stdout).

    keep: a folder to copy the deck and its log into (for looking at a failed run)."""
    env = dict(os.environ, PDK=KIT_NAME, PDK_ROOT=str(PDK_ROOT))
    with tempfile.TemporaryDirectory(prefix=f"apc-{name}.") as tmp:
        tmp = Path(tmp)
        # The kit's .spiceinit, plus one thread per ngspice: ngspice otherwise runs a
        # second busy thread that doubles the CPU time, and the pool already runs one
        # process per core.
        (tmp / ".spiceinit").write_text(SPICEINIT.read_text() + "\nset num_threads=1\n")
        (tmp / "deck.sp").write_text(text)
        run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp, env=env,
                             capture_output=True, text=True, timeout=timeout)
        if keep:
            Path(keep).mkdir(parents=True, exist_ok=True)
            (Path(keep) / f"{name}.sp").write_text(text)
            (Path(keep) / f"{name}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise NgspiceError(f"{name}: ngspice exited {run.returncode}\n{run.stdout[-3000:]}"
                           f"\n{run.stderr[-3000:]}")
    return parse(run.stdout), run.stdout + run.stderr


def parse(stdout):
    results, key = {}, None
    for line in stdout.splitlines():
        line = line.strip()
        if line.startswith("@point "):
            key = line.split(None, 1)[1]
            results[key] = {}
        elif key is not None:
            m = _VALUE.match(line)
            if m:
                results[key][m.group(1).lower()] = float(m.group(2))
    return results


def require(results, key, name, deck="deck", log=""):
    try:
        return results[key][name.lower()]
    except KeyError:
        raise NgspiceError(f"{deck}: no value '{name}' at point '{key}' (a measurement "
                           f"failed in ngspice)\n{log[-3000:]}") from None
