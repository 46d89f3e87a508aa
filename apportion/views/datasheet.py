"""One-page datasheets (PNG): our cell beside the kit's cell of the same function and
drive, both measured on one bench.

Ours are read from our Liberty (libs.ref/apc_sg13g2/lib); the kit's cell is extracted
from the kit's GDS and simulated on the same decks, corners, slews and loads
(apportion.characterize.twin, committed as doc/twins.json), not read from the kit's
Liberty, which was characterized another way. Per corner (typ, slow, fast): delay,
transition and internal energy at one stated operating point, leakage, input
capacitance and maximum load; delay against load (typ, slow) as a plot. Tie cells show
their output level against DC load current instead. Areas: ours from our Liberty, the
kit's from its Liberty. The layout is drawn in um with the pin names and a scale bar.
"""
import tempfile
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from ..cells import macros, row_library  # noqa: E402
from . import LIB, LIB_DIR  # noqa: E402
from .liberty import numbers, read_liberty  # noqa: E402

from ..kit import LAYER_PROPS, STDCELL as KIT  # noqa: E402
KIT_LIB = "sg13g2_stdcell"
CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C")
KIT_FLOP = "sg13g2_dfrbp_1"          # beside the clocked cells
# The operating point of every figure: an input slew and a load from the kit's own
# table indices (0.0966 ns is its second slew index, 0.0234 pF its second load index).
SLEW_NS, LOAD_PF = 0.0966, 0.0234
# The "max load" figure: the load at which the slower output transition reaches the
# kit's largest slew index (what a following cell's tables cover).
MAX_TRANSITION_NS = 2.5074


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


def _layout_png(gds, name, path, box, width_px, height_px):
    """The cell's layers (kit layer properties, texts hidden: the page writes the pin
    names itself) over `box` (um) into a PNG of width_px x height_px."""
    import klayout.db as kdb
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(str(gds), 0)
    view.load_layer_props(str(LAYER_PROPS))
    view.set_config("text-visible", "false")
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-show-ruler", "false")
    view.set_config("grid-visible", "false")
    view.max_hier()
    view.save_image_with_options(str(path), width_px, height_px, 0, 0, 0,
                                 kdb.DBox(*box), False)


def pin_labels(gds, name):
    """[(pin, x um, y um)] of the cell's pin labels (texts on <metal>/25: Metal1 in a row
    cell, the routing layers at a macro's boundary) in its GDS."""
    import klayout.db as kdb
    layout = kdb.Layout()
    layout.read(str(gds))
    cell = layout.cell(name)
    out = []
    for li in layout.layer_indexes():
        info = layout.get_info(li)
        if info.datatype != 25 or info.layer not in (8, 10, 30, 50, 67, 126, 134):
            continue
        for shape in cell.shapes(li).each():
            if shape.is_text():
                t = shape.dtext
                out.append((t.string, t.x, t.y))
    return sorted(out)


def _draw_layout(fig, rect, gds, name, tmp):
    """The layout in axes `rect` (figure fractions), in um, with the pin names on their
    pins and a scale bar."""
    import klayout.db as kdb
    layout = kdb.Layout()
    layout.read(str(gds))
    bb = layout.cell(name).dbbox()
    margin, below = 0.3, 0.8                     # um; the scale bar sits below the cell
    box = (bb.left - margin, bb.bottom - below, bb.right + margin, bb.top + margin)
    ax = fig.add_axes(rect)
    # Pixels in the proportion of the box, so the picture maps onto um without stretch.
    scale = 60                                   # px per um
    w_px, h_px = round((box[2] - box[0]) * scale), round((box[3] - box[1]) * scale)
    picture = Path(tmp) / "layout.png"
    _layout_png(gds, name, picture, box, w_px, h_px)
    ax.imshow(plt.imread(str(picture)), extent=(box[0], box[2], box[1], box[3]),
              interpolation="nearest")
    _pin_names(fig, ax, rect, box, pin_labels(gds, name))
    # A 1 um scale bar below the cell.
    x0, y0 = bb.left, box[1] + 0.35
    ax.plot([x0, x0 + 1.0], [y0, y0], color="black", lw=2)
    ax.plot([x0, x0], [y0 - 0.06, y0 + 0.06], color="black", lw=1)
    ax.plot([x0 + 1.0, x0 + 1.0], [y0 - 0.06, y0 + 0.06], color="black", lw=1)
    ax.text(x0 + 1.15, y0, "1 um", fontsize=8, ha="left", va="center")
    ax.set_xlim(box[0], box[2])
    ax.set_ylim(box[1], box[3])
    ax.set_aspect("equal", anchor="N")
    ax.set_axis_off()


