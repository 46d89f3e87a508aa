"""Monte Carlo: reproducible by seed (a reduced run equals the committed report's first
seeds), the same on a local Dask cluster as on the local pool, mismatch on the cell only,
one committed 2/3 yield point re-simulated."""
import json

import pytest

from apportion.characterize import mismatch, montecarlo as mc
from apportion.characterize.jobs import dask_executor, run_jobs

DATA = json.loads(mc.FIGURES.read_text())
SEEDS = 20
SIZE = "1"


IQ = DATA["iq_extracted"]


@pytest.fixture(scope="module")
def reduced(tmp_path_factory):
    """The size-1 cell built from source and extracted; its first 20 seeds rerun."""
    from apportion.characterize import iq
    cell = mc.IQ_SIZES[int(SIZE)]
    build = mc.prepare(tmp_path_factory.mktemp("mc"), [cell])
    assert mc.netlist_sha(cell, build) == IQ["sizes"][SIZE]["netlist_sha"]
    jobs = mc.iq_jobs(SEEDS, (int(SIZE),), IQ["freq_hz"], build_dir=build)
    return jobs, run_jobs(iq.simulate, jobs, progress=False)


def test_reduced_run_equals_committed(reduced):
    _, runs = reduced
    committed = IQ["sizes"][SIZE]["seeds"][:SEEDS]
    assert [r.summary() for r in runs] == committed


def test_other_seeds_differ(reduced):
    """The comparison can fail: the committed seeds 2..21 against our 1..20 differ."""
    _, runs = reduced
    shifted = IQ["sizes"][SIZE]["seeds"][1:SEEDS + 1]
    assert [r.summary() for r in runs] != shifted


def test_mismatch_on_every_device_of_the_cell(reduced):
    """Every transistor instance of the extracted netlist (each finger) draws its own."""
    jobs, runs = reduced
    from pathlib import Path
    from apportion.characterize.iq import _instances
    names = {n.upper() for n, _ in _instances(Path(jobs[0].netlist).read_text(), jobs[0].cell)}
    from apportion.cells import load_cell
    cell = load_cell(jobs[0].cell)
    assert len(names) == sum(cell.roles[d.role]["nf"] for d in cell.devices)    # one per finger
    assert set(runs[0].draws) == names
    sg = mismatch.card_sigmas()
    for dev, d in runs[0].draws.items():
        assert set(d) == set(mismatch.PARAMS)
        assert abs(d["delvto"]) < 6 * sg["sg13g2_lv_nmos_delvto_mm"] / 0.1
    # seeds differ device by device, and a device's draws differ between seeds
    assert runs[0].draws["X0"] != runs[1].draws["X0"]
    assert runs[0].draws["X0"] != runs[0].draws["X1"]


def test_dask_equals_local_pool(reduced):
    from apportion.characterize import iq
    jobs, local = reduced
    with dask_executor(2) as ex:
        remote = run_jobs(iq.simulate, jobs[:4], ex, progress=False)
    for a, b in zip(local[:4], remote):
        assert a.summary() == b.summary() and a.draws == b.draws


def test_bench_inverters_nominal():
    deck = ("t\n.lib cornerMOSlv.lib mos_tt\nXd a b vdd vss sg13g2_inv_4\n"
            "Xc a b c d e f dut\n.end\n")
    out = mismatch.apply(deck, 7, "mos_tt")
    assert ".option seed=7" in out and ".lib cornerMOSlv.lib mos_tt_mismatch" in out
    assert "Xd a b vdd vss apc_nom_sg13g2_inv_4" in out and "Xc a b c d e f dut" in out
    nominal = [l for l in mismatch.nominal_cells().splitlines() if l.startswith("X")]
    assert nominal and all(l.endswith("mm_ok=0") for l in nominal)
    with pytest.raises(ValueError):
        mismatch.mismatch_section("mos_xx")


def _sample_cell():
    """The 2/3 cell whose yield point CI re-simulates: the one with the fewest transistors
    (every cell's 100 seeds are `make montecarlo`'s; apc_static23's one seed here cost
    nearly ten CPU-minutes on two cores, its placement and three modes in turn)."""
    from apportion.cells import load_cell
    cells = [c for c, v in DATA["yield"].items() if "seeds" in v]
    return min(cells, key=lambda c: (len(load_cell(c).devices), c))


def test_yield_point_resimulated(tmp_path):
    """The sample 2/3 cell's seed 1 at its yield point: pass or fail as committed."""
    cell = _sample_cell()
    v = DATA["yield"][cell]
    build = mc.prepare(tmp_path, [cell])
    assert mc.netlist_sha(cell, build) == v["netlist_sha"]
    ok, why = mc.passes(cell, mc.TYP, v["yield_freq_hz"], 1, build)
    assert ok == v["seeds"][0]["yield_ok"], why


def _planted():
    """A planted set of one size's results: four runs that pass the verdict, one that
    does not divide and one that divides with the edges wrong (ok and edges_ok as
    iq.Result.summary writes them)."""
    runs = [{"seed": k, "ok": True, "edges_ok": True, "phase_error_deg": e, "swing_V": 1.1}
            for k, e in ((1, 0.5), (2, -0.5), (3, 1.5), (4, -1.5))]
    runs.append({"seed": 5, "ok": False, "edges_ok": False, "phase_error_deg": None,
                 "swing_V": 0.3, "why": ["I: 3 rising crossings in 32 input cycles, want 16"]})
    runs.append({"seed": 6, "ok": False, "edges_ok": False, "phase_error_deg": 0.2,
                 "swing_V": 1.1, "why": ["edges: I follows CLK rise, Q follows CLK fall (want fall, rise)"]})
    return runs


