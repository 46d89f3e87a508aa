# TSPC divider cells: the 2/3 circuit and its sizing

| file | what |
|---|---|
| `topologies/tspc_23.yaml` | the 2/3 cell (apc_tspc23, apc_tspc23_fs): devices, Verilog model, dynamic nodes, placement |
| `topologies/tspc_div2.yaml`, `tspc_dff.yaml` | the TSPC divide-by-2 and flip-flop (stage 3 in C2MOS order since the fmin fix of 2210007) |
| `design/tspc/size.py` | the sizing sweep: width sets built, extracted and measured with the project's own stages |
| `design/tspc/sizing.json`, `sizing.md` | the chosen sets with the fmax they reached (typ, slow) and the extracted C per net |

## Runs

The figures below name the run that made them ([T1] .. [T9]). Each run is known from the
commit that recorded its figures (its message and the files it changed); the command is
given where that commit names it. No run recorded how many cores it used ("cores: not
recorded"); design/tspc/size.py sizes its pools to the cores it may use (taskset).
"recorded in" is the commit that committed the figure; the run was made before it, on a
working tree the history does not record exactly.
typ = mos_tt 1.20 V 25 C, slow = mos_ss 1.08 V 125 C; every figure is Magic-extracted
unless it says otherwise.

| run | what was run | recorded in | corners | cores |
|---|---|---|---|---|
| T1 | `design/tspc/size.py apc_tspc_div2` (sweep from the widths the cell had at 014ae8f, then the bench's `find_fmax`); a 2/3 variant with DFF2's NAND on A1, one bench point (command not recorded) | 7bc9974 | typ, slow | not recorded |
| T2 | `design/tspc/size.py` sweeps and measurements of apc_tspc_div2, apc_tspc_dff, apc_tspc23 (sizing.json/md of that commit) | e661a34 | typ, slow | not recorded |
| T3 | apc_tspc23 / _fs width sets and the two topology steps, each measured by design/tspc/size.py's stages (sizing.json of c459d38; README of 4086b3a); the search over block orders and chain directions for a routable placement (script not recorded) | c459d38, 4086b3a | typ, slow | not recorded |
| T4 | energy per input cycle at 2 GHz on the divider bench, the sets of 8d4a2fd and a div2 set x0.75 (command not recorded) | a06dae2 | typ | not recorded |
| T5 | two apc_tspc23 in a chain on the divider bench's chain grid, 100 MHz .. 1.2 GHz (command not recorded) | f557c29 | typ, slow | not recorded |
| T6 | divider bench runs of the extracted TSPC cells with every internal node saved (`xdut.*`), and of the same netlists edited (one wire capacitor zeroed; two stage-3 devices swapped) (commands not recorded); the new cells measured by design/tspc/size.py's stages | 2210007 | slow 1 GHz and 1 MHz; fmax typ, slow | not recorded |
| T7 | `design/tspc/size.py apc_tspc_dff` sweep with the fmin screen (round 1 of 3), and apc_tspc_div2 with the same change | 5f96225 | typ, slow | not recorded |
| T8 | `design/tspc/size.py` sweep (round 1) and `--measure-only` of apc_tspc23, apc_tspc23_fs; kit DRC and LVS of the four cells | dca0a18 | typ, slow | not recorded |
| T9 | `make dividers`; `python -m apportion montecarlo --part yield` (100 seeds) and `--part report` | 2d9d826 | typ, slow (yield: typ) | not recorded |
| T10 | the chain at 1.2 GHz: divider bench runs of two extracted apc_tspc23 with every internal node saved, the chain grid of the resized set on a `divider.Pool`, and `design/tspc/size.py --measure-only` of the apc_tspc23 chain set and of apc_tspc23_fs (n5c 0.7, ng 0.6, p2c 0.9); the third-register prototype (design/tspc/proto_third_register.patch) on the same bench (commands other than size.py not recorded) | 60a4461, cb2cd9f | typ, slow | not recorded |

## The 2/3 cell in the thesis's improved form

Thesis *Design of Low power Dividers for a Bluetooth Frequency Synthesizer*, 3.1.3
"Improved Design" (lines 321-333): the output of DFF2 skips DFF1's first branch and pulls
DFF1's node B low directly, so the added path has one and a half clock cycles (line 328); node B forced low for one more cycle extends
the output's high level by one cycle (line 333). Figures 3.5 and 3.6 are not in the text
copy, so the circuit below is a reading of that text, not a copy of the figure.

Nets as in the topology; every stage is on CLK (26 devices).

- **DFF1** (TSPC, D = QB1): stage 1 A1 = !QB1 while CLK = 0; stage 2 B1 precharged while
  CLK = 0, pulled low through the clocked foot MN2C while CLK = 1 by A1 (MN2A) or by the
  swallow pair; stage 3 QB1 = !B1. OUT = !QB1 (output inverter MPO/MNO).
- **DFF2** (TSPC): stage 1 is a clocked NAND, A2 = !(OUT & MODIN) while CLK = 0, with
  the clock PMOS at VDD and the data PMOS (OUT, MODIN) at A2; stages 2 and 3 give
  QB2 <- A2 = QB1 | !MODIN on the edge. **MODOUT = !QB2** (static inverter MPG/MNG) =
  !QB1 & MODIN registered: high for the one CLK period after each edge that found
  QB1 = 0, i.e. once per OUT period, and never while MODIN = 0.
- **Swallow pair** on B1: MNF (gate MODOUT, the thesis's M_N, on B1) over MNP (gate P,
  the thesis's M_c), sharing DFF1's clocked foot. With P = 1, MODOUT = 1 discharges B1
  on the next edge although A1 = 0, so QB1 stays 1 one more period: divide by 3.
  This is the thesis's swapped order (line 328: M_N and M_c switched, faster /3 at the
  cost of /2): with P static, y1 sits at the foot's level and only B1 falls when MODOUT
  rises; the /2 mode is limited by DFF2 here, not by B1, so the cost does not show.

States (QB1, QB2): P = MODIN = 1: (0,1) -> (1,0) -> (1,1) -> (0,1), divide by 3;
P = 0 (or MODIN = 0): QB1 toggles, divide by 2. Model (Verilog, in the topology):
`qb1 <= !qb1 | (!qb2 & P); qb2 <= qb1 | !MODIN; OUT = !qb1; MODOUT = !qb2`.

Where it departs from the cell it replaces (the one before this commit) and why:

- the swallow device was driven from DFF2's first-stage node A2 (half a period of slack)
  through an extra minimum inverter and a three-high PMOS stack; now it is driven from
  DFF2's output through one sized inverter (one and a half periods: OUT is sampled by
  DFF2's first stage while CLK = 0, MODOUT is set on the edge and read by B1 on the next);
- MODOUT was a third register (DFF3) hanging on A2, and MC = P & MODIN a NAND + inverter;
  now MODOUT is DFF2's output itself: MODIN gates DFF2's data, so the swallow needs only
  P (MNP), and 39 devices became 26;
- hold race: MODOUT falls only after B2 discharges, QB2 rises and the inverter switches
  (three stages after the edge), while the swallow discharge of B1 is one stage, so B1
  is decided before MNF turns off; MODOUT rises only on an edge where A1 = 1 discharges
  B1 anyway. Taking DFF2's stage-3 node itself as the swallow gate would be one stage
  shorter but falls in one stage (B2 stays precharged), a race with B1.
- MODIN is sampled by DFF2 on the edge one period after the edge that raised OUT (cell
  i+1's MODOUT comes back as cell i's MODIN): in a chain the loop OUT -> next cell's
  MODOUT must settle within one input period (the old cell allowed two; the thesis asks
  for less than 1.5, sec. 2.3, line 261).
- a standalone divide-by-3 is the same cell without MNP (MNF straight to B1) and MODIN
  tied high (DFF2's NAND becomes an inverter of OUT).

Measured steps [T3] (extracted, the divider bench's fmax search, every mode with MODOUT, same
widths): M_c on B1 and the NAND's clock PMOS at A2: 3.95 / 2.43 GHz typ / slow, limited
at typ by the /3 swallow (B1 not discharged in time) and at slow by the /2 path QB1 ->
OUT -> A2 (A2 reaches 0.71 V by the end of CLK low at 2.5 GHz); the NAND reordered:
passes 4.0 / 2.46 GHz; both changes with the placement below: passes 4.1 / 2.5 GHz
(figures of the final sets in `sizing.md`; these steps were measured on the layout engine
before 2210007).

Router limits met (current engine, apportion/layout_rows.py): with the swallow pair
swapped, the previous block order gave "no free pin position for port P" in one chain
direction and "no in-cell Metal2 track assignment routes net OUT" in the other; a search
over block orders and chain directions (160 of 3840 routable) [T3] found the placement in
the topology of 4086b3a. Four devices on the critical paths sit at the template's
one-finger limits
(NMOS 0.79 um: n2a, n2c, nmc, nfrc, nout; PMOS 1.63 um: p3b), which only multi-finger
devices in the new engine can lift.

Tried and dropped [T1]: DFF2's NAND on A1 (= !QB1 from DFF1's first stage) instead of OUT, to
take the output inverter out of the OUT -> A2 path: /3 mode failed at 3.34 GHz typ where
the OUT version passes (A1 rises only after CLK falls, then A2 must fall in the same
half period).

## fmin: what droops and why (measured on the extracted netlists [T6])

The fmin criterion (divider bench): every dynamic node within 10 % of a rail just before
the CLK edge that reads it. After the resize of e661a34 [T2] every TSPC cell failed it at every
grid point (1 GHz down). Measured at slow, 1 GHz, the node waveforms of
`apc_tspc_div2` (probe of every internal node, `xdut.*`):

- **QB held high while CLK = 0 drooped to 0.93 V** (1.08 V rail): stage 3 had B's device
  at QB and the clocked one at VSS; when CLK falls B precharges, turns that device on and
  QB shares its charge with the foot node n3 (which CLK's fall had pushed to -0.18 V).
  The new engine had drawn n3 as a wire across the cell (1.97 fF, 0.70 fF of it to CLK;
  the old layout's n3 was a shared diffusion, 0.03 fF), which is why the regression came
  with the engine rather than the widths: the pre-resize widths on the new engine failed
  the same way (B 0.865 V, QB 0.845 V at slow 1 GHz).
- **B held high while CLK = 1 drooped to 0.87 V** (charge coupling, not leakage: it is the
  same at 1 GHz and 1 MHz): QB's fall (when B holds and QB discharges) reaches B through
  the gate-drain C of B's NMOS at QB (on, Miller) and the B-QB wire coupling (0.24-0.53
  fF). Zeroing that one wire capacitor in the netlist left B at 0.978 V at 1 MHz: still
  at the edge of the band, the device part alone is about 0.1 V.
- Fix (topology, no width changed): stage 3 in C2MOS order, the clocked NMOS at QB and
  B's NMOS at VSS, as stage 1 already has its clocked PMOS at A. Then QB is cut off from
  the foot while CLK = 0 (no sharing) and B's NMOS drain (the foot) does not swing when QB
  falls (no Miller). Same netlist with the two devices swapped: B 1.019 V (slow 1 GHz),
  1.039 V (slow 1 MHz); fmax 6.5 / 4.0 GHz still pass (apc_tspc_div2, typ / slow). The thesis text (3.1.1, lines
  294-295) fixes what each branch does, not the order inside the third one.
- The layout engine now keeps every stack inner node of a cell with dynamic nodes one
  shared diffusion (weight 150, above the critical nets), keeps critical gate nets in one
  column, anneals 8 seeds, and the router keeps dynamic nodes' Metal2 off the tracks
  beside each other (tests/test_engine.py). Row cells' GDS are unchanged.

apc_tspc23 / _fs, same method [T6], three more mechanisms (all charge sharing or coupling at
an edge, none leakage over the half period):
- A2 (DFF2's NAND, p side: clock PMOS at VDD, data PMOS at A2) at 0.11-0.15 V before CLK
  falls: OUT falls while CLK = 1, the data PMOS joins A2 (held low) to n4 (1.27 V); then
  MP4C's leakage takes A2 to 0.40 V at 1 MHz. Fix: the clock PMOS at A2 (C2MOS order).
- B1 at 0.21 V in the /2 mode (P = 0): with M_N (gate MODOUT) on B1 and M_c (gate P) below
  it, y1 floats while P = 0 and MODOUT's rise joins it to B1 held low. Fix: M_c on B1 and
  M_N below it, the thesis's own order (line 328; the swap it describes trades /2 for /3
  speed). The measured cost is below.
- A2 at 0.79 V in the MODIN = 0 mode (A2 held high every period): OUT's device at A2
  coupled OUT's fall into it, and the floating m4 shared with A2 while OUT = 1. Fix:
  MODIN's device at A2, OUT's at VSS.
- B1 and B2 ran side by side on Metal2 (1.22 fF between two nodes held by charge): B2's
  fall took B1 to 0.89 V. Fix: the router's penalty for a dynamic node's track beside
  another's (B1-B2 then below 0.29 fF [T8], not among either node's three largest couplings in
  reports/wires.md).

## Sizing

`size.py` builds every candidate set with the project's stages (record, layout, GDS,
Magic extraction with parasitic C) and measures it with the divider bench
(`apportion/characterize/divider.py`): see its docstring for the search. The chosen sets
and the fmax the bench's own search found for them are in `sizing.md`; the sweep logs
(every variant and its result) stay in `build/sizing/<cell>/log.json`.

## What limits each cell (extracted, at the first failing point of the fmax search)

Figures of d62336c: the C per net from sizing.md as T2 and T3 left it (the layout engine
before 2210007; today's C per net: `sizing.md`).

- apc_tspc_div2, apc_tspc_dff: the stage-3 node QB cannot finish its transition in half a
  period, seen as Q (div2, dff slow) or QB (dff typ, its pin carries the D wire) missing
  the 0.9/0.1 VDD swing; QB carries 2.9 fF (div2) / 1.6 fF (dff) of extracted parasitic C
  and B 2.2 fF, against the specification's limits (SPEC.md) of 1.5 fF (QB) and 1.0 fF
  (B) for wiring alone. The sweep's steps [T1] from the widths the cell had before it
  (5.74 / 3.48 GHz typ / slow) were all downsizings: n3b/n3c x0.8, p2c, pq, n1d twice
  (x0.85 each), then for the dff p1c and pq (x0.85) [T2], which the div2 takes too
  (6.58 -> 6.72 GHz typ): QB and B carry less, and QB drives D's gates.
- apc_tspc23, apc_tspc23_fs: the sweep's steps [T2] were upsizings of the output inverter
  (OUT) and DFF1's PMOS, then single width sets along the DFF1 -> DFF2 path, each
  measured on its own [T3] (p4o, p4c, nout, p3b up, p4m and pout down), then the two
  topology changes above; what limits now is
  the /2 mode with MODIN = 1, where DFF2 toggles every period:
  QB1 rises, OUT falls, A2 must rise before the next edge, then B2 -> QB2 -> MODOUT;
  MODOUT then misses the swing. MODOUT is the cell's longest net (4.4 fF extracted, the
  return wire across the cell to MNF) and also drives the pin load.

## Figures on the current engine (design/tspc/sizing.md) [T6, T7, T8]

- Placement and router changes above [T6] alter only the four TSPC cells' layouts (every
  other ready cell's GDS byte-equal before/after; draft cells' placements unchanged);
  the four are kit DRC 0, LVS match, rings closed, pins on tracks; widths 9.12 um (div2,
  dff, as before) and 19.68 um (2/3 cells, were 20.64 um).
