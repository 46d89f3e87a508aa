# A macro record naming a role its placed cell does not have.
name: apc_bad_from_role
topology: div_1415
roles_from:
  apc_sdff: [nck, pck, ndi, pdi, nmp, pmk, nmk, nmf, nx, px, nsp, psk, nsk, nsf, nq, pq]
  apc_fb1415: {nfb: n, pfb: p}
  apc_nor2_1: {nmo: n, pmo: pp}
