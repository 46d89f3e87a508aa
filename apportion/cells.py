"""Cell parameter sets (cells/*.yaml) and circuit topologies (topologies/*.yaml).

A cell is one parameter file: its topology, the ring switch, its status and, per
transistor role, the finger width `w` (um) and finger count `nf`. read_cell() reads it
into a Cell record and refuses a bad set with an error that names the cell and the
parameter. Every stage (layout, CDL, extraction, characterization, views) takes that
record; only this module reads the files.

The one cell list is cells/. A record's `status` says how far the cell is:
  ready   drawn and verified: built, checked, characterized and shipped in every view
  draft   circuit, model and sizing exist, the cell is not drawn or not verified yet:
          listed, its model and parameters tested, but not built into the library views

A record with `macro: <design>` is a hard macro: its layout is not the row engine's but
the ORFS flow's on flow/designs/<design> (our row cells placed and routed, apportion/
macro.py); its topology is the flat circuit, the functional reference of the macro's
LVS and extraction. Its widths are those of the cells it places: `roles_from:` names,
per instantiated cell, which of the macro's roles take which of that cell's roles (a list
where the names are the same), so the flat reference follows the cell records and no
width is written twice; `roles:` holds only what is the macro's own. row_library() is the ready row cells (what the engine draws, the
abutment and gap arrays hold, the test block places); library() holds the macros too.
"""
import math
import re
from dataclasses import dataclass
from pathlib import Path

import yaml

from .template import ROOT, template

CELLS_DIR = ROOT / "cells"
TOPOLOGY_DIR = ROOT / "topologies"
PREFIX = "apc_"
STATUSES = ("ready", "draft")
FIELDS = ("name", "topology", "ring", "roles", "sites", "drive", "status", "macro", "roles_from")
# A cell of drive d is characterized on the index vectors of the kit's sg13g2_inv_<d>
# (characterize/corners.kit_facts): these are the drives the kit has an inverter of
# (tests/test_params.py checks them against the kit's Liberty).
DRIVES = (1, 2, 4, 8, 16)
GDS_MAX_NM = 2**31 - 1        # GDS and DEF coordinates are signed 32-bit, at 1 nm (build.DBU)


class CellError(ValueError):
    """A parameter set that cannot become a cell."""


@dataclass(frozen=True)
class Device:
    name: str
    type: str        # nmos | pmos
    role: str
    d: str
    g: str
    s: str


@dataclass(frozen=True)
class Cell:
    name: str
    topology: str
    ring: bool
    roles: dict          # role -> {"w": um, "nf": int}
    sites: int           # fixed width in sites (tap/fill) or 0 = from devices
    ports: dict          # port -> input|output|power|ground
    function: dict
    devices: tuple       # Device records, in file order
    stages: tuple        # ((nmos name, pmos name), ...) left to right
    drive: int = 1
    sequential: str = ""     # what a sequential cell does, in words
    model: str = ""          # Verilog body of a sequential cell (topology `model`)
    timing: str = ""         # its specify lines (topology `timing`)
    dynamic: dict = None     # dynamic net -> CLK edge that reads it (rise | fall)
    state: dict = None       # model state reg -> the net that holds it (topology `state`)
    status: str = "ready"    # ready | draft (see STATUSES)
    critical: tuple = ()     # nets whose wire capacitance the placement keeps smallest
    source: str = ""         # the parameter file it was read from
    macro: str = ""          # a hard macro: the design under flow/designs/ that lays it out
    mirror: tuple = ()       # ((device, its mirror image), ...): drawn mirror-symmetric
    mirror_nets: tuple = ()  # ((net, its mirror image), ...): equal wiring C, checked

    def net_image(self, net):
        """The mirror image of a net (nets no pair names are their own image)."""
        for a, b in self.mirror_nets:
            if net == a:
                return b
            if net == b:
                return a
        return net

    @property
    def signal_ports(self):
        return [p for p, kind in self.ports.items() if kind in ("input", "output")]

    def device(self, name):
        return next(d for d in self.devices if d.name == name)


def all_cells():
    """Every record in cells/ (ready and draft), by name."""
    return [read_cell(p) for p in sorted(CELLS_DIR.glob("*.yaml"))]


def library():
    """The ready cells: what is built, verified and shipped."""
    return [c for c in all_cells() if c.status == "ready"]


def cell_names():
    """Names of the ready cells."""
    return [c.name for c in library()]


def row_library():
    """The ready row cells: drawn by the layout engine on the row template."""
    return [c for c in library() if not c.macro]


def row_cell_names():
    return [c.name for c in row_library()]


