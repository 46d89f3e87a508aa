"""LEF, Verilog and merged CDL of the library: committed = regenerated, LEF = GDS pins,
OpenROAD reads the LEF cleanly, Icarus simulates every model against its function."""
import itertools
import re
import subprocess
from pathlib import Path

import pytest

from apportion.cells import cell_names, load_cell
from apportion.views import LIB, LIB_DIR, write_views
from apportion.views.lef import check_lef_pins

KIT_TECH_LEF = (Path(__import__("os").environ.get("PDK_ROOT", "/opt/pdk"))
                / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef")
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
    assert f"LIB {LIB} {len(cell_names())} 1" in out, out


def _expect(expr, values):
    """Independent of the model writer: evaluate a topology function on 0/1 values."""
    e = expr.strip()
    if e in ("0", "1"):
        return int(e)
    if e.startswith("!"):
        return 1 - values[e[1:].strip()]
    return values[e]


def make_testbench():
    """One testbench over every cell: all input values, each output compared; it prints
    one FAIL line per wrong output and a count of the checks made."""
    decl, body, checks = [], [], 0
    for name in cell_names():
        cell = load_cell(name)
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
    assert comp.returncode == 0 and not (comp.stdout + comp.stderr).strip(), \
        comp.stdout + comp.stderr
    run = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    return run.stdout, checks


def test_iverilog_compiles_models(tmp_path):
    run = subprocess.run(["iverilog", "-g2012", "-gspecify", "-o", str(tmp_path / "m.vvp"),
                          str(VERILOG)], capture_output=True, text=True, timeout=120)
    assert run.returncode == 0 and not (run.stdout + run.stderr).strip(), run.stdout + run.stderr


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
    from apportion.cells import cell_names
    from apportion.views import LIB_DIR
    from apportion.views.datasheet import write_datasheets
    for path in write_datasheets(built / "gds", tmp_path):
        committed = LIB_DIR / "doc" / path.name
        assert committed.exists(), f"no committed datasheet {committed.name}"
        assert committed.read_bytes() == path.read_bytes(), f"{path.name} differs"
    assert len(list(tmp_path.glob("*.png"))) == len(cell_names())
