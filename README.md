# apportion-cells

Divider cells for IHP SG13G2, generated from parameter sets: a row template 5.04 um high
(12 Metal1 tracks of 0.42 um) on a 0.48 um site, closed ptap1/ntap1 rings that the kit's
LVS sees, and cells that are clean in the kit's own DRC and LVS.
Every transistor is `sg13_lv_nmos` / `sg13_lv_pmos` at L = 0.13 um, for 1.2 V.

## Two commands

On a fresh machine of this kind (Magic 8.3, KLayout, the kit in `$PDK_ROOT`):

```
make          # build and verify the whole library; rewrites reports/cells.md
make test     # the tests (what .ci/run calls)
```

`.ci/run` first checks every tool the tests call (magic, ngspice, iverilog/vvp, sta,
openroad, yosys, klayout, make, python3 >= 3.11 with venv, `$PYTHON_EXE` with klayout, ORFS
at `$FLOW_HOME`, the kit); run as root it installs Debian's package of a missing tool,
otherwise it fails naming it. It then runs `make test` with HOME an empty folder and
prints `reports/unmet.md`. `.ci/run --check` is the check alone.

The kit is `$PDK_ROOT/$APC_KIT` (`APC_KIT` defaults to `ihp-sg13g2`; `$PDK`, which the
machine sets to another kit, is not read). Any other name, or a missing kit folder, stops
every command before it writes anything (`apportion/kit.py`).

Both create `.venv` from PyPI first (`requirements.txt`: jinja2, PyYAML, klayout,
matplotlib, numpy, pytest, distributed).
The kit's DRC and LVS runners run under `$PYTHON_EXE` (the machine's EDA Python, default
`/opt/eda/bin/python`).

