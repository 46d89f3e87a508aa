"""Planted faults: deliberate test bugs, each applied by a test (or a design script's
proof) to a copy of a generated deck, never to the product. The product (apportion/)
knows nothing of them: no field, argument or path of it names a fault.

- chain_p_modin_swap.sub: P and MODIN exchanged on cell 1 of the divider chain's deck
  (swapped_chain: a FaultBench run under patching(divider)).
- iq_clock_swap.sub: CLK and CLKB exchanged at the I/Q divider's pins (fault_job; its
  runs go through simulate_iq).
- seq_unheld_gap.py: the clocked decks' gap does not hold the cell's floating nets.

How a patch reaches a deck: patching(module) is the module's `deck` function wrapped so
that a bench or job carrying a `patch` (only FaultBench and FaultJob, made here, do) gets
its deck text patched on the way to ngspice; every other deck passes through unchanged.

A patch file: '#' comment lines (its first line says it is a deliberate test bug), then
  label: <text>                   what the bench's name says of the fault
  exchange: <instance> <a> <b>    on the deck's card of <instance>, nodes a and b
                                  exchanged (each must occur there once); on a Verilog
                                  netlist (apply_verilog_patch), the nets of pins a and b
                                  of the instance exchanged
  open: <instance> <pin>          Verilog only: the pin moved to a net of its own
  gates: <a> <b>                  an extracted (flat) netlist only (apply_gates_patch):
                                  on every MOS card, a gate on node a put on b and one on
                                  b put on a (at least one of each)
Anything else is an error (PatchError): a fault run that cannot be made is an error,
never a run that fails and reads as the fault caught.

- mmd_p_modin_swap.sub: P and MODIN exchanged on stage 2 of the multi-modulus divider's
  netlist (apply_verilog_patch on a copy of flow/designs/apc_mmd/apc_mmd.v).
- mmd_open_clk.sub: stage 2's CLK cut from stage 1's OUT in a copy of the routed netlist.
- mmd_pex_p_modin_swap.sub: P and MODIN exchanged on stage 2 of the extracted divider's
  flat netlist (apply_gates_patch; run_patched_proof runs the proof on it).
"""
import contextlib
import dataclasses
import functools
from pathlib import Path

from apportion.characterize import divider, iq

HERE = Path(__file__).resolve().parent
CHAIN_SWAP = HERE / "chain_p_modin_swap.sub"
CLOCK_SWAP = HERE / "iq_clock_swap.sub"
MMD_SWAP = HERE / "mmd_p_modin_swap.sub"
MMD_OPEN_CLK = HERE / "mmd_open_clk.sub"
MMD_PEX_SWAP = HERE / "mmd_pex_p_modin_swap.sub"


class PatchError(Exception):
    """A patch file does not apply to the deck it is meant for (no such card, a node not
    there once), or cannot be read."""


