# A negative width in sites (read as a width from the devices before it was checked).
name: apc_bad_sites_negative
topology: inverter
sites: -3
roles:
  n: {w: 0.74, nf: 1}
  p: {w: 1.12, nf: 1}
