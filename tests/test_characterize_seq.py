"""Sequential (TSPC) cells in the Liberty: their groups and tables; the CLK -> Q arc
against a fresh simulation (and the check failing on a halved table); the setup time
against a fresh simulation (data just outside it captured, well inside it not); OpenSTA
reading the Liberty and timing a small sequential netlist (and failing on a damaged
copy).

The cells are those of the library whose topology is sequential (characterized by the
shared `characterized` fixture); the Liberty under test is the one generated in this
session from them."""
import re
from pathlib import Path

import pytest

from apportion.runs import without_run
from apportion.cells import load_cell
from apportion.characterize import sequential_cells
from apportion.characterize.check import (KINDS, SEQ_NETLIST, STA_REPORT, clocked_interpolation_error,
                                         place_margins, place_problems, place_values,
                                         setup_capture, sta_report_text, sta_sequential)
from apportion.characterize.corners import CORNERS, kit_facts
from apportion.characterize.sequential import machine
from apportion.extract import check_netlist, parse_netlist
from apportion.views.liberty import lib_name, liberty_text, numbers, read_liberty, table

CORNER_NAMES = [c.name for c in CORNERS]
TYP = CORNER_NAMES[0]
TOLERANCE = 0.10            # table vs fresh simulation, as for the combinational arcs
OUTSIDE = 0.010             # ns before the setup value: the data must be captured
INSIDE = 0.100              # ns after it (later data): it must not be
PLACE_TOL = 0.01            # margin of a trial first in its deck and after another: 1 % of
                            # the allowed delay growth (0.1 % of a delay)


NAMES = sequential_cells()


@pytest.fixture(scope="session")
def seq(built, characterized, tmp_path_factory):
    """{"results": {corner: {cell: result}} with the sequential cells, "libs": {corner:
    Liberty path}}."""
    results = characterized
    out = tmp_path_factory.mktemp("seqlib")
    libs = {}
    for corner in CORNER_NAMES:
        libs[corner] = out / f"{lib_name(corner)}.lib"
        libs[corner].write_text(liberty_text(results[corner], corner, kit_facts(corner)))
    return {"results": results, "libs": libs}


def _cell(lib_path, name):
    return read_liberty(Path(lib_path).read_text()).one("cell", name)


# --- what the Liberty holds ------------------------------------------------------------

@pytest.mark.parametrize("name", NAMES)
def test_extracted_netlist_matches_topology(built, seq, name):
    net = parse_netlist((built / "pex" / f"{name}.spice").read_text())
    assert check_netlist(net, load_cell(name)) == []


@pytest.mark.parametrize("name", NAMES)
def test_sequential_groups_and_tables(seq, name):
    m = machine(load_cell(name))
    for corner in CORNER_NAMES:
        cell = _cell(seq["libs"][corner], name)
        state = cell.find("ff") + cell.find("statetable")
        assert state, "no ff or statetable group"
        clk = cell.one("pin", "CLK")
        assert clk.attrs["clock"] == "true"
        assert float(clk.attrs["capacitance"]) > 0
        mpw = [t for t in clk.find("timing") if t.attrs["timing_type"] == "min_pulse_width"]
        assert len(mpw) == 1
        for kind in ("rise_constraint", "fall_constraint"):
            assert all(v > 0 for v in numbers(mpw[0].one(kind).attrs["values"]))
        assert clk.find("internal_power")
        for out in m.outputs:
            for kind in KINDS:
                i1, i2, values = table(read_liberty(Path(seq["libs"][corner]).read_text()),
                                       name, out, "CLK", kind)
                assert len(i1) >= 5 and len(i2) >= 5
                assert all(v > 0 for row in values for v in row)
            timing = cell.one("pin", out).find("timing")
            # an output of a falling-edge register (apc_static23's MODOUT) is timed from the fall
            edge = "falling_edge" if m.edge(out) == "fall" else "rising_edge"
            assert [t.attrs["timing_type"] for t in timing] == [edge]
        for pin in m.inputs:
            p = cell.one("pin", pin)
            assert float(p.attrs["capacitance"]) > 0
            kinds = sorted(t.attrs["timing_type"] for t in p.find("timing"))
            assert kinds == ["hold_rising", "setup_rising"]
            for t in p.find("timing"):
                assert t.attrs["related_pin"] == "CLK"
                for kind in ("rise_constraint", "fall_constraint"):
                    values = numbers(t.one(kind).attrs["values"])
                    assert len(values) >= 3 and all(len(r) >= 3 for r in values)
        assert float(cell.attrs["cell_leakage_power"]) > 0
        assert all(float(g.attrs["value"]) > 0 for g in cell.find("leakage_power"))


