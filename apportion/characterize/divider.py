"""Divider proofs of the TSPC cells on their Magic-extracted netlists (with parasitic C).

What is simulated (ngspice, deck templates/char_divider.sp.j2)
  apc_tspc_dff    as a divide-by-2: QB wired to D in the deck (outside the cell)
  apc_tspc_div2   divide by 2
  apc_tspc23,     divide by 3 when P = MODIN = 1, by 2 otherwise (all four (P, MODIN));
  apc_tspc23_fs   MODOUT pulses once per OUT period when MODIN = 1, never when MODIN = 0
  chain           two apc_tspc23 in a ripple chain: cell 0 takes the input clock, cell 0's
                  OUT clocks cell 1, cell 1's MODOUT is cell 0's MODIN, cell 1's MODIN = 1;
                  divides by 4 + P0 + 2 P1. The fault the check must catch (cell 1's P and
                  MODIN the wrong way round) is no part of this module: the tests plant it
                  on a copy of the chain's deck.
  sg13g2_dfrbp_1  the kit's flip-flop as a divide-by-2 (Q_N wired to D, RESET_B high), from
                  the kit's own spice netlist (libs.ref/sg13g2_stdcell/spice: X-cards of
                  sg13_lv_nmos/pmos as the models want; schematic level, no parasitics).

Stimulus: an ideal pulse (EDGE rise/fall) through two kit sg13g2_inv_4 on their own
supply gives the CLK pin kit-shaped edges; a 0 V source measures the CLK pin current.
The cell has its own supply (its energy). Every output that leaves the cell is loaded by
a kit sg13g2_inv_1 and 2 fF; nets that only feed back (dff QB -> D, dfrbp Q_N -> D) or
run between chain cells (OUT0 -> CLK1, MODOUT1 -> MODIN0) carry just that load.

Pass criterion of one run (`Run.ok`, the fmax criterion: the one that find_fmax, the
claims test, the Monte Carlo yield and design/*/size.py all read), at one corner and input
frequency f = 1/T, with t_k the k-th rising crossing of VDD/2 at the CLK pin:
  - settling: the first SETTLE input cycles (chain: CHAIN_SETTLE) are not judged;
  - count: in the window of N = PERIODS x ratio input cycles [t_S, t_S+N) (chain:
    CHAIN_PERIODS x ratio) each divided output has exactly N / ratio rising crossings of
    VDD/2, and every interval between two consecutive ones holds exactly `ratio` CLK
    rises; MODOUT of a single 2/3 cell has N / ratio rising crossings when MODIN = 1 and
    none when MODIN = 0;
  - swing: every probed output reaches >= HIGH x VDD and <= LOW x VDD between any two
    of its consecutive rising VDD/2 crossings (one output period); an output that must
    hold stays within one of those bands over the window;
  - model: on every bench with a model comparison (MODEL_KINDS: every kind but the kit's
    flip-flop), every probed output, sampled at t_k + SAMPLE x T for every cycle k of the
    window (just before the next CLK rise) and read against VDD/2, equals the cell's
    Icarus model there, cycle by cycle (`model_agrees`, below): an output that switches
    right in count and swing but after the sample point (late for the next edge) fails,
    with a why naming the node and the cycles ("modout: differs from the model at 0.95 T
    in ...").
So fmax is where the division stays exact, every output swings fully *and* every output
holds the value the model gives by 0.95 T after the CLK edge that makes it. fmin is where
a dynamic node has not yet lost its level (below). In the chain, cell 1's OUT and MODOUT
are sampled on cell 1's own clock instead: (1 - SAMPLE) x T before each rising OUT0
crossing, i.e. just before cell 1's next edge, and that sample is attributed to the input
cycle before the edge that raised OUT0. `Run.count_ok` is the count part alone.
`Run.levels` holds the same samples against the HIGH/LOW margins (X between), a record
the proofs read, not a part of the criterion.

fmin criterion (`Run.fmin_ok`): the count, and every dynamic node of the cell (the
topology's `dynamic:`) within RAIL x VDD of a rail BEFORE x T ahead of each CLK edge
that reads it.

Model agreement (`model_agrees`): Icarus (iverilog -g2012) runs the cell's model (written
by apportion.views.verilog from the cell's topology into models_path(build_dir) by
prepare, prepare_schematics or write_models; a build folder without it, or without the
cell's module in it, stops the run with ModelError instead of failing it quietly) with
CLK rising at k x T; its outputs are printed at k x T + SAMPLE x T, the same cycle
positions as the spice samples. The model's state regs are set hierarchically just before
the first window edge to the state the circuit settled into, read from the spice samples
of the settling cycles: q = Q (dff, div2); qb1 = !OUT and qb2 = !MODOUT (2/3 cells: both
state bits are visible at a pin, the model says so with `not (OUT, qb1)` and
`not (MODOUT, qb2)`). Every sample of the window must then be equal, output by output.
The kit's flip-flop (a UDP model) is not compared.
`model_agrees(run, logic=True)` (what the criterion uses) reads the spice samples against
VDD/2; logic=False reads them against the margins (a sample between them is an X that
never agrees).

Sweeps (`find_fmax`, `find_fmin`): bisection on log f with fixed grids and step counts,
so that the same simulator gives the same figures; see FMAX_GRID, FMIN_GRID, STEPS.
Runs go to a thread pool (`Pool`) as wide as the cores this process may use
(os.sched_getaffinity); each thread waits on one ngspice process.

Report: write_divider_report(build_dir) builds and extracts the four cells under
build_dir (prepare), measures everything (measure) and writes reports/dividers.md.

Cells not drawn yet (status draft: the static 2/3 cell, SPEC.md cell.static23) are simulated on their
schematic netlists (apportion.netlist.schematic, written by prepare_schematics): each cell
record names its netlist source through netlist_of (ready: Magic-extracted, draft:
schematic). Their benches, on the same stimulus, loads and criteria:
  j1415   a 14/15 cell (pins CLK, P, OUT, MODOUT): divides by 14 + P, MODOUT pulses
          once per OUT period; MODOUT's duty cycle (time above VDD/2 / window) in Run.duty
  mix     the mixed chain apc_tspc23 -> apc_static23 -> apc_div1415 (`cells`): cell a
          takes the input clock, a's OUT clocks b, b's OUT clocks c, c's MODOUT is b's
          MODIN, b's MODOUT is a's MODIN; divides by 4 (14 + P2) + 2 P1 + P0. Every node
          is sampled once per input cycle (at SAMPLE x T, where the ripple has settled at
          the frequency used).
  chain   also with two apc_static23.
Their model state is read from the nets the topology names in `state:` (deck nodes
xdut.<net> of the schematic), sampled like the outputs.
"""
import functools
import math
import os
import re
import subprocess
import tempfile
import threading
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .. import runs
from ..build import BUILD
from ..cells import load_cell
from .corners import PDK_ROOT, kit_facts
from .decks import render
from .ngspice import NgspiceError, run_deck

CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C")
HIGH, LOW = 0.9, 0.1          # fmax: every output period reaches >= HIGH and <= LOW x VDD
RAIL = 0.1                    # fmin: a dynamic node within RAIL x VDD of a rail ...
BEFORE = 0.02                 # ... sampled BEFORE x T ahead of the CLK edge that reads it
SAMPLE = 0.95                 # model-comparison sample point, fraction of T after CLK rise
MODEL_KINDS = frozenset({"dff2", "div2", "c23", "chain", "j1415", "mix"})   # benches the
                              # fmax criterion compares with the model (all but dfrbp)
FMAX_CRITERION = f"count, swing, model at {SAMPLE:g} T"   # recorded with results that
                              # depend on it (the Monte Carlo resumes only on the same one)
SETTLE = 8                    # input cycles not judged (single cells)
CHAIN_SETTLE = 16             # input cycles not judged (chain)
PERIODS = 16                  # output periods in the judged window
CHAIN_PERIODS = 16            # output periods in the judged window of the chain
EDGE = 20e-12                 # 0-100 % edge of the ideal pulse before the two inverters
POINTS = 100                  # largest simulator step: T / POINTS
def divider_cells():
    """The library's clocked cells, each with the bench its ports call for."""
    from ..cells import library
    return tuple(c.name for c in library() if c.sequential)


TSPC_CELLS = divider_cells()
KIT_DFF = "sg13g2_dfrbp_1"
KIT_DFF_PEX = "sg13g2_dfrbp_1_pex"   # the kit's flip-flop extracted from its GDS like ours
from ..kit import STDCELL_LEF as KIT_LEF, STDCELL_SPICE as KIT_SPICE  # noqa: E402
# Outputs of a cell clocked by another cell's OUT (a ripple bench), each with the node that
# clocks its cell: sampled once per cycle of that clock, (1 - SAMPLE) T before its rising
# crossing (a later cell's outputs need only be settled before its own next edge; the
# mixed chain's 14/15 outputs settle 2 ns after the input edge that causes them through
# two ripple stages at 0.5 GHz, after a 0.95 T sample of the input clock).
OWN_CLOCK = {"chain": {"out1": "out0", "mod1": "out0"},
             "mix": {"b_out": "a_out", "b_mod": "a_out", "c_out": "b_out", "c_mod": "b_out"}}
J_SETTLE = 32                    # input cycles not judged (14/15: any state enters the cycle within 15)
MIX_SETTLE = 72                  # input cycles not judged (mixed chain: the 14/15 enters its cycle
                                 # from any state within 15 of its clocks = 60 input cycles, once
                                 # the two 2/3 cells run, within a few)
MIX_PERIODS = 4                  # output periods in the judged window of the mixed chain
J_PERIODS = 4                    # output periods in the judged window of the 14/15 (60 input
                                 # cycles, as design/static/size.py judges it): the drawn cell is
                                 # a 208-transistor macro, its runs several times a 2/3 cell's
MIX_NODES = ("a_out", "a_mod", "b_out", "b_mod", "c_out", "c_mod")
MIX_CELLS = ("apc_tspc23", "apc_static23", "apc_div1415")
RAILS = {"VDD": "vdd", "VSS": "vss", "VPW": "vss", "VNW": "vdd"}
REPO = Path(__file__).resolve().parents[2]


def workers():
    return len(os.sched_getaffinity(0))


