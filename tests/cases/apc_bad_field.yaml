# A field no record has (a misspelt ring).
name: apc_bad_field
topology: inverter
rings: false
roles:
  n: {w: 0.74, nf: 1}
  p: {w: 1.12, nf: 1}
