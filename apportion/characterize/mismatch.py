"""Mismatch from the kit's own statistical model sections, per instance, per seed.

How the IHP cards do it (read from $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models):
  - cornerMOSlv.lib has, beside each corner section (mos_tt, mos_ss, mos_ff, mos_sf,
    mos_fs), a section <corner>_mismatch with the same corner parameters that also
    includes sg13g2_moslv_mismatch.lib and sg13g2_moslv_mod_mismatch.lib.
  - sg13g2_moslv_mismatch.lib holds the one-sigma constants as .param:
    sg13g2_lv_{nmos,pmos}_{delvto,factuo,dw,dl}_mm.
  - sg13g2_moslv_mod_mismatch.lib redefines the subcircuits sg13_lv_nmos / sg13_lv_pmos:
    the PSP instance inside gets
        w      = agauss(w, dw_mm, 1)           l      = agauss(l, dl_mm, 1)
        delvto = agauss(0, delvto_mm / sqrt(m*l*w*1e12), 1)
        factuo = agauss(1, factuo_mm / sqrt(m*l*w*1e12), 1)
    (sigma 1 when the instance parameter mm_ok = 1, the default; mm_ok = 0 gives sigma 0,
    the nominal value, and draws nothing).
  So mismatch is per instance: ngspice evaluates agauss once for every expanded
  subcircuit instance while it reads the netlist, from its random generator, whose seed
  is `.option seed=N`. The same deck with the same seed gives the same draws, instance by
  instance (checked: two runs alike; a mm_ok = 0 instance added in front changes
  nothing); a device's draws are read back from the PSP instance as
  @n.<path>.nsg13_lv_nmos[delvto], [factuo], [w], [l].
What the cards lack for our cells: nothing the devices need (every device of ours is
sg13_lv_nmos / sg13_lv_pmos, which carry delvto, factuo, dw, dl mismatch). Not modelled
anywhere: mismatch of wiring capacitance (extracted C is deterministic) and of junction
and overlap capacitance beyond what w and l move. So no offset table is added.

Only the device under test gets mismatch: the kit inverters of the bench (clock drivers,
loads) are used as nominal copies (nominal_cells: the kit's subcircuits renamed
apc_nom_<name>, each device with mm_ok=0), so that a run's spread is the cell's own.
"""
import re
from functools import lru_cache

from ..kit import MODELS, STDCELL_SPICE as KIT_SPICE
NOMINAL = "apc_nom_"
PARAMS = ("delvto", "factuo", "w", "l")      # what each PSP instance draws


@lru_cache(maxsize=None)
def sections():
    """The .LIB section names of cornerMOSlv.lib (lower case)."""
    text = (MODELS / "cornerMOSlv.lib").read_text()
    return tuple(m.lower() for m in re.findall(r"^\.LIB\s+(\S+)", text, flags=re.M | re.I))


def mismatch_section(section):
    """mos_tt -> mos_tt_mismatch, refusing a corner whose card has no such section."""
    name = f"{section}_mismatch"
    if name not in sections():
        raise ValueError(f"cornerMOSlv.lib has no section {name}")
    return name


@lru_cache(maxsize=None)
def card_sigmas():
    """{name: value} of sg13g2_moslv_mismatch.lib (the one-sigma constants)."""
    text = (MODELS / "sg13g2_moslv_mismatch.lib").read_text()
    return {k: float(v) for k, v in re.findall(r"^\.param\s+(\S+)\s*=\s*(\S+)", text, flags=re.M)}


@lru_cache(maxsize=None)
def nominal_cells(names=("sg13g2_inv_1", "sg13g2_inv_4")):
    """The kit's subcircuits `names` renamed apc_nom_<name>, every device with mm_ok=0."""
    text = KIT_SPICE.read_text()
    out = ["* Kit cells as nominal copies (mm_ok=0): the bench's drivers and loads carry no "
           "mismatch."]
    for name in names:
        m = re.search(rf"^\.subckt {name} .*?^\.ends", text, flags=re.M | re.S | re.I)
        if not m:
            raise ValueError(f"{name}: not in {KIT_SPICE}")
        body = m.group(0).replace(f".subckt {name} ", f".subckt {NOMINAL}{name} ", 1)
        lines = [l + " mm_ok=0" if re.match(r"^X\S+ .* sg13_lv_[np]mos ", l, flags=re.I) else l
                 for l in body.splitlines()]
        out += lines
    return "\n".join(out) + "\n"


def apply(deck, seed, section):
    """A nominal deck (kit inverters as drivers and loads) -> the same deck with the kit's
    mismatch section of corner `section` and `.option seed`, the kit inverters replaced
    by nominal copies, so that only the other devices (the cell's) draw mismatch."""
    lines = deck.splitlines()
    lib = f".lib cornerMOSlv.lib {section}"
    if lib not in lines:
        raise ValueError(f"deck has no line '{lib}'")
    out = [lines[0], f".option seed={int(seed)}"]
    for line in lines[1:]:
        if line == lib:
            out += [f".lib cornerMOSlv.lib {mismatch_section(section)}", nominal_cells().rstrip()]
            continue
        if line[:1].lower() == "x":
            line = re.sub(r"\s(sg13g2_inv_[14])\s*$", rf" {NOMINAL}\1", line)
        out.append(line)
    return "\n".join(out) + "\n"


def device_paths(instance, devices, types):
    """ngspice paths of the PSP instances of `devices` (names as in the subcircuit,
    X-prefixed) inside subcircuit instance `instance`: for reading their draws."""
    return {d: f"@n.{instance}.{d}.nsg13_lv_{types[d]}".lower() for d in devices}
