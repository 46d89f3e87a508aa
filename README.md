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

Both create `.venv` from PyPI first (`requirements.txt`: jinja2, PyYAML, klayout, pytest).
The kit's DRC and LVS runners run under `$PYTHON_EXE` (the machine's EDA Python, default
`/opt/eda/bin/python`).

| command | what it does | time here (8 cores) |
|---|---|---|
| `make` | builds every cell (GDS, CDL), runs the kit DRC and LVS per cell, our ring/layer/XOR checks, DRC on the abutment array and the tapless rows; writes `reports/cells.md` | about 50 s |
| `make test` | rebuilds every cell from source in a scratch folder and checks all of the above, plus damaged copies and bad parameter sets | about 80 s (about 3 CPU-minutes: under 3 minutes on 2 cores) |
| `make list` | cell names, one a line | 1 s |
| `make build`, `make build-<cell>` | GDS into `build/gds/`, CDL into `build/cdl/`, the generated Magic Tcl into `build/tcl/` | 1 s a cell |
| `make bench` | times regenerating `apc_inv_1` (layout + DRC + LVS) against the kit's DRC alone, as a ratio | about 50 s |
| `make help` | the targets | |

Nothing under `build/` is committed; GDS is always rebuilt from source.

## Where things are

| what | where |
|---|---|
| the rule table: every kit rule value used (with its rule name) and every template dimension, NWell and pSD edges | `rules.yaml` |
| coordinates of the row template, derived from that table | `apportion/template.py` |
| circuits (ports, devices with roles, placement order) | `topologies/*.yaml` |
| cells: one parameter set each (topology, ring on/off, `w` and `nf` per role) | `cells/*.yaml` |
| parameter set -> rectangles on the template | `apportion/layout.py` |
| rectangles -> Magic Tcl (`templates/cell.tcl.j2`) -> Magic batch -> KLayout finish -> GDS | `apportion/build.py` |
| CDL from the topology (`templates/cell.cdl.j2`) | `apportion/netlist.py` |
| kit DRC / LVS runners, read for their real outcome | `apportion/verify.py` |
| our checks: ring closed and enclosing, layer set (no nBuLay), XOR against kit cells | `apportion/checks.py` |
| abutment array and tapless rows | `apportion/arrays.py` |
| build all / verify all / report | `apportion/library.py`, `reports/cells.md` |
| tests; bad parameter sets | `tests/`, `tests/cases/` |

### How a cell becomes GDS

1. `cells/<cell>.yaml` is read with its topology and checked (roles, 5 nm grid, minimum
   width Act.a, fit in the template, finger counts); a bad set stops here with an error
   naming the cell and the parameter, before any file is written.
2. `layout.plan()` lays the devices out in columns on the Metal2 tracks (0.48 um pitch):
   NMOS below, PMOS above, the ptap1 ring around the NMOS and the ntap1 ring around the
   PMOS. GatPoly never crosses a ring: each gate has a poly contact on both sides, joined by
   a Metal1 strip across the ring-to-ring gap, where nets meet on one Metal1 track (y = 2.10).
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

## Adding a cell

1. If the circuit is new, write `topologies/<name>.yaml`: ports, devices (type, role,
   d/g/s nets) and `stages`, the N/P device pairs that share gate columns, left to right.
2. Write `cells/apc_<name>.yaml`: `topology`, `ring`, and `w` (um, per finger) and `nf` per
   role. Cell names start with `apc_`, never `sg13g2_`.
3. `make build-apc_<name>` and look at `build/gds/apc_<name>.gds`; then `make` and `make
   test`. The tests pick the new cell up by itself (DRC, LVS, rings, arrays, XOR); commit
   the regenerated `reports/cells.md`.

## Checks and what proves them

| check | catches (damaged copy in `tests/test_damage.py`) |
|---|---|
| kit DRC `run_drc.py --no_density`, full rule set | Metal1 spacing cut to 0.14 um (M1.b) |
| kit LVS `run_lvs.py --run_mode=deep` against the topology CDL (it exits 0 on a mismatch; the outcome is read from its log) | the only gate contact removed; the buffer's inner node cut |
| ring check (ours) | a ring cut open; a gate outside its ring |
| layer check (ours) | nBuLay (32/0) in a cell |
| XOR of Activ, GatPoly, Metal1 against every kit cell | the kit's sg13g2_inv_1 copied in under our name |
| rule table against the kit's `sg13g2_tech_default.json`; recorded edges against their derivation | a value typed wrong; a rule changed under a recorded edge |
| parameter validation | `tests/cases/apc_bad_*.yaml` |

Device-less cells without rings (fill) have nothing for LVS to compare; the report says
`n/a` for them rather than a result.

## Using the library

Cell GDS in `build/gds/`, CDL in `build/cdl/`. LEF, Liberty, Verilog and datasheets are the
next issue's views.
