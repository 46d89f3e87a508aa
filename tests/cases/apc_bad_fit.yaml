# An NMOS finger taller than the template's NMOS half of the row.
name: apc_bad_fit
topology: inverter
roles:
  n: {w: 1.50, nf: 1}
  p: {w: 1.12, nf: 1}