def _pin_names(fig, ax, rect, box, labels, fontsize=9):
    """Pin names on their pins; where a name would overlap the one before it on the
    same track, it moves up a row, with a leader line to its pin (a wide cell's pins
    are closer than their names are long)."""
    w_in, h_in = fig.get_size_inches()
    # um per point of text at the page scale (aspect equal: the tighter axis sets it).
    um_per_pt = max((box[2] - box[0]) / (rect[2] * w_in * 72), (box[3] - box[1]) / (rect[3] * h_in * 72))
    row = 1.5 * fontsize * um_per_pt
    placed = []                              # (level, y, x0, x1) of the names drawn
    for pin, x, y in sorted(labels, key=lambda p: (p[2], p[1])):
        half = (0.65 * fontsize * len(pin) / 2 + 2) * um_per_pt
        level = 0
        while any(lv == level and abs(py - y) < row and x - half < px1 and x + half > px0
                  for lv, py, px0, px1 in placed):
            level += 1
        placed.append((level, y, x - half, x + half))
        ty = y + level * row
        if level:
            ax.plot([x, x], [y, ty], color="black", lw=0.6)
        ax.text(x, ty, pin, fontsize=fontsize, weight="bold", ha="center", va="center",
                bbox=dict(boxstyle="round,pad=0.15", fc="white", ec="black", lw=0.6))


def max_load(loads, transitions, limit=None):
    """The load (pF) at which the slower output transition (ns, per load) reaches
    `limit` (default MAX_TRANSITION_NS), extrapolated linearly from the last two loads
    when the table stays below it, interpolated inside it otherwise."""
    limit = MAX_TRANSITION_NS if limit is None else limit
    for k in range(1, len(loads)):
        if transitions[k] >= limit:
            break
    t0, t1 = transitions[k - 1], transitions[k]
    return loads[k - 1] + (limit - t0) / (t1 - t0) * (loads[k] - loads[k - 1])


def _ours_row(lib, name):
    """Our arc's row at the datasheet slew, from our Liberty, as twin.measure gives the
    kit's: {"loads", "cell_rise", ..., "fall_power"} and {"pins": {pin: pF}}."""
    cell = lib.one("cell", name)
    out = {"pins": {p.args[0]: float(p.attrs["capacitance"]) for p in cell.find("pin")
                    if p.attrs.get("direction") == "input"}}
    for pin in cell.find("pin"):
        for t in pin.find("timing"):
            if not t.find("cell_rise"):
                continue
            row = {}
            for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                g = t.one(kind)
                i1, i2 = numbers(g.attrs["index_1"]), numbers(g.attrs["index_2"])
                row[kind] = numbers(g.attrs["values"])[i1.index(SLEW_NS)]
            for power in pin.find("internal_power"):
                if power.attrs.get("related_pin") == t.attrs.get("related_pin"):
                    for kind in ("rise_power", "fall_power"):
                        g = power.one(kind)
                        i1 = numbers(g.attrs["index_1"])
                        row[kind] = numbers(g.attrs["values"])[i1.index(SLEW_NS)]
            out["arc"] = {"loads": i2, **row}
            return out
    return out


