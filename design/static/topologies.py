"""Write the static divider topologies (topologies/sdff.yaml, static_23.yaml,
div_1415.yaml) from one flip-flop block, so that the three circuits share it device for
device. Run from the repository root: `.venv/bin/python design/static/topologies.py`;
the YAML files it writes are committed and are what every stage reads.

The flip-flop (thesis *Design of Low power Dividers for a Bluetooth Frequency
Synthesizer*, 3.2.1-3.2.2, lines 363-386): a negative latch (master,
transparent while CLK = 0) into a positive latch (slave, transparent while CLK = 1).
Each latch is two cross-coupled inverters (the keeper) written through two nMOS pass
transistors (pass_latch; Figure 3.12's "threshold drop due to nMOS pass transistor"), and
the keeper's two nMOS share a foot clocked by the opposite phase, so the keeper holds only
in the half cycle in which the latch is opaque. Every clocked device is an nMOS (CLK or
its local inverse CLKB); no pMOS sees the clock. `latch` (the node pair pulled down by a
data nMOS on each side over one clocked foot) is the earlier flip-flop's latch, kept for
apc_static23's MODOUT retiming latch, whose inputs are a slave's nodes (gates only, so it
loads them with no pass transistor).
"""
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
TOPO = ROOT / "topologies"


def dev(out, name, kind, role, d, g, s):
    out[name] = {"type": kind, "role": role, "d": d, "g": g, "s": s}


def inv(out, name, role, y, a, p=""):
    dev(out, f"M{p}N{name}", "nmos", f"n{role}", y, a, "VSS")
    dev(out, f"M{p}P{name}", "pmos", f"p{role}", y, a, "VDD")


def latch(out, p, which, d, db, clk_data, clk_keep, node, nodeb):
    """One latch: node <- d, nodeb <- !d while clk_data = 1; held by the keeper while
    clk_keep = 1. `which` is m (master) or s (slave): the role prefix."""
    x, k = f"{p}{which.upper()}X", f"{p}{which.upper()}K"
    dev(out, f"M{p}N{which.upper()}D", "nmos", f"n{which}d", nodeb, d, x)
    dev(out, f"M{p}N{which.upper()}DB", "nmos", f"n{which}d", node, db, x)
    dev(out, f"M{p}N{which.upper()}C", "nmos", f"n{which}c", x, clk_data, "VSS")
    dev(out, f"M{p}P{which.upper()}K", "pmos", f"p{which}k", node, nodeb, "VDD")
    dev(out, f"M{p}P{which.upper()}KB", "pmos", f"p{which}k", nodeb, node, "VDD")
    dev(out, f"M{p}N{which.upper()}K", "nmos", f"n{which}k", node, nodeb, k)
    dev(out, f"M{p}N{which.upper()}KB", "nmos", f"n{which}k", nodeb, node, k)
    dev(out, f"M{p}N{which.upper()}F", "nmos", f"n{which}f", k, clk_keep, "VSS")


def pass_latch(out, p, which, d, db, clk_data, clk_keep, node, nodeb):
    """One latch of nMOS pass transistors (thesis 3.2.1, lines 377-379: "threshold drop
    due to nMOS pass transistor ... QB can go low easily, then node Q can be pulled up
    through MP of clocked keeper"): node <- d and nodeb <- db, each through one nMOS
    (gate clk_data) while clk_data = 1: the low side is pulled to 0, the high side to
    VDD - Vt, and the keeper pMOS completes it. Held by the keeper (cross-coupled
    inverters, their nMOS on one foot clocked by clk_keep) while clk_keep = 1.
    `which` is m (master) or s (slave): the role prefix."""
    w, k = which.upper(), f"{p}{which.upper()}K"
    dev(out, f"M{p}N{w}P", "nmos", f"n{which}p", node, clk_data, d)
    dev(out, f"M{p}N{w}PB", "nmos", f"n{which}p", nodeb, clk_data, db)
    dev(out, f"M{p}P{w}K", "pmos", f"p{which}k", node, nodeb, "VDD")
    dev(out, f"M{p}P{w}KB", "pmos", f"p{which}k", nodeb, node, "VDD")
    dev(out, f"M{p}N{w}K", "nmos", f"n{which}k", node, nodeb, k)
    dev(out, f"M{p}N{w}KB", "nmos", f"n{which}k", nodeb, node, k)
    dev(out, f"M{p}N{w}F", "nmos", f"n{which}f", k, clk_keep, "VSS")


