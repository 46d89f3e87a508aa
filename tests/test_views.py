"""LEF, Verilog and merged CDL of the library: committed = regenerated, LEF = GDS pins,
OpenROAD reads the LEF cleanly, Icarus simulates every model against its function."""
import itertools
import re
import subprocess

import pytest

from apportion import kit
from apportion.cells import cell_names, library, load_cell, row_cell_names
from apportion.views import LIB, LIB_DIR, write_views
from apportion.views.lef import check_lef_pins

KIT_TECH_LEF = kit.TECH_LEF
LEF = LIB_DIR / "lef" / f"{LIB}.lef"
VERILOG = LIB_DIR / "verilog" / f"{LIB}.v"


@pytest.fixture(scope="session")
def regenerated(built, tmp_path_factory):
    return write_views(built, tmp_path_factory.mktemp("views"))


def test_committed_views_equal_regenerated(regenerated):
    for fresh in regenerated:
        committed = LIB_DIR / fresh.parent.name / fresh.name
        assert committed.exists(), f"{committed} is not committed"
        assert committed.read_bytes() == fresh.read_bytes(), \
            f"{committed} differs from a fresh build: regenerate with write_views"


def test_lef_pins_match_gds(built):
    assert check_lef_pins(LEF, built / "gds") == []


def _damaged(tmp_path, text):
    path = tmp_path / "damaged.lef"
    path.write_text(text)
    return path


def _macro_span(text, name):
    start = text.index(f"MACRO {name}\n")
    return start, text.index(f"END {name}\n", start)


def test_lef_check_catches_moved_pin(built, tmp_path):
    text = LEF.read_text()
    start, end = _macro_span(text, "apc_inv_1")
    block = text[start:end]
    pin = block[block.index("  PIN A\n"):block.index("  END A\n")]
    rect = re.search(r"RECT (\S+) ", pin)
    moved_x = f"{float(rect.group(1)) + 0.1:.3f}"
    bad_pin = pin.replace(rect.group(0), f"RECT {moved_x} ", 1)
    bad = text[:start] + block.replace(pin, bad_pin) + text[end:]
    assert bad != text
    problems = check_lef_pins(_damaged(tmp_path, bad), built / "gds")
    assert any(p.startswith("apc_inv_1: pin A LEF rect") for p in problems), problems
    assert any(p.startswith("apc_inv_1: pin A GDS pin shape") for p in problems), problems


def test_lef_check_catches_wrong_size(built, tmp_path):
    text = LEF.read_text()
    start, end = _macro_span(text, "apc_inv_1")
    block = text[start:end]
    size = re.search(r"SIZE (\S+) BY", block)
    bad = text[:start] + block.replace(size.group(0), f"SIZE {float(size.group(1)) + 0.48:.3f} BY") + text[end:]
    problems = check_lef_pins(_damaged(tmp_path, bad), built / "gds")
    assert any(p.startswith("apc_inv_1: SIZE") for p in problems), problems


def test_lef_check_catches_missing_obs(built, tmp_path):
    text = LEF.read_text()
    start, end = _macro_span(text, "apc_inv_1")
    block = text[start:end]
    obs = block[block.index("  OBS\n"):]
    inner = [l for l in obs.splitlines(keepends=True) if l.strip().startswith("RECT")
             and "-0.200" not in l and "5.240" not in l][0]          # not a rail: pins cover those
    bad = text[:start] + block.replace(inner, "", 1) + text[end:]
    problems = check_lef_pins(_damaged(tmp_path, bad), built / "gds")
    assert any(p.startswith("apc_inv_1: drawn Metal1 not in any pin or OBS") for p in problems), problems


def test_openroad_reads_lef(tmp_path):
    script = tmp_path / "read.tcl"
    script.write_text(f"read_lef {KIT_TECH_LEF}\nread_lef {LEF}\n"
                      "foreach lib [[ord::get_db] getLibs] {\n"
                      "  puts \"LIB [$lib getName] [llength [$lib getMasters]] [llength [$lib getSites]]\"\n"
                      "}\n")
    run = subprocess.run(["openroad", "-exit", "-no_init", str(script)], capture_output=True,
                         text=True, timeout=120)
    out = run.stdout + run.stderr
    assert run.returncode == 0, out
    bad = [l for l in out.splitlines() if "[ERROR" in l or "[WARNING" in l]
    assert not bad, "\n".join(bad)
    assert f"LIB {LIB} {len(row_cell_names())} 1" in out, out


def _expect(expr, values):
    """Independent of the model writer: evaluate a topology function on 0/1 values
    (the Liberty-syntax evaluator the characterization uses)."""
    from apportion.characterize.logic import evaluate
    return evaluate(expr, values)


