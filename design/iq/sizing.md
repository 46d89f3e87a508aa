# I/Q divider sizing on the extracted netlist (issue 10, step 3)

`design/iq/size.py` builds each variant of `topologies/iq_div2.yaml` with the layout
engine (mirror-symmetric), extracts it with Magic and runs the I/Q bench
(`apportion.characterize.iq`) at typ 2 .. 6 GHz and slow 2 .. 4 GHz (passes = divides,
full swing 0.9 / 0.1 VDD, I leads Q). Raw results: `design/iq/sizing.json` (variants
measured before the engine's last placement change keep the layout they had then).

What it showed:

- The schematic set (v0: sense 0.4 x 4, switch 0.5 x 4, hold 0.4 x 1, hswitch 0.3 x 2,
  pull-up 0.6 x 2; 6 GHz typ on the schematic) does not divide with full swing at 5 GHz
  extracted: 28.3 um of one row puts 11-14 fF of wire on every output (the sense gates of
  the other latch sit across the cell), and the pull-ups cannot charge it in a half period
  (swing 0.34 V at 5 GHz typ).
- Fewer, wider fingers (w up to the template's 0.75 um NMOS finger) shorten the cell to
  20-25 um, but the outputs' wire stays 10-13 fF: stronger pull-ups and sense devices
  (v6: sense 0.75 x 3, switch 0.75 x 4, pull-up 1.6 x 2) reach 4 GHz typ, 2 GHz slow, not 5.
  Every size's extracted fmax stays between 3 and 4.5 GHz typ: wire grows with the
  devices, and the outputs' edges stay slow.
- The nominal extracted phase error is the layout's systematic error: 0.3 to 4 deg, up to
  12 deg in the smallest variant (b1), from the feedback twist's unequal wiring C between
  I/IB and Q/QB (reports/iq.md).
- Several variants did not route (v7, v8, v8x4, b1 and b4 before the engine searched more
  seeds and kept N and P gates of different nets out of one column in mirrored cells).

Chosen: every role 2 fingers (sense 0.75, switch 0.75, hold 0.3, hswitch 0.5, pull-up
1.1 um per finger; `cells/apc_iqdiv2.yaml`), so that the Monte Carlo sizes are the same
widths with nf 4 and 6 (`apc_iqdiv2_x2`, `apc_iqdiv2_x3`), all drawn and extracted; nf 8
(b8, the size x4 the issue's plan named) does not route in the one-row template (the
router finds no track for IB near the right end, after 12 placement seeds, 25 minutes).
Its figures are in `reports/iq.md`. The targets (5.0 GHz typ, 3.5 GHz slow)
are not met: rows in `reports/unmet.md`. What would: a layout whose outputs do not cross
the cell (two rows, the latches stacked, or the sense gates beside the other latch's
outputs), which the one-row template does not give.
