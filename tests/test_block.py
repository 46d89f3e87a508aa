"""A routed block of every row cell: OpenROAD through ORFS on our own platform
(flow/platform/apc_sg13g2), the routed DEF merged with our cells' GDS, every row site
filled, the kit's DRC (--no_density) and hierarchical (deep) LVS of the merged GDS as
written against the block CDL: the library's subcircuits, with one tap device per merged
ring where the deck extracts it (A/P from the placement)."""
import filecmp
import os
import re
from pathlib import Path

import pytest

from apportion import block, kit, verify
from apportion.cells import load_cell, row_cell_names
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
    assert masters == set(row_cell_names()), sorted(set(row_cell_names()) ^ masters)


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


def test_every_row_site_is_filled(routed):
    """Fill is mandatory (an empty gap fails the kit DRC): the finished block leaves no
    site of any row uncovered."""
    res, _ = routed
    assert res.gaps == []


def test_a_missing_fill_cell_is_caught(routed, tmp_path):
    """The DEF with one fill component removed: row_gaps must report its sites."""
    res, work = routed
    def_file = block.results_dir(work) / "6_final.def"
    text = def_file.read_text()
    info = block.read_def(def_file)
    fill = next(c for c in info.components if c.master in block.FILL_CELLS)
    m = re.search(rf"^\s*-\s+{re.escape(fill.name)}\s+{fill.master}\b[^;]*;\n", text, re.M)
    n = int(re.search(r"^COMPONENTS\s+(\d+)", text, re.M).group(1))
    bad = (text[:m.start()] + text[m.end():]).replace(f"COMPONENTS {n} ;", f"COMPONENTS {n - 1} ;")
    damaged = tmp_path / "no_fill.def"
    damaged.write_text(bad)
    gaps = block.row_gaps(damaged)
    width = block._width_nm(fill.master)
    assert len(gaps) == 1 and gaps[0][2] - gaps[0][1] >= width, gaps


def test_block_needs_its_fill(routed):
    """The same block without its fill cells (as it stands before the filler step): the
    kit DRC fails, which is why fill is mandatory."""
    res, _ = routed
    assert res.drc_no_fill.errors > 0


def test_block_lvs_matches(routed):
    """The kit's deep LVS (strict ports) of the merged GDS as ORFS wrote it, every
    label in place, matches the block CDL."""
    res, work = routed
    checked = res.cdl.parent / f"{block.DESIGN}.gds"
    assert filecmp.cmp(checked, block.results_dir(work) / "6_final.gds", shallow=False)
    assert _pin_texts(checked) > 0
    assert res.lvs.match and res.lvs.circuits_match, res.lvs.errors
    assert res.lvs.devices.get("sg13_lv_nmos") and res.lvs.devices.get("sg13_lv_pmos")


def _pin_texts(gds):
    """Pin-name texts (x/25) inside the placed cells."""
    import klayout.db as kdb
    layout = kdb.Layout()
    layout.read(str(gds))
    n = 0
    for cell in layout.each_cell():
        if cell.name == block.DESIGN:
            continue
        for li in layout.layer_indexes():
            if layout.get_info(li).datatype == 25:
                n += sum(1 for sh in cell.shapes(li).each() if sh.is_text())
    return n


def test_each_merged_ring_matches(routed):
    """With --no_parallel_res no tap device is combined: each merged ring the deck
    extracts at the top must equal one top-level ring device of the block CDL, A and P
    each."""
    res, _ = routed
    assert res.lvs_rings.match and res.lvs_rings.circuits_match, res.lvs_rings.errors
    top = _top_devices(res.cdl.parent / "lvs_rings" / f"{block.DESIGN}_extracted.cir")
    for model in block.TAP_MODELS:
        assert top.get(model, 0) == sum(1 for r in res.rings if r["model"] == model), top


def _top_devices(extracted):
    """Device models counted in the top circuit of an extracted netlist."""
    text = extracted.read_text().replace("\n+", " ")
    body = re.search(rf"^\.SUBCKT {re.escape(block.DESIGN)}\b(.*?)^\.ENDS", text, re.S | re.M)
    counts = {}
    for line in body.group(1).splitlines():
        tok = line.split()
        if tok and tok[0][0] in "MR":
            model = next(t for t in tok if t.startswith(("sg13_", "ptap1", "ntap1")))
            counts[model] = counts.get(model, 0) + 1
    return counts


def _lvs(res, cdl, run_dir, gds=None, options=()):
    gds = gds or res.cdl.parent / f"{block.DESIGN}.gds"
    return verify.run_lvs(gds, cdl, block.DESIGN, run_dir, mode="deep", options=options)


def test_swapped_connection_is_caught(routed, tmp_path):
    """One cell's input and output nets swapped in the block CDL: LVS must fail."""
    res, _ = routed
    text = res.cdl.read_text()
    line = next(l for l in text.splitlines() if l.startswith("Xu0_1 "))
    tok = line.split()                       # X name A VDD VSS Y VPW VNW master
    pins = block.library_subckts()[tok[-1]][0]
    a, y = 1 + pins.index("A"), 1 + pins.index("Y")
    tok[a], tok[y] = tok[y], tok[a]
    bad = text.replace(line, " ".join(tok), 1)
    assert bad != text
    cdl = tmp_path / "swapped.cdl"
    cdl.write_text(bad)
    assert not _lvs(res, cdl, tmp_path / "lvs").match


