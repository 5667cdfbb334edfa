# ----------------------------------------------------------------------------
# netlist.py   schematic netlist from the Jinja2 template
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


def render(spec, parametric=False):
    """The cell's netlist; a parametric one takes every W and L from a
    .param, so that a search deck can change them with alterparam."""
    template = environment().get_template(f"{spec.cell}.spice.j2")
    if parametric:
        devices = {role: {"model": device.model, "w": f"{{{parameter('w', role)}}}",
                          "l": f"{{{parameter('l', role)}}}"} for role, device in spec.devices.items()}
    else:
        devices = {role: {"model": device.model, "w": _size(device.w), "l": _size(device.l)}
                   for role, device in spec.devices.items()}
    source = Path(spec.source)
    if source.is_absolute() and source.is_relative_to(ROOT):
        source = source.relative_to(ROOT)
    return template.render(cell=spec.cell, d=devices, source=source.as_posix(),
                           generator="kobfgsizer.netlist")


def write(spec, path):
    text = render(spec)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path
