"""What the characterization knows of a sequential (TSPC) cell, read from its topology.

machine(cell) reads the topology's Verilog `model`: the state registers, the clock
(`always @(posedge delayed_CLK)`), the next-state function of every register (its `<=`
assignment, `delayed_X` read as pin X) and the outputs, each a Liberty expression over
the registers from the model's gate primitives (`buf (Q, q)`, `not (QB, q)`; a hard
macro's `and (MODOUT, q1, nq2)` with `not (nq2, q2)`: q1 & !q2).
Registers of an `always @(negedge delayed_CLK)` block (the static 2/3 cell's modout_n <=
modout, its MODOUT retimed to the falling edge) are the machine's `falling` registers:
a rising edge (step) leaves them as they are, a falling edge (fall) loads them. A clock
cycle (cycle: a rising edge, then the falling one) takes the cell from one CLK-low state
to the next; the plans below walk cycles, so that a cell with only rising-edge registers
(fall changes nothing) is planned exactly as before. Every output is read from registers
of one edge: an output of falling registers changes after the CLK fall (its arcs are
falling_edge), and its windows in the decks start there.
Expressions are kept in Liberty syntax (! & | ^), so apportion.characterize.logic
evaluates them and the Liberty writer prints them with the registers renamed to the
ff variables (I<REG>, I<REG>N).

Every stimulus of the sequential decks is planned on this machine:
  arc_scenario       a start state and the data values before each of K clock cycles such
                     that every output rises once and falls once (K as small as possible)
  modes              per constant data vector, the cycle of states the cell settles into
                     (the clock energy is measured over one such cycle)
  constraint_scenario  for a data pin, a direction and setup/hold: a start state and the
                     other pins' values under which the value captured at the edge shows
                     at the outputs (the most outputs, then the most transitions)

The decks set the state before every trial (apportion.characterize.seqdeck): the nets
that hold it (STORAGE, per topology; dynamic while CLK is low) and every net the state
drives to a rail while CLK is low (static_values, a switch-level evaluation of the
topology) are held at their levels for a moment; match_nets finds those nets in the
extracted netlist by matching it device by device to the topology. A hard macro's flat
topology made of placed circuits (INSTANCES: apc_div1415's eight sdff) takes their storage
nets and FOLLOWS instance by instance. Liberty: ff groups
when each register's next state reads only pins and itself, else a statetable (OpenSTA
does not accept an ff group whose next_state names another ff's variable).
"""
import functools
import itertools
import re
from dataclasses import dataclass

from ..template import snap
from .logic import evaluate, inputs_of

