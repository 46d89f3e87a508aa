# 78 NMOS on the clique13 topology (tests/cases/topologies/): more nets cross the middle of
# any placement than the cell has in-cell Metal2 tracks; the router must refuse it.
name: apc_bad_route
topology: clique13
ring: true
roles:
  n: {w: 0.30, nf: 1}
