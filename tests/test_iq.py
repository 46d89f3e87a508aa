"""The I/Q divider apc_iqdiv2 on its bench: on the schematic and on the Magic-extracted
drawn cell, divides by 2 with I leading Q at typ and slow; the swapped-clock fault caught
on both; the model agreeing with the circuit's edges; the report's figures re-simulated."""
import json
import subprocess

import pytest

from apportion.cells import load_cell
from apportion.characterize import iq
from apportion.characterize.jobs import run_jobs
from apportion.views.verilog import module_text

CELL = load_cell(iq.CELL)
POINTS = {"typ": ("typ_1p20V_25C", iq.PROOF["typ_1p20V_25C"]),
          "slow": ("slow_1p08V_125C", iq.PROOF["slow_1p08V_125C"])}


DATA = json.loads(iq.FIGURES.read_text())
PROOF_X = DATA["extracted"]["proof_hz"]          # where the extracted cell is proven


@pytest.fixture(scope="module")
def runs():
    jobs = {k: iq.Job.of(CELL, c, f) for k, (c, f) in POINTS.items()}
    jobs["swap"] = iq.Job.of(CELL, "typ_1p20V_25C", iq.PROOF["typ_1p20V_25C"], swap=True)
    return dict(zip(jobs, run_jobs(iq.simulate, list(jobs.values()), progress=False)))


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
        jobs[k + "_swap"] = iq.Job.of(CELL, c, PROOF_X[k], netlist=net, swap=True)
    return dict(zip(jobs, run_jobs(iq.simulate, list(jobs.values()), progress=False)))


@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_extracted_divides_and_swap_caught(extracted, corner):
    good, bad = extracted[corner], extracted[corner + "_swap"]
    assert good.ok and good.divides and good.swing_ok and good.leads and good.edges_ok, good.why
    assert not bad.edges_ok and any("edges" in w for w in bad.why), bad.why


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


def test_swapped_clocks_are_caught(runs):
    """CLK and CLKB swapped: I follows the CLK rises; the edge check (and the model) says
    so, while the same check passes the right wiring at the same frequency."""
    good, bad = runs["typ"], runs["swap"]
    assert good.ok and good.edges_ok
    assert not bad.edges_ok
    assert any("edges" in w for w in bad.why)


def test_committed_report_resimulated(runs):
    """iq.json's 4.8 GHz typ row equals a fresh run (phase error, swing, to 6 digits)."""
    data = json.loads(iq.FIGURES.read_text())
    row = next(r for r in data["schematic"]["sweep"] if r["corner"] == "typ"
               and abs(r["f_hz"] - 4.8e9) < 1 and not r["swap"])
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
