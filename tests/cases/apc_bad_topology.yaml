# A topology with no file in topologies/.
name: apc_bad_topology
topology: no_such_circuit
roles:
  n: {w: 0.74, nf: 1}
  p: {w: 1.12, nf: 1}
