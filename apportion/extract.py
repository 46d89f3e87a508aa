"""Parasitic extraction: build/gds/<cell>.gds -> Magic -> build/pex/<cell>.spice.

Magic reads the finished GDS with the kit's magicrc and extracts devices and parasitic
capacitance (`extract all`, `ext2spice lvs`, `ext2spice cthresh 0`, top cell as a
subcircuit with its ports). Transistors come out as X-cards `sg13_lv_nmos` /
`sg13_lv_pmos` (pins d g s b) with w, l, ad, as, pd, ps per finger: the kit's ngspice
models define exactly these subcircuits, so the netlist simulates as it is.

Bulk nodes. Magic's tech file extracts the ptap/ntap rings as plain substrate/well
contacts, not as devices: in a ringed cell the NMOS bulk *is* VSS and the PMOS bulk *is*
VDD in the netlist. A tapless cell (and a fill cell) has no tie, so Magic leaves the
substrate node `sub` and the NWell node `w_<x>_<y>#` floating inside the subcircuit. We
make them ports, renamed VPW (p-substrate, the NMOS bulk) and VNW (NWell, the PMOS bulk):
the characterization decks tie VPW to VSS and VNW to VDD, as the neighbouring apc_tap
cell does in a row. check_netlist() refuses any bulk that is neither the rail nor one
of these ports.

The files under build/pex/ are outputs, never committed.
"""
import os
import re
import subprocess
import tempfile
from collections import Counter
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from .build import BUILD, MAGICRC, gds_path
from .cells import library
from .template import snap

BULK_PORTS = {"nmos": ("VSS", "VPW"), "pmos": ("VDD", "VNW")}
MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}

MAGIC_SCRIPT = """\
# Written by apportion.extract: parasitic extraction of {cell}
gds read {gds}
load {cell}
select top cell
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice subcircuit top on
ext2spice hierarchy off
ext2spice -o {spice}
quit -noprompt
"""


class ExtractError(RuntimeError):
    """Magic failed, or the extracted netlist does not match the cell record."""


@dataclass
class Mos:
    name: str
    d: str
    g: str
    s: str
    b: str
    model: str
    w: float          # um, one finger
    l: float          # um


@dataclass
class Netlist:
    cell: str
    ports: list                      # subcircuit port order
    devices: list = field(default_factory=list)
    caps: list = field(default_factory=list)   # (a, b, farad)


def _si(text):
    """A SPICE number with an optional scale suffix -> float (SI)."""
    m = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", text)
    scale = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    return float(m.group(1)) * scale[m.group(2).lower()[:1]]


def parse_netlist(text):
    """The one subcircuit of an extracted netlist as a Netlist record (units: um, F)."""
    net = None
    for line in text.splitlines():
        tok = line.split("$")[0].split()
        if not tok or tok[0].startswith("*"):
            continue
        if tok[0].lower() == ".subckt":
            net = Netlist(cell=tok[1], ports=tok[2:])
        elif tok[0][0] in "Xx":
            params = dict(t.split("=", 1) for t in tok if "=" in t)
            pos = [t for t in tok[1:] if "=" not in t]
            d, g, s, b, model = pos[:5]
            net.devices.append(Mos(tok[0], d, g, s, b, model, round(_si(params["w"]) * 1e6, 4),
                                   round(_si(params["l"]) * 1e6, 4)))
        elif tok[0][0] in "Cc":
            net.caps.append((tok[1], tok[2], _si(tok[3])))
    if net is None:
        raise ExtractError("no .subckt in the extracted netlist")
    return net


def _bulk_renames(net):
    """Floating substrate / NWell nodes Magic leaves inside the subcircuit -> VPW / VNW."""
    renames = {}
    for m in net.devices:
        kind = MODELS.get(m.model)
        if kind and m.b not in net.ports:
            renames[m.b] = BULK_PORTS[kind][1]
    nodes = {n for a, b, _ in net.caps for n in (a, b)}
    for n in sorted(nodes - set(net.ports)):
        if n == "sub":
            renames.setdefault(n, "VPW")
        elif n.startswith("w_"):
            renames.setdefault(n, "VNW")
    return renames


