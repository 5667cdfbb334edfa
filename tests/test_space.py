# ----------------------------------------------------------------------------
# test_space.py   design space of the bias cell search
# ----------------------------------------------------------------------------

import shutil

import pytest
import yaml

from conftest import DEFAULT, ROOT
from kobfgsizer import blocks, space as spaces

SPACE = ROOT / "specs" / "fg_bias_cell.search.yaml"


@pytest.fixture
def space_raw():
    return yaml.safe_load(SPACE.read_text())


def write(tmp_path, data):
    path = tmp_path / "space.yaml"
    data = dict(data, spec=str(DEFAULT))
    path.write_text(yaml.safe_dump(data))
    return path


def test_space_has_every_size_and_square_cin():
    space = spaces.load(SPACE)
    assert space.names == ["w_programmer", "l_programmer", "w_agent_p", "l_agent_p", "w_cascode_p", "l_cascode_p",
                           "w_agent_n", "l_agent_n", "w_cascode_n", "l_cascode_n", "w_tunnel", "l_tunnel", "w_cin"]
    sizes = space.sizes_of(space.cell)
    assert sizes["w_cin"] == 14.0
    sizes["w_cin"] = 11.5
    cell = space.sized(sizes)
    assert (cell["cin"].w, cell["cin"].l) == (11.5, 11.5)


def test_replicas_follow_the_cascodes():
    space = spaces.load(SPACE)
    sizes = dict(space.sizes_of(space.cell), w_cascode_p=2.5, l_cascode_p=1.5, w_cascode_n=4.0, l_cascode_n=0.5)
    cell = space.sized(sizes)
    assert (cell.replicas["casp"].w, cell.replicas["casp"].l) == (2.5, 1.5)
    assert (cell.replicas["casn"].w, cell.replicas["casn"].l) == (4.0, 0.5)
    assert cell.replicas["v_meas"] == space.cell.replicas["v_meas"]


@pytest.mark.parametrize("name, value", [("w_programmer", 1.75), ("w_programmer", 10.25), ("w_cin", 16.25)])
def test_size_just_outside_the_space_fails(name, value):
    space = spaces.load(SPACE)
    sizes = dict(space.sizes_of(space.cell), **{name: value})
    with pytest.raises(spaces.SpaceError, match=name):
        space.sized(sizes)


def test_missing_and_unknown_sizes_fail():
    space = spaces.load(SPACE)
    sizes = space.sizes_of(space.cell)
    del sizes["l_tunnel"]
    with pytest.raises(spaces.SpaceError, match="l_tunnel: missing"):
        space.sized(sizes)
    with pytest.raises(spaces.SpaceError, match="l_cin"):
        space.sized(dict(space.sizes_of(space.cell), l_cin=12.0))


@pytest.mark.parametrize("edit, message", [
    (lambda d: d.pop("margins"), "margins: missing"),
    (lambda d: d.update(extra=1), "extra: unknown key"),
    (lambda d: d.update(step=0.0025), "grid"),
    (lambda d: d["space"].pop("tunnel"), "space.tunnel: missing"),
    (lambda d: d["space"]["cin"].update(l=[8.0, 16.0]), "space.cin.l: unknown key"),
    (lambda d: d["space"]["programmer"].update(w=[10.0, 2.0]), "space.programmer.w"),
    (lambda d: d["space"]["programmer"].update(w=[2.0, 10.1]), "off the 0.25 um step"),
    (lambda d: d["space"].update(resistor={"w": [1.0, 2.0]}), "space.resistor: not a device"),
    (lambda d: d["margins"].pop("cin_ratio"), "margins: expected exactly"),
    (lambda d: d.update(trials=0), "trials"),
    (lambda d: d.update(batch="ten"), "batch"),
])
def test_bad_space_fails(tmp_path, space_raw, edit, message):
    edit(space_raw)
    with pytest.raises(spaces.SpaceError, match=message):
        spaces.load(write(tmp_path, space_raw))


def test_missing_or_garbled_space_file_fails(tmp_path):
    with pytest.raises(spaces.SpaceError, match="cannot read"):
        spaces.load(tmp_path / "none.yaml")
    path = tmp_path / "garbled.yaml"
    path.write_text("step: [0.25\n")
    with pytest.raises(spaces.SpaceError, match="not valid YAML"):
        spaces.load(path)