@dataclass(frozen=True)
class Bench:
    """One divider circuit. kind: dff2 | div2 | c23 | chain | dfrbp."""
    kind: str
    cell: str
    p: int = 0          # c23: P; chain: P0
    modin: int = 1      # c23: MODIN
    p1: int = 0         # chain: P1
    extracted: bool = False   # dfrbp: the Magic-extracted kit cell, not its schematic
    p2: int = 0         # mix: P of the 14/15 cell
    cells: tuple = ()   # mix: the three cells, input side first
    periods: int = 0    # output periods judged, when not the kind's default (short proofs)

    @property
    def ratio(self):
        """The ratio the circuit must divide by."""
        if self.kind == "c23":
            return 3 if self.p and self.modin else 2
        if self.kind == "chain":
            return 4 + self.p + 2 * self.p1
        if self.kind == "j1415":
            return 14 + self.p
        if self.kind == "mix":
            return 4 * (14 + self.p2) + 2 * self.p1 + self.p
        return 2

    @property
    def name(self):
        if self.kind == "c23":
            return f"{self.cell} P={self.p} MODIN={self.modin}"
        if self.kind == "chain":
            return f"chain 2x{self.cell} P0={self.p} P1={self.p1}"
        if self.kind == "dff2":
            return f"{self.cell} (QB->D)"
        if self.kind == "dfrbp":
            return f"{self.cell} (Q_N->D{', extracted' if self.extracted else ''})"
        if self.kind == "j1415":
            return f"{self.cell} P={self.p}"
        if self.kind == "mix":
            return f"chain {' -> '.join(self.cells)} P0={self.p} P1={self.p1} P2={self.p2}"
        return self.cell

    @property
    def settle(self):
        return {"chain": CHAIN_SETTLE, "j1415": J_SETTLE, "mix": MIX_SETTLE}.get(self.kind, SETTLE)

    @property
    def window(self):
        return (self.periods or {"chain": CHAIN_PERIODS, "mix": MIX_PERIODS,
                                 "j1415": J_PERIODS}.get(self.kind, PERIODS)) * self.ratio

    @property
    def probes(self):
        """Deck nodes sampled (and compared with the model), in order."""
        return {"dff2": ["q", "qb"], "div2": ["q"], "c23": ["out", "modout"],
                "chain": ["out0", "mod0", "out1", "mod1"], "dfrbp": ["q", "qn"],
                "j1415": ["out", "modout"], "mix": list(MIX_NODES)}[self.kind]

    @property
    def divided(self):
        """Nodes that must divide by `ratio`; the first is the one timed (CLK -> it)."""
        return {"dff2": ["q", "qb"], "div2": ["q"], "c23": ["out"], "chain": ["out1"],
                "dfrbp": ["q", "qn"], "j1415": ["out"], "mix": ["c_out"]}[self.kind]


def cell_benches(cell):
    """The benches that prove one cell (all modes); the first three of a 2/3 cell are
    the ones the sweeps require to pass (MODIN = 0 with P = 0 is the P = 1 case with the
    NAND's other input low)."""
    if cell == KIT_DFF:
        return [Bench("dfrbp", cell)]
    if cell == KIT_DFF_PEX:
        return [Bench("dfrbp", KIT_DFF, extracted=True)]
    ports = set(load_cell(cell).ports)
    if {"P", "OUT", "MODOUT"} <= ports and "MODIN" not in ports:   # a 14/15 (last) cell
        return [Bench("j1415", cell, p) for p in (1, 0)]
    if {"P", "MODIN", "OUT", "MODOUT"} <= ports:          # a 2/3 cell
        return [Bench("c23", cell, p, m) for p, m in ((1, 1), (0, 1), (1, 0), (0, 0))]
    if {"D", "Q", "QB"} <= ports:                          # a flip-flop, QB -> D
        return [Bench("dff2", cell)]
    if "Q" in ports:                                       # a divide-by-2
        return [Bench("div2", cell)]
    raise ValueError(f"{cell}: no divider bench for ports {sorted(ports)}")


def sweep_benches(cell):
    return cell_benches(cell)[:3]


def chain_benches(cell="apc_tspc23"):
    return [Bench("chain", cell, p0, 1, p1) for p1 in (0, 1) for p0 in (0, 1)]


def mix_benches(cells=MIX_CELLS):
    """The mixed chain at every (P0, P1, P2)."""
    return [Bench("mix", cells[0], p0, 1, p1, p2=p2, cells=tuple(cells))
            for p2 in (0, 1) for p1 in (0, 1) for p0 in (0, 1)]


# --------------------------------------------------------------------------- decks

def netlist_of(cell, build_dir):
    """The netlist a bench simulates for a cell of ours, by its record's status: the
    Magic-extracted one (build_dir/pex) of a drawn cell, the schematic one
    (build_dir/schematic, prepare_schematics) of a draft cell, unless the draft cell was
    drawn and extracted into build_dir too (prepare_schematics(extracted=...), the
    Monte Carlo's prepare: apc_static23, which routes but ships no Liberty yet)."""
    pex = Path(build_dir).resolve() / "pex" / f"{cell}.spice"
    if load_cell(cell).status == "ready" or pex.exists():
        return pex
    return Path(build_dir).resolve() / "schematic" / f"{cell}.spice"


def _ports(netlist):
    for line in Path(netlist).read_text().splitlines():
        if line.lower().startswith(".subckt"):
            return line.split()[2:]
    raise NgspiceError(f"{netlist}: no .subckt")


def _instance(inst, cell, netlist, pins):
    nodes = [RAILS.get(p) or pins[p] for p in _ports(netlist)]
    return f"{inst} {' '.join(nodes)} {cell}"


# Integration options, tried in turn when ngspice aborts a run ("timestep too small": at
# a few frequencies, on a 20 ps edge late in a long run or on a source branch). The shunt
# of the third (1e15 ohm, 1.2 fA at 1.2 V) is far below the leakage that sets fmin; the
# fourth (1e12 ohm, 1.2 pA) was added for the mixed chain's initial operating point
# ("initial timepoint: trouble with node ck1"), which latch_states now gives a start (it
# runs in the first option); runs that took a later option are listed in the report.
METHODS = ("method=gear", "method=trap", "method=gear rshunt=1e15", "method=gear rshunt=1e12")


def deck(bench, corner, freq, build_dir, data, options=METHODS[0]):
    kit = kit_facts(corner)
    vdd, T = kit["vdd"], 1.0 / freq
    pex = Path(build_dir).resolve() / "pex"
    net = netlist_of(bench.cell, build_dir) if bench.kind != "dfrbp" else None
    body, netlists, loads = [], [], []
    if bench.kind not in ("dfrbp", "mix"):
        netlists.append(str(net))
    if bench.kind == "dff2":
        body.append(_instance("Xdut", bench.cell, net, {"CLK": "clk", "D": "qb", "Q": "q", "QB": "qb"}))
        loads = ["q"]
    elif bench.kind == "div2":
        body.append(_instance("Xdut", bench.cell, net, {"CLK": "clk", "Q": "q"}))
        loads = ["q"]
    elif bench.kind == "c23":
        body.append(_instance("Xdut", bench.cell, net, {"CLK": "clk", "P": "pp", "MODIN": "mi",
                                                        "OUT": "out", "MODOUT": "modout"}))
        body += [f"Vp pp vss {bench.p * vdd:.6g}", f"Vmi mi vss {bench.modin * vdd:.6g}"]
        loads = ["out", "modout"]
    elif bench.kind == "chain":
        c1 = {"CLK": "out0", "P": "p1", "MODIN": "m1", "OUT": "out1", "MODOUT": "mod1"}
        body.append(_instance("Xc0", bench.cell, net, {"CLK": "clk", "P": "p0", "MODIN": "mod1",
                                                       "OUT": "out0", "MODOUT": "mod0"}))
        body.append(_instance("Xc1", bench.cell, net, c1))
        body += [f"Vp0 p0 vss {bench.p * vdd:.6g}", f"Vp1 p1 vss {bench.p1 * vdd:.6g}",
                 f"Vm1 m1 vss {vdd:.6g}"]
        loads = ["out1", "mod0"]
    elif bench.kind == "j1415":
        body.append(_instance("Xdut", bench.cell, net, {"CLK": "clk", "P": "pp", "OUT": "out",
                                                        "MODOUT": "modout"}))
        body.append(f"Vp pp vss {bench.p * vdd:.6g}")
        loads = ["out", "modout"]
    elif bench.kind == "mix":
        a, b, c = bench.cells
        nets = [netlist_of(x, build_dir) for x in bench.cells]
        netlists += sorted({str(n) for n in nets})
        pb = {"CLK": "a_out", "P": "pb", "MODIN": "c_mod", "OUT": "b_out", "MODOUT": "b_mod"}
        body += [_instance("Xa", a, nets[0], {"CLK": "clk", "P": "pa", "MODIN": "b_mod",
                                              "OUT": "a_out", "MODOUT": "a_mod"}),
                 _instance("Xb", b, nets[1], pb),
                 _instance("Xc", c, nets[2], {"CLK": "b_out", "P": "pc", "OUT": "c_out",
                                              "MODOUT": "c_mod"}),
                 f"Vpa pa vss {bench.p * vdd:.6g}", f"Vpb pb vss {bench.p1 * vdd:.6g}",
                 f"Vpc pc vss {bench.p2 * vdd:.6g}"]
        loads = ["c_out", "a_mod"]
    elif bench.kind == "dfrbp" and bench.extracted:
        kit_net = pex / "kit" / f"{KIT_DFF_PEX}.spice"
        netlists.append(str(kit_net))
        body += [_instance("Xdut", KIT_DFF_PEX, kit_net, {"CLK": "clk", "D": "qn", "Q": "q",
                                                           "Q_N": "qn", "RESET_B": "rb"}),
                 f"Vrb rb vss {vdd:.6g}"]
        loads = ["q"]
    elif bench.kind == "dfrbp":
        body += [f"Xdut q qn clk qn rb vdd vss {KIT_DFF}", f"Vrb rb vss {vdd:.6g}"]
        loads = ["q"]
    cycles = bench.settle + bench.window + 2
    delay = T / 4
    text = render("char_divider.sp.j2", title=f"{bench.name}: divider check", corner=kit,
                  freq=freq, cycles=cycles, kit_spice=str(KIT_SPICE), netlists=netlists,
                  delay=delay, edge=EDGE, width=T / 2 - EDGE, period=T, body=body,
                  loads=loads, step=T / POINTS, stop=delay + cycles * T, tmax=T / POINTS,
                  data=str(data), probes=bench.probes + [n for n, _ in dynamic_nodes(bench, build_dir)]
                  + [n for _, n in state_nodes(bench, build_dir)],
                  initial=latch_states(bench, vdd, build_dir), options=options)
    return text


# --------------------------------------------------------------------------- analysis

def crossings(t, v, level, rising=True):
    """Times where v crosses level (linear interpolation between points)."""
    a, b = v[:-1], v[1:]
    idx = np.nonzero((a < level) & (b >= level) if rising else (a > level) & (b <= level))[0]
    return t[idx] + (level - a[idx]) * (t[idx + 1] - t[idx]) / (b[idx] - a[idx])


def _integral(t, y, t0, t1):
    m = (t > t0) & (t < t1)
    tt = np.concatenate(([t0], t[m], [t1]))
    yy = np.concatenate(([np.interp(t0, t, y)], y[m], [np.interp(t1, t, y)]))
    return float(np.sum(0.5 * (yy[1:] + yy[:-1]) * np.diff(tt)))