def flop_core(out, p, d, db, s, sb, clkb="CLKB"):
    """Master-slave pair: s <- d at the rising CLK edge (sb = !s); clkb = !CLK.
    Master: pass latch from d/db (d and db are driven by gates: the D pin's driver and
    the data inverter, or the 2/3 cell's logic gates). Slave: pass latch from X = !MB and
    XB = !M (two inverters, role x), so that the slave, when it opens, is driven by
    inverters and never back-drives the master's keeper through its pass nMOS."""
    m, mb = f"{p}M", f"{p}MB"
    pass_latch(out, p, "m", d, db, clkb, "CLK", m, mb)
    inv(out, "XM", "x", f"{p}XB", m, p)
    inv(out, "XMB", "x", f"{p}X", mb, p)
    pass_latch(out, p, "s", f"{p}X", f"{p}XB", "CLK", clkb, s, sb)


def sdff_devices(out, p="", d="D", q="Q", qb="QB", clock=True):
    """The library flip-flop: clock inverter, D inverter, core, Q and QB inverters."""
    if clock:
        inv(out, "CK", "ck", f"{p}CLKB", "CLK", p)
    inv(out, "DI", "di", f"{p}DB", d, p)
    flop_core(out, p, d, f"{p}DB", f"{p}S", f"{p}SB", f"{p}CLKB")
    inv(out, "Q", "q", q, f"{p}SB", p)
    inv(out, "QB", "q", qb, f"{p}S", p)


def dump(path, header, body, devices, tail):
    lines = [f"# {l}" if l else "#" for l in header.strip().splitlines()]
    lines.append(body.strip())
    lines.append("devices:")
    for name, d in devices.items():
        lines.append(f"  {name}: {{type: {d['type']}, role: {d['role']}, d: {d['d']}, "
                     f"g: {d['g']}, s: {d['s']}}}")
    lines.append(tail.strip())
    path.write_text("\n".join(lines) + "\n")


# --------------------------------------------------------------------------- sdff

SDFF_HEAD = """
Static positive-edge D flip-flop with nMOS-only clocking (thesis *Design of Low power
Dividers for a Bluetooth Frequency Synthesizer*, 3.2.1 latch, Figures 3.11-3.12, lines
363-379; 3.2.2 flip-flop, Figure 3.13, lines 380-386), written by
design/static/topologies.py (edit there, not here).
CLKB = !CLK (MPCK/MNCK); DB = !D (MPDI/MNDI).
Master latch M/MB, transparent while CLK = 0: M <- D and MB <- DB through the pass nMOS
MNMP/MNMPB (gate CLKB): the low side is pulled to 0, the high side to VDD - Vt and
completed by the keeper pMOS (line 379: "QB can go low easily, then node Q can be pulled
up through MP of clocked keeper"); the keeper (cross-coupled MPMK/MNMK pairs) holds M/MB
through its foot MNMF (gate CLK), i.e. its nMOS only while the latch is opaque.
X = !MB, XB = !M (MNXMB/MPXMB, MNXM/MPXM): the slave is driven by these inverters, so that
its pass nMOS never back-drive the master's keeper.
Slave latch S/SB, transparent while CLK = 1: S <- X, SB <- XB through MNSP/MNSPB (gate
CLK); keeper foot MNSF (gate CLKB).
S = D sampled at the rising CLK edge; Q = !SB, QB = !S (output inverters).
Every node is driven or held by a keeper in both clock phases: no dynamic node.
The D pin reaches the master's pass nMOS (a diffusion) as well as the data inverter's gate.
A divide-by-2 is this cell with QB wired to D.
"""
SDFF_BODY = """
ports: {CLK: input, D: input, Q: output, QB: output, VDD: power, VSS: ground}
function: {}
sequential: "rising-edge D flip-flop: on CLK rise Q <- D, QB <- !D; static (every node held in both CLK phases)"
dynamic: {}
state: {q: S}
"""
SDFF_TAIL = """
# Placement is the layout engine's, with no `critical` nets: marking the latch nodes
# critical widens the column pitch (0.48 um) and lengthens every other net; drawn and
# extracted without it the cell is 18.24 um wide (20.64) and as fast
# (design/static/README.md, "Drawn and extracted").
# Verilog model (apportion/views/verilog.py puts it in the module as written).
model: |
  reg notifier;
  wire delayed_D, delayed_CLK;
  reg q;
  always @(posedge delayed_CLK) q <= delayed_D;
  always @(notifier) q <= 1'bx;
  buf (Q, q);
  not (QB, q);
timing: |
  (posedge CLK => (Q : D)) = (0.0,0.0);
  (posedge CLK => (QB : D)) = (0.0,0.0);
  $setuphold (posedge CLK, posedge D, 0.0, 0.0, notifier,,, delayed_CLK, delayed_D);
  $setuphold (posedge CLK, negedge D, 0.0, 0.0, notifier,,, delayed_CLK, delayed_D);
  $width (posedge CLK, 0.0, 0, notifier);
  $width (negedge CLK, 0.0, 0, notifier);
"""