# Per topology: register -> (net holding it while CLK is low, True if the net holds the
# register's complement). The TSPC stage-3 outputs: QB = !q in the flip-flop and the
# divide-by-2; QB1 and QB2 as they are in the 2/3 cell (MODOUT = !QB2 is static).
STORAGE = {
    "tspc_dff": {"q": ("QB", True)},
    "tspc_div2": {"q": ("QB", True)},
    "tspc_23": {"qb1": ("QB1", False), "qb2": ("QB2", False)},
    # the static flip-flop: q is the slave latch's node S (held by its keeper while CLK is low)
    "sdff": {"q": ("S", False)},
    # the static 2/3 cell: three of sdff's flip-flops (their slave nodes F<k>_S, as sdff's
    # q), and the falling register modout_n on F3_R, the node of the negative latch after
    # FF3 (sdff's master latch circuit, transparent while CLK is low: F3_R = F3_Y = F3_S
    # then, so every CLK-low state has modout_n = modout; held by its keeper while CLK is
    # high). The topology's `state:` line names the same nets (checked in machine()).
    "static_23": {"qb1": ("F1_S", False), "qb2": ("F2_S", False), "modout": ("F3_S", False),
                  "modout_n": ("F3_R", False)},
}
# Outputs that are stage-3 nodes themselves (held dynamically while CLK is low): they get
# the small load index (see clocked.py).
DYNAMIC_OUTPUTS = {"tspc_dff": ("QB",), "tspc_div2": (), "tspc_23": (), "sdff": (), "static_23": ()}
# Per topology: the shortest clock period of the sequential decks where T_MIN (1 ns,
# clocked.py) is too short. The static flip-flop divides by 2 up to 0.89 GHz at slow
# (design/static/README.md): at 1 ns the minimum-pulse-width reference (data changing
# T/4 before the edge) does not capture at slow.
MIN_PERIOD = {"sdff": 2e-9, "static_23": 2e-9}    # static_23: sdff's flip-flops
# Per topology: how far before the edge the setup search may go (its passing end) and the
# hold search (its failing end), where the flip-flop's own reach (constraint.py: S_POS
# scaled by the period floor, 0.6 ns; H_NEG, 0.3 ns) is too short. The 14/15's P passes
# its feedback gate (a rise through three pMOS in series) before F1's data inverter and
# ratioed master: a falling P's setup at typ lies beyond 0.84 ns, and a P changing 0.33
# ns before the edge is still not seen (hold below -0.33 ns). Within the 2 ns period floor.
# The 2/3 cell's falling MODIN charges n4 and A2 through the 0.24 um MP4M from where they
# sit after MODIN has been high a long time (n4 at its leakage level, seqdeck HOLD): at
# slow its setup lies beyond S_POS (apc_tspc23, fastest slews: margin 0.33 at 0.33 ns,
# -0.15 at 0.36 ns); its reach is half the 1 GHz period, the longest setup of a p-latch
# whose data can only act while CLK is low.
# The static 2/3 cell's P and MODIN pass the NAND MCB and the OAI21 before FF1's data
# inverter and ratioed master (as the 14/15's P its gates): at slow its falling P's setup
# lies beyond 0.83 ns (the bracket OBSERVE x its CLK -> OUT delay gave: "sf_p_00: never
# passes"); the 14/15's reach, within the 2 ns period floor.
SETUP_REACH = {"div_1415": 1.6e-9, "tspc_23": 0.5e-9, "static_23": 1.6e-9}
# Per topology: nets whose level another net states -> (that net, inverted, the CLK
# levels at which it holds), or a list of such for a net that follows one net at one
# CLK level and another at the other. A switch-level evaluation cannot settle a ratioed
# latch (its nMOS stack overpowers a keeper pMOS whose gate is the other, unknown, node): the static
# flip-flop's master follows D while CLK is low (M = D, MB = !D), and its slave's SB is
# !S at either level. Setting S alone is not enough: S switched to its level lifts SB
# above VDD through their coupling, and the 0.15 um keeper nMOS brings SB down only in
# a few hundred ps, after the setting switches have opened (S and SB then both near
# 1 V, the trial starting from no state; search4 of the typ setup, the first try).
# While CLK is high the static flip-flop's master holds what its slave passes on (M = S,
# MB = !S): the leakage operating points with CLK high otherwise settle a master either
# way, and one set against its slave drives it through the open slave pass (76.5 uW per
# such flip-flop at typ, the one state of apc_sdff and of each of the 14/15's eight).
FOLLOWS = {"sdff": {"M": [("D", False, (0,)), ("S", False, (1,))],
                    "MB": [("D", True, (0,)), ("S", True, (1,))],
                    "SB": ("S", True, (0, 1))}}


def _specs(spec):
    """A FOLLOWS entry as a list of (source net, inverted, CLK levels)."""
    return spec if isinstance(spec, list) else [spec]


def _renamed(follows, names):
    """FOLLOWS entries with their nets renamed (names: placed net -> this topology's net)."""
    return {names[n]: [(names[src], inv, levels) for src, inv, levels in _specs(spec)]
            for n, spec in follows.items()}


# The static 2/3 cell: sdff's FOLLOWS for each of its flip-flops (F<k>_M follows its D<k>,
# F<k>_MB its complement while CLK is low; F<k>_SB = !F<k>_S), and for the negative latch
# F3R (sdff's master latch: F3_R follows F3_Y while CLK is low, F3_RB = !F3_R at either
# level, as a slave's SB; while CLK is high F3_R is the falling register's storage net).
# While CLK is high each master holds what its slave passes on (sdff's, above).
FOLLOWS["static_23"] = {
    **{k: v for f, d in (("F1_", "D1"), ("F2_", "D2"), ("F3_", "D3"))
       for k, v in _renamed(FOLLOWS["sdff"], {"D": d, "M": f + "M", "MB": f + "MB", "S": f + "S",
                                              "SB": f + "SB"}).items()},
    "F3_R": ("F3_Y", False, (0,)), "F3_RB": ("F3_R", True, (0, 1))}