def dynamic_nodes(bench, build_dir):
    return list(_dynamic_nodes(bench.kind, bench.cell, tuple(bench.probes), str(build_dir)))


@functools.lru_cache(maxsize=None)
def _dynamic_nodes(kind, cell_name, probes, build_dir):
    """[(deck node, "rise" | "fall")]: the cell's dynamic nodes (topology `dynamic`) as
    the extracted netlist names them, with the CLK edge that reads each. Single cells of
    ours only (the kit's flip-flop is static; the chain is judged at its outputs)."""
    if kind not in ("dff2", "div2", "c23"):
        return ()
    cell = load_cell(cell_name)
    if not cell.dynamic:                 # a static cell (possibly not drawn yet)
        return ()
    from ..extract import read_netlist
    from .sequential import match_nets
    cell = built_record(cell_name, build_dir)
    names = match_nets(cell, read_netlist(cell.name, build_dir))
    out = []
    for net, edge in sorted(cell.dynamic.items()):
        node = names[net]
        out.append((node.lower() if net in cell.ports and node.lower() in probes
                    else f"xdut.{node}".lower(), edge))
    return tuple(out)


def built_record(name, build_dir):
    """The record a netlist under build_dir was built from: the parameter file saved
    beside it (build_dir/cells/<name>.yaml, written by a sizing sweep that builds
    variants of a cell) or else cells/<name>.yaml."""
    from ..cells import read_cell
    saved = Path(build_dir) / "cells" / f"{name}.yaml"
    return read_cell(saved) if saved.exists() else load_cell(name)


def _extracted(cell, build_dir):
    return build_dir is not None and netlist_of(cell, build_dir).parent.name == "pex"


def state_nodes(bench, build_dir=BUILD):
    """[(model reg as the testbench names it, deck node)]: the state nets that the
    topology names (`state:`) of the cells simulated on their schematics in a j1415 or
    mix bench (schematic netlists keep the topology's net names: xdut.<net>)."""
    if bench.kind == "j1415":
        insts = (("dut", "xdut", bench.cell),)
    elif bench.kind == "mix":
        # draft cells (schematics) and hard macros (extracted: their nets matched to the
        # topology's); a ready row cell's state is read from its pins (initial_state)
        insts = tuple((m, x, c) for m, x, c in zip(("c0", "c1", "c2"), ("xa", "xb", "xc"), bench.cells)
                      if load_cell(c).macro or not _extracted(c, build_dir))
    else:
        return []
    out = []
    for model_inst, deck_inst, cell in insts:
        rec = load_cell(cell)
        if _extracted(cell, build_dir) and not rec.macro:
            raise ValueError(f"{cell}: state nets are read from schematics and hard macros only")
        names = extracted_names(cell, build_dir) if rec.macro else {}
        out += [(f"{model_inst}.{reg}", f"{deck_inst}.{names.get(net, net)}".lower())
                for reg, net in rec.state.items()]
    return out


def latch_pairs(rec):
    """[(net, its complement)] of a cell record: the storage loops of a static cell, read
    from its topology: two nets each at the drain of a pMOS whose gate is the other (the
    cross-coupled keeper of every latch: an apc_sdff's master M/MB and slave S/SB,
    apc_static23's F3_R/F3_RB). Every such pair of ours is named N, NB, and every net the
    topology names in `state:` is the N of one; otherwise ValueError (a level set on such
    a net would be a guess). A TSPC cell has none (its state is charge on dynamic nodes)."""
    p = {(x.d, x.g) for x in rec.devices if x.type == "pmos" and x.d != x.g}
    pairs = sorted({tuple(sorted((a, b))) for a, b in p if (b, a) in p})
    for a, b in pairs:
        if b != a + "B":
            raise ValueError(f"{rec.name}: cross-coupled nets {a}, {b} are not named N, NB")
    loose = sorted(n for n in (rec.state or {}).values() if n not in {a for a, _ in pairs})
    if pairs and loose:
        raise ValueError(f"{rec.name}: state nets {loose} are the N of no latch")
    return pairs


# Benches whose cells clock one another (a cell's OUT is the next one's CLK).
RIPPLE = ("chain", "mix")


def latch_states(bench, vdd, build_dir=BUILD):
    """[(deck node, volts)]: the initial state of every latch of the static cells in a
    ripple bench (RIPPLE), held during the operating point (.ic) and released at t = 0.
    Every register 0 (the topology's `state:` nets, N of each pair, at 0 V; NB at VDD) and
    every master equal to its slave: a state of the circuit, from which it settles within
    the unjudged cycles as from any other (the 2/3 cells and the 14/15 start by
    themselves); a master that is transparent at t = 0 follows its D once released.
    Why: a static cell clocked by another's OUT takes its clock from a latch of that cell
    (apc_static23's F1 slave drives its OUT, the macro's CLK), and a free latch has a third,
    metastable, DC solution. The mixed chain's operating point found no solution in any
    option of METHODS ("timestep too small": Newton, gmin and source stepping failed, the
    transient operating point went to NaN), with the macro's S nets or every latch pair
    .nodeset (a start, released after the first iterations) as well; with the macro's
    CLK cut from apc_static23's OUT and held at VDD it converged onto that metastable
    point (F1_S = F1_SB = 0.59 V, OUT 0.79 V); holding apc_static23's F1 slave alone let
    the whole chain converge, holding the macro's latches alone did not (only the
    transient operating point finished); every latch held converges on the first gmin
    stepping. Other benches: none (their clocks come from the bench's driver, their decks
    are unchanged)."""
    if bench.kind not in RIPPLE:
        return []
    insts = (zip(("xa", "xb", "xc"), bench.cells) if bench.kind == "mix"
             else (("xc0", bench.cell), ("xc1", bench.cell)))
    out = []
    for inst, cell in insts:
        pairs = latch_pairs(load_cell(cell))
        if not pairs:
            continue
        names = extracted_names(cell, build_dir) if _extracted(cell, build_dir) else {}
        for low, high in pairs:
            out += [(f"{inst}.{names.get(low, low)}".lower(), 0.0),
                    (f"{inst}.{names.get(high, high)}".lower(), vdd)]
    return out


_NAMES = {}


def extracted_names(cell, build_dir=BUILD):
    """Topology net -> node of the Magic-extracted netlist of a ready cell (a macro's
    inner nets carry Magic's names), matched device by device (sequential.match_nets)."""
    from ..extract import read_netlist
    from .sequential import match_nets
    path = Path(build_dir).resolve() / "pex" / f"{cell}.spice"
    key = (str(path), path.stat().st_mtime_ns)
    if key not in _NAMES:
        _NAMES[key] = match_nets(load_cell(cell), read_netlist(cell, build_dir))
    return _NAMES[key]


@dataclass
class Run:
    bench: Bench
    corner: str
    freq: float
    ok: bool = False                               # fmax criterion: count, swing, model
    count_ok: bool = False                         # the count part alone
    fmin_ok: bool = False                          # fmin criterion: count and dynamic nodes
    why: list = field(default_factory=list)        # count, swing and model failures
    dynamic_why: list = field(default_factory=list)   # dynamic nodes off their rails
    levels: dict = field(default_factory=dict)     # node -> "01X" per cycle from cycle 0
    logic: dict = field(default_factory=dict)      # the same samples against VDD/2 only
    counts: dict = field(default_factory=dict)     # node -> rising crossings in the window
    energy: float = math.nan                       # J per input cycle, the cell's supply
    clk_energy: float = math.nan                   # J per input cycle into the CLK pin
    tcq_rise: float = math.nan                     # s, CLK -> first divided output rising
    tcq_fall: float = math.nan
    duty: dict = field(default_factory=dict)       # j1415: node -> time above VDD/2 / window
    state: dict = field(default_factory=dict)      # deck state node -> "01" per cycle (VDD/2)
    cycle: dict = field(default_factory=dict)      # node -> "01" per input cycle at SAMPLE (VDD/2),
                                                   # also where `logic` samples on the cell's own clock
    options: str = METHODS[0]                      # the integration options that ran
    build_dir: str = ""                            # where the netlists and models are

    @property
    def tcq(self):
        return 0.5 * (self.tcq_rise + self.tcq_fall)