# --------------------------------------------------------------------------- static 2/3

S23_HEAD = """
Static 2/3 divider cell with end-of-cycle logic (thesis *Design of Low power Dividers
for a Bluetooth Frequency Synthesizer*, 3.3, Figure 3.14, lines 387-395; chain principle
2.3, lines 246-262), written by design/static/topologies.py (edit there, not here).
Same pins and the same state machine as apc_tspc23 (topology tspc_23; MODOUT half a CLK
period later, see below), so the two stack in one ripple chain.
Three flip-flops of the apc_sdff circuit (master-slave pass latches, nMOS-only clocking,
keepers) share one clock inverter (CLKB). State: qb1 = F1_S, qb2 = F2_S, modout = F3_S.
Prescaler logic: FF1 takes D1 = !(qb1 & (qb2 | MCB)) (OAI21; = !qb1 | (qb1 & !qb2 & MC)):
  it toggles (divide by 2) and, when MC = P & MODIN = 1 in state (qb1, qb2) = (1, 0),
  stays high one more CLK period (the swallow: divide by 3).
End-of-cycle logic: FF2 takes D2 = qb1 & !qb2 = NOR(!qb1, qb2) (the end-of-cycle state);
  FF3 reclocks MODIN on the same edge: D3 = D2 & MODIN (NAND2 D3B, inverted by FF3's data
  inverter), so MODOUT is high for exactly one CLK period per OUT period when MODIN = 1.
  MC = P & MODIN (NAND2 MCB, used inverted by the OAI21).
MODOUT leaves through a negative latch (F3R_, transparent while CLK = 0, the masters'
  pass latch, written from F3_Y = !F3_SB and F3_YB = !F3_S): it changes on the falling
  CLK edge, half a CLK period after FF3. Why: in a chain this cell is clocked by the OUT of the cell before it, and MODOUT is that cell's
  MODIN. apc_tspc23's end-of-cycle and swallow stages evaluate MODIN throughout its
  CLK-high phase after an edge with A2 = 1 (its /2 OUT-rise edge), the very phase in
  which this cell's clock rises: a MODOUT that changed on that rising edge reached
  apc_tspc23 inside the window and made it pulse MODOUT twice (ngspice, the mixed chain
  at 700 MHz typ, recorded in ebdab1d; the model once). Retimed, MODOUT changes after
  this cell's CLK falls, an edge of the TSPC cell with A2 = 0, and still a TSPC input
  period before the edge that reads it.
OUT = !qb1 and MODOUT = modout_n through output inverters (F1_S, F3_RB into them).
The gates read the states through inverters next to the flip-flops (A1 = !F1_SB = qb1,
A1B = !F1_S, A2 = !F2_SB = qb2): a latch node drives no gate across the cell.
"""
S23_BODY = """
ports: {CLK: input, P: input, MODIN: input, OUT: output, MODOUT: output, VDD: power, VSS: ground}
function: {}
sequential: "OUT = CLK / 3 when P & MODIN (one swallowed CLK period per OUT cycle), else CLK / 2; MODOUT = MODIN registered, high one CLK period per OUT cycle, changing on the falling CLK edge; static"
dynamic: {}
state: {qb1: F1_S, qb2: F2_S, modout: F3_S, modout_n: F3_R}
"""


