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

from ..cells import library  # noqa: E402
from . import LIB, LIB_DIR  # noqa: E402
from .liberty import numbers, read_liberty  # noqa: E402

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


def _read(path):
    return read_liberty(Path(path).read_text())


def _lookup(lib, group, x, y):
    """A table group's value at (x, y): bilinear, extrapolated past its edges; indices it
    does not state come from its library template; a scalar table is its value."""
    tmpl = next((g.attrs for g in lib.groups if g.kind in ("lu_table_template", "power_lut_template")
                 and g.args[:1] == group.args[:1]), {})
    i1 = group.attrs.get("index_1", tmpl.get("index_1"))
    if i1 is None:
        return numbers(group.attrs["values"])[0]
    i1 = numbers(i1)
    i2 = group.attrs.get("index_2", tmpl.get("index_2"))
    values = numbers(group.attrs["values"])
    rows = values if isinstance(values[0], list) else [values]
    if i2 is None:                                   # one index: values along index_1
        rows, i2 = [[v] for v in rows[0]], [0.0]
    else:
        i2 = numbers(i2)

    def bracket(index, v):
        if len(index) == 1:
            return 0, 0.0
        k = max([0] + [i for i in range(len(index) - 1) if index[i] <= v])
        k = min(k, len(index) - 2)
        return k, (v - index[k]) / (index[k + 1] - index[k])
    a, fa = bracket(i1, x)
    b, fb = bracket(i2, y)
    b1 = min(b + 1, len(i2) - 1)
    return (rows[a][b] * (1 - fa) * (1 - fb) + rows[a][b1] * (1 - fa) * fb
            + rows[a + 1][b] * fa * (1 - fb) + rows[a + 1][b1] * fa * fb)


def figures(lib, cell_name, related=None):
    """Delay, transition, energy and leakage of a cell at (SLEW_NS, LOAD_PF)."""
    cell = lib.one("cell", cell_name)
    out = {"area": float(cell.attrs["area"]),
           "leakage_pW": float(cell.attrs.get("cell_leakage_power", "nan"))}
    pin, timing = None, None
    for p in cell.find("pin"):
        for t in p.find("timing"):
            if not t.find("cell_rise"):      # constraints (setup, hold, pulse width)
                continue
            if related is None or t.attrs.get("related_pin") == related:
                pin, timing = p, t
                break
        if timing:
            break
    if timing is None:
        return out
    out["arc"] = f"{timing.attrs.get('related_pin')} -> {pin.args[0]}"
    for key in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        out[key] = _lookup(lib, timing.one(key), SLEW_NS, LOAD_PF)
    energy = []
    for power in pin.find("internal_power"):
        if power.attrs.get("related_pin") == timing.attrs.get("related_pin"):
            energy += [_lookup(lib, power.one(k), SLEW_NS, LOAD_PF)
                       for k in ("rise_power", "fall_power") if power.find(k)]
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
    view.save_image(str(path), 560, 640)


def _fmt(value, unit, scale=1.0):
    if value is None:
        return "-"
    return f"{value * scale:.1f} {unit}"


def setup_ns(lib, cell_name):
    """{data pin: setup (ns) of a rising data edge at the smallest slews}."""
    out = {}
    for p in lib.one("cell", cell_name).find("pin"):
        for t in p.find("timing"):
            if t.attrs.get("timing_type") == "setup_rising" and t.find("rise_constraint"):
                out[p.args[0]] = numbers(t.one("rise_constraint").attrs["values"])[0][0]
    return out


def divider_rows(name, figures_path=None):
    """Rows from the divider bench (reports/dividers.json): ours, sg13g2_dfrbp_1 extracted
    from its own GDS, and its schematic; same bench, same criteria."""
    import json
    from ..characterize.divider import FIGURES, KIT_DFF, KIT_DFF_PEX
    fig = json.loads(Path(figures_path or FIGURES).read_text())["cells"]
    cols = [fig.get(name), fig.get(KIT_DFF_PEX), fig.get(KIT_DFF)]

    def f(x):
        return "-" if x is None else f"{x / 1e9:.3g} GHz" if x >= 1e8 else f"{x / 1e3:.3g} kHz"

    def g(x, unit):
        return "-" if x is None else f"{x:.3g} {unit}"
    rows = []
    for c in ("typ", "slow"):
        rows.append([f"divide-by-2 fmax, bench ({c})"] + ["-" if x is None else f(x[c]["fmax"]["f"]) for x in cols])
        rows.append([f"fmin, bench ({c})"] + ["-" if x is None else f(x[c]["fmin"]["f"]) for x in cols])
    rows.append(["energy / input cycle at 2 GHz (typ)"] + ["-" if x is None else g(x["typ"]["energy_2ghz_fJ"], "fJ") for x in cols])
    rows.append(["CLK-pin energy / cycle at 2 GHz (typ)"] + ["-" if x is None else g(x["typ"]["clk_energy_2ghz_fJ"], "fJ") for x in cols])
    rows.append(["CLK -> out at 2 GHz, bench (typ)"] + ["-" if x is None else g(x["typ"]["clk_to_out_2ghz_ps"], "ps") for x in cols])
    return rows