def _at_load(arc, kind, load):
    """The arc row's value at `load` (pF), linear between its load points."""
    loads = arc["loads"]
    k = max(i for i in range(len(loads) - 1) if loads[i] <= load)
    f = (load - loads[k]) / (loads[k + 1] - loads[k])
    return arc[kind][k] * (1 - f) + arc[kind][k + 1] * f


def _timing_rows(tag, ours, kit):
    """Datasheet rows of one corner for a cell with an arc: ours and the kit twin's."""
    def cols(f):
        return [f(c) for c in (ours, kit) if c is not None]
    def at(kind, scale):
        return lambda c: f"{_at_load(c['arc'], kind, LOAD_PF) * scale:.1f}"
    def energy(c):
        e = (_at_load(c["arc"], "rise_power", LOAD_PF) + _at_load(c["arc"], "fall_power", LOAD_PF)) / 2
        return f"{1000 * e:.2f}"
    slower = lambda c: [max(r, f) for r, f in zip(c["arc"]["rise_transition"],
                                                  c["arc"]["fall_transition"])]
    return [
        [f"delay rise / fall ({tag}), ps"] + cols(lambda c: f"{at('cell_rise', 1000)(c)} / "
                                                   f"{at('cell_fall', 1000)(c)}"),
        [f"transition rise / fall ({tag}), ps"] + cols(lambda c: f"{at('rise_transition', 1000)(c)} / "
                                                        f"{at('fall_transition', 1000)(c)}"),
        [f"internal energy / transition ({tag}), fJ"] + cols(energy),
        [f"leakage ({tag}), pW"] + cols(lambda c: f"{c['leakage_pW']:.1f}"),
        [f"input capacitance ({tag}), fF"] + cols(
            lambda c: ", ".join(f"{p} {1000 * v:.2f}" for p, v in sorted(c["pins"].items()))),
        [f"max load ({tag}), pF"] + cols(
            lambda c: f"{max_load(c['arc']['loads'], slower(c)):.2f}"),
    ]


def _tie_rows(tag, ours, kit, vdd):
    from ..characterize.tie import LOAD_A, max_current
    def cols(f):
        return [f(c) for c in (ours, kit) if c is not None]
    def level(c, current):
        t = c["tie"]
        return t["v"][t["current_A"].index(current)]
    def imax(c):
        i = max_current(c["tie"], vdd)
        return "> 1 mA" if i is None else f"{i * 1e6:.0f}"
    return [
        [f"output level unloaded ({tag}), V"] + cols(lambda c: f"{level(c, 0.0):.4f}"),
        [f"output level at {LOAD_A * 1e6:.0f} uA ({tag}), V"] + cols(lambda c: f"{level(c, LOAD_A):.4f}"),
        [f"max load current, level within 10 % VDD ({tag}), uA"] + cols(imax),
        [f"leakage ({tag}), pW"] + cols(lambda c: f"{c['leakage_pW']:.1f}"),
    ]


def _plot_delay(ax, series):
    """Delay (mean of rise and fall, ps) against load (fF): series = [(label, arc, style)]."""
    for label, arc, style in series:
        mean = [500 * (r + f) for r, f in zip(arc["cell_rise"], arc["cell_fall"])]
        ax.plot([1000 * l for l in arc["loads"]], mean, style, label=label, lw=1.0, ms=4,
                mfc="none")
    ax.set_xlabel("load, fF", fontsize=8)
    ax.set_ylabel("delay (mean of rise, fall), ps", fontsize=8)
    ax.set_title(f"delay against load at input slew {SLEW_NS * 1000:.1f} ps", fontsize=9)


