# N and P of one stage share gate columns, so their finger counts must agree.
name: apc_bad_fingers
topology: buffer
roles:
  n1: {w: 0.50, nf: 1}
  p1: {w: 0.74, nf: 1}
  n2: {w: 0.74, nf: 2}
  p2: {w: 1.12, nf: 3}
