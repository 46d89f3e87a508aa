# drive as text (int("huge") was a Python ValueError traceback).
name: apc_bad_drive_text
topology: inverter
drive: huge
roles:
  n: {w: 0.74, nf: 1}
  p: {w: 1.12, nf: 1}
