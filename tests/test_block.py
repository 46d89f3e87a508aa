"""A routed block of every row cell: OpenROAD through ORFS on our own platform
(flow/platform/apc_sg13g2), the routed DEF merged with our cells' GDS, the kit's DRC
(--no_density) and flat LVS against the block CDL written from the routed netlist,
with one tap device per merged ring (A/P from the placement)."""
import os
import re
from pathlib import Path

import pytest

from apportion import block, verify
from apportion.cells import cell_names, load_cell
from apportion.template import template


@pytest.fixture(scope="session")
def typ_lib():
    """The library's typical Liberty (APC_TYP_LIB names another one, for development)."""
    lib = Path(os.environ.get("APC_TYP_LIB", block.LIB_TYP))
    if not lib.exists():
        pytest.fail(f"{lib} is missing: the block flow needs the library's Liberty")
    return lib


@pytest.fixture(scope="session")
def routed(built, typ_lib, tmp_path_factory):
    work = tmp_path_factory.mktemp("flow")
    return block.build_and_verify(work=work, gds_dir=built / "gds", typ_lib=typ_lib), work


def test_block_uses_every_row_cell(routed):
    res, work = routed
    info = block.read_def(block.results_dir(work) / "6_final.def")
    masters = {c.master for c in info.components}
    assert masters == set(cell_names()), sorted(set(cell_names()) ^ masters)


def test_cells_on_the_site_and_pin_grid(routed):
    """Every placed cell starts on a site (x a multiple of 0.48 um from the die origin,
    so its pins at 0.24 + i*0.48 sit on the Metal2 tracks) and on a row edge that is a
    Metal1 track (y a multiple of 0.42 um, rows 5.04 um = 12 tracks)."""
    res, work = routed
    info = block.read_def(block.results_dir(work) / "6_final.def")
    site = round(template().t["site_width"] * 1000)
    track = round(template().t["m1_pitch"] * 1000)
    off = [c.name for c in info.components if c.x % site or c.y % track]
    assert not off, off


def test_merged_gds_holds_our_cells(routed):
    res, _ = routed
    assert res.merge_problems == []


def test_block_drc_clean(routed):
    res, _ = routed
    assert res.drc.errors == 0, res.drc.by_rule


def test_block_lvs_matches(routed):
    res, _ = routed
    assert res.lvs.match and res.lvs.circuits_match, res.lvs.errors
    # Every MOS of every logical instance, and the merged rings, were extracted.
    assert res.lvs.devices.get("ptap1") and res.lvs.devices.get("ntap1"), res.lvs.devices


def test_each_merged_ring_matches(routed):
    """With --no_parallel_res no tap device is combined: each merged ring of the layout
    must equal one ring device of the block CDL, A and P each."""
    res, _ = routed
    assert res.lvs_rings.match and res.lvs_rings.circuits_match, res.lvs_rings.errors
    for model in ("ptap1", "ntap1"):
        assert res.lvs_rings.devices.get(model) == sum(1 for r in res.rings if r["model"] == model)


def test_cell_pin_texts_only_rename_ports(routed):
    """With the cells' pin texts left in, the flattened port nets carry two names
    ('A,a[0]'): the netlists still match, and the deck's strict port check reports
    exactly those nets, nothing else."""
    res, _ = routed
    m = res.lvs_as_merged
    assert m.circuits_match
    assert not m.match and m.errors
    for e in m.errors:
        assert re.fullmatch(r"Port mismatch '[A-Z]+,([^']+)' vs\. '([^']+)'", e), e
        layout, schem = re.fullmatch(r"Port mismatch '[A-Z]+,([^']+)' vs\. '([^']+)'", e).groups()
        assert layout.upper() == schem.upper(), e


def test_ring_area_is_compared(routed, tmp_path):
    """One merged ring's A off by 1 %: the kit's LVS must fail, so A/P are checked."""
    res, _ = routed
    text = res.cdl.read_text()
    line = next(l for l in text.splitlines() if l.startswith("Rntap1_"))
    area = float(re.search(r" A=([0-9.]+)p", line).group(1))
    bad = text.replace(line, line.replace(f" A={block._um(area)}p",
                                          f" A={block._um(area * 1.01)}p"), 1)
    assert bad != text
    cdl = tmp_path / "damaged.cdl"
    cdl.write_text(bad)
    lvs_gds = res.cdl.parent / f"{block.DESIGN}.gds"
    out = verify.run_lvs(lvs_gds, cdl, block.DESIGN, tmp_path / "lvs", mode="flat")
    assert not out.match


