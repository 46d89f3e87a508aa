"""Placement: which transistor finger sits in which column of the N and P rows.

Columns alternate on the Metal2 track pitch: even columns hold diffusion, odd columns a
gate (or nothing). A device of nf fingers is nf Finger records; two fingers side by side
share the diffusion between them when they have a net there in common, otherwise an empty
odd column breaks the Activ. An N and a P finger with the same gate net placed in one
column are joined by one Metal1 strip across the ring gap, so that gate net crosses the
gap once.

place(cell) chooses the order itself (the topology says nothing about it): a seeded
simulated annealing over the sequence of columns, whose items are N/P pairs with one
gate net or single fingers. Its cost, in columns: the cell width, the span of every net
(the estimate of its wire capacitance), four times for a stack's inner node (a net on
diffusions only, whose capacitance charge-shares with a dynamic node; in a cell with
dynamic nodes 150 times, above every critical net: there a wired inner node costs fmin,
the stack must share one diffusion), 60 down to 30
times for the nets the topology marks `critical:` (the first listed weighs most), and a
penalty where more nets cross one column than the cell has Metal2 tracks, and one of
SPLIT_COLUMNS columns of a critical gate net's span where its N and P gates do not share
a column (the net then crosses the ring gap twice; cells with dynamic nodes); in a
mirrored cell (below), 30 times the span difference of each net pair and a penalty where
the ntap bar in the ring gap would lie too far from a contact (the kit's LU.d). (Up to
three critical nets weigh 30 each, more share 100; x2 for the first listed down to x1.)
The search is deterministic (fixed seeds): the same cell gives the same layout. It starts
from a shuffled order, or from the topology's device order (layout.plan() tries the
latter first in a cell of more than 20 items, whose anneal is cut short by its time cap).

A topology with `mirror:` (device pairs, net pairs) is drawn mirror-symmetric: the search
orders the left half (the first device of every pair) and the right half is its image,
column by column, each finger replaced by the same finger of its pair device, turned
round (mirror()); the cost is that of the whole cell. The two halves meet on one shared
diffusion where the last finger's outer net is its own image (a rail), else one empty
column apart.
"""
from dataclasses import dataclass, replace
import math
import random

from .cells import CellError

RAILS = {"VSS", "VDD"}
SERIES_WEIGHT = 4.0        # a net on diffusions only (a stack's inner node: charge sharing) counts four times
DYNAMIC_SERIES_WEIGHT = 150.0   # ... and above every critical net in a cell with dynamic nodes:
                                # there the inner node's C charge-shares with a floating node at
                                # every CLK edge (a TSPC stage's foot, fmin), so it must be one
                                # shared diffusion, never a wire
CRITICAL_WEIGHT = 30.0     # a critical net's span counts thirty times an ordinary net's
WIDTH_WEIGHT = 6.0         # one column of cell width against one column of net span
SPLIT_COLUMNS = 4.0        # a critical gate net split across columns: its span grows by this much
MIRROR_WEIGHT = 30.0       # a mirrored cell: the span difference of a net and its image
LU_REACH = 5.0             # um of the ntap bar a PMOS diffusion contact keeps within LU.d
LU_EDGE = 2.5              # um of it the ring's rail contacts keep, round the cell's side
TRACK_LIMIT = 9            # nets crossing one column beyond this make routing unlikely
SEEDS = (1, 2, 3)          # independent anneals; the best routable one is drawn
DYNAMIC_SEEDS = tuple(range(1, 9))   # cells with dynamic nodes: their heavier weights leave
                                     # more local optima (3 seeds missed the best div2 order)
MORE_SEEDS = tuple(range(4, 13))   # searched only where no placement of SEEDS routes
T_SCALE = 1.0              # start temperature x 8 (cost units: columns)


@dataclass(frozen=True)
class Finger:
    device: str
    row: str                 # n | p
    g: str
    left: str                # diffusion net on its left / right as drawn
    right: str
    width: float
    index: int = 0           # finger number within its device

    def flipped(self):
        return replace(self, left=self.right, right=self.left)


@dataclass
class Slot:
    kind: str                # diff | gate
    net: str
    row: str                 # n | p
    col: int
    width: float = 0.0       # Activ height here (diff: the wider neighbour)
    device: str = ""


def fingers(cell):
    """Every finger of every device, source on the left for even finger numbers."""
    out = []
    for dev in cell.devices:
        role = cell.roles[dev.role]
        for k in range(role["nf"]):
            left, right = (dev.s, dev.d) if k % 2 == 0 else (dev.d, dev.s)
            out.append(Finger(dev.name, "n" if dev.type == "nmos" else "p", dev.g, left, right,
                              role["w"], k))
    return out