# Per topology made of another's circuits (a hard macro's flat topology): the placed
# circuit's topology and the device-name prefix of each instance (MF1_NMD is sdff's
# MNMD in F1). Its storage nets are the topology's `state:` nets, which must be the placed
# circuit's STORAGE nets; its FOLLOWS are the placed circuit's, net for net.
INSTANCES = {"div_1415": ("sdff", tuple(f"F{k}_" for k in range(1, 9)))}


class SequentialError(ValueError):
    """A sequential cell this package cannot plan stimuli for."""


@dataclass(frozen=True)
class Machine:
    cell: str
    clock: str
    regs: tuple              # register names, in model order (both edges)
    next_state: dict         # reg -> Liberty expression over data pins and registers
    outputs: dict            # output pin -> Liberty expression over the registers
    inputs: tuple            # data pins (inputs other than the clock), in port order
    storage: dict            # reg -> (net, inverted)
    dynamic: tuple           # outputs that are dynamic nodes
    min_period: float = 0.0  # s: the decks' clock period at least (MIN_PERIOD)
    setup_reach: float = 0.0  # s: the setup search's passing end at least (SETUP_REACH)
    falling: tuple = ()      # registers loaded on the falling clock edge (negedge block)

    def step(self, state, data):
        """The state after one rising clock edge (the falling registers kept)."""
        values = {**state, **data}
        return {r: state[r] if r in self.falling else evaluate(self.next_state[r], values)
                for r in self.regs}

    def fall(self, state, data):
        """The state after one falling clock edge: the falling registers loaded, the
        others kept (the state itself when there are no falling registers)."""
        if not self.falling:
            return state
        values = {**state, **data}
        return {r: evaluate(self.next_state[r], values) if r in self.falling else state[r]
                for r in self.regs}

    def cycle(self, state, data):
        """The state after one clock cycle from CLK low: a rising edge, then the falling
        one (data unchanged between them). step() when no register is falling."""
        return self.fall(self.step(state, data), data)

    def edge(self, output):
        """'fall' for an output of the falling registers (it changes after the CLK
        fall), else 'rise'."""
        return "fall" if output in self.fall_outputs else "rise"

    @property
    def fall_outputs(self):
        """Outputs read from falling registers, in output order."""
        return tuple(o for o, e in self.outputs.items()
                     if set(inputs_of(e)) & set(self.falling))

    @property
    def half_outputs(self):
        """Outputs that must settle within half a clock period: the dynamic nodes (which
        swing while CLK is high) and the falling-edge outputs (before the next rising
        edge); clocked.period gives them 2 x their settling time."""
        return tuple(o for o in self.outputs if o in self.dynamic or o in self.fall_outputs)

    def out(self, state):
        """Output pin values in a state."""
        return {o: evaluate(expr, state) for o, expr in self.outputs.items()}

    def states(self):
        """Every state, as dicts, in a fixed order."""
        return [dict(zip(self.regs, bits)) for bits in itertools.product((0, 1), repeat=len(self.regs))]

    def reachable(self, clock=None):
        """The states the cell keeps returning to, in the order of states(): the image of
        step() over every state and data vector, taken again until it stops shrinking. A
        state outside it (the 2/3 cell's QB1 = QB2 = 0) is left at the first edges after
        power-up and never entered again, so no timing test may start from it.
        With falling registers the edges alternate: the states with CLK high are step()'s
        image of those with CLK low, which are fall()'s image of those with CLK high,
        taken again until neither shrinks. clock=0: the CLK-low states (where every trial
        starts; the static 2/3 cell's modout_n = modout), 1: the CLK-high ones, None: both
        (closed under step() from the first and fall() from the second). Without falling
        registers the three are the same list."""
        low = self.states()
        while True:
            high = self._image(self.step, low)
            nxt = self._image(self.fall, high) if self.falling else high
            if nxt == low:
                break
            low = nxt
        if clock == 0:
            return low
        if clock == 1:
            return high
        return [s for s in self.states() if s in low or s in high]

    def _image(self, edge, states):
        image = [edge(s, d) for s in states for d in self.vectors()]
        return [s for s in self.states() if s in image]

    def vectors(self):
        """Every data vector, as dicts, in a fixed order."""
        return [dict(zip(self.inputs, bits)) for bits in itertools.product((0, 1), repeat=len(self.inputs))]