@functools.lru_cache(maxsize=None)
def read_patch(path):
    """(label, ((instance, node a, node b), ...)) of a patch file."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as e:
        raise PatchError(f"{path}: {e}") from None
    if not lines or not lines[0].startswith("# Deliberate test bug"):
        raise PatchError(f"{path}: the first line must say '# Deliberate test bug: ...'")
    label, moves = None, []
    for n, line in enumerate(lines, 1):
        if not line.strip() or line.startswith("#"):
            continue
        key, _, value = line.partition(":")
        words = value.split()
        if key == "label" and value.strip():
            label = value.strip()
        elif key == "exchange" and len(words) == 3:
            moves.append(tuple(words))
        elif key == "open" and len(words) == 2:
            moves.append((words[0], words[1], None))
        elif key == "gates" and len(words) == 2:
            moves.append(("*gates*", words[0], words[1]))
        else:
            raise PatchError(f"{path} line {n}: cannot read {line!r}")
    if label is None or not moves:
        raise PatchError(f"{path}: needs a label and at least one exchange")
    return label, tuple(moves)


def apply_patch(text, path):
    """A copy of the deck `text` with the patch file `path` applied. Raises PatchError
    when the card it names is not in the deck exactly once or a node is not on it once."""
    _, moves = read_patch(str(path))
    lines = text.split("\n")
    for inst, a, b in moves:
        if b is None:
            raise PatchError(f"{path}: 'open' applies to a Verilog netlist, not to a deck")
        at = [k for k, l in enumerate(lines) if l.split()[:1] and l.split()[0].lower() == inst.lower()]
        if len(at) != 1:
            raise PatchError(f"{path}: {len(at)} cards of {inst} in the deck, want 1")
        words = lines[at[0]].split()
        nodes = words[1:]
        for x in (a, b):
            if [w.lower() for w in nodes].count(x.lower()) != 1:
                raise PatchError(f"{path}: node {x} not once on {lines[at[0]]!r}")
        other = {a.lower(): b, b.lower(): a}
        lines[at[0]] = " ".join([words[0]] + [other.get(w.lower(), w) for w in nodes])
    return "\n".join(lines)


def apply_gates_patch(text, path):
    """A copy of the flat extracted netlist `text` (X-cards d g s b model ...) with the
    patch file's `gates:` exchanges applied to the gate node of every MOS card. Raises
    PatchError when a node is the gate of no card, or the file holds other moves."""
    _, moves = read_patch(str(path))
    lines = text.split("\n")
    for inst, a, b in moves:
        if inst != "*gates*":
            raise PatchError(f"{path}: only 'gates:' applies to an extracted netlist")
        hits = {a: 0, b: 0}
        for k, line in enumerate(lines):
            tok = line.split()
            if len(tok) > 5 and tok[0][0] in "Xx" and tok[5].startswith("sg13_lv_") and tok[2] in hits:
                hits[tok[2]] += 1
                tok[2] = b if tok[2] == a else a
                lines[k] = " ".join(tok)
        if not all(hits.values()):
            raise PatchError(f"{path}: gates on {a}: {hits[a]}, on {b}: {hits[b]}; want both")
    return "\n".join(lines)


def run_patched_proof(job_and_patch):
    """apportion.mmd_proof.run_proof on a copy of the job's extracted netlist with the
    patch applied (a job function for run_jobs: one (job, patch path) tuple)."""
    from pathlib import Path as _Path
    from apportion import mmd_proof
    job, patch = job_and_patch
    if patch is None:
        return mmd_proof.run_proof(job)
    text = _Path(job.netlist or mmd_proof.netlist_path(job.build_dir)).read_text()
    return mmd_proof.run_proof(job, text=apply_gates_patch(text, patch))


def apply_verilog_patch(text, path):
    """A copy of the structural Verilog `text` with the patch file `path` applied: on the
    instance statement named (once in the text), the nets of two pins exchanged, or one
    pin moved to a net of its own (<instance>_<pin>_open, declared as a wire). Raises
    PatchError when the instance or a pin is not there once."""
    import re
    _, moves = read_patch(str(path))
    for inst, a, b in moves:
        stmts = list(re.finditer(rf"\b(apc_\w+)\s+\\?{re.escape(inst)}\s*\((.*?)\)\s*;", text, re.S))
        if len(stmts) != 1:
            raise PatchError(f"{path}: {len(stmts)} instances {inst} in the netlist, want 1")
        m = stmts[0]
        conns = m.group(2)
        pins = dict(re.findall(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)", conns))
        for pin in (a, b) if b else (a,):
            if len(re.findall(rf"\.{pin}\s*\(", conns)) != 1:
                raise PatchError(f"{path}: pin {pin} not once on instance {inst}")
        new_net = {a: pins[b], b: pins[a]} if b else {a: f"{inst}_{a}_open"}
        conns = re.sub(r"\.(\w+)(\s*)\(\s*([^()]*?)\s*\)",
                       lambda c: f".{c.group(1)}{c.group(2)}({new_net.get(c.group(1), c.group(3))})",
                       conns)
        stmt = m.group(0).replace(m.group(2), conns, 1)
        if not b:
            stmt = f"wire {inst}_{a}_open;\n  " + stmt
        text = text[:m.start()] + stmt + text[m.end():]
    return text


@dataclasses.dataclass(frozen=True)
class FaultBench(divider.Bench):
    """A divider bench whose deck gets the patch file `patch` (under patching(divider));
    its name says which fault, so its runs never read as the product's bench."""
    patch: str = ""

    @property
    def name(self):
        return f"{super().name} ({read_patch(self.patch)[0]})"


@dataclasses.dataclass(frozen=True)
class FaultJob(iq.Job):
    """An I/Q job whose deck gets the patch file `patch` (runs through simulate_iq)."""
    patch: str = ""


def swapped_chain(cell="apc_tspc23", **kw):
    """The fault: P0 = 1, P1 = 0 (ratio 5) with cell 1's P and MODIN swapped: cell 1 then
    has MODIN = 0 and never pulses MODOUT, so cell 0 never swallows: ratio 4."""
    return FaultBench("chain", cell, 1, 1, 0, patch=str(CHAIN_SWAP), **kw)


def fault_job(job, patch=CLOCK_SWAP):
    """The I/Q job `job` with the patch file applied to its deck."""
    fields = {f.name: getattr(job, f.name) for f in dataclasses.fields(iq.Job)}
    return FaultJob(**fields, patch=str(patch))


def _patching_deck(deck):
    @functools.wraps(deck)
    def patched_deck(obj, *args, **kw):
        text = deck(obj, *args, **kw)
        patch = getattr(obj, "patch", "")
        return apply_patch(text, patch) if patch else text
    patched_deck.planted = True
    return patched_deck


@contextlib.contextmanager
def patching(module):
    """Within the block, module.deck (divider or iq) patches the decks of FaultBench and
    FaultJob objects; others pass through unchanged."""
    deck = module.deck
    if getattr(deck, "planted", False):      # inside another such block: patch once only
        yield                                # (a patch applied twice undoes itself)
        return
    module.deck = _patching_deck(deck)
    try:
        yield
    finally:
        module.deck = deck


def simulate_iq(job):
    """iq.simulate(job) with a FaultJob's deck patched: the job function the tests give
    run_jobs, whose worker processes run one job at a time (so the wrapper, in place for
    this call only, meets no other job)."""
    with patching(iq):
        return iq.simulate(job)
