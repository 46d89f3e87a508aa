# A macro record giving a role a width of its own beside the one its placed cell gives.
name: apc_bad_from_twice
topology: div_1415
roles:
  nq: {w: 0.3, nf: 1}
roles_from:
  apc_sdff: [nck, pck, ndi, pdi, nmp, pmk, nmk, nmf, nx, px, nsp, psk, nsk, nsf, nq, pq]
  apc_fb1415: {nfb: n, pfb: p}
  apc_nor2_1: {nmo: n, pmo: p}