def macros():
    """The ready hard macros (cells with `macro: <design>`)."""
    return [c for c in library() if c.macro]


def load_topology(name, near=None, cell=None):
    """topologies/<name>.yaml; a parameter file outside cells/ (a test case) may bring its
    own circuit in a `topologies/` folder beside it. cell: the record asking (named in
    the error)."""
    where = f"{cell}: " if cell else ""
    if not isinstance(name, str) or not re.fullmatch(r"[A-Za-z0-9_]+", name):
        raise CellError(f"{where}topology {name!r} is not a topology name (letters, digits, _)")
    path = TOPOLOGY_DIR / f"{name}.yaml"
    if near is not None and Path(near).resolve() != CELLS_DIR.resolve() \
            and (Path(near) / "topologies" / f"{name}.yaml").exists():
        path = Path(near) / "topologies" / f"{name}.yaml"
    if not path.exists():
        raise CellError(f"{where}unknown topology '{name}' (no {TOPOLOGY_DIR.name}/{name}.yaml)")
    with open(path) as f:
        return yaml.safe_load(f)


def load_cell(name):
    """The record of cells/<name>.yaml."""
    path = CELLS_DIR / f"{name}.yaml"
    if not path.exists():
        raise CellError(f"{name}: no such cell in {CELLS_DIR.name}/")
    return read_cell(path)


def read_cell(path):
    """The record of any parameter file (cells/ or a test case)."""
    path = Path(path)
    try:
        with open(path) as f:
            data = yaml.safe_load(f)
    except yaml.YAMLError as err:
        raise CellError(f"{path.stem}: {path.name} is not valid YAML: {err}") from None
    if not isinstance(data, dict):
        raise CellError(f"{path.stem}: {path.name} is not a mapping of parameters")
    cell = data.get("name", path.stem)
    if cell != path.stem:
        raise CellError(f"{path.name}: name {cell!r} differs from the file name")
    if not cell.startswith(PREFIX):
        raise CellError(f"{cell}: cell names carry the prefix '{PREFIX}'")
    fields = _fields(cell, data)
    status = fields["status"]
    topo = load_topology(fields["topology"], near=path.parent, cell=cell)
    devices = tuple(Device(name=n, **d) for n, d in (topo.get("devices") or {}).items())
    topo_roles = {d.role for d in devices}
    roles = dict(fields["roles"])
    for role, spec in _roles_from(cell, fields["roles_from"]).items():
        if role in roles:
            raise CellError(f"{cell}: role '{role}' has a width of its own and one from roles_from")
        roles[role] = spec
    for role in roles:
        if role not in topo_roles:
            raise CellError(f"{cell}: role '{role}' is not in topology '{data['topology']}'"
                            f" (its roles: {', '.join(sorted(topo_roles)) or 'none'})")
    for role in sorted(topo_roles):
        if role not in roles:
            raise CellError(f"{cell}: role '{role}' has no width")
    clean = {}
    for role, spec in roles.items():
        clean[role] = _check_role(cell, role, spec, _type_of(devices, role))
    stages = tuple(tuple(s) for s in topo.get("stages") or [])
    for n_name, p_name in stages:
        n_role = next(d.role for d in devices if d.name == n_name)
        p_role = next(d.role for d in devices if d.name == p_name)
        if clean[n_role]["nf"] != clean[p_role]["nf"]:
            raise CellError(f"{cell}: roles '{n_role}' and '{p_role}' share gate columns "
                            f"and need the same nf ({clean[n_role]['nf']} != {clean[p_role]['nf']})")
    if "placement" in topo:
        raise CellError(f"{cell}: topology '{data['topology']}' writes a `placement`; the layout "
                        "engine places every cell itself (mark the nets to keep short as `critical:`)")
    dynamic = dict(topo.get("dynamic") or {})
    nets = {n for d in devices for n in (d.d, d.g, d.s)}
    for net, edge in dynamic.items():
        if net not in nets or edge not in ("rise", "fall"):
            raise CellError(f"{cell}: dynamic node {net}: {edge!r} (a net of the topology, "
                            "read at the 'rise' or 'fall' CLK edge)")
    state = dict(topo.get("state") or {})
    for reg, net in state.items():
        if net not in nets:
            raise CellError(f"{cell}: state {reg}: {net!r} is not a net of the topology")
    critical = tuple(topo.get("critical") or ())
    for net in critical:
        if net not in nets or net in ("VDD", "VSS"):
            raise CellError(f"{cell}: critical net {net} is not a signal net of topology "
                            f"'{data['topology']}'")
    macro = fields["macro"]
    if macro and not (ROOT / "flow" / "designs" / str(macro) / "config.mk").exists():
        raise CellError(f"{cell}: macro '{macro}' is no design of flow/designs/ (no config.mk)")
    if macro and macro != cell:
        raise CellError(f"{cell}: macro '{macro}': the design's top module is the cell, so "
                        "it carries the cell's name")
    mirror, mirror_nets = _mirror(cell, data["topology"], topo.get("mirror"), devices, nets, clean)
    sites = fields["sites"]
    if not devices and sites < 1:
        raise CellError(f"{cell}: sites {sites}: a cell without transistors needs 'sites' >= 1")
    return Cell(name=cell, topology=fields["topology"], ring=fields["ring"],
                roles=clean, sites=sites, ports=topo["ports"], function=topo.get("function") or {},
                devices=devices, stages=stages, drive=fields["drive"],
                sequential=topo.get("sequential", ""),
                model=topo.get("model", ""), timing=topo.get("timing", ""),
                dynamic=dynamic, state=state, status=status, critical=critical,
                source=str(path), macro=str(macro), mirror=mirror, mirror_nets=mirror_nets)