def ff_var(reg):
    return "I" + reg.upper()


def liberty_expr(m, expr):
    """A machine expression with the registers renamed to the Liberty ff variables."""
    return re.sub(r"[A-Za-z_]\w*", lambda t: ff_var(t.group(0)) if t.group(0) in m.regs else t.group(0), expr)


def _verilog_to_liberty(expr):
    expr = re.sub(r"\bdelayed_(\w+)", r"\1", expr)
    expr = expr.replace("~", "!").replace("&&", "&").replace("||", "|")
    return re.sub(r"1'b([01])", r"\1", " ".join(expr.split()))


def machine(cell):
    """The state machine of a sequential cell record (apportion.cells.Cell)."""
    if not cell.model:
        raise SequentialError(f"{cell.name}: no Verilog model in topology {cell.topology}")
    topo = cell.topology
    if topo not in STORAGE and topo not in INSTANCES:
        raise SequentialError(f"{cell.name}: topology {topo} has no storage nodes listed in "
                              "apportion.characterize.sequential.STORAGE")
    model = cell.model
    regs = tuple(n for decl in re.findall(r"^\s*reg\s+([^;]+);", model, re.M)
                 for n in (x.strip() for x in decl.split(",")) if n != "notifier")
    blocks = re.findall(r"always\s*@\s*\(\s*(posedge|negedge)\s+(\w+)\s*\)\s*"
                        r"(begin\b(.*?)\bend\b|([^;]*;))", model, re.S)
    if not any(edge == "posedge" for edge, *_ in blocks):
        raise SequentialError(f"{cell.name}: no `always @(posedge ...)` block in the model")
    clocks = {re.sub(r"^delayed_", "", sig) for _, sig, *_ in blocks}
    if len(clocks) != 1:
        raise SequentialError(f"{cell.name}: registers clocked by {sorted(clocks)}: one clock only")
    clock = clocks.pop()
    nxt, falling = {}, []
    for edge, _, _, block, single in blocks:
        for reg, expr in re.findall(r"(\w+)\s*<=\s*([^;]+);", block or single):
            if reg in nxt:
                raise SequentialError(f"{cell.name}: register {reg} assigned in two blocks")
            nxt[reg] = _verilog_to_liberty(expr)
            if edge == "negedge":
                falling.append(reg)
    if set(nxt) != set(regs):
        raise SequentialError(f"{cell.name}: registers {regs} but next-state assignments "
                              f"for {sorted(nxt)}")
    outputs = _gate_outputs(cell, model, regs)
    ports_out = [p for p, k in cell.ports.items() if k == "output"]
    if sorted(outputs) != sorted(ports_out):
        raise SequentialError(f"{cell.name}: model outputs {sorted(outputs)} != ports {ports_out}")
    inputs = tuple(p for p, k in cell.ports.items() if k == "input" and p != clock)
    if clock not in cell.ports:
        raise SequentialError(f"{cell.name}: clock {clock} is not a port")
    storage = STORAGE[topo] if topo in STORAGE else instance_storage(cell)
    if set(storage) != set(regs):
        raise SequentialError(f"{cell.name}: STORAGE lists {sorted(storage)}, model has {regs}")
    if falling:
        # a register of either edge stored where the topology's `state:` line says
        named = {r: n for r, (n, _) in storage.items()}
        if cell.state and dict(cell.state) != named:
            raise SequentialError(f"{cell.name}: STORAGE {named} != the topology's state {dict(cell.state)}")
        for o, e in outputs.items():
            read = set(inputs_of(e))
            if read & set(falling) and read - set(falling):
                raise SequentialError(f"{cell.name}: output {o} reads registers of both clock edges")
    base = INSTANCES[topo][0] if topo in INSTANCES else topo
    return Machine(cell=cell.name, clock=clock, regs=regs, next_state=nxt,
                   outputs={o: outputs[o] for o in ports_out}, inputs=inputs,
                   storage=storage, dynamic=DYNAMIC_OUTPUTS.get(topo, ()),
                   min_period=MIN_PERIOD.get(base, 0.0), setup_reach=SETUP_REACH.get(topo, 0.0),
                   falling=tuple(r for r in regs if r in falling))


