# Width off the 5 nm grid.
name: apc_bad_offgrid
topology: inverter
roles:
  n: {w: 0.742, nf: 1}
  p: {w: 1.12, nf: 1}
