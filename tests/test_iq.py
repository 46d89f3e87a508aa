"""The I/Q divider apc_iqdiv2 on its bench: on the schematic and on the Magic-extracted
drawn cell, divides by 2 with I leading Q at typ and slow; the swapped-clock fault (the
planted bug tests/faults/iq_clock_swap.sub, applied to a copy of the deck) fails the
verdict `ok` on both, at typ and slow; the model agreeing with the
circuit's edges; the report's figures re-simulated; a run that times out is a failed run
with no other integration method tried."""
import json
import subprocess

import pytest

from apportion.cells import load_cell
from apportion.characterize import iq
from apportion.characterize.jobs import run_jobs
from apportion.views.verilog import module_text
from faults import CLOCK_SWAP, PatchError, apply_patch, fault_job, simulate_iq

CELL = load_cell(iq.CELL)
POINTS = {"typ": ("typ_1p20V_25C", iq.PROOF["typ_1p20V_25C"]),
          "slow": ("slow_1p08V_125C", iq.PROOF["slow_1p08V_125C"])}


DATA = json.loads(iq.FIGURES.read_text())
PROOF_X = DATA["extracted"]["proof_hz"]          # where the extracted cell is proven


@pytest.fixture(scope="module")
def runs():
    """The schematic at the proof points, right wiring and CLK/CLKB swapped (the test's
    patch on a copy of the deck), at typ and slow."""
    jobs = {k: iq.Job.of(CELL, c, f) for k, (c, f) in POINTS.items()}
    jobs.update({k + "_swap": fault_job(job) for k, job in list(jobs.items())})
    return dict(zip(jobs, run_jobs(simulate_iq, list(jobs.values()), progress=False)))


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    """The cell built from source, extracted, run at the committed proof points (right
    wiring, and CLK/CLKB swapped at typ and slow)."""
    from apportion.characterize.montecarlo import prepare
    build = prepare(tmp_path_factory.mktemp("iqx"), [iq.CELL])
    net = build / "pex" / f"{iq.CELL}.spice"
    corners = {"typ": "typ_1p20V_25C", "slow": "slow_1p08V_125C"}
    jobs = {}
    for k, c in corners.items():
        jobs[k] = iq.Job.of(CELL, c, PROOF_X[k], netlist=net)
        jobs[k + "_swap"] = fault_job(jobs[k])
    return dict(zip(jobs, run_jobs(simulate_iq, list(jobs.values()), progress=False)))


@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_extracted_divides_and_swap_caught(extracted, corner):
    good, bad = extracted[corner], extracted[corner + "_swap"]
    assert good.ok and good.divides and good.swing_ok and good.leads and good.edges_ok, good.why
    # the swapped cell divides with I leading Q, and fails the verdict on the edges alone
    assert bad.divides and bad.leads and not bad.edges_ok, bad.why
    assert not bad.ok and any("edges" in w for w in bad.why), bad.why


def test_extracted_report_resimulated(extracted):
    """iq.json's extracted proof row at typ equals the fresh run (to 6 digits)."""
    row = next(r for r in DATA["extracted"]["sweep"] if r.get("proof") and r["corner"] == "typ")
    fresh = extracted["typ"].summary()
    assert (row["error_deg"], row["swing_V"]) == (fresh["phase_error_deg"], fresh["swing_V"])


@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_divides_by_2_with_i_leading_q(runs, corner):
    r = runs[corner]
    assert r.ok and r.divides and r.swing_ok and r.leads, r.why
    assert r.edges_ok, r.why
    assert 0 < r.phase < 180 and abs(r.error) < 1.0, r.phase
    assert r.swing >= 0.8 * iq.kit_facts(r.job.corner)["vdd"]


@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_swapped_clocks_are_caught(runs, corner):
    """CLK and CLKB swapped on the schematic: I follows the CLK rises; the edge check (and
    the model) says so, while the same check passes the right wiring at the same point."""
    good, bad = runs[corner], runs[corner + "_swap"]
    assert good.ok and good.edges_ok
    assert bad.divides and bad.leads and not bad.edges_ok
    assert not bad.ok                      # the one verdict fmax, the Monte Carlo, the targets read
    assert any("edges" in w for w in bad.why)


def test_committed_report_resimulated(runs):
    """iq.json's 4.8 GHz typ row equals a fresh run (phase error, swing, to 6 digits)."""
    data = json.loads(iq.FIGURES.read_text())
    row = next(r for r in data["schematic"]["sweep"] if r["corner"] == "typ"
               and abs(r["f_hz"] - 4.8e9) < 1 and not r.get("proof"))
    fresh = runs["typ"].summary()
    assert (row["error_deg"], row["swing_V"]) == (fresh["phase_error_deg"], fresh["swing_V"])


