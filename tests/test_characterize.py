"""Extraction, characterization and Liberty: every cell rebuilt from source, extracted,
characterized at the three corners; the committed Liberty files checked against that,
against fresh ngspice runs, and against OpenSTA. Each checker is also shown failing on a
damaged copy. (The characterization fixture is in conftest.py; the sequential cells'
own checks are in test_characterize_seq.py.)"""
import re
from pathlib import Path

import pytest
from conftest import CHARACTERIZE_SKIP

from apportion.cells import load_cell
from apportion.characterize import row_cells, sequential_cells
from apportion.characterize.check import KINDS, interpolation_error, sta_check
from apportion.characterize.corners import CORNERS
from apportion.characterize.logic import arcs
from apportion.characterize.circuit import context
from apportion.characterize import tie
from apportion.extract import check_netlist, parse_netlist
from apportion.views.liberty import cell_groups, liberty_path, liberty_text, read_liberty, table
from apportion.characterize.corners import kit_facts

CELLS = row_cells()
CORNER_NAMES = [c.name for c in CORNERS]
TIMED = [n for n in CELLS if arcs(load_cell(n))]
TIES = [n for n in CELLS if tie.tie_pin(load_cell(n))]
TOLERANCE = 0.10            # the stated one: table vs fresh simulation
CASES = Path(__file__).parent / "cases"


# --- extraction --------------------------------------------------------------------

@pytest.mark.parametrize("name", CELLS)
def test_extracted_netlist_matches_cell_record(built, characterized, name):
    net = parse_netlist((built / "pex" / f"{name}.spice").read_text())
    cell = load_cell(name)
    assert check_netlist(net, cell) == []
    assert len(net.devices) == sum(cell.roles[d.role]["nf"] for d in cell.devices)
    # Bulks: on the rails in ringed cells; tapless cells expose VPW/VNW, which every
    # deck ties to VSS/VDD.
    bulks = {m.b for m in net.devices}
    if cell.ring:
        assert bulks <= {"VSS", "VDD"} and not {"VPW", "VNW"} & set(net.ports)
    elif cell.devices:
        assert bulks == {"VPW", "VNW"} and {"VPW", "VNW"} <= set(net.ports)
    ctx = context(cell, CORNER_NAMES[0], built)
    for port, node in zip(net.ports, ctx["nodes"]):
        if port in ("VSS", "VPW"):
            assert node == "vss"
        if port in ("VDD", "VNW"):
            assert node == "vdd"


def test_netlist_check_fails_on_damaged_netlists(built, characterized):
    text = (built / "pex" / "apc_inv_2.spice").read_text()
    lines = text.splitlines()
    first_mos = next(i for i, l in enumerate(lines) if l.startswith("X"))
    dropped = "\n".join(lines[:first_mos] + lines[first_mos + 1:])
    assert any("fingers extracted" in p for p in check_netlist(parse_netlist(dropped), load_cell("apc_inv_2")))
    narrow = text.replace("w=0.74u", "w=0.5u", 1)
    assert any("fingers extracted" in p for p in check_netlist(parse_netlist(narrow), load_cell("apc_inv_2")))
    floating = re.sub(r"^(X\S+ \S+ \S+ \S+) VSS (sg13_lv_nmos)", r"\1 sub \2", text, count=1, flags=re.M)
    assert any("bulk sub" in p for p in check_netlist(parse_netlist(floating), load_cell("apc_inv_2")))
    renamed = text.replace(" A ", " IN ")
    assert any(p.startswith("ports") for p in check_netlist(parse_netlist(renamed), load_cell("apc_inv_2")))


# --- (a) committed Liberty = regenerated ---------------------------------------------

@pytest.mark.parametrize("corner", CORNER_NAMES)
def test_committed_liberty_equals_regenerated(characterized, corner):
    """Byte for byte where every cell was characterized; where CI's sample left cells out
    (conftest.CHARACTERIZE_SKIP) every characterized cell's group and the header."""
    committed = liberty_path(corner).read_text()
    regenerated = liberty_text(characterized[corner], corner, kit_facts(corner))
    assert set(characterized[corner]) | CHARACTERIZE_SKIP.get(corner, set()) == set(CELLS + sequential_cells())
    if not CHARACTERIZE_SKIP.get(corner):
        assert committed == regenerated, (f"{liberty_path(corner).name} differs from the one "
                                          "regenerated from source: rerun the characterization")
        return
    assert_groups_equal(committed, regenerated, corner)