GATES = {"buf": lambda a: a[0], "not": lambda a: f"!{a[0]}",
         "and": lambda a: " & ".join(a), "or": lambda a: " | ".join(a),
         "nand": lambda a: "!(" + " & ".join(a) + ")", "nor": lambda a: "!(" + " | ".join(a) + ")"}


def _gate_outputs(cell, model, regs):
    """Output pin -> Liberty expression over the registers, from the model's gate
    primitives (buf (Q, q); not (QB, q); and (MODOUT, q1, nq2); not (nq2, q2); ...)."""
    gates = {}
    for gate, args in re.findall(r"\b(buf|not|and|or|nand|nor)\s*\(([^;]*)\)\s*;", model):
        names = [a.strip() for a in args.split(",")]
        gates[names[0]] = (gate, names[1:])

    def expr(net, seen=()):
        if net in regs:
            return net
        if net not in gates or net in seen:
            raise SequentialError(f"{cell.name}: output net {net} is neither a register nor a gate's output")
        gate, ins = gates[net]
        terms = [expr(n, seen + (net,)) for n in ins]
        terms = [t if re.fullmatch(r"!?\w+", t) else f"({t})" for t in terms]
        return GATES[gate](terms)

    return {out: expr(out) for out, k in cell.ports.items() if k == "output" and out in gates}


@functools.lru_cache(maxsize=None)
def _placed_devices(topology):
    from ..cells import load_topology
    return tuple((name, d["d"], d["g"], d["s"]) for name, d in load_topology(topology)["devices"].items())


def instance_nets(cell, prefix):
    """The placed circuit's net -> this topology's net, for the instance whose devices
    carry `prefix` (device M<prefix>X is the placed topology's MX)."""
    out = {}
    for name, *dgs in _placed_devices(INSTANCES[cell.topology][0]):
        d = dict(zip("dgs", dgs))
        mine = cell.device("M" + prefix + name[1:])
        for a, b in ((d["d"], mine.d), (d["g"], mine.g), (d["s"], mine.s)):
            if out.setdefault(a, b) != b:
                raise SequentialError(f"{cell.name}: {prefix} net {a} is both {out[a]} and {b}")
    return out


def instance_storage(cell):
    """reg -> (net, inverted) of a topology made of placed circuits: its `state:` nets,
    each the storage net of one instance."""
    base = INSTANCES[cell.topology][0]
    nets = {}
    for prefix in INSTANCES[cell.topology][1]:
        names = instance_nets(cell, prefix)
        for net, inv in STORAGE[base].values():
            nets[names[net]] = inv
    storage = {}
    for reg, net in (cell.state or {}).items():
        if net not in nets:
            raise SequentialError(f"{cell.name}: state {reg} on {net}, not a storage net of a "
                                  f"placed {base}")
        storage[reg] = (net, nets[net])
    return storage


def followers(cell):
    """FOLLOWS of a topology, or of the circuits it places, renamed to its nets."""
    if cell.topology not in INSTANCES:
        return FOLLOWS.get(cell.topology, {})
    base, prefixes = INSTANCES[cell.topology]
    out = {}
    for prefix in prefixes:
        out.update(_renamed(FOLLOWS.get(base, {}), instance_nets(cell, prefix)))
    return out