def test_model_edges(tmp_path):
    """The Verilog model: I <- !Q on CLK falls, Q <- I on CLK rises (what the bench's edge
    check holds the circuit to)."""
    tb = tmp_path / "tb.v"
    tb.write_text("""`timescale 1ns/1ps
module tb; reg CLK = 1; wire I, IB, Q, QB;
apc_iqdiv2 dut (.CLK(CLK), .CLKB(!CLK), .I(I), .IB(IB), .Q(Q), .QB(QB));
integer k;
initial begin
  dut.i = 1; dut.q = 0;
  for (k = 0; k < 8; k = k + 1) begin
    #1 CLK = 0; #0.5 $display("F %b %b", I, Q);
    #0.5 CLK = 1; #0.5 $display("R %b %b", I, Q); #0.5;
  end
  $finish;
end
endmodule
""")
    model = tmp_path / "m.v"
    model.write_text(module_text(CELL))
    subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "sim"), str(tb), str(model)],
                   check=True, capture_output=True)
    out = subprocess.run(["vvp", "-n", str(tmp_path / "sim")], check=True, capture_output=True,
                         text=True).stdout.split()
    rows = [(out[i], out[i + 1], out[i + 2]) for i in range(0, len(out) - 2, 3) if out[i] in "FR"]
    i, q = 1, 0
    for edge, vi, vq in rows:
        if edge == "F":
            i = 1 - q
        else:
            q = i
        assert (int(vi), int(vq)) == (i, q), rows
    # I runs a quarter of the output period ahead of Q
    seq = [(int(a), int(b)) for _, a, b in rows]
    assert seq[:4] == [(1, 0), (1, 1), (0, 1), (0, 0)]


def test_report_is_written_from_its_figures():
    """reports/iq.md is report_text of reports/iq.json, byte for byte (its rows in the
    topology's and the corners' order, never the order of the file's keys); make runs no
    fault: no row of the figures names one."""
    assert iq.REPORT.read_text() == iq.report_text(DATA)
    for netlist in ("schematic", "extracted"):
        assert all(set(r) <= ROW_KEYS for r in DATA[netlist]["sweep"]), netlist
    shuffled = json.loads(json.dumps(DATA), object_pairs_hook=lambda kv: dict(reversed(kv)))
    assert iq.report_text(shuffled) == iq.report_text(DATA)


ROW_KEYS = {"corner", "f_hz", "ok", "divides", "leads", "edges_ok", "phase_deg", "error_deg",
            "swing_V", "energy_fJ", "why", "proof"}


def test_patch_is_a_test_bug_and_must_apply():
    """The patch file says it is a deliberate test bug; the fault job's deck has CLK and
    CLKB exchanged on the cell's card and nothing else; on a deck without the card it
    names it raises (never a run that fails and reads as caught)."""
    assert CLOCK_SWAP.read_text().startswith("# Deliberate test bug")
    job = iq.Job.of(CELL, "typ_1p20V_25C", 4.8e9)
    text = iq.deck(job, "@DATA@")
    bad = apply_patch(text, fault_job(job).patch)
    card = [l for l in text.splitlines() if l.startswith("Xdut ")]
    swapped = [l for l in bad.splitlines() if l.startswith("Xdut ")]
    assert card == ["Xdut clk clkb i ib q qb vdd vss iqdut"] and swapped == ["Xdut clkb clk i ib q qb vdd vss iqdut"]
    assert [l for l in text.splitlines() if not l.startswith("Xdut ")] == \
        [l for l in bad.splitlines() if not l.startswith("Xdut ")]
    with pytest.raises(PatchError, match="Xdut"):
        apply_patch(text.replace("Xdut ", "Xother "), CLOCK_SWAP)
    with pytest.raises(PatchError):
        simulate_iq(fault_job(job, str(CLOCK_SWAP) + ".missing"))


def test_timeout_is_a_failed_run(monkeypatch):
    """A run that exceeds its limit (here the first method's run raises TimeoutExpired) is a
    failed run: no other integration method is tried after it. An ngspice abort
    ("timestep too small") still goes on to the next method."""
    calls = []

    def slow(text):
        calls.append(text)
        raise subprocess.TimeoutExpired(["ngspice"], iq.TIMEOUT)
    monkeypatch.setattr(iq, "_run", slow)
    job = iq.Job.of(CELL, "typ_1p20V_25C", 4.8e9)
    r = iq.simulate(job)
    assert len(calls) == 1 and iq.METHODS[0] in calls[0]
    assert not r.ok and not r.divides and "timed out" in r.why[0], r.why
    calls.clear()

    def aborts_then_slow(text):
        calls.append(text)
        if len(calls) == 1:
            raise iq.NgspiceError("ngspice exited 1\ntimestep too small")
        raise subprocess.TimeoutExpired(["ngspice"], iq.TIMEOUT)
    monkeypatch.setattr(iq, "_run", aborts_then_slow)
    r = iq.simulate(job)
    assert len(calls) == 2 and iq.METHODS[1] in calls[1]
    assert not r.ok and "too small" in r.why[0] and "timed out" in r.why[0], r.why


def test_no_edge_before_a_crossing_follows_neither():
    """An output crossing with no CLK edge before it follows neither edge (it fails the
    edge check, never counts as following the falls); a proof row without a phase error is
    None in the systematic error, not left out."""
    import numpy as np
    rises, falls = np.array([2.0, 4.0]), np.array([1.0, 3.0])
    assert iq._follows(np.array([0.5, 1.5, 2.5]), rises, falls) == ["none", "fall", "rise"]
    rows = [{"corner": "typ", "proof": True, "error_deg": -0.5},
            {"corner": "slow", "proof": True, "error_deg": None},
            {"corner": "typ", "error_deg": 3.0}]
    assert iq.systematic(rows) == {"typ": 0.5, "slow": None}