def assert_groups_equal(committed, regenerated, corner):
    head, groups = cell_groups(committed)
    head_new, groups_new = cell_groups(regenerated)
    assert head == head_new, f"{corner}: the Liberty header differs: rerun the characterization"
    for name, text in groups_new.items():
        assert groups[name] == text, (f"{corner}: {name} differs from the one regenerated "
                                      "from source: rerun the characterization")


def test_sampled_comparison_catches_a_changed_cell(characterized):
    """The cell-by-cell comparison on a damaged copy: one number of one sampled cell's
    group changed is caught."""
    corner = next(c for c in CORNER_NAMES if CHARACTERIZE_SKIP.get(c))
    committed = liberty_path(corner).read_text()
    regenerated = liberty_text(characterized[corner], corner, kit_facts(corner))
    head, groups = cell_groups(committed)
    text = groups["apc_inv_1"]
    damaged = committed.replace(text, re.sub(r"cell_leakage_power : ([0-9.]+)",
                                             lambda m: f"cell_leakage_power : {float(m.group(1)) * 1.01:g}",
                                             text, count=1))
    assert damaged != committed
    assert_groups_equal(committed, regenerated, corner)
    with pytest.raises(AssertionError, match="apc_inv_1 differs"):
        assert_groups_equal(damaged, regenerated, corner)


@pytest.mark.parametrize("corner", CORNER_NAMES)
def test_liberty_has_every_cell_and_table(corner):
    lib = read_liberty(liberty_path(corner).read_text())
    assert sorted(c.args[0] for c in lib.find("cell")) == sorted(CELLS + sequential_cells())
    for name in TIMED:
        i1, i2, values = table(lib, name, "Y", "A", "cell_rise")
        assert len(i1) >= 5 and len(i2) >= 5
        assert len(values) == len(i1) and all(len(r) == len(i2) for r in values)
        pin = lib.one("cell", name).one("pin", "A")
        assert float(pin.attrs["capacitance"]) > 0
    for name in CELLS:
        assert "cell_leakage_power" in lib.one("cell", name).attrs


# --- (b) table against fresh simulation ------------------------------------------------

@pytest.mark.parametrize("name", TIMED)
def test_table_matches_fresh_simulation(built, characterized, name):
    for corner in CORNER_NAMES:
        err = interpolation_error(liberty_path(corner), load_cell(name), corner, built)
        for kind in KINDS:
            assert err[kind]["error"] <= TOLERANCE, (corner, kind, err[kind])


def _halve_arc(text, cell, kind):
    """The Liberty text with the `kind` values of `cell`'s first arc halved."""
    start = text.index(f"  cell ({cell}) {{")
    at = text.index(f"{kind} (", start)
    v0 = text.index("values (", at)
    v1 = text.index(");", v0)
    block = re.sub(r"[-+0-9.]+(?:e[-+]?\d+)?",
                   lambda m: f"{float(m.group(0)) / 2:.6g}", text[v0 + len("values ("):v1])
    return text[:v0] + "values (" + block + text[v1:]


def test_interpolation_check_fails_on_halved_delays(built, characterized, tmp_path):
    corner = CORNER_NAMES[0]
    damaged = tmp_path / "halved.lib"
    damaged.write_text(_halve_arc(liberty_path(corner).read_text(), "apc_inv_1", "cell_rise"))
    err = interpolation_error(damaged, load_cell("apc_inv_1"), corner, built)
    assert err["cell_rise"]["error"] > TOLERANCE
    assert err["cell_fall"]["error"] <= TOLERANCE     # only the damaged table fails


# --- (c) OpenSTA ---------------------------------------------------------------------