- Sizing after the circuit changes (size.py with the fmin screen at 1 MHz slow): dff p1
  (p1d, p1c) x0.8 reached 6.87 / 4.22 GHz (the div2 with the same change: 6.44 / 3.95,
  so the div2 keeps its set); apc_tspc23 p4c 0.83 -> 1.04 (A2's rail band in the
  MODIN = 0 mode at slow 1 MHz: 0.970 V -> within), then p6b 0.64 -> 0.8, pg/ng 0.48/0.4
  -> 0.6/0.5: MODOUT, three stages after the edge, fell after the bench's model sample
  (0.95 T) at 3.66 GHz typ / 2.25 GHz slow (count and swing right, model comparison
  'differs': MODOUT '110' against the model's '100' in the /3 mode); apc_tspc23_fs p4c
  1.04 -> 1.3 (A2 in MODIN = 0: 0.960 V -> within), then the sweep's nand_n x0.8.
- The model comparison at the fmax pass point (test_dividers re-simulates it) is the
  edge of the 2/3 cells now: apc_tspc23 agrees at 3.69 GHz typ and the search's pass
  point 3.7 GHz differs in one bench [T8]; `make dividers` [T9] then measured under the
  one criterion (next section).

## The fmax criterion takes the model comparison (27c2805, figures [T9])

- The bench's one fmax criterion (`divider.Run.ok`, read by find_fmax, the claims test,
  the Monte Carlo yield and both size.py) is now count, swing *and* every output equal
  to the cell's Icarus model at 0.95 T after each CLK rise. Before, the search judged
  count and swing and the claims test also the model, so the 2/3 cells' claimed pass
  points (3.7 / 2.27 GHz, 4.13 / 2.53 GHz) failed their re-simulation: MODOUT of the /3
  mode fell after the 0.95 T sample (spice '110', model '100').
