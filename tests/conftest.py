"""Shared fixtures: the whole library rebuilt from source and verified once per run."""
import pytest

from apportion import kit, library


def pytest_configure(config):
    """The kit named (APC_KIT) and installed before any test runs or writes: otherwise
    the run stops with the kit's error (pytest's usage error, exit 4), never a skip."""
    try:
        kit.check()
    except kit.KitError as err:
        raise pytest.UsageError(str(err))


@pytest.fixture(scope="session")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("library")
    library.build_all(out=out)
    return out


@pytest.fixture(scope="session")
def results(built):
    # CI's sample of the gap rows (library.verify_gap: each ringed cell in each orientation
    # once on either side of a gap, 32 pairs); `make` checks every ordered pair (1024),
    # committed in reports/cells.json, which tests/test_library.py reads beside the sample.
    return library.verify_all(built, gap_sample=True)


@pytest.fixture(scope="session")
def by_cell(results):
    return {r["cell"]: r for r in results["cells"]}


# CI's sample of the characterization: every cell at every corner but apc_fb1415. The
# six-input gate's 6 arcs x 72 table points took 517 of the 1719 CPU-seconds of the CI's
# characterization at typ alone (16 of 42 CPU-minutes at slow and fast); here its tables
# are re-checked against fresh simulations at every corner (test_characterize.py and
# test_tables.py, the middle and the small-load points), and `make characterize`
# regenerates it (and its rows of reports/interpolation.md).
CHARACTERIZE_SKIP = {c: {"apc_fb1415"} for c in ("typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C")}


@pytest.fixture(scope="session")
def extracted(built):
    """The session's fresh build Magic-extracted (every row cell into built/pex): what the
    characterization simulates and the committed rows' input hashes are computed from
    (tests/test_inputs.py)."""
    from apportion.cells import row_library
    from apportion.extract import extract_all
    extract_all(built, row_library())
    return built


@pytest.fixture(scope="session")
def characterized(extracted):
    """The cells of the session's fresh build extracted and characterized at the three
    corners, but CHARACTERIZE_SKIP."""
    from apportion.characterize import characterize_all
    return characterize_all(extracted, skip=CHARACTERIZE_SKIP, extract=False)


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