@pytest.mark.parametrize("corner", CORNER_NAMES)
def test_opensta_reads_and_times(corner):
    r = sta_check([liberty_path(corner)], CASES / "chain.v", "apc_chain", ["in"], ["out"])
    assert r["warnings"] == [], r["output"]
    assert r["paths"] >= 1, r["output"]
    assert "Startpoint: in" in r["output"] and "Endpoint: out" in r["output"]
    for inst in ("u1/Y (apc_buf_1)", "u2/Y (apc_inv_2)", "u3/Y (apc_inv_4)"):
        assert inst in r["output"], r["output"]


def test_opensta_check_fails_on_damage(tmp_path):
    corner = CORNER_NAMES[0]
    text = liberty_path(corner).read_text()
    bad = tmp_path / "bad.lib"
    at = text.index("values ( \\\n", text.index("cell (apc_inv_2)"))
    bad.write_text(text[:at] + 'values ( \\\n            "1, 2", \\\n' + text[at + len("values ( \\\n"):])
    assert sta_check([bad], CASES / "chain.v", "apc_chain", ["in"], ["out"])["warnings"]
    # A netlist with no path from the input to the output: the check sees no path.
    nopath = tmp_path / "nopath.v"
    nopath.write_text("module apc_nopath (in, out);\n  input in;\n  output out;\n"
                      "  apc_tiehi u1 (.HI(out));\nendmodule\n")
    r = sta_check([liberty_path(corner)], nopath, "apc_nopath", ["in"], ["out"])
    assert r["paths"] == 0


# --- (d) tie cells -------------------------------------------------------------------

@pytest.mark.parametrize("name", TIES)
def test_tie_cell_holds_its_level_under_load(characterized, name):
    for corner in CORNER_NAMES:
        r = characterized[corner][name]["tie"]
        assert r["load_A"] == tie.LOAD_A
        assert r["ok"], (corner, r)
        if r["level"] == "high":
            assert r["v_loaded"] >= tie.HIGH_MIN * kit_facts(corner)["vdd"]
        else:
            assert r["v_loaded"] <= tie.LOW_MAX * kit_facts(corner)["vdd"]


@pytest.mark.parametrize("name", TIES)
def test_tie_check_fails_beyond_the_cell(built, characterized, name):
    # 10 mA is far more than a minimum PMOS/NMOS can carry inside the level limit.
    ctx = context(load_cell(name), "slow_1p08V_125C", built)
    assert not tie.check(ctx, load=10e-3)["ok"]


@pytest.mark.parametrize("corner", CORNER_NAMES)
def test_leakage_of_every_cell(characterized, corner):
    for name in sorted(set(CELLS) - CHARACTERIZE_SKIP.get(corner, set())):
        leak = characterized[corner][name]["leakage"]
        if load_cell(name).devices:
            assert leak["cell_leakage_power"] > 0
            assert all(s["power"] > 0 for s in leak["states"])
        else:
            assert leak["cell_leakage_power"] == 0      # no device, nothing leaks


def test_unsettled_arc_is_run_again_with_longer_windows(monkeypatch):
    """An output that has not settled by the end of its window is not measured there: that
    point alone runs again with every window twice as long (apc_fb1415 at slow needed it),
    the points that settled keep their first measures, and a point still unsettled at
    MAX_STRETCH is an error, never a table entry."""
    from apportion.characterize import timing
    from apportion.characterize.ngspice import NgspiceError
    th = {f"{k}_{d}": v for d in ("rise", "fall") for k, v in
          (("slew_lower_threshold_pct", 0.2), ("slew_upper_threshold_pct", 0.8),
           ("input_threshold_pct", 0.5), ("output_threshold_pct", 0.5))}
    ctx = {"cell": "c", "netlist": "n", "nodes": [], "drive": 1,
           "corner": {"corner": "slow", "vdd": 1.08, "thresholds": th}}
    runs = []           # (stretch, keys) of every deck

    def fake(settles_at):
        """settles_at: {point key: the stretch from which its output settles}"""
        def run_deck(deck, name):
            stretch, keys = runs[-1]
            return {k: {f"{e}_{m}": v for e in ("e1", "e2") for m, v in
                        (("delay", 1e-10 * stretch), ("trans", 1e-10), ("qvdd", 0.0),
                         ("qvss", 0.0), ("end", 0.0 if stretch >= settles_at[k] else 0.5))}
                    for k in keys}, ""
        return run_deck

    real_points = timing.points

    def points(ctx, sense, grid, stretch=1):
        runs.append((stretch, [g[0] for g in grid]))
        return real_points(ctx, sense, grid, stretch)

    monkeypatch.setattr(timing, "points", points)
    monkeypatch.setattr(timing, "render", lambda *a, **k: "")
    arc = ("A", "Y", "positive_unate", {})
    # e1 rises, e2 falls (positive unate): 'end' 0.0 settles e2 only, so make e1's rail 0 too
    monkeypatch.setattr(timing, "edges", lambda sense, th, vdd: [
        {"tag": t, "in_dir": "fall", "out_dir": "fall"} for t in ("e1", "e2")])
    grid = [("p", 0.1, 0.3), ("q", 0.1, 0.01)]
    monkeypatch.setattr(timing, "run_deck", fake({"p": 2, "q": 1}))
    raw = timing.run_arc(ctx, arc, grid)
    assert runs == [(1, ["p", "q"]), (2, ["p"])]          # only the unsettled point again
    assert raw["p"]["e1"]["end"] == 0.0 and raw["p"]["e1"]["delay"] == 2e-10
    assert raw["q"]["e1"]["delay"] == 1e-10                # from the first, settled run
    runs.clear()
    monkeypatch.setattr(timing, "run_deck", fake({"p": 99, "q": 1}))     # damaged: never settles
    with pytest.raises(NgspiceError, match="not settled"):
        timing.run_arc(ctx, arc, grid)
    assert [s for s, _ in runs] == [1, 2, 4]