- `make dividers` with it: apc_tspc23 3.66 GHz typ / 2.25 GHz slow (targets 3.5 / 2.2:
  met), apc_tspc23_fs 4.04 / 2.48 GHz (targets 4.0 / 2.5: slow not met, a row of
  reports/unmet.md); at every first failing point the /3 mode's MODOUT differs from the
  model at 0.95 T in the cycles where it should have fallen (count and swing pass there):
  MODOUT, three stages after the CLK edge (B2 -> QB2 -> MODOUT), is what limits both 2/3
  cells. apc_tspc_div2, apc_tspc_dff, apc_sdff and apc_div1415 keep their figures (the
  model agrees at their pass points). The widths in sizing.json were chosen and measured
  with count and swing alone (its 'criterion' column says so).
- Monte Carlo yield [T9] (`python -m apportion montecarlo --part yield`, 100 seeds, typ) with
  it: nominal fmax 3.668 GHz (apc_tspc23) and 4.044 GHz (apc_tspc23_fs), both 100/100 at
  0.9 x nominal; apc_static23's nominal fmax there is 0.670 GHz (100/100 at 0.603 GHz),
  where design/static/sizing.json, measured with count and swing alone, gives 957 MHz
  (the static23-fmax rows of reports/unmet.md read that file).

## The chain at 1.2 GHz (branch tspc): measured; a resize that passes it, not adopted [T10]

