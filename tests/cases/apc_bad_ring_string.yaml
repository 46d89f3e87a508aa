# ring as the text "false" (quoted), not a YAML boolean: bool("false") is True.
name: apc_bad_ring_string
topology: inverter
ring: "false"
roles:
  n: {w: 0.74, nf: 1}
  p: {w: 1.12, nf: 1}
