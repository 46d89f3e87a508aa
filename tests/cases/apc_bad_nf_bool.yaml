# A finger count written as a boolean (YAML true is not the number 1 here).
name: apc_bad_nf_bool
topology: inverter
roles:
  n: {w: 0.74, nf: true}
  p: {w: 1.12, nf: 1}
