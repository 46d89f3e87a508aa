"""The multi-modulus divider apc_mmd (flow/designs/apc_mmd; apportion/mmd.py), from source:
the Icarus ratio table of its netlist for every control word (224..255) and the planted
stage-2 P/MODIN swap caught by it; the design placed and routed by ORFS over the session's
fresh cells and 14/15 macro, kit DRC 0 and deep LVS match on the merged GDS as written,
every row site covered, the routed netlist equal to the source, the transistors Magic
extracts equal to its cells'; the routed netlist with stage 2's CLK cut from stage 1's OUT
failing LVS; the committed views and figures equal to the fresh run's; and each of the
report's checks failing on planted input just past its limit, on one bad item among good
ones and on removed or garbled input. After extraction (apportion/mmd_proof.py): the
netlist holding its cells' transistors; CI's fixed sample, N = 224 at typ over 2 periods,
dividing and equal to the Icarus model (and to the committed full proof), and the same
run with stage 2's P and MODIN swapped on the extracted netlist caught; the count on
ideal and damaged waveforms; the fmax search on a stand-in runner."""
import json
import re

import numpy as np
import pytest

from apportion import block, mmd, verify
from apportion.runs import without_run
from apportion.views import LIB_DIR
from faults import MMD_OPEN_CLK, MMD_SWAP, PatchError, apply_verilog_patch


# --------------------------------------------------------------------------- Icarus table

def test_model_ratios_are_224_to_255():
    table = mmd.model_table()
    assert sorted(table) == list(range(32))
    assert mmd.table_problems(table) == []
    for word, periods in table.items():
        assert periods == [224 + word] * mmd.COUNT, (word, periods)


def test_model_table_is_the_committed_one():
    committed = json.loads(mmd.FIGURES.read_text())["ratios"]
    assert {int(w): r["periods"] for w, r in committed.items()} == mmd.model_table()


def test_p_modin_swap_on_stage_2_gives_wrong_ratios(tmp_path):
    bad = tmp_path / "apc_mmd.v"
    bad.write_text(apply_verilog_patch(mmd.NETLIST.read_text(), MMD_SWAP))
    assert bad.read_text() != mmd.NETLIST.read_text()
    table = mmd.model_table(bad)
    problems = mmd.table_problems(table)
    # no word divides by 224 + word any more: with P[1] = 0 stage 2 never swallows and the
    # output stops; with P[1] = 1 it swallows in every stage-2 cycle
    assert len(problems) == 32, problems
    assert table[0] == [] and table[2] != [226] * mmd.COUNT, table


def test_patch_must_apply(tmp_path):
    bad = tmp_path / "wrong.sub"
    bad.write_text("# Deliberate test bug: names a stage the netlist does not have\n"
                   "label: nothing\nexchange: S9 P MODIN\n")
    with pytest.raises(PatchError, match="0 instances S9"):
        apply_verilog_patch(mmd.NETLIST.read_text(), bad)
    bad = tmp_path / "wrong_pin.sub"       # read_patch keeps what it read, by path
    bad.write_text("# Deliberate test bug: a pin the stage does not have\n"
                   "label: nothing\nexchange: S2 P Q\n")
    with pytest.raises(PatchError, match="pin Q"):
        apply_verilog_patch(mmd.NETLIST.read_text(), bad)


def _good():
    return {w: [224 + w] * mmd.COUNT for w in mmd.WORDS}


@pytest.mark.parametrize("delta", [-1, 1])
@pytest.mark.parametrize("word", [0, 17, 31])
def test_table_check_fails_one_cycle_off_in_one_period(word, delta):
    """One period of one word one input cycle short or long, the other words right."""
    table = _good()
    table[word] = [224 + word] * (mmd.COUNT - 1) + [224 + word + delta]
    problems = mmd.table_problems(table)
    assert len(problems) == 1 and problems[0].startswith(f"word {word}:"), problems


def test_table_check_fails_on_too_few_periods_and_missing_words():
    table = _good()
    table[5] = [229] * (mmd.COUNT - 1)
    assert [p.split(":")[0] for p in mmd.table_problems(table)] == ["word 5"]
    table = _good()
    del table[31]
    assert mmd.table_problems(table) == ["words [31] not run"]
    assert mmd.table_problems({}) != []


