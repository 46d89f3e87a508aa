# The multi-modulus divider apc_mmd

Run: `python -m apportion.mmd` on commit 950d02d with uncommitted changes; 8 cores.

Four 2/3 cells in a ripple chain ended by the 14/15 hard macro (thesis "Design of Low power Dividers for a Bluetooth Frequency Synthesizer", 2.1-2.3, Table 2.1): stage 1 apc_tspc23_fs, stage 2 apc_tspc23, stages 3 and 4 apc_static23, stage 5 apc_div1415; N = 224 + 16 P[4] + 8 P[3] + 4 P[2] + 2 P[1] + P[0] (P[0] to stage 1). OUT is stage 1's MODOUT through apc_buf_2 (flow/designs/apc_mmd/apc_mmd.v says why). Made by `python -m apportion.mmd` (apportion/mmd.py).

## Ratios: Icarus, the netlist with the library's Verilog models

Every state reg 0 at t = 0; the first 2 output periods left out, the next 4 counted in input cycles (CLK rises between rises of OUT).

| word | P[4:0] | N wanted | counted periods | |
|---|---|---|---|---|
| 0 | 00000 | 224 | 224, 224, 224, 224 | ok |
| 1 | 00001 | 225 | 225, 225, 225, 225 | ok |
| 2 | 00010 | 226 | 226, 226, 226, 226 | ok |
| 3 | 00011 | 227 | 227, 227, 227, 227 | ok |
| 4 | 00100 | 228 | 228, 228, 228, 228 | ok |
| 5 | 00101 | 229 | 229, 229, 229, 229 | ok |
| 6 | 00110 | 230 | 230, 230, 230, 230 | ok |
| 7 | 00111 | 231 | 231, 231, 231, 231 | ok |
| 8 | 01000 | 232 | 232, 232, 232, 232 | ok |
| 9 | 01001 | 233 | 233, 233, 233, 233 | ok |
| 10 | 01010 | 234 | 234, 234, 234, 234 | ok |
| 11 | 01011 | 235 | 235, 235, 235, 235 | ok |
| 12 | 01100 | 236 | 236, 236, 236, 236 | ok |
| 13 | 01101 | 237 | 237, 237, 237, 237 | ok |
| 14 | 01110 | 238 | 238, 238, 238, 238 | ok |
| 15 | 01111 | 239 | 239, 239, 239, 239 | ok |
| 16 | 10000 | 240 | 240, 240, 240, 240 | ok |
| 17 | 10001 | 241 | 241, 241, 241, 241 | ok |
| 18 | 10010 | 242 | 242, 242, 242, 242 | ok |
| 19 | 10011 | 243 | 243, 243, 243, 243 | ok |
| 20 | 10100 | 244 | 244, 244, 244, 244 | ok |
| 21 | 10101 | 245 | 245, 245, 245, 245 | ok |
| 22 | 10110 | 246 | 246, 246, 246, 246 | ok |
| 23 | 10111 | 247 | 247, 247, 247, 247 | ok |
| 24 | 11000 | 248 | 248, 248, 248, 248 | ok |
| 25 | 11001 | 249 | 249, 249, 249, 249 | ok |
| 26 | 11010 | 250 | 250, 250, 250, 250 | ok |
| 27 | 11011 | 251 | 251, 251, 251, 251 | ok |
| 28 | 11100 | 252 | 252, 252, 252, 252 | ok |
| 29 | 11101 | 253 | 253, 253, 253, 253 | ok |
| 30 | 11110 | 254 | 254, 254, 254, 254 | ok |
| 31 | 11111 | 255 | 255, 255, 255, 255 | ok |

## Layout

- Size 77.76 x 60.48 um = 4702.92 um2; its logic cells' own areas sum to 2772.4 um2 (the 2/3 cells' row width x 5.04 um, the 14/15 macro's 1896.7 um2 outline), 59 % of it; the rest is fill, the tap cells and the margin that carries the pins.
- Merged GDS: our cells and the macro in every instance; rows: every site covered.
- Kit DRC (`run_drc.py --no_density`) on the merged GDS as written: 0 errors; before fill: 0. The density rules are a die's fill figures and were not run on a block this size.
- Kit LVS (`run_lvs.py --run_mode=deep`, strict ports) against the CDL written from the routed netlist: match; with --no_parallel_res: match.
- Routed netlist against the source netlist: equal, instance for instance and pin for pin.
- Magic (the cells' extraction script) on the merged GDS: 488 transistors; the cells hold 488.
- Antennas (OpenROAD check_antennas): 13 of 16 nets with gate pins (13 pins) checked; 0 net and 0 pin violations.
- Abstract LEF: pins on the boundary.

## Routed wires

Length: the net's routed segments in the DEF (vias left out). C: every capacitor Magic extracts on the net (`cthresh 0`: its wires and the cells' wiring on it, to the substrate, the rails and other nets; device capacitance is in the models).

