# Static cells: circuits, sizing, drawing and proofs

apc_sdff is `status: ready`: drawn by the layout engine, sized on its extracted netlist
(section "Drawn and extracted"), through every stage (LEF, Verilog, Liberty, datasheet,
divider bench). apc_static23 is drawn (kit DRC 0, LVS match) and measured extracted, and
stays `status: draft` (see that section); apc_div1415 is a hard macro of apc_sdff
(`status: ready`, section "apc_div1415 as built"). The sections "Sizing" and the proofs
tables below are **schematic** figures (the kit's PSP models, no wiring C), *not* those of
`reports/dividers.md`, whose targets are judged on Magic-extracted netlists: the
extracted section says how far the drawn cells are from them; read it first.

| file | what |
|---|---|
| `topologies.py` | writes `topologies/sdff.yaml`, `static_23.yaml`, `div_1415.yaml` from one flip-flop block (edit there) |
| `size.py` | the sizing: candidates, screening, fmax of the chosen one; writes `sizing.json` |
| `sizing.json` | every candidate's figures and the chosen one's fmax per corner |
| `../../tests/test_static_cells.py` | the proofs on schematics (CI) |

## Runs

Each figure below names its run ([S1] .. [S9], [D0]). A run is known from the commit
that recorded its figures (message and files changed): the run was made before that
commit, on a working tree the history does not record exactly. The command is the one
that commit or size.py's docstring names, else "not recorded".
Cores are recorded for S8 only. typ = mos_tt 1.20 V 25 C, slow = mos_ss 1.08 V 125 C.

| run | what was run | recorded in | corners | cores |
|---|---|---|---|---|
| D0 | the divider bench's report (reports/dividers.json: sg13g2_dfrbp_1 schematic and extracted; command not recorded) | 42fb896 | typ, slow | not recorded |
| S1 | `.venv/bin/python design/static/size.py sdff` (schematic candidates, E's fmax) | ec7861a | typ, slow | not recorded |
| S2 | `.venv/bin/python design/static/size.py static23` (with the retiming latch) | 1c86a2c | typ, slow | not recorded |
| S3 | `.venv/bin/python design/static/size.py div1415` | 99d3334 | typ, slow | not recorded |
| S4 | `.venv/bin/python design/static/size.py proofs` (design/static/proofs.json); and one-off runs of the same bench (`divider.simulate` + `model_agrees`, command not recorded), recorded in a827f1b | e5cb0f0, a827f1b | typ, slow | not recorded |
| S5 | `design/static/size.py sdff-extracted`, `static23-extracted`, `choose` (kit DRC and LVS of every set, Magic C per net) | f48a5d0 (apc_sdff N0 also 5eaddb0) | typ, slow | not recorded |
| S6 | `design/static/size.py static23-extracted N0G N0G2`, then the low grid points, `choose apc_static23` (the one fmax criterion) | af39786 | typ, slow | not recorded |
| S7 | the hard macro built by `python -m apportion.macro` (ORFS, kit DRC and LVS, flat comparison), extracted, and its fmax bisection by scripts kept under /tmp and not committed (points through `divider.Pool`) | a79109e | typ, slow | not recorded |
| S8 | `CI=true taskset -c 0,1 pytest tests/test_static_cells.py` (the two cores shared with `apportion verify`); before: the same file alone on two cores (e837224) | 07f1acb | typ, slow | 2 (cores 0, 1) |
| S9 | the mixed chain and the 14/15 checks on schematics while the retiming latch was found (tests/test_static_cells.py of that commit: 15 passed in 5.2 min on 2 cores), and the decks of the drawn cells compared before and after the bench's extension (command not recorded) | ebdab1d | typ, slow | 2 |
| S10 | `design/static/size.py sdff-extracted` (candidate C1), `quick` screens (S1, C1S2), `static23-extracted C1S2`, `choose` (the one fmax criterion; kit DRC and LVS of each set); tests/test_static_cells.py's single- and two-cell benches on the final drawings | aea9e75, 3920312, cf49e3a, a8cc9a5 | typ, slow | not recorded |

Bench: `apportion/characterize/divider.py`, unchanged for the drawn cells (their decks are
byte-identical to before, 30 decks compared [S9]), extended by a netlist source per cell record
(`netlist_of`: ready -> Magic-extracted, draft -> `apportion.netlist.schematic`) and two
benches, `j1415` (the 14/15 cell) and `mix` (the mixed chain). Same clock (ideal 20 ps
pulse through two kit sg13g2_inv_4 on their own supply), same loads (kit sg13g2_inv_1 +
2 fF on every output that leaves a cell), same criteria (exact count over the judged
output periods, 0.9/0.1 VDD swing in every period, every mode, MODOUT included), typ =
mos_tt 1.20 V 25 C, slow = mos_ss 1.08 V 125 C, L = 0.13 um everywhere.

## Circuits

Thesis: *Design of Low power Dividers for a Bluetooth Frequency Synthesizer* (sections
and line numbers below). The figures themselves are not in the text copy; where the text
leaves a choice open, the choice and its reason are stated.

### apc_sdff: static flip-flop with nMOS-only clocking (3.2.1, 3.2.2; lines 363-386)

- Latch (lines 371-379: "only nMOS clocked transistors", "two cross-coupled ... inverter
  with clock control through gate of nMOS", "Keeper is active only one half cycle",
  Figure 3.12: "Threshold drop due to nMOS pass transistor is managed ...: If input D is
  high, QB can go low easily, then node Q can be pulled up through MP of clocked
  keeper"): a node pair (M, MB) held by two cross-coupled inverters, written through two
  nMOS **pass transistors** (M <- D, MB <- DB, gate CLKB for the master): the low side is
  pulled to 0 through one nMOS, the high side to VDD - Vt, and the keeper pMOS completes
  it to VDD. The keeper's two nMOS share a foot clocked by the opposite phase, so the
  keeper holds only in the half cycle in which the latch is opaque (while transparent, the
  pass nMOS hold the low node and the keeper pMOS the high one). Full levels without a
  pMOS on the clock.
- Flip-flop (lines 382-384): a negative latch (transparent while CLK = 0, pass gates on
  CLKB, keeper foot on CLK) into a positive latch (pass gates on CLK, keeper foot on CLKB).
  One local clock inverter makes CLKB; one inverter makes DB from D (the D pin reaches
  the master's pass nMOS M <- D and the data inverter's gate); the slave is written from
  X = !MB and XB = !M, two inverters, so that when it opens its pass nMOS are driven by
  inverters and do not back-drive the master's keeper (its nMOS are 0.15 um); Q = !SB and
  QB = !S through output inverters (the latch nodes never see the load). 26 transistors;
  the CLK pin sees the slave's two pass nMOS, the master's keeper foot and the clock
  inverter.
- Departure: the thesis's figures are not in the text; the keepers here are clocked only
  in their nMOS (foot), so that every clocked device is an nMOS, and the X/XB inverters
  between the latches are ours (above). The rising edge overlaps CLK and CLKB for one
  inverter delay, the falling edge leaves both latches briefly undriven (a few tens of
  ps, on node capacitance).
- No node is dynamic: every node is driven or held in both phases (`dynamic: {}`).
- The first drawn flip-flop (until the sizing "pass latches" below) set each latch through
  a pull-down stack instead (MB pulled down by D and M by DB over one clocked nMOS foot,
  `topologies.py latch`): there the high side rose only through the keeper pMOS, and that
  restore set its extracted fmax (measured below). apc_static23's MODOUT retiming latch
  keeps that circuit (its inputs are FF3's slave nodes, which it loads with gates only).

### apc_static23: static 2/3 cell with end-of-cycle logic (3.3; lines 387-395, 2.3 lines 246-262)

Same pins and **the same state machine** as apc_tspc23 (its Verilog model plus the MODOUT
retiming below), so the two stack in one ripple chain, and the divider bench's 2/3
benches, state reading and model comparison apply to it:

- Prescaler logic (line 392): FF1 (qb1) takes D1 = !(qb1 & (qb2 | MCB)) (one OAI21):
  it toggles (divide by 2) and, in the end-of-cycle state (qb1, qb2) = (1, 0) with
  MC = P & MODIN = 1, stays high one more input period (the swallow, lines 248 and 392:
  "swallow one extra period of the input signal"; divide by 3).
- End-of-cycle logic (lines 392-394): FF2 (qb2) takes qb1 & !qb2 (a NOR), the end-of-cycle
  state; FF3 reclocks MODIN on the same edge, D3 = qb1 & !qb2 & MODIN (a NAND into FF3's
  data inverter), so MODOUT is high for one input period per output period when MODIN = 1
  ("always reclocks the mod_in signal and outputs to the previous stage", line 395).
  The gates read the states through inverters next to the flip-flops (A1 = !F1_SB = qb1,
  A1B = !F1_S, A2 = !F2_SB = qb2): no latch node drives a gate across the cell (measured
  on the first pass-latch drawing, where they did: F1_S carried 24 fF of wire, 6.9 fF of
  it coupled to CLK, and dipped from VDD to 0.21 V at the CLK fall, held only by its
  0.15 um keeper pMOS).
  MC = P & MODIN is a NAND2 (MCB) used inverted by the OAI21.
- MODOUT is retimed to the falling CLK edge by one negative latch (the master latch's
  circuit, a pass latch, written from two inverters on FF3's slave nodes) after FF3: it is high for one input period per output period as in
  apc_tspc23, half an input period later. Why, found on the mixed chain: this cell is
  clocked by the OUT of the cell before it and its MODOUT is that cell's MODIN.
  apc_tspc23 (a TSPC cell) evaluates MODIN in its end-of-cycle stage throughout the
  CLK-high phase after an edge with A2 = 1 (its /2 OUT-rise edge), which is exactly the
  phase in which this cell's clock rises. With MODOUT changing on this cell's rising edge
  (the first version), it reached apc_tspc23 inside that window: at 700 MHz typ [S9],
  apc_tspc23 pulsed MODOUT twice where its model pulses once (spice cycles 41 and 43 of
  the judged window, model 43 only; OUT and the count were still right, but in a longer
  chain that MODOUT is the swallow request of the cell before). Retimed, MODOUT changes
  after this cell's CLK falls, on an apc_tspc23 edge with A2 = 0, and still one TSPC
  input period before the edge that reads it. Edge-triggered static cells before it do
  not need this, but do not mind it. The Verilog model says so (`modout_n`, negedge).
- Three apc_sdff flip-flop cores and the retiming latch share one clock inverter (two
  fingers); OUT = !qb1 and MODOUT through their own inverters. 101 transistors.
- Departure: Vaucher's cell (the thesis's [2], Figure 3.14) gates the latches themselves;
  here the logic sits in static gates in front of whole flip-flops, so that the cell is
  apc_tspc23's state machine exactly and reuses the proven flip-flop. MODIN reaches FF1
  and FF3 through two gates: in a chain it changes two input periods before the edge that
  reads it (/3) or one output period before (/2), so the extra gate delay costs no margin
  (line 261: the delay from input to mod_in must stay below 1.5 input periods).

### apc_div1415: 14/15 Johnson counter (3.4; lines 396-409)

- Eight flip-flops, p/2 + 1 = 8 (line 401), F(k+1) takes Qk. The thesis feeds back the
  inverted last output (line 401). The textbook form of that, !Q7 for /14 and !(Q7 | Q8)
  for /15, has parasitic cycles: 9 of them among the 256 states at /14 (an exhaustive
  search on the model [S9], and `tests/test_static_cells.py::test_plain_twisted_ring_is_caught`), and a cell
  without reset that powers up in one never divides right. The feedback used is one
  complex gate,
  D1 = !( Q7 & Q8 & (Q6 | P) | !Q1 & Q5 ):
  P = 0: !(Q6 Q7 Q8) & (Q1 | !Q5) divides by 14; P = 1: !(Q7 Q8) & (Q1 | !Q5) divides by
  15; the term (Q1 | !Q5) forbids starting a new run of ones while an old one is still in
  the first half of the register. From each of the 256 states the counter enters its one
  14- or 15-state cycle within 15 clocks (checked on the model by Icarus, every state, both
  modes, in the test). In the cycle each Qk is high for one contiguous run per period (8 of
  14, 8 of 15), so every stage is a clean divided clock.
- MODOUT = Q1 & !Q2 (a NOR of QB1 and Q2): high exactly one input period per output period
  (duty 1/14 or 1/15, < 50 %, lines 401-404), at the output frequency, registered (Q1 and
  Q2 never change on the same edge, so it does not glitch); the 2/3 cell before it, which
  reclocks it, sees one active mod pulse per division cycle.
- OUT = Q4 (the flip-flop's own output inverter; no feedback tap loads it).
- Synchronous (line 408): every flip-flop on the input clock.
- **Layout decision: a hard macro** of eight apc_sdff instances plus two small gate cells
  (the feedback complex gate and the MODOUT NOR), placed and routed by ORFS on our
  platform as `apc_block` is, with its own LEF and Liberty from its extracted netlist.
  Why: the flip-flop is then drawn, DRC/LVS-proven and characterized once and reused
  eight times; the counter is synchronous with only FF-to-FF paths and one gate in the
  feedback, so routing between cells costs little speed (the targets are 0.8/0.5 GHz,
  the schematic fmax is several times that); one 210-transistor cell on one 5.04 um row
  would be some 80 um long with every net in twelve tracks, while the macro folds into a
  few rows; and the multi-modulus divider is itself placed and routed in OpenROAD, which
  can take the macro or its cells. That is why the topology is eight copies of the
  apc_sdff circuit (each with its own clock and data inverters) and the record's
  flip-flop roles carry apc_sdff's widths. The flat topology stays the LVS reference of
  the macro.

### apc_div1415 as built: the hard macro (flow/designs/apc_div1415, apportion/macro.py) [S7]

- Cells: eight apc_sdff, **apc_fb1415** (the feedback D1 = !(A B (C | D) | E F) as one
  complex gate, A..F = Q7, Q8, Q6, P, QB1, Q5: one stage, at most three in series, the
  flat topology's MNF*/MPF* as they are; composing it from AND/OR gates would put two or
  three stages on the only gate path of the counter) and **apc_nor2_1** (MODOUT =
  NOR(QB1, Q2)); both drawn by the engine (2.88 / 6.24 um wide, kit DRC 0, LVS match).
- ORFS on our platform through apportion/block.py (one flow for apc_block and the
  macros). The clock is declared virtual (constraint.sdc) so the clock-tree step leaves
  CLK as the flat topology has it (eight local clock inverters, no tree); place.tcl puts
  the flip-flops in a ring (Qk over D(k+1)). Die 53.76 x 35.28 um = 1896.7 um2 (five
  rows of 48 um), fill complete, kit DRC 0 with and without fill, kit deep LVS match
  (also with --no_parallel_res) against the CDL written from the routed netlist, the
  CDL flattened equal to topologies/div_1415.yaml (KLayout netlist comparer, 208
  transistors), OpenROAD abstract LEF with the four signal pins on the boundary and the
  Metal4 straps as VDD/VSS (`python -m apportion.macro`).
- Extracted (Magic, the merged GDS flattened, about 1460 capacitors, 266 fF in all; CLK
  25 fF, Q nets 7-11 fF), on the divider bench's j1415 with 3 judged output periods, both
  modes, MODOUT included, equal to the Icarus model (log-frequency bisection, 4 steps;
  scripts under /tmp, not committed, the points through `divider.Pool`):

  | corner | passes | fails at | target | what fails first |
  |---|---|---|---|---|
  | typ | 0.699 GHz | 0.714 GHz | 0.8 GHz | P = 0 counts 15 (the /14 feedback) |
  | slow | 0.400 GHz | 0.409 GHz | 0.5 GHz | P = 0 counts 15 |

  At 0.5 GHz typ (tests/test_macro.py) OUT counts 3 periods of 15 and of 14, MODOUT duty
  0.061 (P = 1) and 0.066 (P = 0): one input period per output period less the edges,
  below 50 %. `reports/dividers.md` takes the macro's figures from `make dividers` (4 judged
  output periods, divider.J_PERIODS; 3 here).
- What holds the speed: the flip-flop's Q inverter (nq/pq 0.3/0.45 um) drives 7-11 fF of
  routed net in the macro against about 3 fF in the divide-by-2 bench, where the same
  extracted apc_sdff divides at 1.0 GHz typ (fails 1.2) and 0.55 GHz slow (fails 0.65).
  Tried: the feedback gate at 0.5/1.2 um (0.3/0.5 chosen by size.py on the schematic):
  P = 0 then stops failing first (three PMOS in series in its rise), typ passes
  0.771 GHz (0.707 before), slow 0.420 (0.403); not adopted, the sizing's record check
  holds the schematic choice until the 14/15 is screened on its extracted macro. The
  ring placement (place.tcl) shortens the ring's hops a little (OUT 11.2 -> 8.8 fF, Q3
  9.1 -> 7.3 fF) but moves fmax within the bisection's step (typ 0.699-0.714 against
  0.707-0.771 placed by the global placer, with the 0.3/0.5 gate); it is kept for a
  placement that does not depend on the placer's seed.

## Sizing (size.py)

Candidates are screened on the divider bench: every mode must pass at MARGIN = 1.35 x each
target (the targets are judged extracted; wiring C took 28 % of the kit's dfrbp_1's fmax,
3.66 -> 2.65 GHz typ, reports/dividers.md [D0]); among those that pass, the lowest energy per
input cycle at 1 GHz (typ) wins; the winner's fmax is then searched with the bench's own
find_fmax. All figures: `sizing.json`.

### apc_sdff (divide-by-2: QB wired to D, as the bench does with every flip-flop) [S1]

| candidate | data nMOS / foot | keeper p / n / foot | clock inv n/p | fmax typ | fmax slow | E 1 GHz typ fJ | E_CLK fJ | CLK->Q 1 GHz ps |
|---|---|---|---|---|---|---|---|---|
| A | 0.4 / 0.5 | 0.2 / 0.2 / 0.3 | 0.3/0.45 | fails at 2.7 GHz | - | 39.0 | 5.41 | 203 |
| B | 0.6 / 0.8 | 0.15 / 0.2 / 0.3 | 0.3/0.45 | passes 2.7 | - | 37.1 | 6.45 | 146 |
| C | 0.5 / 0.6 | 0.15 / 0.15 / 0.2 | 0.3/0.45 | 3.43 GHz | 2.02 GHz | 34.3 | 5.45 | 158 |
| D | 0.8 / 0.87 | 0.15 / 0.2 / 0.3 | 0.4/0.6 | passes 2.7 | - | 41.6 | 7.59 | 144 |
| **E** | 0.4 / 0.5 | 0.15 / 0.15 / 0.15 | 0.2/0.3 | **3.08 GHz** | **1.71 GHz** | **31.6** | 4.07 | 172 |
| F | 0.3 / 0.4 | 0.15 / 0.15 / 0.15 | 0.2/0.3 | fails at 2.7 GHz | - | 35.1 | 3.72 | 224 |

(B, C, D: only the 2.7 GHz screen and C's search, before E and F were added.) Chosen: E,
the lowest energy that clears 2.0 GHz x 1.35. Data inverter 0.15/0.2, Q/QB inverters
0.3/0.45 (they drive the kit inv_1 + 2 fF). Against the targets (schematic): fmax 3.08 GHz
typ >= 2.0; energy per input cycle at 1 GHz 31.6 fJ, below sg13g2_dfrbp_1's 53.7 fJ
(kit schematic) and 73.1 fJ (extracted) on the same bench (reports/dividers.json [D0]).
The small keepers are faster *and* cheaper: a weaker keeper pMOS shortens the fight with
the nMOS stack (F shows the other end: too weak a stack, slower edges, more energy).

### apc_static23 (every mode: P = MODIN = 1 (/3), P = 0 MODIN = 1 (/2), P = 1 MODIN = 0) [S2]

| candidate | flip-flops | gates | passes 1.62 GHz typ / 1.08 GHz slow | E 1 GHz typ fJ (/3) | E_CLK fJ | CLK->OUT ps |
|---|---|---|---|---|---|---|
| A | 0.4/0.5, keepers 0.2/0.2/0.3, clock inv 0.4/0.6 | 0.2-0.4 | yes / yes | 86.0 | 12.2 | 215 |
| **E** | apc_sdff's E, clock inv 0.3/0.45 | 0.15-0.3 | **yes / yes** | **67.8** | 9.6 | 177 |
| S | 0.3/0.4, keepers 0.15/0.15/0.2 | 0.15-0.3 | yes / no | 78.2 | 9.2 | 229 |
| XS | 0.2/0.3, minimum gates | 0.15-0.2 | no / no | 61.0 (fails at 1 GHz) | 6.5 | - |

Chosen: E. Its fmax (the bench's find_fmax, 16 output periods, 6 bisections, every mode
with MODOUT): **2.67 GHz typ, 1.52 GHz slow** (targets 1.2 / 0.8 GHz extracted).
Gates: NAND MCB 0.15/0.15, OAI21 0.2/0.3, NOR 0.2/0.3, NAND D3B 0.15/0.15, OUT and MODOUT
inverters 0.3/0.45.

### apc_div1415 (P = 1 (/15) and P = 0 (/14), MODOUT included) [S3]

Flip-flops: apc_sdff's E (the macro places apc_sdff). Feedback gate 0.3/0.5 (up to three
in series), MODOUT NOR 0.3/0.6. Screen (4 judged output periods): passes at 1.08 GHz typ
and 0.675 GHz slow in both modes; energy per input cycle at 1 GHz typ 49.7 fJ, of which
28.5 fJ into the CLK pin of the eight flip-flops' clock inverters (E_CLK, not included);
CLK -> OUT 192 ps. fmax (find_fmax on a grid 0.5, 1, 2, 4 GHz, then 3 bisections, 4 judged
output periods, both modes with MODOUT): **2.00 GHz typ** (fails at 2.18 GHz), **1.18 GHz
slow** (fails at 1.30 GHz); targets 0.8 / 0.5 GHz extracted. Energy: the eight local clock
inverters (0.2/0.3 each) are 28.5 fJ of clock per input cycle; a macro could share one
clock driver among the flip-flops if the clock energy matters (the 14/15 runs at 0.3 GHz
in the 224..255 divider).

### Drawn and extracted (the layout engine), sized on the extracted netlist [S5, S6]

`size.py sdff-extracted` / `static23-extracted` (EXTRACTED): each width set drawn by the
layout engine (`apportion.layout`), checked by the kit's DRC and LVS, Magic-extracted with
parasitic C, on the same bench (fmax: the grid and 6 bisections; energy and CLK -> output
at 1 GHz typ). `size.py choose` picks: among the clean sets that meet every target, the
lowest energy; when none does, the highest fmax at the corner whose target is hardest.
Record widths are checked to be the choice (`check_records`, a test). A width set that
does not fit the template is refused (`record` checks roles as `cells/*.yaml` are: NMOS
fingers are at most 0.79 um; 0.87 gave pSD.j DRC errors in an earlier try).

apc_sdff (divide-by-2, QB -> D). `critical` = the topology's [M, MB, S, SB] (column pitch
0.48 um) or none (0.41 um):

| set | critical | stacks nmd/nmc | keeper p/n/foot | clock inv n/p | data inv n/p | width um | DRC | LVS | fmax typ | fmax slow | E 1 GHz typ fJ | E_CLK fJ | CLK->Q 1 GHz ps |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| E (schematic choice) | latch nodes | 0.4/0.5 | 0.15/0.15/0.15 | 0.2/0.3 | 0.15/0.2 | 20.64 | 0 | match | 1.04 GHz | 0.581 GHz | 88.1 | 8.4 | 447 |
| E0 | none | 0.4/0.5 | 0.15/0.15/0.15 | 0.2/0.3 | 0.15/0.2 | 18.24 | 0 | match | 1.01 GHz | 0.551 GHz | 85.1 | 10.9 | 551 |
| L | latch nodes | 0.4/0.5 | 0.3/0.15/0.15 | 0.2/0.3 | 0.15/0.2 | 20.64 | 0 | match | 0.926 GHz | fails 0.5 GHz | 75.0 | 8.4 | 524 |
| L0 | none | 0.4/0.5 | 0.3/0.15/0.15 | 0.2/0.3 | 0.15/0.2 | 18.24 | 0 | match | 0.805 GHz | fails 0.5 GHz | 69.0 | 10.8 | 549 |
| J | latch nodes | 0.6/0.79 | 0.3/0.15/0.15 | 0.3/0.45 | 0.2/0.3 | 20.64 | 0 | match | 1.38 GHz | 0.814 GHz | 93.0 | 10.5 | 282 |
| J0 | none | 0.6/0.79 | 0.3/0.15/0.15 | 0.3/0.45 | 0.2/0.3 | 18.24 | 0 | match | 1.35 GHz | 0.796 GHz | 89.6 | 12.9 | 307 |
| **N0** | none | 0.79/0.79 | 0.3/0.15/0.15 | 0.4/0.6 | 0.3/0.45 | **18.24** | **0** | **match** | **1.49 GHz** | **0.887 GHz** | **91.3** | 13.8 | 280 |

(Q/QB inverters 0.3/0.45 in every set; schematic E: 3.08 / 1.71 GHz, 31.6 fJ.) Targets:
fmax >= 2.0 GHz typ and energy per input cycle at 1 GHz below the kit's extracted
sg13g2_dfrbp_1 on the same bench (73.1 fJ, reports/dividers.json [D0]). **No set meets
either with the other**: the only sets below 73.1 fJ (L, L0: a stronger keeper pMOS and
small stacks) fail at 0.5 GHz slow; every set's fmax is below 1.5 GHz typ. Chosen: **N0**,
the fastest (the 2/3 cell and the 14/15 are built from this flip-flop and need its
speed). What holds it, measured (`reports/wires`-style Magic C per net on the drawn E):
the wiring C on every node is several times the device C -- CLKB 8.3 fF, D 5.3, DB 5.3,
SB 4.4, MB 4.0, S 3.7, M 3.2 fF, 150 um of signal wire in a 20 um cell; the ratioed latch
restores its high side through a keeper pMOS after the nMOS stack wins, so that wire
slows every flip and its CV^2 is most of the energy (3x the schematic's). Marking the
latch nodes critical shortens them but widens the pitch and lengthens the rest (E vs E0,
J vs J0: the same speed); the topology carries no critical list now. Meeting 2.0 GHz
extracted needs a different latch (a pMOS-assisted restore or a smaller cell), not widths.

**Pass latches (the flip-flop as drawn now).** Measured first, on N0 extracted (one-off
runs of the bench's dff2 deck with the latch nodes written out; CLK rise at 0):

| T | SB falls | S rises (keeper pMOS) | D = QB falls | DB rises | CLKB rises | M falls | MB rises (keeper pMOS) |
|---|---|---|---|---|---|---|---|
| 1.0 ns | 71 ps | 272 ps | 368 ps | 440 ps | 561 ps | 655 ps | 850 ps |
| 0.625 ns (1.6 GHz, fails) | 115 ps | 323 ps | 417 ps | 489 ps | 375 ps | 564 ps | not by the next CLK rise |

The node that is pulled low moves in 70-100 ps; the other side rises only through the
0.3 um keeper pMOS, about 200 ps later, and that restore sits twice in the divide-by-2
loop (S rise -> QB -> D -> DB -> master; M fall -> MB rise before the next rise). At 1.6
GHz the master has pulled M low but MB is still low at the next CLK rise, and the slave
copies the wrong value. Sizing does not move it (quick screens on the extracted drawing,
N0 and one change each, pass / fail of the dff2 bench at 1.5, 1.7, 2.0 GHz typ, energy at
1 GHz): keeper pMOS 0.5 / 0.4 / 0.2 um fail at 1.5 GHz (113.6 / 100.8 / 84.4 fJ: the
stronger keeper costs the fight's energy, the weaker one the restore's speed); Q/QB
inverters 0.5/0.75 fail at 1.5 (94.5 fJ); keeper nMOS and foot 0.3 fail at 1.5 (96.8 fJ);
N0 passes 1.5, fails 1.7 (91.2 fJ).

The thesis's own latch is a pass-transistor latch (Figure 3.12, "threshold drop due to
nMOS pass transistor"; [10]'s condition Vt < VDD - Vt is that of an nMOS pass latch):
redrawn so (topologies.py `pass_latch`, circuit above), the high side is pulled to
VDD - Vt through its pass nMOS at once and the keeper only completes it. Screens
(`quick`, typ, pass / fail; the widths not named are N0's, pass nMOS 0.5 um):

| set | circuit | width um | passes | fails | E fJ |
|---|---|---|---|---|---|
| P1 | pass master and slave, D buffered twice into the master | 18.24 | 1.5 GHz | 1.8 | 65.2 (at 1.5 GHz) |
| PM1 | pass master, stacked slave | 17.76 | - | 1.5 | 80.3 (1.5) |
| PS1 | stacked master, pass slave | 19.2 | 1.5 | 1.8 | 73.9 (1.5) |
| P2 | pass master (D pin into its pass nMOS) and slave | 15.84 | 1.5 | 1.8 | 66.5 (1.5) |
| P10 | P2, pass 0.79, keepers 0.2, Q 0.79/1.2, clock inv 0.79/1.2, X 0.5/0.75, DI 0.5/0.75 | 15.84 | 2.0 | 2.2 | 77.5 (1.6) |
| P11 | P10, X 0.79/0.45 and Q 0.79/0.8 (skewed to the nMOS) | 15.84 | 2.2 | 2.4 | 76.1 (1 GHz) |
| P13 / P14 | P10 with critical [M, MB, S, SB] / [CLKB] | 21.6 / 20.64 | 1.0 | 2.0 | 87.1 / 75.6 |
| C1 | P11, keepers 0.15, X 0.5/0.3, Q 0.6/0.6 | 15.84 | 2.1 | 2.2 | 71.5 |
| C2 | C1, DI 0.3/0.45 | 15.84 | 1.0 | 2.0 | 70.4 |

(From P11, one change each, E at 1 GHz / 2.2 GHz: keepers 0.15 75.8 fJ / passes; X
0.5/0.3 73.8 / fails; Q 0.6/0.6 74.0 / fails; DI 0.3/0.45 75.1 / fails; clock inverter
0.6/0.9 75.4 / fails; master pass 0.6 74.6 / fails; keeper nMOS 0.3 78.2 / fails.) The X
and Q inverters answer a latch node's slow edge (its rise towards VDD through the pass
nMOS and the keeper), so they are skewed to the nMOS (a low switching threshold).

C1 through `size.py sdff-extracted C1` (kit DRC 0, LVS match, 15.84 um, the bench's
find_fmax on STATIC_GRID, 6 bisections): **fmax 2.08 GHz typ (passes 2.089, fails 2.111),
1.21 GHz slow (passes 1.215, fails 1.228); 71.47 fJ per input cycle at 1 GHz typ**
(target below sg13g2_dfrbp_1's 73.1 fJ); E_CLK 25.2 fJ (N0: 13.8; the slave's pass nMOS
are on the CLK pin now, and the 0.79/1.2 clock inverter's gate); CLK -> Q 190 ps at 1 GHz.
Chosen by `size.py choose`: C1 meets both targets, the lowest energy that does. Thin
margins: 4 % on fmax, 2 % on energy; the sets either side (C2: less energy, fails 2.0
GHz; P11: 2.2 GHz, 76 fJ) are the trade.

apc_static23 (every mode with MODOUT), flip-flops as apc_sdff's N0, gates (NAND MCB
nna/pna, OAI21 noa/poa, NOR nnr/pnr, NAND D3B nne/pne) from the schematic choice E up:

| set | gates n/p (MCB, OAI21, NOR, D3B) | clock inv n/p | width um | DRC | LVS | fmax typ | fmax slow | E 1 GHz typ fJ (P = MODIN = 1) | E_CLK fJ | CLK->OUT 1 GHz ps |
|---|---|---|---|---|---|---|---|---|---|---|
| N0 | E: 0.15/0.15, 0.2/0.3, 0.2/0.3, 0.15/0.15 | 0.4/0.6 | 62.88 | 0 | match | 0.551 GHz (count and swing) | fails 0.5 GHz (count and swing) | 202.5 | 54.8 | 499 |
| N0C | E | 0.79/1.2 | 62.88 | 0 | match | 0.533 GHz (count and swing) | fails 0.5 GHz (count and swing) | 206.1 | 58.3 | 406 |
| N0G | 0.3/0.3, 0.5/0.75, 0.5/0.75, 0.4/0.4 | 0.4/0.6 | 62.88 | 0 | match | 0.614 GHz (0.878 count and swing) | 0.373 GHz (0.527) | 215.5 | 54.6 | 520 |
| **N0G2** | 0.5/0.5, 0.79/1.2, 0.79/1.2, 0.6/0.6 | 0.4/0.6 | **62.88** | **0** | **match** | **0.669 GHz** (0.957 count and swing) | **0.407 GHz** (0.569) | 278.5 | 55.2 | 498 |

The fmax figures follow the bench's one criterion [S6] (count, swing and every output equal to the model at 0.95 T; the figures in brackets [S5] were judged on count and swing alone, before the model part joined it; N0 and N0C, already failing 0.5 GHz at slow then and slower at typ, were not measured again; the grid reaches down to 0.125 GHz, size.py STATIC_GRID). Targets 1.2 GHz typ, 0.8 GHz slow: not met by any set. Chosen then (the stacked-latch flip-flop): **N0G2**, the highest
fmax at slow (the corner furthest from its target). What holds it: drawn as one
62.88 um row (the engine's placement from the device order, see the root README), its
nets cross the whole cell (Magic C on N0: CLK 25 fF, CLKB 23 fF, D2 18 fF, F2_S 13 fF,
D3B 12 fF); a stronger clock inverter did not help (N0C), wider gates did (N0G, N0G2:
the gates' outputs were the slow nodes), at 35 % more energy. What fails first at
fmax: OUT misses its count in the /3 mode (sizing.json `figures`, what targets.yaml reads
for its rows). The cell stays `status: draft` (drawn, DRC 0, LVS match, not shipped):
besides its speed, its MODOUT register on the falling CLK edge (modout_n) has no Liberty
form yet (the sequential characterization reads one rising-edge block).

**On the pass-latch flip-flop** (apc_sdff's C1; topology as described above). Quick
screens first (`quick`, the three sweep modes; S1 and S2 drawn without the kit checks):

| set | what | width um | typ | slow |
|---|---|---|---|---|
| S1 | C1 flip-flops in the old gate structure (latch nodes into the gates, stacked MODOUT latch, one 0.79/1.2 clock inverter) | 58.56 | passes 0.8 GHz, fails 1.2 | fails 0.5 |
| C1S2 | states through inverters (A1, A1B, A2), MODOUT latch a pass latch from two inverters, clock inverter 2 x 0.79 / 2 x 1.2 | 65.28 | passes 1.2, fails 1.5 | passes 0.65, fails 0.8 |

What failed S1 (ngspice, one-off runs with the nodes written out): at 1 GHz typ OUT divides
right but MODOUT lags: the stacked retiming latch's high side rose through its keeper
pMOS 190 ps after the low side fell, and MODOUT fell 1.02 ns after the CLK rise, after the
0.95 T sample; and F1_S (qb1) carried 24 fF of wire across the cell, 6.9 fF of it coupled
to CLK, and dipped to 0.21 V at the CLK fall (its 0.15 um keeper pMOS alone holds it then).
C1S2 reads the states through inverters next to each flip-flop and writes the MODOUT latch
through its pass nMOS from two inverters. What fails C1S2 first at slow (0.8 GHz, MODOUT in
the /3 and /2 modes): the end-of-cycle path CLK -> F2 -> A2 -> NOR (D2 rises 426 ps after
A2 falls) -> NAND D3B (178 ps) -> FF3's data inverter (206 ps): D3 reaches FF3 32 ps after
the next CLK rise. A variant with D3B = NAND3(A1, !qb2, MODIN) from the states (one gate
less before FF3) and D2B = NAND2 was tried: its routing search had not finished after 35
minutes (layout_route `assign`), and was stopped; not measured.

C1S2 through `size.py static23-extracted C1S2` (kit DRC 0, LVS match, 65.28 um, find_fmax on
STATIC_GRID, 6 bisections, every mode with MODOUT): **fmax 1.33 GHz typ (passes 1.340,
fails 1.354), 0.787 GHz slow (passes 0.788, fails 0.797)**; energy at 1 GHz typ (P = MODIN
= 1) 207.8 fJ (N0G2: 278.5), E_CLK 72.3 fJ, CLK -> OUT 274 ps. Targets 1.2 GHz typ (met),
0.8 GHz slow (missed by 1.6 %). Chosen by `size.py choose` (the only set of today's
flip-flop). The slow target needs the D3 path above shortened.

## Proofs (tests/test_static_cells.py): apc_static23 extracted

`tests/test_static_cells.py` (in `make test`). Each ngspice run is one bench of the
divider bench: apc_static23 and apc_tspc23 drawn and Magic-extracted by the test's
fixture (`prepare_schematics(extracted=...)`; a draft cell drawn and extracted there is
simulated extracted, `divider.netlist_of`), apc_div1415 on its schematic; counted in
ngspice and compared with the Icarus model cycle by cycle (the model's state set from the
circuit's settled state: from the pins for the extracted 2/3 cells -- apc_static23's
qb2 and modout replayed over its own clock edges in the mixed chain,
`divider._c23_state_clocked` -- and the topology's `state:` nets for the 14/15):

| test | bench | corner, input frequency | judged |
|---|---|---|---|
| static23 divides as P and MODIN ask | (P, MODIN) = (1,1), (0,1), (1,0) typ; (1,1), (0,1) slow | typ 0.5 GHz, slow 0.3 GHz (set for the stacked-latch drawing, extracted fmax 0.669 / 0.407 GHz [S6], now 1.33 / 0.787 [S10]; at 0.7 / 0.4 GHz the /2 mode counts and swings but its MODOUT, which changes after the falling edge, is sampled at 0.95 T before it settles) | 8 output periods: count (/3 or /2, MODOUT N/ratio or none), 0.9/0.1 VDD swing, model |
| static23 holds full levels | (1,1), (0,1) | slow, 10 kHz | 4 output periods: count, every OUT/MODOUT sample within 10 % of a rail, model |
| P/MODIN swap | two apc_static23 in a chain, P0 = 1, P1 = 0 (ratio 5), and the same with cell 1's P and MODIN swapped | typ, 0.5 GHz | the good chain divides by 5 and agrees with the model; the swapped one divides by 4, fails the count and disagrees |
| 14/15 divides by 14 and 15 | P = 0, P = 1 (schematic) | typ, 0.5 GHz | 3 output periods: count, swing, model; MODOUT duty = 1/ratio +- 0.02, < 0.5 |
| mixed chain | apc_tspc23 (extracted) -> apc_static23 (extracted) -> apc_div1415, P0 = 1, P1 = 0, P2 = 1: ratio 4 x 15 + 1 = 61 | typ, 0.7 GHz | 2 output periods after 72 settling input cycles: count, swing of all six OUT/MODOUT, model |
| wrong 14/15 model | the same 14/15 run against a model with P inverted | | must disagree |
| self-start | the 14/15 model from each of 256 states, both modes (Icarus) | | 3 clean output periods after 16 clocks |
| plain twisted ring | the damaged model with the textbook feedback | | the self-start check must fail |
| widths | cells/*.yaml against sizing.json's choice (the extracted one for apc_sdff and apc_static23) | | a different choice must be caught |
| topologies | topologies/sdff, static_23, div_1415.yaml against topologies.py's output | | equal |

Run [S8] (`CI=true taskset -c 0,1 pytest tests/test_static_cells.py`, the two cores
shared with `apportion verify`): 17 tests, 5 min 54 s wall, 6.0 CPU-minutes (user time
with the ngspice children; before: 4 min 18 s wall, 8.2 CPU-minutes on schematics). The fixture
draws and extracts apc_static23 (its placement comes from build/place/ once computed:
about 3 minutes the first time on two cores).

Not run on this branch's final drawing: the tests above that need the `pool` fixture
(it builds the hard macro apc_div1415 by ORFS over the library's LEF, which must first be
regenerated for the new apc_sdff). Their single-cell and two-cell parts were run instead
on the drawings of `size.py` (apc_static23 C1S2 and apc_sdff C1, Magic-extracted, the
same benches and assertions, a one-off script through `divider.Pool`): the three modes at
0.5 GHz typ and the two at 0.3 GHz slow pass (count, swing, model); at 10 kHz slow, P =
MODIN = 1 and P = 0 MODIN = 1 pass with every OUT/MODOUT sample within 10 % of a rail and
the model agreeing; the two-cell chain (P0 = 1, P1 = 0) divides by 5 at 0.5 GHz typ and
agrees with the model, the P/MODIN-swapped one divides by 4 and disagrees; apc_sdff
divides by 2 at 10 kHz slow with full levels on Q and QB. The mixed chain (it needs the
macro) was not run.

The schematic proofs below (`size.py proofs`) are the earlier, longer runs on schematics.

`size.py proofs` (design/static/proofs.json) [S4], longer than the tests:

| bench | corner | f | ratio | judged input cycles | output rises | measured ratio | count and swing | model | MODOUT duty |
|---|---|---|---|---|---|---|---|---|---|
| chain apc_tspc23 -> apc_static23 -> apc_div1415 P0=0 P1=0 P2=0 | typ | 0.7 GHz | 56 | 112 | 2 | 56.0 | pass | agrees | - |
| chain apc_tspc23 -> apc_static23 -> apc_div1415 P0=1 P1=0 P2=0 | typ | 0.7 GHz | 57 | 114 | 2 | 57.0 | pass | agrees | - |
| chain apc_tspc23 -> apc_static23 -> apc_div1415 P0=0 P1=1 P2=0 | typ | 0.7 GHz | 58 | 116 | 2 | 58.0 | pass | agrees | - |
| chain apc_tspc23 -> apc_static23 -> apc_div1415 P0=1 P1=1 P2=0 | typ | 0.7 GHz | 59 | 118 | 2 | 59.0 | pass | agrees | - |
| chain apc_tspc23 -> apc_static23 -> apc_div1415 P0=0 P1=0 P2=1 | typ | 0.7 GHz | 60 | 120 | 2 | 60.0 | pass | agrees | - |
| chain apc_tspc23 -> apc_static23 -> apc_div1415 P0=1 P1=0 P2=1 | typ | 0.7 GHz | 61 | 122 | 2 | 61.0 | pass | agrees | - |
| chain apc_tspc23 -> apc_static23 -> apc_div1415 P0=0 P1=1 P2=1 | typ | 0.7 GHz | 62 | 124 | 2 | 62.0 | pass | agrees | - |
| chain apc_tspc23 -> apc_static23 -> apc_div1415 P0=1 P1=1 P2=1 | typ | 0.7 GHz | 63 | 126 | 2 | 63.0 | pass | agrees | - |
| chain apc_tspc23 -> apc_static23 -> apc_div1415 P0=1 P1=1 P2=1 | slow | 0.7 GHz | 63 | 126 | 2 | 63.0 | pass | DIFFERS | - |
| apc_div1415 P=1 | typ | 0.8 GHz | 15 | 60 | 4 | 15.0 | pass | agrees | 0.0614 |
| apc_div1415 P=0 | typ | 0.8 GHz | 14 | 56 | 4 | 14.0 | pass | agrees | 0.0657 |
| apc_div1415 P=1 | slow | 0.5 GHz | 15 | 60 | 4 | 15.0 | pass | agrees | 0.0606 |
| apc_div1415 P=0 | slow | 0.5 GHz | 14 | 56 | 4 | 14.0 | pass | agrees | 0.0649 |
| chain 2xapc_static23 P0=1 P1=0 | slow | 0.8 GHz | 5 | 20 | 4 | 5.0 | pass | agrees | - |
| chain 2xapc_static23 P0=1 P1=0 (P/MODIN swapped on cell 1) | slow | 0.8 GHz | 5 | 20 | 5 | 4.0 | FAIL: out1: 5 rising edges in 20 input cycles, want 4; out1: CLK rises between output rises [4], want 5 | DIFFERS | - |


- Every mixed-chain control word divides by 4 (14 + P2) + 2 P1 + P0 = 56..63 at 700 MHz
  typ, counted in ngspice and equal to the models cycle by cycle, all six OUT/MODOUT
  nodes with full swing.
- At slow (700 MHz, all ones) the count (63) and the swing pass, but the model comparison
  **differs**: the first 20 judged samples agree, then the 14/15's OUT is three input
  cycles off the model's, then the cells before it. The ratio is right and only the phase
  differs, which is what a misread initial 14/15 state gives: its state is sampled at
  0.95 T after an input edge, and at slow the ripple tspc23 -> static23 -> 14/15 (three
  clock-to-output delays) comes close to that instant. Checked by two one-off runs of the
  same bench (`divider.simulate` + `model_agrees`, not in proofs.json) [S4, a827f1b]: at 700 MHz slow the
  14/15's q7 crosses VDD/2 1.46 ns after the input edge, after the 1.357 ns sample
  (a_out rises at 0.58 ns, b_out at 1.03 ns), so the model started with q7 = 0 where the
  circuit had 1: a read-out artifact of the bench at that frequency, not a miscount. At
  **500 MHz slow** (all ones, ratio 63, 2 output periods) the count, the swing and the
  model agree on all six nodes (gear with the 1e15 ohm shunt, as at 700 MHz). The
  comparison should sample each cell's state before its own next clock edge (as the
  two-cell chain does for its second cell) to hold at any frequency.
- The 14/15 divides by 14 and 15 at its targets at typ and slow with MODOUT one input
  period per output period: duty 0.061-0.066 (1/15 = 0.067, 1/14 = 0.071 less the edges),
  OUT 0.54-0.58.
- The P/MODIN swap on the last apc_static23 of a two-cell chain is caught at slow too
  (and at typ in the tests): the swapped chain divides by 4 instead of 5.

## What remains

Landed on the library (the divider bench of `make dividers`, reports/dividers.md, on the
extracted cells; the Liberty of `python -m apportion characterize`; the run names are in
those reports' `Run:` lines):
- apc_sdff (pass latches, C1) and apc_static23 (C1S2) are ready cells with every view; the
  hard macro apc_div1415 is rebuilt on the new apc_sdff (224 transistors, kit DRC 0, LVS
  match) and characterized at three corners. apc_static23's MODOUT register (the negative
  latch F3R) is a falling-edge register of the sequential characterization: a statetable
  with R and F rows, CLK -> MODOUT `falling_edge` arcs.
- The macro's characterization had stopped at "mpwh_2: the reference trial gives the wrong
  outputs": its OUT, which drives F5's pass nMOS (the D pin of a pass latch reaches a
  diffusion), is kicked 0.13 V as F5's master opens at the CLK fall, and the reference
  trial's window ended inside that fall at the slowest CLK slew. The pulse-width windows
  now end clear of the clock's fall (apportion/characterize/pulse.py; test).
- apc_static23's fmax at slow (0.787 GHz against 0.8) is a row of reports/unmet.md: the
  end-of-cycle path into FF3 (above).
- The model comparison samples at 0.95 T after the CLK rise: a MODOUT that changes after
  the falling edge needs CLK-fall -> MODOUT below 0.45 T (hence the tests' 0.5 / 0.3 GHz).
- The stacked-latch apc_sdff's fmin (11.8 kHz typ) was the divider bench's time step, not
  the cell: at 11.5 kHz it lost a toggle with the bench's largest step T/100 and divided
  right with 10 ns (misses.yaml miss.bench-step-low-f); the pass-latch apc_sdff passes the
  bench down to 1 kHz at typ and slow.