| command | what it does | time (its run: [R..] below the table) |
|---|---|---|
| `make` | builds every cell (GDS, CDL), writes LEF, Verilog, merged CDL, extracts and characterizes at three corners (Liberty), draws the datasheets, runs the kit DRC and LVS per cell, our ring/layer/pin/XOR checks, DRC on the abutment array and the tapless rows; rewrites `reports/cells.md` and the files under `libs.ref/apc_sg13g2/` | every row simulated (a change to every cell, or `FULL=1`): 70.3 minutes wall on 6 cores [R7], before rows were regenerated per cell; one cell's width changed (apc_tspc_div2): 17.6 minutes wall on 3 cores, of which about 2 minutes simulating (3 Liberty groups, 54 divider runs) and 11.5 minutes the kit DRC/LVS, arrays and gap rows of `verify` [R8]; nothing changed (a fresh clone): 21.3 minutes wall on 2 cores, nothing simulated, about 16 minutes of it `verify` [R9] |
| `make test` | rebuilds every cell from source in a scratch folder and checks all of the above (committed views and reports equal the regenerated ones), one arc per cell re-simulated against its table (a CLK -> Q arc for flops), setup by simulation, OpenSTA, every claimed fmax and fmin re-simulated at its two points, the routed block (ORFS, DRC, LVS, antennas), damaged copies and bad parameter sets; `.ci/run` then prints `reports/unmet.md`. Where a whole proof is `make`'s, CI re-checks a sample: the Liberty of every cell but apc_fb1415 at all three corners (`tests/conftest.py` CHARACTERIZE_SKIP; apc_fb1415's tables against fresh simulations at every corner; the rows of `reports/interpolation.md` of every cell but apc_fb1415), the gap rows with each ringed cell in each orientation once on either side of a gap (32 pairs in rows of 8; `make` checks every ordered pair, 1024, whose figures `reports/cells.json` holds), the hard macro's fmax claims at typ (`tests/test_dividers.py` MACRO_CORNERS), one Monte Carlo yield seed of the 2/3 cell with the fewest transistors, 20 I/Q seeds | see `reports/ci_time.json` (2 cores; its `how` names the run) |
| `make list` | cell names, one a line, then the routed designs (`apc_mmd`) | 1 s [R1] |
| `make build`, `make build-<cell>` (`python -m apportion build [CELL ...] [--out DIR]`) | GDS into `build/gds/`, CDL into `build/cdl/`, the generated Magic Tcl into `build/tcl/` | 1 s a cell [R1] |
| `make views` | LEF, Verilog and merged CDL into `libs.ref/apc_sg13g2/` | 2 s [R1] |
| `make characterize` | Magic extraction with parasitic C (`build/pex/`), ngspice NLDM tables at typ/slow/fast of the (cell, corner) groups whose inputs changed, Liberty written from the groups (What `make` regenerates, below); `reports/interpolation.md` and `.json` (the tables against fresh runs at small loads; figures `fig.nldm-*`) | about 90 s [R1] |
| `make twins` | the kit's sg13g2_inv/buf_1/2/4, tiehi, tielo extracted by Magic from the kit's GDS and simulated on our bench at typ/slow/fast into `libs.ref/apc_sg13g2/doc/twins.json` (what the datasheets show beside ours) | about 1 minute [R1] |
| `make dividers` | the divider bench on the extracted clocked cells and the kit's sg13g2_dfrbp_1 (schematic and extracted): fmax, fmin, energy, CLK -> out, of the cells (and the two-cell chain) whose inputs changed; `reports/dividers.md` and `.json` written from the rows | every row: 714 runs, 58.3 minutes wall on 5 cores, the five ngspice processes busy nearly throughout (about 290 CPU-minutes) [R10]; one cell (apc_tspc_div2): 54 runs, under 2 minutes on 3 cores [R8] |
| `make montecarlo` | the I/Q divider (draft `apc_iqdiv2`, drawn mirror-symmetric) on its bench, schematic and Magic-extracted: fmax typ/slow, phase error and swing against input frequency, the library checks of its drawn sizes (`reports/iq.md`, `.json`); Monte Carlo with the kit's mismatch sections: I-to-Q phase-error sigma at three drawn, extracted sizes (`apc_iqdiv2`, `_x2`, `_x3`: every nf x 1, 2, 3, L kept) x 200 seeds at a frequency inside every size's band, with the Pelgrom fit, and the fmax yield (0.9 x nominal fmax) and fmax histogram of every 2/3 cell, extracted, 100 seeds each (`reports/montecarlo.md`, `.json`, two PNGs); `--dask N` runs it on a local Dask cluster | on 2 cores shared with other jobs: I/Q report (schematic and extracted) about 8 min [R5], I/Q sigma bands and 600 extracted runs: see `reports/montecarlo.json` `iq_extracted` `wall_s` [R6]; 2/3 yield about 20 s per seed and cell (about 75 min for 2 x 100 seeds) [R5]; a longer sweep of the same netlists resumes |
| `make unmet` | `reports/unmet.md`: every item of `SPEC.md` not built or a draft, every built item whose evidence is missing, every figure of `targets.yaml` the committed measurements do not meet, every listed miss (`misses.yaml`); also rewrites SPEC.md's figures table | 1 s [R1] |
| `make wires` | wire length and Magic-extracted C per net of every cell whose GDS or record changed: `reports/wires.md` and `.json` (figures `fig.*-wire-*`) | about 30 s [R3] |
| `make datasheets` | one PNG page per cell whose page inputs changed into `libs.ref/apc_sg13g2/doc/` | 20 s [R1] |
| `make block` | places and routes `flow/designs/apc_block` with ORFS on our platform, merges GDS, kit DRC and LVS | about 1 minute [R1] |
| `make macro` | the hard macros (`apc_div1415`): ORFS flow on `flow/designs/<cell>`, merged GDS into `build/macro/<cell>/`, kit DRC (with and without fill) and deep LVS, the macro's transistors against its flat topology, OpenROAD's abstract LEF; writes `libs.ref/apc_sg13g2/{lef,cdl}/<cell>.{lef,cdl}` | about 90 s on 2 cores [R4] |
| `make mmd` | the multi-modulus divider `apc_mmd` (needs `make macro`): its netlist's ratio for all 32 control words in Icarus, the ORFS flow on `flow/designs/apc_mmd` with the 14/15 macro placed as a block, kit DRC (with and without fill) and deep LVS, the routed netlist against the source, routed length and Magic-extracted C per net; writes `libs.ref/apc_sg13g2/{lef,cdl,verilog}/apc_mmd.*` and `reports/mmd.md`, `.json` | about 4 minutes on 8 cores [R11] |
| `make mmd-proofs` | the multi-modulus divider extracted by Magic from its merged GDS (`build/pex/apc_mmd.spice`, its transistors equal to its cells'), simulated in ngspice on the divider bench's deck for N = 224, 240, 248, 255 at typ (2.5 GHz) and slow (1.6 GHz): output periods counted after 32 settling cycles, OUT edges equal to the Icarus model's; one job per proof on the job runner, the proofs whose inputs changed (`reports/mmd_proofs.json` `inputs`); `reports/mmd.md`'s last section | see `reports/mmd.md` (simulated and CPU time per proof) |
| `make bench` | times regenerating `apc_inv_1` (layout + DRC + LVS) against the kit's DRC alone, in CPU seconds of the runners (wall time under a varying load is not repeatable), round robin, into `reports/bench.json` (figure `fig.regen-time`); then the characterization per cell per corner against one ngspice run of the kit's inverter; both as ratios; then a Monte Carlo run of the I/Q divider against a plain transient of the same netlist, and an 8-seed sweep on the local process pool against a local Dask cluster of two workers | about 4 minutes [R1] |
| `make help` | the targets | |

Runs of these times. R1: each time first written with its row (`make list`, `build`:
6d6cc48; `make`, `views`, `characterize`, `datasheets`, `block`: fa85238; `twins`:
e6019af; `unmet`: a9b9af0; `bench`: daf8149), on 8 cores (the column's former heading); the runs themselves
are not recorded (no output, commit or cores used kept), and the library has grown since
(static cells, the I/Q sizes, the hard macro): old orders of size, not measurements of
today's tree. R2: written in a9b9af0, run not recorded. R10: `taskset -c 3-7 make dividers FULL=1`
on a clone of b539a21 (5 cores, nothing else on them), rc 0: 8 cells and the chain, 714
runs, 3496 s wall; every figure as committed. R11: `python -m apportion.mmd` on 950d02d with
this design's files uncommitted, 8 cores, rc 0: 3 min 55 s wall (flow 92 s); its build
alone (`mmd.build`) under `taskset -c 0,1`: 208 s wall (flow 83 s), the same figures, CDL
and LEF byte for byte.
R3: written in cfb9b84, whose message names `make build`, `views`, `wires`, `verify` on 2
cores; the time itself is not recorded. R4: `make macro` on 2 cores, written in 7f658ef
(run not otherwise recorded). R5: `make montecarlo` on 2 cores shared with other jobs,
written in 1b4f3aa (yield) and cfead25 (I/Q report); commit of the timed tree not
recorded. R6: `reports/montecarlo.json` of 622eb1f (`make montecarlo --part iq`,
`--part sigma` on a fresh clone, as that commit says; cores not recorded). R7: `make` on a
fresh clone of a930431, 6 cores, HOME an empty folder: 70.3 minutes wall, rc 0; after the
macro step it printed nothing for about 65 minutes (the divider bench). R8: a fresh clone of
the `regen` branch at f7c816d with `cells/apc_tspc_div2.yaml` `nq` w 0.5 -> 0.55 (not
committed), `HOME=<an empty folder> taskset -c 2,3,4 make` (the venv from PyPI included),
3 cores, rc 0, 1057 s wall (17.6 minutes). It printed `wires: 1 of 17 cells to measure
(apc_tspc_div2)`, `characterize: 3 of 60 (cell, corner) groups to simulate: typ
apc_tspc_div2; slow apc_tspc_div2; fast apc_tspc_div2`, `characterize --macros: 0 of 3`,
`dividers: 1 of 8 cells to simulate (apc_tspc_div2); the chain kept`, then a line per
search and `dividers: 54 runs`, `macro bench: 0 of 1 bench files rewritten`, `twins: kit
twins unchanged`, `datasheets: 1 of 21 pages to draw (apc_tspc_div2)`; the files it
changed were that cell's rows alone (its Liberty groups at three corners and their hashes,
its rows of `reports/dividers.*` and `reports/wires.*`, its page and hash, its MACRO in the LEF
and its subcircuit in the CDL) and the reports' `Run:` lines (`sta.md`, `cells.md`), `reports/unmet.md` (its
energy figure, 27.8 -> 28 fJ). By the files' times: build, views and the macro's flow 4
minutes, the simulation 2 minutes, `verify` 11.5 minutes. R9: the same on a fresh clone
of f7c816d with nothing changed, `taskset -c 5,6`, 2 cores, rc 0, 1279 s wall (21.3
minutes): every stage printed 0 rows to run (`wires: 0 of 17`, `characterize: 0 of 60`,
`characterize --macros: 0 of 3`, `dividers: 0 of 8 cells to simulate; the chain kept`,
`macro bench: 0 of 1`, `twins: kit twins unchanged`, `datasheets: 0 of 21`) and the one
file it changed was `reports/cells.md`'s `Run:` line; build, views and the macro's flow
about 5 minutes, `verify` about 16.