def _plot_tie(ax, series, limits):
    for label, tie_, style in series:
        pts = [(i, v) for i, v in zip(tie_["current_A"], tie_["v"]) if i > 0]
        ax.plot([1e6 * i for i, _ in pts], [v for _, v in pts], style, label=label, lw=1.0, ms=4,
                mfc="none")
    for k, (tag, v) in enumerate(limits):
        ax.axhline(v, color="grey", lw=0.8, ls=("-", "--")[k % 2],
                   label=f"limit ({tag}): {v:.3f} V")
    ax.set_xscale("log")
    # An ideal current source drives the pin far past the rails once the cell gives
    # up: show the range between the rails only.
    ax.set_ylim(-0.05, 1.4)
    ax.set_xlabel("DC load current, uA", fontsize=8)
    ax.set_ylabel("output level, V", fontsize=8)
    ax.set_title("output level against load current", fontsize=9)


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


def _write_sequential(cell, gds_dir, out_dir, lib_dir):
    """A clocked cell's page: CLK -> output and setup from the Liberty files beside
    sg13g2_dfrbp_1's, then the divider bench (_sequential_rows)."""
    name = cell.name
    ours = {c: _read(Path(lib_dir) / f"{LIB}_{c}.lib") for c in CORNERS}
    kit = {c: _read(KIT / "lib" / f"{KIT_LIB}_{c}.lib") for c in CORNERS}
    columns = [name, f"{KIT_FLOP}\n(extracted)", f"{KIT_FLOP}\n(schematic / Liberty)"]
    rows = _sequential_rows(cell, ours, kit)
    areas = [float(ours[CORNERS[0]].one("cell", name).attrs["area"])]
    areas += [float(kit[CORNERS[0]].one("cell", KIT_FLOP).attrs["area"])] * 2
    rows.insert(0, ["area"] + [f"{a:.2f} um2" for a in areas])
    note = ("Liberty rows: ours from the extracted layout, the kit's from its Liberty. "
            "Bench rows: reports/dividers.md (same bench and criteria for all columns;\n"
            "fmax: exact count, 0.9/0.1 VDD swing and every output at its model's value 0.95 T "
            "after each CLK rise, over 16 output cycles;\na flip-flop wired QB -> D, a 2/3 cell "
            "in its slowest mode).")
    with tempfile.TemporaryDirectory() as tmp:
        fig = _page_head(cell, areas[0])
        _draw_layout(fig, [0.04, 0.50, 0.92, 0.39], Path(gds_dir) / f"{name}.gds", name, tmp)
        _page_table(fig, rows, ["at slew 96.6 ps, load 23.4 fF"] + columns, [0.34])
        fig.text(0.06, 0.02, note, fontsize=7)
        return _save(fig, out_dir, name, tmp)


def macro_bench_path(name, out_dir=LIB_DIR / "doc"):
    """A hard macro's divider-bench figures beside its page (doc/<cell>_bench.json: its row
    of reports/dividers.json, written by `make dividers` or `python -m apportion.macro
    --bench`): its own view, as doc/twins.json is the row cells'."""
    return Path(out_dir) / f"{name}_bench.json"


def macro_bench_rows(name, figures_path=None):
    """A hard macro's divider-bench rows (macro_bench_path, or `figures_path`): fmax at typ
    and slow on its own bench (a 14/15 in both modes), energy per input cycle and CLK ->
    out at that fmax; sg13g2_dfrbp_1 (extracted, schematic) as a divide-by-2 from
    reports/dividers.json."""
    import json
    from ..characterize.divider import FIGURES, KIT_DFF, KIT_DFF_PEX
    kit = json.loads(Path(FIGURES).read_text())["cells"]
    path = Path(figures_path or macro_bench_path(name))
    # not measured yet: the page says so (`make dividers`, `make all`)
    ours = json.loads(path.read_text()) if path.exists() else {}
    cols = [ours.get(name), kit.get(KIT_DFF_PEX), kit.get(KIT_DFF)]

    def f(x):
        return "-" if x is None else f"{x / 1e9:.3g} GHz"

    def g(x, unit):
        return "-" if x is None else f"{x:.3g} {unit}"
    missing = "not measured"
    rows = []
    for c in ("typ", "slow"):
        rows.append([f"fmax, bench ({c}; kit: divide-by-2)"]
                    + [missing if x is None else f(x[c]["fmax"]["f"]) for x in cols])
        rows.append([f"energy / input cycle at fmax ({c})"]
                    + [missing if x is None else g(x[c].get("energy_fmax_fJ"), "fJ") for x in cols])
        rows.append([f"CLK -> out at fmax, bench ({c})"]
                    + [missing if x is None else g(x[c].get("clk_to_out_fmax_ps"), "ps") for x in cols])
    return rows


