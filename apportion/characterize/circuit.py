"""What every deck of one (cell, corner) shares: the extracted netlist, the instance's
nodes in subcircuit port order, the corner, the index vectors for the cell's drive."""
from pathlib import Path

from ..build import BUILD
from ..extract import read_netlist
from .corners import kit_facts

# Subcircuit port -> deck node. Tapless bulks: VPW on VSS, VNW on VDD.
RAIL_NODES = {"VDD": "vdd", "VSS": "vss", "VPW": "vss", "VNW": "vdd"}


def context(cell, corner, build_dir=BUILD):
    """What the decks of one cell record at one corner share."""
    name = cell.name
    net = read_netlist(name, build_dir)
    kit = kit_facts(corner)
    nodes = [RAIL_NODES.get(p, p.lower()) for p in net.ports]
    drive = cell.drive if cell.drive in kit["indices"] else 1
    slews, loads = kit["indices"][drive]
    return {"cell": name, "record": cell, "netlist": str((Path(build_dir) / "pex" / f"{name}.spice").resolve()),
            "nodes": nodes, "corner": kit, "slews": list(slews), "loads": list(loads),
            "drive": drive, "build_dir": str(build_dir)}