Time of `make test` on two cores (`taskset -c 0,1 make test` on a fresh clone, `CI=true`): see `reports/ci_time.json` (`minutes`); `targets.yaml` (`fig.ci-time`) holds it to 60 minutes and
`reports/unmet.md` lists it while it is not met.

Nothing under `build/` is committed; GDS is always rebuilt from source.

## What `make` regenerates

Every committed figure of a cell records a hash of what it was computed from
(`apportion/inputs.py` says exactly what goes into each, and why): its Liberty groups
(`libs.ref/apc_sg13g2/lib/inputs.json`, a hash per file and cell, with the table
templates each group names), its rows of `reports/interpolation.json`, its row of
`reports/dividers.json` (`inputs`; the two-cell chain's `chain_inputs`), its row of
`reports/wires.json` (`inputs`), its datasheet (`libs.ref/apc_sg13g2/doc/inputs.json`),
the kit twins' table (`doc/twins.json` `inputs`), a macro's bench figures
(`doc/<macro>_bench.json`: its row of `reports/dividers.json`, copied). The hashes are of
the cell's record, its Magic-extracted netlist (or its GDS, for the wires and the page),
the deck templates and the models of the corner; the Python code of a stage is in none of
them. `make`, `make characterize`, `make dividers`, `make wires`, `make twins` and `make
datasheets` simulate (or measure, or draw) only the rows whose hash differs from the
committed one, and write the merged files from the rows kept and new
(`apportion/regen.py`, `apportion/characterize/divider_rows.py`,
`views/liberty.assemble`), byte for byte as a run of every row writes them (the `Run:`
line apart: it names the run that wrote the file). With nothing changed nothing is
simulated and none of these files is written. `FULL=1` (`--full`) runs every row again:
what a change to a stage's code needs. `tests/test_inputs.py` computes every committed
row's hash from the tests' fresh build and fails naming the file and the cell of a stale
row.

`make` prints one line per stage (`build:`, `views:`, `macro:`, `wires:`,
`characterize:`, `dividers:`, `twins:`, `datasheets:`, `verify:`), how many rows each
stage runs out of how many, and on the long ones a line per finished job
(`characterize: apc_tspc_div2 slow done, 2 of 3 (cell, corner) jobs, 95 s`; `dividers:
apc_tspc_div2 typ fmax 6.8 GHz, 1 of 4 searches, 88 runs so far`, then `apc_tspc_div2
done` and the runs in all).

The committed rows were stamped, not re-simulated (commit 8cfbdb4, and f7c816d for the
datasheets): the hashes were computed on a fresh build (two builds gave the same) and
recorded on the rows as they were committed. What shows that those rows are what the
current inputs give is CI's sampled re-simulation, run on the stamped tree with
`taskset -c 5,6 .venv/bin/python -m pytest tests/test_inputs.py tests/test_twins.py
tests/test_tables.py tests/test_characterize.py tests/test_dividers.py` on c7af5cd: 153
passed in 32.7 minutes (the Liberty of every cell but apc_fb1415 at three corners against
fresh runs, the tables at the small loads, every divider claim at its passing and first
failing point, the macro's claims at typ, the twins' table at one point each), with
`tests/test_engine.py`, `test_views.py` (the datasheets redrawn), `test_targets.py` on
f7c816d (83 passed; `test_runs.py`'s interpolation.md check fails there as on main: the
committed interpolation.md has no `Run:` line yet); and sg13g2_dfrbp_1's divider row run
again alone (its hash altered in a scratch copy: 40 runs, 3.3 minutes on 2 cores) came out
byte for byte as committed, its lines of `dividers.md` included. The three library Liberty
files and `reports/interpolation.json` were moreover regenerated in full, byte-identical,
by `python -m apportion characterize --rows` on 407c21d (12c7e3b), whose cells and decks
are the ones hashed here. Not re-simulated since they were committed: the macro's Liberty
(CI's `tests/test_macro.py` checks one arc against a fresh run; not run for this change),
the divider bench's energies, CLK -> out delays, proof tables and chain grid of every row
but sg13g2_dfrbp_1's (written by the run named in `reports/dividers.md`), the macro's
divider claims at slow.

## Where things are

| what | where |
|---|---|
| the rule table: every kit rule value used (with its rule name) and every template dimension, NWell and pSD edges | `rules.yaml` |
| coordinates of the row template, derived from that table | `apportion/template.py` |
| circuits (ports, devices with roles, placement order) | `topologies/*.yaml` |
| cells: one parameter set each (topology, ring on/off, `w` and `nf` per role, `status`), the one cell list | `cells/*.yaml`, read only by `apportion/cells.py` into one record per cell that every stage takes |
| the specification: every cell, view, corner, design, proof, fault class and figure under a stable id, its status and where its evidence lives | `SPEC.md`, read by `apportion/spec.py` |
| the figures' measurements (ids `fig.*` of SPEC.md), the listed misses, and the one list of what is not yet built or met | `targets.yaml`, `misses.yaml`, `apportion/targets.py`, `reports/unmet.md` |
| parameter set -> rectangles on the template: one engine, `plan(cell)` | `apportion/layout.py` (the entry), `apportion/layout_parts.py` (frame, rings, contacts, gate fingers), `apportion/layout_place.py` (fingers into N/P columns), `apportion/layout_route.py` (terminals, nets on Metal1 and in-cell Metal2 tracks, pins) |
| hard macros: a cell record with `macro: <design>` laid out by ORFS from our row cells (`flow/designs/<design>`: structural Verilog, SDC, placement), one flow for the test block and the macros, the macro's CDL, flat comparison and LEF | `apportion/block.py`, `apportion/macro.py`, `tests/test_macro.py` |
| the divider bench (fmax, fmin, energy, CLK -> out on extracted netlists; the kit's dfrbp_1 beside them); its one fmax criterion `Run.ok` (exact count, 0.9/0.1 VDD swing per output period, every output equal to the cell's Icarus model at 0.95 T after each CLK rise), read alike by the report's search, the claims test, the Monte Carlo yield and `design/*/size.py` | `apportion/characterize/divider.py`, `reports/dividers.md`, tested by `tests/test_dividers.py` |
| widths of the TSPC cells chosen by simulation (variants built, extracted and measured on that bench), the 2/3 circuit against the thesis (*Design of Low power Dividers for a Bluetooth Frequency Synthesizer*, 3.1.3) | `design/tspc/size.py`, `design/tspc/sizing.md`, `design/tspc/README.md` |
| the I/Q divider's bench (divides by 2, I leads Q, edges, phase error, swing, fmax) | `apportion/characterize/iq.py`, `templates/char_iq.sp.j2`, `reports/iq.md`, `tests/test_iq.py` |
| mismatch from the kit's `<corner>_mismatch` sections, per instance and seed | `apportion/characterize/mismatch.py` |
| Monte Carlo: I/Q sigma at three sizes, 2/3-cell fmax yield | `apportion/characterize/montecarlo.py`, `reports/montecarlo.md`, `tests/test_montecarlo.py` |
| runs as a job list on any `concurrent.futures` executor (local pool, Dask) | `apportion/characterize/jobs.py` |
| rectangles -> Magic Tcl (`templates/cell.tcl.j2`) -> Magic batch -> KLayout finish -> GDS | `apportion/build.py` |
| CDL from the topology (`templates/cell.cdl.j2`) | `apportion/netlist.py` |
| kit DRC / LVS runners, read for their real outcome | `apportion/verify.py` |
| our checks: ring closed and enclosing, layer set (no nBuLay), XOR against kit cells | `apportion/checks.py` |
| abutment array, tapless rows, gap rows (empty and filled) | `apportion/arrays.py` |
| build all / verify all / report | `apportion/library.py`, `reports/cells.md` |
| tests; bad parameter sets | `tests/`, `tests/cases/` |

### How a cell becomes GDS

1. `cells/<cell>.yaml` is read with its topology and checked (roles, 5 nm grid, minimum
   width Act.a, fit in the template, finger counts); a bad set stops here with an error
   naming the cell and the parameter, before any file is written.
2. `layout.plan()` is the one layout engine, for every cell (a row cell is its simplest
   case, a tap or fill cell its frame alone):
   - *placement* (`layout_place.py`): every device is nf fingers; columns alternate
     diffusion and gate at `column_pitch` (0.41 um = V1.a + V1.b; 0.48 um in cells whose
     topology marks critical nets, whose Metal1 strips then couple less), NMOS below the
     ring gap, PMOS above. A seeded search (simulated annealing, deterministic) orders N/P pairs with
     one gate net (one column, so that gate net crosses the gap on one Metal1 strip) and
     single fingers; side-by-side fingers share diffusion where they have a net in common
     (Euler chains), otherwise an empty column breaks the Activ. It minimizes, in columns,
     the width, the span of every net, 4 x that of a stack's inner node and much more that
     of the nets the topology marks `critical:` (up to three: 30 x each, more share 100 x;
     x2 for the first listed down to x1 for the last). In a cell with dynamic nodes (a
     TSPC cell) a stack's inner node weighs 150 x, above every critical net (a wired foot
     node charge-shares with a held node: fmin), a critical gate net split over two
     columns costs 4 columns of its span, and 8 seeds are annealed instead of 3. The search
     starts from a shuffled order and, where no such placement routes, from nine more
     seeds, then from the topology's device order (which keeps a large cell's blocks together); a cell of more than 20 N/P
     items, whose anneal is cut short by its time cap, tries the device order first
     (apc_static23: none of three shuffled starts routed, placement runs of 2c2acee, command
     not recorded; not in a mirrored cell). The result is kept in
     `build/place/` under a hash of its inputs.
     A topology with `mirror: {devices: [[a, b], ...], nets: [[x, y], ...]}` (every device
     in one pair of one type and role, drain/source nets images under the net pairs) is
     drawn mirror-symmetric: the search orders the left half, the right half is its image
     finger for finger, the columns are centred in the cell, twin hops (a net's hop and its
     image net's mirrored hop) take one Metal2 track where both fit and pins of image ports
     lie mirrored; the cost adds 30 x each net pair's span difference and the kit's LU.d
     (ntap bar in the gap within reach of a PMOS contact). The router keeps the paired nets' Metal2 off one
     another's neighbouring tracks (1 um of added Metal1 per um side by side: their
     coupling is most of the I/Q divider's output C; `design/iq/sizing.md`). `apportion/symmetry.py` checks
     the built cell: device layers equal their mirror image exactly, and each net pair's
     Magic-extracted C within 15 % (`tests/test_symmetry.py`, damaged copies caught). Cells
     without `mirror:` take the same path as before (their GDS were byte-identical before and
after, as compared when this path was added, 0210bcb).
   - *routing* (`layout_route.py`): every gate has a poly contact on its own side of the
     gap (GatPoly never crosses a ring); terminals of one net in one column join on
     Metal1; pins (Metal1 pads on a Metal1 and a Metal2 track, joined to their net by a
     short Metal1 jog) are placed first and keep the Metal2 around them free; each net then
     runs from terminal column to terminal column on in-cell Metal2 tracks (y = k x 0.42),
     one track per hop, chosen by a depth-first search (in a cell with dynamic nodes a
     track beside another dynamic node's Metal2 costs 2 um of Metal1 per um side by side). A net that cannot be routed stops
     the cell with an error naming the cell, the net and what blocks it, before any file is
     written (`tests/cases/apc_bad_route.yaml`).
3. The plan is rendered into Magic Tcl and Magic writes GDS (`magic -dnull -noconsole` with
   the kit's magicrc). The ptap ring is Magic's `ptap` type (Activ + Substrate 40/0); the
   ntap ring is `nsd`, not `ntap`, which would write nBuLay under the whole NWell.
4. A KLayout finishing step replaces Magic's pSD with the template's pSD shapes (so the pSD
   edges are exactly those in `rules.yaml`) and adds the TEXT 63/0 labels `sub!` and `well`
   by which the kit's LVS deck extracts the rings as ptap1 and ntap1 devices. Output goes to
   a temporary folder and is moved into place only when complete; no timestamps are
   written, so the same parameters give the same bytes.

### The template

- Rails: VSS and VDD on Metal1, 0.40 um, centred on the row edges, so rows mirrored in Y
  share them. Ring edges under the rails and on the cell's left and right edges are centred
  on the edge too, so abutting cells share them.
- Pins: Metal1 pads 0.22 x 0.30 um centred on a Metal1 track (y = k x 0.42) and a Metal2
  track (x = 0.24 + i x 0.48): a router lands a Via1 on each.
- The ring-to-ring gap holds the ptap ring's top edge, the NWell edge (y = 2.10) and the
  ntap ring's bottom edge; NMOS fingers are at most 0.87 um, PMOS at most 1.63 um.
- Tapless cells (`ring: false`) have the same outline and keep-outs, abut anything, and are
  placed between `apc_tap` cells; alone they carry no tie, so the kit flags only LU.a/LU.b,
  and their DRC figure in the report is taken between two tap cells.
- Fill cells carry the ring-level pSD across their width, so that a one-site fill between
  two ringed cells leaves no pSD notch (pSD.b).
- **Fill is mandatory.** Every site of a row between placed cells must hold a fill cell
  (`apc_fill_1`, `apc_fill_2`; the LEF says so too). An empty gap of whole sites fails the
  kit DRC: one site pSD.b, two NW.b, and where rows stack, wider gaps too (NW.b, NBL.b,
  pSD.b between a gap and the cells of the next row). The template cannot be made
  gap-safe without growing the cells: the NWell must overhang the ring bars on the cell
  edges by NW.e, so two cells' NWells one or two sites apart are closer than NW.b, and no
  fixed overhang merges gaps of every width. The ORFS flow's filler step fills every gap
  (`FILL_CELLS` in the platform), and the block test proves no site is left empty.
  `reports/cells.md` gives the kit DRC of rows with gaps of 1, 2 and 3 sites between
  every ordered pair of ringed cells, empty and filled.

## Adding a cell

1. If the circuit is new, write `topologies/<name>.yaml`: ports, devices (type, role,
   d/g/s nets) and, optionally, `critical: [net, ...]`, the nets whose wiring the placement
   keeps shortest (a TSPC cell's dynamic nodes). The engine places every device itself: a
   topology writes no order (a `placement:` is refused). Row topologies keep `stages`, the
   N/P pairs whose roles must have the same nf.
2. Write `cells/apc_<name>.yaml`: `topology`, `ring`, and `w` (um, per finger) and `nf` per
   role. Cell names start with `apc_`, never `sg13g2_`. While the cell is not drawn or not
   verified, give it `status: draft`: `make list` shows it with its status, its model and
   parameters are tested, and no view or library stage builds it. `status: ready` (the
   default) puts it through every stage. Every field is checked by type and range: `ring`
   true or false (unquoted), `sites` a whole number (0: the width from the devices; at
   least 1 for a cell without transistors), `drive` one of the kit inverter's drives (1, 2,
   4, 8, 16), `status` ready or draft; any other field is refused, the error naming the
   cell and the field, nothing written.
3. `make build-apc_<name>` and look at `build/gds/apc_<name>.gds`; then `make` and `make
   test`. The tests pick the new cell up by itself (DRC, LVS, rings, arrays, XOR, Liberty,
   the divider bench for a clocked cell, the block); commit the regenerated views and
   reports. A clocked cell names its dynamic nodes and the CLK edge that reads each in its
   topology (`dynamic:`), for the fmin criterion.
4. The cell is an item of `SPEC.md` (`cell.<name>`, with its status and evidence: a test
   checks that every `cells/*.yaml` is one, of the record's status), and every figure the
   specification sets for it is a row of `targets.yaml` (`fig.<name>`, with its item) with
   the measurement that answers it; `make` lists what is not built or not met in
   `reports/unmet.md`.

A circuit too large for one row (the 14/15 counter: 208 transistors, 12 nets across one
column gap against 11 tracks) is a **hard macro**: its record says `macro: <cell>` and
`flow/designs/<cell>/` holds its structural Verilog of our row cells, its SDC, config.mk
and placement. The row engine refuses it; `make macro` (and `make`) run the flow, check
the merged GDS (kit DRC and deep LVS against the CDL written from the routed netlist, as
for `apc_block`) and compare the macro's transistors with the record's flat topology
(KLayout's netlist comparer), which stays its functional reference. Its widths are not
its own: `roles_from:` names which of the flat topology's roles take which role of the
cells it places (`apc_sdff`, `apc_fb1415`, `apc_nor2_1`), so a re-sized row cell is what
its flat reference carries (`cells.read_cell`); the flow reads the library LEF
(`make views`) of the freshly built cells. Its Liberty is its own
(`libs.ref/apc_sg13g2/lib/<macro>_<corner>.lib`, `python -m apportion characterize
--macros`, also run by `make characterize`): the sequential characterization on its
Magic-extracted merged GDS (a statetable of its registers, CLK -> output arcs, setup/hold,
pulse widths, its die as area), checked by OpenSTA with the library
(`reports/sta_macros.md`); its datasheet reads its bench figures from
`doc/<macro>_bench.json` (its row of `reports/dividers.json` with the row's hash, written by
`make dividers`; `python -m apportion.macro --bench` copies it again). Extraction and the
divider bench take its merged GDS like any cell's. The engine's stages (arrays, gap
rows, merged LEF, wires, Liberty, datasheets) take the row cells (`cells.row_library()`).

The **multi-modulus divider** `apc_mmd` (`flow/designs/apc_mmd/`, `apportion/mmd.py`,
`reports/mmd.md`) is a routed design of the library, not a cell record: four 2/3 cells
(`apc_tspc23_fs`, `apc_tspc23`, two `apc_static23`) and `apc_div1415` placed as a block
(its abstract LEF and Liberty from `libs.ref`, its merged GDS from `build/macro/`). The
ratio is N = 224 + 16 P[4] + 8 P[3] + 4 P[2] + 2 P[1] + P[0]: P[0] drives stage 1, the
fastest, whose swallowed cycle is one input period; P[k] drives stage k+1, whose swallowed
cycle is 2^k input periods; P[4] is the 14/15 mode, 16 input periods. The Icarus table of
`reports/mmd.md` checks that order for every word. OUT is stage 1's MODOUT through
`apc_buf_2`: every MODOUT of the chain has a period of N input cycles, and stage 1's is
retimed by CLK itself. The block CDL takes the macro's subcircuit from its own CDL, its
substrate net joined to the block's (`block.macro_subckts`); the platform adds Metal5
straps over the core when a design places a macro, joined to the macro's Metal4 VDD/VSS
pins, and those straps are the design's own power pins (`flow/platform/apc_sg13g2/pdn.tcl`).
Its proofs after extraction (`apportion/mmd_proof.py`, `make mmd-proofs`, the last section
of `reports/mmd.md` and `reports/mmd_proofs.json`): Magic's flat netlist of the merged GDS
on the divider bench's deck, the ratios 224, 240, 248, 255 at typ and slow counted and
compared edge for edge with the Icarus model, and the divider bench's fmax search on a
grid of the design's own; each run one job of the job runner, its simulated and CPU time
in the report.

## Checks and what proves them

| check | catches (damaged copy in `tests/test_damage.py`) |
|---|---|
| kit DRC `run_drc.py --no_density`: the runner's default decks less density. Density is not checked per cell (skipped): its rules are a whole chip's (global Activ, GatPoly, Metal and TopMetal densities, 800 x 800 um windows), met by a chip's fill, which a single cell or a small array cannot meet; the kit's runner keeps them apart (`--no_density` / `--density_only`) | Metal1 spacing cut to 0.14 um (M1.b) |
| kit LVS `run_lvs.py --run_mode=deep` against the topology CDL (it exits 0 on a mismatch; the outcome is read from its log) | the only gate contact removed; the buffer's inner node cut |
| ring check (ours) | a ring cut open; a gate outside its ring |
| gap rows: kit DRC with gaps of 1, 2, 3 sites between every pair of ringed cells, filled (`tests/test_library.py`) | the same rows with the gaps left empty |
| block: every row site covered (`block.row_gaps`, `tests/test_block.py`) | the routed DEF with one fill cell removed |
| macro `apc_div1415` built from source: kit DRC, deep LVS of the merged GDS, its transistors equal to `topologies/div_1415.yaml`, LEF pins on the boundary, extracted divide by 15 and 14 at 0.5 GHz typ equal to the model (`tests/test_macro.py`) | F5's D moved from OUT to q3 in the routed netlist (LVS mismatch and flat mismatch); the model's P term inverted |
| block: kit DRC of the merged GDS | the same block without its fill cells |
| block: kit deep LVS of the merged GDS as written (`tests/test_block.py`) | one instance's A and Y swapped in the block CDL; one routed wire removed from the GDS; a merged ring's A off by 1 %; two rings' A swapped (`--no_parallel_res`) |
| layer check (ours) | nBuLay (32/0) in a cell |
| XOR of Activ, GatPoly, Metal1 against every kit cell | the kit's sg13g2_inv_1 copied in under our name |
| rule table against the kit's `sg13g2_tech_default.json`; recorded edges against their derivation | a value typed wrong; a rule changed under a recorded edge |
| parameter validation: every field by type and range, the error naming cell and field, nothing written (`tests/test_params.py`) | `tests/cases/apc_bad_*.yaml` |
| router: an unroutable circuit is refused naming the cell and net, nothing written (`tests/test_params.py`) | `tests/cases/apc_bad_route.yaml` (13 nets pairwise joined: 12 cross one column gap, 11 tracks) |
| placement: critical N/P gates in one column; row cells one Activ per row; no two nets on one diffusion (`tests/test_engine.py`) | a QB P gate moved off its N gate's column; the last finger moved one column; a finger turned round |
| TSPC cells: every stack inner node one shared diffusion; no dynamic node's Metal2 beside another's for more than 1 um (`tests/test_engine.py`) | a finger on an inner node moved to the end; a dynamic node's Metal2 copied onto the track next to another's |
| multi-finger devices are one device (`tests/test_engine.py`, `tests/cases/apc_case_div2_nf.yaml`) | the CDL with one finger where the layout has two |
| `reports/wires.json` equals the wires of a fresh build (`tests/test_engine.py`) | one C figure changed by 10 aF |
| every committed row's input hash (Liberty groups, interpolation rows, divider rows and the chain, wires rows, twins table, datasheets) equals the hash of its inputs in the tests' fresh build, a stale row named with its file and cell; the merged files (each corner's Liberty, `reports/dividers.md`, `interpolation.md` and `.json`, `wires.md`) equal what their rows write; the macro's `doc/<macro>_bench.json` is its row of `reports/dividers.json`; the macro's LEF and CDL are the flow's (`tests/test_inputs.py`) | one row's hash changed in a copy of `reports/dividers.json` and of `lib/inputs.json` (named, with the datasheet reading that row); a copy of apc_tspc_div2's record with one width changed, built and extracted, the rows kept (every file holding a row of it named, nothing else); a results line changed in a copy of a divider row; the bench file without a `modout_duty` |
| LEF antenna areas against the topology (w x nf x L) and a region flood fill of the GDS (`tests/test_antenna.py`) | a gate area halved, a drain area changed, a gate area removed |
| OpenROAD `check_antennas` on the routed block, every placed input with its LEF gate area (`tests/test_block.py`) | the LEF without gate areas (nothing to check); gate areas cut to 0.0001 um2 (violations counted) |
| NLDM tables against fresh ngspice at the middle of the table and between the two smallest loads, every combinational cell and corner (`tests/test_tables.py`) | one table value beside the small-load point doubled (which the middle point does not see) |
| divider bench: every claimed fmax and fmin re-simulated at its passing and first failing point under the one criterion (count, swing, model at 0.95 T; `tests/test_dividers.py`) | P and MODIN swapped on the chain's last cell (ratio 4, not 5: the planted bug `tests/faults/chain_p_modin_swap.sub` on a copy of the chain's deck); a run that times out (a failed run, no other integration method tried); a passing 2/3 run with its MODOUT waveform delayed by 0.3 T (count and swing still pass, `Run.ok` fails on the model); the same div2 waveforms judged against its model with Q inverted; a bench folder without its models (ModelError) |
| I/Q divider on its schematic bench: passes the verdict `ok` (divides by 2, I leads Q, full swing, I follows the CLK falls and Q the CLK rises) at 4.8 GHz typ and 3.5 GHz slow; built from source, extracted: the same at the committed proof points (typ and slow); the Verilog model's edges (`tests/test_iq.py`) | CLK and CLKB swapped at the pins (the planted bug `tests/faults/iq_clock_swap.sub` on a copy of the deck), schematic and extracted at typ and slow: `ok` fails on the edge term |
| mirror-symmetric cells: device layers equal their mirror image, net pairs' extracted C within 15 % (`tests/test_symmetry.py`) | one GatPoly finger moved 50 nm; the same circuit placed without `mirror:`; bad `mirror:` pairs refused; a pair naming a net the extraction does not hold (fails naming the net) |
| Monte Carlo reproducible by seed: `apc_iqdiv2` built from source and extracted (its netlist's SHA-256 equal to the committed one), 20 seeds rerun equal the committed `reports/montecarlo.json` exactly, draws read back from every extracted finger; 4 seeds on a local Dask cluster (2 workers) equal the local pool's; one 2/3 yield point rerun (`tests/test_montecarlo.py`) | the committed seeds shifted by one; a planted set of results with failing runs (counted as left out of sigma and listed; counts that hide one refused) |
| no planted fault in the product: `apportion/` scanned for fault switches, patch fields and paths to the tests' faults (`tests/test_no_fault_switch.py`); every planted fault is a file under `tests/faults/` saying in its first line that it is a deliberate test bug, applied by the tests (and design/static/size.py's proofs) to a copy of a deck; `make` runs none | the removed switches themselves (the scan's patterns must catch them) |
| kit twins: extracted netlist against the kit's CDL; `doc/twins.json` against a fresh simulation of one point per twin (`tests/test_twins.py`) | a device dropped, a width or a length changed; one delay 2 % off, one tie level 20 mV off |

Device-less cells without rings (fill) have nothing for LVS to compare; the report says
`n/a` for them rather than a result.

## The library views

`libs.ref/apc_sg13g2/` is laid out as the kit lays out `libs.ref/<lib>/`:

| folder | what | made by |
|---|---|---|
| `lef/apc_sg13g2.lef` | SITE `apc_site` (0.48 x 5.04, CLASS CORE, SYMMETRY Y) and one MACRO a cell, pins equal to the GDS pin shapes, OBS for all other metal; ANTENNAGATEAREA on inputs and ANTENNADIFFAREA on outputs (GatPoly over Activ / drain Activ on the pin's net, through Cont-Metal1-Via1-Metal2) | `apportion/views/lef.py` and `apportion/antenna.py`, read from the built GDS |
| `lib/apc_sg13g2_{typ_1p20V_25C,slow_1p08V_125C,fast_1p32V_m40C}.lib` | combinational arcs NLDM 8x9: the slews and loads of the kit's own tables plus a 40 ps slew and two loads below the kit's second load (0.1 and 0.4 of it), where the tables are least linear (`reports/interpolation.md`); internal power, pin capacitance, leakage | `apportion/characterize/` on Magic-extracted netlists, `apportion/views/liberty.py` |
| `verilog/apc_sg13g2.v` | functional models with specify blocks | `apportion/views/verilog.py` |
| `cdl/apc_sg13g2.cdl` | the topology CDL of every cell | `apportion/views/cdl.py` |
| `doc/<cell>.png` | one page: layout with pin names and a 1 um scale bar, function, size; per corner (typ, slow, fast) delay, transition, energy, leakage, input capacitance and maximum load beside the kit's cell of the same function and drive, extracted from the kit's GDS and simulated on the same bench (`doc/twins.json`); delay against load (typ, slow); tie cells: output level against load current. Clocked cells: beside sg13g2_dfrbp_1 | `apportion/views/datasheet.py`, `apportion/characterize/twin.py` |

### Sequential (TSPC) cells in the Liberty

Characterized on the same extracted netlists (`apportion/characterize/`, see its
`__init__.py`): the state as `ff` groups (or a `statetable` where a register's next
state reads another one, as in the 2/3 cell), read from the topology's Verilog model; a
`clock : true` CLK pin with its capacitance, `min_pulse_width` (high and low, over CLK
slew) and internal power per CLK edge per data mode (their sum: the energy per clock
cycle); `rising_edge` arcs CLK -> every output, 5x5 over the kit's first five slews
(to 0.6408 ns) and its first five loads (to 0.108 pF; outputs that are TSPC dynamic nodes,
QB and MODOUT, 0.001 to 0.02 pF); `setup_rising` / `hold_rising` of every data pin, 3x3
over data slew x CLK slew (0.0186, 0.174, 0.3294 ns). Clock periods from 1 ns (1 GHz) up
to about 5 ns where a large load needs it to settle. Setup, hold and pulse widths are
found by bisection: a value passes when every output ends at the value the model gives
and a switching output's CLK -> output delay grows by at most 10 % (5 ps at least) over
the data-long-stable delay, or a holding one stays within 20 % of VDD of its rail.
The static flip-flop apc_sdff goes through the same stages: its state is its slave node S
(SB = !S and, while CLK is low, the transparent master M = D, MB = !D are set with it;
while CLK is high the master holds what the slave passes on, M = S, MB = !S: a
switch-level evaluation cannot settle a ratioed latch, `sequential.FOLLOWS`); its decks
run at a 2 ns period at least (`sequential.MIN_PERIOD`), and its setup bracket reaches
1.5 x its CLK -> Q delay. The static 2/3 cell apc_static23 (three such flip-flops and a
negative latch) has a register loaded on the falling CLK edge (`always @(negedge CLK)
modout_n <= modout`, MODOUT retimed half a period): its Liberty is a statetable with R
rows, F rows and rows for no edge at either CLK level, CLK -> OUT `rising_edge` and
CLK -> MODOUT `falling_edge` arcs, setup and hold of P and MODIN against the rising edge
judged on MODOUT after the fall that follows. Leakage per state is VDD x the current drawn
from VDD at the DC operating point (ngspice's gmin stepping); a state drawing nothing or
less is an error, never a figure.

### OpenSTA

```
read_liberty libs.ref/apc_sg13g2/lib/apc_sg13g2_typ_1p20V_25C.lib
read_verilog my_netlist.v
link_design top
create_clock -period 2 [get_ports clk]
report_checks
```

### ORFS

The platform description `flow/platform/apc_sg13g2/` is ours (site `apc_site`, tracks at
x = 0.24 + i x 0.48 and y = k x 0.42, Metal1 rails with Metal4 straps, `apc_tap` as the
well tap, `apc_fill_1/2` as fill, `apc_tiehi/lo` as ties, `apc_buf_1` as the buffer). It
reads the kit's technology LEF where it lies and our LEF, Liberty and GDS from this
repository. A design points at it in its `config.mk`:

```
export PLATFORM     = apc_sg13g2
export PLATFORM_DIR = <repo>/flow/platform/apc_sg13g2
```

and runs `make -f $FLOW_HOME/Makefile DESIGN_CONFIG=<design>/config.mk WORK_HOME=<outside the
repo>` after `make build` (the GDS is rebuilt from source, never committed). The core origin
must sit on the site and track grid (a multiple of 0.48 in x and 5.04 in y): see
`flow/designs/apc_block/config.mk`. The block test (`tests/test_block.py`) runs this flow on
`apc_block`, which uses every row cell, merges the GDS, checks that every row site is
covered (fill is mandatory) and checks the merged GDS, exactly as ORFS wrote it, with the
kit's DRC and its hierarchical LVS (`--run_mode=deep`, strict ports): every cell's own
pin labels stay, and name nets inside the cell's circuit, not block nets. The block CDL
(`apportion/block.py`) is written from the routed netlist and placement: one subcircuit
per master taken from the library CDL (MOS bulks as ports VPW/VNW), an X-instance per
cell. Rings of abutting cells merge, and the deck extracts a merged ring as one
ptap1/ntap1 device in the top circuit: ptap1 where a cell's ptap ring touches another
cell's ring, ntap1 wherever a cell's NWell meets a neighbour's (nearly always). A
master whose rings never merge keeps its ring device in its own circuit (in `apc_block`:
the tielo's ptap1). The block CDL states each device where the deck extracts it, the top
ones with A and P computed from the placement and the template's ring rectangles; LVS
runs once as the deck combines parallel taps and once with `--no_parallel_res`, so that
each merged ring is compared on its own.
