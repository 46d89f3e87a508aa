"""Divider proofs of the TSPC cells on their extracted netlists (apportion.characterize.divider).

- Every TSPC cell in every mode divides exactly at PROOF_FREQ (1 GHz) at typ and slow
  (count + level criterion), and the Verilog model, started in the state the circuit
  settled into, gives the same samples.
- The two-cell apc_tspc23 chain, all four (P0, P1), at CHAIN_FREQ (0.7 GHz), typ and slow:
  the count is exact and the model agrees with the samples read against VDD/2. The level
  criterion is NOT met by the chain (cell 1's MODOUT floats while OUT0 is low and cell 0's
  MODIN input drags it between the margins): that test is an expected failure (strict, so
  that a fixed cell shows up), see reports/dividers.md.
- P and MODIN swapped on the chain's last cell: the ratio check reports the fault.
- The committed report's claims, checked cheaply instead of re-running the bisections:
  at the slow corner each TSPC cell passes at its committed fmax (all its modes) and fails
  at 1.1 x fmax (the bisection bracket is 1.1 % wide and fmax is rounded down, so 1.1 x
  fmax lies above the first failing point found; only the mode the report names as failing
  there is simulated); likewise it passes at its committed fmin and fails at fmin / 1.1.
  The energy per input cycle at fmax (slow) and the 2 GHz typ energy and CLK -> out of
  every TSPC cell are re-simulated and must equal the table within TOLERANCE (the report's
  figures are 3-digit roundings of the same simulation).
All simulations are submitted at once to one pool as wide as the usable cores.
"""
import math

import pytest

from apportion.characterize import divider as d

TOLERANCE = 0.01
SLOW, TYP = d.CORNERS[1], d.CORNERS[0]
BENCHES = [b for c in d.TSPC_CELLS for b in d.cell_benches(c)]
CHAINS = d.chain_benches()
TABLE = d.read_report_table()
LIMITS = d.read_limits()


def _benches(cell, kind, must_pass):
    """All modes to pass; to fail, the mode(s) the report names as failing first."""
    if must_pass:
        return d.sweep_benches(cell)
    names = LIMITS[(cell, "slow", kind)]
    return [b for b in d.sweep_benches(cell) if b.name == names[0]]


def _claims():
    """(cell, frequency, must pass, kind) from the committed table, slow corner."""
    out = []
    for cell in d.TSPC_CELLS:
        fmax = d.parse_frequency(TABLE[cell]["fmax slow"])
        fmin = d.parse_frequency(TABLE[cell]["fmin slow"])
        assert fmax, f"{cell}: no fmax slow in the report: {TABLE[cell]['fmax slow']}"
        out += [(cell, fmax, True, "fmax"), (cell, fmax * 1.1, False, "fmax")]
        if fmin:
            out += [(cell, fmin, True, "fmin"), (cell, fmin / 1.1, False, "fmin")]
    return out


CLAIMS = _claims()


@pytest.fixture(scope="module")
def pool(tmp_path_factory):
    # the four TSPC cells built from their parameter sets, extracted, their models written
    p = d.Pool(d.prepare(tmp_path_factory.mktemp("dividers")))
    # everything this module simulates, submitted at once
    for corner in d.CORNERS:
        for b in CHAINS:
            p.submit(b, corner, d.CHAIN_FREQ)
        for b in BENCHES:
            p.submit(b, corner, d.PROOF_FREQ)
    p.submit(d.swapped_chain(), TYP, d.CHAIN_FREQ)
    for cell, f, must_pass, kind in CLAIMS:
        for b in _benches(cell, kind, must_pass):
            p.submit(b, SLOW, f)
    for cell in d.TSPC_CELLS:
        p.submit(d.sweep_benches(cell)[0], TYP, d.TABLE_FREQ)
    yield p
    p.close()