def _write_macro(cell, build_dir, out_dir, lib_dir, figures_path=None):
    """A hard macro's page: its die (layout of the merged GDS), CLK -> each output and the
    setup of its data pins from its own Liberty (<cell>_<corner>.lib) beside
    sg13g2_dfrbp_1's CLK -> Q and D setup, then its divider bench (macro_bench_rows)."""
    from ..build import gds_path
    from .liberty import macro_liberty_path
    name = cell.name
    ours = {c: _read(macro_liberty_path(name, c, lib_dir)) for c in CORNERS}
    kit = {c: _read(KIT / "lib" / f"{KIT_LIB}_{c}.lib") for c in CORNERS}
    outputs = [p for p, k in cell.ports.items() if k == "output"]
    rows = []
    for corner in CORNERS:
        tag = corner.split("_")[0]
        k = figures(kit[corner], KIT_FLOP, related="CLK")
        for o in outputs:
            a = arc_figures(ours[corner], name, "CLK", o)
            for d in ("rise", "fall"):
                rows.append([f"CLK -> {o} {d}, Liberty ({tag})", _fmt(a.get(f"cell_{d}"), "ps", 1000),
                             "-", _fmt(k.get(f"cell_{d}"), "ps", 1000)])
        su, ks = setup_ns(ours[corner], name), setup_ns(kit[corner], KIT_FLOP)
        rows.append([f"setup (rising data, {tag})", ", ".join(f"{p} {v * 1000:.0f} ps" for p, v in su.items()) or "-",
                     "-", ", ".join(f"{p} {v * 1000:.0f} ps" for p, v in ks.items()) or "-"])
    rows += macro_bench_rows(name, figures_path)
    area = float(ours[CORNERS[0]].one("cell", name).attrs["area"])
    kit_area = float(kit[CORNERS[0]].one("cell", KIT_FLOP).attrs["area"])
    rows.insert(0, ["area (die)", f"{area:.1f} um2", f"{kit_area:.1f} um2", f"{kit_area:.1f} um2"])
    columns = [name, f"{KIT_FLOP}\n(extracted)", f"{KIT_FLOP}\n(schematic / Liberty)"]
    note = ("A hard macro (ORFS on flow/designs/%s). Liberty rows: ours from its Magic-extracted "
            "merged GDS (ngspice), the kit's from its Liberty.\nBench rows: the divider bench "
            "(apportion/characterize/divider.py; its 14/15 in both modes, exact count, 0.9/0.1 "
            "VDD swing and the model's values at 0.95 T;\nthe kit's flip-flop as a divide-by-2)." % cell.macro)
    gds = gds_path(cell, build_dir)
    with tempfile.TemporaryDirectory() as tmp:
        fig = _page_head(cell, area, die=_die(gds, name))
        _draw_layout(fig, [0.04, 0.50, 0.92, 0.39], gds, name, tmp)
        _page_table(fig, rows, ["at slew 96.6 ps, load 23.4 fF"] + columns, [0.34])
        fig.text(0.06, 0.02, note, fontsize=7)
        return _save(fig, out_dir, name, tmp)


def arc_figures(lib, cell_name, related, pin_name):
    """cell_rise / cell_fall (ns) of the arc related -> pin_name at (SLEW_NS, LOAD_PF)."""
    cell = lib.one("cell", cell_name)
    for t in cell.one("pin", pin_name).find("timing"):
        if t.find("cell_rise") and t.attrs.get("related_pin") == related:
            return {k: _lookup(lib, t.one(k), SLEW_NS, LOAD_PF) for k in ("cell_rise", "cell_fall")}
    return {}


