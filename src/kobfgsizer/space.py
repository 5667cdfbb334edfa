# ----------------------------------------------------------------------------
# space.py   design space of a cell search
# ----------------------------------------------------------------------------

import dataclasses
import math
import re
from dataclasses import dataclass
from pathlib import Path

import yaml

from . import blocks, spec as specs

ROOT = Path(__file__).resolve().parents[2]

COUNTS = ("trials", "batch", "seed", "samples")


class SpaceError(Exception):
    pass


def pieces(block):
    """A block's search pieces, which its description holds."""
    module = blocks.get(block)
    if not hasattr(module, "SIZED"):
        raise SpaceError(f"{block}: its block description holds no search pieces")
    return module


@dataclass(frozen=True)
class Space:
    cell: specs.Spec
    source: str
    step: float
    bounds: dict            # parameter name -> (low, high), um
    margins: dict
    trials: int
    batch: int
    seed: int
    samples: int

    @property
    def names(self):
        return list(self.bounds)

    def sized(self, sizes):
        """The cell with the sizes of one point of the space."""
        missing = [name for name in self.bounds if name not in sizes]
        if missing:
            raise SpaceError(f"sizes: {missing[0]}: missing")
        for name, value in sizes.items():
            if name not in self.bounds:
                raise SpaceError(f"sizes: {name} is not a parameter of the space")
            low, high = self.bounds[name]
            if not low - 1e-9 <= value <= high + 1e-9:
                raise SpaceError(f"sizes: {name} = {value} um lies outside {low} to {high} um")
        devices = dict(self.cell.devices)
        for role in pieces(self.cell.block).SIZED:
            w = sizes[f"w_{role}"]
            l = sizes.get(f"l_{role}", w)
            devices[role] = dataclasses.replace(devices[role], w=float(w), l=float(l))
        replicas = dict(self.cell.replicas)
        for role, follows in pieces(self.cell.block).FOLLOWERS.items():
            replicas[role] = dataclasses.replace(replicas[role], w=devices[follows].w, l=devices[follows].l)
        return dataclasses.replace(self.cell, devices=devices, replicas=replicas)

    def sizes_of(self, cell):
        sizes = {}
        for name in self.bounds:
            kind, role = name.split("_", 1)
            sizes[name] = getattr(cell[role], kind)
        return sizes


# ---------------------------------------------------------------- load

def _count(node, key, least=1):
    value = node.get(key)
    if isinstance(value, bool) or not isinstance(value, int) or value < least:
        raise SpaceError(f"{key}: expected a whole number of at least {least}, got {value!r}")
    return value


def _number(value, path):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SpaceError(f"{path}: expected a number, got {value!r}")
    return float(value)


def _margin(value, path):
    """A row's margin: a number is its least value, a table gives min, max
    or both, as (low, high)."""
    if not isinstance(value, dict):
        return (_number(value, path), None)
    if not value or set(value) - {"min", "max"}:
        raise SpaceError(f"{path}: expected a number or a table of min and max, got {value!r}")
    low, high = (None if value.get(key) is None else _number(value[key], f"{path}.{key}") for key in ("min", "max"))
    if low is not None and high is not None and not low < high:
        raise SpaceError(f"{path}: min {low} is not below max {high}")
    return (low, high)


