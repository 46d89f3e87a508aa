"""The TSPC cells' placed-and-routed layouts (design/tspc/cells): kit DRC and LVS clean,
rings closed, pins on tracks -- the checks the library cells pass. They join the library
when their sequential Liberty is characterized."""
from pathlib import Path

import pytest

from apportion import checks, verify
from apportion.build import build_cell
from apportion.netlist import cdl

CELLS = sorted((Path(__file__).resolve().parent.parent / "design" / "tspc" / "cells").glob("*.yaml"))


@pytest.mark.parametrize("path", CELLS, ids=[p.stem for p in CELLS])
def test_tspc_layout_is_clean(tmp_path, path):
    name = path.stem
    gds = build_cell(name, tmp_path / "gds", path=path)
    netlist = tmp_path / f"{name}.cdl"
    netlist.write_text(cdl(name, path))
    drc = verify.run_drc(gds, name, tmp_path / "drc")
    assert drc.errors == 0, drc.by_rule
    lvs = verify.run_lvs(gds, netlist, name, tmp_path / "lvs")
    assert lvs.match
    assert lvs.devices.get("ptap1") == 1 and lvs.devices.get("ntap1") == 1
    assert checks.ring_check(gds, name).ok
    assert checks.pin_check(gds, name).ok
    assert checks.layer_check(gds, name).ok
    assert checks.kit_likeness(gds, name).ok


def test_all_four_tspc_cells_are_here():
    assert [p.stem for p in CELLS] == ["apc_tspc23", "apc_tspc23_fs", "apc_tspc_dff", "apc_tspc_div2"]