def statetable(m):
    """A Liberty statetable of the machine, for cells whose registers read each other
    (an ff group's next_state may name only pins and its own variables):
    {"inputs": [clock, data pins], "nodes": [ff variables], "rows": ["R L H : L H L : H L L",
    ...]}, one row per data vector and state, and a last row for no rising edge.

    With falling registers: the rising edge's rows (R, each data vector and state: the
    rising registers' next values, N for the falling ones), the falling edge's (F, each
    state, and each data vector where a falling register reads a data pin, else `-`: the
    falling registers' next values, N for the others), and two rows for no edge (CLK L
    and H, nothing changes). The no-edge rows are levels, not `~R`: `~R` would include
    the falling edge, which the F rows define. A statetable rather than ff groups: an ff
    group takes one clocked_on for all of its state, and the falling register's next
    state (modout_n <= modout) reads another register, which OpenSTA refuses in an ff's
    next_state (test_opensta_check_fails_on_damage); OpenSTA reads the R/F/L/H rows of
    one table without a warning (tests/test_characterize_seq.py)."""
    def lv(v):
        return "H" if v else "L"

    def row(clk, data, state, nxt):
        return (" ".join([clk] + [lv(data[p]) if data else "-" for p in m.inputs]) + " : "
                + " ".join(lv(state[r]) for r in m.regs) + " : "
                + " ".join(nxt[r] if isinstance(nxt[r], str) else lv(nxt[r]) for r in m.regs))
    rows = []
    for data in m.vectors():
        for state in m.states():
            nxt = m.step(state, data)
            rows.append(row("R", data, state, {r: "N" if r in m.falling else nxt[r] for r in m.regs}))
    if not m.falling:
        rows.append(" ".join(["~R"] + ["-"] * len(m.inputs)) + " : " + " ".join("-" for _ in m.regs)
                    + " : " + " ".join("N" for _ in m.regs))
    else:
        reads = {p for r in m.falling for p in inputs_of(m.next_state[r])}
        for data in (m.vectors() if reads & set(m.inputs) else [None]):
            for state in m.states():
                nxt = m.fall(state, data or {})
                rows.append(row("F", data, state, {r: nxt[r] if r in m.falling else "N" for r in m.regs}))
        for clk in ("L", "H"):
            rows.append(" ".join([clk] + ["-"] * len(m.inputs)) + " : " + " ".join("-" for _ in m.regs)
                        + " : " + " ".join("N" for _ in m.regs))
    return {"inputs": [m.clock] + list(m.inputs), "nodes": [ff_var(r) for r in m.regs],
            "rows": rows}


def needs_statetable(m):
    """True when a register's next state reads another register, or the machine has
    falling registers (ff groups would need a clocked_on of their own; see statetable)."""
    return bool(m.falling) or any(
        set(inputs_of(m.next_state[r])) & (set(m.regs) - {r}) for r in m.regs)


def is_sequential(cell):
    return bool(getattr(cell, "sequential", ""))


# --- stimulus plans -------------------------------------------------------------------

def _events(m, state, data_seq):
    """Output events of a sequence of clock cycles: [(cycle index, output, 'rise'|'fall')]
    and the states after each cycle (CLK low again; with falling registers an output of
    theirs changes at the cycle's falling edge, m.edge)."""
    events, states = [], []
    for k, data in enumerate(data_seq):
        new = m.cycle(state, data)
        before, after = m.out(state), m.out(new)
        for o in m.outputs:
            if before[o] != after[o]:
                events.append((k, o, "rise" if after[o] else "fall"))
        states.append(new)
        state = new
    return events, states


def arc_scenario(m, max_edges=4):
    """The shortest sequence of clock cycles (a rising edge, and with falling registers
    the falling edge after it) in which every output rises once and falls once (fewest
    data changes, then a steady-state start: see the key below).

    Returns {"state": start state, "data": [data vector before each rising edge], "states":
    [state after each cycle], "events": {(output, dir): cycle index}} (first event of each;
    at the cycle's rising edge, or at its falling one for m.fall_outputs)."""
    steady = {(tuple(md["data"].items()), tuple(s.items())) for md in modes(m) for s in md["cycle"]}
    for k in range(1, max_edges + 1):
        best = None
        for state in m.states():
            for seq in itertools.product(m.vectors(), repeat=k):
                events, states = _events(m, state, seq)
                kinds = {(o, d) for _, o, d in events}
                if len(kinds) < 2 * len(m.outputs):
                    continue
                # Fewest data changes; then a start state the cell reaches in steady
                # operation with the first data vector.
                key = (sum(seq[i] != seq[i - 1] for i in range(1, k)),
                       (tuple(seq[0].items()), tuple(state.items())) not in steady)
                if best is None or key < best[0]:
                    first = {}
                    for e, o, d in events:
                        first.setdefault((o, d), e)
                    best = (key, {"state": state, "data": list(seq), "states": states,
                                      "events": first})
        if best:
            return best[1]
    raise SequentialError(f"{m.cell}: no sequence of {max_edges} edges moves every output both ways")