@pytest.mark.parametrize("corner", d.CORNERS)
@pytest.mark.parametrize("bench", BENCHES, ids=lambda b: b.name.replace(" ", "_"))
def test_divides_and_matches_model(pool, bench, corner):
    run = pool.submit(bench, corner, d.PROOF_FREQ).result()
    assert run.ok, f"{bench.name} {corner}: {run.why}"
    node = bench.divided[0]
    assert run.counts[node] == bench.window // bench.ratio
    agrees, pairs, state = d.model_agrees(run)
    assert agrees, f"{bench.name} {corner}: spice/model {pairs} (model state {state})"


@pytest.mark.parametrize("corner", d.CORNERS)
@pytest.mark.parametrize("bench", CHAINS, ids=lambda b: f"P0={b.p}_P1={b.p1}")
def test_chain_divides_and_matches_model(pool, bench, corner):
    run = pool.submit(bench, corner, d.CHAIN_FREQ).result()
    assert run.count_ok, f"{bench.name} {corner}: {run.why}"
    assert run.counts["out1"] == bench.window // bench.ratio
    agrees, pairs, state = d.model_agrees(run, logic=True)
    assert agrees, f"{bench.name} {corner}: spice/model {pairs} (model state {state})"


@pytest.mark.xfail(strict=True, reason="cell 1's MODOUT leaves the 0.2/0.8 VDD margins in the "
                   "chain (a floating dynamic node dragged by cell 0's MODIN input)")
@pytest.mark.parametrize("corner", d.CORNERS)
def test_chain_levels_within_margins(pool, corner):
    runs = [pool.submit(b, corner, d.CHAIN_FREQ).result() for b in CHAINS]
    assert all(r.ok for r in runs), [r.why for r in runs]


def test_swapped_p_modin_is_caught(pool):
    good = pool.submit(d.Bench("chain", "apc_tspc23", 1, 1, 0), TYP, d.CHAIN_FREQ).result()
    bad = pool.submit(d.swapped_chain(), TYP, d.CHAIN_FREQ).result()
    assert good.count_ok and good.counts["out1"] == good.bench.window // 5
    assert not bad.count_ok and not bad.ok
    assert any(w.startswith("out1:") and "rising edges" in w for w in bad.why), bad.why
    # the swapped chain divides by 4, not 5
    assert bad.counts["out1"] == bad.bench.window // 4, bad.counts
    assert not d.model_agrees(bad, logic=True)[0]


@pytest.mark.parametrize("cell,freq,must_pass,kind", CLAIMS,
                         ids=[f"{c}-{k}-{f / 1e6:.4g}MHz-{'pass' if p else 'fail'}"
                              for c, f, p, k in CLAIMS])
def test_committed_fmax_fmin_slow(pool, cell, freq, must_pass, kind):
    benches = _benches(cell, kind, must_pass)
    assert benches
    runs = [pool.submit(b, SLOW, freq).result() for b in benches]
    ok = all(r.ok for r in runs)
    assert ok == must_pass, (f"{cell} at {freq:.4g} Hz slow: expected "
                             f"{'pass' if must_pass else 'fail'}: "
                             + "; ".join(f"{r.bench.name}: {r.why}" for r in runs))


def _close(value, text, what):
    want = float(text.split()[0])
    assert math.isclose(value, want, rel_tol=TOLERANCE), f"{what}: simulated {value:.4g}, report {text}"


@pytest.mark.parametrize("cell", d.TSPC_CELLS)
def test_report_figures_rederived(pool, cell):
    row = TABLE[cell]
    run = pool.submit(d.sweep_benches(cell)[0], TYP, d.TABLE_FREQ).result()
    _close(run.energy * 1e15, row["E/cycle 2 GHz typ fJ"], f"{cell} energy 2 GHz typ")
    _close(run.tcq * 1e12, row["CLK->out 2 GHz typ ps"], f"{cell} CLK->out 2 GHz typ")
    _close(run.clk_energy * 1e15, row["E_CLK 2 GHz typ fJ"], f"{cell} E_CLK 2 GHz typ")
    fmax = d.parse_frequency(row["fmax slow"])
    at_fmax = pool.submit(d.sweep_benches(cell)[0], SLOW, fmax).result()
    _close(at_fmax.energy * 1e15, row["E/cycle at fmax slow fJ"], f"{cell} energy at fmax slow")
