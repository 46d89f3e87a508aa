"""The divider bench's claims, re-simulated (apportion.characterize.divider).

reports/dividers.json (written by `make` with reports/dividers.md) holds, per clocked cell
and corner, fmax and fmin with the exact passing frequency and the first failing one that
the search found. Here every claim is re-simulated at its two points: the cell passes at
the claimed figure (every mode, fmax criterion: count, swing and every output equal to the
cell's Icarus model at 0.95 T after each CLK rise; fmin criterion: count and dynamic
nodes) and fails at the first failing point (the modes the report names there). The
passing fmax runs, at typ and slow, also show their counts and model comparison here
(division counted in ngspice equals the model's). Faults: P and MODIN swapped on the
chain's last cell gives the wrong ratio; the model comparison catches a wrong model, and
the fmax criterion itself (Run.ok, what every search reads) fails a run whose MODOUT is
made late (its waveform delayed: count and swing still pass) and a run judged against a
wrong model; a bench folder without its models stops the run (ModelError).
A target a claim misses is not a failure here: it is a row of reports/unmet.md.
"""
import dataclasses
import json
import math

import numpy as np

import pytest

from apportion.characterize import divider as d

FIG = json.loads(d.FIGURES.read_text())
CORNER = dict(zip(("typ", "slow"), d.CORNERS))
TOLERANCE = 0.01


# CI's sample: a hard macro's claims at typ only (one run of the extracted 208-transistor
# apc_div1415 over 92 input cycles costs about 80 CPU-s; its slow claims are `make
# dividers`'), every other cell's at both corners.
MACRO_CORNERS = ("typ",)


def _claims():
    """(cell, corner, kind, frequency, must pass, bench names or None for all modes)."""
    out = []
    for cell in d.TSPC_CELLS + (d.KIT_DFF_PEX,):
        macro = cell in d.TSPC_CELLS and bool(d.load_cell(cell).macro)
        for c in (MACRO_CORNERS if macro else CORNER):
            for kind in ("fmax", "fmin"):
                r = FIG["cells"][cell][c][kind]
                if r["f"] is not None:
                    out.append((cell, c, kind, r["pass"], True, None))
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
    p = d.Pool(d.prepare(built, reuse=True))
    for cell, c, kind, f, _, failing in CLAIMS:       # everything, submitted at once
        for b in _benches(cell, failing):
            p.submit(b, CORNER[c], f)
    p.submit(d.Bench("chain", "apc_tspc23", 1, 1, 0), CORNER["typ"], d.CHAIN_FREQ)
    p.submit(d.swapped_chain(), CORNER["typ"], d.CHAIN_FREQ)
    yield p
    p.close()


def test_every_clocked_cell_is_claimed():
    assert {c[0] for c in CLAIMS} == set(d.TSPC_CELLS) | {d.KIT_DFF_PEX}


@pytest.mark.parametrize("cell,corner,kind,freq,must_pass,failing", CLAIMS,
                         ids=[f"{c}-{k}-{k2}-{'pass' if p else 'fail'}" for c, k, k2, _, p, _ in CLAIMS])
def test_claim_resimulated(pool, cell, corner, kind, freq, must_pass, failing):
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


def test_reported_fmax_is_the_rounded_passing_end():
    for cell, row in FIG["cells"].items():
        for c in CORNER:
            r = row[c]["fmax"]
            if r["f"] is not None:
                assert r["f"] <= r["pass"] < r["fail"] and math.isclose(r["f"], d.floor3(r["pass"]))


def test_swapped_p_modin_is_caught(pool):
    good = pool.submit(d.Bench("chain", "apc_tspc23", 1, 1, 0), CORNER["typ"], d.CHAIN_FREQ).result()
    bad = pool.submit(d.swapped_chain(), CORNER["typ"], d.CHAIN_FREQ).result()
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