def finish_netlist(text, cell, source=None):
    """Magic's netlist in a canonical form: floating bulks made ports VPW/VNW (see the
    module doc); devices and capacitors sorted and renumbered, each capacitor's nodes in
    name order. Magic writes the capacitors in hash order, which changes from run to
    run; sorted, the same GDS gives the same bytes. `source`: the GDS named in the
    header (default build/gds/<cell>.gds)."""
    net = parse_netlist(text)
    renames = _bulk_renames(net)
    head = [f"* {cell}: extracted by Magic from {source or f'build/gds/{cell}.gds'} (apportion.extract);",
            "* devices and parasitic capacitance (cthresh 0). Generated: do not edit."]
    if renames:
        head += ["* Floating substrate/NWell nodes renamed VPW/VNW and made ports: tie VPW to",
                 "* VSS and VNW to VDD (as a neighbouring apc_tap does)."]
    else:
        head += ["* Bulks are VSS/VDD directly: the rings are plain substrate/well ties."]
    subckt, devices, caps = None, [], []
    for line in text.splitlines():
        tok = line.split("$")[0].split()
        if not tok or tok[0].startswith("*"):
            continue
        if tok[0].lower() == ".subckt":
            subckt = " ".join(tok + sorted(set(renames.values())))
        elif tok[0][0] in "Xx":
            devices.append([renames.get(t, t) for t in tok[1:]])
        elif tok[0][0] in "Cc":
            a, b = sorted(renames.get(t, t) for t in tok[1:3])
            caps.append((a, b, tok[3]))
    body = [f"X{i} " + " ".join(d) for i, d in enumerate(sorted(devices))]
    body += [f"C{i} {a} {b} {v}" for i, (a, b, v) in enumerate(sorted(caps))]
    return "\n".join(head + [subckt] + body + [".ends"]) + "\n"


def check_netlist(net, cell):
    """Problems (a list of strings, empty when right) of an extracted netlist against the
    cell record: port names, and per (type, gate net, finger width) the finger count;
    every bulk on its rail or on VPW/VNW."""
    cell_name = cell.name
    problems = []
    want_ports = set(cell.ports)
    got = set(net.ports) - {"VPW", "VNW"}
    if got != want_ports:
        problems.append(f"ports {sorted(got)} != {sorted(want_ports)}")
    if net.cell != cell_name:
        problems.append(f"subcircuit '{net.cell}' != '{cell_name}'")
    ports = set(cell.ports)

    def gate_key(g):
        return g if g in ports else "internal"

    want = Counter()
    for d in cell.devices:
        role = cell.roles[d.role]
        want[(d.type, gate_key(d.g), snap(role["w"]))] += role["nf"]
    have = Counter()
    for m in net.devices:
        kind = MODELS.get(m.model)
        if kind is None:
            problems.append(f"{m.name}: model {m.model} is not sg13_lv_nmos/pmos")
            continue
        have[(kind, gate_key(m.g), snap(m.w))] += 1
        if m.b not in BULK_PORTS[kind]:
            problems.append(f"{m.name}: bulk {m.b} is neither {' nor '.join(BULK_PORTS[kind])}")
        if abs(m.l - 0.13) > 1e-6:
            problems.append(f"{m.name}: l={m.l} um, not 0.13")
    for key in sorted(set(want) | set(have)):
        if want[key] != have[key]:
            problems.append(f"{key[0]} gate {key[1]} w={key[2]} um: {have[key]} fingers "
                            f"extracted, {want[key]} in the cell record")
    return problems


def run_magic(gds, name, tmp):
    """Magic's raw netlist (MAGIC_SCRIPT) of cell `name` of the GDS file `gds`, run in
    the folder `tmp`. Raises ExtractError when Magic fails."""
    tcl = Path(tmp) / f"{name}.tcl"
    tcl.write_text(MAGIC_SCRIPT.format(cell=name, gds=gds, spice=f"{name}.spice"))
    run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), tcl.name],
                         cwd=tmp, capture_output=True, text=True, timeout=300)
    raw = Path(tmp) / f"{name}.spice"
    if run.returncode != 0 or not raw.exists():
        raise ExtractError(f"{name}: Magic extraction failed\n{run.stdout[-2000:]}\n"
                           f"{run.stderr[-2000:]}")
    return raw.read_text()