def max_sites():
    """The widest cell the template can hold, in sites: its outline, with the NWell
    overhang past each edge, within the signed 32-bit coordinates of GDS (and of the
    flow's DEF) at the 1 nm database unit."""
    tpl = template()
    site_nm = round(tpl.t["site_width"] * 1000)
    overhang_nm = round(tpl.derived_edges()["nwell_side_overhang"] * 1000)
    return (GDS_MAX_NM - overhang_nm) // site_nm


def _whole(value):
    """A YAML integer (not a boolean, not a float, not text)."""
    return isinstance(value, int) and not isinstance(value, bool)


def _fields(cell, data):
    """Every top-level field of a record checked by type and range; {field: value} with
    the defaults filled in. Refusals name the cell and the field."""
    for key in data:
        if key not in FIELDS:
            raise CellError(f"{cell}: unknown parameter '{key}' (the fields of a record: "
                            f"{', '.join(FIELDS)})")
    if "topology" not in data:
        raise CellError(f"{cell}: no topology (topology: <a file of {TOPOLOGY_DIR.name}/>)")
    out = {"topology": data["topology"]}
    ring = data.get("ring", True)
    if not isinstance(ring, bool):
        raise CellError(f"{cell}: ring {ring!r} is not a boolean (write ring: true or "
                        "ring: false, unquoted)")
    out["ring"] = ring
    sites = data.get("sites", 0)
    if not _whole(sites):
        raise CellError(f"{cell}: sites {sites!r} is not a whole number of sites")
    if not 0 <= sites <= max_sites():
        raise CellError(f"{cell}: sites {sites} is out of range: 0 (width from the devices) "
                        f"to {max_sites()} (the widest outline GDS coordinates hold)")
    out["sites"] = sites
    drive = data.get("drive", 1)
    if not _whole(drive):
        raise CellError(f"{cell}: drive {drive!r} is not a whole number")
    if drive not in DRIVES:
        raise CellError(f"{cell}: drive {drive} is not one of {', '.join(map(str, DRIVES))} "
                        "(the kit's inverter drives, whose tables characterization uses)")
    out["drive"] = drive
    status = data.get("status", "ready")
    if status not in STATUSES:
        raise CellError(f"{cell}: status {status!r} is not one of {', '.join(STATUSES)}")
    out["status"] = status
    macro = data.get("macro", "")
    if not isinstance(macro, str):
        raise CellError(f"{cell}: macro {macro!r} is not a design name")
    out["macro"] = macro
    roles = data.get("roles") or {}
    if not isinstance(roles, dict):
        raise CellError(f"{cell}: roles must map each role to {{w: um, nf: fingers}}")
    out["roles"] = roles
    out["roles_from"] = data.get("roles_from") or {}
    return out