def _sequential_rows(cell, ours, kit):
    """A clocked cell's page: CLK -> output and setup from the Liberty files, then the
    divider bench beside sg13g2_dfrbp_1 (extracted, and its schematic)."""
    name = cell.name
    rows = []
    for corner in CORNERS:
        tag = corner.split("_")[0]
        a, k = figures(ours[corner], name), figures(kit[corner], KIT_FLOP, related="CLK")
        rows += [[f"CLK -> out rise, Liberty ({tag})", _fmt(a.get("cell_rise"), "ps", 1000), "-",
                  _fmt(k.get("cell_rise"), "ps", 1000)],
                 [f"CLK -> out fall, Liberty ({tag})", _fmt(a.get("cell_fall"), "ps", 1000), "-",
                  _fmt(k.get("cell_fall"), "ps", 1000)]]
        su, ks = setup_ns(ours[corner], name), setup_ns(kit[corner], KIT_FLOP)
        rows.append([f"setup (rising data, {tag})", ", ".join(f"{p} {v * 1000:.0f} ps" for p, v in su.items()) or "-",
                     "-", ", ".join(f"{p} {v * 1000:.0f} ps" for p, v in ks.items()) or "-"])
    return rows + divider_rows(name)


def write_datasheet(cell, gds_dir, out_dir=LIB_DIR / "doc", lib_dir=LIB_DIR / "lib"):
    name = cell.name
    ours = {c: _read(Path(lib_dir) / f"{LIB}_{c}.lib") for c in CORNERS}
    kit = {c: _read(KIT / "lib" / f"{KIT_LIB}_{c}.lib") for c in CORNERS}
    twin = None if cell.sequential else kit_equivalent(name)
    if twin and not kit[CORNERS[0]].find("cell", twin):
        twin = None

    rows = []
    columns = [name] + ([twin] if twin else []) + [f"{KIT_FLOP} (CLK -> Q)"]
    if cell.sequential:
        columns = [name, f"{KIT_FLOP} (extracted)", f"{KIT_FLOP} (schematic / Liberty)"]
        rows = _sequential_rows(cell, ours, kit)
    for corner in ([] if cell.sequential else CORNERS):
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
    areas = [float(ours[CORNERS[0]].one("cell", name).attrs["area"])]
    if twin:
        areas.append(float(kit[CORNERS[0]].one("cell", twin).attrs["area"]))
    if cell.sequential:
        areas.append(float(kit[CORNERS[0]].one("cell", KIT_FLOP).attrs["area"]))
    areas.append(float(kit[CORNERS[0]].one("cell", KIT_FLOP).attrs["area"]))
    rows.insert(0, ["area"] + [f"{a:.2f} um2" for a in areas])

    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory() as tmp:
        picture = Path(tmp) / "layout.png"
        _layout_png(Path(gds_dir) / f"{name}.gds", name, picture)
        fig = plt.figure(figsize=(8.27, 11.69), dpi=72)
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
        note = ("Figures from Liberty: ours from our ngspice characterization of the "
                "extracted layout; the kit's from its own sg13g2_stdcell Liberty.")
        if cell.sequential:
            note = ("Liberty rows: ours from the extracted layout, the kit's from its Liberty. "
                    "Bench rows: reports/dividers.md (same bench and criteria for all columns;\n"
                    "fmax: exact count and 0.9/0.1 VDD swing over 16 output cycles; a flip-flop "
                    "wired QB -> D, a 2/3 cell in its slowest mode).")
        fig.text(0.06, 0.02, note, fontsize=7)
        path = out_dir / f"{name}.png"
        raw = Path(tmp) / "page.png"
        fig.savefig(raw, metadata={"Software": None})
        plt.close(fig)
        _small_png(raw, path)
    return path


def _small_png(src, dst):
    """A 64-colour palette PNG: a page stays small enough to commit."""
    from PIL import Image
    with Image.open(src) as img:
        img.convert("RGB").quantize(colors=64, method=Image.Quantize.MEDIANCUT, dither=Image.Dither.NONE) \
            .save(dst, optimize=True)


def write_datasheets(gds_dir, out_dir=LIB_DIR / "doc", cells=None):
    """One page per cell record (default: the library); returns the paths."""
    return [write_datasheet(c, gds_dir, out_dir) for c in (cells or library())]