def analyse(bench, corner, freq, cols, build_dir=BUILD):
    vdd, T = kit_facts(corner)["vdd"], 1.0 / freq
    run = Run(bench, corner, freq, build_dir=str(build_dir))
    t = cols["time"]
    tc = crossings(t, cols["v(clk)"], vdd / 2)
    S, N = bench.settle, bench.window
    if len(tc) < S + N + 2:
        run.why.append(f"only {len(tc)} CLK rises")
        return run
    t0, t1 = tc[S], tc[S + N]
    def level(x):
        return "1" if x >= HIGH * vdd else "0" if x <= LOW * vdd else "X"

    def logic(x):
        return "1" if x >= vdd / 2 else "0"
    own = OWN_CLOCK.get(bench.kind, {})
    for node in bench.probes:
        v = np.interp(tc[:S + N + 1] + SAMPLE * T, t, cols[f"v({node})"])
        run.cycle[node] = "".join(logic(x) for x in v)
        if node in own:
            continue
        run.levels[node] = "".join(level(x) for x in v)
        run.logic[node] = run.cycle[node]
    for _, node in state_nodes(bench, build_dir):
        v = np.interp(tc[:S + N + 1] + SAMPLE * T, t, cols[f"v({node})"])
        run.state[node] = "".join(logic(x) for x in v)
    for node, clock in own.items():
        # once per cycle of its cell's clock, (1 - SAMPLE) T before each rising crossing of
        # it, attributed to the input cycle before the edge that raised that clock
        rises = crossings(t, cols[f"v({clock})"], vdd / 2)
        lv, lg = ["-"] * (S + N + 1), ["-"] * (S + N + 1)
        for r in rises:
            k = int(np.searchsorted(tc, r)) - 2
            if 0 <= k <= S + N:
                x = float(np.interp(r - (1 - SAMPLE) * T, t, cols[f"v({node})"]))
                lv[k], lg[k] = level(x), logic(x)
        run.levels[node], run.logic[node] = "".join(lv), "".join(lg)
    for node in bench.probes:
        run.why += _swing(node, t, cols[f"v({node})"], t0, t1, vdd)
    level_problems = len(run.why)
    expect = {n: N // bench.ratio for n in bench.divided}
    if bench.kind == "c23":
        expect["modout"] = N // bench.ratio if bench.modin else 0
    if bench.kind == "j1415":
        expect["modout"] = N // bench.ratio
        for node in ("out", "modout"):
            high = (cols[f"v({node})"] >= vdd / 2).astype(float)
            run.duty[node] = _integral(t, high, t0, t1) / (t1 - t0)
    for node, want in expect.items():
        ups = crossings(t, cols[f"v({node})"], vdd / 2)
        inside = ups[(ups >= t0) & (ups < t1)]
        run.counts[node] = len(inside)
        if len(inside) != want:
            run.why.append(f"{node}: {len(inside)} rising edges in {N} input cycles, want {want}")
        if node in bench.divided:
            per = [int(np.sum((tc > a) & (tc <= b))) for a, b in zip(inside, inside[1:])]
            if any(p != bench.ratio for p in per):
                run.why.append(f"{node}: CLK rises between output rises {sorted(set(per))}, "
                               f"want {bench.ratio}")
    run.count_ok = len(run.why) == level_problems
    run.why += model_problems(run)
    run.ok = not run.why
    tf = crossings(t, cols["v(clk)"], vdd / 2, rising=False)
    for node, edge in dynamic_nodes(bench, build_dir):
        edges = tc if edge == "rise" else tf
        at = edges[(edges > t0) & (edges <= t1)] - BEFORE * T
        v = np.interp(at, t, cols[f"v({node})"])
        off = int(np.sum((v > RAIL * vdd) & (v < (1 - RAIL) * vdd)))
        if off:
            worst = float(v[np.argmin(np.minimum(np.abs(v - vdd / 2), vdd))])
            run.dynamic_why.append(f"{node}: {off} of {len(at)} samples before CLK {edge} more "
                                   f"than {RAIL:.0%} off a rail (e.g. {worst:.3f} V)")
    run.fmin_ok = run.count_ok and not run.dynamic_why
    run.energy = -vdd * _integral(t, cols["i(vvdd)"], t0, t1) / N
    run.clk_energy = vdd * _integral(t, np.maximum(cols["i(vclk)"], 0.0), t0, t1) / N
    node = bench.divided[0]
    for rising in (True, False):
        outs = crossings(t, cols[f"v({node})"], vdd / 2, rising)
        outs = outs[(outs > t0) & (outs < t1)]
        d = [o - tc[np.searchsorted(tc, o) - 1] for o in outs]
        value = float(np.mean(d)) if d else math.nan
        if rising:
            run.tcq_rise = value
        else:
            run.tcq_fall = value
    return run


def _swing(node, t, v, t0, t1, vdd):
    """Problems of one output in the window [t0, t1): between consecutive rising VDD/2
    crossings (one output period) it must reach >= HIGH x VDD and <= LOW x VDD; an
    output without two crossings in the window must stay at one rail band throughout."""
    ups = crossings(t, v, vdd / 2)
    ups = ups[(ups >= t0) & (ups < t1)]
    if len(ups) < 2:
        m = (t >= t0) & (t < t1)
        if not m.any():     # no sample in the window: nothing shown to hold
            return [f"{node}: no sample in the window"]
        if np.all(v[m] <= LOW * vdd) or np.all(v[m] >= HIGH * vdd):
            return []
        return [f"{node}: leaves the {LOW:.0%}/{HIGH:.0%} VDD bands while it should hold "
                f"(min {v[m].min():.3f} V, max {v[m].max():.3f} V)"]
    short = 0
    for a, b in zip(ups, ups[1:]):
        m = (t >= a) & (t <= b)
        if v[m].max() < HIGH * vdd or v[m].min() > LOW * vdd:
            short += 1
    return [f"{node}: {short} of {len(ups) - 1} output periods do not swing to "
            f">= {HIGH:.0%} and <= {LOW:.0%} VDD"] if short else []


def waves(bench, corner, freq, build_dir=BUILD, mismatch_seed=None):
    """The waveforms of one ngspice run of `bench` at `corner`, input frequency `freq`
    (Hz): ({column name (lower case): array}, integration options that ran), each of
    METHODS tried in turn when ngspice aborts; (None, [what each one gave]) when none
    finishes. A run that exceeds its time limit (run_deck's) ends the list there: it is a
    failed run, and no other method is tried (a verdict must not depend on the machine's
    load).
    mismatch_seed: the kit's mismatch drawn from that seed (None: nominal devices)."""
    errors = []
    for options in METHODS:
        with tempfile.TemporaryDirectory(prefix="apc-div.") as tmp:
            data = Path(tmp) / "wave.txt"
            text = deck(bench, corner, freq, build_dir, data, options)
            if mismatch_seed is not None:
                from .mismatch import apply as with_mismatch
                text = with_mismatch(text, mismatch_seed, kit_facts(corner)["section"])
            try:
                run_deck(text, f"{bench.kind}.{corner}")
                raw = np.loadtxt(data, skiprows=1)
            except subprocess.TimeoutExpired as e:
                errors.append(f"{options}: timed out after {e.timeout} s (a failed run; "
                              "no other method tried)")
                return None, errors
            except (NgspiceError, OSError, ValueError) as e:
                lines = str(e).splitlines() or [repr(e)]
                errors.append(next((l for l in lines if "too small" in l), lines[0])[:200])
                continue
            names = data.read_text().split("\n", 1)[0].split()
        return {n.lower(): raw[:, i] for i, n in enumerate(names)}, options
    return None, errors


def simulate(bench, corner, freq, build_dir=BUILD, mismatch_seed=None):
    """One ngspice run of `bench` at `corner`, input frequency `freq` (Hz) -> Run, judged
    by analyse (count, swing, model; dynamic nodes). A run that ngspice cannot finish
    counts as a failure (its message in Run.why).
    mismatch_seed: the kit's mismatch drawn from that seed (None: nominal devices)."""
    cols, options = waves(bench, corner, freq, build_dir, mismatch_seed)
    if cols is None:
        run = Run(bench, corner, freq, build_dir=str(build_dir))
        run.why.append("simulation failed: " + " / ".join(options))
        return run
    run = analyse(bench, corner, freq, cols, build_dir)
    run.options, run.build_dir = options, str(build_dir)
    return run


# --------------------------------------------------------------------------- model

def _bit(c):
    return None if c in "X-" else int(c)


def passed(run, kind):
    """A run against the fmax criterion (count, swing, model: Run.ok) or the fmin one
    (count, dynamic nodes)."""
    return run.ok if kind == "fmax" else run.fmin_ok


class ModelError(RuntimeError):
    """The Icarus model a run is compared with is missing or does not compile: a broken
    bench folder, not a failing circuit (raised, never counted as a failed run)."""


def model_problems(run):
    """The fmax criterion's model part: [] when every probed output equals the cell's
    model at SAMPLE x T in every cycle of the window (or the bench has no model: the
    kit's flip-flop), else one text per differing output naming the cycles (window
    cycles from 0) and the samples; a state that cannot be read from the settling samples
    is one text too. A run that ended before its window has no samples: its why already
    says so."""
    if run.bench.kind not in MODEL_KINDS or not run.logic:
        return []
    agrees, pairs, state = model_agrees(run)
    if agrees:
        return []
    if "error" in pairs:
        return [f"model: {pairs['error']}"[:300]]
    out = []
    for node, (spice, model) in pairs.items():
        if spice == model:
            continue
        n = max(len(spice), len(model))
        cycles = [k for k in range(n) if spice[k:k + 1] != model[k:k + 1]]
        shown = ", ".join(str(k) for k in cycles[:8]) + (", ..." if len(cycles) > 8 else "")
        out.append(f"{node}: differs from the model at {SAMPLE:g} T in {len(cycles)} of {n} "
                   f"cycles ({shown}): spice {spice[:12]}..., model {model[:12]}...")
    return out


def initial_state(run, logic=True):
    """({hierarchical reg: 0/1}, j): the model state read from the spice samples of the
    settling cycles, valid at the sample point of input cycle j (the last settling cycle;
    in the chain the last settling cycle with a cell-1 sample, see analyse)."""
    b, S = run.bench, run.bench.settle
    levels = run.logic if logic else run.levels
    lv = {n: [_bit(c) for c in s[:S]] for n, s in levels.items()}
    j = S - 1
    if b.kind in ("dff2", "div2"):
        return {"dut.q": lv["q"][j]}, j
    if b.kind == "c23":
        qb1 = [_inv(x) for x in lv["out"]]
        return _c23_state("dut", b.cell, qb1, lv["modout"][j]), j
    if b.kind == "mix":
        # the pins per input cycle (analyse samples b's and c's outputs on their own clocks)
        lv = {n: [_bit(c) for c in s[:S]] for n, s in run.cycle.items()}
    if b.kind in ("j1415", "mix"):
        build_dir = run.build_dir or BUILD
        state = {reg: _bit(run.state[node][j]) for reg, node in state_nodes(b, build_dir)}
        if b.kind == "mix" and _extracted(b.cells[0], build_dir):
            # cell a (a TSPC 2/3, extracted): its state from its pins, as in the chain
            state.update(_c23_state("c0", b.cells[0], [_inv(x) for x in lv["a_out"][:j + 1]],
                                    lv["a_mod"][j]))
        if b.kind == "mix" and _extracted(b.cells[1], build_dir):
            # cell b (extracted): from its pins, clocked by a's OUT rises
            state.update(_c23_state_clocked("c1", b.cells[1], lv["a_out"][:j + 1],
                                            [_inv(x) for x in lv["b_out"][:j + 1]],
                                            lv["c_mod"][:j + 1], lv["b_mod"][j]))
        return state, j
    if b.kind != "chain":
        raise ValueError(f"{b.kind}: no model comparison")
    marks = [k for k, c in enumerate(levels["out1"][:S]) if c != "-"]
    if not marks:
        return {"c1.qb1": None}, j
    j = marks[-1]
    qb1_0 = [_inv(x) for x in lv["out0"][:j + 1]]
    qb1_1 = [_inv(lv["out1"][k]) for k in marks]
    state = {**_c23_state("c0", b.cell, qb1_0, lv["mod0"][j]),
             **_c23_state("c1", b.cell, qb1_1, lv["mod1"][j])}
    return state, j


def _inv(x):
    return None if x is None else 1 - x


def _c23_state(inst, cell, qb1, modout):
    """The model regs of a 2/3 cell from its pins: qb1 per cycle of its own clock (the
    last is now; from OUT = !qb1) and MODOUT now. apc_tspc23's MODOUT is !qb2; a cell
    with a registered MODOUT (apc_static23: regs modout, and modout_n behind a falling-edge
    latch) has its qb2 replayed from qb1's history by the model's qb2 <= qb1 & !qb2."""
    regs = load_cell(cell).state or {}
    if "modout" not in regs:
        return {f"{inst}.qb1": qb1[-1], f"{inst}.qb2": _inv(modout)}
    state = {f"{inst}.qb1": qb1[-1], f"{inst}.qb2": _qb2(qb1, [True] * len(qb1)),
             f"{inst}.modout": modout}
    if "modout_n" in regs:
        # at the sample points (CLK low) the falling-edge latch is transparent
        state[f"{inst}.modout_n"] = modout
    return state


def _c23_state_clocked(inst, cell, clk, qb1, modin, modout_pin):
    """The model regs of a 2/3 cell with a registered MODOUT inside a chain, from samples
    once per input cycle (the last is now): its clock `clk` (the OUT of the cell before),
    qb1 (= !OUT), its MODIN and its MODOUT pin now. Its edges are clk's rises between
    samples; qb2 and modout are replayed over them by the model (qb2 <= qb1 & !qb2,
    modout <= qb1 & !qb2 & MODIN); modout_n is the MODOUT pin (a latch that passes modout
    while clk is low)."""
    regs = load_cell(cell).state or {}
    if "modout" not in regs:
        raise ValueError(f"{cell}: a cell clocked inside a chain is read with a registered MODOUT only")
    qb2 = modout = None
    for k in range(1, len(qb1)):
        if not (clk[k - 1] == 0 and clk[k] == 1):
            continue
        a, m = qb1[k - 1], modin[k - 1]
        new2 = None if a is None else 0 if a == 0 else (None if qb2 is None else 1 - qb2)
        modout = (None if a is None or m is None else 0 if a == 0 or m == 0
                  else (None if qb2 is None else 1 - qb2))
        qb2 = new2
    state = {f"{inst}.qb1": qb1[-1], f"{inst}.qb2": qb2, f"{inst}.modout": modout}
    if "modout_n" in regs:
        state[f"{inst}.modout_n"] = modout_pin
    return state


def _qb2(qb1, edges):
    """qb2 after the last edge, from qb1 per cycle (None where unknown) and the cycles
    with an edge of this cell's clock, by the model's qb2 <= qb1 & !qb2."""
    qb2 = None
    for k in range(1, len(qb1)):
        if not edges[k]:
            continue
        a = qb1[k - 1]
        qb2 = None if a is None else 0 if a == 0 else (None if qb2 is None else 1 - qb2)
    return qb2


def _check_model_text(cell, model):
    text = Path(model).read_text()
    if f"module {cell} (" not in text:
        raise ModelError(f"{cell}: no module in {model}")
    start = text.index(f"module {cell} (")
    body = text[start:text.index("endmodule", start)]
    # The pins _c23_state() reads the regs from: MODOUT = !qb2, or a registered MODOUT
    registered = "modout" in (load_cell(cell).state or {})
    modout = ("buf (MODOUT, modout_n);", "buf (MODOUT, modout);") if registered else ("not (MODOUT, qb2);",)
    if "not (OUT, qb1);" not in body or not any(m in body for m in modout):
        raise ModelError(f"{cell}: the model's state bits are not the ones initial_state() "
                         f"reads from the pins (OUT = !qb1, MODOUT = {' or '.join(modout)})")


def testbench(run, state, j, model):
    b = run.bench
    S, N = b.settle, b.window
    lines = ["`timescale 1ns/1fs", "module tb;", "  reg CLK = 0;"]
    if b.kind == "dff2":
        wires = {"q": "Q", "qb": "QB"}
        inst = [f"  {b.cell} dut (.CLK(CLK), .D(QB), .Q(Q), .QB(QB));"]
    elif b.kind == "div2":
        wires = {"q": "Q"}
        inst = [f"  {b.cell} dut (.CLK(CLK), .Q(Q));"]
    elif b.kind == "c23":
        _check_model_text(b.cell, model)
        wires = {"out": "OUT", "modout": "MODOUT"}
        inst = [f"  {b.cell} dut (.CLK(CLK), .P(1'b{b.p}), .MODIN(1'b{b.modin}), "
                ".OUT(OUT), .MODOUT(MODOUT));"]
    elif b.kind == "j1415":
        wires = {"out": "OUT", "modout": "MODOUT"}
        inst = [f"  {b.cell} dut (.CLK(CLK), .P(1'b{b.p}), .OUT(OUT), .MODOUT(MODOUT));"]
    elif b.kind == "mix":     # wired as intended
        for c in b.cells[:2]:
            _check_model_text(c, model)
        wires = dict(zip(MIX_NODES, ("AOUT", "AMOD", "BOUT", "BMOD", "COUT", "CMOD")))
        a, bb, c = b.cells
        inst = [f"  {a} c0 (.CLK(CLK), .P(1'b{b.p}), .MODIN(BMOD), .OUT(AOUT), .MODOUT(AMOD));",
                f"  {bb} c1 (.CLK(AOUT), .P(1'b{b.p1}), .MODIN(CMOD), .OUT(BOUT), .MODOUT(BMOD));",
                f"  {c} c2 (.CLK(BOUT), .P(1'b{b.p2}), .OUT(COUT), .MODOUT(CMOD));"]
    else:   # chain: the model is wired as intended
        _check_model_text(b.cell, model)
        wires = {"out0": "OUT0", "mod0": "MOD0", "out1": "OUT1", "mod1": "MOD1"}
        inst = [f"  {b.cell} c0 (.CLK(CLK), .P(1'b{b.p}), .MODIN(MOD1), .OUT(OUT0), .MODOUT(MOD0));",
                f"  {b.cell} c1 (.CLK(OUT0), .P(1'b{b.p1}), .MODIN(1'b1), .OUT(OUT1), .MODOUT(MOD1));"]
    lines += [f"  wire {w};" for w in wires.values()] + inst + ["  initial begin"]
    period_fs = round(1e15 / run.freq)
    events = []                          # (time fs, order, statement)
    for k in range(S + N + 1):
        t = k * period_fs
        events.append((t, 0, "CLK = 1;"))
        events.append((t + period_fs // 4, 0, "CLK = 0;"))
        if k >= S:
            fmt = " ".join("%b" for _ in wires)
            events.append((t + round(SAMPLE * period_fs), 1,
                           f'$display("@ {k} {fmt}", {", ".join(wires.values())});'))
    init = j * period_fs + round(0.9 * period_fs)
    # cell 1 after cell 0: setting cell 0's qb1 moves OUT0 out of x, which clocks cell 1
    # (and cell 2 after cell 1 in the mixed chain)
    order = {"c1.": 1, "c2.": 2}
    events += [(init + order.get(reg[:3], 0), 2, f"{reg} = 1'b{v};") for reg, v in state.items()]
    now = 0
    for t, _, stmt in sorted(events):
        if t > now:
            lines.append(f"    #{(t - now) / 1e6:.6f};")
            now = t
        lines.append(f"    {stmt}")
    lines += ["    $finish;", "  end", "endmodule", ""]
    return "\n".join(lines), list(wires)


def model_levels(run, model=None, logic=True):
    """Icarus on the model, initialised to the circuit's state: {node: "01x" per window
    cycle}. Raises ValueError when the state cannot be read (an X in the settling
    samples), ModelError when the model file, the bench's cells' modules in it or its
    compilation are missing."""
    model = Path(model or models_path(run.build_dir))
    if not model.is_file():
        raise ModelError(f"{run.bench.name}: no Verilog models at {model} (divider.prepare, "
                         "prepare_schematics or write_models writes them)")
    text = model.read_text()
    cells = {run.bench.cell, *run.bench.cells} - {KIT_DFF}
    missing = sorted(c for c in cells if f"module {c} (" not in text)
    if missing:
        raise ModelError(f"{run.bench.name}: no module {missing} in {model}")
    state, j = initial_state(run, logic)
    unknown = [r for r, v in state.items() if v is None]
    if unknown:
        raise ValueError(f"{run.bench.name}: state {unknown} not readable from the settling "
                         f"samples {run.levels}")
    text, nodes = testbench(run, state, j, model)
    with tempfile.TemporaryDirectory(prefix="apc-divv.") as tmp:
        tb = Path(tmp) / "tb.v"
        tb.write_text(text)
        comp = subprocess.run(["iverilog", "-g2012", "-o", f"{tmp}/sim", str(tb), str(model)],
                              capture_output=True, text=True, timeout=120)
        if comp.returncode:
            raise ModelError(f"{run.bench.name}: iverilog: {comp.stdout}{comp.stderr}")
        out = subprocess.run(["vvp", "-n", f"{tmp}/sim"], check=True, capture_output=True,
                             text=True, timeout=120).stdout
    rows = [l.split()[2:] for l in out.splitlines() if l.startswith("@ ")]
    levels = {n: "".join(r[i] for r in rows) for i, n in enumerate(nodes)}
    every_cycle = dict(levels)
    for node, clock in OWN_CLOCK.get(run.bench.kind, {}).items():
        # sampled in the input cycle before each rise of its cell's clock, as in analyse
        c = every_cycle[clock]
        levels[node] = "".join(every_cycle[node][k] if c[k] == "0" and c[k + 1] == "1"
                               else "-" for k in range(len(c) - 1))
    return {n: v[:run.bench.window] for n, v in levels.items()}, state


def model_agrees(run, model=None, logic=True):
    """(agrees, {node: (spice window samples, model samples)}, model state set).
    logic: compare the spice samples taken against VDD/2 instead of the margins.
    A state not readable from the settling samples: (False, {"error": ...}, {}); a
    missing or broken model raises ModelError."""
    if not (run.logic if logic else run.levels):
        # the run ended before its window (analyse: too few CLK rises): nothing to compare
        return False, {"error": "; ".join(run.why) or "no samples"}, {}
    try:
        model_lv, state = model_levels(run, model, logic)
    except ValueError as e:
        return False, {"error": str(e)}, {}
    S = run.bench.settle
    N = run.bench.window
    levels = run.logic if logic else run.levels
    pairs = {n: (levels[n][S:S + N], model_lv[n]) for n in model_lv}
    if not pairs:           # nothing compared is no agreement
        return False, {"error": "the model printed no output to compare"}, state
    return all(a == b for a, b in pairs.values()), pairs, state


# --------------------------------------------------------------------------- pool

class Pool:
    """Simulations on a thread pool as wide as the usable cores, memoised per
    (bench, corner, frequency)."""

    def __init__(self, build_dir=BUILD, width=None):
        self.build_dir = build_dir
        self.sims = ThreadPoolExecutor(width or workers())
        self.memo, self.lock = {}, threading.Lock()

    def submit(self, bench, corner, freq):
        key = (bench, corner, float(f"{freq:.9e}"))
        with self.lock:
            if key not in self.memo:
                self.memo[key] = self.sims.submit(simulate, bench, corner, key[2], self.build_dir)
            return self.memo[key]

    def runs(self, items):
        futs = [self.submit(*it) for it in items]
        return [f.result() for f in futs]

    def passes(self, cell, corner, freq, kind="fmax"):
        """Every mode of `cell` meets the fmax criterion (or the fmin one) at freq."""
        runs = self.runs([(b, corner, freq) for b in sweep_benches(cell)])
        return all(passed(r, kind) for r in runs)

    def close(self):
        self.sims.shutdown()


# --------------------------------------------------------------------------- sweeps

FMAX_GRID = tuple(0.5e9 * 2 ** i for i in range(7))        # 0.5 .. 32 GHz
FMIN_GRID = tuple(10.0 ** e for e in range(9, 2, -1))      # 1 GHz .. 1 kHz
STEPS = {"fmax": 6, "fmin": 7}     # bisections of log f: 2^(1/64) = 1.1 %, 10^(1/128) = 1.8 %


def floor3(x):
    e = math.floor(math.log10(x)) - 2
    return math.floor(x / 10 ** e + 1e-9) * 10 ** e


def ceil3(x):
    e = math.floor(math.log10(x)) - 2
    return math.ceil(x / 10 ** e - 1e-9) * 10 ** e


def _parallel(pool, cell, corner, freqs, kind):
    with ThreadPoolExecutor(len(freqs)) as ex:
        return list(ex.map(lambda f: pool.passes(cell, corner, f, kind), freqs))


def find_fmax(pool, cell, corner, points=FMAX_GRID):
    """Highest passing frequency: the grid (`points`, default from 0.5 GHz up, doubling),
    all points at once; then STEPS["fmax"] bisections of log f between the last point of
    the passing run from the first and the first failing one. Returns {"f": rounded down
    to 3 digits or None, "bound": "<" / ">" when outside the grid, "grid": {f: pass},
    "above": passing grid points above the first failure (a pass band the bisection does
    not count)}."""
    res = _parallel(pool, cell, corner, points, "fmax")
    grid = dict(zip(points, res))
    if not res[0]:
        return {"f": None, "bound": "<", "limit": points[0], "grid": grid, "above": []}
    i = res.index(False) - 1 if False in res else len(res) - 1
    above = [f for f in points[i + 2:] if grid[f]]
    if i == len(res) - 1:
        return {"f": None, "bound": ">", "limit": points[-1], "grid": grid, "above": []}
    lo, hi, _ = bisect_log(points[i], points[i + 1], STEPS["fmax"],
                           lambda f: (pool.passes(cell, corner, f, "fmax"), None))
    return {"f": floor3(lo), "pass": lo, "fail": hi, "grid": grid, "above": above}


def find_fmin(pool, cell, corner):
    """Lowest passing frequency: the decade grid from 1 GHz down to 1 kHz, all at once;
    from the highest passing grid point, down the passing run to the first failure, then
    STEPS["fmin"] bisections of log f. {"f": rounded up to 3 digits, or None with
    bound "<" when every grid point below passes (no lower limit down to 1 kHz)}."""
    res = _parallel(pool, cell, corner, FMIN_GRID, "fmin")
    grid = dict(zip(FMIN_GRID, res))
    if True not in res:        # the top of the grid is the first failing point
        return {"f": None, "bound": "none", "fail": FMIN_GRID[0], "grid": grid}
    i = res.index(True)
    while i + 1 < len(res) and res[i + 1]:
        i += 1
    if i == len(res) - 1:
        return {"f": None, "bound": "<", "limit": FMIN_GRID[-1], "grid": grid}
    hi, lo, _ = bisect_log(FMIN_GRID[i], FMIN_GRID[i + 1], STEPS["fmin"],
                           lambda f: (pool.passes(cell, corner, f, "fmin"), None))
    return {"f": ceil3(hi), "pass": hi, "fail": lo, "grid": grid}


def bisect_log(good, bad, steps, trial, why=None):
    """`steps` bisections of log f between a passing frequency `good` and a failing one
    `bad` (above or below it); trial(f) -> (passes, why it fails). Returns (good, bad,
    why at bad)."""
    for _ in range(steps):
        mid = math.sqrt(good * bad)
        ok, reason = trial(mid)
        if ok:
            good = mid
        else:
            bad, why = mid, reason
    return good, bad, why


# --------------------------------------------------------------------------- report

REPORT = Path(__file__).resolve().parents[2] / "reports" / "dividers.md"
PROOF_FREQ = 1e9              # division proofs of the single cells (tests and report)
CHAIN_FREQ = 0.7e9            # division proof of the two-cell chain (tests and report)
CHAIN_GRID = (0.1e9, 0.25e9, 0.5e9, 0.7e9, 0.85e9, 1e9, 1.2e9)
TABLE_FREQ = 2e9              # energy and CLK -> output delay
ENERGY_FREQ = 1e9             # energy per input cycle also here (static cells' target)
THESIS_FREQ = 4.88e9          # the thesis's VCO band centre (4.804 .. 4.96 GHz)
REPORT_CELLS = TSPC_CELLS + (KIT_DFF, KIT_DFF_PEX)


def cell_area(cell, build_dir=BUILD):
    """um2: our cells from the GDS prBoundary width x the row height (5.04 um); the kit's
    flip-flop from its LEF SIZE."""
    if cell in (KIT_DFF, KIT_DFF_PEX):
        text = KIT_LEF.read_text()
        block = text[text.index(f"MACRO {KIT_DFF}\n"):]
        w, h = block.split("SIZE", 1)[1].split(";")[0].split(" BY ")
        return round(float(w) * float(h), 4)
    from ..template import template
    from . import cell_width
    record = load_cell(cell)
    if record.macro:                    # a hard macro: its die, as the flow drew it
        import klayout.db as kdb
        from ..build import gds_path
        layout = kdb.Layout()
        layout.read(str(gds_path(record, build_dir)))
        box = layout.cell(cell).dbbox()
        return round(box.width() * box.height(), 4)
    return round(cell_width(Path(build_dir) / "gds" / f"{cell}.gds", cell) * template().height, 4)


def models_path(build_dir):
    """The TSPC cells' Verilog models, written from their parameter sets by prepare()."""
    return Path(build_dir) / "verilog" / "apc_tspc_models.v"


def extract(cell, build_dir=BUILD):
    """The Magic-extracted netlist (with parasitic C) of a cell of ours."""
    from .. import extract as ex
    return ex.extract_cell(load_cell(cell), build_dir)


def prepare(build_dir=BUILD, reuse=False):
    """The TSPC cells' GDS (rebuilt from their parameter sets), extracted netlists and
    Verilog models under build_dir; returns build_dir (absolute). reuse: a cell whose GDS
    or extracted netlist is already in build_dir (a test session's own fresh build, with
    its hard macro built and checked by the flow once) keeps it instead of being built or
    extracted again."""
    from ..macro import build_gds
    from ..build import gds_path
    build_dir = Path(build_dir).resolve()
    cells = [load_cell(c) for c in TSPC_CELLS]
    todo = [c for c in cells if not (reuse and gds_path(c, build_dir).exists())]
    rows = [c for c in todo if not c.macro]
    with ThreadPoolExecutor(len(TSPC_CELLS)) as ex:
        list(ex.map(lambda c: build_gds(c, build_dir), rows))
    for c in todo:                      # hard macros: the flow, after the row cells
        if c.macro:
            build_gds(c, build_dir)
    todo = [c.name for c in cells if not (reuse and (build_dir / "pex" / f"{c.name}.spice").exists())]
    with ThreadPoolExecutor(len(TSPC_CELLS)) as ex:
        list(ex.map(lambda c: extract(c, build_dir), todo))
    # the kit's flip-flop from its own GDS, as ours (renamed: the kit's spice, included
    # for the clock drivers and loads, defines the schematic under the kit's name)
    from ..extract import extract_kit_cell
    kit = extract_kit_cell(KIT_DFF, build_dir)
    text = re.sub(rf"^(\.subckt|\.ends)\s+{KIT_DFF}\b", rf"\1 {KIT_DFF_PEX}",
                  kit.read_text(), flags=re.M | re.I)
    (kit.parent / f"{KIT_DFF_PEX}.spice").write_text(text)
    write_models(build_dir, TSPC_CELLS)
    return build_dir


def write_models(build_dir, cells):
    """The Verilog models of `cells` (apportion.views.verilog, from their topologies),
    each once, into models_path(build_dir), replacing the file: what the fmax criterion's
    model comparison compiles for every run under build_dir. Returns the path."""
    from ..views.verilog import module_text
    path = models_path(build_dir)
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_suffix(f".{os.getpid()}.{threading.get_ident()}.tmp")
    tmp.write_text("".join(module_text(load_cell(c)) for c in dict.fromkeys(cells)))
    tmp.replace(path)
    return path


def draft_cells():
    """The clocked cells not drawn yet (status draft): simulated on their schematics."""
    from ..cells import all_cells
    return tuple(c.name for c in all_cells() if c.sequential and c.status == "draft")


def prepare_schematics(build_dir=BUILD, extracted=(), models=()):
    """Schematic netlists of the draft clocked cells (build_dir/schematic), the listed
    cells built and extracted instead (ready ones, e.g. apc_tspc23 for the mixed chain, or
    drafts that are drawn, apc_static23: netlist_of then takes their extracted netlist),
    and the Verilog models of all of them, each once, and of `models` (ready cells already
    extracted in build_dir, e.g. the macro apc_div1415) in models_path(build_dir); returns
    build_dir (absolute)."""
    from ..macro import build_gds
    from ..netlist import schematic
    build_dir = Path(build_dir).resolve()
    (build_dir / "schematic").mkdir(parents=True, exist_ok=True)
    for c in draft_cells():
        if c not in extracted:
            (build_dir / "schematic" / f"{c}.spice").write_text(schematic(load_cell(c)))
    for c in sorted(extracted, key=lambda c: bool(load_cell(c).macro)):   # macros last
        build_gds(load_cell(c), build_dir)
        extract(c, build_dir)
    write_models(build_dir, tuple(extracted) + tuple(models) + draft_cells())
    return build_dir


def proof_items(cells=REPORT_CELLS, chain=True):
    """(bench, corner, frequency) of the division proofs: every mode of every cell at
    PROOF_FREQ, the chain (all four P0, P1) at CHAIN_FREQ (`cells` and `chain`: those
    only, a run of the rows whose inputs changed)."""
    items = []
    for corner in CORNERS:
        for cell in cells:
            items += [(b, corner, PROOF_FREQ) for b in cell_benches(cell)]
        if chain:
            items += [(b, corner, CHAIN_FREQ) for b in chain_benches()]
    return items


def _verdicts(run):
    """(model agrees (samples read against VDD/2), None); None for the kit's cell."""
    if run.bench.kind == "dfrbp":
        return None, None
    return model_agrees(run)[0], None


def _why(run, kind):
    """What fails in a run under the fmax criterion or the fmin one."""
    if kind == "fmax":
        return run.why
    return [w for w in run.why if "rising edges" in w or "CLK rises" in w] + run.dynamic_why


def measure(build_dir=BUILD, cells=REPORT_CELLS, proofs=True, kinds=("fmax", "fmin"),
            chain=None, reuse=False, progress=None):
    """Every figure of the report (a plain dict); `cells`, proofs=False and `kinds`: the
    searches of those kinds and the tables of those cells only (cell_figures); proofs
    (and the thesis runs) of `cells` only; chain (default: proofs): the chain's proofs
    and grid. reuse: keep the cells already built and extracted in build_dir (prepare).
    progress(text): a line per finished search (`make`'s running count)."""
    chain = proofs if chain is None else chain
    build_dir = prepare(build_dir, reuse=reuse)
    pool = Pool(build_dir)
    try:
        # everything that does not depend on a search result, queued first
        for it in proof_items(cells, chain) if proofs else ():
            pool.submit(*it)
        for f in CHAIN_GRID if chain else ():
            for c in CORNERS:
                for b in chain_benches():
                    pool.submit(b, c, f)
        for cell in cells:
            for c in CORNERS:
                for b in sweep_benches(cell):
                    pool.submit(b, c, TABLE_FREQ)
        thesis_cells = [c for c in ("apc_tspc23", "apc_tspc23_fs") if proofs and c in cells]
        for cell in thesis_cells:
            for b in sweep_benches(cell):
                pool.submit(b, CORNERS[0], THESIS_FREQ)
        searches = [(cell, corner, kind) for cell in cells for corner in CORNERS
                    for kind in kinds]
        found = [None] * len(searches)
        with ThreadPoolExecutor(max(1, len(searches))) as ex:
            futs = {ex.submit((find_fmax if s[2] == "fmax" else find_fmin), pool, *s[:2]): k
                    for k, s in enumerate(searches)}
            for n, fut in enumerate(as_completed(futs), 1):
                k = futs[fut]
                found[k] = fut.result()
                if progress:
                    cell, corner, kind = searches[k]
                    r = found[k]
                    progress(f"{cell} {corner.split('_')[0]} {kind} "
                             f"{(_fmax_text if kind == 'fmax' else _fmin_text)(r)}, "
                             f"{n} of {len(searches)} searches, {len(pool.memo)} runs so far")
        sweep = {f"{c}/{k}/{kind}": r for (c, k, kind), r in zip(searches, found)}
        for (cell, corner, kind), r in zip(searches, found):
            if "fail" in r:        # why the first failing point fails
                runs = pool.runs([(b, corner, r["fail"]) for b in sweep_benches(cell)])
                r["why"] = [f"{x.bench.name}: {'; '.join(_why(x, kind))}" for x in runs
                            if not passed(x, kind)]
        table = {}
        for cell in cells:
            for corner in CORNERS:
                # fmax's exact passing point too: simulated by the search already
                for f in (TABLE_FREQ, ENERGY_FREQ, sweep[f"{cell}/{corner}/fmax"]["f"],
                          sweep[f"{cell}/{corner}/fmax"].get("pass")):
                    if f:
                        table[(cell, corner, f)] = pool.runs([(b, corner, f) for b in sweep_benches(cell)])
        thesis = {c: pool.runs([(b, CORNERS[0], THESIS_FREQ) for b in sweep_benches(c)])
                  for c in thesis_cells}
        proof_runs = pool.runs(proof_items(cells, chain)) if proofs else []
        grid_runs = pool.runs([(b, c, f) for f in CHAIN_GRID for c in CORNERS for b in chain_benches()]
                              if chain else [])
        with ThreadPoolExecutor(workers()) as ex:
            proof = list(zip(proof_runs, ex.map(_verdicts, proof_runs)))
            grid = list(zip(grid_runs, ex.map(_verdicts, grid_runs)))
        fallbacks = sorted({(r.bench.name, r.corner, r.freq, r.options) for r in
                            (f.result() for f in pool.memo.values()) if r.options != METHODS[0]},
                           key=str)
    finally:
        pool.close()
    return {"area": {c: cell_area(c, build_dir) for c in cells}, "sweep": sweep,
            "table": table, "thesis": thesis, "proofs": proof, "chain_grid": grid,
            "fallbacks": fallbacks, "runs": len(pool.memo)}


def _f(x):
    if x is None:
        return "-"
    for unit, scale in (("GHz", 1e9), ("MHz", 1e6), ("kHz", 1e3)):
        if x >= scale:
            return f"{x / scale:.3g} {unit}"
    return f"{x:.3g} Hz"


def _r3(x):
    return float(f"{x:.3g}")


def _g(x, scale=1.0):
    return "-" if x is None or math.isnan(x) else f"{x * scale:.3g}"


def _fmax_text(r):
    if r["f"] is not None:
        return _f(r["f"])
    return f"< {_f(r['limit'])}" if r["bound"] == "<" else f"> {_f(r['limit'])}"


def _fmin_text(r):
    if r["f"] is not None:
        return _f(r["f"])
    if r["bound"] == "<":
        return f"none >= {_f(r['limit'])}"
    return "fails at every grid point"


def _c(corner):
    return corner.split("_")[0]


def _yn(x, yes="agrees", no="DIFFERS"):
    return "n/a" if x is None else yes if x else no


TITLE = "# Divider bench: the library's clocked cells and sg13g2_dfrbp_1"
HEAD = """Generated by `apportion.characterize.divider.write_divider_report(build_dir)` (`make`);
do not edit. The figures are also in `reports/dividers.json`, which `targets.yaml` reads
for `reports/unmet.md`. Our cells are simulated on their Magic-extracted netlists
(devices and parasitic C, `apportion.extract`); the kit's sg13g2_dfrbp_1 twice: on the
kit's own schematic spice netlist (no parasitics, which favours it) and extracted from the
kit's own GDS by the same Magic script as ours ("sg13g2_dfrbp_1_pex", the fair
comparison; the kit cell is only read, never placed in our library). ngspice and the
kit's PSP models at typ = mos_tt 1.20 V 25 C and slow = mos_ss 1.08 V 125 C.

Reproducibility: frequencies come from fixed grids and a fixed number of bisection steps,
and every figure is rounded to 3 significant digits, so the same ngspice on the same models
regenerates this file. `tests/test_dividers.py` re-simulates the claims (pass at the
claimed fmax / fmin, fail at the first failing point the search found).

## Method (the field's definitions)

- Input clock: an ideal pulse (20 ps edges) through two kit sg13g2_inv_4 on their own
  supply into the CLK pin; the same bench for every cell. Each output that leaves a cell
  is loaded by a kit sg13g2_inv_1 and 2 fF; feedback nets (dff QB -> D, dfrbp Q_N -> D)
  and the nets between chain cells (OUT0 -> CLK1, MODOUT1 -> MODIN0) carry only what they
  drive.
- Flip-flops are wired as a divide-by-2 in the deck (QB to D); a divide-by-2 cell divides
  by 2; a 2/3 cell divides by 3 when P = MODIN = 1 and by 2 otherwise; the chain is two
  apc_tspc23 (cell 1's MODOUT into cell 0's MODIN, cell 1's MODIN = 1), dividing by
  4 + P0 + 2 P1; sg13g2_dfrbp_1 is a divide-by-2 with Q_N to D and RESET_B high.
- Count: 8 settling input cycles (16 for the chain) are not judged; over the next
  N = 16 x ratio input cycles (16 output cycles) every divided output has exactly
  N / ratio rising VDD/2 crossings and exactly `ratio` CLK rises between any two of them;
  MODOUT of a 2/3 cell has N / ratio rising edges when MODIN = 1 and none when MODIN = 0.
- Swing: every output probed (the divided outputs and MODOUT; in the chain both cells'
  OUT and MODOUT) reaches >= 0.9 VDD and <= 0.1 VDD in every output period (between two
  rising VDD/2 crossings) at the output pin; an output that must hold (MODOUT when
  MODIN = 0) stays within one of those bands over the window.
- Model: every output probed, sampled at 0.95 T after each CLK rise of the window (just
  before the next rise; in the chain cell 1's outputs just before cell 1's next edge) and
  read against VDD/2, equals the cell's Icarus model there, cycle by cycle (see Model
  agreement below); the kit's flip-flop, whose model is a UDP, is not compared.
- fmax: the highest input frequency at which count, swing and model pass (one criterion:
  the same for the search, the re-simulated claims, the Monte Carlo yield and the
  sizing scripts); a 2/3 cell must pass
  in its /3 (P = MODIN = 1), /2 (P = 0, MODIN = 1) and MODIN = 0 modes, MODOUT included.
  The grid 0.5, 1, 2, ... 32 GHz, then 6 bisections of log f between the last passing
  point of the run from 0.5 GHz and the first failing one (1.1 %); the passing end,
  rounded down to 3 digits.
- fmin: the lowest input frequency at which the count passes and every dynamic node of the
  cell (the topology's `dynamic:` list, found in the extracted netlist by matching it to
  the topology), sampled 0.02 T before each CLK edge that reads it (rise or fall, as
  the topology says), is within 10 % of VDD of a rail. The grid 1 GHz, 100 MHz, ... 1 kHz,
  then 7 bisections (1.8 %) below the passing run; the passing end, rounded up. The
  lowest frequency tried is 1 kHz. Static cells (dfrbp_1) have no dynamic node: their fmin
  is bounded by the count alone.
- CLK -> out (a separate column, not part of fmax): VDD/2 at the CLK pin to VDD/2 at Q
  (OUT for a 2/3 cell), mean of rising and falling outputs over the window, at 2 GHz.
- Energy per input cycle: the cell's own supply energy over the judged window / N (=
  average supply power / f_in), at 2 GHz and at fmax. E_CLK: the energy the clock driver
  delivers into the CLK pin (VDD x the charge flowing in), per input cycle, not included
  in the former. 2/3 cells: the /3 mode's figures.
- Model agreement: Icarus (iverilog -g2012) runs the model apportion.views.verilog writes
  from the cell's topology with CLK rising at k x T; its state regs are set just before
  the first judged edge to the state the circuit settled into (read from the spice samples
  of the settling cycles); every output sampled at 0.95 T after each CLK rise (spice read
  against VDD/2) must then equal the model's, cycle by cycle. Part of the fmax criterion
  (above); the proofs below show it for every run, the chain grid per (P0, P1).
- Area: our cells the GDS prBoundary width x 5.04 um; sg13g2_dfrbp_1 its LEF SIZE
  (13.92 x 3.78 um).
- When ngspice aborts a run ("timestep too small"), the run is repeated with trapezoidal
  integration, then with gear and a 1e15 ohm shunt on every node (1.2 fA); the runs that
  needed it are listed at the end. A run that exceeds its time limit is a failed run: no
  other integration is tried after a time-out.
"""


BEFORE_RECORD = REPORT.with_name("dividers_before.json")


def _before():
    """fmax per cell and corner as drawn before the one layout engine (a committed record
    of an earlier run of this bench, reports/dividers_before.json), shown beside today's
    figures; the report is not written without it (a missing record is no '-')."""
    import json
    return json.loads(BEFORE_RECORD.read_text())["cells"]


def _before_note():
    import json
    return json.loads(BEFORE_RECORD.read_text())["what"] + "."


def report_text(m):
    """reports/dividers.md of a measurement of every cell and the chain: its rows
    (divider_rows.rows_of) written by divider_rows.report_text, the one writer of the
    report, whether every row is new or only some (write_divider_report)."""
    from . import divider_rows
    run = m.get("run") or runs.record("python: divider.measure (a run of this bench outside make)", "typ, slow")
    rep, chain = divider_rows.rows_of(m, REPORT_CELLS)
    rows = figures(m)["cells"]
    for cell in REPORT_CELLS:
        rows[cell]["report"] = rep[cell]
    return divider_rows.report_text(rows, chain, runs.line(run))


FIGURES = REPORT.with_suffix(".json")


def cell_figures(cells, build_dir=BUILD, kinds=("fmax",)):
    """reports/dividers.json's figures of `cells` only ({cell: row}, as figures() writes
    them): their fmax (and, if asked, fmin) searches and table runs, no proofs, chain or
    thesis runs (a cell's own view, e.g. a hard macro's datasheet, without the whole
    report)."""
    return figures(measure(build_dir, cells=tuple(cells), proofs=False, kinds=kinds),
                   cells=cells)["cells"]


def modout_duty(runs):
    """The larger MODOUT duty cycle (time above VDD/2 over the judged window) of a 14/15
    cell's runs (its modes, at one frequency), rounded to 4 digits."""
    return round(max(r.duty["modout"] for r in runs), 4)


def figures(m, cells=REPORT_CELLS):
    """The report's figures as plain data (reports/dividers.json): per cell and corner
    (typ, slow) fmax / fmin (rounded figure, the exact passing and first failing
    frequencies of the search, the benches failing there), energy per input cycle at 2 GHz
    and at fmax (fJ), E_CLK at 2 GHz (fJ), CLK -> out at 2 GHz (ps); the chain grid."""
    S = m["sweep"]
    out = {"cells": {}, "chain": {}, "run": m.get("run")}
    for cell in cells:
        row = {"area_um2": m["area"][cell]}
        for c in CORNERS:
            fig = {}
            for kind in ("fmax", "fmin"):
                r = S.get(f"{cell}/{c}/{kind}")
                if r is None:           # not searched (cell_figures)
                    continue
                fig[kind] = {"f": r["f"], "bound": r.get("bound"), "limit": r.get("limit"),
                             "text": (_fmax_text if kind == "fmax" else _fmin_text)(r),
                             "pass": r.get("pass"), "fail": r.get("fail"),
                             "failing": [w.split(":")[0] for w in r.get("why", [])],
                             # what fails at the first failing point: what holds the figure
                             "why": " / ".join(r.get("why", []))[:400]}
            runs = m["table"].get((cell, c, TABLE_FREQ))
            fig["ok_2ghz"] = bool(runs) and all(x.ok for x in runs)
            fig["energy_2ghz_fJ"] = _r3(runs[0].energy * 1e15) if runs else None
            fig["clk_energy_2ghz_fJ"] = _r3(runs[0].clk_energy * 1e15) if runs else None
            fig["clk_to_out_2ghz_ps"] = (_r3(runs[0].tcq * 1e12) if runs and not math.isnan(runs[0].tcq)
                                         else None)
            at = m["table"].get((cell, c, S[f"{cell}/{c}/fmax"]["f"]))
            fig["energy_fmax_fJ"] = _r3(at[0].energy * 1e15) if at else None
            fig["clk_to_out_fmax_ps"] = (_r3(at[0].tcq * 1e12) if at and not math.isnan(at[0].tcq)
                                         else None)
            one = m["table"].get((cell, c, ENERGY_FREQ))
            fig["energy_1ghz_fJ"] = _r3(one[0].energy * 1e15) if one else None
            at_pass = m["table"].get((cell, c, S[f"{cell}/{c}/fmax"].get("pass")))
            if at_pass and "modout" in at_pass[0].duty:
                # a 14/15: MODOUT's duty at fmax's exact passing point, both modes (what
                # tests/test_dividers.py re-simulates)
                fig["modout_duty"] = modout_duty(at_pass)
            row[_c(c)] = fig
        out["cells"][cell] = row
    for run, (agree, _) in m["chain_grid"]:
        key = f"{_c(run.corner)}/{run.freq:.6g}"
        out["chain"].setdefault(key, []).append(
            {"p0": run.bench.p, "p1": run.bench.p1, "count_ok": run.count_ok, "ok": run.ok,
             "model_agrees": agree, "why": run.why})
    # grid points (frequency, corner) from 100 MHz up where some ratio miscounts or misses
    # the swing
    out["chain_failures"] = sum(1 for runs in out["chain"].values() if not all(r["ok"] for r in runs))
    # which points and ratios fail, and how (what holds the chain target)
    out["chain_failures_why"] = "; ".join(
        f"{key.replace('/', ' ')} Hz P0={r['p0']} P1={r['p1']}: {', '.join(r['why'][:2])}"
        for key, runs in sorted(out["chain"].items()) for r in runs if not r["ok"])[:600]
    return out


def write_divider_report(build_dir=BUILD, path=REPORT, full=False, reuse=False, say=None):
    """Measure the rows whose inputs changed (apportion.inputs.divider, the chain's
    inputs.chain: every row when `full` or when the committed report has no rows) and
    write reports/dividers.md and .json from the rows, kept and new
    (divider_rows.report_text: the same bytes as a run of every row). Nothing changed:
    nothing is simulated and neither file is written. Returns {cells, chain, ...} as
    written (the .json's data). A full run is about 290 CPU-minutes (ngspice; README R10), spread over
    all usable cores. reuse: the cells already built and extracted in build_dir are kept
    (`make`, which has just built them). say(text): the progress lines."""
    import json
    from .. import inputs
    from . import divider_rows
    say = say or (lambda text: inputs.say("dividers", text))
    run = runs.record("make dividers" + (" FULL=1" if full else ""), "typ, slow")   # the tree it starts on
    build_dir = prepare(build_dir, reuse=reuse)
    path = Path(path)
    fig_path = path.with_suffix(".json")
    old = json.loads(fig_path.read_text()) if fig_path.exists() and not full else {}
    rows = dict(old.get("cells", {}))
    hashes = {c: inputs.divider(c, build_dir) for c in REPORT_CELLS}
    chain_hash = inputs.chain(build_dir)
    todo = tuple(c for c in REPORT_CELLS if full or c not in rows or "report" not in rows[c]
                 or rows[c].get("inputs") != hashes[c])
    do_chain = full or old.get("chain_inputs") != chain_hash or "chain_report" not in old
    say(f"{len(todo)} of {len(REPORT_CELLS)} cells to simulate"
        + (f" ({', '.join(todo)})" if todo else "")
        + (", and the two-cell chain" if do_chain else "; the chain kept"))
    if not todo and not do_chain:
        return old
    if len(todo) < len(REPORT_CELLS) or not do_chain:     # a partial run says which rows it made
        made = list(todo) + (["the two-cell chain"] if do_chain else [])
        run["note"] = (f"Simulated by it: {', '.join(made)}; the other rows kept from the "
                       "committed report (their inputs unchanged).")
    m = {**measure(build_dir, cells=todo, chain=do_chain, reuse=True, progress=say), "run": run}
    fresh = figures(m, cells=todo)
    rep, chain_rep = divider_rows.rows_of(m, todo)
    for cell in todo:
        rows[cell] = {**fresh["cells"][cell], "report": rep[cell], "inputs": hashes[cell]}
        say(f"{cell} done")
    out = {"cells": {c: rows[c] for c in REPORT_CELLS}, "run": run}
    if do_chain:
        out.update({k: fresh[k] for k in ("chain", "chain_failures", "chain_failures_why")},
                   chain_report=chain_rep, chain_inputs=chain_hash)
        say("the two-cell chain done")
    else:
        out.update({k: old[k] for k in ("chain", "chain_failures", "chain_failures_why",
                                        "chain_report", "chain_inputs")})
    say(f"{m['runs']} runs")
    path.write_text(divider_rows.report_text(out["cells"], out["chain_report"], runs.line(run)))
    fig_path.write_text(json.dumps(out, indent=1, sort_keys=True) + "\n")
    return out


def criterion():
    """The bench's criterion and search constants (what apportion.inputs.divider hashes
    beside the netlists and decks: a change to one of them changes every row)."""
    return {"HIGH": HIGH, "LOW": LOW, "RAIL": RAIL, "BEFORE": BEFORE, "SAMPLE": SAMPLE, "SETTLE": SETTLE,
            "CHAIN_SETTLE": CHAIN_SETTLE, "PERIODS": PERIODS, "CHAIN_PERIODS": CHAIN_PERIODS,
            "EDGE": EDGE, "POINTS": POINTS, "J_SETTLE": J_SETTLE, "J_PERIODS": J_PERIODS,
            "MIX_SETTLE": MIX_SETTLE, "MIX_PERIODS": MIX_PERIODS, "METHODS": list(METHODS),
            "FMAX_GRID": list(FMAX_GRID), "FMIN_GRID": list(FMIN_GRID), "STEPS": STEPS,
            "PROOF_FREQ": PROOF_FREQ, "CHAIN_FREQ": CHAIN_FREQ, "CHAIN_GRID": list(CHAIN_GRID),
            "TABLE_FREQ": TABLE_FREQ, "ENERGY_FREQ": ENERGY_FREQ, "THESIS_FREQ": THESIS_FREQ,
            "MODEL_KINDS": sorted(MODEL_KINDS), "before": _before()}


def parse_frequency(text):
    """'2.35 GHz' -> 2.35e9; anything else (a bound, '-') -> None."""
    parts = text.split()
    scale = {"GHz": 1e9, "MHz": 1e6, "kHz": 1e3, "Hz": 1.0}
    if len(parts) == 2 and parts[1] in scale:
        return float(parts[0]) * scale[parts[1]]
    return None


def read_report_table(path=REPORT):
    """The results table of reports/dividers.md: {cell: {column header: cell text}}."""
    lines = Path(path).read_text().splitlines()
    start = next(i for i, l in enumerate(lines) if l.startswith("| cell | area um2 |"))
    head = [h.strip() for h in lines[start].strip("|").split("|")]
    rows = {}
    for line in lines[start + 2:]:
        if not line.startswith("|"):
            break
        cells = [c.strip() for c in line.strip("|").split("|")]
        rows[cells[0]] = dict(zip(head, cells))
    return rows


def read_limits(path=REPORT):
    """The 'What fails at fmax / fmin' tables: {(cell, corner prefix, "fmax"|"fmin"):
    [names of the benches that fail at the first failing point]}."""
    out, kind = {}, None
    for line in Path(path).read_text().splitlines():
        if line.startswith("### What fails at"):
            kind = line.split()[4]
            continue
        if line.startswith("#"):
            kind = None
        if kind and line.startswith("| ") and not line.startswith("| cell"):
            cells = [c.strip() for c in line.strip("|").split("|")]
            if len(cells) == 5 and cells[4] not in ("-", "") and ":" in cells[4]:
                out[(cells[0], cells[1], kind)] = [w.split(":")[0].strip()
                                                   for w in cells[4].split(" / ")]
    return out