def test_swapped_ring_areas_are_caught(routed, tmp_path):
    """Two merged rings of one well with their A swapped keep the well's sum: the
    per-ring comparison (--no_parallel_res) must still fail."""
    res, _ = routed
    text = res.cdl.read_text()
    lines = [l for l in text.splitlines() if l.startswith("Rntap1_")]
    by_well = {}
    for l in lines:
        by_well.setdefault(l.split()[2], []).append(l)
    pair = next((ls[0], next(x for x in ls if _area(x) != _area(ls[0])))
                for ls in by_well.values() if len({_area(x) for x in ls}) > 1)
    a, b = pair
    bad = (text.replace(a, "\0").replace(b, b.replace(f"A={_area(b)}p", f"A={_area(a)}p"))
           .replace("\0", a.replace(f"A={_area(a)}p", f"A={_area(b)}p")))
    assert bad != text
    cdl = tmp_path / "swapped.cdl"
    cdl.write_text(bad)
    lvs_gds = res.cdl.parent / f"{block.DESIGN}.gds"
    out = verify.run_lvs(lvs_gds, cdl, block.DESIGN, tmp_path / "lvs", mode="flat",
                         options=("--no_parallel_res",))
    assert not out.match


def _area(line):
    return re.search(r" A=([0-9.]+)p", line).group(1)


def test_rings_from_placement(routed):
    """Ring devices: every ringed placed cell's ring is in exactly one merged ring, and
    the merged rings' areas are at most the sum of the cells' rings (shared edges)."""
    res, work = routed
    info = block.read_def(block.results_dir(work) / "6_final.def")
    ringed = [c for c in info.components if load_cell(c.master).ring]
    assert ringed
    from apportion.netlist import ring_area_perimeter
    from apportion.layout import plan, ring_rects
    total = {"ptap1": 0.0, "ntap1": 0.0}
    for c in ringed:
        cell = load_cell(c.master)
        p, n = ring_rects(plan(cell).width)
        total["ptap1"] += ring_area_perimeter(p)[0]
        total["ntap1"] += ring_area_perimeter(n)[0]
    for model in total:
        merged = sum(r["area"] for r in res.rings if r["model"] == model)
        assert 0 < merged < total[model]


# --------------------------------------------------------------------------- antennas

def _input_pins(work):
    info = block.read_def(block.results_dir(work) / "6_final.def")
    return [(c.name, p) for c in info.components
            for p, kind in load_cell(c.master).ports.items() if kind == "input"]


def _antenna_data_problems(ant, work):
    """What keeps a check_antennas run from being one on real data: a placed input pin
    missing from its report (no gate area to weigh), or a gate area in the database that
    is not the committed LEF's."""
    from apportion.views.lef import parse_lef
    listed = set(re.findall(r"^\s+Pin:\s+(\S+) \(", ant.report.read_text(), re.M))
    inputs = {f"{inst}/{pin}" for inst, pin in _input_pins(work)}
    problems = [f"input {p} not checked" for p in sorted(inputs - listed)]
    if not inputs:
        problems.append("no placed input pin")
    lef = parse_lef((block.LIB_DIR / "lef" / "apc_sg13g2.lef").read_text())
    for master, pins in sorted(ant.used.items()):
        for pin, area in sorted(pins.items()):
            want = lef[master]["antenna"].get(pin, {}).get("gate")
            if round(area * 1e6) != want:
                problems.append(f"{master}/{pin}: gate area {area} um2, LEF {want} nm2")
    return problems


def test_antenna_check_ran_on_real_data(routed):
    """OpenROAD check_antennas on the routed database: every placed input pin is in its
    report, weighed with the gate area of the LEF the flow read (the committed LEF's
    figure); the block has no antenna violation."""
    res, work = routed
    ant = res.antenna
    assert _antenna_data_problems(ant, work) == []
    assert ant.pins >= len(_input_pins(work)) > 0, ant.summary    # outputs with gates (QB) add
    assert ant.net_violations == 0 and ant.pin_violations == 0, ant.report


def _antenna_damaged_lef(tmp_path, res, work, edit):
    from apportion.antenna import check_block_antennas
    text = (block.LIB_DIR / "lef" / "apc_sg13g2.lef").read_text()
    bad = edit(text)
    assert bad != text
    lef = tmp_path / "damaged.lef"
    lef.write_text(bad)
    tech = (Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
            / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef")
    return check_block_antennas(tmp_path / "ant", tech_lef=tech, lef=lef,
                                def_file=block.results_dir(work) / "6_final.def")


def test_antenna_check_without_gate_areas_is_caught(routed, tmp_path):
    """The routed DEF read with a LEF whose ANTENNAGATEAREA lines are removed: the check
    then has no gate pin to work on, which the real-data assertion above refuses."""
    res, work = routed
    ant = _antenna_damaged_lef(tmp_path, res, work,
                               lambda t: re.sub(r"\n\s+ANTENNAGATEAREA [^\n]*", "", t))
    assert ant.pins == 0 and ant.used == {}
    problems = _antenna_data_problems(ant, work)
    assert len(problems) == len(_input_pins(work)), problems


def test_antenna_check_flags_tiny_gates(routed, tmp_path):
    """The same DEF with every gate area cut to 0.0001 um2: the metal on each input net
    is then far beyond the kit's ratios, and check_antennas must count violations."""
    res, work = routed
    ant = _antenna_damaged_lef(tmp_path, res, work,
                               lambda t: re.sub(r"ANTENNAGATEAREA [0-9.]+", "ANTENNAGATEAREA 0.0001", t))
    assert ant.pins >= len(_input_pins(work))
    assert ant.net_violations > 0 and ant.pin_violations > 0, ant.summary