def test_winner_is_written_into_a_copy_of_the_specification(tmp_path):
    space = spaces.load(SPACE)
    path = tmp_path / "fg_bias_cell.yaml"
    shutil.copyfile(DEFAULT, path)
    sizes = dict(space.sizes_of(space.cell), w_agent_n=4.25, l_agent_n=3.5, w_cascode_p=2.5, w_cin=12.75)
    spaces.write_sizes(path, space.sized(sizes))
    written = blocks.load(path)
    assert (written["agent_n"].w, written["agent_n"].l) == (4.25, 3.5)
    assert (written["cin"].w, written["cin"].l) == (12.75, 12.75)
    assert (written.replicas["casp"].w, written.replicas["casp"].l) == (2.5, space.cell["cascode_p"].l)
    assert written.replicas["v_meas"] == space.cell.replicas["v_meas"]
    assert written.bias == space.cell.bias
    before = [line for line in DEFAULT.read_text().splitlines() if line.lstrip().startswith("#")]
    after = [line for line in path.read_text().splitlines() if line.lstrip().startswith("#")]
    assert before == after


def test_winner_needs_every_device_line(tmp_path):
    space = spaces.load(SPACE)
    path = tmp_path / "fg_bias_cell.yaml"
    path.write_text("\n".join(line for line in DEFAULT.read_text().splitlines() if "tunnel:" not in line) + "\n")
    with pytest.raises(spaces.SpaceError, match="devices.tunnel"):
        spaces.write_sizes(path, space.cell)


# ---------------------------------------------------------------- mirror

MIRROR_SPACE = ROOT / "specs" / "fg_mirror_p.search.yaml"
MIRROR = ROOT / "specs" / "fg_mirror_p.yaml"


def write_mirror(tmp_path, data):
    path = tmp_path / "mirror.yaml"
    path.write_text(yaml.safe_dump(dict(data, spec=str(MIRROR))))
    return path


def test_mirror_space_sizes_the_unit_cascode_and_cin():
    space = spaces.load(MIRROR_SPACE)
    assert space.names == ["w_unit", "l_unit", "w_cascode", "l_cascode", "w_cin", "l_cin"]
    assert space.bounds["w_cin"] == (8.0, 22.0) and space.bounds["l_cascode"] == (0.5, 3.0)
    assert space.margins["mirror_slope"] == (0.92, 1.08)
    assert space.margins["output_drift"] == (None, 1.8)
    assert space.margins["pelgrom_sigma"] == 0.062
    sizes = dict(space.sizes_of(space.cell), w_unit=6.5, l_unit=9.0, w_cascode=3.0, l_cascode=0.75,
                 w_cin=20.0, l_cin=9.5)
    cell = space.sized(sizes)
    assert (cell["unit"].w, cell["unit"].l) == (6.5, 9.0)
    assert (cell["cin"].w, cell["cin"].l) == (20.0, 9.5)
    assert (cell.replicas["casp"].w, cell.replicas["casp"].l) == (3.0, 0.75)
    for role in ("tunnel", "switch_n", "switch_p"):
        assert cell[role] == space.cell[role]


@pytest.mark.parametrize("edit, message", [
    (lambda d: d["space"].update(tunnel={"w": [1.0, 2.0], "l": [0.5, 1.0]}), "space.tunnel: not sized"),
    (lambda d: d["space"].pop("cascode"), "space.cascode: missing"),
    (lambda d: d["space"]["cin"].pop("l"), "space.cin.l"),
    (lambda d: d["margins"].pop("output_drift"), "margins: expected exactly"),
    (lambda d: d["margins"].update(mirror_slope={"least": 0.92}), "margins.mirror_slope: expected a number or"),
    (lambda d: d["margins"].update(mirror_gain={"min": 1.2, "max": 0.9}), "min 1.2 is not below max 0.9"),
    (lambda d: d["margins"].update(output_drift={"max": "1.8"}), "margins.output_drift.max: expected a number"),
])
def test_garbled_mirror_space_fails(tmp_path, edit, message):
    data = yaml.safe_load(MIRROR_SPACE.read_text())
    edit(data)
    with pytest.raises(spaces.SpaceError, match=message):
        spaces.load(write_mirror(tmp_path, data))


def test_mirror_winner_is_written_into_a_copy_of_its_specification(tmp_path):
    space = spaces.load(MIRROR_SPACE)
    path = tmp_path / "fg_mirror_p.yaml"
    shutil.copyfile(MIRROR, path)
    sizes = dict(space.sizes_of(space.cell), w_unit=7.25, l_unit=8.5, w_cascode=2.0, l_cascode=1.5, w_cin=18.5)
    spaces.write_sizes(path, space.sized(sizes))
    written = blocks.load(path)
    assert (written["unit"].w, written["unit"].l) == (7.25, 8.5)
    assert written["cin"].w == 18.5 and written["cin"].l == space.cell["cin"].l
    assert (written.replicas["casp"].w, written.replicas["casp"].l) == (2.0, 1.5)
    assert written["tunnel"] == space.cell["tunnel"]