# --- CLK -> Q against a fresh simulation ---------------------------------------------------

@pytest.mark.parametrize("name", NAMES)
def test_clk_to_q_matches_fresh_simulation(built, seq, name):
    for corner in CORNER_NAMES:
        err = clocked_interpolation_error(seq["libs"][corner], load_cell(name), corner, built)
        for kind in KINDS:
            assert err[kind]["error"] <= TOLERANCE, (corner, kind, err[kind])


def _halve(text, cell, kind, pin=None):
    """The Liberty text with the first `kind` table of `cell` (its first output's CLK arc,
    or `pin`'s) halved."""
    start = text.index(f"  cell ({cell}) {{")
    if pin:
        start = text.index(f"    pin ({pin}) {{", start)
    at = text.index(f"{kind} (", start)
    v0 = text.index("values (", at)
    v1 = text.index(");", v0)
    block = re.sub(r"[-+0-9.]+(?:e[-+]?\d+)?",
                   lambda m: f"{float(m.group(0)) / 2:.6g}", text[v0 + len("values ("):v1])
    return text[:v0] + "values (" + block + text[v1:]


def test_clk_to_q_check_fails_on_halved_delay(built, seq, tmp_path):
    name = NAMES[0]
    damaged = tmp_path / "halved.lib"
    damaged.write_text(_halve(seq["libs"][TYP].read_text(), name, "cell_rise"))
    err = clocked_interpolation_error(damaged, load_cell(name), TYP, built)
    assert err["cell_rise"]["error"] > TOLERANCE
    assert err["cell_fall"]["error"] <= TOLERANCE       # only the damaged table fails


# --- setup time against a fresh simulation ---------------------------------------------------

SETUP_CASES = [(n, p, d) for n in NAMES
               for p in machine(load_cell(n)).inputs for d in ("rise", "fall")]


@pytest.mark.parametrize("name,pin,direction", SETUP_CASES)
def test_setup_time_by_simulation(built, seq, name, pin, direction):
    """At typ, fastest data and CLK slews: the pin changing OUTSIDE ns before the Liberty's
    setup value is captured (the pass criterion holds and every output ends at the
    new-capture value); changing INSIDE ns after it (later), it is not (the criterion
    fails; where the edge takes the old value cleanly, the outputs end at that)."""
    cell = _cell(seq["libs"][TYP], name)
    t = next(g for g in cell.one("pin", pin).find("timing") if g.attrs["timing_type"] == "setup_rising")
    setup = numbers(t.one(f"{direction}_constraint").attrs["values"])[0][0]
    arcs = seq["results"][TYP][name]["arcs"]
    kw = dict(build_dir=built, arcs=arcs)
    early = setup_capture(load_cell(name), TYP, pin, direction, setup + OUTSIDE, **kw)
    vdd = early["vdd"]
    assert early["margin"] <= 0, early
    for o, v in early["new"].items():
        assert abs(early["end"][o] - v * vdd) <= 0.1 * vdd, (o, early)
    late = setup_capture(load_cell(name), TYP, pin, direction, setup - INSIDE, **kw)
    assert late["margin"] > 0, late
    if name == "apc_tspc_dff":          # a flip-flop keeps the old value
        for o, v in late["old"].items():
            assert abs(late["end"][o] - v * vdd) <= 0.1 * vdd, (o, late)


