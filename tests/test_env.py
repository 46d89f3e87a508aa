"""The run's environment: the kit by name (apportion/kit.py) and .ci/run's tool check.

A kit named wrong (the made-up name `nokit`) or not installed stops a run with an error
naming it before anything is written; .ci/run's check names each tool it cannot find."""
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from apportion.template import ROOT

CI_RUN = ROOT / ".ci" / "run"
TOOLS = ("magic", "ngspice", "iverilog", "vvp", "sta", "openroad", "yosys", "klayout", "make")


def apportion(args, **env):
    """python -m apportion ARGS from the repository, the environment changed by env."""
    full = dict(os.environ, **env)
    return subprocess.run([sys.executable, "-m", "apportion", *args], cwd=ROOT, env=full,
                          capture_output=True, text=True, timeout=300)


def test_unknown_kit_stops_build_and_writes_nothing(tmp_path):
    out = tmp_path / "out"
    out.mkdir()
    run = apportion(["build", "apc_inv_1", "--out", str(out)], APC_KIT="nokit")
    assert run.returncode != 0
    assert "error: kit 'nokit'" in run.stderr and "not supported" in run.stderr
    assert "Traceback" not in run.stderr
    assert list(out.rglob("*")) == []


def test_missing_kit_folder_stops_build_and_writes_nothing(tmp_path):
    """The supported name where PDK_ROOT holds no kit: the error names kit and folder."""
    out, root = tmp_path / "out", tmp_path / "pdk"
    out.mkdir()
    root.mkdir()
    run = apportion(["build", "apc_inv_1", "--out", str(out)], PDK_ROOT=str(root))
    assert run.returncode != 0
    assert f"error: kit 'ihp-sg13g2' is not installed: no folder {root}/ihp-sg13g2" in run.stderr
    assert list(out.rglob("*")) == []


def test_build_out_writes_there(tmp_path):
    """The same command with the kit right writes into --out (so the two tests above
    would see a written file)."""
    out = tmp_path / "out"
    run = apportion(["build", "apc_inv_1", "--out", str(out)])
    assert run.returncode == 0, run.stderr
    assert (out / "gds" / "apc_inv_1.gds").is_file() and (out / "cdl" / "apc_inv_1.cdl").is_file()


def test_unknown_kit_stops_the_flow_and_writes_nothing(tmp_path):
    """python -m apportion.block (make block): the same error before ORFS writes."""
    work = tmp_path / "work"
    work.mkdir()
    run = subprocess.run([sys.executable, "-m", "apportion.block", "--work", str(work)], cwd=ROOT,
                         env=dict(os.environ, APC_KIT="nokit"), capture_output=True, text=True,
                         timeout=300)
    assert run.returncode != 0
    assert "error: kit 'nokit'" in run.stderr and "Traceback" not in run.stderr
    assert list(work.rglob("*")) == []


def test_pdk_variable_is_not_the_kit(tmp_path):
    """$PDK (the machine's default names another kit) does not choose the kit."""
    run = apportion(["list"], PDK="nokit")
    assert run.returncode == 0, run.stderr
    assert "apc_inv_1" in run.stdout.split()


def test_tests_stop_on_unknown_kit(tmp_path):
    """pytest itself (conftest) refuses the kit before collecting: exit 4, the name said."""
    run = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider",
                          str(ROOT / "tests" / "test_rules.py")], cwd=ROOT,
                         env=dict(os.environ, APC_KIT="nokit"), capture_output=True, text=True,
                         timeout=300)
    assert run.returncode == 4
    assert "kit 'nokit'" in run.stdout + run.stderr


# --------------------------------------------------------------------------- .ci/run

def path_without(tool, tmp_path):
    """A PATH with every program of this one but `tool` (symlinks in one folder)."""
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    for d in os.environ["PATH"].split(os.pathsep):
        if not os.path.isdir(d):
            continue
        for f in os.scandir(d):
            link = bin_dir / f.name
            if f.name != tool and not link.exists() and not link.is_symlink() \
                    and os.access(f.path, os.X_OK) and not f.is_dir():
                link.symlink_to(f.path)
    assert shutil.which(tool, path=str(bin_dir)) is None
    return str(bin_dir)


