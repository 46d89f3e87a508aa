"""The 5.04 um row template: every coordinate a cell uses, derived from rules.yaml.

Only this module turns rule values into coordinates. y is measured from the VSS row edge
(y = 0) up to the VDD row edge (y = row_height); x from the cell's left edge.
"""
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

import yaml

ROOT = Path(__file__).resolve().parent.parent
RULES_FILE = ROOT / "rules.yaml"
GRID = 0.005


def snap(v):
    """Round to the 5 nm grid (as a float with at most 3 decimals)."""
    return round(round(v / GRID) * GRID, 3)


@lru_cache(maxsize=None)
def load_rules(path=RULES_FILE):
    with open(path) as f:
        return yaml.safe_load(f)


@dataclass(frozen=True)
class Template:
    r: dict        # kit rule name -> value (um)
    t: dict        # template choice -> value (um)
    e: dict        # recorded NWell/pSD edges -> value (um)

    # --- vertical stack -------------------------------------------------------------
    @property
    def height(self):
        return self.t["row_height"]

    @property
    def gate_pad_n(self):
        """(y0, y1) of the N gate-contact Cont: Cnt.e above the NMOS Activ."""
        y0 = self.t["nmos_top"] + self.r["Cnt.e"]
        return snap(y0), snap(y0 + self.r["Cnt.a"])

    @property
    def ptap_bar(self):
        """(y0, y1) of the ptap ring's top edge: Gat.d above the N gate pad poly."""
        y0 = self.gate_pad_n[1] + self.r["Cnt.d"] + self.r["Gat.d"]
        return snap(y0), snap(y0 + self.t["tap_bar_width"])

    @property
    def nwell_bottom(self):
        return snap(self.ptap_bar[1] + self.r["NW.f"])

    @property
    def ntap_bar(self):
        y0 = self.nwell_bottom + self.r["NW.e"]
        return snap(y0), snap(y0 + self.t["tap_bar_width"])

    @property
    def gate_pad_p(self):
        """(y0, y1) of the P gate-contact Cont: Gat.d + Cnt.d above the ntap bar."""
        y0 = self.ntap_bar[1] + self.r["Gat.d"] + self.r["Cnt.d"]
        return snap(y0), snap(y0 + self.r["Cnt.a"])

    @property
    def pmos_bottom(self):
        return snap(self.gate_pad_p[1] + self.r["Cnt.e"])

    @property
    def rail_tap(self):
        """Half height of the contacted ring edge under each rail."""
        return snap(self.t["tap_rail_width"] / 2)

    @property
    def nmos_bottom_min(self):
        """Lowest NMOS Activ edge: its gate's end cap clear of the ptap rail (Gat.d) and
        the gate clear of the rail's pSD (pSD.j)."""
        return snap(max(self.rail_tap + self.r["Gat.d"] + self.r["Gat.c"],
                        self.psd_rail_half + self.r["pSD.j"]))

    @property
    def psd_pmos(self):
        """(y0, y1) of the PMOS pSD band: pSD.d1 off the ntap bar and ntap rail."""
        return (snap(self.ntap_bar[1] + self.r["pSD.d1"]),
                snap(self.height - self.rail_tap - self.r["pSD.d1"]))

    @property
    def pmos_top_max(self):
        return snap(self.psd_pmos[1] - self.r["pSD.i"])

    @property
    def nwell(self):
        """(y0, y1, side overhang) of the NWell band."""
        return (self.nwell_bottom,
                snap(self.height + self.rail_tap + self.r["NW.e"]),
                snap(self.t["tap_bar_width"] / 2 + self.r["NW.e"]))

    @property
    def edge_keepout(self):
        """Closest NMOS/PMOS Activ to a cell edge, set by the ptap side bar's pSD."""
        return snap(self.psd_ring_half + self.r["pSD.d"])

    @property
    def psd_ring_half(self):
        return snap(max(self.r["pSD.a"] / 2, self.t["tap_bar_width"] / 2 + self.r["pSD.c1"]))

    @property
    def psd_rail_half(self):
        return snap(max(self.r["pSD.a"] / 2, self.rail_tap + self.r["pSD.c1"],
                        self.r["Cnt.a"] / 2 + self.r["Cnt.g2"]))

    @property
    def psd_side_inset(self):
        return snap(self.r["pSD.b"] / 2)

    @property
    def contact_run(self):
        """Centre-to-centre pitch of Cont in a column: Cnt.a + Cnt.b."""
        return snap(self.r["Cnt.a"] + self.r["Cnt.b"])

    def derived_edges(self):
        """The NWell/pSD edges as derived here, to compare with the recorded table."""
        nw = self.nwell
        return {
            "nwell_bottom": nw[0], "nwell_top": nw[1], "nwell_side_overhang": nw[2],
            "psd_pmos_bottom": self.psd_pmos[0], "psd_pmos_top": self.psd_pmos[1],
            "psd_pmos_side_inset": self.psd_side_inset,
            "psd_ring_halfwidth": self.psd_ring_half,
            "psd_rail_halfwidth": self.psd_rail_half,
        }

    def derived_choices(self):
        return {"nmos_bottom_min": self.nmos_bottom_min, "pmos_top_max": self.pmos_top_max,
                "edge_keepout": self.edge_keepout, "bridge_y": self.nwell_bottom}


def make_template(path=RULES_FILE):
    """The template from a rule table; refuses a table whose recorded edges disagree."""
    data = load_rules(path)
    tpl = Template(r={k: v["value"] for k, v in {**data["kit"], **data["maximal"]}.items()},
                   t={k: v["value"] for k, v in data["template"].items()},
                   e={k: v["value"] for k, v in data["edges"].items()})
    # The recorded edges are the template's contract with its neighbours: refuse to
    # build if the derivation and the table disagree.
    for name, value in {**tpl.derived_edges(), **tpl.derived_choices()}.items():
        recorded = tpl.e.get(name, tpl.t.get(name))
        if abs(recorded - value) > 1e-9:
            raise ValueError(f"{Path(path).name}: {name} is recorded as {recorded} "
                             f"but derives to {value}")
    return tpl


@lru_cache(maxsize=None)
def template():
    return make_template(RULES_FILE)