def _setup_table(lib_path, name, pin, direction):
    cell = _cell(lib_path, name)
    t = next(g for g in cell.one("pin", pin).find("timing") if g.attrs["timing_type"] == "setup_rising")
    return numbers(t.one(f"{direction}_constraint").attrs["values"])


def test_halved_setup_in_the_liberty_is_caught(built, seq, tmp_path):
    """The check behind test_setup_time_by_simulation, on a damaged Liberty: every setup
    value halved. At the table point with the largest setup (where half of it lies well
    inside the real window), data changing OUTSIDE ns before the damaged value is no
    longer captured, while the committed value still captures."""
    name, pin, direction = "apc_tspc_dff", "D", "rise"
    good = _setup_table(seq["libs"][TYP], name, pin, direction)
    i, j = max(((i, j) for i in range(len(good)) for j in range(len(good[0]))),
               key=lambda ij: good[ij[0]][ij[1]])
    damaged = good[i][j] / 2
    assert damaged + OUTSIDE < good[i][j]
    kw = dict(build_dir=built, arcs=seq["results"][TYP][name]["arcs"], data_k=i, clock_k=j)
    assert setup_capture(load_cell(name), TYP, pin, direction, good[i][j] + OUTSIDE, **kw)["margin"] <= 0
    assert setup_capture(load_cell(name), TYP, pin, direction, damaged + OUTSIDE, **kw)["margin"] > 0


# --- a trial's result does not depend on its place in its deck ---------------------------

@pytest.mark.parametrize("name", NAMES)
def test_trial_does_not_depend_on_its_place_in_the_deck(built, seq, name):
    """The searches pack many trials into one deck (apportion.characterize.seqdeck): every
    setup and hold trial at its [0][0] table value and both narrowest-pulse trials (typ,
    the session's Liberty) give the same margin first in their deck (from the operating
    point) as after the trial of every other point. Before the gap held the cell's
    floating nets, apc_tspc23's MODIN fall setup trial at 0.1905 ns had a margin of 0.531
    first and -0.065 after any other trial (its n4 left at VDD by the edge before)."""
    values = place_values(seq["libs"][TYP], name)
    got = place_margins(load_cell(name), TYP, values, build_dir=built,
                        arcs=seq["results"][TYP][name]["arcs"])
    assert set(got) == set(values)
    assert all(len(r["after"]) == len(values) - 1 for r in got.values())
    assert place_problems(got, PLACE_TOL) == []


def test_place_check_catches_a_net_left_to_the_trial_before(built, seq, monkeypatch):
    """The check above on damaged decks: the test's planted bug tests/faults/
    seq_unheld_gap.py, applied to a copy of every clocked deck on its way to ngspice,
    leaves the floating nets unheld in the gap (the gap as it was before), so that they
    keep what the trial before left. apc_tspc23's MODIN fall setup trial then depends on
    its place (n4, the node between the pMOS of OUT and MODIN and the clock pMOS MP4C, at
    VDD after another trial's edge, at its leakage level from the operating point)."""
    from apportion.characterize import seqdeck
    from faults.seq_unheld_gap import wrap
    name = "apc_tspc23"
    values = {k: v for k, v in place_values(seq["libs"][TYP], name).items() if "modin" in k}
    kw = dict(build_dir=built, arcs=seq["results"][TYP][name]["arcs"])
    assert place_problems(place_margins(load_cell(name), TYP, values, **kw), PLACE_TOL) == []
    count = {}
    monkeypatch.setattr(seqdeck, "run_deck", wrap(seqdeck.run_deck, count))
    bad = place_problems(place_margins(load_cell(name), TYP, values, **kw), PLACE_TOL)
    assert count.get("decks") and count.get("opened"), count     # the damage applied
    assert {key for key, *_ in bad} >= {"sf_modin_00"}, bad