def slots(cell, placement):
    """Gate and diffusion slots of a placement {row: {odd col: Finger}}."""
    by = {}
    for row, cols in placement.items():
        for col, f in sorted(cols.items()):
            by[(row, col)] = Slot("gate", f.g, row, col, f.width, f.device)
            for dcol, net in ((col - 1, f.left), (col + 1, f.right)):
                s = by.get((row, dcol))
                if s is None:
                    by[(row, dcol)] = Slot("diff", net, row, dcol, f.width)
                elif s.net != net:
                    raise CellError(f"{cell.name}: placement puts nets {s.net} and {net} on "
                                    f"one diffusion ({row} row, column {dcol})")
                else:
                    s.width = max(s.width, f.width)
    return [by[k] for k in sorted(by, key=lambda k: (k[0], k[1]))]


# --- the search ------------------------------------------------------------------------

def _items(cell):
    """N/P pairs with one gate net (in device order), then the fingers left single. In a
    mirrored cell the left half's fingers only, paired where their images pair too."""
    fs = fingers(cell)
    if cell.mirror:
        left = {a for a, _ in cell.mirror}
        fs = [f for f in fs if f.device in left]
    ns = [f for f in fs if f.row == "n"]
    ps = [f for f in fs if f.row == "p"]
    items, used = [], set()
    for f in ns:
        mate = next((i for i, p in enumerate(ps) if i not in used and p.g == f.g
                     and _images_pair(cell, f.device, p.device)), None)
        if mate is None:
            items.append((f, None))
        else:
            used.add(mate)
            items.append((f, ps[mate]))
    items += [(None, p) for i, p in enumerate(ps) if i not in used]
    return items


def _images_pair(cell, n_device, p_device):
    """In a mirrored cell, an N and a P finger of one gate net share a column only where
    their pair devices share a gate net too (else the right half could not)."""
    if not cell.mirror:
        return True
    pair = dict(cell.mirror)
    return cell.device(pair[n_device]).g == cell.device(pair[p_device]).g


def lay(items):
    """Columns of a sequence of items: each row's fingers in item order, side by side where
    they share a diffusion net, one empty column apart where they do not; a pair takes
    the same column in both rows. Returns {row: {col: Finger}}."""
    placed = {"n": {}, "p": {}}
    last = {"n": None, "p": None}          # (col, finger, chain start?)
    for item in items:
        want = {}
        for row, f in zip(("n", "p"), item):
            if f is None:
                continue
            prev = last[row]
            if prev is None:
                want[row] = 1
                continue
            pcol, pf, start = prev
            if f.left == pf.right or f.right == pf.right:
                want[row] = pcol + 2
            elif start and (f.left == pf.left or f.right == pf.left):
                want[row] = pcol + 2                 # flip the chain's lone first finger
            else:
                want[row] = pcol + 4
        col = max(want.values())
        for row, f in zip(("n", "p"), item):
            if f is None:
                continue
            prev = last[row]
            if prev is not None and col == prev[0] + 2:
                pcol, pf, start = prev
                if pf.right not in (f.left, f.right):
                    pf = pf.flipped()
                    placed[row][pcol] = pf
                f = f if f.left == pf.right else f.flipped()
                last[row] = (col, f, False)
            else:
                last[row] = (col, f, True)
            placed[row][col] = f
    return placed


def mirror(cell, placed):
    """The whole cell of a mirrored topology from its left half {row: {col: Finger}}: each
    finger's image (the same finger of the pair device, its diffusion nets the images of
    the left finger's, turned round) at column 2A - col. A: the axis column, as far left
    as the rows allow (a shared diffusion on the axis where a row's outer net is its own
    image, else one empty column between the halves)."""
    if not cell.mirror:
        return placed
    pair = {a: b for a, b in cell.mirror}
    by = {(f.device, f.index): f for f in fingers(cell)}
    axis = 0
    for row, cols in placed.items():
        if not cols:
            continue
        end = max(cols)
        outer = cols[end].right
        axis = max(axis, end + (1 if cell.net_image(outer) == outer else 2))
    out = {row: dict(cols) for row, cols in placed.items()}
    for row, cols in placed.items():
        for col, f in cols.items():
            g = by[(pair[f.device], f.index)]
            want = cell.net_image(f.right)
            out[row][2 * axis - col] = g if g.left == want else g.flipped()
    return out


