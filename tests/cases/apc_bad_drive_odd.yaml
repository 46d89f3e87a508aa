# A drive the kit has no inverter of (its sg13g2_inv_<d>: 1, 2, 4, 8, 16), so no index
# vectors to characterize it on.
name: apc_bad_drive_odd
topology: inverter
drive: 3
roles:
  n: {w: 0.74, nf: 1}
  p: {w: 1.12, nf: 1}