Two apc_tspc23 in a ripple chain (`divider.chain_benches`) failed at 1.2 GHz slow in all
four (P0, P1) and at typ in P0 = 0, P1 = 1. Measured on the extracted netlists (waveforms
of every internal node of both cells, slow, 1.2 GHz, T = 833 ps; old widths):

- cell 0: CLK -> QB1 falls 143 ps, QB1 -> OUT0 rises 193 ps (OUT0 drives cell 1's CLK
  pin: its 6.5 fF wire and eight clocked gates): CLK -> OUT0 335 ps;
- cell 1 from OUT0's crossing: B2 falls 161 ps, QB2 rises 267 ps, MODOUT1 falls 359 ps
  (rises 373 ps after QB2 falls): MOD1 = cell 0's MODIN settles 694 ps (fall) / 708 ps
  (rise) after the edge that raised OUT0, 125 ps before the edge that samples it;
- cell 0's DFF2 samples MODIN on that edge through its NAND stage 1: on MODIN's fall A2
  must rise through the 0.24 um MP4M and the clock pMOS before CLK rises. It was at
  0.18 V at the edge, so B2 did not discharge and MOD0 pulsed again (P0 = P1 = 0: spice
  010101.., model 000100..; P0 = 1: a second swallow, 6 CLK periods where 5 are due).
