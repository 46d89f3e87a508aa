# TSPC divider cells: widths chosen by simulation on the extracted netlist

Written by `design/tspc/size.py --report` from `sizing.json`; do not edit.
Each set is measured with the divider bench's own fmax search
(`apportion.characterize.divider.find_fmax`: 16 output cycles counted exactly, every
output period to >= 0.9 and <= 0.1 VDD, every output equal to the cell's Icarus model
at 0.95 T after each CLK rise, a 2/3 cell in its /3, /2 and MODIN = 0 modes with
MODOUT) on the Magic-extracted netlist of the cell built from that set; typ = mos_tt
1.20 V 25 C, slow = mos_ss 1.08 V 125 C. 'criterion': the fmax criterion a set was
measured with (sets measured before the model part joined it: count and swing
alone, their 'model at fmax' the comparison made beside it). 'fails there': what the first failing
point of the bisection shows. Measured on the layout engine and topologies of the
commit that wrote this file.
Run (all figures below): `design/tspc/size.py <cell> --measure-only` for apc_tspc_div2,
apc_tspc23 and apc_tspc23_fs and the sweep `design/tspc/size.py apc_tspc_dff` (with the
fmin screen, 5f96225) for apc_tspc_dff, typ and slow, recorded in sizing.json by commit
8c52980 (the engine and topologies of its parent dca0a18); cores not recorded. This table
was written again by `design/tspc/size.py --report` in 27c2805 (the 'criterion' and
'model at fmax' columns; no figure changed).
fmin: the bench's own search (`divider.find_fmin`: the count, and every dynamic node
within 10 % of a rail just before the CLK edge that reads it), target <= 1 MHz at slow;
energy per input cycle at 2 GHz from the cell's supply (the first sweep bench: a 2/3
cell's /3 mode).

| cell | fmax typ | target | fmax slow | target | criterion | model at fmax (typ / slow) | fmin typ | fmin slow | E 2 GHz typ fJ | total gate width | area | fails there (typ / slow) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| apc_tspc23 | 3.7 GHz | 3.5 | 2.27 GHz | 2.2 | count, swing | DIFFERS / DIFFERS | 0.0931 MHz | 0.616 MHz | 49.6 | 16.42 um | 99.1872 um2 | apc_tspc23 P=0 MODIN=1: modout: 15 of 15 output periods do not swing to >= 90% and <= 10% VDD / apc_tspc23 P=1 MODIN=1: out: 12 rising edges in 48 input cycles, want 16; out: CLK rises between output rises [4], want 3; apc_tspc23 P=0 MODIN=1: modout: 15 of 15 output periods do not swing to >= 90% and <= 10% VDD |
| apc_tspc23_fs | 4.13 GHz | 4.0 | 2.56 GHz | 2.5 | count, swing, model at 0.95 T | agrees / agrees | 0.487 MHz | 0.724 MHz | 55.3 | 19.92 um | 99.1872 um2 | apc_tspc23_fs P=1 MODIN=1: modout: differs from the model at 0.95 T in 1 of 48 cycles (1): spice 110100100100..., model 100100100100... / apc_tspc23_fs P=1 MODIN=1: out: 14 rising edges in 48 input cycles, want 16; out: CLK rises between output rises [3, 4], want 3 |
| apc_tspc_dff | 6.87 GHz | 6.5 | 4.22 GHz | 4.0 | count, swing | agrees / agrees | 0.0662 MHz | 0.284 MHz | 25.5 | 9.14 um | 45.9648 um2 | apc_tspc_dff (QB->D): q: 15 of 15 output periods do not swing to >= 90% and <= 10% VDD / apc_tspc_dff (QB->D): q: 15 of 15 output periods do not swing to >= 90% and <= 10% VDD |
| apc_tspc_div2 | 6.8 GHz | 6.5 | 4.17 GHz | 4.0 | count, swing | agrees / agrees | 0.029 MHz | 0.238 MHz | 27.8 | 9.73 um | 45.9648 um2 | apc_tspc_div2: q: 8 of 15 output periods do not swing to >= 90% and <= 10% VDD / apc_tspc_div2: q: 2 of 15 output periods do not swing to >= 90% and <= 10% VDD |

## What fails at fmin (the first failing point below it)