def _die(gds, name):
    import klayout.db as kdb
    layout = kdb.Layout()
    layout.read(str(gds))
    box = layout.cell(name).dbbox()
    return box.width(), box.height()


def _page_head(cell, area, die=None):
    fig = plt.figure(figsize=(8.27, 11.69), dpi=72)
    fig.text(0.06, 0.965, cell.name, fontsize=18, weight="bold")
    pins = ", ".join(f"{p} ({k})" for p, k in cell.ports.items())
    function = "; ".join(f"{k} = {v}" for k, v in cell.function.items()) or "none (no logic)"
    size = f"die {die[0]:.2f} x {die[1]:.2f} um" if die else f"{area / 5.04:.2f} x 5.04 um"
    fig.text(0.06, 0.94, f"topology {cell.topology}, ring {'on' if cell.ring else 'off (tapless)'}"
             f"; {size}", fontsize=10)
    fig.text(0.06, 0.922, f"pins: {pins}", fontsize=10)
    fig.text(0.06, 0.904, f"function: {function}", fontsize=10)
    return fig


def _page_table(fig, rows, labels, first_width):
    """The figures table; first_width: [fraction of the width of the label column]."""
    tab = fig.add_axes([0.04, 0.05, 0.92, 0.42])
    tab.set_axis_off()
    n = len(labels) - 1
    table = tab.table(cellText=rows, colLabels=labels, loc="upper center", cellLoc="center",
                      colWidths=first_width + [(1 - first_width[0]) / n] * n)
    table.auto_set_font_size(False)
    table.set_fontsize(7.5)
    table.scale(1, 1.2)
    if any("\n" in label for label in labels):          # two-line headings
        for j in range(len(labels)):
            table[0, j].set_height(2 * table[0, j].get_height())


def _save(fig, out_dir, name, tmp):
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    path = out_dir / f"{name}.png"
    raw = Path(tmp) / "page.png"
    fig.savefig(raw, metadata={"Software": None})
    plt.close(fig)
    _small_png(raw, path)
    return path


