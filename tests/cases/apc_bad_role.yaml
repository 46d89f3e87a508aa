# A role the inverter topology does not have.
name: apc_bad_role
topology: inverter
roles:
  n: {w: 0.74, nf: 1}
  p: {w: 1.12, nf: 1}
  n_extra: {w: 0.50, nf: 1}
