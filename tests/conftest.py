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


@pytest.fixture(scope="session")
def characterized(built):
    """Every cell of the session's fresh build extracted and characterized (three corners)."""
    from apportion.characterize import characterize_all
    return characterize_all(built)