def static23_devices():
    out = {}
    inv(out, "CK", "ck", "CLKB", "CLK")
    # MCB = NAND(P, MODIN)
    dev(out, "MNAP", "nmos", "nna", "MCB", "P", "na1")
    dev(out, "MNAM", "nmos", "nna", "na1", "MODIN", "VSS")
    dev(out, "MPAP", "pmos", "pna", "MCB", "P", "VDD")
    dev(out, "MPAM", "pmos", "pna", "MCB", "MODIN", "VDD")
    # D1 = !(qb1 & (qb2 | MCB))  (OAI21), on the buffered states A1 = qb1, A2 = qb2
    dev(out, "MNO1", "nmos", "noa", "D1", "A1", "o1")
    dev(out, "MNO2", "nmos", "noa", "o1", "A2", "VSS")
    dev(out, "MNO3", "nmos", "noa", "o1", "MCB", "VSS")
    dev(out, "MPO1", "pmos", "poa", "D1", "A1", "VDD")
    dev(out, "MPO2", "pmos", "poa", "D1", "A2", "o2")
    dev(out, "MPO3", "pmos", "poa", "o2", "MCB", "VDD")
    inv(out, "F1DI", "di", "F1_DB", "D1")
    flop_core(out, "F1_", "D1", "F1_DB", "F1_S", "F1_SB")
    # the slave's nodes drive only inverters next to them (the gates' wires and their
    # coupling stay off the latch nodes, whose high side a 0.15 um keeper pMOS holds)
    inv(out, "Q1", "q", "A1", "F1_SB")
    inv(out, "OUT", "out", "OUT", "F1_S")
    inv(out, "Q1B", "q", "A1B", "F1_S")
    # D2 = NOR(!qb1, qb2) = qb1 & !qb2
    dev(out, "MNR1", "nmos", "nnr", "D2", "A1B", "VSS")
    dev(out, "MNR2", "nmos", "nnr", "D2", "A2", "VSS")
    dev(out, "MPR1", "pmos", "pnr", "r1", "A1B", "VDD")
    dev(out, "MPR2", "pmos", "pnr", "D2", "A2", "r1")
    inv(out, "F2DI", "di", "F2_DB", "D2")
    flop_core(out, "F2_", "D2", "F2_DB", "F2_S", "F2_SB")
    inv(out, "Q2", "q", "A2", "F2_SB")
    # D3 = D2 & MODIN: NAND2 gives D3B, FF3's data inverter gives D3
    dev(out, "MNE2", "nmos", "nne", "D3B", "D2", "e1")
    dev(out, "MNEM", "nmos", "nne", "e1", "MODIN", "VSS")
    dev(out, "MPE2", "pmos", "pne", "D3B", "D2", "VDD")
    dev(out, "MPEM", "pmos", "pne", "D3B", "MODIN", "VDD")
    inv(out, "F3DI", "di", "D3", "D3B")
    flop_core(out, "F3_", "D3", "D3B", "F3_S", "F3_SB")
    # MODOUT retimed to the falling CLK edge by a negative latch (the masters' pass
    # latch), written from two inverters on FF3's slave nodes (F3_Y = modout)
    inv(out, "Y", "x", "F3_Y", "F3_SB")
    inv(out, "YB", "x", "F3_YB", "F3_S")
    pass_latch(out, "F3R_", "m", "F3_Y", "F3_YB", "CLKB", "CLK", "F3_R", "F3_RB")
    inv(out, "MOD", "out", "MODOUT", "F3_RB")
    return out