def ci_check(tmp_path, **env):
    """.ci/run --check from a copy of the script (it installs nothing and runs no test)."""
    copy = tmp_path / "repo" / ".ci" / "run"
    copy.parent.mkdir(parents=True)
    shutil.copy(CI_RUN, copy)
    return subprocess.run(["bash", str(copy), "--check"], env=dict(os.environ, **env),
                          capture_output=True, text=True, timeout=120)


def test_ci_check_passes_here(tmp_path):
    run = ci_check(tmp_path)
    assert run.returncode == 0, run.stderr
    assert "found" in run.stdout


@pytest.mark.parametrize("tool", TOOLS)
def test_ci_check_names_a_missing_tool(tool, tmp_path):
    run = ci_check(tmp_path, PATH=path_without(tool, tmp_path))
    assert run.returncode != 0
    assert f"missing {tool}: not on PATH" in run.stderr
    # only that one
    assert run.stderr.count("missing ") == 1, run.stderr


def test_ci_check_names_a_kit_python_without_klayout(tmp_path):
    stub = tmp_path / "python"
    stub.write_text("#!/bin/sh\necho \"ModuleNotFoundError: No module named 'klayout'\" >&2\nexit 1\n")
    stub.chmod(0o755)
    run = ci_check(tmp_path, PYTHON_EXE=str(stub))
    assert run.returncode != 0
    assert f"missing PYTHON_EXE: {stub} cannot import klayout" in run.stderr


def test_ci_check_names_a_missing_flow(tmp_path):
    run = ci_check(tmp_path, FLOW_HOME=str(tmp_path / "noflow"))
    assert run.returncode != 0
    assert f"missing ORFS flow: no {tmp_path / 'noflow'}/Makefile" in run.stderr


def test_ci_check_names_the_kit(tmp_path):
    run = ci_check(tmp_path, APC_KIT="nokit")
    assert run.returncode != 0
    assert "missing kit 'nokit' (APC_KIT) is not supported" in run.stderr
    run = ci_check(tmp_path / "b", PDK_ROOT=str(tmp_path))
    assert run.returncode != 0
    assert f"missing kit 'ihp-sg13g2': no folder {tmp_path}/ihp-sg13g2" in run.stderr


def test_ci_setup_installs_the_debian_package(tmp_path):
    """A missing tool Debian packages: as root with apt-get, `.ci/run --setup` installs
    its package and checks again. apt-get here is a stand-in on PATH that records its
    arguments and puts an `ngspice` beside itself, so the machine is not changed."""
    bin_dir = Path(path_without("ngspice", tmp_path))
    (bin_dir / "apt-get").unlink(missing_ok=True)
    log = tmp_path / "apt.log"
    fake = bin_dir / "apt-get"
    fake.write_text(f"#!/bin/sh\necho \"$*\" >> {log}\n"
                    f"case \"$*\" in *install*) printf '#!/bin/sh\\n' > {bin_dir}/ngspice; "
                    f"chmod +x {bin_dir}/ngspice;; esac\n")
    fake.chmod(0o755)
    copy = tmp_path / "repo" / ".ci" / "run"
    copy.parent.mkdir(parents=True)
    shutil.copy(CI_RUN, copy)
    run = subprocess.run(["bash", str(copy), "--setup"], env=dict(os.environ, PATH=str(bin_dir)),
                         capture_output=True, text=True, timeout=120)
    if os.geteuid() == 0:
        assert run.returncode == 0, run.stderr
        assert "installing missing tools from Debian's packages: ngspice" in run.stdout
        assert log.read_text().splitlines() == ["update -qq",
                                                "install -y -qq --no-install-recommends ngspice"]
    else:
        assert run.returncode != 0
        assert "cannot install ngspice: not root, or no apt-get" in run.stderr
        assert "missing ngspice: not on PATH" in run.stderr
