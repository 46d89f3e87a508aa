"""The process kit: its name and every path the project reads from it, resolved once.

The kit is named by APC_KIT (default ihp-sg13g2), the project's own variable: $PDK is
not read, the machine sets it to another kit by default. Its folder is $PDK_ROOT/<name>
(PDK_ROOT default /opt/pdk). The library is drawn on the rules of one kit, so any other
name is refused, as is a kit folder that is missing: check() raises KitError naming
the kit, and every entry (python -m apportion ..., the flow in apportion.block, the
tests' conftest) calls it before anything is written.

Importing this module never fails: the paths below are where the named kit's files
would be; check() says whether they are there.
"""
import os
from pathlib import Path

SUPPORTED = "ihp-sg13g2"      # the one kit the template (rules.yaml) is drawn for
ENV = "APC_KIT"

NAME = os.environ.get(ENV) or SUPPORTED
PDK_ROOT = Path(os.environ.get("PDK_ROOT") or "/opt/pdk")
KIT = PDK_ROOT / NAME

TECH = KIT / "libs.tech"
MAGICRC = TECH / "magic" / f"{NAME}.magicrc"
KLAYOUT_TECH = TECH / "klayout" / "tech"
LAYER_PROPS = KLAYOUT_TECH / "sg13g2.lyp"
NGSPICE = TECH / "ngspice"
SPICEINIT = NGSPICE / ".spiceinit"
MODELS = NGSPICE / "models"

STDCELL = KIT / "libs.ref" / "sg13g2_stdcell"
STDCELL_LIB = STDCELL / "lib"
STDCELL_LEF = STDCELL / "lef" / "sg13g2_stdcell.lef"
TECH_LEF = STDCELL / "lef" / "sg13g2_tech.lef"
STDCELL_GDS = STDCELL / "gds" / "sg13g2_stdcell.gds"
STDCELL_SPICE = STDCELL / "spice" / "sg13g2_stdcell.spice"

# What check() requires: each a file or folder the stages open.
REQUIRED = (MAGICRC, KLAYOUT_TECH / "drc" / "run_drc.py", KLAYOUT_TECH / "lvs" / "run_lvs.py",
            SPICEINIT, MODELS, STDCELL_LIB, STDCELL_LEF, TECH_LEF, STDCELL_GDS, STDCELL_SPICE)


class KitError(RuntimeError):
    """The kit named is not the one the library is drawn for, or it is not installed."""


def check():
    """Raise KitError unless the named kit is the supported one and its files are there."""
    if NAME != SUPPORTED:
        raise KitError(f"kit '{NAME}' (from ${ENV}) is not supported: the library is drawn "
                       f"on the rules of {SUPPORTED} only; unset {ENV} or set it to {SUPPORTED}")
    if not KIT.is_dir():
        raise KitError(f"kit '{NAME}' is not installed: no folder {KIT} (set PDK_ROOT to the "
                       "folder that holds it)")
    missing = [p for p in REQUIRED if not p.exists()]
    if missing:
        raise KitError(f"kit '{NAME}' at {KIT} is incomplete: "
                       + ", ".join(str(p.relative_to(KIT)) for p in missing) + " missing")


if __name__ == "__main__":        # python -m apportion.kit: the check alone (exit 2 on error)
    import sys
    try:
        check()
    except KitError as err:
        print(f"error: {err}", file=sys.stderr)
        sys.exit(2)
    print(f"kit {NAME}: {KIT}")