| net | what | length (um) | by layer (um) | C (fF) |
|---|---|---|---|---|
| CLK | the input clock (port to stage 1) | 8.58 | Metal3 8.58 | 8.13 |
| o1 | OUT1: stage 1's OUT, stage 2's CLK | 9.12 | Metal3 9.12 | 10.02 |
| m1 | MOD1: stage 1's MODOUT, to the output buffer | 9.54 | Metal2 0.42, Metal3 9.12 | 4.09 |
| m2 | stage 2's MODOUT, stage 1's MODIN | 12.78 | Metal2 0.96, Metal3 11.82 | 6.02 |
| OUT |  | 3.78 | Metal3 3.78 | 1.59 |
| P[0] |  | 6.30 | Metal2 6.3 | 0.86 |
| P[1] |  | 6.78 | Metal2 6.78 | 0.91 |
| P[2] |  | 2.88 | Metal3 2.88 | 1.10 |
| P[3] |  | 9.60 | Metal3 9.6 | 1.52 |
| P[4] |  | 4.62 | Metal2 4.62 | 1.80 |
| m3 |  | 31.74 | Metal2 7.26, Metal3 24.48 | 6.79 |
| m4 |  | 7.92 | Metal2 7.92 | 18.49 |
| m5 |  | 75.48 | Metal3 48.18, Metal4 27.3 | 31.69 |
| o2 |  | 33.66 | Metal2 6.3, Metal3 27.36 | 31.00 |
| o3 |  | 31.80 | Metal2 8.28, Metal3 23.52 | 30.26 |
| o4 |  | 50.04 | Metal3 25.68, Metal4 24.36 | 73.26 |
| o5 |  | 0.00 | - | - (not routed) |

## Division proofs after extraction

Made by `python -m apportion.mmd_proof` on commit 0be2658; corners typ, slow; 8 cores.

The merged GDS extracted by Magic (devices and parasitic C); the divider bench's clock, load and step; latches of the static cells and the macro at register 0 (.ic), `method=gear rshunt=1e15`. Settling: 32 input cycles; from the first rising OUT edge after them the periods counted between rising OUT edges, and every OUT edge from there compared with the Icarus model's (same word, same cycles, all state regs 0 at the start), kind and input cycle.

| N | word | corner | f (GHz) | counted periods | Icarus | edges equal | swing | simulated (ns) | ngspice CPU (s) | verdict |
|---|---|---|---|---|---|---|---|---|---|---|
| 224 | 0 | typ | 2.5 | 224, 224, 224, 224 | 224, 224, 224, 224 | yes | full | 462 | 1496 | divides |
| 240 | 16 | typ | 2.5 | 240, 240, 240, 240 | 240, 240, 240, 240 | yes | full | 494 | 1629 | divides |
| 248 | 24 | typ | 2.5 | 248, 248, 248, 248 | 248, 248, 248, 248 | yes | full | 510 | 1672 | divides |
| 255 | 31 | typ | 2.5 | 255, 255, 255, 255 | 255, 255, 255, 255 | yes | full | 524 | 1724 | divides |
| 224 | 0 | slow | 1.6 | 224, 224, 224, 224 | 224, 224, 224, 224 | yes | full | 721 | 1527 | divides |
| 240 | 16 | slow | 1.6 | 240, 240, 240, 240 | 240, 240, 240, 240 | yes | full | 771 | 1624 | divides |
| 248 | 24 | slow | 1.6 | 248, 248, 248, 248 | 248, 248, 248, 248 | yes | full | 796 | 1687 | divides |
| 255 | 31 | slow | 1.6 | 255, 255, 255, 255 | 255, 255, 255, 255 | yes | full | 818 | 1731 | divides |

### fmax

Made by `python -m apportion.mmd_proof --part fmax` on commit 56595a7; corners typ, slow; 8 cores.

The divider bench's search on the extracted design: the grid (typ 2.5, 3, 3.5, 4 GHz, slow 1.6, 2, 2.5, 3 GHz) all at once, then 3 bisections of log f; each run judged as the proofs are, over 2 output periods. Stage 1 alone (apc_tspc23_fs on the divider bench, reports/dividers.md) beside it.

| N | word | corner | fmax (GHz) | passes / fails at (GHz) | grid | stage 1 alone (GHz) | runs: simulated (ns), ngspice CPU (s) |
|---|---|---|---|---|---|---|---|
| 224 | 0 | typ | 3.5 | 3.5 / 3.559 | 2.5: pass, 3: pass, 3.5: pass, 4: fail | 4.13 | 7: 1479, 6006 |
| 255 | 31 | typ | 3.43 | 3.433 / 3.5 | 2.5: pass, 3: pass, 3.5: fail, 4: fail | 4.13 | 7: 1731, 6859 |
| 224 | 0 | slow | 2.17 | 2.175 / 2.236 | 1.6: pass, 2: pass, 2.5: fail, 3: fail | 2.56 | 7: 2287, 5802 |
| 255 | 31 | slow | 2.11 | 2.115 / 2.175 | 1.6: pass, 2: pass, 2.5: fail, 3: fail | 2.56 | 7: 2588, 6486 |

The band's ends (N = 240, 248) are not searched (fig.mmd-band-fmax, SPEC.md proof.mmd-band).
