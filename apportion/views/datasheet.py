"""One-page datasheets (PNG): our cell beside the kit's equivalent and sg13g2_dfrbp_1.

Every figure is read from a Liberty file -- ours from libs.ref/apc_sg13g2/lib, the kit's
from its own libs.ref/sg13g2_stdcell/lib -- at one stated operating point, so the two
columns compare like with like. Areas: ours from our Liberty, the kit's from its Liberty.
"""
import os
import re
import tempfile
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from ..cells import load_cell  # noqa: E402
from . import LIB, LIB_DIR  # noqa: E402
from . import liberty_read as lr  # noqa: E402

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell"
KIT_LIB = "sg13g2_stdcell"
CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C")
KIT_FLOP = "sg13g2_dfrbp_1"
# The operating point of every figure: an input slew and a load from the kit's own
# table indices (0.0966 ns is its second slew index, 0.0234 pF its second load index).
SLEW_NS, LOAD_PF = 0.0966, 0.0234


def kit_equivalent(name):
    """sg13g2_inv_1 beside apc_inv_1, and so on; None where the kit has no such cell."""
    base = re.sub(r"^apc_", "", name).replace("_tapless", "")
    if base == "tap":
        return None
    return f"sg13g2_{base}"


def _arc(cell):
    """(output pin, timing group) of the first timed output, or (None, None)."""
    for pin in cell.groups("pin"):
        for timing in pin.groups("timing"):
            return pin, timing
    return None, None


def figures(lib, cell_name, related=None):
    """Delay, transition, energy and leakage of a cell at (SLEW_NS, LOAD_PF)."""
    cell = lib.group("cell", cell_name)
    out = {"area": float(cell.attrs["area"]),
           "leakage_pW": float(cell.attrs.get("cell_leakage_power", "nan"))}
    pin, timing = None, None
    for p in cell.groups("pin"):
        for t in p.groups("timing"):
            if related is None or t.attrs.get("related_pin") == related:
                pin, timing = p, t
                break
        if timing:
            break
    if timing is None:
        return out
    out["arc"] = f"{timing.attrs.get('related_pin')} -> {pin.args[0]}"
    for key in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        out[key] = lr.interpolate(timing.group(key), SLEW_NS, LOAD_PF, lib)
    energy = []
    for power in pin.groups("internal_power"):
        if power.attrs.get("related_pin") == timing.attrs.get("related_pin"):
            energy += [lr.interpolate(power.group(k), SLEW_NS, LOAD_PF, lib)
                       for k in ("rise_power", "fall_power") if power.groups(k)]
    if energy:
        out["energy_fJ"] = 1000 * sum(energy) / len(energy)     # pJ per transition -> fJ
    return out


def _layout_png(gds, name, path):
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(str(gds), 0)
    view.load_layer_props(str(Path(os.environ.get("PDK_ROOT", "/opt/pdk")) /
                              "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(path), 700, 800)


def _fmt(value, unit, scale=1.0):
    if value is None:
        return "-"
    return f"{value * scale:.1f} {unit}"


def write_datasheet(name, gds_dir, out_dir=LIB_DIR / "doc", lib_dir=LIB_DIR / "lib"):
    cell = load_cell(name)
    ours = {c: lr.read(Path(lib_dir) / f"{LIB}_{c}.lib") for c in CORNERS}
    kit = {c: lr.read(KIT / "lib" / f"{KIT_LIB}_{c}.lib") for c in CORNERS}
    twin = kit_equivalent(name)
    if twin and not kit[CORNERS[0]].groups("cell", twin):
        twin = None

    rows = []
    columns = [name] + ([twin] if twin else []) + [f"{KIT_FLOP} (CLK -> Q)"]
    for corner in CORNERS:
        cols = [figures(ours[corner], name)]
        if twin:
            cols.append(figures(kit[corner], twin))
        cols.append(figures(kit[corner], KIT_FLOP, related="CLK"))
        tag = corner.split("_")[0]
        rows += [
            [f"delay rise ({tag})"] + [_fmt(c.get("cell_rise"), "ps", 1000) for c in cols],
            [f"delay fall ({tag})"] + [_fmt(c.get("cell_fall"), "ps", 1000) for c in cols],
            [f"transition rise ({tag})"] + [_fmt(c.get("rise_transition"), "ps", 1000) for c in cols],
            [f"transition fall ({tag})"] + [_fmt(c.get("fall_transition"), "ps", 1000) for c in cols],
            [f"internal energy / transition ({tag})"] + [_fmt(c.get("energy_fJ"), "fJ") for c in cols],
            [f"leakage ({tag})"] + [_fmt(c.get("leakage_pW"), "pW") for c in cols],
        ]
    areas = [float(ours[CORNERS[0]].group("cell", name).attrs["area"])]
    if twin:
        areas.append(float(kit[CORNERS[0]].group("cell", twin).attrs["area"]))
    areas.append(float(kit[CORNERS[0]].group("cell", KIT_FLOP).attrs["area"]))
    rows.insert(0, ["area"] + [f"{a:.2f} um2" for a in areas])

    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory() as tmp:
        picture = Path(tmp) / "layout.png"
        _layout_png(Path(gds_dir) / f"{name}.gds", name, picture)
        fig = plt.figure(figsize=(8.27, 11.69), dpi=100)
        fig.text(0.06, 0.965, name, fontsize=18, weight="bold")
        pins = ", ".join(f"{p} ({k})" for p, k in cell.ports.items())
        function = "; ".join(f"{k} = {v}" for k, v in cell.function.items()) or "none (no logic)"
        width = areas[0] / 5.04
        fig.text(0.06, 0.94, f"topology {cell.topology}, ring {'on' if cell.ring else 'off (tapless)'}"
                 f"; {width:.2f} x 5.04 um", fontsize=10)
        fig.text(0.06, 0.922, f"pins: {pins}", fontsize=10)
        fig.text(0.06, 0.904, f"function: {function}", fontsize=10)
        ax = fig.add_axes([0.06, 0.50, 0.88, 0.39])
        ax.imshow(plt.imread(str(picture)))
        ax.set_axis_off()
        tab = fig.add_axes([0.04, 0.04, 0.92, 0.42])
        tab.set_axis_off()
        table = tab.table(cellText=rows, colLabels=["at slew 96.6 ps, load 23.4 fF"] + columns,
                          loc="upper center", cellLoc="center")
        table.auto_set_font_size(False)
        table.set_fontsize(8)
        table.scale(1, 1.25)
        fig.text(0.06, 0.02, "Figures from Liberty: ours from our ngspice characterization of the "
                 "extracted layout; the kit's from its own sg13g2_stdcell Liberty.", fontsize=7)
        path = out_dir / f"{name}.png"
        fig.savefig(path, metadata={"Software": None})
        plt.close(fig)
    return path
