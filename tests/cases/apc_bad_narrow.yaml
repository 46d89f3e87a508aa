# Width below the rule minimum (Act.a = 0.15 um).
name: apc_bad_narrow
topology: inverter
roles:
  n: {w: 0.10, nf: 1}
  p: {w: 1.12, nf: 1}