- The "Timestep too small" of P0 = 0, P1 = 1 (typ and slow, 1.2 GHz) stops ngspice at
  t = 95.2083 ns, the deck's stop time itself (T/4 + 114 T, where the input pulse starts
  its next rise): a bench artefact at that frequency and ratio, not the cell. All four
  integration options of METHODS stopped there for the old widths; for the chosen set
  the first (gear) stops there and the second (trap) finishes (the bench's own fallback)
  for the resized set below.

Sizing only (topology unchanged), screened with the bench's criterion (chain at slow
1.2 GHz, the three sweep modes at slow 2.22 / typ 3.55 GHz, fmin at slow 1 MHz in the /3
mode):
p4m 0.24 -> 0.48 (A2's rise on MODIN's fall), pout 0.8 -> 1.0 (OUT into the next CLK),
pg/ng 0.6/0.5 -> 0.7/0.55 (MODOUT into the next MODIN), n5a/n5c 0.48 -> 0.6 (B2, the
single cell's MODOUT path) and nmc/nfrc 0.63 -> 0.79. Each of p4m, pout (1.2) or pg/ng
(0.8/0.63) alone left the chain failing at 1.2 GHz slow; pout 1.2 with pg/ng 0.8/0.63
passed the chain but took the single cell to 3.51 / 2.18 GHz; p6b 0.8 -> 1.0 (QB2) passed
both but put B1 at 0.121 V before CLK falls in the /3 mode at slow 1 MHz (fmin; limit
0.108 V), as did n5a/n5c 0.6 without the wider swallow pair (0.147 V): the wider nmc/nfrc
(more leakage to ground from B1 floating low) bring it back within the band.
That set's chain grid (a `divider.Pool` on its extracted netlist: CHAIN_GRID 0.1,
0.25, 0.5, 0.7, 0.85, 1.0, 1.2 GHz x four (P0, P1) x typ and slow, plus 1.4 and 1.6 GHz):
every point up to 1.2 GHz passes at both corners (five runs finished in the second
integration option, method=trap: 0.7 GHz P0 = 1 P1 = 0 typ and slow, 1.2 GHz P0 = 0 P1 = 1
typ and slow, 1.4 GHz P0 = 0 P1 = 1 typ); at typ 1.4 and 1.6 GHz pass too; at slow 1.4 and
1.6 GHz fail (MOD0 pulses in two OUT periods of four, as before) and 1.3 GHz failed in the
screen. So that set takes the chain to 1.2 GHz slow (less than 8 % to spare) and at least 1.6
GHz typ. Its single-cell figures (size.py --measure-only): fmax 3.62 GHz typ / 2.22 GHz
slow (targets 3.5 / 2.2; the committed set 3.66 / 2.25), energy 51.0 fJ at 2 GHz typ, but
fmin 553 MHz typ and 13.4 MHz slow (target <= 1 MHz slow; the committed set 0.093 / 0.616
MHz): A2, held high in the MODIN = 0 mode, sits at 1.079 V (typ) / 0.972 V (slow) before
CLK falls, at the band's edge (n5a's larger gate couples B2's fall into A2; the fmin
screen of the sweep had run the /3 mode only). **Not adopted**: it would trade the
chain-counts row for the tspc23-fmin-slow row. cells/apc_tspc23.yaml keeps its widths
(and sizing.json its figures); the chain set is p4m 0.48, pout 1.0, pg 0.7, ng 0.55,
n5a 0.6, n5c 0.6, nmc 0.79, nfrc 0.79 over the committed ones. Next step for it: the same
with n5a 0.48 (n5c 0.6 alone) or p4c/p4o up for A2, screened in every mode (MODIN = 0
included) at slow 1 MHz.

