"""No planted fault lives in the product: the faults the checks must catch (the swapped
divider chain, the swapped I/Q clocks, the unheld sequential gap) are the tests' own
patches and damaged copies (tests/faults/), applied to copies of generated decks. Here
every Python file of apportion/ is scanned for a switch that would plant one: a `swap`
field or argument, a held/unheld toggle (`HOLD is None`), a field or argument that turns
a damage on, a patch field or argument, a path to the tests' faults (the product neither
reads nor runs them: the tests apply them, tests/faults/__init__.py). The scan's patterns
are checked against the switches they replaced."""
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PATTERNS = {
    "a swap field": r"^\s*(swap|swapped)\s*:\s*bool\b",
    "a swap argument": r"\b(swap|swapped)\s*=\s*(True|False|\w+\.swap)\b",
    "a swap attribute read": r"\.(swap|swapped)\b",
    "a HOLD None path": r"\bHOLD\s+is\s+(not\s+)?None\b|\bHOLD\s*=\s*None\b",
    "a damage switch": r"^\s*(damaged?|fault|broken|planted)\s*:\s*bool\b|\b(damaged?|broken|planted)\s*=\s*True\b",
    "a patch field": r"^\s*patch\s*:\s*str\b",
    "a patch argument or attribute": r"\bpatch\s*=|\.patch\b|\bpatched\(",
    "a path to the tests' faults": r"tests[\"'/ ,]+faults|\bFAULTS\b|\w\.sub[\"']",
}
# what the switches looked like before they became tests' patches (a930431)
REMOVED = ["    swap: bool = False  # chain: cell 1's P and MODIN swapped",
           "        if bench.swap:", "    return Bench(\"chain\", cell, 1, 1, 0, swap=True)",
           "    jobs += [Job.of(cell, c, f, swap=True, netlist=netlist) for c, f in PROOF.items()]",
           "        held = b[\"levels\"][key] if HOLD is not None else {}",
           "HOLD = None",
           # ... and the patch fields that stood in for them until b539a21
           'FAULTS = REPO / "tests" / "faults"          # the planted faults: patch files the tests own',
           '    patch: str = ""     # a planted fault: a patch file (tests/faults/) applied to a copy',
           "    return patched(text, bench.patch) if bench.patch else text",
           "    jobs += [Job.of(cell, c, f, patch=str(CLOCK_SWAP), netlist=netlist)",
           'CLOCK_SWAP = FAULTS / "iq_clock_swap.sub"    # the planted fault of the report and the tests']


def _hits(text):
    return [(name, n, line) for n, line in enumerate(text.splitlines(), 1)
            for name, p in PATTERNS.items() if re.search(p, line)]


def test_patterns_catch_the_removed_switches():
    for line in REMOVED:
        assert _hits(line), line


def test_no_fault_switch_in_the_product():
    files = sorted((ROOT / "apportion").rglob("*.py"))
    assert len(files) > 20, files            # the scan ran over the package
    found = [(str(f.relative_to(ROOT)), n, name, line.strip()) for f in files
             for name, n, line in _hits(f.read_text())]
    assert found == [], found


def test_every_planted_fault_says_so():
    """Each file under tests/faults/ but the package's own says in its first line that it
    is a deliberate test bug."""
    faults = [f for f in (ROOT / "tests" / "faults").iterdir()
              if f.is_file() and f.name != "__init__.py" and f.suffix in (".sub", ".py")]
    assert len(faults) >= 3, faults
    for f in faults:
        assert f.read_text().startswith("# Deliberate test bug"), f