def test_leakage_state_at_or_below_zero_is_an_error():
    """A state with VDD taking current in (nets settled above VDD) is no leakage figure:
    the reader raises, naming the state, on zero and on a negative value, on each side of
    the limit; a positive one passes as it is."""
    from apportion.characterize.leakage import LeakageError, _drawn
    assert _drawn(3.5, "c.typ.leakage", "CLK&P") == 3.5
    assert _drawn(1e-9, "c.typ.leakage", "CLK&P") == 1e-9
    for bad in (0.0, -1e-9, -9.3e5):
        with pytest.raises(LeakageError, match="state !CLK&P"):
            _drawn(bad, "c.slow.leakage", "!CLK&P")


def test_committed_leakage_is_positive():
    """Every leakage figure of every cell with devices in every committed Liberty file (the
    merged library and each hard macro's, three corners) is above zero, and a cell without
    devices (fill, tap) leaks exactly 0: the negative values an operating point above VDD
    gave (the 14/15 macro's, before char_seq_leakage.sp.j2 used gmin stepping) are caught
    here; a copy with one state's value negated fails."""
    lib_dir = Path(__file__).resolve().parents[1] / "libs.ref" / "apc_sg13g2" / "lib"
    files = sorted(lib_dir.glob("*.lib"))
    assert len(files) >= 6, files
    pat = re.compile(r"\b(cell_leakage_power|value)\s*:\s*\"?(-?[0-9.eE+-]+)\"?\s*;")

    def bad_values(text):
        """[(cell, value)] of the leakage figures that break the rule."""
        bad, cells = [], 0
        for group in re.split(r"\n  cell \(", text)[1:]:
            name = group.split(")", 1)[0].strip().strip('"')
            vals = [float(v) for k, v in pat.findall(group) if k == "cell_leakage_power"]
            for block in re.split(r"\bleakage_power\s*\(\s*\)", group)[1:]:
                vals += [float(v) for k, v in pat.findall(block.split("}", 1)[0]) if k == "value"]
            assert vals, name                  # every cell states its leakage
            ok = (lambda v: v > 0) if load_cell(name).devices or load_cell(name).macro else (lambda v: v == 0)
            bad += [(name, v) for v in vals if not ok(v)]
            cells += 1
        return bad, cells
    checked = 0
    for f in files:
        bad, cells = bad_values(f.read_text())
        assert not bad, (f.name, bad[:5])
        checked += cells
    assert checked >= 3 * 22, checked
    text = files[0].read_text()
    i = text.index("leakage_power ()")
    k = text.index(":", text.index("value", i)) + 1
    damaged = text[:k] + " -" + text[k:].lstrip(' "').lstrip()
    assert bad_values(damaged)[0]
