"""The divider bench's claims, re-simulated (apportion.characterize.divider).

reports/dividers.json (written by `make` with reports/dividers.md) holds, per clocked cell
and corner, fmax and fmin with the exact passing frequency and the first failing one that
the search found. Here every claim is re-simulated at its two points: the cell passes at
the claimed figure (every mode, fmax criterion: count, swing and every output equal to the
cell's Icarus model at 0.95 T after each CLK rise; fmin criterion: count and dynamic
nodes) and fails at the first failing point (the modes the report names there). The
passing fmax runs, at typ and slow, also show their counts and model comparison here
(division counted in ngspice equals the model's). A figure without a frequency (a bound:
no fmin down to the lowest grid point, no fmax inside the grid) is a claim at the grid's
end it names; a figure with neither is a failure here, never left out. Faults: P and
MODIN swapped on the chain's last cell (the planted bug tests/faults/chain_p_modin_swap.sub
on a copy of the chain's deck) gives the wrong ratio; a run that times out is a failed
run, no other method tried; the model comparison catches a wrong model, and
the fmax criterion itself (Run.ok, what every search reads) fails a run whose MODOUT is
made late (its waveform delayed: count and swing still pass) and a run judged against a
wrong model; a bench folder without its models stops the run (ModelError).
A target a claim misses is not a failure here: it is a row of reports/unmet.md.
"""
import dataclasses
import json
import math
import sys

import numpy as np

import pytest

from apportion.characterize import divider as d
from faults import CHAIN_SWAP, PatchError, apply_patch, patching, swapped_chain

FIG = json.loads(d.FIGURES.read_text())
CORNER = dict(zip(("typ", "slow"), d.CORNERS))
TOLERANCE = 0.01


# CI's sample: a hard macro's claims at typ only (one run of the extracted 208-transistor
# apc_div1415 over 92 input cycles costs about 80 CPU-s; its slow claims are `make
# dividers`'), every other cell's at both corners.
MACRO_CORNERS = ("typ",)


# A figure without a frequency says why in its bound: (kind, bound) -> whether the cell
# passes at the grid point `limit` the bound names (find_fmax, find_fmin).
BOUNDS = {("fmax", "<"): False,     # fails at the lowest grid point already
          ("fmax", ">"): True,      # passes at the highest grid point
          ("fmin", "<"): True,      # passes down to the lowest grid point (1 kHz)
          ("fmin", "none"): False}  # fails at every grid point ("fail": the top one)


def _reason(r):
    """Why a figure has no frequency, or None when it does not say (a failure)."""
    if r.get("bound") not in {b for k, b in BOUNDS} or not r.get("text"):
        return None
    if r["bound"] == "none":
        return r["text"] if r.get("fail") is not None else None
    return r["text"] if r.get("limit") is not None else None


def _claims():
    """(cell, corner, kind, frequency, must pass, bench names or None for all modes); a
    figure that is missing, or has no frequency and no reason, is a claim with frequency
    None, which test_claim_resimulated fails."""
    out = []
    for cell in d.TSPC_CELLS + (d.KIT_DFF_PEX,):
        macro = cell in d.TSPC_CELLS and bool(d.load_cell(cell).macro)
        for c in (MACRO_CORNERS if macro else CORNER):
            for kind in ("fmax", "fmin"):
                r = FIG["cells"].get(cell, {}).get(c, {}).get(kind)
                if r is None:
                    out.append((cell, c, kind, None, True, None))
                    continue
                if r["f"] is not None:
                    out.append((cell, c, kind, r["pass"], True, None))
                elif _reason(r) is None:
                    out.append((cell, c, kind, None, True, None))
                elif r["bound"] != "none":     # the grid's end the bound names
                    out.append((cell, c, kind, r["limit"], BOUNDS[(kind, r["bound"])], None))
                if r["fail"] is not None:
                    out.append((cell, c, kind, r["fail"], False, tuple(r["failing"])))
    return out


CLAIMS = _claims()


def _benches(cell, failing):
    benches = d.sweep_benches(cell)
    return [b for b in benches if failing is None or b.name in failing]


@pytest.fixture(scope="module")
def pool(built, macro_1415):
    # the session's fresh build: its row cells, the macro the flow built and checked
    # once (conftest) and what the session already extracted there are reused
    with patching(d):          # the chain's fault: the test's patch on a copy of its deck
        p = d.Pool(d.prepare(built, reuse=True))
        for cell, c, kind, f, _, failing in CLAIMS:       # everything, submitted at once
            for b in _benches(cell, failing) if f is not None else ():
                p.submit(b, CORNER[c], f)
        p.submit(d.Bench("chain", "apc_tspc23", 1, 1, 0), CORNER["typ"], d.CHAIN_FREQ)
        p.submit(swapped_chain(), CORNER["typ"], d.CHAIN_FREQ)
        yield p
        p.close()


