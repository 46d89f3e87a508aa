"""ngspice on the extracted layout agrees with the Verilog model, at typ and slow.

Cells without logic (tap, fill) have none to compare; the tie cells are compared too and
also carry their stated DC test (tests/test_characterize.py).
"""
import pytest

from apportion.cells import cell_names, load_cell
from apportion.characterize.vectors import compare
from apportion.extract import extract_cell
from apportion.views import LIB, LIB_DIR

CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C")
LOGIC = [n for n in cell_names()
         if load_cell(n).function and not load_cell(n).sequential]


@pytest.fixture(scope="module")
def extracted(built):
    for name in LOGIC:       # what the session has not extracted yet (characterization did)
        if not (built / "pex" / f"{name}.spice").exists():
            extract_cell(load_cell(name), built)
    return built


@pytest.fixture(scope="module")
def compared(extracted):
    """compare() of every (cell, corner), each its own ngspice, side by side (longest, the
    six-input apc_fb1415's 64 vectors, first)."""
    from concurrent.futures import ThreadPoolExecutor
    from apportion.characterize import workers
    jobs = sorted(((n, c) for n in LOGIC for c in CORNERS),
                  key=lambda j: -len(load_cell(j[0]).ports))
    with ThreadPoolExecutor(workers()) as ex:
        futs = {j: ex.submit(compare, load_cell(j[0]), j[1], extracted) for j in jobs}
        return {j: f.result() for j, f in futs.items()}


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("name", LOGIC)
def test_extracted_layout_matches_model(compared, name, corner):
    spice, model = compared[(name, corner)]
    assert set(spice) == set(model) and spice
    for pin in spice:
        assert "X" not in spice[pin], f"{name} {pin}: level between the margins: {spice[pin]}"
        assert spice[pin] == model[pin], f"{name} {pin}: spice {spice[pin]} model {model[pin]}"


def test_a_wrong_model_is_caught(extracted, tmp_path):
    text = (LIB_DIR / "verilog" / f"{LIB}.v").read_text()
    start = text.index("module apc_inv_1 ")
    body = text[start:text.index("endmodule", start)]
    damaged = text.replace(body, body.replace("not (Y, A);", "buf (Y, A);"))
    assert damaged != text
    model = tmp_path / "damaged.v"
    model.write_text(damaged)
    spice, wrong = compare(load_cell("apc_inv_1"), CORNERS[0], extracted, model=model)
    assert spice["Y"] != wrong["Y"]