def test_place_problems_never_pass_by_default():
    """A margin that cannot be measured (inf) in either place is a problem, even when it is
    inf in both (undecided is not the same result); a point with no trial after another
    is one too."""
    inf = float("inf")
    assert place_problems({"a": {"alone": -0.1, "after": {"b": -0.1}}}, PLACE_TOL) == []
    assert place_problems({"a": {"alone": inf, "after": {"b": inf}}}, PLACE_TOL) == [("a", "b", inf, inf)]
    assert place_problems({"a": {"alone": -0.1, "after": {"b": inf}}}, PLACE_TOL) == [("a", "b", -0.1, inf)]
    assert [p[:2] for p in place_problems({"a": {"alone": -0.1, "after": {}}}, PLACE_TOL)] == [("a", "none after")]


def test_unheld_gap_damage_opens_only_the_hold_switches():
    """The planted bug's own check, on a deck of two trials: it opens every hold stretch
    (closed from FORCE[0] to HOLD, the first gap from 0) and leaves the rail switches
    (closed to FORCE[1]) as they were; it says it is a deliberate test bug."""
    from pathlib import Path
    from apportion.characterize import seqdeck as sd
    from faults import seq_unheld_gap as fault
    assert Path(fault.__file__).read_text().startswith("# Deliberate test bug")
    g = 1e-9

    def block(k, pts):
        return [f"Vctl{k} ctl{k} 0 PWL("] + [f"+ {t:.9e} {v:.6e}" for t, v in pts] + ["+ )"]
    ramp = sd.SWITCH_RAMP
    held = [(0, 1), (sd.HOLD, 1), (sd.HOLD + ramp, 0), (g, 0), (g + sd.FORCE[0], 1),
            (g + sd.HOLD, 1), (g + sd.HOLD + ramp, 0)]
    rail = [(0, 1), (sd.FORCE[1], 1), (sd.FORCE[1] + ramp, 0), (g, 0), (g + sd.FORCE[0], 1),
            (g + sd.FORCE[1], 1), (g + sd.FORCE[1] + ramp, 0)]
    text = "\n".join(["* deck", "Vset0 set0 0 PWL(", "+ 0 1", "+ )"] + block(0, held) + block(1, rail) + [".end"])
    out, opened = fault.damage(text)
    assert opened == 2
    values = [[float(x) for x in l[1:].split()] for l in out.splitlines() if l.startswith("+ ") and l != "+ )"]
    assert [v for _, v in values[1:8]] == [0.0] * 7                  # the hold switch: open
    assert [v for _, v in values[8:]] == [v for _, v in rail]       # the rail switch: kept
    assert fault.damage("* no clocked deck\n.end") == ("* no clocked deck\n.end", 0)


# --- OpenSTA ---------------------------------------------------------------------------

NETLIST = SEQ_NETLIST


def _sta(lib, netlist):
    return sta_sequential(lib, netlist)


@pytest.mark.parametrize("corner", CORNER_NAMES)
def test_opensta_reads_and_times_sequential_netlist(seq, corner, tmp_path):
    netlist = tmp_path / "seq.v"
    netlist.write_text(NETLIST)
    r = _sta(seq["libs"][corner], netlist)
    assert r["warnings"] == [], r["output"]
    text = r["output"]
    assert "Startpoint: r1 (rising edge-triggered flip-flop clocked by clk)" in text, text
    assert "Endpoint: r2 (rising edge-triggered flip-flop clocked by clk)" in text, text
    assert "library setup time" in text and "library hold time" in text, text
    assert "u1/Y (apc_buf_1)" in text and "r1/Q (apc_tspc_dff)" in text, text
    assert "Endpoint: c1 (rising edge-triggered flip-flop clocked by clk)" in text, text
    assert len(re.findall(r"slack \((MET|VIOLATED)\)", text)) == 3, text