S23_TAIL = """
# Verilog model: apc_tspc23's state machine (topology tspc_23), from the circuit: on a
# rising CLK edge FF1 takes !qb1 | (qb1 & !qb2 & P & MODIN), FF2 takes qb1 & !qb2, FF3
# takes qb1 & !qb2 & MODIN; MODOUT is FF3 passed on at the falling edge (modout_n).
model: |
  reg notifier;
  wire delayed_CLK, delayed_P, delayed_MODIN;
  reg qb1, qb2, modout, modout_n;
  always @(posedge delayed_CLK) begin
    qb1 <= !qb1 | (qb1 & !qb2 & delayed_P & delayed_MODIN);
    qb2 <= qb1 & !qb2;
    modout <= qb1 & !qb2 & delayed_MODIN;
  end
  always @(negedge delayed_CLK) modout_n <= modout;
  always @(notifier) begin
    qb1 <= 1'bx;
    qb2 <= 1'bx;
    modout <= 1'bx;
    modout_n <= 1'bx;
  end
  not (OUT, qb1);
  buf (MODOUT, modout_n);
timing: |
  (posedge CLK => (OUT : CLK)) = (0.0,0.0);
  (negedge CLK => (MODOUT : MODIN)) = (0.0,0.0);
  $setuphold (posedge CLK, posedge P, 0.0, 0.0, notifier,,, delayed_CLK, delayed_P);
  $setuphold (posedge CLK, negedge P, 0.0, 0.0, notifier,,, delayed_CLK, delayed_P);
  $setuphold (posedge CLK, posedge MODIN, 0.0, 0.0, notifier,,, delayed_CLK, delayed_MODIN);
  $setuphold (posedge CLK, negedge MODIN, 0.0, 0.0, notifier,,, delayed_CLK, delayed_MODIN);
  $width (posedge CLK, 0.0, 0, notifier);
  $width (negedge CLK, 0.0, 0, notifier);
"""

# --------------------------------------------------------------------------- 14/15

J_HEAD = """
14/15 divider: a Johnson counter of p/2 + 1 = 8 flip-flops (thesis *Design of Low power
Dividers for a Bluetooth Frequency Synthesizer*, 3.4, Figure 3.15, lines 396-409),
written by design/static/topologies.py (edit there, not here).
Eight apc_sdff circuits (F1..F8, each with its own clock and data inverters, as the hard
macro of eight apc_sdff instances will have them); F(k+1) takes Qk, F1 takes the
feedback D1 = !( Q7 & Q8 & (Q6 | P) | !Q1 & Q5 ) (one complex gate, MNF*/MPF*):
  P = 0: D1 = !(Q6 & Q7 & Q8) & (Q1 | !Q5): divide by 14;
  P = 1: D1 = !(Q7 & Q8) & (Q1 | !Q5):      divide by 15.
Without the (Q1 | !Q5) term this is the textbook twisted ring with the inverted last
output fed back (!Q7 for 14, !(Q7 | Q8) for 15), which has parasitic cycles (9 of them
among the 256 states at /14); with it every one of the 256 states enters the single
14- or 15-state cycle within 15 CLK periods (design/static/README.md), so the cell needs
no reset. In the cycle each Qk is high for one contiguous run per output period.
OUT = Q4 (a stage the feedback does not load).
MODOUT = Q1 & !Q2 = NOR(QB1, Q2) (MNM*/MPM*): high for exactly one CLK period per output
period (duty 1/14 or 1/15, below 50 %), so the 2/3 cell before it, which reclocks it,
sees one active mod pulse per division cycle. Q1 and Q2 never change on the same edge, so
MODOUT does not glitch.
"""
J_BODY = """
ports: {CLK: input, P: input, OUT: output, MODOUT: output, VDD: power, VSS: ground}
function: {}
sequential: "OUT = CLK / 15 when P = 1, CLK / 14 when P = 0 (Johnson counter, self-starting); MODOUT high one CLK period per OUT period; static"
dynamic: {}
state: {q1: F1_S, q2: F2_S, q3: F3_S, q4: F4_S, q5: F5_S, q6: F6_S, q7: F7_S, q8: F8_S}
"""