def write_datasheet(cell, gds_dir, out_dir=LIB_DIR / "doc", lib_dir=LIB_DIR / "lib",
                    twins=None, figures_path=None):
    """One page for a cell record. A row cell: layout with pins and scale, and our
    figures beside the kit twin's, measured on the same bench
    (apportion.characterize.twin) at three corners. `twins`: the twin table (default:
    the committed one). A clocked cell: _write_sequential; a hard macro (its merged GDS
    under gds_dir's parent, build/macro/): _write_macro, its bench rows from
    `figures_path` (default reports/dividers.json)."""
    from ..characterize import tie
    from ..characterize.corners import BY_NAME
    from ..characterize.twin import read_table, twin_of
    if cell.macro:
        return _write_macro(cell, Path(gds_dir).parent, out_dir, lib_dir, figures_path)
    if cell.sequential:
        return _write_sequential(cell, gds_dir, out_dir, lib_dir)
    name = cell.name
    ours_lib = {c: _read(Path(lib_dir) / f"{LIB}_{c}.lib") for c in CORNERS}
    kit_lib = _read(KIT / "lib" / f"{KIT_LIB}_{CORNERS[0]}.lib")
    twins = read_table() if twins is None else twins
    twin = twin_of(cell)
    is_tie = tie.tie_pin(cell) is not None
    has_arc = bool(twin) and not is_tie

    area = float(ours_lib[CORNERS[0]].one("cell", name).attrs["area"])
    columns = [name] + ([f"{twin} (same bench)"] if twin else [])
    rows = [["area, um2", f"{area:.2f}"]
            + ([f"{float(kit_lib.one('cell', twin).attrs['area']):.2f}"] if twin else [])]
    ours_c, kit_c = {}, {}
    for corner in CORNERS:
        tag = corner.split("_")[0]
        lib = ours_lib[corner]
        leak = float(lib.one("cell", name).attrs.get("cell_leakage_power", "nan"))
        kit_c[corner] = twins["corners"][corner][twin] if twin else None
        if has_arc:
            ours_c[corner] = {**_ours_row(lib, name), "leakage_pW": leak}
            rows += _timing_rows(tag, ours_c[corner], kit_c[corner])
        elif is_tie and twin:
            ours_c[corner] = {"tie": twins["corners"][corner][name]["tie"], "leakage_pW": leak}
            rows += _tie_rows(tag, ours_c[corner], kit_c[corner], BY_NAME[corner].vdd)
        else:
            rows.append([f"leakage ({tag}), pW", f"{leak:.1f}"])

    with tempfile.TemporaryDirectory() as tmp:
        fig = _page_head(cell, area)
        _draw_layout(fig, [0.04, 0.50, 0.42 if twin else 0.9, 0.39],
                     Path(gds_dir) / f"{name}.gds", name, tmp)
        if twin:
            ax = fig.add_axes([0.58, 0.56, 0.38, 0.30])
            # Colour by cell, line by corner; ours hollow circles, the kit's crosses,
            # so two cells that behave alike still show both.
            styles = {("ours", 0): "C0-o", ("ours", 1): "C0--o",
                      ("kit", 0): "C3-x", ("kit", 1): "C3--x"}
            series = []
            for k, corner in enumerate(CORNERS[:2]):
                tag = corner.split("_")[0]
                for who, data, label in (("ours", ours_c, name), ("kit", kit_c, twin)):
                    d = data[corner]
                    series.append((f"{label} ({tag})", d["tie"] if is_tie else d["arc"],
                                   styles[(who, k)]))
            if is_tie:
                level = tie.tie_pin(cell)[1]
                limits = [(c.split("_")[0], (tie.HIGH_MIN if level == "high" else tie.LOW_MAX)
                           * BY_NAME[c].vdd) for c in CORNERS[:2]]
                _plot_tie(ax, series, limits)
            else:
                _plot_delay(ax, series)
            ax.tick_params(labelsize=7)
            ax.grid(True, lw=0.3)
            ax.legend(fontsize=7)
        head = ("at input slew %.1f ps, load %.1f fF" % (SLEW_NS * 1000, LOAD_PF * 1000)
                if has_arc else "")
        _page_table(fig, rows, [head] + columns, [0.44])
        note = ("Ours from our Liberty (ngspice on our Magic-extracted layout); the kit cell "
                "extracted by Magic from its own GDS and simulated on the same bench, corners, "
                "slews and loads (apportion/characterize/twin.py, doc/twins.json)." if twin else
                "Figures from our Liberty (ngspice on the Magic-extracted layout).")
        fig.text(0.06, 0.03, note, fontsize=6.5, wrap=True)
        if has_arc:
            fig.text(0.06, 0.015, "max load: the load at which the slower output transition at "
                     f"this input slew reaches {MAX_TRANSITION_NS} ns (the largest slew index), "
                     "extrapolated from the last two load points.", fontsize=6.5)
        return _save(fig, out_dir, name, tmp)


def _small_png(src, dst):
    """A 64-colour palette PNG: a page stays small enough to commit."""
    from PIL import Image
    with Image.open(src) as img:
        img.convert("RGB").quantize(colors=64, method=Image.Quantize.MEDIANCUT, dither=Image.Dither.NONE) \
            .save(dst, optimize=True)


def write_datasheets(gds_dir, out_dir=LIB_DIR / "doc", cells=None):
    """One page per cell record (default: the library's row cells and hard macros, these
    from build/macro/ after `make macro` and their own Liberty); returns the paths."""
    return [write_datasheet(c, gds_dir, out_dir) for c in (cells or row_library() + macros())]