def modes(m):
    """Per constant data vector, the cycle of states the machine settles into from the
    all-zero state: [{"data": vector, "cycle": [state, ...]}] (cycle[0] first reached;
    states with CLK low, one clock cycle apart: Machine.cycle)."""
    out = []
    for data in m.vectors():
        seen, state = [], {r: 0 for r in m.regs}
        while state not in seen:
            seen.append(state)
            state = m.cycle(state, data)
        out.append({"data": data, "cycle": seen[seen.index(state):]})
    return out


def constraint_scenario(m, pin, direction, kind):
    """Start state and data for a setup (kind 'setup') or hold ('hold') test of `pin`
    changing in `direction` ('rise': 0 -> 1) around one rising edge.

    Setup: the pin takes its new value before the edge, which must be captured. Hold: it
    keeps its old value through the edge, which must be captured, and changes after it.
    Chosen, among the states the cell returns to with CLK low (Machine.reachable): the state and other
    data under which the most outputs differ between the two captures, then the most output transitions in the capture that must happen, then
    the first in order. A capture is judged after the clock cycle (Machine.cycle): an
    output of a falling register (the static 2/3 cell's MODOUT) shows it after the CLK
    fall that follows the edge. Returns {"state", "data" (old values), "new", "expect"
    (state after the cycle), "outputs_before", "outputs_after"}."""
    old, new = (0, 1) if direction == "rise" else (1, 0)
    best = None
    for state in m.reachable(clock=0):
        for data in m.vectors():
            if data[pin] != old:
                continue
            after_old = m.cycle(state, data)
            after_new = m.cycle(state, {**data, pin: new})
            o_old, o_new, o_before = m.out(after_old), m.out(after_new), m.out(state)
            differ = sum(o_old[o] != o_new[o] for o in m.outputs)
            if not differ:
                continue
            want = after_new if kind == "setup" else after_old
            o_want = m.out(want)
            moves = sum(o_want[o] != o_before[o] for o in m.outputs)
            key = (-differ, -moves)
            if best is None or key < best[0]:
                best = (key, {"state": state, "data": data, "new": new, "expect": want,
                              "outputs_before": o_before, "outputs_after": o_want})
    if best is None:
        raise SequentialError(f"{m.cell}: {pin} never changes what an edge captures")
    return best[1]


# --- storage nets in the extracted netlist ------------------------------------------------

MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}


def match_nets(cell, net):
    """Topology net -> extracted node name, by matching devices one to one (type, finger
    width, gate net, source/drain nets either way round; a device of nf fingers as nf
    devices); ports map to themselves.
    Raises SequentialError when no consistent matching exists."""
    # a device of nf fingers is nf devices of the extracted netlist (one per finger, each
    # of the finger's width), all on the device's nets
    topo = [(d.type, snap(cell.roles[d.role]["w"]), d.d, d.g, d.s) for d in cell.devices
            for _ in range(cell.roles[d.role].get("nf", 1))]
    ext = [(MODELS.get(x.model), snap(x.w), x.d, x.g, x.s) for x in net.devices]
    if len(topo) != len(ext):
        raise SequentialError(f"{cell.name}: {len(topo)} devices in the topology, "
                              f"{len(ext)} extracted (placed cells have one finger each)")
    fwd = {p: p for p in cell.ports if p in net.ports}
    rev = dict(fwd)
    used = [False] * len(ext)

    def bind(a, b, undo):
        if a in fwd:
            return fwd[a] == b
        if b in rev:
            return False
        fwd[a], rev[b] = b, a
        undo.append(a)
        return True

    def unbind(undo):
        for a in undo:
            del rev[fwd.pop(a)]

    def known(t):
        return sum(n in fwd for n in (t[2], t[3], t[4]))

    def solve(todo):
        if not todo:
            return True
        i = max(todo, key=lambda k: (known(topo[k]), -k))
        t = topo[i]
        rest = [k for k in todo if k != i]
        for j, e in enumerate(ext):
            if used[j] or e[0] != t[0] or e[1] != t[1]:
                continue
            for d, s in ((e[2], e[4]), (e[4], e[2])):
                undo = []
                if bind(t[3], e[3], undo) and bind(t[2], d, undo) and bind(t[4], s, undo):
                    used[j] = True
                    if solve(rest):
                        return True
                    used[j] = False
                unbind(undo)
        return False

    if not solve(list(range(len(topo)))):
        raise SequentialError(f"{cell.name}: the extracted netlist does not match the topology")
    return dict(fwd)