def test_every_clocked_cell_is_claimed():
    assert {c[0] for c in CLAIMS} == set(d.TSPC_CELLS) | {d.KIT_DFF_PEX}


@pytest.mark.parametrize("cell,corner,kind,freq,must_pass,failing", CLAIMS,
                         ids=[f"{c}-{k}-{k2}-{'pass' if p else 'fail'}" for c, k, k2, _, p, _ in CLAIMS])
def test_claim_resimulated(pool, cell, corner, kind, freq, must_pass, failing):
    assert freq is not None, (f"{cell} {corner} {kind}: reports/dividers.json has no figure, "
                              "or one without a frequency that does not say why")
    benches = _benches(cell, failing)
    assert benches, f"{cell}: the report names failing benches {failing} that do not exist"
    runs = [pool.submit(b, CORNER[corner], freq).result() for b in benches]
    ok = all(d.passed(r, kind) for r in runs)
    assert ok == must_pass, (f"{cell} {kind} {corner} at {freq:.6g} Hz: expected "
                             f"{'pass' if must_pass else 'fail'}: "
                             + "; ".join(f"{r.bench.name}: {d._why(r, kind)}" for r in runs))
    duty = FIG["cells"][cell][corner].get("modout_duty")
    if must_pass and kind == "fmax" and duty is not None:    # a 14/15: MODOUT duty as claimed
        assert d.modout_duty(runs) == duty, (cell, corner, [r.duty for r in runs])
    if must_pass and kind == "fmax" and cell in d.TSPC_CELLS:
        for r in runs:       # the count in ngspice equals the model's, cycle by cycle:
            # Run.ok (asserted above) holds the model comparison, made on these samples
            assert r.counts[r.bench.divided[0]] == r.bench.window // r.bench.ratio
            assert r.bench.kind in d.MODEL_KINDS and r.logic, r.bench.name


def test_every_figure_without_a_frequency_carries_its_reason():
    """Every fmax and fmin of every cell in dividers.json, at both corners, has a
    frequency with its passing and first failing points, or a bound that says why not
    (its text and the grid point it names); none is left out of the claims."""
    seen = 0
    for cell, row in FIG["cells"].items():
        for c in CORNER:
            for kind in ("fmax", "fmin"):
                assert kind in row.get(c, {}), (cell, c, kind, "no figure")
                r = row[c][kind]
                seen += 1
                if r["f"] is not None:
                    assert r["pass"] is not None and r["fail"] is not None, (cell, c, kind, r)
                else:
                    assert _reason(r) is not None, (cell, c, kind, r)
    assert seen == 4 * len(FIG["cells"])
    claimed = {(cell, c, kind) for cell, c, kind, f, *_ in CLAIMS if f is not None}
    for cell in d.TSPC_CELLS + (d.KIT_DFF_PEX,):
        macro = cell in d.TSPC_CELLS and bool(d.load_cell(cell).macro)
        for c in (MACRO_CORNERS if macro else CORNER):
            for kind in ("fmax", "fmin"):
                assert (cell, c, kind) in claimed, (cell, c, kind)


def test_a_figure_without_reason_is_a_failing_claim(monkeypatch):
    """The claims' own check: a figure whose frequency is None and whose bound says
    nothing becomes a claim without a frequency (failed by test_claim_resimulated), and a
    missing one too; never dropped."""
    cell = next(c for c in d.TSPC_CELLS if not d.load_cell(c).macro)    # claimed at both corners
    fig = json.loads(json.dumps(FIG))
    fig["cells"][cell]["typ"]["fmax"].update(f=None, bound=None, text="")
    del fig["cells"][cell]["slow"]["fmin"]
    monkeypatch.setattr(sys.modules[__name__], "FIG", fig)
    got = {(c, k, f) for x, c, k, f, *_ in _claims() if x == cell}
    assert ("typ", "fmax", None) in got and ("slow", "fmin", None) in got


def test_reported_fmax_is_the_rounded_passing_end():
    for cell, row in FIG["cells"].items():
        for c in CORNER:
            r = row[c]["fmax"]
            if r["f"] is not None:
                assert r["f"] <= r["pass"] < r["fail"] and math.isclose(r["f"], d.floor3(r["pass"]))


