"""No planted fault lives in the product: the faults the checks must catch (the swapped
divider chain, the swapped I/Q clocks, the unheld sequential gap) are the tests' own
patches and damaged copies (tests/faults/), applied to copies of generated decks. Here
every Python file of apportion/ is scanned for a switch that would plant one: a `swap`
field or argument, a held/unheld toggle (`HOLD is None`), a field or argument that turns
a damage on. The scan's patterns are checked against the switches they replaced."""
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PATTERNS = {
    "a swap field": r"^\s*(swap|swapped)\s*:\s*bool\b",
    "a swap argument": r"\b(swap|swapped)\s*=\s*(True|False|\w+\.swap)\b",
    "a swap attribute read": r"\.(swap|swapped)\b",
    "a HOLD None path": r"\bHOLD\s+is\s+(not\s+)?None\b|\bHOLD\s*=\s*None\b",
    "a damage switch": r"^\s*(damaged?|fault|broken|planted)\s*:\s*bool\b|\b(damaged?|broken|planted)\s*=\s*True\b",
}
# what the switches looked like before they became tests' patches (a930431)
REMOVED = ["    swap: bool = False  # chain: cell 1's P and MODIN swapped",
           "        if bench.swap:", "    return Bench(\"chain\", cell, 1, 1, 0, swap=True)",
           "    jobs += [Job.of(cell, c, f, swap=True, netlist=netlist) for c, f in PROOF.items()]",
           "        held = b[\"levels\"][key] if HOLD is not None else {}",
           "HOLD = None"]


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