def test_sigma_over_passing_runs_failed_ones_counted():
    """Sigma is taken over the runs that pass the verdict; the failing ones are counted
    and listed in the report (size row: passing / runs, left out), never dropped; counts
    that do not match the seeds, or a passing run without a phase error, are errors."""
    import copy
    import math
    runs = _planted()
    mean, sigma, n_ok, n = mc.sigma_stats(runs)
    assert (n_ok, n) == (4, 6) and mean == 0.0 and math.isclose(sigma, math.sqrt(5 / 3))
    assert [r["seed"] for r in mc.left_out(runs)] == [5, 6]
    data = copy.deepcopy(DATA)
    v = data["iq_extracted"]["sizes"][SIZE]
    v.update(seeds=runs, runs=n, dividing=n_ok, left_out=n - n_ok, mean_deg=mean, sigma_deg=sigma)
    text = mc.report_text(data)
    row = next(l for l in text.splitlines() if l.startswith(f"| {SIZE} | {v['cell']} |"))
    assert "| 4 / 6 | 2 |" in row, row
    assert f"- size {SIZE}, seed 5: I: 3 rising crossings" in text
    assert f"- size {SIZE}, seed 6: edges:" in text
    v["left_out"] = 0                                  # a count that hides a failed run
    with pytest.raises(ValueError, match="do not match"):
        mc.report_text(data)
    with pytest.raises(ValueError, match="seeds \\[9\\]"):
        mc.sigma_stats(runs + [{"seed": 9, "ok": True, "edges_ok": True, "phase_error_deg": None}])
    with pytest.raises(KeyError):                      # a result without its verdict
        mc.sigma_stats([{"seed": 1, "ok": True, "phase_error_deg": 0.1}])


def test_committed_sigma_counts_every_seed():
    """montecarlo.json: every size's runs are its seeds, each passing or counted as left
    out, and the sigma is the one over the passing runs."""
    for k, v in IQ["sizes"].items():
        assert len(v["seeds"]) == v["runs"] == IQ["seeds"]
        assert v["left_out"] == len(mc.left_out(v["seeds"])) == v["runs"] - v["dividing"]
        mean, sigma, n_ok, n = mc.sigma_stats(v["seeds"])
        assert (mc._r4(mean), mc._r4(sigma), n_ok, n) == (v["mean_deg"], v["sigma_deg"], v["dividing"], v["runs"])


def sigma_falls_with_area(sizes):
    """Problems of {size: {gate_area_um2, sigma_deg}}: the sigma must fall strictly as the
    gate area grows (SPEC.md proof.iq-montecarlo); a size without a sigma is a problem."""
    rows = sorted(sizes.items(), key=lambda kv: kv[1]["gate_area_um2"])
    problems = [f"size {k}: no sigma" for k, v in rows if v.get("sigma_deg") is None]
    for (ka, a), (kb, b) in zip(rows, rows[1:]):
        if None not in (a.get("sigma_deg"), b.get("sigma_deg")) and not b["sigma_deg"] < a["sigma_deg"]:
            problems.append(f"size {kb} ({b['gate_area_um2']} um2) sigma {b['sigma_deg']} deg is not "
                            f"below size {ka}'s ({a['gate_area_um2']} um2, {a['sigma_deg']} deg)")
    return problems


def test_committed_sigma_falls_with_area():
    """The committed sweep: three sizes, sigma falling with area; damaged copies (two
    sigmas exchanged, in both orders; one equal; one missing) are caught."""
    sizes = IQ["sizes"]
    assert len(sizes) == 3 and sigma_falls_with_area(sizes) == []
    keys = sorted(sizes, key=lambda k: sizes[k]["gate_area_um2"])
    for i, j in ((0, 1), (1, 2), (0, 2)):
        bad = json.loads(json.dumps(sizes))
        bad[keys[i]]["sigma_deg"], bad[keys[j]]["sigma_deg"] = sizes[keys[j]]["sigma_deg"], sizes[keys[i]]["sigma_deg"]
        assert sigma_falls_with_area(bad), (i, j)
    bad = json.loads(json.dumps(sizes))
    bad[keys[2]]["sigma_deg"] = bad[keys[1]]["sigma_deg"]
    assert sigma_falls_with_area(bad)
    bad[keys[2]]["sigma_deg"] = None
    assert sigma_falls_with_area(bad) == [f"size {keys[2]}: no sigma"]


def test_report_order_is_stated_not_the_files():
    """The report's rows follow size and cell name, not the order of the JSON keys: the
    committed data with every mapping's keys reversed gives the same text."""
    def reverse(o):
        if isinstance(o, dict):
            return {k: reverse(o[k]) for k in reversed(list(o))}
        return [reverse(x) for x in o] if isinstance(o, list) else o
    assert mc.report_text(reverse(DATA)) == mc.report_text(DATA)