def test_opensta_check_fails_on_damage(seq, tmp_path):
    """The 2/3 cell's state as one ff group per register, whose next states read each
    other (the reason its Liberty has a statetable): OpenSTA warns."""
    netlist = tmp_path / "seq.v"
    netlist.write_text(NETLIST)
    text = seq["libs"][TYP].read_text()
    start = text.index("  cell (apc_tspc23) {")
    s0 = text.index("    statetable (", start)
    s1 = text.index("    }\n", s0) + len("    }\n")
    ffs = ('    ff (IQB1, IQB1N) {\n      clocked_on : "CLK";\n'
           '      next_state : "!IQB1 | (IQB1 & !IQB2 & P & MODIN)";\n    }\n'
           '    ff (IQB2, IQB2N) {\n      clocked_on : "CLK";\n'
           '      next_state : "IQB1 & !IQB2";\n    }\n')
    bad = tmp_path / "bad.lib"
    bad.write_text(text[:s0] + ffs + text[s1:])
    warnings = _sta(bad, netlist)["warnings"]
    assert any("next_state references unknown port" in w for w in warnings), warnings


def test_committed_sta_report_is_current():
    """reports/sta.md: the setup and hold checks OpenSTA reports on the committed Liberty."""
    from apportion.views.liberty import liberty_path
    text = sta_report_text([liberty_path(c) for c in CORNER_NAMES])
    assert without_run(STA_REPORT.read_text()) == without_run(text)
    assert text.count("library setup time") >= 2 * len(CORNER_NAMES)
    assert text.count("library hold time") >= len(CORNER_NAMES)


# --- timing tests start from states the cell returns to ----------------------------------

def _scenarios(m):
    from apportion.characterize.sequential import constraint_scenario
    return [(pin, direction, kind, constraint_scenario(m, pin, direction, kind)["state"])
            for pin in m.inputs for direction in ("rise", "fall") for kind in ("setup", "hold")]


@pytest.mark.parametrize("name", NAMES + ["apc_div1415"])
def test_constraint_scenarios_start_in_reachable_states(name):
    """Every setup/hold test starts from a state the cell keeps returning to
    (Machine.reachable); the 2/3 cell's QB1 = QB2 = 0 is left at its first edges."""
    m = machine(load_cell(name))
    reach = m.reachable()
    # closed under the edges: a rising edge from a CLK-low state, a falling one from a
    # CLK-high state (for a rising-edge-only cell the three sets are one)
    assert reach and all(m.step(s, d) in reach for s in m.reachable(clock=0) for d in m.vectors())
    assert all(m.fall(s, d) in reach for s in m.reachable(clock=1) for d in m.vectors())
    for pin, direction, kind, state in _scenarios(m):
        assert state in reach, (name, pin, direction, kind, state)
    if name.startswith("apc_tspc23"):
        assert {"qb1": 0, "qb2": 0} not in reach and len(reach) == 3


def test_unreachable_start_is_caught(monkeypatch):
    """The damaged copy: with every state allowed (the search before), a 2/3 cell's test
    starts from QB1 = QB2 = 0, which the check above refuses."""
    from apportion.characterize import sequential
    m = machine(load_cell("apc_tspc23"))
    reach = m.reachable()
    monkeypatch.setattr(sequential.Machine, "reachable", lambda self, clock=None: self.states())
    starts = [s for *_, s in _scenarios(m)]
    assert any(s not in reach for s in starts), starts


