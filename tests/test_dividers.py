"""The divider bench's claims, re-simulated (apportion.characterize.divider).

reports/dividers.json (written by `make` with reports/dividers.md) holds, per clocked cell
and corner, fmax and fmin with the exact passing frequency and the first failing one that
the search found. Here every claim is re-simulated at its two points: the cell passes at
the claimed figure (every mode, fmax criterion: count and swing; fmin criterion: count and
dynamic nodes) and fails at the first failing point (the modes the report names there).
The passing fmax runs, at typ and slow, are also compared with the cell's Icarus model
(division counted in ngspice equals the model's). Faults: P and MODIN swapped on the
chain's last cell gives the wrong ratio, and the model comparison catches a wrong model.
A target a claim misses is not a failure here: it is a row of reports/unmet.md.
"""
import json
import math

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
def pool(tmp_path_factory):
    p = d.Pool(d.prepare(tmp_path_factory.mktemp("dividers")))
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
        for r in runs:       # the count in ngspice equals the model's, cycle by cycle
            assert r.counts[r.bench.divided[0]] == r.bench.window // r.bench.ratio
            agrees, pairs, state = d.model_agrees(r)
            assert agrees, f"{r.bench.name} {corner}: spice/model {pairs} (model state {state})"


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