def test_garbled_model_inputs_stop_the_check(tmp_path):
    models = tmp_path / "models.v"
    models.write_text(re.sub(r"module apc_div1415\b.*?endmodule", "",
                             mmd.MODELS.read_text(), flags=re.S))
    with pytest.raises(mmd.MmdError, match="no model"):
        mmd.model_table(models=models, words=(0,))
    netlist = tmp_path / "apc_mmd.v"
    netlist.write_text(mmd.NETLIST.read_text().replace("output OUT;", "output OUX;")
                       .replace("(CLK, P, OUT)", "(CLK, P, OUX)"))
    with pytest.raises(mmd.MmdError, match="no port OUT"):
        mmd.model_table(netlist, words=(0,))
    with pytest.raises(mmd.MmdError, match="did not reach its end"):
        mmd.output_periods("@ 1 r\n@ 225 r\n")
    assert mmd.output_periods("@ 1 r\n@ 2 f\n@ 225 r\n@ 449 r\nend 500\n") == [224, 224]


# --------------------------------------------------------------------------- DEF reading

DEF = """VERSION 5.8 ;
UNITS DISTANCE MICRONS 1000 ;
NETS 2 ;
    - a ( PIN a ) ( S1 A ) + USE SIGNAL
      + ROUTED Metal2 ( 1000 0 0 ) ( * 3000 )
      NEW Metal3 ( 1000 3000 ) ( 5000 * )
      NEW Metal1 ( 1000 3000 ) Via1_YY ;
    - b ( S1 Y ) + USE SIGNAL ;
END NETS
"""


def test_routed_lengths_from_the_def(tmp_path):
    d = tmp_path / "x.def"
    d.write_text(DEF)
    w = mmd.routed_wires(d)
    assert w["a"]["layers"] == {"Metal2": 3.0, "Metal3": 4.0}
    assert w["a"]["label"] == ("Metal3", 3.0, 3.0)           # the longest segment's middle
    assert w["b"] == {"layers": {}, "label": None}
    d.write_text(DEF.replace("NETS 2 ;", "").replace("END NETS", ""))
    with pytest.raises(mmd.MmdError, match="no NETS"):
        mmd.routed_wires(d)


# --------------------------------------------------------------------------- the routed design

@pytest.fixture(scope="module")
def mmd_built(built, macro_1415, tmp_path_factory):
    """apc_mmd placed and routed over the session's fresh cells and 14/15 macro
    (conftest: macro_1415 builds it into the same folder), every check of mmd.build."""
    work = tmp_path_factory.mktemp("mmd_flow")
    return mmd.build(built, work), work


def test_mmd_drc_lvs_and_fill(mmd_built):
    r, _ = mmd_built
    b = r.block
    assert not b.merge_problems, b.merge_problems
    assert not b.gaps, b.gaps                             # every row site covered
    assert b.drc.errors == 0, b.drc.by_rule
    assert b.drc_no_fill.errors == 0, b.drc_no_fill.by_rule
    assert b.lvs.match and b.lvs.circuits_match, b.lvs.errors
    assert b.lvs_rings.match, b.lvs_rings.errors
    assert r.routed == []
    assert r.devices == r.cell_devices == 488
    assert r.ok


def test_open_clk_in_the_routed_netlist_fails_lvs(mmd_built, tmp_path):
    """Stage 2's CLK cut from stage 1's OUT in a copy of the routed netlist: the kit's LVS
    of the unchanged merged GDS against the CDL written from the copy mismatches."""
    r, work = mmd_built
    results = block.results_dir(work, mmd.DESIGN)
    bad_v = tmp_path / "6_final.v"
    bad_v.write_text(apply_verilog_patch((results / "6_final.v").read_text(), MMD_OPEN_CLK))
    assert mmd.routed_nets(bad_v) != []
    cdl = block.write_block_cdl(bad_v, results / "6_final.def", tmp_path / "apc_mmd.cdl",
                                top=mmd.DESIGN)
    assert "S2_CLK_open" in cdl.read_text()
    gds = tmp_path / "apc_mmd.gds"
    gds.write_bytes(r.block.gds.read_bytes())
    lvs = verify.run_lvs(gds, cdl, mmd.DESIGN, tmp_path / "lvs", mode="deep")
    assert not lvs.match


def test_committed_views_and_figures_are_the_fresh_ones(mmd_built):
    r, _ = mmd_built
    assert (LIB_DIR / "lef" / "apc_mmd.lef").read_text() == r.lef.read_text()
    assert (LIB_DIR / "cdl" / "apc_mmd.cdl").read_text() == r.block.cdl.read_text()
    assert (LIB_DIR / "verilog" / "apc_mmd.v").read_text() == \
        mmd.VERILOG_HEAD + mmd.NETLIST.read_text()
    fig = mmd.figures(r, mmd.model_table())
    committed = json.loads(mmd.FIGURES.read_text())
    assert json.loads(json.dumps(fig)) == committed
    assert without_run(mmd.report_text(fig, {"text": "-"}) + "\n" + mmd.proofs_section()) == \
        without_run(mmd.REPORT.read_text())


