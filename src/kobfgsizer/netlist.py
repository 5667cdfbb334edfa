# ----------------------------------------------------------------------------
# netlist.py   schematic netlist of a block from its description
# ----------------------------------------------------------------------------

from pathlib import Path

import jinja2

ROOT = Path(__file__).resolve().parents[2]
TEMPLATES = ROOT / "templates"


def environment():
    return jinja2.Environment(
        loader=jinja2.FileSystemLoader(str(TEMPLATES)),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
    )


def _size(value):
    return f"{value:g}"


def parameter(kind, role):
    """Name of the .param that holds a size in a parametric netlist."""
    return f"{kind}_{role}"


def parametric_replica(replica, follows):
    """A replica's values for a parametric deck: W and L from the .params of
    the device that it follows."""
    return {"model": replica.model, "copies": replica.copies, "current": replica.current,
            "w": f"{{{parameter('w', follows)}}}", "l": f"{{{parameter('l', follows)}}}"}


def _line(name, nets, model, w, l):
    columns = " ".join(net.ljust(6) for net in nets)
    return f"{name.ljust(6)} {columns} {model} w={w} l={l}"


def render(spec, block, parametric=False):
    """The cell's netlist from its block's description; a parametric one
    takes every W and L from a .param, so that a search deck can change
    them with alterparam."""
    if parametric:
        devices = {role: {"model": device.model, "w": f"{{{parameter('w', role)}}}",
                          "l": f"{{{parameter('l', role)}}}"} for role, device in spec.devices.items()}
    else:
        devices = {role: {"model": device.model, "w": _size(device.w), "l": _size(device.l)}
                   for role, device in spec.devices.items()}
    groups = []
    for comment, items in block.NETLIST:
        lines = [_line(name, nets, devices[role]["model"], devices[role]["w"], devices[role]["l"])
                 for name, role, nets in items]
        groups.append((comment, lines))
    source = Path(spec.source)
    if source.is_absolute() and source.is_relative_to(ROOT):
        source = source.relative_to(ROOT)
    return environment().get_template("block.spice.j2").render(
        cell=spec.cell, ports=block.PORTS, notes=block.NOTES, groups=groups,
        source=source.as_posix(), generator="kobfgsizer.netlist")


def write(spec, block, path):
    text = render(spec, block)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path