@pytest.mark.parametrize("name", ["apc_tspc_dff", "apc_sdff", "apc_div1415"])
def test_pulse_windows_end_clear_of_the_clock_fall(name):
    """A pulse-width trial's last window (the reference's and a search trial's) ends before
    its second pulse's clock fall starts or W_END after that ramp, never inside it (where
    a pass latch's master, opening, kicks the output driving its D pin: the 14/15's OUT
    by 0.13 V at typ, the slowest CLK slew, which a window ending there read as an output
    not settled in the reference trial)."""
    from apportion.characterize import pulse
    from apportion.characterize.clocked import period, ramp_of
    kit = kit_facts("typ_1p20V_25C")
    m = machine(load_cell(name))
    slews, loads = kit["indices"][1]
    b = {"machine": m, "vdd": kit["vdd"], "corner": kit}
    ctx = {"corner": kit, "slews": list(slews), "loads": list(loads)}
    checked = 0
    for sc in pulse.slews_of(ctx):
        rc = ramp_of(sc, kit["thresholds"])
        T = period(rc, {o: loads[0] * 1e-12 for o in m.outputs}, m.dynamic, m.min_period)
        for high in (True, False):
            p = pulse.make_point(b, ctx, high, sc)
            ref_run, windows = p["reference"]()
            fall = (windows[1]["t0"] + T / 2, windows[1]["t0"] + T / 2 + rc + pulse.W_END)
            for delay in (0.05e-9, 0.2e-9, 0.6e-9):      # search trials, reference delays
                trial, _ = p["make"](p["hi"], {n: {o: delay for o in m.outputs} for n in (0, 1)})
                for run in (ref_run, trial):
                    assert not fall[0] < run["stop"] < fall[1], (name, sc, high, run["stop"], fall)
                    checked += 1
    assert checked == 36


# --- registers of the falling clock edge: the static 2/3 cell --------------------------------

STATIC23 = "apc_static23"


@pytest.fixture(scope="session")
def static23(extracted, seq):
    """apc_static23 as the session characterized it (a ready cell: built from source,
    Magic-extracted, characterized with the library): {"dir", "result", "lib"} at typ."""
    return {"dir": extracted, "result": seq["results"][TYP][STATIC23], "lib": seq["libs"][TYP]}


def test_falling_register_loads_only_on_the_falling_edge():
    """apc_static23's modout_n (MODOUT) keeps its value over a rising edge and takes
    modout's at the falling one; the rising registers keep theirs at the falling edge."""
    m = machine(load_cell(STATIC23))
    assert m.falling == ("modout_n",) and m.fall_outputs == ("MODOUT",)
    assert m.edge("MODOUT") == "fall" and m.edge("OUT") == "rise"
    changed = 0
    for s in m.states():
        for d in m.vectors():
            up, down = m.step(s, d), m.fall(s, d)
            assert up["modout_n"] == s["modout_n"]
            assert down["modout_n"] == s["modout"]
            assert all(down[r] == s[r] for r in ("qb1", "qb2", "modout"))
            changed += up["modout"] != s["modout"]
    assert changed      # the rising edge does load modout
    # with CLK low (after a falling edge) modout_n = modout; with CLK high it may lag
    assert all(s["modout_n"] == s["modout"] for s in m.reachable(clock=0))
    assert any(s["modout_n"] != s["modout"] for s in m.reachable(clock=1))
    reach = m.reachable()
    assert all(m.step(s, d) in reach for s in m.reachable(clock=0) for d in m.vectors())
    assert all(m.fall(s, d) in reach for s in m.reachable(clock=1) for d in m.vectors())
    # a rising-edge-only cell: fall() changes nothing, the three reachable sets agree
    f = machine(load_cell("apc_tspc23"))
    assert f.falling == () and f.reachable() == f.reachable(clock=0) == f.reachable(clock=1)
    assert all(f.fall(s, d) == s and f.cycle(s, d) == f.step(s, d) for s in f.states() for d in f.vectors())


