# apportion-cells: the specification

What the library must deliver: every cell, view, corner, design, proof, fault class and
figure, each under a stable id. `python -m apportion unmet` (run by `make` and `make
unmet`) reads this file, `targets.yaml` (the figures' measurements) and `misses.yaml`
(listed misses) and writes `reports/unmet.md`: one row for every item below that is not
built or is a draft, every built item whose evidence is missing, every figure not met and
every listed miss. The list is empty only when everything here is built and met; no
release is cut while it holds a row.

References, cited by title and section: the thesis *Design of Low power Dividers for a
Bluetooth Frequency Synthesizer* and the paper *1.8V 2.4/5.4 GHz CMOS Frequency
Synthesizer with 32/33 Divider for 2.3/3.5 MHz Resolution*. Both come from another node:
their figures are comparisons, never limits. Every limit below is this specification's.

## How the tables are read

Each table with an `id` column is read by `apportion/spec.py`. `status` is one of
`built`, `draft` (drawn or written, not yet through every check: a row of the list) or
`not built` (a row of the list); a draft or not-built status says why after a colon. For a cell, the status must agree with its record in
`cells/` (`ready` is built, `draft` is draft, no record is not built; a test compares
them). The evidence column names where the proof lives, as tokens the reader checks for
every built item:

| token | holds when |
|---|---|
| `views:<cell>` | all of `row:`, `lib:`, `lef:`, `verilog:`, `cdl:`, `doc:` below for a row cell |
| `macro:<cell>` | `lib:`, `lef:`, `verilog:`, `cdl:`, `doc:` for a hard macro (its DRC and LVS are its test's) |
| `row:<cell>` | the cell's row of `reports/cells.md` says DRC 0, LVS match (or n/a for a cell without devices) and a closed ring (or none for a tapless cell) |
| `lib:<cell>` | a `cell (<cell>)` group in the Liberty file of each of the three corners (`libs.ref/apc_sg13g2/lib/`) |
| `lef:<cell>`, `verilog:<cell>`, `cdl:<cell>` | a `MACRO`, `module`, `.SUBCKT` of that name in `libs.ref/apc_sg13g2/{lef,verilog,cdl}/` |
| `doc:<cell>` | the datasheet `libs.ref/apc_sg13g2/doc/<cell>.png` |
| `json:<source>:<path>` | the field exists in the measurement file (sources as in `targets.yaml`) |
| `test:<file>::<name>` | the test function exists in that file (CI runs it) |
| `file:<path>` | the file exists in the repository |

A built item whose evidence is missing is a row ("evidence missing"); a measurement file
that a token or a figure names and that is missing or does not parse stops `make unmet`
with an error naming the file.

## Process and template

| id | what | reference | evidence | status |
|---|---|---|---|---|
| tmpl.devices | `sg13_lv_nmos` / `sg13_lv_pmos` only, L = 0.13 um, 1.2 V; the kit under `$PDK_ROOT/ihp-sg13g2` and no other | - | `test:tests/test_library.py::test_kit_lvs_matches_topology` | built |
| tmpl.row | rows 5.04 um high, site `apc_site` 0.48 um, Metal1 rails 0.40 um centred on the row edges, pins on a Metal1 track (y = k x 0.42) and a Metal2 track (x = 0.24 + i x 0.48) | - | `file:rules.yaml` `test:tests/test_rules.py::test_recorded_edges_derive_from_the_rules` `test:tests/test_library.py::test_pins_on_tracks` | built |
| tmpl.rings | closed ptap1 and ntap1 rings that the kit's LVS extracts, on the cell edges so abutting cells share them; tapless variants between `apc_tap` cells | - | `test:tests/test_library.py::test_rings_and_layers` | built |
| tmpl.rules | every kit rule value used, with its rule name, equal to the kit's | - | `test:tests/test_rules.py::test_every_kit_value_is_the_kits` | built |
| tmpl.params | a cell is a parameter set (topology, ring, finger width and count per role, drive, sites, status); a bad set is refused naming the cell and the field, writing nothing | - | `test:tests/test_params.py::test_bad_set_is_refused_and_writes_nothing` | built |

## Cells

Pins as in `topologies/<topology>.yaml`; the function is the topology's `function:` or
`sequential:` text and its Verilog model.

| id | what | reference | evidence | status |
|---|---|---|---|---|
| cell.inv-1 | `apc_inv_1`: inverter A -> Y, drive 1 | - | `views:apc_inv_1` | built |
| cell.inv-2 | `apc_inv_2`: inverter, drive 2 | - | `views:apc_inv_2` | built |
| cell.inv-4 | `apc_inv_4`: inverter, drive 4 | - | `views:apc_inv_4` | built |
| cell.inv-1-tapless | `apc_inv_1_tapless`: inverter without rings | - | `views:apc_inv_1_tapless` | built |
| cell.buf-1 | `apc_buf_1`: buffer A -> Y, drive 1 (the flow's buffer) | - | `views:apc_buf_1` | built |
| cell.buf-2 | `apc_buf_2`: buffer, drive 2 | - | `views:apc_buf_2` | built |
| cell.buf-4 | `apc_buf_4`: buffer, drive 4 | - | `views:apc_buf_4` | built |
| cell.buf-1-tapless | `apc_buf_1_tapless`: buffer without rings | - | `views:apc_buf_1_tapless` | built |
| cell.nor2-1 | `apc_nor2_1`: Y = !(A \| B) | - | `views:apc_nor2_1` | built |
| cell.fb1415 | `apc_fb1415`: Y = !((A & B & (C \| D)) \| (E & F)), the 14/15 counter's feedback gate | thesis 3.4 | `views:apc_fb1415` | built |
| cell.tiehi | `apc_tiehi`: HI tied to VDD through a device | - | `views:apc_tiehi` | built |
| cell.tielo | `apc_tielo`: LO tied to VSS through a device | - | `views:apc_tielo` | built |
| cell.tap | `apc_tap`: well and substrate tie for tapless rows | - | `views:apc_tap` | built |
| cell.fill-1 | `apc_fill_1`: one-site fill | - | `views:apc_fill_1` | built |
| cell.fill-2 | `apc_fill_2`: two-site fill | - | `views:apc_fill_2` | built |
| cell.tspc-div2 | `apc_tspc_div2`: TSPC flip-flop as divide-by-2, CLK -> Q | thesis 3.1.1-3.1.2 | `views:apc_tspc_div2` `json:dividers:cells/apc_tspc_div2/typ/fmax` | built |
| cell.tspc-dff | `apc_tspc_dff`: TSPC D flip-flop, CLK, D -> Q, QB | thesis 3.1.1-3.1.2 | `views:apc_tspc_dff` `json:dividers:cells/apc_tspc_dff/typ/fmax` | built |
| cell.tspc23 | `apc_tspc23`: TSPC 2/3 cell in the improved form, CLK, P, MODIN -> OUT, MODOUT | thesis 3.1.3 (Improved Design), 2.3 | `views:apc_tspc23` `json:dividers:cells/apc_tspc23/typ/fmax` | built |
| cell.tspc23-fs | `apc_tspc23_fs`: the first-stage variant of the TSPC 2/3 cell (sized for the VCO input) | thesis 3.1.3 | `views:apc_tspc23_fs` `json:dividers:cells/apc_tspc23_fs/typ/fmax` | built |
| cell.sdff | `apc_sdff`: static D flip-flop on nMOS pass-transistor latches, CLK, D -> Q, QB | thesis 3.2.1-3.2.2 | `views:apc_sdff` `json:dividers:cells/apc_sdff/typ/fmax` | built |
| cell.static23 | `apc_static23`: static 2/3 cell with MOD_OUT (retimed to the falling CLK edge), CLK, P, MODIN -> OUT, MODOUT | thesis 3.2-3.3 | `views:apc_static23` `json:dividers:cells/apc_static23/typ/fmax` `test:tests/test_characterize_seq.py::test_static23_falling_arc_matches_fresh_simulation` | built |
| cell.div1415 | `apc_div1415`: 14/15 Johnson counter (hard macro), CLK, P -> OUT, MODOUT; MOD_OUT below 50 % duty | thesis 3.4 | `macro:apc_div1415` `file:libs.ref/apc_sg13g2/doc/apc_div1415_bench.json` `test:tests/test_macro.py::test_macro_drc_and_lvs` | built |
| cell.iqdiv2 | `apc_iqdiv2`: I/Q 1:2 divider (sense, hold, switch, pull-up), CLK, CLKB -> I, IB, Q, QB, drawn mirror-symmetric | thesis chapter 4, 6.2 | `json:iq:extracted/fmax` | draft: extracted fmax below fig.iq-fmax-typ and -slow, systematic error above fig.iq-systematic |
| cell.iqdiv2-x2 | `apc_iqdiv2_x2`: the I/Q divider at twice the size | thesis 7.2.3 | `json:montecarlo:iq_extracted/sizes/2` | draft: as cell.iqdiv2 |
| cell.iqdiv2-x3 | `apc_iqdiv2_x3`: the I/Q divider at three times the size | thesis 7.2.3 | `json:montecarlo:iq_extracted/sizes/3` | draft: as cell.iqdiv2 |
| cell.etspc23 | `apc_etspc23`: ETSPC 2/3 cell | thesis 3.1.4 | - | not built: no topology or cell record yet |
| cell.div3 | `apc_div3`: standalone divide-by-3, the 2/3 cell with its mode control Mc removed | paper III.B-C | - | not built: no topology or cell record yet |
| cell.psc3233 | `apc_psc3233`: 32/33 prescaler, a 2/3 cell followed by four TSPC toggles (divide-by-2) | paper III.D | - | not built: no topology or cell record yet |

## Views

| id | what | reference | evidence | status |
|---|---|---|---|---|
| view.cdl | CDL of every cell, written from its topology (`libs.ref/apc_sg13g2/cdl/`) | - | `file:libs.ref/apc_sg13g2/cdl/apc_sg13g2.cdl` `test:tests/test_views.py::test_committed_views_equal_regenerated` | built |
| view.lef | LEF: site, pins equal to the GDS pin shapes, OBS, antenna areas | - | `file:libs.ref/apc_sg13g2/lef/apc_sg13g2.lef` `test:tests/test_views.py::test_lef_pins_match_gds` `test:tests/test_antenna.py::test_lef_antenna_figures` | built |
| view.verilog | Verilog functional models with specify blocks | - | `file:libs.ref/apc_sg13g2/verilog/apc_sg13g2.v` `test:tests/test_views.py::test_models_follow_functions` | built |
| view.liberty | Liberty at the three corners below from our ngspice runs on Magic-extracted netlists: NLDM arcs, internal power, pin capacitance, leakage; sequential groups with setup, hold, pulse widths | - | `test:tests/test_characterize.py::test_committed_liberty_equals_regenerated` `test:tests/test_characterize_seq.py::test_sequential_groups_and_tables` | built |
| view.datasheet | one page per cell beside the kit's cell of the same function and drive; clocked cells beside `sg13g2_dfrbp_1` | - | `file:libs.ref/apc_sg13g2/doc/twins.json` `test:tests/test_views.py::test_datasheets_are_committed_and_regenerate` | built |

## Corners

| id | what | reference | evidence | status |
|---|---|---|---|---|
| corner.typ | `mos_tt`, 1.20 V, 25 C (`typ_1p20V_25C`) | - | `file:libs.ref/apc_sg13g2/lib/apc_sg13g2_typ_1p20V_25C.lib` | built |
| corner.slow | `mos_ss`, 1.08 V, 125 C (`slow_1p08V_125C`) | - | `file:libs.ref/apc_sg13g2/lib/apc_sg13g2_slow_1p08V_125C.lib` | built |
| corner.fast | `mos_ff`, 1.32 V, -40 C (`fast_1p32V_m40C`) | - | `file:libs.ref/apc_sg13g2/lib/apc_sg13g2_fast_1p32V_m40C.lib` | built |

## Designs

| id | what | reference | evidence | status |
|---|---|---|---|---|
| design.block | `apc_block`: every row cell placed and routed by ORFS on our platform, every site filled, merged GDS | - | `file:flow/designs/apc_block/config.mk` `test:tests/test_block.py::test_block_drc_clean` `test:tests/test_block.py::test_block_lvs_matches` | built |
| design.mmd | `apc_mmd`: the multi-modulus divider: four 2/3 cells (apc_tspc23_fs, apc_tspc23, two static 2/3 cells) in a ripple chain ended by the 14/15 cell, control P[4:0], N = 224 + 16 P4 + 8 P3 + 4 P2 + 2 P1 + P0, structural Verilog placed and routed in OpenROAD (ORFS), kit DRC 0 and LVS match, every row site filled, its netlist dividing by 224 + word for all 32 words in Icarus; views as a hard macro (abstract LEF, CDL, Verilog) | thesis 2.1-2.3, Table 2.1 | `file:flow/designs/apc_mmd/apc_mmd.v` `lef:apc_mmd` `cdl:apc_mmd` `verilog:apc_mmd` `json:mmd:drc_errors` `test:tests/test_mmd.py::test_mmd_drc_lvs_and_fill` `test:tests/test_mmd.py::test_model_ratios_are_224_to_255` `test:tests/test_mmd.py::test_committed_views_and_figures_are_the_fresh_ones` | built |
| design.chain7 | `apc_chain7`: seven 2/3 cells (the first three TSPC) in a ripple chain, control P[6:0], 128..255, placed and routed, kit DRC 0 and LVS match | thesis 2.1, Table 2.1 | - | not built: no netlist in flow/designs/ yet |
| design.fpd | fully programmable divider: the 32/33 prescaler with a P counter and an S (swallow) counter, 2400..2484 in steps of 1 (P = 75, 76, 77; S = 0..31, 0..31, 0..20) | paper III.E, Table 1 | - | not built: waits on cell.psc3233 |

## Proofs

| id | what | reference | evidence | status |
|---|---|---|---|---|
| proof.kit-drc-lvs | every built row cell clean in the kit's DRC (`run_drc.py`, every rule but the density rules, which a single cell cannot meet: they are a die's) and LVS (`run_lvs.py`, read from its log) | - | `test:tests/test_library.py::test_kit_drc_clean` `test:tests/test_library.py::test_kit_lvs_matches_topology` | built |
| proof.rings-closed | every ring closed and enclosing its devices (a geometric check: LVS cannot see an open ring) | - | `test:tests/test_library.py::test_rings_and_layers` | built |
| proof.abutment | the abutment array (every ordered pair of cells, both orientations) and the tapless rows clean in the kit DRC | - | `test:tests/test_library.py::test_abutment_array_is_drc_clean` `test:tests/test_library.py::test_tapless_between_taps_is_drc_clean` | built |
| proof.gap-rows | gaps of 1, 2, 3 sites between every ordered pair of ringed cells: clean when filled, failing when empty | - | `json:cells:gaps` `test:tests/test_library.py::test_filled_gaps_are_drc_clean` `test:tests/test_library.py::test_empty_gaps_fail_the_kit_drc` | built |
| proof.block-routes | the routed block: kit DRC 0, deep LVS match, every site filled, OpenROAD's antenna check on real gate areas | - | `test:tests/test_block.py::test_every_row_site_is_filled` `test:tests/test_block.py::test_antenna_check_ran_on_real_data` | built |
| proof.extracted-tables | every combinational cell's NLDM tables against fresh ngspice runs of its Magic-extracted netlist, at every corner | - | `json:interpolation:max_worst` `test:tests/test_tables.py::test_table_matches_fresh_simulation_at_small_loads` | built |
| proof.divider-bench | every clocked cell, Magic-extracted, on the divider bench at typ and slow: fmax, fmin, energy, CLK -> out, beside `sg13g2_dfrbp_1`; each claim re-simulated at its passing and first failing point | - | `json:dividers:cells` `test:tests/test_dividers.py::test_claim_resimulated` | built |
| proof.tspc-fmax-fmin | fmax and fmin of every TSPC cell at typ and slow, extracted | thesis 3.1.5 | `json:dividers:cells/apc_tspc_div2/slow/fmin` `json:dividers:cells/apc_tspc_dff/slow/fmin` `json:dividers:cells/apc_tspc23/slow/fmin` `json:dividers:cells/apc_tspc23_fs/slow/fmin` | built |
| proof.kit-compare | area, delay and power of every row cell against the kit's cell of the same function and drive, on the same bench | - | `json:cells:area_ratio` `file:libs.ref/apc_sg13g2/doc/twins.json` `test:tests/test_twins.py::test_twin_table_matches_fresh_simulation` | built |
| proof.div1415 | the 14/15 macro, extracted, divides by 14 and 15 as P asks, equal to its model, MOD_OUT below 50 % duty | thesis 3.4 | `test:tests/test_macro.py::test_extracted_macro_divides` `json:dividers:cells/apc_div1415/typ/modout_duty` | built |
| proof.static23 | the static 2/3 cell, extracted, divides by 2 and 3 as P and MODIN ask, full levels at 10 kHz slow, equal to its model | thesis 3.2-3.3 | `test:tests/test_static_cells.py::test_static23_divides_as_p_and_modin_ask` `test:tests/test_static_cells.py::test_static23_holds_full_levels_at_10khz_slow` `json:dividers:cells/apc_static23/slow/fmin` | built |
| proof.mmd-ratios | the routed multi-modulus divider, Magic-extracted, divides by 224 (all control bits low), 255 (all high), 240 and 248 at typ and slow, counted in ngspice over at least 4 output periods after settling and equal to its Icarus model | thesis 2.1, 7.1.1 | `json:mmd_proofs:failed` `test:tests/test_mmd.py::test_extracted_divides_by_224_at_typ` `test:tests/test_mmd.py::test_extracted_netlist_holds_the_cells_transistors` `test:tests/test_mmd.py::test_a_period_one_cycle_off_fails_the_count` | built |
| proof.mmd-fmax | the routed multi-modulus divider's own fmax at typ and slow for words 0 and 31, beside stage 1's as a single cell | - | `json:mmd_proofs:fmax_inputs` `test:tests/test_mmd.py::test_fmax_search_brackets_the_limit` | built |
| proof.mmd-band | the routed multi-modulus divider, extracted, divides the Bluetooth band's VCO at typ: fmax for words 16..24 (N = 240..248) | thesis 2.1 | - | not built: the fmax search covers words 0 and 31 (proof.mmd-fmax); the band's words are not searched yet |
| proof.chain7-ratios | the routed 7-stage chain, Magic-extracted, divides by 128 and 255 at typ and slow, equal to its Icarus model | thesis 2.1, Table 2.1 | - | not built: waits on design.chain7 |
| proof.fpd-ratios | the fully programmable divider divides by every ratio 2400..2484, equal to its model; extracted at typ and slow for the band's ends | paper III.E, Table 1 | - | not built: waits on design.fpd |
| proof.iq-band | the I/Q divider, extracted, divides the Bluetooth LO band (4.8-4.96 GHz input) at typ, I leading Q, full swing, with margin | thesis chapter 4, 7.2.1 | `json:iq:extracted/fmax/typ` | draft: the extracted cell passes 2.71 to 4.45 GHz at typ (reports/iq.json), below the band |
| proof.iq-montecarlo | Monte Carlo of the extracted I/Q divider with the kit's mismatch: at least 200 runs at each of three sizes, the I-to-Q phase-error sigma falling with area | thesis 7.2.3 | `json:montecarlo:iq_extracted/sizes/1` `json:montecarlo:iq_extracted/sizes/2` `json:montecarlo:iq_extracted/sizes/3` `test:tests/test_montecarlo.py::test_reduced_run_equals_committed` `test:tests/test_montecarlo.py::test_committed_sigma_falls_with_area` | built |
| proof.yield23 | fmax yield of every 2/3 cell (Monte Carlo, extracted, 100 seeds at 0.9 x nominal fmax) | - | `json:montecarlo:yield/apc_tspc23` `json:montecarlo:yield/apc_tspc23_fs` `json:montecarlo:yield/apc_static23` `test:tests/test_montecarlo.py::test_yield_point_resimulated` | built |
| proof.lvs-strict | the LVS setup fails a copy with one device's W or L just past its tolerance and a copy with two ports swapped in the subcircuit line | - | - | not built: CI damages no W or L and swaps no ports in a subcircuit line |
| proof.liberty-independent | every Liberty entry type (delay, transition, capacitance, power, leakage, setup, hold, pulse width) compared with an independent simulation, tightly enough to catch a factor of 2, a swapped edge or sense, min for max | - | - | not built: no test compares every entry type with an independent simulation |
| proof.gate-limits | every gate fails just past its limit on each side, on one bad item among good ones (one corner, port, clock, layer), and on a removed or garbled input | - | - | not built: several gates are damaged only far past their limit, at one corner, with no garbled input |
| proof.min-max | every worst, least or greatest value judged, reported or written to Liberty tested on unequal inputs in both orders | - | - | not built: no reduction is tested on unequal inputs in both orders |
| proof.flow-constraints | the flow's SDC, derates, limits and per-corner RC pairs compared with this specification's values; the flow times the slow and fast corners | - | - | not built: no test reads the SDC, config.mk or setRC.tcl; the flow times typ only |
| proof.constraint-start | setup and hold trials start from states the cell returns to (a 2/3 cell leaves QB1 = QB2 = 0 after its first edges) | - | - | not built: trials start from QB1 = QB2 = 0; the change that started them from reachable states (ea8b9c1) was backed out (eafe19a) |

## Fault classes CI must catch

Each is a damaged copy or a patch that a test applies to a copy; none is a switch in the
product.

| id | what | reference | evidence | status |
|---|---|---|---|---|
| fault.mod-swap | mode P and MOD_IN swapped on a 2/3 cell (the chain's ratio changes) | thesis 2.3 | `test:tests/test_dividers.py::test_swapped_p_modin_is_caught` `test:tests/test_views.py::test_p_and_modin_swapped_gives_the_wrong_ratio` `test:tests/test_static_cells.py::test_static23_p_modin_swap_gives_the_wrong_ratio` | built |
| fault.iq-clock-swap | CLK and CLKB swapped on the I/Q divider, schematic and extracted at typ and slow: the one verdict `ok` (divides, swing, I leads Q, edges) fails, the verdict fmax, the Monte Carlo and the figures use | thesis 4.2 | `test:tests/test_iq.py::test_swapped_clocks_are_caught` `test:tests/test_iq.py::test_extracted_divides_and_swap_caught` `test:tests/test_iq.py::test_patch_is_a_test_bug_and_must_apply` | built |
| fault.ring-open | a ring broken open; a gate outside its ring | - | `test:tests/test_damage.py::test_ring_check_catches_a_ring_broken_open` `test:tests/test_damage.py::test_ring_check_catches_a_gate_outside_its_ring` | built |
| fault.drc | Metal1 spacing cut below M1.b | - | `test:tests/test_damage.py::test_drc_catches_metal1_spacing_below_rule` | built |
| fault.lvs-cell | the only gate contact removed; a buffer's inner node cut | - | `test:tests/test_damage.py::test_lvs_catches_the_only_gate_contact_removed` `test:tests/test_damage.py::test_lvs_catches_the_buffers_inner_node_cut` | built |
| fault.lvs-width | one device's W or L just past the LVS setup's tolerance | - | - | not built: as proof.lvs-strict |
| fault.lvs-port-swap | two ports swapped in a cell's subcircuit line | - | - | not built: as proof.lvs-strict |
| fault.layers | nBuLay in a cell; a pin off its track; the kit's cell copied under our name | - | `test:tests/test_damage.py::test_layer_check_catches_nbulay` `test:tests/test_damage.py::test_pin_check_catches_a_pin_off_its_track` `test:tests/test_damage.py::test_xor_catches_a_kit_cell_under_our_name` | built |
| fault.gap-empty | gaps between ringed cells left empty | - | `test:tests/test_library.py::test_empty_gaps_fail_the_kit_drc` | built |
| fault.block | the block: a fill cell removed, no fill, an instance's A and Y swapped, a routed wire removed, a merged ring's A off by 1 %, two rings' A swapped, a ring in the wrong circuit | - | `test:tests/test_block.py::test_a_missing_fill_cell_is_caught` `test:tests/test_block.py::test_block_needs_its_fill` `test:tests/test_block.py::test_swapped_connection_is_caught` `test:tests/test_block.py::test_removed_wire_is_caught` `test:tests/test_block.py::test_ring_area_is_compared` `test:tests/test_block.py::test_swapped_ring_areas_are_caught` `test:tests/test_block.py::test_ring_in_the_wrong_circuit_is_caught` | built |
| fault.mmd | the multi-modulus divider: P and MOD_IN swapped on stage 2 of its netlist (the Icarus ratio table) and of its extracted netlist (the ngspice proof); stage 2's CLK cut from stage 1's OUT in the routed netlist (the kit's LVS); an output period one input cycle short or long (the proofs' count) | thesis 2.3 | `test:tests/test_mmd.py::test_p_modin_swap_on_stage_2_gives_wrong_ratios` `test:tests/test_mmd.py::test_open_clk_in_the_routed_netlist_fails_lvs` `test:tests/test_mmd.py::test_extracted_p_modin_swap_is_caught` `test:tests/test_mmd.py::test_a_period_one_cycle_off_fails_the_count` | built |
| fault.macro | the macro: a net moved in the routed netlist; the 14/15 model's P term inverted | - | `test:tests/test_macro.py::test_swapped_net_is_caught` `test:tests/test_macro.py::test_wrong_14_15_model_is_caught` | built |
| fault.rules | a rule value typed wrong; a rule changed under a recorded edge | - | `test:tests/test_rules.py::test_a_kit_value_typed_wrong_is_caught` `test:tests/test_rules.py::test_a_changed_rule_value_is_caught` | built |
| fault.params | bad parameter sets and an unroutable circuit (`tests/cases/apc_bad_*.yaml`) | - | `test:tests/test_params.py::test_bad_set_is_refused_and_writes_nothing` `test:tests/test_params.py::test_every_case_file_is_tested` | built |
| fault.engine | placement and wiring damage: a critical gate off its column, a finger moved or turned, two nets on one diffusion, a wire figure changed | - | `test:tests/test_engine.py::test_critical_gates_cross_the_gap_once` `test:tests/test_engine.py::test_two_nets_on_one_diffusion_are_refused` `test:tests/test_engine.py::test_committed_wire_report_matches_a_fresh_build` | built |
| fault.antenna | gate or drain areas changed or removed in the LEF; gate areas cut in the routed block | - | `test:tests/test_antenna.py::test_halved_gate_area_is_caught` `test:tests/test_antenna.py::test_changed_diff_area_is_caught` `test:tests/test_antenna.py::test_missing_gate_area_is_caught` `test:tests/test_block.py::test_antenna_check_without_gate_areas_is_caught` `test:tests/test_block.py::test_antenna_check_flags_tiny_gates` | built |
| fault.liberty | a table value altered; delays halved; a CLK -> Q delay or setup halved; OpenSTA on a damaged netlist; a tie level beyond the cell | - | `test:tests/test_tables.py::test_small_load_check_catches_one_altered_value` `test:tests/test_characterize.py::test_interpolation_check_fails_on_halved_delays` `test:tests/test_characterize_seq.py::test_clk_to_q_check_fails_on_halved_delay` `test:tests/test_characterize_seq.py::test_halved_setup_in_the_liberty_is_caught` `test:tests/test_characterize.py::test_opensta_check_fails_on_damage` `test:tests/test_characterize.py::test_tie_check_fails_beyond_the_cell` | built |
| fault.divider-criterion | the divider bench's one criterion: a late output, a wrong model, a missing model | - | `test:tests/test_dividers.py::test_late_output_fails_the_fmax_criterion` `test:tests/test_dividers.py::test_wrong_model_is_caught` `test:tests/test_dividers.py::test_missing_model_stops_the_run` | built |
| fault.models | a wrong Verilog model against the testbench and the extracted layout | - | `test:tests/test_views.py::test_testbench_catches_wrong_model` `test:tests/test_vectors.py::test_a_wrong_model_is_caught` | built |
| fault.lef | a LEF pin moved, a wrong size, OBS missing | - | `test:tests/test_views.py::test_lef_check_catches_moved_pin` `test:tests/test_views.py::test_lef_check_catches_wrong_size` `test:tests/test_views.py::test_lef_check_catches_missing_obs` | built |
| fault.mirror | a mirrored cell's finger moved, placed without `mirror:`, its wiring damaged | - | `test:tests/test_symmetry.py::test_geometry_mirrored_and_damage_caught` `test:tests/test_symmetry.py::test_wiring_damage_caught` `test:tests/test_symmetry.py::test_plain_placement_caught` | built |
| fault.twins | a kit twin's device dropped or resized; a twin figure altered | - | `test:tests/test_twins.py::test_twin_netlist_check_fails_on_damage` `test:tests/test_twins.py::test_twin_check_fails_on_an_altered_value` | built |
| fault.montecarlo | the committed seeds shifted by one; a planted set of results with failing runs (counted, never dropped from the report) | - | `test:tests/test_montecarlo.py::test_other_seeds_differ` `test:tests/test_montecarlo.py::test_sigma_over_passing_runs_failed_ones_counted` | built |
| fault.timeout | a run that exceeds its time limit is a failed run: no other integration method is tried after a time-out (divider and I/Q benches) | - | `test:tests/test_dividers.py::test_timeout_is_a_failed_run` `test:tests/test_iq.py::test_timeout_is_a_failed_run` | built |
| fault.no-default-pass | a verdict on nothing measured fails: an output with no sample in its window, a missing net pair of a mirrored cell, a claim without a figure or a reason, a place check that cannot measure a margin | - | `test:tests/test_dividers.py::test_swing_with_no_sample_in_the_window_fails` `test:tests/test_symmetry.py::test_missing_net_fails_naming_it` `test:tests/test_dividers.py::test_a_figure_without_reason_is_a_failing_claim` `test:tests/test_characterize_seq.py::test_place_problems_never_pass_by_default` | built |
| fault.seq-unheld-gap | the clocked decks' gap not holding the cell's floating nets (a trial then depends on its place in its deck) | - | `test:tests/test_characterize_seq.py::test_place_check_catches_a_net_left_to_the_trial_before` `test:tests/test_characterize_seq.py::test_unheld_gap_damage_opens_only_the_hold_switches` | built |
| fault.planted-only-in-tests | no fault switch in the product: every planted fault is a file under `tests/faults/` that says it is a deliberate test bug, applied to a copy | - | `test:tests/test_no_fault_switch.py::test_no_fault_switch_in_the_product` `test:tests/test_no_fault_switch.py::test_every_planted_fault_says_so` | built |
| fault.unmet | a built cell's evidence removed; a measurement file garbled | - | `test:tests/test_targets.py::test_removed_evidence_gives_the_cells_row` `test:tests/test_targets.py::test_garbled_measurement_file_stops_unmet` | built |

## Runs and tools

| id | what | reference | evidence | status |
|---|---|---|---|---|
| ci.run | `.ci/run` installs what it uses (venv from PyPI, Debian packages), checks every tool it calls, runs `make test` with an empty HOME and prints `reports/unmet.md` | - | `file:.ci/run` `test:tests/test_env.py::test_ci_check_names_a_missing_tool` `test:tests/test_env.py::test_ci_setup_installs_the_debian_package` | built |
| ci.time | `make test` on a fresh clone within 60 minutes on 2 cores | - | `json:ci:minutes` | built |
| ci.bench | `make bench`: regeneration time of a cell against the kit's DRC alone, characterization time against a kit-inverter run | - | `json:bench:regeneration_ratio` | built |
| ci.regen | every committed row of a cell (divider bench, Liberty group, wires, datasheet, a macro's bench figures) records the hash of its inputs; `make` simulates only the rows whose inputs changed and writes the merged files from the rows; a stale row fails CI naming the cell and the file | - | `file:apportion/inputs.py` `file:apportion/regen.py` `test:tests/test_inputs.py::test_committed_rows_are_fresh` `test:tests/test_inputs.py::test_a_changed_width_with_the_rows_kept_is_caught` | built |
| ci.kit | the kit is found by name under `$PDK_ROOT` (`APC_KIT`, default `ihp-sg13g2`; `$PDK` is not read); a wrong name or a missing kit folder stops every run before anything is written | - | `file:apportion/kit.py` `test:tests/test_env.py::test_unknown_kit_stops_build_and_writes_nothing` `test:tests/test_env.py::test_unknown_kit_stops_the_flow_and_writes_nothing` `test:tests/test_env.py::test_tests_stop_on_unknown_kit` | built |

## Figures

Every figure with its limit, the measurement that answers it and the item it belongs to;
the machine form is `targets.yaml` (its ids are these), and this table is written from it
by `python -m apportion unmet` (a test keeps it current).

<!-- figures: written from targets.yaml -->
| id | item | cell | what | corner | limit | measurement |
|---|---|---|---|---|---|---|
| fig.div2-fmax-typ | cell.tspc-div2 | apc_tspc_div2 | fmax | typ | >= 6.5 GHz | `dividers:cells/apc_tspc_div2/typ/fmax/f` |
| fig.div2-fmax-slow | cell.tspc-div2 | apc_tspc_div2 | fmax | slow | >= 4 GHz | `dividers:cells/apc_tspc_div2/slow/fmax/f` |
| fig.dff-fmax-typ | cell.tspc-dff | apc_tspc_dff | fmax (QB->D) | typ | >= 6.5 GHz | `dividers:cells/apc_tspc_dff/typ/fmax/f` |
| fig.dff-fmax-slow | cell.tspc-dff | apc_tspc_dff | fmax (QB->D) | slow | >= 4 GHz | `dividers:cells/apc_tspc_dff/slow/fmax/f` |
| fig.div2-energy | cell.tspc-div2 | apc_tspc_div2 | energy per input cycle at 2 GHz vs 1/3 of dfrbp_1 (extracted) | typ | <= 0.333 x cells/sg13g2_dfrbp_1_pex/typ/energy_2ghz_fJ | `dividers:cells/apc_tspc_div2/typ/energy_2ghz_fJ` |
| fig.dff-energy | cell.tspc-dff | apc_tspc_dff | energy per input cycle at 2 GHz vs 1/3 of dfrbp_1 (extracted) | typ | <= 0.333 x cells/sg13g2_dfrbp_1_pex/typ/energy_2ghz_fJ | `dividers:cells/apc_tspc_dff/typ/energy_2ghz_fJ` |
| fig.tspc23-fmax-typ | cell.tspc23 | apc_tspc23 | fmax in every mode with MOD_OUT | typ | >= 3.5 GHz | `dividers:cells/apc_tspc23/typ/fmax/f` |
| fig.tspc23-fmax-slow | cell.tspc23 | apc_tspc23 | fmax in every mode with MOD_OUT | slow | >= 2.2 GHz | `dividers:cells/apc_tspc23/slow/fmax/f` |
| fig.tspc23fs-fmax-typ | cell.tspc23-fs | apc_tspc23_fs | fmax in every mode with MOD_OUT | typ | >= 4 GHz | `dividers:cells/apc_tspc23_fs/typ/fmax/f` |
| fig.tspc23fs-fmax-slow | cell.tspc23-fs | apc_tspc23_fs | fmax in every mode with MOD_OUT | slow | >= 2.5 GHz | `dividers:cells/apc_tspc23_fs/slow/fmax/f` |
| fig.chain-counts | proof.divider-bench | 2 x apc_tspc23 | chain counts 4..7 with full swing (MOD_OUT included) at every tested frequency from 100 MHz up | typ and slow | <= 0 failing grid points | `dividers:chain_failures` |
| fig.dff-fmin-slow | cell.tspc-dff | apc_tspc_dff | fmin | slow | <= 1 MHz | `dividers:cells/apc_tspc_dff/slow/fmin/f` |
| fig.div2-fmin-slow | cell.tspc-div2 | apc_tspc_div2 | fmin | slow | <= 1 MHz | `dividers:cells/apc_tspc_div2/slow/fmin/f` |
| fig.tspc23-fmin-slow | cell.tspc23 | apc_tspc23 | fmin | slow | <= 1 MHz | `dividers:cells/apc_tspc23/slow/fmin/f` |
| fig.tspc23fs-fmin-slow | cell.tspc23-fs | apc_tspc23_fs | fmin | slow | <= 1 MHz | `dividers:cells/apc_tspc23_fs/slow/fmin/f` |
| fig.ci-time | ci.time | - | make test on a fresh clone, 2 cores (taskset -c 0,1) | - | <= 60 min | `ci:minutes` |
| fig.div2-wire-qb | cell.tspc-div2 | apc_tspc_div2 | wiring C of QB | - | <= 1.5 fF | `wires:apc_tspc_div2/QB/c_fF` |
| fig.div2-wire-b | cell.tspc-div2 | apc_tspc_div2 | wiring C of B | - | <= 1 fF | `wires:apc_tspc_div2/B/c_fF` |
| fig.dff-wire-qb | cell.tspc-dff | apc_tspc_dff | wiring C of QB | - | <= 1.5 fF | `wires:apc_tspc_dff/QB/c_fF` |
| fig.dff-wire-b | cell.tspc-dff | apc_tspc_dff | wiring C of B | - | <= 1 fF | `wires:apc_tspc_dff/B/c_fF` |
| fig.regen-time | ci.bench | apc_inv_1 | regeneration (layout + DRC + LVS) / kit DRC time (make bench) | - | <= 2 x | `bench:regeneration_ratio` |
| fig.static23-fmax-typ | cell.static23 | apc_static23 | fmax in both modes with MOD_OUT (extracted) | typ | >= 1.2 GHz | `dividers:cells/apc_static23/typ/fmax/f` |
| fig.static23-fmax-slow | cell.static23 | apc_static23 | fmax in both modes with MOD_OUT (extracted) | slow | >= 800 MHz | `dividers:cells/apc_static23/slow/fmax/f` |
| fig.sdff-fmax-typ | cell.sdff | apc_sdff | fmax as divide-by-2 | typ | >= 2 GHz | `dividers:cells/apc_sdff/typ/fmax/f` |
| fig.sdff-energy | cell.sdff | apc_sdff | energy per input cycle at 1 GHz below dfrbp_1's (same bench) | typ | <= 1 x cells/sg13g2_dfrbp_1_pex/typ/energy_1ghz_fJ | `dividers:cells/apc_sdff/typ/energy_1ghz_fJ` |
| fig.div1415-fmax-typ | cell.div1415 | apc_div1415 | fmax dividing by 14 and 15 | typ | >= 800 MHz | `dividers:cells/apc_div1415/typ/fmax/f` |
| fig.div1415-fmax-slow | cell.div1415 | apc_div1415 | fmax dividing by 14 and 15 | slow | >= 500 MHz | `dividers:cells/apc_div1415/slow/fmax/f` |
| fig.div1415-duty | cell.div1415 | apc_div1415 | MOD_OUT duty cycle | typ | <= 0.5  | `dividers:cells/apc_div1415/typ/modout_duty` |
| fig.inv1-area | cell.inv-1 | apc_inv_1 | area / sg13g2_inv_1 area | - | <= 2 x | `cells:area_ratio/apc_inv_1` |
| fig.inv2-area | cell.inv-2 | apc_inv_2 | area / sg13g2_inv_2 area | - | <= 2 x | `cells:area_ratio/apc_inv_2` |
| fig.inv4-area | cell.inv-4 | apc_inv_4 | area / sg13g2_inv_4 area | - | <= 2 x | `cells:area_ratio/apc_inv_4` |
| fig.buf1-area | cell.buf-1 | apc_buf_1 | area / sg13g2_buf_1 area | - | <= 2 x | `cells:area_ratio/apc_buf_1` |
| fig.buf2-area | cell.buf-2 | apc_buf_2 | area / sg13g2_buf_2 area | - | <= 2 x | `cells:area_ratio/apc_buf_2` |
| fig.buf4-area | cell.buf-4 | apc_buf_4 | area / sg13g2_buf_4 area | - | <= 2 x | `cells:area_ratio/apc_buf_4` |
| fig.tiehi-area | cell.tiehi | apc_tiehi | area / sg13g2_tiehi area | - | <= 2 x | `cells:area_ratio/apc_tiehi` |
| fig.tielo-area | cell.tielo | apc_tielo | area / sg13g2_tielo area | - | <= 2 x | `cells:area_ratio/apc_tielo` |
| fig.nldm-small-load | proof.extracted-tables | every combinational cell | table vs fresh ngspice, middle slew, between the two smallest loads (worst kind) | typ slow fast | <= 0.1 relative | `interpolation:max_first` |
| fig.nldm-below-kit-load | proof.extracted-tables | every combinational cell | table vs fresh ngspice, every slew interval x every load interval below the kit's 2nd load | typ slow fast | <= 0.1 relative | `interpolation:max_worst` |
| fig.iq-fmax-typ | cell.iqdiv2 | apc_iqdiv2 | divides by 2, I leads Q, edges, full swing (extracted) | typ | >= 5 GHz | `iq:extracted/fmax/typ/f` |
| fig.iq-fmax-slow | cell.iqdiv2 | apc_iqdiv2 | divides by 2, I leads Q, edges, full swing (extracted) | slow | >= 3.5 GHz | `iq:extracted/fmax/slow/f` |
| fig.iq-systematic | cell.iqdiv2 | apc_iqdiv2 | systematic I-to-Q phase error of the nominal extracted cell (layout adds none) | typ | <= 0.1 deg | `iq:extracted/systematic_deg/typ` |
| fig.iq-sigma | proof.iq-montecarlo | apc_iqdiv2 | sigma of the I-to-Q phase error at the largest of three sizes, >= 200 seeds (extracted) | typ | <= 0.7 deg | `montecarlo:iq_extracted/largest_size_sigma_deg` |
| fig.tspc23-yield | proof.yield23 | apc_tspc23 | fraction of Monte Carlo runs dividing at 0.9 x nominal fmax (extracted) | typ | >= 0.99  | `montecarlo:yield/apc_tspc23/yield` |
| fig.tspc23fs-yield | proof.yield23 | apc_tspc23_fs | fraction of Monte Carlo runs dividing at 0.9 x nominal fmax (extracted) | typ | >= 0.99  | `montecarlo:yield/apc_tspc23_fs/yield` |
| fig.static23-yield | proof.yield23 | apc_static23 | fraction of Monte Carlo runs dividing at 0.9 x nominal fmax (extracted) | typ | >= 0.99  | `montecarlo:yield/apc_static23/yield` |
| fig.mmd-ratios | proof.mmd-ratios | apc_mmd | ratio proofs failing: N = 224, 240, 248, 255 at typ and slow, extracted, counted and equal to Icarus | typ and slow | <= 0 failing proofs | `mmd_proofs:failed` |
| fig.mmd-band-fmax | proof.mmd-band | apc_mmd | fmax for words 16..24 (N = 240..248), the lowest, extracted routed design | typ | >= 4.96 GHz | `mmd_proofs:fmax/typ/band` |
<!-- figures: end -->