apc_tspc23_fs (target fig.tspc23fs-fmax-slow, limited by MODOUT in the /3 mode) [T10]: n5c
0.6 -> 0.7, ng 0.5 -> 0.6, p2c 1.0 -> 0.9 (size.py --measure-only: fmax 4.13 GHz typ / 2.56 GHz slow, was 4.04 / 2.48; fmin typ 0.487 MHz, was 0.079: A2 at 1.047 V before CLK falls in the MODIN = 0 mode; fmin slow in sizing.md).
n5a/n5c 0.79 passed fmax but put A2 (held high in the /3 mode) at 0.968 V at slow 1 MHz
(limit 0.972 V) and B1 off its band; n5a/n5c 0.7 with ng 0.6, p2c 0.9 measured 4.13 /
2.56 GHz and fmin 1.0 MHz slow but 553 MHz typ (A2, held high in the MODIN = 0 mode, at
1.079 V, the band's edge 1.080 V: n5a's larger gate couples B2's fall into A2), so n5a
stays 0.6; p2c 0.9 (less leakage into B1 floating low) keeps B1 in its band.

### A third register (measured prototype, not adopted: design/tspc/proto_third_register.patch) [T10]

The one-period MODIN budget is the model's (qb2 <= qb1 | !MODIN samples MODIN on the edge
after OUT rose), so no width set or topology keeping that model gives more. The swallow
itself is due only one edge later (the edge that would raise OUT again): reading MODIN
there gives two periods. Prototype (against commit 0325599): DFF2 takes OUT alone
(qb2 <= qb1), S = !QB2 through a clock-gated pull-up (S may rise only while CLK = 0, so no
domino input rises while a stage evaluates), the swallow pair gated by MC = P & MODIN
(NAND + inverter), and a third TSPC register B3/QB3 on MODIN & S (MODOUT <= S & MODIN on
the swallow edge, buffered by two inverters); model: `qb1 <= !qb1 | (!qb2 & P & MODIN);
qb2 <= qb1; modout <= !qb2 & MODIN`, state qb1/QB1, qb2/QB2, modout/QB3 (and the bench's
qb2 replay taking the cell's own rule). 37 devices; it routes. Measured (slow): the chain
passes every (P0, P1) at 1.2 and 1.6 GHz (fails at 2.0 GHz: OUT0 into cell 1's CLK no
longer swings), but the single cell fails at 2.25 GHz slow / 3.66 GHz typ: S rises only
in the half period CLK = 0 (0.94 V of 1.2 at typ 3.66 GHz) and MODOUT, four stages after
the edge (B3, QB3, two inverters), is late for the 0.95 T sample; with MODOUT = QB3 itself
(one stage less) the pin load kept it at 0.85-0.90 V in the /3 mode. Steps before it
failed for timing reasons worth keeping: S from a static inverter rose while B3 evaluated
(MODOUT pulsed every cycle); A2 added in B3's stack instead stops that but the four-high
stack could not discharge B3 before A2 fell in the /2 mode. Also, with MODIN read one edge
later a MODIN whose window starts on the OUT *fall* (apc_static23's MODOUT, retimed to its
CLK fall) is read in the same OUT period instead of the next: the mixed chain would need
re-checking. Adopting it also changes Liberty (STORAGE, statetable) and the tests that
name MP4M/n4 (test_characterize_seq).

## Open

- In a chain, MODIN must settle within one input period after the edge that raised OUT
  (cell i+1's CLK -> MODOUT delay plus cell i's CLK -> OUT delay and DFF2's setup), where
  the old cell allowed two and the thesis asks for less than 1.5 (sec. 2.3, line 261).
  Two apc_tspc23 in a chain, the bench's grid (100 MHz .. 1.2 GHz, four ratios) [T5]: every
  point counts 4..7, swings and agrees with the model at typ, and at slow up to 1.0 GHz;
  at 1.2 GHz slow the ratios 5 and 7 (P0 = 1) miscount (the old cells failed there and
  at 100, 250 MHz and 1.0 GHz slow: run not recorded). For a first cell at 4.9 GHz this budget is about
  200 ps: a MODIN path with more slack (DFF2 taking !QB1 alone, MODIN gating the swallow
  and MODOUT later) is the next circuit step if the chain needs it. `make dividers` [T9]
  found the chain's failing points at 1.2 GHz typ and slow (its commit message;
  reports/dividers.md).
- Energy per input cycle at 2 GHz, typ (same bench, measured once on the sets of 8d4a2fd [T4]):
  apc_tspc_div2 28.5 fJ, apc_tspc_dff 27.1 fJ (the specification's limit, SPEC.md: <= 1/3
  of dfrbp_1 extracted, 71.8 / 3 = 23.9 fJ, dfrbp_1's figure from reports/dividers.json of
  42fb896; the old sets, at 4.9 / 5.2 GHz fmax, drew
  22.7 / 21.4 fJ: reports/dividers.json of 42fb896, the divider bench, command not recorded);
  apc_tspc23 48.7 fJ, apc_tspc23_fs 54.5 fJ (/3 mode; were 37.8 / 52.3: run not recorded). The div2 set
  scaled x0.75 still draws 24.4 fJ and misses 6.5 / 4.0 GHz: with this layout the fmax
  and the energy targets of the divide-by-2 cannot both be met by widths alone.
- reports/dividers.md/json (and with them test_dividers' claims, Liberty, LEF,
  datasheets, reports/unmet.md) are regenerated by `make dividers` / `make` after merge
  (done in 2d9d826 [T9]).
