# A status that is neither ready nor draft.
name: apc_bad_status
topology: inverter
status: done
roles:
  n: {w: 0.74, nf: 1}
  p: {w: 1.12, nf: 1}