def div1415_devices():
    out = {}
    # feedback D1 = !( Q7 Q8 (Q6 + P) + QB1 Q5 )
    dev(out, "MNF7", "nmos", "nfb", "D1", "Q7", "f1")
    dev(out, "MNF8", "nmos", "nfb", "f1", "Q8", "f2")
    dev(out, "MNF6", "nmos", "nfb", "f2", "Q6", "VSS")
    dev(out, "MNFP", "nmos", "nfb", "f2", "P", "VSS")
    dev(out, "MNF1", "nmos", "nfb", "D1", "QB1", "f3")
    dev(out, "MNF5", "nmos", "nfb", "f3", "Q5", "VSS")
    dev(out, "MPF7", "pmos", "pfb", "f4", "Q7", "VDD")
    dev(out, "MPF8", "pmos", "pfb", "f4", "Q8", "VDD")
    dev(out, "MPF6", "pmos", "pfb", "f5", "Q6", "VDD")
    dev(out, "MPFP", "pmos", "pfb", "f4", "P", "f5")
    dev(out, "MPF1", "pmos", "pfb", "D1", "QB1", "f4")
    dev(out, "MPF5", "pmos", "pfb", "D1", "Q5", "f4")
    for k in range(1, 9):
        # each flip-flop as the apc_sdff circuit, its own clock inverter included
        q = {k: f"Q{k}" for k in range(1, 9)}
        q[4] = "OUT"                  # OUT is Q4, the pin itself
        sdff_devices(out, p=f"F{k}_", d="D1" if k == 1 else q[k - 1], q=q[k], qb=f"QB{k}")
    # MODOUT = NOR(QB1, Q2)
    dev(out, "MNM1", "nmos", "nmo", "MODOUT", "QB1", "VSS")
    dev(out, "MNM2", "nmos", "nmo", "MODOUT", "Q2", "VSS")
    dev(out, "MPM1", "pmos", "pmo", "m1", "QB1", "VDD")
    dev(out, "MPM2", "pmos", "pmo", "MODOUT", "Q2", "m1")
    # OUT is Q4 itself (the flip-flop's output inverter drives the pin)
    return out


J_TAIL = """
# Verilog model, from the circuit: on a rising CLK edge q1 takes the feedback, q(k+1)
# takes qk; OUT = q4, MODOUT = q1 & !q2.
model: |
  reg notifier;
  wire delayed_CLK, delayed_P;
  reg q1, q2, q3, q4, q5, q6, q7, q8;
  always @(posedge delayed_CLK) begin
    q1 <= !((q7 & q8 & (q6 | delayed_P)) | (!q1 & q5));
    q2 <= q1;
    q3 <= q2;
    q4 <= q3;
    q5 <= q4;
    q6 <= q5;
    q7 <= q6;
    q8 <= q7;
  end
  always @(notifier) begin
    q1 <= 1'bx;
    q2 <= 1'bx;
    q3 <= 1'bx;
    q4 <= 1'bx;
    q5 <= 1'bx;
    q6 <= 1'bx;
    q7 <= 1'bx;
    q8 <= 1'bx;
  end
  buf (OUT, q4);
  and (MODOUT, q1, nq2);
  not (nq2, q2);
timing: |
  (posedge CLK => (OUT : CLK)) = (0.0,0.0);
  (posedge CLK => (MODOUT : CLK)) = (0.0,0.0);
  $setuphold (posedge CLK, posedge P, 0.0, 0.0, notifier,,, delayed_CLK, delayed_P);
  $setuphold (posedge CLK, negedge P, 0.0, 0.0, notifier,,, delayed_CLK, delayed_P);
  $width (posedge CLK, 0.0, 0, notifier);
  $width (negedge CLK, 0.0, 0, notifier);
"""


FILES = ("sdff.yaml", "static_23.yaml", "div_1415.yaml")


def main(out=TOPO):
    d = {}
    sdff_devices(d)
    dump(Path(out) / "sdff.yaml", SDFF_HEAD, SDFF_BODY, d, SDFF_TAIL)
    dump(Path(out) / "static_23.yaml", S23_HEAD, S23_BODY, static23_devices(), S23_TAIL)
    dump(Path(out) / "div_1415.yaml", J_HEAD, J_BODY, div1415_devices(), J_TAIL)


if __name__ == "__main__":
    main()