def test_statetable_rows_of_both_edges():
    """The statetable: R rows load the rising registers (N for modout_n), F rows load
    modout_n from modout (N for the others), and CLK L and H hold everything."""
    from apportion.characterize.sequential import needs_statetable, statetable
    m = machine(load_cell(STATIC23))
    assert needs_statetable(m)
    t = statetable(m)
    assert t["inputs"] == ["CLK", "P", "MODIN"] and t["nodes"] == ["IQB1", "IQB2", "IMODOUT", "IMODOUT_N"]
    rows = [[part.split() for part in r.split(" : ")] for r in t["rows"]]
    rise = [r for r in rows if r[0][0] == "R"]
    fall = [r for r in rows if r[0][0] == "F"]
    assert len(rise) == 4 * 16 and all(r[2][3] == "N" and "N" not in r[2][:3] for r in rise)
    assert len(fall) == 16
    for clk, cur, nxt in fall:
        assert clk == ["F", "-", "-"] and nxt[:3] == ["N", "N", "N"] and nxt[3] == cur[2]
    assert [r for r in rows if r[0][0] not in "RF"] == [[[c, "-", "-"], ["-"] * 4, ["N"] * 4] for c in "LH"]
    assert not any(r[0][0] == "~R" for r in rows)
    # a rising-edge-only cell keeps its one no-edge row ~R
    assert statetable(machine(load_cell("apc_tspc23")))["rows"][-1] == "~R - - : - - : N N"


def test_static23_liberty_has_a_falling_edge_arc(static23):
    """MODOUT's one arc is falling_edge from CLK, OUT's rising_edge; P and MODIN have
    setup_rising and hold_rising; the state is a statetable with F rows; the MODOUT
    delays are those of a CLK fall: at the fastest slew and smallest load well under
    half the shortest clock period of the decks (timed from the rising edge they would
    exceed it)."""
    cell = _cell(static23["lib"], STATIC23)
    assert cell.find("statetable") and not cell.find("ff")
    assert "F - - : L L H L : N N N H" in cell.one("statetable").attrs["table"]
    kinds = {o: [t.attrs["timing_type"] for t in cell.one("pin", o).find("timing")] for o in ("OUT", "MODOUT")}
    assert kinds == {"OUT": ["rising_edge"], "MODOUT": ["falling_edge"]}
    assert cell.one("pin", "MODOUT").attrs["state_function"] == "IMODOUT_N"
    for pin in ("P", "MODIN"):
        kinds = sorted(t.attrs["timing_type"] for t in cell.one("pin", pin).find("timing"))
        assert kinds == ["hold_rising", "setup_rising"]
    lib = read_liberty(static23["lib"].read_text())
    half = min(static23["result"]["clock_periods_ns"]) / 2
    for kind in ("cell_rise", "cell_fall"):
        _, _, values = table(lib, STATIC23, "MODOUT", "CLK", kind)
        assert all(v > 0 for row in values for v in row) and values[0][0] < half / 2, (kind, values)


def test_static23_leakage_sets_each_master_with_its_slave(static23):
    """With CLK high each of apc_static23's masters is set with its slave (FOLLOWS): its
    leakage per state is that of three flip-flops, not a master driving its set slave
    through the open slave pass (76.5 uW a state with CLK high before: the operating
    point settles a free master either way)."""
    leak = static23["result"]["leakage"]
    assert all(0 < s["power"] < 5e3 for s in leak["states"]), leak
    assert {s["when"].split("&")[0] for s in leak["states"]} == {"CLK", "!CLK"}