def cost(cell, placed, critical):
    """Width, weighted net spans and a routing-congestion penalty, in columns."""
    ncols = max(c for cols in placed.values() for c in cols) + 2
    terms = {}
    count = {}
    for row, cols in placed.items():
        for col, f in cols.items():
            terms.setdefault(f.g, set()).add(col)
            for dcol, net in ((col - 1, f.left), (col + 1, f.right)):
                count.setdefault((row, dcol, net), 0)
                count[(row, dcol, net)] += 1
    diff_uses = {}
    for (row, dcol, net) in count:
        diff_uses.setdefault(net, []).append(dcol)
    ports = set(cell.ports)
    for net, cols in diff_uses.items():
        if net in RAILS:
            continue
        if len(cols) > 1 or net in ports or net in terms:
            terms.setdefault(net, set()).update(cols)
    total = WIDTH_WEIGHT * ncols
    crossing = [0] * (ncols + 1)
    gates = {f.g for cols in placed.values() for f in cols.values()}
    for net, cols in terms.items():
        if net in RAILS:
            continue
        lo, hi = min(cols), max(cols)
        series = net not in gates and net not in ports
        weight = (critical[net] if net in critical else
                  (DYNAMIC_SERIES_WEIGHT if cell.dynamic else SERIES_WEIGHT) if series else 1.0)
        total += weight * (hi - lo)
        if hi > lo:
            for c in range(lo, hi + 1):
                crossing[c] += 1
    total += 50.0 * sum(max(0, n - TRACK_LIMIT) for n in crossing)
    # a critical gate net whose N and P gates do not share a column crosses the ring gap
    # twice (two poly contacts, a Metal1 stub each side and a Metal2 jog): SPLIT_COLUMNS
    # columns of its span each time (cells with dynamic nodes, where the weights above
    # would otherwise trade it for a shared inner node)
    if cell.dynamic:
        for net, short in split_gates(placed).items():
            if net in critical:
                total += SPLIT_COLUMNS * critical[net] * short
    # A mirrored cell: a net and its image should span alike (where the wiring is twisted
    # their terminals are not images of one another, and only the order can even them).
    for a, b in cell.mirror_nets:
        spans = [max(terms[n]) - min(terms[n]) if n in terms else 0 for n in (a, b)]
        total += MIRROR_WEIGHT * abs(spans[0] - spans[1])
    if cell.mirror:
        total += 50.0 * _latchup_excess(cell, placed, ncols)
        # An N and a P gate of different nets in one column: each gate's Metal1 must
        # reach its track past the other's pad, which often leaves it none.
        total += 20.0 * sum(1 for c, f in placed["n"].items()
                            if c in placed["p"] and placed["p"][c].g != f.g)
    return total


def _latchup_excess(cell, placed, ncols):
    """Columns by which the PMOS diffusions leave the ntap ring's bar in the ring gap
    too far from a contact (the kit's LU.d: at most 6 um of tie Activ beyond a Cont; the
    bar meets the PMOS Activ, so their contacts count, and the ring's rail contacts reach
    it round the cell's sides): each PMOS diffusion column covers LU_REACH um either
    side, the cell edges LU_EDGE um. Applied in mirrored cells only: the placements of
    the other cells, none of which comes near it, stay as they were."""
    from .layout_route import column_pitch
    pitch = column_pitch(cell)
    cols = sorted({c + d for c in placed["p"] for d in (-1, 1)})
    if not cols:
        return 0.0
    reach, edge = LU_REACH / pitch, LU_EDGE / pitch
    gaps = [cols[0] - edge - reach] + [b - a - 2 * reach for a, b in zip(cols, cols[1:])]
    gaps.append((ncols - 1 - cols[-1]) - edge - reach)
    return sum(max(0.0, g) for g in gaps)


def _anneal(cell, items, critical, seed, steps, ordered=False):
    rng = random.Random(seed)
    cur = list(items)
    if not ordered:
        rng.shuffle(cur)
    cur_cost = cost(cell, mirror(cell, lay(cur)), critical)
    best, best_cost = list(cur), cur_cost
    t0, t1 = 8.0 * T_SCALE, 0.05
    n = len(cur)
    for step in range(steps):
        t = t0 * (t1 / t0) ** (step / steps)
        new = list(cur)
        move = rng.random()
        i, j = sorted(rng.sample(range(n), 2)) if n > 1 else (0, 0)
        if move < 0.35:
            new[i], new[j] = new[j], new[i]
        elif move < 0.65:
            new.insert(j, new.pop(i))
        elif move < 0.85:
            new[i:j + 1] = reversed(new[i:j + 1])
        else:
            new = _split_or_join(cell, new, rng)
        c = cost(cell, mirror(cell, lay(new)), critical)
        if c <= cur_cost or rng.random() < math.exp((cur_cost - c) / t):
            cur, cur_cost = new, c
            if c < best_cost:
                best, best_cost = list(new), c
    return best_cost, best


