"""Corners, and what we take from the kit's own Liberty of each corner.

Three corners named as the kit names them. kit_facts(corner) reads the kit's
sg13g2_stdcell_<corner>.lib: the library header attributes we copy (units, defaults,
measurement thresholds in %), nom_process/voltage/temperature (checked against the
corner), and the NLDM index vectors of the kit's inverters by drive (sg13g2_inv_<d>):
input slews (ns, index_1) and output loads (pF, index_2). Our cell of drive d is
characterized on the same vectors as the kit's inv_<d>.
"""
from dataclasses import dataclass
from functools import lru_cache

from ..kit import PDK_ROOT, STDCELL_LIB as KIT_LIB_DIR  # noqa: F401 (PDK_ROOT: for importers)


@dataclass(frozen=True)
class Corner:
    name: str         # as the kit names its Liberty files
    section: str      # section of cornerMOSlv.lib
    vdd: float        # V
    temp: float       # degrees C


CORNERS = (Corner("typ_1p20V_25C", "mos_tt", 1.20, 25.0),
           Corner("slow_1p08V_125C", "mos_ss", 1.08, 125.0),
           Corner("fast_1p32V_m40C", "mos_ff", 1.32, -40.0))
BY_NAME = {c.name: c for c in CORNERS}

# Library-level attributes copied from the kit's Liberty, in this order.
HEADER = ("delay_model", "capacitive_load_unit", "current_unit", "leakage_power_unit",
          "pulling_resistance_unit", "time_unit", "voltage_unit",
          "default_cell_leakage_power", "default_fanout_load", "default_inout_pin_cap",
          "default_input_pin_cap", "default_leakage_power_density",
          "default_max_capacitance", "default_max_fanout", "default_max_transition",
          "default_output_pin_cap", "in_place_swap_mode",
          "input_threshold_pct_fall", "input_threshold_pct_rise",
          "output_threshold_pct_fall", "output_threshold_pct_rise",
          "slew_derate_from_library",
          "slew_lower_threshold_pct_fall", "slew_lower_threshold_pct_rise",
          "slew_upper_threshold_pct_fall", "slew_upper_threshold_pct_rise")
QUOTED = {"current_unit", "leakage_power_unit", "pulling_resistance_unit", "time_unit",
          "voltage_unit"}
UNITS = {"time_unit": "1ns", "capacitive_load_unit": ["1", "pf"], "voltage_unit": "1V",
         "leakage_power_unit": "1pW"}


def kit_lib_path(corner):
    return KIT_LIB_DIR / f"sg13g2_stdcell_{corner}.lib"


@lru_cache(maxsize=None)
def kit_facts(corner):
    """What we use of the kit's Liberty of `corner` (a plain dict: picklable, JSON-able).

    header: [(attribute, Liberty text of its value)], thresholds: fractions of VDD,
    indices: {drive: (slews ns, loads pF)}."""
    from ..views.liberty import numbers, read_liberty
    c = BY_NAME[corner]
    text = kit_lib_path(corner).read_text()
    # The header and the inverters only: cut the file at the first cell and add those.
    head = text[:text.index("\n  cell (")]
    inv = []
    for drive in (1, 2, 4, 8, 16):
        start = text.find(f"\n  cell (sg13g2_inv_{drive})")
        if start >= 0:
            inv.append(text[start:text.index("\n  cell (", start + 1)])
    lib = read_liberty(head + "".join(inv) + "\n}\n")
    a = lib.attrs
    for unit, want in UNITS.items():
        if a[unit] != want:
            raise ValueError(f"kit {corner}: {unit} is {a[unit]}, we write {want}")
    if abs(float(a["nom_voltage"]) - c.vdd) > 1e-9 or abs(float(a["nom_temperature"]) - c.temp) > 1e-9:
        raise ValueError(f"kit {corner}: nom_voltage/nom_temperature differ from our corner")
    header = []
    for key in HEADER:
        value = a[key]
        if isinstance(value, list):
            header.append((key, f"({', '.join(value)})", True))
        else:
            header.append((key, f'"{value}"' if key in QUOTED else value, False))
    th = {k: float(a[k]) / 100 for k in a if k.endswith("_pct_rise") or k.endswith("_pct_fall")}
    indices = {}
    for cell in lib.find("cell"):
        drive = int(cell.args[0].rsplit("_", 1)[1])
        g = cell.one("pin", "Y").find("timing")[0].find("cell_rise")[0]
        indices[drive] = (numbers(g.attrs["index_1"]), numbers(g.attrs["index_2"]))
    return {"corner": corner, "header": header, "thresholds": th, "indices": indices,
            "nom_process": float(a["nom_process"]), "vdd": c.vdd, "temp": c.temp,
            "section": c.section}
