"""Planted faults: deliberate test bugs, each applied by a test (or by `make` for a
report's fault table) to a copy of a generated deck or netlist, never to the product.

- chain_p_modin_swap.sub: P and MODIN exchanged on cell 1 of the divider chain's deck
  (apportion.characterize.divider.patched, Bench.patch).
- iq_clock_swap.sub: CLK and CLKB exchanged at the I/Q divider's pins (iq.Job.patch).
- seq_unheld_gap.py: the clocked decks' gap does not hold the cell's floating nets.
"""
