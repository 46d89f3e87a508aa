# ring neither true nor false.
name: apc_bad_ring_maybe
topology: inverter
ring: maybe
roles:
  n: {w: 0.74, nf: 1}
  p: {w: 1.12, nf: 1}