def extract_cell(cell, build_dir=BUILD):
    """Extract build_dir/gds/<name>.gds into build_dir/pex/<name>.spice; returns the path.

    Raises ExtractError when Magic fails or the netlist does not match the cell record."""
    name = cell.name
    build_dir = Path(build_dir)
    gds = gds_path(cell, build_dir).resolve()
    out_dir = build_dir / "pex"
    out_dir.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory(prefix=f"{name}.pex.", dir=out_dir) as tmp:
        text = finish_netlist(run_magic(gds, name, tmp), name,
                              source=f"build/macro/{name}/{name}.gds" if cell.macro else None)
        problems = check_netlist(parse_netlist(text), cell)
        if problems:
            raise ExtractError(f"{name}: extracted netlist is wrong: " + "; ".join(problems))
        final = Path(tmp) / "final.spice"
        final.write_text(text)
        os.replace(final, out_dir / f"{name}.spice")
    return out_dir / f"{name}.spice"


def extract_all(build_dir=BUILD, cells=None):
    """Extract every cell record (in parallel); returns {cell name: path}."""
    cells = cells or library()
    with ProcessPoolExecutor(len(os.sched_getaffinity(0))) as pool:
        return dict(zip((c.name for c in cells),
                        pool.map(extract_cell, cells, [build_dir] * len(cells))))


def read_netlist(name, build_dir=BUILD):
    return parse_netlist((Path(build_dir) / "pex" / f"{name}.spice").read_text())


from .kit import STDCELL_GDS as KIT_GDS, STDCELL_SPICE as KIT_SPICE  # noqa: E402


def kit_schematic(name):
    """(ports, Counter of device types) of a kit cell in the kit's own spice netlist."""
    text = KIT_SPICE.read_text()
    m = re.search(rf"^\.subckt {re.escape(name)} (.*?)$(.*?)^\.ends", text, re.M | re.S | re.I)
    if not m:
        raise ExtractError(f"{name}: not in {KIT_SPICE}")
    kinds = Counter(MODELS[t] for t in re.findall(r"\b(sg13_lv_[np]mos)\b", m.group(2)))
    return m.group(1).split(), kinds


def extract_kit_cell(name, build_dir=BUILD):
    """A kit cell extracted from the kit's own GDS exactly as ours are (same Magic
    script: devices and parasitic C) into build_dir/pex/kit/<name>.spice, for side-by-side
    benches only: it is read, never placed in our library. Checked against the kit's
    spice netlist: the same ports and the same number of devices of each type."""
    out_dir = Path(build_dir) / "pex" / "kit"
    out_dir.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory(prefix=f"{name}.pex.", dir=out_dir) as tmp:
        (Path(tmp) / "x.tcl").write_text(MAGIC_SCRIPT.format(cell=name, gds=KIT_GDS,
                                                              spice=f"{name}.spice"))
        run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), "x.tcl"],
                             cwd=tmp, capture_output=True, text=True, timeout=300)
        raw = Path(tmp) / f"{name}.spice"
        if run.returncode != 0 or not raw.exists():
            raise ExtractError(f"{name}: Magic extraction failed\n{run.stdout[-2000:]}")
        text = finish_netlist(raw.read_text(), name).replace(
            f"from build/gds/{name}.gds", f"from the kit's {KIT_GDS.name}")
        net = parse_netlist(text)
        ports, kinds = kit_schematic(name)
        have = Counter(MODELS.get(m.model) for m in net.devices)
        if sorted(net.ports) != sorted(ports) or have != kinds:
            raise ExtractError(f"{name}: extracted ports {net.ports} devices {dict(have)}; "
                               f"kit spice {ports} {dict(kinds)}")
        final = Path(tmp) / "final.spice"
        final.write_text(text)
        os.replace(final, out_dir / f"{name}.spice")
    return out_dir / f"{name}.spice"
