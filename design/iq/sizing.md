# I/Q divider sizing on the extracted netlist

## Runs

Each figure below names its run ([Q1] .. [Q5]). A run is known from the commit that
recorded its figures (message and files changed): the run was made before that commit,
on a working tree the history does not record exactly. The command is given where that
commit or the tool's docstring names it. No run recorded how many cores it used. Corners: typ = mos_tt 1.20 V 25 C, slow = mos_ss 1.08 V 125 C.

| run | what was run | recorded in | corners | cores |
|---|---|---|---|---|
| Q1 | `PYTHONPATH=. .venv/bin/python design/iq/size.py [variant ...]`: the first-round variants (v0 .. v8x4, b1 .. b8) built, extracted, on the I/Q bench; raw figures in `design/iq/sizing.json` | fc1bd8e, cfead25 (text); e9341ba (sizing.json) | typ 2 .. 6 GHz, slow 2 .. 4 GHz | not recorded |
| Q2 | reports/iq.md of the committed sizes (b2) as regenerated in that commit: the I/Q report `make montecarlo` writes (the commit does not name the command) | 80e9b98 | typ, slow | not recorded |
| Q3 | `design/iq/probe.py` (one parameter set each; `--fmax`: the bench's band search) and `design/iq/coupling.py` on the second-round sets (b2, n1, n2, k1, k5, k10 .. k12, s3, c2); schematic runs with lumped C (command not recorded) | e7fb170 (coupling of b2), 32d9e51 | typ, slow | not recorded |
| Q4 | the cell built from source (`montecarlo.prepare`), extracted, on the I/Q bench at the report's proof points, and CLK/CLKB swapped; `library.verify_cell` and `symmetry.symmetry` of the three sizes (commands not recorded) | 55e0cb9 | typ 3.56 GHz, slow 2.18 GHz | not recorded |
| Q5 | `design/iq/probe.py` on the committed sizes b2 with the final engine (command line not recorded) | cde3fde | typ 3 GHz, band search typ and slow | not recorded |

`design/iq/size.py` builds each variant of `topologies/iq_div2.yaml` with the layout
engine (mirror-symmetric), extracts it with Magic and runs the I/Q bench
(`apportion.characterize.iq`) at typ 2 .. 6 GHz and slow 2 .. 4 GHz (passes = divides,
full swing 0.9 / 0.1 VDD, I leads Q). Raw results: `design/iq/sizing.json` (variants
measured before the engine's last placement change keep the layout they had then).

What it showed [Q1]:

- The schematic set (v0: sense 0.4 x 4, switch 0.5 x 4, hold 0.4 x 1, hswitch 0.3 x 2,
  pull-up 0.6 x 2; 6 GHz typ on the schematic, run not recorded) does not divide with full swing at 5 GHz
  extracted: 28.3 um of one row puts 11-14 fF of wire on every output (the sense gates of
  the other latch sit across the cell), and the pull-ups cannot charge it in a half period
  (swing 0.34 V at 5 GHz typ).
- Fewer, wider fingers (w up to the template's 0.75 um NMOS finger) shorten the cell to
  20-25 um, but the outputs' wire stays 10-13 fF: stronger pull-ups and sense devices
  (v6: sense 0.75 x 3, switch 0.75 x 4, pull-up 1.6 x 2) reach 4 GHz typ, 2 GHz slow, not 5.
  Every size's extracted fmax stays between 3 and 4.5 GHz typ: wire grows with the
  devices, and the outputs' edges stay slow.
- The nominal extracted phase error is the layout's systematic error: 0.3 to 4 deg, up to
  12 deg in the smallest variant (b1), from the feedback twist's unequal wiring C between
  I/IB and Q/QB (reports/iq.md).
- Several variants did not route (v7, v8, v8x4, b1 and b4 before the engine searched more
  seeds and kept N and P gates of different nets out of one column in mirrored cells).

Chosen: every role 2 fingers (sense 0.75, switch 0.75, hold 0.3, hswitch 0.5, pull-up
1.1 um per finger; `cells/apc_iqdiv2.yaml`), so that the Monte Carlo sizes are the same
widths with nf 4 and 6 (`apc_iqdiv2_x2`, `apc_iqdiv2_x3`), all drawn and extracted; nf 8
(b8, the size x4 first planned) does not route in the one-row template (the router
finds no track for IB near the right end, after 12 placement seeds, 25 minutes wall [Q1]).
Its figures are in `reports/iq.md`. The targets (5.0 GHz typ, 3.5 GHz slow)
are not met: rows in `reports/unmet.md`. What would: a layout whose outputs do not cross
the cell (two rows, the latches stacked, or the sense gates beside the other latch's
outputs), which the one-row template does not give.

## Second round (layout engine and sizes; targets.yaml rows iq-fmax-typ, iq-fmax-slow, iq-systematic) [Q3]

Tools: `design/iq/probe.py` (one parameter set: build, Magic extraction, placement, pair
C, bench points, `--fmax` the divider bench's band search), `design/iq/coupling.py` (the
sigma-orbits of an extracted netlist's capacitors and the phase error left when they are
averaged over a symmetry). Every figure below is a Magic-extracted netlist on the I/Q
bench (`apportion.characterize.iq`), nominal models, typ = mos_tt 1.20 V 25 C, slow =
mos_ss 1.08 V 125 C; phase errors are the bench's (phase - 90 deg, mean of rising and
falling crossings).

### What limits fmax

- At the failing points the low level is what fails: the extracted committed cell (sizes
  below as "b2") at typ 5 GHz sits at 0.27 V low (needs <= 0.12 V) and overshoots
  high (1.24-1.27 V): in the hold phase the hold pair (0.3 um fingers) does not pull the
  low side from the ratioed sampling level to VSS in half a period, and CLK couples the
  outputs up (CLK-I 1.7 fF, CLK-IB 1.4 fF extracted).
- The schematic with lumped C to VSS on I, IB, Q, QB (b2 sizes, clocks unloaded) passes typ
  5 GHz and slow 3.5 GHz with 2 fF, fails slow 3.5 GHz with 4 fF and typ 5 GHz with 6 fF;
  with 8 fF on the clocks too it fails slow 3.5 GHz even with a stronger hold pair. The
  drawn outputs carry 6-9 fF, 70-85 % of it coupling to the other long nets (Magic: I
  8.17 fF = 1.23 to rails/substrate + 6.93 coupling, Q 1.74, CLK 1.68, QB 1.53 fF).
- (a) Smaller cells do not shorten the C: nf 1 where the finger fits (NMOS <= 0.79 um here:
  hold 0.6 x 1, hswitch 0.75 x 1) gives 19.2 um (n1) and 21.1 um (n2) instead of 23.5,
  but the outputs keep 7-8.5 fF (the same six long nets in fewer tracks couple more) and
  neither passes typ 4 GHz; with the topology's outputs marked `critical:` (0.48 um pitch,
  output spans weighted) 21.6 um (k5) fails typ 4 GHz too. (The NMOS finger limit is
  0.79 um in this template, not 0.87: `cells.py` refuses 0.85.)
- (c) Sizes re-chosen on the extracted netlist: a stronger hold pair and hold switch is
  what moves fmax (the low level); larger pull-ups hurt (ratioed sampling); three-finger
  sense/switch devices widen the cell to 27-33 um and the wire eats the gain (s3: outputs
  14-15 fF, typ 5 GHz swing 0.70 V).

| set | sense | switch | hold | hswitch | pull-up | router | width um | typ fmax | slow fmax | phase error at |
|---|---|---|---|---|---|---|---|---|---|---|
| b2 (committed before) | 0.75 x 2 | 0.75 x 2 | 0.3 x 2 | 0.5 x 2 | 1.1 x 2 | before | 23.52 | 3.7 GHz (reports/iq.md) [Q2] | 2.13 GHz [Q2] | 2.38 deg at typ 3 GHz [Q3] |
| b2 | same | | | | | pairs apart (final engine) | 23.52 | none found (see below) [Q5] | none found [Q5] | -0.83 deg at typ 3 GHz (passes there) [Q3] |
| k1 (chosen; final engine) | 0.75 x 2 | 0.75 x 2 | 0.6 x 2 | 0.75 x 2 | 1.1 x 2 | pairs apart | 23.52 | 4.45 GHz (lowest 2.71) | 2.73 GHz (lowest 1.78) | -0.65 deg at typ 3.56 GHz (0.8 x fmax, the report's proof point) |
| k1 (before the notch rule) | same | | | | | pairs apart | 23.52 | 4.5 GHz (lowest 2.74) | 2.76 GHz (lowest 1.78) | -0.37 deg at typ 3.5 GHz, -0.41 at 3.6 GHz |
| k10 | 0.75 x 2 | 0.75 x 2 | 0.75 x 2 | 0.75 x 2 | 1.2 x 2 | pairs apart | 23.52 | passes 4.5 GHz | fails 3 GHz | -0.18 deg at typ 3.5 GHz |
| k11 | 0.79 x 2 | 0.79 x 2 | 0.79 x 2 | 0.79 x 2 | 1.3 x 2 | pairs apart | 23.52 | 4.6 GHz (lowest 3.09) | 2.82 GHz (lowest 1.96) | -0.39 deg at typ 4.5 GHz |
| k12 | 0.75 x 2 | 0.75 x 2 | 0.75 x 2 | 0.75 x 2 | 1.4 x 2 | pairs apart | 23.52 | fails 4.5 GHz | - | -4.39 deg at typ 4.5 GHz; IB/QB 24.6 % apart (fails the mirror check) |

(fmax: the bench's band search, `probe.py --fmax`; "passes"/"fails": single points. The
search starts from the grid 0.5, 1, 2, 4, 8 .. GHz: the committed sizes routed by the
final engine pass typ 3 GHz but no grid point at either corner (their band lies between
2 and 4 GHz), so the search reports no fmax for them; k1's bands contain 4 GHz (typ) and
2 GHz (slow, 0.22 GHz above its lowest frequency), so its search reads them. k10,
k11, k12 and the first k1 row were routed before the router's notch rule (below); k1 and
k10 re-measured after it: k10 -0.45 deg at typ 3.6 GHz, fails typ 4.5 GHz narrowly as k1
does, 1.07 V swing.) None
reaches 5 GHz typ or 3.5 GHz slow: iq-fmax-typ and iq-fmax-slow stay unmet. k1 is kept
(k11 gains 0.1 GHz at the template's largest NMOS finger and a narrower band; k10 is
within the noise of k1), and the Monte Carlo sizes keep its widths with nf 4 and 6.
Built with the final engine (`library.verify_cell`, `symmetry.symmetry`) [Q4]: apc_iqdiv2
23.52 um, apc_iqdiv2_x2 41.28 um, apc_iqdiv2_x3 60.48 um (widths unchanged), each kit DRC
0, kit LVS match, ring closed, pins on tracks, mirrored (largest pair difference 12.0 %,
9.4 %, 7.0 %). The Monte Carlo sizes changed with the cell (hold 0.6, hswitch 0.75 um
fingers at nf 4 and 6): reports/iq.md and reports/montecarlo.md need regenerating.

### Where the systematic phase error comes from (b)

- Equal pair C is not what the phase needs: adding lumped C to VSS on the lighter net of
  I/Q and IB/QB of the committed cell (so that each pair's total C is equal) moves the
  typ 3 GHz error from 2.38 to 2.55 deg; with CLK/CLKB too, 2.34 deg.
- The circuit's symmetry is sigma (latch A -> latch B, I -> Q -> IB -> QB -> I, CLK <->
  CLKB), of order 4; the mirror realises M (I <-> Q, IB <-> QB) only. `coupling.py`
  averages the extracted capacitors over a symmetry group and re-runs the bench:
  committed cell, typ 3 GHz: as extracted 2.381 deg, averaged over sigma 0.000 deg, over
  M 1.94, over S2 (I <-> IB, Q <-> QB) 2.61, over M and S2 together 1.96. k1 at typ
  3.6 GHz (0.8 x its fmax, the report's proof point): as extracted -0.41, sigma -0.002,
  M +0.77, S2 -0.44, M and S2 +0.80 deg. So the whole error is the capacitors' departure
  from sigma, and no mirror-symmetric drawing removes it: even an exact M image leaves
  the sigma-orbits {I-Q, Q-IB, IB-QB, QB-I} and {CLK-I, CLKB-Q, CLK-IB, CLKB-QB}
  unequal (committed cell: 1.74 / 2.23 / 0.65 / 1.53 fF; 1.68 / 1.01 / 1.43 / 1.43 fF).
  In k1 the M-asymmetric part (nets crossing the centre line take two tracks) partly
  cancels the twist's part; the sign and size of the error change from one routing to
  the next (-4.4 to +3.6 deg over the variants above).
- Router notch rule (mirrored cells only): the first k1 routing put two Metal2 pieces of
  IB on one track 0.12 um apart (a hop of IB on another track between them): the kit DRC
  flagged M2.b once. The router now refuses a track where a hop would end closer than
  M2.b to the net's own piece without meeting it (`tests/test_symmetry.py`
  test_no_metal2_notch). Final k1: pair C I/Q 7.267 / 8.255 fF (12.0 %), IB/QB 7.971 /
  7.503 (5.9 %), CLK/CLKB 5.848 / 5.313 (9.1 %), ta/tb 1.191 / 1.241 (4.0 %), ha/hb
  1.139 / 1.139 (0.0 %); at typ 3.56 GHz the error is -0.651 deg as extracted, 0.000
  averaged over sigma, +0.769 over M, -0.662 over S2, +0.768 over M and S2.
- Router change (`layout_route.MIRROR_COUPLING_PENALTY`, mirrored cells only): the nets
  of the mirror pairs keep their Metal2 off one another's neighbouring tracks (1 um of
  added Metal1 per um side by side). On the committed sizes it lowers the output C by
  0.3-0.8 fF and the error at typ 3 GHz from 2.38 to -0.83 deg; with weight 3 or 8 the
  search lands on another placement and -3.5 deg: the weight is kept at 1. Marking the
  outputs `critical:` instead gives 0.31 deg (c2, typ 3 GHz) but I/Q 17.6 % apart, which
  the mirror check (15 %) refuses: not kept.
- What would meet 0.1 deg: capacitors equal under sigma. Given an exact mirror (M), they
  are exactly when every net couples to the two nets of each output pair alike: C(X, I)
  = C(X, IB) for every X other than I and IB, and C(X, Q) = C(X, QB) (then each sigma-orbit
  above collapses to one value; `coupling.py` prints this balance). k1 is far from it:
  CLK to I/IB 0.93 / 2.08 fF, CLK to Q/QB 1.30 / 0.08, I to Q/QB 1.04 / 1.20, ta to Q/QB
  0.01 / 0.61 fF, and its M part is not exact either (CLK-I 0.93 against CLKB-Q 1.74 fF:
  CLK and CLKB cross the centre line, and a net crossing it and its image cannot both
  lie on one track). A drawing that meets it routes I/IB and Q/QB as balanced pairs
  (each third net beside both alike, e.g. between them, or the pair swapped half way) and
  twists the crossing nets at the centre line (one crossing lifted to Metal3), which the
  one-row Metal2-track router does not do. iq-systematic stays unmet.

### At the report's proof points (what `make montecarlo` will measure) [Q4]

The cell built from source (`montecarlo.prepare`, as `tests/test_iq.py` does), extracted,
at 0.8 x its fmax: typ 3.56 GHz divides, full swing (1.158 V), I leads Q, I follows the
CLK falls, phase error -0.651 deg; slow 2.18 GHz the same, 1.043 V, -0.558 deg; CLK and
CLKB swapped at both points: caught by the edge check (I follows the rises). Until
reports/iq.json is regenerated, three tests of `tests/test_iq.py` compare against the
committed figures of the previous sizes and fail: the extracted slow run at the old proof
point 1.71 GHz (below this cell's lowest slow frequency, 1.78 GHz), the extracted typ
row (2.37006 deg committed) and the schematic 4.8 GHz row (swing 1.20548 V committed,
1.16372 V now). reports/iq.json was regenerated in 622eb1f (`make montecarlo --part iq,
--part sigma` on a fresh clone, as its message says; cores not recorded): extracted fmax
4.45 GHz typ, 2.73 GHz slow.
