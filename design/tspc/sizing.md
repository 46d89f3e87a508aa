# TSPC divider cells: widths chosen by simulation on the extracted netlist

Written by `design/tspc/size.py --report` from `sizing.json`; do not edit.
Each set is measured with the divider bench's own fmax search
(`apportion.characterize.divider.find_fmax`: 16 output cycles counted exactly, every
output period to >= 0.9 and <= 0.1 VDD, a 2/3 cell in its /3, /2 and MODIN = 0 modes with
MODOUT) on the Magic-extracted netlist of the cell built from that set; typ = mos_tt
1.20 V 25 C, slow = mos_ss 1.08 V 125 C. 'fails there': what the first failing
point of the bisection shows.

| cell | fmax typ | target | fmax slow | target | total gate width | area | fails there (typ / slow) |
|---|---|---|---|---|---|---|---|
| apc_tspc23 | 3.7 GHz | 3.5 | 2.27 GHz | 2.2 | 15.83 um | 104.0256 um2 | apc_tspc23 P=0 MODIN=1: modout: 15 of 15 output periods do not swing to >= 90% and <= 10% VDD / apc_tspc23 P=0 MODIN=1: modout: 3 of 3 output periods do not swing to >= 90% and <= 10% VDD; modout: 4 rising edges in 32 input cycles, want 16 |
| apc_tspc23_fs | 4.13 GHz | 4.0 | 2.53 GHz | 2.5 | 19.8 um | 104.0256 um2 | apc_tspc23_fs P=0 MODIN=1: modout: 9 of 9 output periods do not swing to >= 90% and <= 10% VDD; modout: 10 rising edges in 32 input cycles, want 16 / apc_tspc23_fs P=0 MODIN=1: modout: 1 of 1 output periods do not swing to >= 90% and <= 10% VDD; modout: 2 rising edges in 32 input cycles, want 16 |
| apc_tspc_dff | 6.8 GHz | 6.5 | 4.31 GHz | 4.0 | 9.73 um | 45.9648 um2 | apc_tspc_dff (QB->D): qb: 15 of 15 output periods do not swing to >= 90% and <= 10% VDD / apc_tspc_dff (QB->D): q: 15 of 15 output periods do not swing to >= 90% and <= 10% VDD; qb: 1 of 15 output periods do not swing to >= 90% and <= 10% VDD |
| apc_tspc_div2 | 6.72 GHz | 6.5 | 4.13 GHz | 4.0 | 9.73 um | 45.9648 um2 | apc_tspc_div2: q: 14 of 15 output periods do not swing to >= 90% and <= 10% VDD / apc_tspc_div2: q: 15 of 15 output periods do not swing to >= 90% and <= 10% VDD |

## Extracted parasitic C per net (fF, largest first)

- apc_tspc23: CLK 7.01, MODOUT 4.37, QB1 4.22, B1 2.93, OUT 2.2, A2 2.19, A1 2.06, B2 2.05, QB2 1.33, n4 0.82, MODIN 0.77, x1 0.77, P 0.17, n1 0.06, y1 0.04, m4 0.03, x2 0.02, z1 0.02, z2 0.02
- apc_tspc23_fs: CLK 7.05, MODOUT 4.39, QB1 4.29, B1 3, A2 2.26, OUT 2.25, A1 2.09, B2 2.07, QB2 1.35, n4 0.88, x1 0.83, MODIN 0.79, P 0.18, n1 0.07, y1 0.05, m4 0.03, x2 0.03, z1 0.03, z2 0.02
- apc_tspc_dff: CLK 2.58, B 2.17, QB 1.62, A 1.35, Q 0.84, D 0.49, n1 0.07, n2 0.04, n3 0.03
- apc_tspc_div2: QB 2.91, CLK 2.67, B 2.19, A 1.7, Q 0.84, n1 0.08, n2 0.04, n3 0.03

## Widths (um, one finger each)

- apc_tspc23: n1d 0.4, n2a 0.63, n2c 0.63, n3b 0.48, n3c 0.48, n4m 0.48, n4o 0.48, n5a 0.48, n5c 0.48, n6b 0.4, n6c 0.4, nfrc 0.63, ng 0.4, nmc 0.63, nout 0.63, p1c 1, p1d 1, p2c 0.8, p3b 1.305, p4c 0.83, p4m 0.24, p4o 0.625, p5c 0.48, p6b 0.64, pg 0.48, pout 0.8
- apc_tspc23_fs: n1d 0.5, n2a 0.79, n2c 0.79, n3b 0.6, n3c 0.6, n4m 0.6, n4o 0.6, n5a 0.6, n5c 0.6, n6b 0.5, n6c 0.5, nfrc 0.79, ng 0.5, nmc 0.79, nout 0.79, p1c 1.25, p1d 1.25, p2c 1, p3b 1.63, p4c 1.04, p4m 0.3, p4o 0.78, p5c 0.6, p6b 0.8, pg 0.6, pout 1
- apc_tspc_dff: n1d 0.36, n2a 0.79, n2c 0.79, n3b 0.63, n3c 0.63, nq 0.5, p1c 1.36, p1d 1.6, p2c 0.85, p3b 1.5, pq 0.72
- apc_tspc_div2: n1d 0.36, n2a 0.79, n2c 0.79, n3b 0.63, n3c 0.63, nq 0.5, p1c 1.36, p1d 1.6, p2c 0.85, p3b 1.5, pq 0.72