def storage_nodes(cell, net, m):
    """reg -> (node name inside the subcircuit, inverted) for the .ic of the decks."""
    names = match_nets(cell, net)
    return {r: (names[n], inv) for r, (n, inv) in m.storage.items()}


def stage2_nets(cell, m):
    """Storage net -> the net at the gate of the pmos that pulls it up from VDD (the
    precharged stage-2 node of a TSPC stage 3, which is its complement while CLK is high)."""
    out = {}
    for reg, (net, inv) in m.storage.items():
        for d in cell.devices:
            if d.type == "pmos" and {d.d, d.s} == {"VDD", net} and d.g != m.clock:
                out[net] = d.g
    return out


def static_values(cell, m, state, data, clock=0):
    """Topology nets that are driven to a rail with CLK low (or, clock=1, high: then the
    stage-2 nodes are taken as their stage-3 outputs' complements), in `state` with `data`:
    {net: 0|1}. Switch-level: a net is 1 when a chain of pmos that are surely on joins it
    to VDD and no chain of devices that may be on joins it to VSS (and the other way
    round for 0); a device is surely on when its gate's value is known (nmos 1, pmos
    0), and may be on unless its gate's value is known to turn it off. The storage nets
    take the state. Repeated until nothing changes; nets left out (floating stack nodes,
    nets between conducting chains) are not returned. Nets FOLLOWS lists take the level of
    the net they follow once that is known."""
    val = {"VDD": 1, "VSS": 0, m.clock: clock, **data}
    for reg, (net, inv) in m.storage.items():
        val[net] = state[reg] ^ inv
    if clock:       # stage 3 transparent: each stage-2 node is its output's complement
        for net, b2 in stage2_nets(cell, m).items():
            val[b2] = 1 - val[net]
    devs = [(d.type, d.d, d.g, d.s) for d in cell.devices]
    # net -> [(type, gate, net on the other side)]: a hard macro's 208 devices are
    # searched from every net in 1024 (state, data, CLK) cases
    across = {}
    for t, dd, g, s in devs:
        across.setdefault(dd, []).append((t, g, s))
        if s != dd:
            across.setdefault(s, []).append((t, g, dd))

    def reach(start, rail, ok):
        seen, todo = {start}, [start]
        while todo:
            n = todo.pop()
            if n == rail:
                return True
            if n in ("VDD", "VSS"):
                continue
            for t, g, other in across.get(n, ()):
                if ok(t, g) and other not in seen:
                    seen.add(other)
                    todo.append(other)
        return False

    def sure(t, g):
        return g in val and val[g] == (1 if t == "nmos" else 0)

    def maybe(t, g):
        return g not in val or val[g] == (1 if t == "nmos" else 0)

    nets = sorted({n for _, dd, g, s in devs for n in (dd, g, s)} - {"VDD", "VSS"})
    follows = {n: (src, inv) for n, spec in followers(cell).items()
               for src, inv, levels in _specs(spec)
               if clock in levels}
    changed = True
    while changed:
        changed = False
        for n, (src, inv) in follows.items():
            if n not in val and src in val:
                val[n], changed = val[src] ^ inv, True
        for n in nets:
            if n in val:
                continue
            up = reach(n, "VDD", lambda t, g: t == "pmos" and sure(t, g))
            down = reach(n, "VSS", lambda t, g: t == "nmos" and sure(t, g))
            if up and not reach(n, "VSS", maybe):
                val[n], changed = 1, True
            elif down and not reach(n, "VDD", maybe):
                val[n], changed = 0, True
    ports = set(cell.ports)
    return {n: v for n, v in val.items() if n not in ports or n in {s for s, _ in m.storage.values()}}