def make_testbench():
    """One testbench over every cell: all input values, each output compared; it prints
    one FAIL line per wrong output and a count of the checks made."""
    decl, body, checks = [], [], 0
    for name in cell_names():
        cell = load_cell(name)
        if cell.model:                   # sequential: test_sequential_models_divide
            continue
        ins = [p for p, k in cell.ports.items() if k == "input"]
        outs = [p for p, k in cell.ports.items() if k == "output"]
        for p in ins:
            decl.append(f"  reg {name}_{p};")
        for p in outs:
            decl.append(f"  wire {name}_{p};")
        conns = ", ".join(f".{p}({name}_{p})" for p in outs + ins)
        decl.append(f"  {name} u_{name} ({conns});")
        for vec in itertools.product((0, 1), repeat=len(ins)):
            values = dict(zip(ins, vec))
            body += [f"    {name}_{p} = 1'b{v};" for p, v in values.items()]
            body.append("    #1;")
            for o in outs:
                want = _expect(cell.function[o], values)
                where = " ".join(f"{p}={v}" for p, v in values.items())
                checks += 1
                body.append(f"    checks = checks + 1; if ({name}_{o} !== 1'b{want}) begin "
                            f"errors = errors + 1; $display(\"FAIL {name} {where} {o}=%b, "
                            f"expected {want}\", {name}_{o}); end")
    text = ("`timescale 1ns/10ps\nmodule tb;\n  integer checks = 0, errors = 0;\n"
            + "\n".join(decl) + "\n  initial begin\n" + "\n".join(body)
            + '\n    $display("DONE checks=%0d errors=%0d", checks, errors);\n    $finish;\n'
            "  end\nendmodule\n")
    return text, checks


def _simulate(model, tmp_path):
    tb, checks = make_testbench()
    (tmp_path / "tb.v").write_text(tb)
    vvp = tmp_path / "tb.vvp"
    comp = subprocess.run(["iverilog", "-g2012", "-gspecify", "-o", str(vvp), str(model),
                           str(tmp_path / "tb.v")], capture_output=True, text=True, timeout=120)
    assert comp.returncode == 0 and not _unexpected(comp), comp.stdout + comp.stderr
    run = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    return run.stdout, checks


def _unexpected(run):
    """Compiler output other than Icarus's note that it does not run timing checks
    ($setuphold, $width of the flops: kept for simulators that do)."""
    return [l for l in (run.stdout + run.stderr).splitlines()
            if l.strip() and "warning: Timing checks are not supported" not in l]


def test_iverilog_compiles_models(tmp_path):
    run = subprocess.run(["iverilog", "-g2012", "-gspecify", "-o", str(tmp_path / "m.vvp"),
                          str(VERILOG)], capture_output=True, text=True, timeout=120)
    assert run.returncode == 0 and not _unexpected(run), run.stdout + run.stderr


def test_models_follow_functions(tmp_path):
    out, checks = _simulate(VERILOG, tmp_path)
    assert checks > 0
    assert f"DONE checks={checks} errors=0" in out, out
    assert "FAIL" not in out, out


def test_testbench_catches_wrong_model(tmp_path):
    text = VERILOG.read_text()
    start = text.index("module apc_inv_1 (")
    end = text.index("endmodule", start)
    block = text[start:end]
    assert "not (Y, A);" in block
    bad = tmp_path / "bad.v"
    bad.write_text(text[:start] + block.replace("not (Y, A);", "buf (Y, A);") + text[end:])
    out, checks = _simulate(bad, tmp_path)
    assert "FAIL apc_inv_1 A=0 Y=0, expected 1" in out, out
    assert "FAIL apc_inv_1 A=1 Y=1, expected 0" in out, out
    assert f"DONE checks={checks} errors=2" in out, out


def test_datasheets_are_committed_and_regenerate(built, tmp_path):
    from apportion.cells import row_cell_names, row_library
    from apportion.views import LIB_DIR
    from apportion.views.datasheet import write_datasheets
    # the row cells (the hard macro's page: tests/test_macro.py, on its flow's build)
    for path in write_datasheets(built / "gds", tmp_path, cells=row_library()):
        committed = LIB_DIR / "doc" / path.name
        assert committed.exists(), f"no committed datasheet {committed.name}"
        assert committed.read_bytes() == path.read_bytes(), f"{path.name} differs"
    assert len(list(tmp_path.glob("*.png"))) == len(row_cell_names())