def test_removed_wire_is_caught(routed, tmp_path):
    """The merged GDS with one routed wire segment of an inner net removed: LVS must fail."""
    import klayout.db as kdb
    res, work = routed
    def_text = (block.results_dir(work) / "6_final.def").read_text()
    net = re.search(r"^\s*-\s+c0\[0\].*?;", def_text, re.S | re.M).group(0)
    # The net's longest segment: no via pad at its ends covers its middle.
    layer, x0, y0, x1, y1 = max(
        ((l, int(a), int(b), int(c if c != "*" else a), int(d if d != "*" else b))
         for l, a, b, c, d in re.findall(
             r"(Metal[2-5])\s+\(\s*(\d+)\s+(\d+)\s*(?:\d+\s*)?\)\s+\(\s*(\S+)\s+(\S+)\s*\)", net)
         if (c, d) != ("*", "*")),
        key=lambda s: abs(s[3] - s[1]) + abs(s[4] - s[2]))
    gds_layer = {"Metal2": 10, "Metal3": 30, "Metal4": 50, "Metal5": 67}[layer]
    layout = kdb.Layout()
    layout.read(str(res.cdl.parent / f"{block.DESIGN}.gds"))
    top = layout.cell(block.DESIGN)
    li = layout.find_layer(gds_layer, 0)
    mid = kdb.Point((x0 + x1) // 2, (y0 + y1) // 2)
    gone = [sh for sh in top.shapes(li).each() if sh.polygon.inside(mid)]
    assert gone, (layer, x0, y0, x1, y1)
    for sh in gone:
        top.shapes(li).erase(sh)
    damaged = tmp_path / f"{block.DESIGN}.gds"
    layout.write(str(damaged))
    assert not _lvs(res, res.cdl, tmp_path / "lvs", gds=damaged).match


def test_ring_in_the_wrong_circuit_is_caught(routed, tmp_path):
    """A ring device the deck extracts inside its cell (a master whose rings merge with
    no other ring: the tielo's ptap1 in apc_block), stated at the top instead, with the
    same nets, A and P: the hierarchical comparison must fail, so where the block CDL
    states a ring matters."""
    res, work = routed
    wells = block.wells_and_rings(block.read_def(block.results_dir(work) / "6_final.def"))
    local = [(model, m) for model in block.TAP_MODELS for m in wells.local[model]]
    assert local, "no ring kept in a cell in this placement: nothing to move"
    model, master = local[0]
    text = res.cdl.read_text()
    sub = re.search(rf"^\.SUBCKT {master} .*?^\.ENDS\n", text, re.S | re.M).group(0)
    ring = next(l for l in sub.splitlines() if l.startswith("R") and f" {model} " in l)
    inst = next(l for l in text.splitlines() if l.startswith("X") and l.endswith(f" {master}"))
    ports = sub.splitlines()[0].split()[2:]
    nets = dict(zip(ports, inst.split()[1:-1]))
    tok = ring.split()
    moved = " ".join([tok[0] + "_moved", nets.get(tok[1], tok[1]), nets[tok[2]]] + tok[3:])
    bad = text.replace(sub, sub.replace(ring + "\n", "")).replace(inst, inst + "\n" + moved, 1)
    assert bad != text and moved in bad
    cdl = tmp_path / "moved.cdl"
    cdl.write_text(bad)
    assert not _lvs(res, cdl, tmp_path / "lvs").match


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
    assert not _lvs(res, cdl, tmp_path / "lvs").match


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
    assert not _lvs(res, cdl, tmp_path / "lvs", options=("--no_parallel_res",)).match


def _area(line):
    return re.search(r" A=([0-9.]+)p", line).group(1)


def test_rings_from_placement(routed):
    """Ring devices: the merged rings at the top plus the rings kept in their cells
    account for every ringed placed cell once, and the merged rings' areas are at most
    the sum of their cells' rings (shared edges)."""
    res, work = routed
    info = block.read_def(block.results_dir(work) / "6_final.def")
    wells = block.wells_and_rings(info)
    ringed = [c for c in info.components if load_cell(c.master).ring]
    assert ringed
    from apportion.netlist import ring_area_perimeter
    from apportion.layout import plan, ring_rects
    for model, k in (("ptap1", 0), ("ntap1", 1)):
        top = [r for r in wells.rings if r["model"] == model]
        members = [m for r in top for m in r["members"]]
        in_cell = [c.name for c in ringed if c.master in wells.local[model]]
        assert sorted(members + in_cell) == sorted(c.name for c in ringed)
        own = {c.name: ring_area_perimeter(ring_rects(plan(load_cell(c.master)).width)[k])[0]
               for c in ringed}
        for r in top:
            total = sum(own[m] for m in r["members"])
            assert 0 < r["area"] <= total + 1e-9
            if len(r["members"]) > 1:
                assert r["area"] < total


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
    tech = kit.TECH_LEF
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