def _split_or_join(cell, items, rng):
    """Split an N/P pair into two single fingers, or join two singles with one gate net."""
    pairs = [i for i, (a, b) in enumerate(items) if a and b]
    singles = {}
    for i, (a, b) in enumerate(items):
        if not (a and b):
            f = a or b
            singles.setdefault(f.g, {"n": [], "p": []})[f.row].append(i)
    joinable = [(v["n"][0], v["p"][0]) for v in singles.values() if v["n"] and v["p"]
                and _images_pair(cell, items[v["n"][0]][0].device, items[v["p"][0]][1].device)]
    new = list(items)
    if joinable and (not pairs or rng.random() < 0.5):
        i, j = rng.choice(joinable)
        new[i] = (items[i][0], items[j][1])
        del new[j]
    elif pairs:
        i = rng.choice(pairs)
        a, b = items[i]
        new[i] = (a, None)
        new.insert(rng.randrange(len(new) + 1), (None, b))
    return new


STEP_CAP = 20000            # anneal steps of a cell at most ...
STEP_WORK = 400000          # ... and at most this / items (time)


def _steps(n):
    return min(STEP_CAP, 1500 + 100 * n ** 2, STEP_WORK // n)


def truncated(cell):
    """The anneal of this cell is cut by the time cap (STEP_WORK / items < STEP_CAP)."""
    n = len(_items(cell)) if cell.devices else 0
    return n > 1 and STEP_WORK // n < STEP_CAP


def candidates(cell, seeds=None, ordered=False):
    """Placements {row: {col: Finger}}, best first (one per seed, distinct; seeds: the
    cell's own by default). The search starts from a shuffled order, or (ordered) from the
    topology's device order, which keeps a large cell's blocks (its flip-flops, its gates)
    together from the start (layout.plan() tries both; the ordered start first where the
    anneal is truncated: a random start of 57 items is not annealed far enough in 7000
    steps, apc_static23)."""
    if not cell.devices:
        return []
    items = _items(cell)
    # Each critical net weighs CRITICAL_WEIGHT (up to three nets; beyond, they share
    # 100), times 2 for the first listed down to just above 1 for the last.
    n = len(cell.critical or ())
    base = CRITICAL_WEIGHT if n <= 3 else 100.0 / n
    critical = {net: base * (1 + (n - i) / n) for i, net in enumerate(cell.critical or ())}
    if len(items) == 1:
        return [mirror(cell, lay(items))]
    steps = _steps(len(items))
    seeds = seeds or (DYNAMIC_SEEDS if cell.dynamic else SEEDS)
    found = sorted((_anneal(cell, items, critical, seed, steps, ordered) + (seed,) for seed in seeds),
                   key=lambda r: (r[0], r[2]))
    out, seen = [], set()
    for _, its, _ in found:
        placed = mirror(cell, lay(its))
        key = tuple(sorted((r, c, f.device, f.left) for r, cols in placed.items() for c, f in cols.items()))
        if key not in seen:
            seen.add(key)
            out.append(placed)
    return out


def split_gates(placed):
    """Gate nets with N and P fingers that could share columns but do not: for each net,
    the number of its N/P gate fingers short of min(#N, #P) in shared columns."""
    out = {}
    nets = {f.g for cols in placed.values() for f in cols.values()}
    for net in sorted(nets):
        n = {c for c, f in placed["n"].items() if f.g == net}
        p = {c for c, f in placed["p"].items() if f.g == net}
        short = min(len(n), len(p)) - len(n & p)
        if short > 0:
            out[net] = short
    return out


def activ_breaks(placed):
    """Per row, the number of places where the Activ is broken between two fingers."""
    out = {}
    for row, cols in placed.items():
        cs = sorted(cols)
        out[row] = sum(1 for a, b in zip(cs, cs[1:]) if b != a + 2)
    return out


def wired_inner_nodes(cell, placed):
    """Stack inner nodes (nets on diffusions only: no gate, no port, no rail) on more
    diffusions than their terminals need (two finger sides share one diffusion, so t
    terminals need ceil(t / 2)): {net: (diffusions, needed)}. In a cell with dynamic
    nodes such a net is a wire whose C charge-shares with a held node."""
    gates = {f.g for cols in placed.values() for f in cols.values()}
    where, ends = {}, {}
    for row, cols in placed.items():
        for col, f in cols.items():
            for dcol, net in ((col - 1, f.left), (col + 1, f.right)):
                where.setdefault(net, set()).add((row, dcol))
                ends[net] = ends.get(net, 0) + 1
    return {net: (len(at), math.ceil(ends[net] / 2)) for net, at in sorted(where.items())
            if net not in gates and net not in cell.ports and net not in RAILS
            and len(at) > math.ceil(ends[net] / 2)}