SEQ_TB = """`timescale 1ns/10ps
module tb;
  reg CLK = 0, P = %(p)d, MODIN = %(modin)d, D = 0;
  wire OUT, MODOUT, Q, QB, Q2;
  integer rises = 0, k;
  apc_tspc23 c23 (.OUT(OUT), .MODOUT(MODOUT), .CLK(CLK), .P(P), .MODIN(MODIN));
  apc_tspc_div2 d2 (.Q(Q2), .CLK(CLK));
  apc_tspc_dff ff (.Q(Q), .QB(QB), .CLK(CLK), .D(D));
  always @(posedge OUT) if ($time > 0) rises = rises + 1;
  initial begin
    c23.qb1 = 0; c23.qb2 = 0; d2.q = 0;
    for (k = 0; k < 60; k = k + 1) begin
      D = k %% 3 == 0;
      #0.5 CLK = 1;
      #0.01 if (Q !== D || QB !== !D) $display("FAIL dff k=%%0d", k);
      if (Q2 !== (k %% 2 == 0)) $display("FAIL div2 k=%%0d", k);
      #0.49 CLK = 0;
    end
    $display("RISES %%0d", rises);
    $finish;
  end
endmodule
"""

# Two cells in a ripple chain: cell 1's MODOUT is cell 0's MODIN, cell 1's MODIN is 1.
# The chain divides by 4 + P0 + 2 P1. `swap` wires cell 1's P and MODIN the wrong way.
CHAIN_TB = """`timescale 1ns/10ps
module tb;
  reg CLK = 0;
  wire OUT0, OUT1, MOD0, MOD1;
  integer rises = 0, k;
  apc_tspc23 c0 (.OUT(OUT0), .MODOUT(MOD0), .CLK(CLK), .P(1'b%(p0)d), .MODIN(MOD1));
  apc_tspc23 c1 (.OUT(OUT1), .MODOUT(MOD1), .CLK(OUT0), %(c1)s);
  always @(posedge OUT1) if ($time > 0) rises = rises + 1;
  initial begin
    c0.qb1 = 0; c0.qb2 = 0; c1.qb1 = 0; c1.qb2 = 0;
    for (k = 0; k < 840; k = k + 1) begin
      #0.5 CLK = 1;
      #0.5 CLK = 0;
    end
    $display("RISES %%0d", rises);
    $finish;
  end
endmodule
"""


def _run_tb(tmp_path, model, text, tag):
    tb = tmp_path / f"{tag}.v"
    tb.write_text(text)
    vvp = tmp_path / f"{tag}.vvp"
    comp = subprocess.run(["iverilog", "-g2012", "-o", str(vvp), str(model), str(tb)],
                          capture_output=True, text=True, timeout=120)
    assert comp.returncode == 0, comp.stdout + comp.stderr
    out = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True, timeout=120).stdout
    assert "FAIL" not in out, out
    return int(out.split("RISES")[1].split()[0])


@pytest.fixture
def seq_models(tmp_path):
    """The TSPC cells' models, written from their records in cells/."""
    from apportion.views.verilog import module_text
    path = tmp_path / "seq_models.v"
    path.write_text("".join(module_text(c) for c in library() if c.name.startswith("apc_tspc")))
    return path


def _seq_rises(tmp_path, model, p, modin):
    return _run_tb(tmp_path, model, SEQ_TB % {"p": p, "modin": modin}, f"seq_{p}{modin}")


def chain_ratio(tmp_path, model, p0, p1, swap=False):
    c1 = (".P(1'b1), .MODIN(1'b%d)" % p1) if swap else (".P(1'b%d), .MODIN(1'b1)" % p1)
    rises = _run_tb(tmp_path, model, CHAIN_TB % {"p0": p0, "c1": c1}, f"chain{p0}{p1}{swap}")
    return 840 / rises


def test_sequential_models_divide(tmp_path, seq_models):
    # 60 input clocks: /3 gives 20 OUT rises, /2 gives 30; the DFF and div2 are checked
    # at every clock inside the testbench.
    assert _seq_rises(tmp_path, seq_models, 1, 1) == 20
    for p, modin in ((0, 1), (1, 0), (0, 0)):
        assert _seq_rises(tmp_path, seq_models, p, modin) == 30


@pytest.mark.parametrize("p0,p1", [(0, 0), (1, 0), (0, 1), (1, 1)])
def test_two_cell_chain_divides_by_4_to_7(tmp_path, seq_models, p0, p1):
    assert chain_ratio(tmp_path, seq_models, p0, p1) == 4 + p0 + 2 * p1


def test_p_and_modin_swapped_gives_the_wrong_ratio(tmp_path, seq_models):
    assert chain_ratio(tmp_path, seq_models, 1, 0) == 5
    assert chain_ratio(tmp_path, seq_models, 1, 0, swap=True) != 5