def test_static23_falling_arc_matches_fresh_simulation(static23, tmp_path):
    """The CLK fall -> MODOUT tables against a fresh simulation between their two smallest
    slews and loads (clocked_interpolation_error: the transient times MODOUT from the CLK
    fall), and the check failing on a copy of the Liberty with those delays halved or
    with the arc labelled rising_edge."""
    cell, lib = load_cell(STATIC23), static23["lib"]
    kw = dict(build_dir=static23["dir"], pin="MODOUT", slew_k=0, load_k=0)
    err = clocked_interpolation_error(lib, cell, TYP, **kw)
    assert err["timing_type"] == {"table": "falling_edge", "expected": "falling_edge"}
    for kind in KINDS:
        assert err[kind]["error"] <= TOLERANCE, (kind, err[kind])
    text = lib.read_text()
    halved = tmp_path / "halved.lib"
    halved.write_text(_halve(text, STATIC23, "cell_rise", pin="MODOUT"))
    bad = clocked_interpolation_error(halved, cell, TYP, **kw)
    assert bad["cell_rise"]["error"] > TOLERANCE and bad["cell_fall"]["error"] <= TOLERANCE
    start = text.index("    pin (MODOUT) {")
    relabelled = tmp_path / "relabelled.lib"
    relabelled.write_text(text[:start] + text[start:].replace("timing_type : falling_edge;",
                                                              "timing_type : rising_edge;", 1))
    bad = clocked_interpolation_error(relabelled, cell, TYP, **kw)
    assert bad["timing_type"]["table"] != bad["timing_type"]["expected"]


STATIC23_NETLIST = """module apc_s23 (clk, p, modin, out, modout);
  input clk, p, modin;
  output out, modout;
  apc_static23 s1 (.CLK(clk), .P(p), .MODIN(modin), .OUT(out), .MODOUT(modout));
endmodule
"""


def _sta_static23(lib, netlist):
    """OpenSTA on apc_static23's Liberty alone: the paths to MODOUT and to OUT (clk 0.5
    GHz) and the setup check at MODIN; {"output", "warnings", "modout": the MODOUT path's
    report, "out": OUT's}."""
    from apportion.characterize.check import sta_run
    r = sta_run([lib], [f"read_verilog {netlist}", "link_design apc_s23",
                        "create_clock -name clk -period 2 [get_ports clk]",
                        "set_input_delay 0.1 -clock clk [get_ports {p modin}]",
                        "set_output_delay 0 -clock clk [get_ports {out modout}]",
                        "set_input_transition 0.05 [all_inputs]",
                        "set_load 0.005 [all_outputs]",
                        "report_checks -to [get_ports modout] -format full",
                        "report_checks -to [get_ports out] -format full",
                        "report_checks -to [get_pins s1/MODIN] -format full"])
    paths = r["output"].split("Startpoint:")[1:]
    r["modout"] = next((p for p in paths if "Endpoint: modout " in p), "")
    r["out"] = next((p for p in paths if "Endpoint: out " in p), "")
    return r


def test_opensta_reads_the_falling_edge_cell(static23, tmp_path):
    """OpenSTA reads apc_static23's Liberty (its statetable's R, F, L and H rows, the
    falling_edge arc) without a warning and times MODOUT from the clock's falling edge,
    OUT from its rising one, MODIN's setup against the rising one; with the falling arc
    labelled rising_edge (a damaged copy) MODOUT is timed from the rising edge."""
    netlist = tmp_path / "s23.v"
    netlist.write_text(STATIC23_NETLIST)
    r = _sta_static23(static23["lib"], netlist)
    assert r["warnings"] == [], r["output"]
    assert "s1 (falling edge-triggered flip-flop clocked by clk)" in r["modout"], r["output"]
    assert "clock clk (fall edge)" in r["modout"] and "s1/MODOUT (apc_static23)" in r["modout"]
    assert "s1 (rising edge-triggered flip-flop clocked by clk)" in r["out"], r["output"]
    assert "library setup time" in r["output"]
    text = static23["lib"].read_text()
    start = text.index("    pin (MODOUT) {")
    bad = tmp_path / "relabelled.lib"
    bad.write_text(text[:start] + text[start:].replace("timing_type : falling_edge;",
                                                       "timing_type : rising_edge;", 1))
    r = _sta_static23(bad, netlist)
    assert "falling edge-triggered" not in r["modout"] and "clock clk (fall edge)" not in r["modout"]