# --------------------------------------------------------------------------- sums and the macro's CDL

def test_cells_area_and_transistors_count_every_instance(tmp_path):
    area, devices = mmd.cells_area_and_devices(mmd.NETLIST)
    assert devices == 488 and area == pytest.approx(2772.4, abs=0.01)
    one_less = tmp_path / "apc_mmd.v"
    one_less.write_text(re.sub(r"^\s*apc_div1415\s+S5\b.*?;\n", "", mmd.NETLIST.read_text(),
                               flags=re.S | re.M))
    area2, devices2 = mmd.cells_area_and_devices(one_less)
    assert devices2 == devices - 224
    assert area2 == pytest.approx(area - 53.76 * 35.28, abs=0.01)


def test_macro_subcircuit_for_a_block(tmp_path):
    ports, lines, children = block.macro_subckts("apc_div1415")
    assert ports[-1] == "VPW" and "apc_sdff" in children
    assert not any(re.search(r"\bVPW_\d+\b", l) for l in lines)
    text = (LIB_DIR / "cdl" / "apc_div1415.cdl").read_text()
    (tmp_path / "apc_div1415.cdl").write_text(re.sub(r"\bVPW_\d+\b", "VSS", text))
    with pytest.raises(block.BlockError, match="no substrate net"):
        block.macro_subckts("apc_div1415", cdl_dir=tmp_path)
    (tmp_path / "apc_div1415.cdl").write_text(text.replace(".SUBCKT apc_div1415", ".SUBCKT apc_x"))
    with pytest.raises(block.BlockError, match="no subcircuit apc_div1415"):
        block.macro_subckts("apc_div1415", cdl_dir=tmp_path)
    with pytest.raises(block.BlockError, match="no macro CDL"):
        block.macro_subckts("apc_div1415", cdl_dir=tmp_path / "none")


# --------------------------------------------------------------------------- proofs after extraction

from apportion import mmd_proof                                         # noqa: E402
from apportion.characterize.jobs import run_jobs                        # noqa: E402
from faults import MMD_PEX_SWAP, apply_gates_patch, run_patched_proof   # noqa: E402

SAMPLE = mmd_proof.ProofJob(0, "typ", mmd_proof.FREQ["typ"], periods=2)


@pytest.fixture(scope="module")
def extracted_mmd(mmd_built, built):
    """The routed design of mmd_built extracted by Magic into the session's build folder."""
    return mmd_proof.prepare(built, labelled=mmd_built[0].labelled)


def test_extracted_netlist_holds_the_cells_transistors(extracted_mmd):
    text = extracted_mmd.read_text()
    assert mmd_proof.netlist_problems(text) == []
    one_less = re.sub(r"^X\d+ .*\n", "", text, count=1, flags=re.M)
    assert any("transistors" in p for p in mmd_proof.netlist_problems(one_less))
    renamed = re.sub(r"^(\.subckt \S+ .*)\bP4\b", r"\1P9", text, count=1, flags=re.M | re.I)
    assert any("ports" in p for p in mmd_proof.netlist_problems(renamed))


@pytest.fixture(scope="module")
def sample_runs(extracted_mmd, built):
    """CI's fixed sample, the same on every run: word 0 (N = 224) at typ over 2 output
    periods, and the same run on a copy with stage 2's P and MODIN swapped; two jobs on
    the job runner side by side."""
    job = mmd_proof.ProofJob(**{**SAMPLE.__dict__, "build_dir": str(built)})
    return run_jobs(run_patched_proof, [(job, None), (job, MMD_PEX_SWAP)], label="mmd sample")


def test_extracted_divides_by_224_at_typ(sample_runs):
    good, _ = sample_runs
    assert good.ok, good.why
    assert good.periods == [224, 224] and good.model_equal and good.swing_ok
    committed = next(r for r in json.loads(mmd_proof.PROOFS.read_text())["proofs"]
                     if r["job"]["word"] == 0 and r["job"]["corner"] == "typ")
    assert committed["periods"][:2] == good.periods
    assert committed["first_counted_cycle"] == good.first_counted_cycle


def test_extracted_p_modin_swap_is_caught(sample_runs):
    _, bad = sample_runs
    assert not bad.ok
    assert bad.periods != [224, 224] and bad.why, bad


def test_gates_patch_must_apply(extracted_mmd, tmp_path):
    bad = tmp_path / "none.sub"
    bad.write_text("# Deliberate test bug: a node no gate is on\nlabel: nothing\ngates: P1 nonet\n")
    with pytest.raises(PatchError, match="gates on"):
        apply_gates_patch(extracted_mmd.read_text(), bad)


