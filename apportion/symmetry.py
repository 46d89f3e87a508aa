"""Symmetry check of a mirrored cell (topology `mirror:`), on the built GDS.

Two parts:
- geometry: the devices' layers (Activ, GatPoly, Cont, pSD, NWell, Substrate) of the cell
  equal their own mirror image about the cell's vertical centre line, exactly (the XOR of
  the region and its image is empty, on the 1 nm database grid). The placement draws the
  right half as the left half's image (layout_place.mirror), so any difference is a
  device moved, resized or missing on one side.
- wiring: the Magic-extracted capacitance of every net pair of the topology (I/Q, IB/QB,
  the two latches' inner nodes, CLK/CLKB) differs by at most PAIR_C_TOLERANCE of the
  larger of the two. The wiring cannot be an exact image where the topology twists it
  (the I/Q divider's feedback: latch A senses Q/QB, latch B senses I/IB, so net I's
  terminals are not net Q's mirrored), and nets that cross the centre line take two
  tracks; the figure bounds what that leaves. It is a regression bound, set after the
  first mirrored drawing measured 14.0 % (IB/QB), not a claim that the wiring is
  symmetric: the phase error it leaves is target iq-systematic (reports/unmet.md). What it costs in phase is measured on the
  extracted netlist (reports/iq.md, the systematic phase error of the nominal cell).
  A pair naming a net the extraction does not hold is a failure naming the net (never
  0 fF on both sides, which would pass).
  Equal pair C is not what the phase needs: the error is the extracted capacitors'
  departure from the circuit's quadrature symmetry (a 4-cycle I -> Q -> IB -> QB, which
  no mirror realises), measured by design/iq/coupling.py (design/iq/sizing.md).
"""
import klayout.db as kdb

from .checks import CheckResult, LAYERS, _read, _region, _top

DEVICE_LAYERS = ("Activ", "GatPoly", "Cont", "pSD", "NWell", "Substrate")
PAIR_C_TOLERANCE = 0.15        # relative, of the larger C of a net pair


def geometry_check(gds, name):
    """CheckResult: every device layer equals its mirror image about x = width / 2."""
    layout = _read(gds)
    cell = _top(layout, name)
    box = _region(layout, cell, "prBoundary").bbox()
    axis2 = box.left + box.right                    # x -> axis2 - x (database units)
    flip = kdb.Trans(kdb.Trans.M90, axis2, 0)
    problems = []
    for layer in DEVICE_LAYERS:
        region = _region(layout, cell, layer)
        diff = region ^ region.transformed(flip)
        if not diff.is_empty():
            b = diff.bbox()
            problems.append(f"{layer}: {diff.count()} shape(s) differ from the mirror image "
                            f"(within x {b.left * layout.dbu:.3f}..{b.right * layout.dbu:.3f} um)")
    return CheckResult(name, not problems, problems)


class MissingNet(ValueError):
    """A net pair names a net the extraction does not hold."""


def _pairs(cell, gds, pl=None, pairs=None):
    """({(a, b): (C_a fF, C_b fF, relative difference)}, [problems: nets not extracted])."""
    from .layout import plan
    from .layout_wires import net_capacitance
    caps, _ = net_capacitance(cell, gds, pl or plan(cell))
    out, missing = {}, []
    for a, b in pairs or cell.mirror_nets:
        gone = [n for n in (a, b) if n not in caps]
        if gone:
            missing += [f"{cell.name}: net {n} (pair {a}/{b}) has no extracted capacitance: "
                        "no such net in the extraction" for n in gone]
            continue
        ca, cb = caps[a] * 1e15, caps[b] * 1e15
        out[(a, b)] = (round(ca, 3), round(cb, 3),
                       round(abs(ca - cb) / max(ca, cb), 4) if max(ca, cb) > 0 else 0.0)
    return out, missing


def pair_capacitance(cell, gds, pl=None, pairs=None):
    """{(a, b): (C_a fF, C_b fF, relative difference)} of the topology's net pairs (or
    `pairs`), by Magic extraction of the built GDS, every net labelled (layout_wires).
    Raises MissingNet naming a net that the extraction does not hold."""
    out, missing = _pairs(cell, gds, pl, pairs)
    if missing:
        raise MissingNet("; ".join(missing))
    return out


def wiring_check(cell, gds, pl=None, pairs=None):
    """CheckResult: every net pair's extracted C within PAIR_C_TOLERANCE; the figures. A
    pair with a net the extraction does not hold fails, naming the net."""
    pairs, missing = _pairs(cell, gds, pl, pairs)
    problems = missing + [f"{a} {ca} fF against {b} {cb} fF: {100 * d:.1f} % apart (at most "
                          f"{100 * PAIR_C_TOLERANCE:.0f} %)" for (a, b), (ca, cb, d) in pairs.items()
                          if d > PAIR_C_TOLERANCE]
    res = CheckResult(cell.name, not problems, problems)
    res.pairs = pairs
    return res


def symmetry(cell, gds):
    """The cell's verdict for reports/cells.json: 'mirrored' or what differs; and the
    pair figures."""
    geo = geometry_check(gds, cell.name)
    wires = wiring_check(cell, gds)
    verdict = "mirrored" if geo.ok and wires.ok else "; ".join(geo.problems + wires.problems)
    return verdict, {f"{a}/{b}": {"c_fF": [ca, cb], "rel": d}
                     for (a, b), (ca, cb, d) in wires.pairs.items()}