def test_swapped_p_modin_is_caught(pool):
    """The test's patch on a copy of the chain's deck: cell 1's P and MODIN exchanged; the
    count fails (the chain divides by 4) and the model differs."""
    good = pool.submit(d.Bench("chain", "apc_tspc23", 1, 1, 0), CORNER["typ"], d.CHAIN_FREQ).result()
    bad = pool.submit(swapped_chain(), CORNER["typ"], d.CHAIN_FREQ).result()
    assert bad.bench.name.endswith("(P/MODIN swapped on cell 1)")
    assert not bad.ok
    assert good.count_ok and good.counts["out1"] == good.bench.window // 5, good.why
    assert not bad.count_ok
    assert bad.counts["out1"] == bad.bench.window // 4, bad.counts   # divides by 4, not 5
    assert not d.model_agrees(bad)[0]


def test_wrong_model_is_caught(pool, tmp_path):
    cell = "apc_tspc_div2"
    r = FIG["cells"][cell]["typ"]["fmax"]
    run = pool.submit(d.sweep_benches(cell)[0], CORNER["typ"], r["pass"]).result()
    text = d.models_path(run.build_dir).read_text()
    wrong = tmp_path / "wrong.v"
    start = text.index(f"module {cell} ")
    body = text[start:text.index("endmodule", start)]
    damaged = body.replace("not (Q", "buf (Q") if "not (Q" in body else body.replace("buf (Q", "not (Q")
    assert damaged != body
    wrong.write_text(text.replace(body, damaged))
    assert d.model_agrees(run)[0]
    assert not d.model_agrees(run, model=wrong)[0]


def _waves_at_fmax(pool, cell, bench, corner="typ"):
    """The waveforms of `bench` at the cell's claimed fmax pass point, and that point."""
    f = FIG["cells"][cell][corner]["fmax"]["pass"]
    cols, options = d.waves(bench, CORNER[corner], f, pool.build_dir)
    assert cols is not None, options
    return cols, f


def test_late_output_fails_the_fmax_criterion(pool):
    """A damaged copy of a passing run: MODOUT delayed by LATE x T. Count and swing still
    pass (a delayed waveform has the same edges and levels), so only the model part of
    the criterion can catch it, and Run.ok (what find_fmax, the claims, the Monte Carlo
    and the sizing scripts read) must fail."""
    cell, corner, LATE = "apc_tspc23", "typ", 0.3
    bench = d.sweep_benches(cell)[0]                   # /3: MODOUT pulses every period
    cols, f = _waves_at_fmax(pool, cell, bench, corner)
    good = d.analyse(bench, CORNER[corner], f, cols, pool.build_dir)
    assert good.ok and d.passed(good, "fmax"), good.why
    t, late = cols["time"], dict(cols)
    late["v(modout)"] = np.interp(t - LATE / f, t, cols["v(modout)"], left=cols["v(modout)"][0])
    assert not np.allclose(late["v(modout)"], cols["v(modout)"])
    bad = d.analyse(bench, CORNER[corner], f, late, pool.build_dir)
    assert bad.count_ok and bad.counts == good.counts, bad.why
    assert not [w for w in bad.why if "swing" in w or "bands" in w], bad.why
    assert not bad.ok and not d.passed(bad, "fmax")
    assert bad.why and all(w.startswith("modout: differs from the model") for w in bad.why), bad.why
    assert bad.fmin_ok == good.fmin_ok                 # the fmin criterion is not the model's


def test_fmax_criterion_reads_the_model(pool, tmp_path):
    """The same waveforms judged in a bench folder whose model of the cell is wrong
    (apc_tspc_div2's Q inverted): Run.ok fails there and passes with the right one."""
    cell = "apc_tspc_div2"
    bench = d.sweep_benches(cell)[0]
    cols, f = _waves_at_fmax(pool, cell, bench)
    (tmp_path / "pex").symlink_to(pool.build_dir / "pex")
    text = d.models_path(pool.build_dir).read_text()
    start = text.index(f"module {cell} ")
    body = text[start:text.index("endmodule", start)]
    damaged = body.replace("not (Q", "buf (Q") if "not (Q" in body else body.replace("buf (Q", "not (Q")
    assert damaged != body
    d.models_path(tmp_path).parent.mkdir()
    d.models_path(tmp_path).write_text(text.replace(body, damaged))
    good = d.analyse(bench, CORNER["typ"], f, cols, pool.build_dir)
    bad = d.analyse(bench, CORNER["typ"], f, cols, tmp_path)
    assert good.ok, good.why
    assert bad.count_ok and not bad.ok
    assert any(w.startswith("q: differs from the model") for w in bad.why), bad.why


def test_missing_model_stops_the_run(pool, tmp_path):
    """Without the models file (or without the cell's module in it) the criterion cannot
    be judged: ModelError, never a quiet pass or fail."""
    run = pool.submit(d.sweep_benches("apc_tspc23")[0], CORNER["typ"], d.PROOF_FREQ).result()
    assert run.ok, run.why
    with pytest.raises(d.ModelError, match="no Verilog models"):
        d.model_problems(dataclasses.replace(run, build_dir=str(tmp_path)))
    d.write_models(tmp_path, ["apc_tspc_div2"])
    with pytest.raises(d.ModelError, match="no module"):
        d.model_problems(dataclasses.replace(run, build_dir=str(tmp_path)))


