# The divide-by-2 with multi-finger devices: the output inverter and the clocked devices
# of stage 2 at two fingers each (tests/test_engine.py: built, kit LVS match, each
# device one device of nf fingers sharing diffusion).
name: apc_case_div2_nf
topology: tspc_div2
ring: true
roles:
  p1d: {w: 0.8, nf: 1}
  p1c: {w: 0.8, nf: 1}
  n1d: {w: 0.4, nf: 1}
  p2c: {w: 0.5, nf: 2}
  n2a: {w: 0.6, nf: 1}
  n2c: {w: 0.6, nf: 2}
  p3b: {w: 0.8, nf: 1}
  n3b: {w: 0.5, nf: 1}
  n3c: {w: 0.5, nf: 1}
  nq: {w: 0.6, nf: 2}
  pq: {w: 1.0, nf: 2}