def load(path):
    path = Path(path)
    try:
        data = yaml.safe_load(path.read_text())
    except OSError as error:
        raise SpaceError(f"{path}: cannot read ({error.strerror})") from None
    except yaml.YAMLError as error:
        raise SpaceError(f"{path}: not valid YAML ({error})") from None
    if not isinstance(data, dict):
        raise SpaceError(f"{path}: expected a table")
    known = {"spec", "step", "space", "margins"} | set(COUNTS)
    for key in data:
        if key not in known:
            raise SpaceError(f"{key}: unknown key")
    for key in known:
        if key not in data:
            raise SpaceError(f"{key}: missing")

    spec_path = Path(data["spec"])
    if not spec_path.is_absolute():
        spec_path = ROOT / spec_path
    try:
        cell = blocks.load(spec_path)
    except specs.SpecError as error:
        raise SpaceError(str(error)) from None

    step = _number(data["step"], "step")
    grid = cell.kit.rules["grid"]
    if step <= 0 or abs(step / grid - round(step / grid)) > 1e-6:
        raise SpaceError(f"step: {step} um is not a positive multiple of the {grid} um grid")

    space = data["space"]
    if not isinstance(space, dict):
        raise SpaceError("space: expected a table")
    own = pieces(cell.block)
    bounds = {}
    for role, kinds in own.SIZED.items():
        node = space.get(role)
        if not isinstance(node, dict):
            raise SpaceError(f"space.{role}: missing")
        for key in node:
            if key not in kinds:
                raise SpaceError(f"space.{role}.{key}: unknown key")
        for kind in kinds:
            pair = node.get(kind)
            if not isinstance(pair, list) or len(pair) != 2:
                raise SpaceError(f"space.{role}.{kind}: expected [low, high], got {pair!r}")
            low, high = (_number(value, f"space.{role}.{kind}") for value in pair)
            if not 0 < low < high:
                raise SpaceError(f"space.{role}.{kind}: expected 0 < low < high, got {pair!r}")
            for value in (low, high):
                if abs((value - low) / step - round((value - low) / step)) > 1e-6:
                    raise SpaceError(f"space.{role}.{kind}: {high - low:g} um span is off the {step} um step")
            bounds[f"{kind}_{role}"] = (low, high)
    for role in space:
        if role not in cell.devices:
            raise SpaceError(f"space.{role}: not a device of {cell.cell}")
        if role not in own.SIZED:
            raise SpaceError(f"space.{role}: not sized by the search of {cell.cell}")

    margins = data["margins"]
    if not isinstance(margins, dict) or set(margins) != set(own.MARGINS):
        raise SpaceError(f"margins: expected exactly {', '.join(own.MARGINS)}")
    margins = {key: _number(value, f"margins.{key}") if key == "pelgrom_sigma" else _margin(value, f"margins.{key}")
               for key, value in margins.items()}

    counts = {key: _count(data, key, 0 if key == "seed" else 1) for key in COUNTS}
    return Space(cell, str(spec_path), step, bounds, margins, **counts)


# ---------------------------------------------------------------- winner

DEVICE_LINE = re.compile(r"^(?P<head>\s+(?P<role>\w+):\s*\{device:\s*\w+,\s*)w:\s*(?P<w>[-+0-9.eE]+,)"
                         r"(?P<gap>\s*)l:\s*[-+0-9.eE]+(?P<tail>.*)$")


def _size(value):
    text = f"{value:.3f}".rstrip("0")
    return text + "0" if text.endswith(".") else text


def write_sizes(path, cell):
    """Rewrite the W and L of every device and follower replica in a
    specification file, keeping its comments and columns."""
    path = Path(path)
    lines = path.read_text().splitlines(keepends=True)
    section, done = None, set()
    wanted = {("devices", role): cell[role] for role in cell.devices}
    wanted.update({("replicas", role): cell.replicas[role] for role in pieces(cell.block).FOLLOWERS})
    for index, line in enumerate(lines):
        top = re.match(r"^(\w+):", line)
        if top:
            section = top.group(1)
            continue
        match = DEVICE_LINE.match(line)
        if not match or (section, match["role"]) not in wanted:
            continue
        device = wanted[(section, match["role"])]
        w = f"{_size(device.w)},"
        gap = " " * max(1, len(match["w"]) + len(match["gap"]) - len(w))
        lines[index] = f"{match['head']}w: {w}{gap}l: {_size(device.l)}{match['tail']}\n"
        done.add((section, match["role"]))
    missing = [f"{section}.{role}" for section, role in wanted if (section, role) not in done]
    if missing:
        raise SpaceError(f"{path}: no line for {missing[0]}")
    path.write_text("".join(lines))
    return path
