# ----------------------------------------------------------------------------
# spec.py   read and check a block specification
# ----------------------------------------------------------------------------

import math
import re
from dataclasses import dataclass
from pathlib import Path

import yaml

from . import kit as kits


class SpecError(Exception):
    pass


# ---------------------------------------------------------------- schema

# device roles, bias values and replicas come from the block's description
REPLICA_MAX_CURRENT = 100e-6
CURRENT_MAX = 1e-6


@dataclass(frozen=True)
class Device:
    role: str
    device: str
    model: str
    w: float
    l: float


@dataclass(frozen=True)
class Replica:
    role: str
    device: str
    model: str
    w: float
    l: float
    copies: int
    current: float          # total, shared by the copies

    @property
    def per_copy(self):
        return self.current / self.copies


@dataclass(frozen=True)
class Spec:
    cell: str
    kit: kits.Kit
    vdd: float
    vdd_range: tuple
    temp_range: tuple
    devices: dict
    bias: dict
    replicas: dict
    source: str
    block: str              # name of the block description, the cell's unless given

    def __getitem__(self, role):
        return self.devices[role]


# ---------------------------------------------------------------- helpers

def _table(node, key):
    if not isinstance(node, dict):
        raise SpecError(f"{key}: expected a table, got {type(node).__name__}")
    return node


def _keys(node, key, required, optional=()):
    missing = [k for k in required if k not in node]
    if missing:
        raise SpecError(f"{key}.{missing[0]}: missing" if key else f"{missing[0]}: missing")
    unknown = [k for k in node if k not in required and k not in optional]
    if unknown:
        raise SpecError(f"{key}.{unknown[0]}: unknown key" if key else f"{unknown[0]}: unknown key")


def _number(node, key, path):
    value = node[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SpecError(f"{path}: expected a number, got {value!r}")
    return float(value)


def _pair(node, key, path):
    value = node[key]
    if not isinstance(value, list) or len(value) != 2:
        raise SpecError(f"{path}: expected [low, high], got {value!r}")
    low, high = (_number({"v": v}, "v", path) for v in value)
    if low >= high:
        raise SpecError(f"{path}: low {low} is not below high {high}")
    return low, high


def _device(node, path, kind, kit):
    """Kit device name, W and L of one entry, checked against the kit."""
    rules = kit.rules
    name = node["device"]
    if name not in kit.devices:
        raise SpecError(f"{path}.device: '{name}' is not a device of kit {kit.name}")
    actual = "cap" if name in kit.capacitors else kit.mos[name]
    if actual != kind:
        want = {"p": "a pFET", "n": "an nFET", "cap": "a capacitor"}[kind]
        raise SpecError(f"{path}.device: '{name}' is not {want}")
    w = _number(node, "w", f"{path}.w")
    l = _number(node, "l", f"{path}.l")
    if kind == "cap":
        low, high = rules["mim_min"], rules["mim_max"]
        for key, value in (("w", w), ("l", l)):
            if not low <= value <= high:
                raise SpecError(f"{path}.{key}: {value} um lies outside {low} to {high} um")
    else:
        if w < rules["min_w"]:
            raise SpecError(f"{path}.w: {w} um is below the kit's {rules['min_w']} um")
        if l < rules["min_l"]:
            raise SpecError(f"{path}.l: {l} um is below the kit's {rules['min_l']} um")
    for key, value in (("w", w), ("l", l)):
        if abs(value / rules["grid"] - round(value / rules["grid"])) > 1e-6:
            raise SpecError(f"{path}.{key}: {value} um is off the {rules['grid']} um grid")
    return name, w, l


# ---------------------------------------------------------------- load

def load(path, descriptions):
    """A specification, checked against its block's description, one of a
    name -> description mapping."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise SpecError(f"{path}: cannot read ({error.strerror})") from None
    try:
        data = yaml.safe_load(text)
    except yaml.YAMLError as error:
        raise SpecError(f"{path}: not valid YAML ({error})") from None
    return parse(data, descriptions, str(path))


def parse(data, descriptions, source="<spec>"):
    top = _table(data, "spec")
    _keys(top, "", ("cell", "kit", "supply", "devices", "bias", "replicas"), ("block",))

    cell = top["cell"]
    if not isinstance(cell, str) or not re.fullmatch(r"[a-z][a-z0-9_]*", cell):
        raise SpecError(f"cell: expected a lower-case name, got {cell!r}")
    block_name = top.get("block", cell)
    if block_name not in descriptions:
        raise SpecError(f"cell: '{block_name}' has no block description (known: {', '.join(sorted(descriptions))})")
    block = descriptions[block_name]

    if not isinstance(top["kit"], str):
        raise SpecError(f"kit: expected a name, got {top['kit']!r}")
    try:
        kit = kits.get(top["kit"])
    except kits.KitError as error:
        raise SpecError(str(error)) from None

    # supply
    supply = _table(top["supply"], "supply")
    _keys(supply, "supply", ("vdd", "vdd_range", "temp_range"))
    vdd = _number(supply, "vdd", "supply.vdd")
    vdd_range = _pair(supply, "vdd_range", "supply.vdd_range")
    temp_range = _pair(supply, "temp_range", "supply.temp_range")
    if not vdd_range[0] <= vdd <= vdd_range[1]:
        raise SpecError(f"supply.vdd: {vdd} V lies outside supply.vdd_range {list(vdd_range)}")

    # devices
    table = _table(top["devices"], "devices")
    _keys(table, "devices", tuple(block.ROLES))
    devices = {}
    for role, kind in block.ROLES.items():
        path = f"devices.{role}"
        node = _table(table[role], path)
        _keys(node, path, ("device", "w", "l"))
        name, w, l = _device(node, path, kind, kit)
        devices[role] = Device(role, name, kit.model(name), w, l)

    # bias
    node = _table(top["bias"], "bias")
    _keys(node, "bias", tuple(block.BIAS))
    bias = {key: _number(node, key, f"bias.{key}") for key in block.BIAS}
    for key, kind in block.BIAS.items():
        if kind == "current" and not 0 < bias[key] <= CURRENT_MAX:
            raise SpecError(f"bias.{key}: {bias[key]} A lies outside 0 to 1 uA")
        if kind == "voltage" and not 0 <= bias[key] <= vdd:
            raise SpecError(f"bias.{key}: {bias[key]} V lies outside 0 V to VDD ({vdd} V)")

    # replicas
    table = _table(top["replicas"], "replicas")
    _keys(table, "replicas", tuple(block.REPLICAS))
    replicas = {}
    for role, (kind, least) in block.REPLICAS.items():
        path = f"replicas.{role}"
        node = _table(table[role], path)
        _keys(node, path, ("device", "w", "l", "copies", "current"))
        name, w, l = _device(node, path, kind, kit)
        copies = node["copies"]
        if isinstance(copies, bool) or not isinstance(copies, int) or not 1 <= copies <= 64:
            raise SpecError(f"{path}.copies: expected a whole number from 1 to 64, got {copies!r}")
        current = _number(node, "current", f"{path}.current")
        if not 0 < current <= REPLICA_MAX_CURRENT:
            raise SpecError(f"{path}.current: {current} A lies outside 0 to {REPLICA_MAX_CURRENT} A")
        if current < least:
            raise SpecError(f"{path}.current: {current} A is under {least:.3g} A, "
                            f"ten times the programmer current that it takes")
        replicas[role] = Replica(role, name, kit.model(name), w, l, copies, current)

    return Spec(cell, kit, vdd, vdd_range, temp_range, devices, bias, replicas, source, block_name)