def _mirror(cell, topology, spec, devices, nets, roles):
    """The topology's `mirror: {devices: [[a, b], ...], nets: [[x, y], ...]}`: the cell is
    drawn mirror-symmetric about its vertical centre line, device a's fingers on the left
    where device b's are on the right. Every device is in one pair; a pair has one type
    and one role (so the same w and nf), and its drain and source nets are images of one
    another under the net pairs (a net no pair names is its own image: the rails, a
    shared clock). Gate nets may differ: a cross-coupled pair's feedback is where the
    wiring is twisted."""
    if not spec:
        return (), ()
    where = f"{cell}: topology '{topology}' mirror"
    if not isinstance(spec, dict) or set(spec) - {"devices", "nets"}:
        raise CellError(f"{where}: write {{devices: [[a, b], ...], nets: [[x, y], ...]}}")
    by = {d.name: d for d in devices}
    pairs = tuple(tuple(p) for p in spec.get("devices") or ())
    net_pairs = tuple(tuple(p) for p in spec.get("nets") or ())
    seen = {}
    for p in pairs:
        if len(p) != 2 or any(n not in by for n in p) or p[0] == p[1]:
            raise CellError(f"{where}: device pair {list(p)} is not two devices of the topology")
        for n in p:
            if n in seen:
                raise CellError(f"{where}: device {n} is in two pairs")
            seen[n] = p
    missing = [d.name for d in devices if d.name not in seen]
    if missing:
        raise CellError(f"{where}: device(s) {', '.join(missing)} in no pair (a mirrored cell "
                        "pairs every device)")
    image = {}
    for p in net_pairs:
        if len(p) != 2 or any(n not in nets for n in p) or p[0] == p[1]:
            raise CellError(f"{where}: net pair {list(p)} is not two nets of the topology")
        for a, b in (p, p[::-1]):
            if a in image:
                raise CellError(f"{where}: net {a} is in two pairs")
            image[a] = b
    for a, b in pairs:
        da, db = by[a], by[b]
        if da.type != db.type or da.role != db.role:
            raise CellError(f"{where}: {a} and {b} differ in type or role ({da.type} {da.role}, "
                            f"{db.type} {db.role})")
        if sorted(image.get(n, n) for n in (da.d, da.s)) != sorted((db.d, db.s)):
            raise CellError(f"{where}: {b}'s drain and source ({db.d}, {db.s}) are not the images "
                            f"of {a}'s ({da.d}, {da.s}) under the net pairs")
    return pairs, net_pairs


def _roles_from(cell, sources):
    """The roles a macro takes from the records of the cells it places:
    {cell: {own role: that cell's role} or [same-named roles]}."""
    if not isinstance(sources, dict):
        raise CellError(f"{cell}: roles_from must map a cell name to its roles")
    out = {}
    for source, names in sources.items():
        if source == cell:
            raise CellError(f"{cell}: roles_from names the cell itself")
        rec = load_cell(source)
        if isinstance(names, list):
            names = {n: n for n in names}
        if not isinstance(names, dict) or not names:
            raise CellError(f"{cell}: roles_from {source}: a list of roles or a map own role -> "
                            f"{source}'s role")
        for own, theirs in names.items():
            if theirs not in rec.roles:
                raise CellError(f"{cell}: roles_from {source}: '{theirs}' is not a role of {source}"
                                f" (its roles: {', '.join(sorted(rec.roles))})")
            if own in out:
                raise CellError(f"{cell}: role '{own}' comes from two cells in roles_from")
            out[own] = dict(rec.roles[theirs])
    return out


def _type_of(devices, role):
    return next(d.type for d in devices if d.role == role)


def _check_role(cell, role, spec, dev_type):
    tpl = template()
    if not isinstance(spec, dict) or set(spec) - {"w", "nf"} or "w" not in spec:
        raise CellError(f"{cell}: role '{role}' needs exactly 'w' (um) and optionally 'nf'")
    w, nf = spec["w"], spec.get("nf", 1)
    if not _whole(nf) or nf < 1:
        raise CellError(f"{cell}: role '{role}' nf={nf!r} must be a whole number >= 1")
    if isinstance(w, bool) or not isinstance(w, (int, float)) or not math.isfinite(w):
        raise CellError(f"{cell}: role '{role}' w={w!r} is not a number")
    if abs(round(w / 0.005) * 0.005 - w) > 1e-9:
        raise CellError(f"{cell}: role '{role}' w={w} um is off the 5 nm grid")
    w_min = tpl.r["Act.a"]
    if w < w_min - 1e-9:
        raise CellError(f"{cell}: role '{role}' w={w} um is below the minimum Activ width "
                        f"Act.a = {w_min} um")
    # A finger must fit its half of the row between the rings.
    if dev_type == "nmos":
        w_max = round(tpl.t["nmos_top"] - tpl.nmos_bottom_min, 3)
    else:
        w_max = round(tpl.pmos_top_max - tpl.pmos_bottom, 3)
    if w > w_max + 1e-9:
        raise CellError(f"{cell}: role '{role}' w={w} um does not fit the template "
                        f"({dev_type} fingers are at most {w_max} um)")
    return {"w": round(float(w), 3), "nf": nf}