def _wave(marks, job, vdd=1.2, points=16):
    """Ideal waveforms: CLK rising at (k + 1/4) T, OUT switching 0.3 T after the CLK rise
    of each mark's input cycle (the mark's count of CLK rises before it)."""
    T = 1.0 / job.freq
    t = np.arange(job.cycles * points) * T / points
    phase = (t / T) % 1.0
    clk = np.where((phase >= 0.25) & (phase < 0.75), vdd, 0.0)
    out = np.zeros_like(t)
    level = 0.0
    edges = sorted(marks)
    k = 0
    for i, x in enumerate(t):
        while k < len(edges) and x >= (edges[k][0] - 1 + 0.25 + 0.3) * T:
            level = vdd if edges[k][1] == "r" else 0.0
            k += 1
        out[i] = level
    return {"time": t, "v(clk)": clk, "v(out)": out}



@pytest.fixture(scope="module")
def model_marks():
    return mmd_proof.model_edges(0, SAMPLE.cycles)


def test_count_passes_an_ideal_run(model_marks):
    res = mmd_proof.analyse(SAMPLE, _wave(model_marks, SAMPLE), model_marks)
    assert res.ok, res.why
    assert res.periods == [224, 224]


@pytest.mark.parametrize("shift", [-1, 1])
def test_a_period_one_cycle_off_fails_the_count(model_marks, shift):
    """One counted OUT pulse moved one input cycle early or late: two periods 223/225."""
    start = next(k for k, (c, kind) in enumerate(model_marks) if kind == "r" and c >= SAMPLE.settle)
    damaged = list(model_marks)
    for k in (start + 2, start + 3):            # the second counted pulse: its rise and fall
        c, kind = damaged[k]
        damaged[k] = (c + shift, kind)
    res = mmd_proof.analyse(SAMPLE, _wave(damaged, SAMPLE), model_marks)
    assert not res.ok
    assert sorted(res.periods) == [224 - 1, 224 + 1] and not res.model_equal, res


def test_no_output_or_no_waveform_fails(model_marks):
    cols = _wave([], SAMPLE)
    res = mmd_proof.analyse(SAMPLE, cols, model_marks)
    assert not res.ok and res.periods == [] and "0 of 2" in res.why[0]
    del cols["v(out)"]
    with pytest.raises(mmd_proof.ProofError, match="no v\\(out\\)"):
        mmd_proof.analyse(SAMPLE, cols, model_marks)


def test_a_run_that_cannot_start_is_a_failed_proof(tmp_path):
    job = mmd_proof.ProofJob(0, "typ", 1e9, periods=2, netlist=str(tmp_path / "missing.spice"))
    res = mmd_proof.run_proof(job)
    assert not res.ok and res.why and res.why[0].startswith("simulation failed"), res.why


# --------------------------------------------------------------------------- the fmax search

def _fake_runner(limits):
    """A job function passing below the given fmax per (word, corner): no simulation."""
    def run(job):
        return mmd_proof.ProofResult({}, ok=job.freq <= limits[(job.word, job.corner)])
    return run


@pytest.mark.parametrize("limit", [3.2e9, 3.7e9])
def test_fmax_search_brackets_the_limit(limit):
    from concurrent.futures import ThreadPoolExecutor
    with ThreadPoolExecutor(2) as ex:
        found = mmd_proof.find_fmax([(0, "typ")], executor=ex,
                                    runner=_fake_runner({(0, "typ"): limit}))
    r = found[(0, "typ")]
    assert r["pass"] <= limit < r["fail"] and r["f"] <= r["pass"]
    assert r["fail"] / r["pass"] < 1.03                  # three bisections of a grid step
    assert len(r["bisections"]) == mmd_proof.FMAX_STEPS


def test_fmax_search_outside_its_grid():
    from concurrent.futures import ThreadPoolExecutor
    limits = {(0, "typ"): 1e9, (31, "typ"): 9e9}
    with ThreadPoolExecutor(2) as ex:
        found = mmd_proof.find_fmax([(0, "typ"), (31, "typ")], executor=ex,
                                    runner=_fake_runner(limits))
    assert found[(0, "typ")]["f"] is None and found[(0, "typ")]["bound"] == "<"
    assert found[(31, "typ")]["f"] is None and found[(31, "typ")]["bound"] == ">"


@pytest.mark.parametrize("w16,w24", [(3.1e9, 3.4e9), (3.4e9, 3.1e9)])
def test_band_is_the_lower_end_in_either_order(w16, w24):
    assert mmd_proof.band_fmax({"w16": {"f": w16}, "w24": {"f": w24}}) == 3.1e9
    assert mmd_proof.band_fmax({"w16": {"f": w16}, "w24": {"f": None}}) is None
