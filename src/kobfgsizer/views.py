# ----------------------------------------------------------------------------
# views.py   port list and view text of a cell
# ----------------------------------------------------------------------------

from dataclasses import dataclass
from pathlib import Path

import yaml

DIRECTIONS = ("supply", "ground", "input", "output", "inout")

# LEF pin uses, and the use of a port that gives none
USES = ("signal", "analog", "power", "ground", "clock")
DEFAULT_USE = {
    "supply": "power",
    "ground": "ground",
    "input":  "analog",
    "output": "analog",
    "inout":  "analog",
}


class ViewError(Exception):
    pass


@dataclass(frozen=True)
class Port:
    name: str
    direction: str
    run: str
    measure: str
    use: str


@dataclass(frozen=True)
class Views:
    cell: str
    title: str
    description: str
    conditions: str         # datasheet text on the operating conditions, or ""
    ports: tuple            # Port, in the netlist's order
    devices: dict           # specification role -> name in the datasheet


# ---------------------------------------------------------------- netlist

def logical_lines(text):
    """SPICE lines with comments dropped and continuation lines joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def subckt_ports(text, cell):
    """Port names of one .subckt, in order."""
    found = None
    for line in logical_lines(text):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
            if found is not None:
                raise ViewError(f"netlist: subcircuit {cell} is defined twice")
            found = [word for word in words[2:] if "=" not in word]
    if found is None:
        raise ViewError(f"netlist: no subcircuit {cell}")
    if not found:
        raise ViewError(f"netlist: subcircuit {cell} has no ports")
    if len(set(found)) != len(found):
        raise ViewError(f"netlist: subcircuit {cell} names a port twice")
    return found


def read_ports(path, cell):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ViewError(f"netlist {path} cannot be read ({error.strerror})") from None
    return subckt_ports(text, cell)


# ---------------------------------------------------------------- view text

def _text(node, key, where):
    value = node.get(key)
    if not isinstance(value, str) or not value.strip():
        raise ViewError(f"{where}.{key}: expected text, got {value!r}")
    return value.strip()


def _prose(node, key, where):
    """Text of a folded paragraph, on one line."""
    return " ".join(_text(node, key, where).split())


def load(path, netlist):
    """The view text of a cell, with its ports in the order of the netlist's
    .subckt; the file must describe exactly those ports."""
    path = Path(path)
    try:
        data = yaml.safe_load(path.read_text())
    except OSError as error:
        raise ViewError(f"{path} cannot be read ({error.strerror})") from None
    except yaml.YAMLError as error:
        raise ViewError(f"{path}: not valid YAML ({error})") from None
    if not isinstance(data, dict):
        raise ViewError(f"{path}: expected a table")
    unknown = sorted(set(data) - {"cell", "title", "description", "conditions", "ports", "devices"})
    if unknown:
        raise ViewError(f"{path}: unknown key {unknown[0]}")

    cell = _text(data, "cell", path)
    order = read_ports(netlist, cell)

    # ports
    table = data.get("ports")
    if not isinstance(table, dict):
        raise ViewError(f"{path}.ports: expected a table")
    missing = [name for name in order if name not in table]
    if missing:
        raise ViewError(f"{path}.ports: {missing[0]} is a port of {cell} but is not described")
    extra = [name for name in table if name not in order]
    if extra:
        raise ViewError(f"{path}.ports: {extra[0]} is not a port of {cell} in {netlist}")
    ports = []
    for name in order:
        node = table[name]
        where = f"{path}.ports.{name}"
        if not isinstance(node, dict):
            raise ViewError(f"{where}: expected a table")
        direction = _text(node, "direction", where)
        if direction not in DIRECTIONS:
            raise ViewError(f"{where}.direction: {direction!r} is not one of {', '.join(DIRECTIONS)}")
        unknown = sorted(set(node) - {"direction", "run", "measure", "use"})
        if unknown:
            raise ViewError(f"{where}: unknown key {unknown[0]}")
        use = _text(node, "use", where) if "use" in node else DEFAULT_USE[direction]
        if use not in USES:
            raise ViewError(f"{where}.use: {use!r} is not a LEF use ({', '.join(USES)})")
        ports.append(Port(name, direction, _text(node, "run", where), _text(node, "measure", where), use))

    # devices
    devices = data.get("devices")
    if not isinstance(devices, dict) or not devices:
        raise ViewError(f"{path}.devices: expected a table")
    for role in devices:
        _text(devices, role, f"{path}.devices")

    conditions = _prose(data, "conditions", path) if "conditions" in data else ""
    return Views(cell, _text(data, "title", path), _prose(data, "description", path), conditions,
                 tuple(ports), dict(devices))