- apc_tspc23 typ: apc_tspc23 P=1 MODIN=1: xdut.a_2083_268#: 13 of 48 samples before CLK fall more than 10% off a rail (e.g. 0.121 V)
- apc_tspc23 slow: apc_tspc23 P=1 MODIN=1: xdut.a_2083_268#: 16 of 48 samples before CLK fall more than 10% off a rail (e.g. 0.108 V)
- apc_tspc23_fs typ: apc_tspc23_fs P=1 MODIN=0: xdut.a_739_268#: 1 of 32 samples before CLK fall more than 10% off a rail (e.g. 1.047 V)
- apc_tspc23_fs slow: apc_tspc23_fs P=1 MODIN=1: xdut.a_2083_268#: 16 of 48 samples before CLK fall more than 10% off a rail (e.g. 0.110 V)
- apc_tspc_dff typ: apc_tspc_dff (QB->D): xdut.a_1123_268#: 3 of 32 samples before CLK fall more than 10% off a rail (e.g. 0.131 V); xdut.a_739_268#: 3 of 32 samples before CLK fall more than 10% off a rail (e.g. 0.685 V)
- apc_tspc_dff slow: apc_tspc_dff (QB->D): xdut.a_1123_268#: 16 of 32 samples before CLK fall more than 10% off a rail (e.g. 0.109 V)
- apc_tspc_div2 typ: apc_tspc_div2: xdut.a_931_268#: 3 of 32 samples before CLK fall more than 10% off a rail (e.g. 0.651 V); xdut.a_163_268#: 3 of 32 samples before CLK rise more than 10% off a rail (e.g. 0.438 V)
- apc_tspc_div2 slow: apc_tspc_div2: xdut.a_398_182#: 2 of 32 samples before CLK fall more than 10% off a rail (e.g. 0.112 V); xdut.a_931_268#: 2 of 32 samples before CLK fall more than 10% off a rail (e.g. 0.961 V)

## Extracted parasitic C per net (fF, largest first)

- apc_tspc23: CLK 6.49, QB2 4.01, QB1 3.8, B1 2.67, MODIN 2.17, MODOUT 2, B2 1.86, OUT 1.76, A1 1.61, A2 1.37, n4 1.08, x1 0.43, P 0.25, n1 0.07, x2 0.03, y1 0.03, z1 0.03, m4 0.02, z2 0.02
- apc_tspc23_fs: CLK 6.51, QB2 4.02, QB1 3.84, B1 2.77, MODIN 2.17, MODOUT 2.02, B2 1.9, OUT 1.85, A1 1.64, A2 1.41, n4 1.09, x1 0.5, P 0.25, n1 0.08, y1 0.05, x2 0.04, m4 0.03, z1 0.03, z2 0.03
- apc_tspc_dff: CLK 1.93, QB 1.68, B 1.44, A 1.09, Q 0.52, D 0.4, n2 0.06, n1 0.05, n3 0.04
- apc_tspc_div2: CLK 2.79, A 2.27, QB 2.23, B 1.43, Q 0.46, n1 0.09, n2 0.04, n3 0.03

## Widths (um, one finger each)

- apc_tspc23: n1d 0.4, n2a 0.63, n2c 0.63, n3b 0.48, n3c 0.48, n4m 0.48, n4o 0.48, n5a 0.48, n5c 0.48, n6b 0.4, n6c 0.4, nfrc 0.63, ng 0.5, nmc 0.63, nout 0.63, p1c 1, p1d 1, p2c 0.8, p3b 1.305, p4c 1.04, p4m 0.24, p4o 0.625, p5c 0.48, p6b 0.8, pg 0.6, pout 0.8
- apc_tspc23_fs: n1d 0.5, n2a 0.79, n2c 0.79, n3b 0.6, n3c 0.6, n4m 0.48, n4o 0.48, n5a 0.6, n5c 0.7, n6b 0.5, n6c 0.5, nfrc 0.79, ng 0.6, nmc 0.79, nout 0.79, p1c 1.25, p1d 1.25, p2c 0.9, p3b 1.63, p4c 1.3, p4m 0.3, p4o 0.78, p5c 0.6, p6b 0.8, pg 0.6, pout 1
- apc_tspc_dff: n1d 0.36, n2a 0.79, n2c 0.79, n3b 0.63, n3c 0.63, nq 0.5, p1c 1.09, p1d 1.28, p2c 0.85, p3b 1.5, pq 0.72
- apc_tspc_div2: n1d 0.36, n2a 0.79, n2c 0.79, n3b 0.63, n3c 0.63, nq 0.5, p1c 1.36, p1d 1.6, p2c 0.85, p3b 1.5, pq 0.72
