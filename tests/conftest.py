"""Shared fixtures: the whole library rebuilt from source and verified once per run."""
import pytest

from apportion import library


@pytest.fixture(scope="session")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("library")
    library.build_all(out=out)
    return out


@pytest.fixture(scope="session")
def results(built):
    return library.verify_all(built)


@pytest.fixture(scope="session")
def by_cell(results):
    return {r["cell"]: r for r in results["cells"]}


# CI's sample of the characterization: every cell at typ, every cell but apc_fb1415 at
# slow and fast. The six-input gate's 6 arcs x 72 table points took 16 of the 42
# CPU-minutes of the whole characterization at those two corners (its typ tables are
# compared here; `make characterize` regenerates every cell at every corner).
CHARACTERIZE_SKIP = {"slow_1p08V_125C": {"apc_fb1415"}, "fast_1p32V_m40C": {"apc_fb1415"}}


@pytest.fixture(scope="session")
def characterized(built):
    """The cells of the session's fresh build extracted and characterized at the three
    corners, but CHARACTERIZE_SKIP."""
    from apportion.characterize import characterize_all
    return characterize_all(built, skip=CHARACTERIZE_SKIP)


@pytest.fixture(scope="session")
def macro_1415(built, tmp_path_factory):
    """The hard macro apc_div1415 built from source by the flow (flow/designs/apc_div1415)
    over the session's fresh row cells, checked (apportion.macro.build_macro) and
    Magic-extracted into the same build folder. Returns (MacroResult, flow work folder)."""
    from apportion import macro
    from apportion.cells import load_cell
    from apportion.extract import extract_cell
    work = tmp_path_factory.mktemp("macro_flow")
    result = macro.build_macro(load_cell("apc_div1415"), build_dir=built, work=work)
    extract_cell(load_cell("apc_div1415"), built)
    return result, work