def test_chain_patch_is_a_test_bug_and_must_apply():
    """The patch file says it is a deliberate test bug and exchanges exactly P1 and MODIN1
    on cell 1's card; on a deck without that card, or without the node, it raises (a
    fault run that cannot be made is an error, never a failed run read as caught)."""
    assert CHAIN_SWAP.read_text().startswith("# Deliberate test bug")
    deck = "* t\nXc0 vss vdd clk p0 mod1 out0 mod0 apc_tspc23\nXc1 vss vdd out0 p1 m1 out1 mod1 apc_tspc23\n"
    out = apply_patch(deck, CHAIN_SWAP)
    assert out.splitlines()[2] == "Xc1 vss vdd out0 m1 p1 out1 mod1 apc_tspc23"
    assert out.splitlines()[:2] == deck.splitlines()[:2]
    with pytest.raises(PatchError, match="Xc1"):
        apply_patch(deck.replace("Xc1", "Xdut"), CHAIN_SWAP)
    with pytest.raises(PatchError, match="m1"):
        apply_patch(deck.replace(" m1 ", " x1 "), CHAIN_SWAP)


def test_timeout_is_a_failed_run(monkeypatch, tmp_path):
    """A run that exceeds its limit (run_deck raising TimeoutExpired for the first
    method) is a failed run, and the next method is never tried; an ngspice abort
    ("timestep too small") still goes on to the next method."""
    import subprocess
    calls = []

    def slow(text, name="deck", **kw):
        calls.append(text)
        raise subprocess.TimeoutExpired(["ngspice"], 600)
    monkeypatch.setattr(d, "run_deck", slow)
    bench = d.Bench("dfrbp", d.KIT_DFF)         # the kit's schematic: no build needed
    run = d.simulate(bench, CORNER["typ"], 1e9, tmp_path)
    assert len(calls) == 1 and d.METHODS[0] in calls[0]
    assert not run.ok and not run.count_ok and "timed out" in run.why[0], run.why
    calls.clear()

    def aborts_then_slow(text, name="deck", **kw):
        calls.append(text)
        if len(calls) == 1:
            raise d.NgspiceError("ngspice exited 1\ntimestep too small")
        raise subprocess.TimeoutExpired(["ngspice"], 600)
    monkeypatch.setattr(d, "run_deck", aborts_then_slow)
    run = d.simulate(bench, CORNER["typ"], 1e9, tmp_path)
    assert len(calls) == 2 and d.METHODS[1] in calls[1]
    assert not run.ok and "too small" in run.why[0] and "timed out" in run.why[0], run.why


def test_swing_with_no_sample_in_the_window_fails():
    """An output with no sample in the judged window is a problem, not a held level."""
    t = np.linspace(0, 1e-9, 50)
    v = np.zeros_like(t)
    assert d._swing("q", t, v, 0.0, 1e-9, 1.2) == []          # held low: passes
    assert d._swing("q", t, v, 2e-9, 3e-9, 1.2) == ["q: no sample in the window"]


def test_make_runs_no_fault():
    """make's division proofs are the product's benches only (a planted fault is the
    tests' own, on a copy); reports/dividers.md holds no fault row."""
    assert all(type(b) is d.Bench for b, _, _ in d.proof_items())
    assert "swapped on cell 1" not in d.REPORT.read_text()


def test_chain_patch_reaches_only_the_fault_bench(pool):
    """Under patching(divider) the fault bench's deck has cell 1's P and MODIN exchanged,
    nothing else changed, and the same bench of the product is written unchanged."""
    good_bench = d.Bench("chain", "apc_tspc23", 1, 1, 0)
    kw = dict(corner=CORNER["typ"], freq=d.CHAIN_FREQ, build_dir=pool.build_dir, data="@DATA@")
    with patching(d):
        good, bad = d.deck(good_bench, **kw), d.deck(swapped_chain(), **kw)
    plain = getattr(d.deck, "__wrapped__", d.deck)(good_bench, **kw)   # the product's writer
    assert good == plain
    diff = [(p, q) for p, q in zip(plain.splitlines(), bad.splitlines()) if p != q]
    assert len(plain.splitlines()) == len(bad.splitlines()) and len(diff) == 2, diff
    (title, title_bad), (card, moved) = diff        # the title names the fault; cell 1's card
    assert title_bad == title.replace(": divider check", " (P/MODIN swapped on cell 1): divider check")
    assert card.startswith("Xc1 ") and moved == apply_patch(card, CHAIN_SWAP) != card
