# ----------------------------------------------------------------------------
# test_spec.py   specification reader
# ----------------------------------------------------------------------------

import subprocess
import sys

import pytest

from conftest import CASES, DEFAULT, ROOT
from kobfgsizer import blocks, spec


def test_default_loads():
    cell = blocks.load(DEFAULT)
    assert cell.cell == "fg_bias_cell"
    assert cell["agent_n"].model == "sky130_fd_pr__nfet_g5v0d10v5"
    assert (cell["programmer"].w, cell["programmer"].l) == (5.75, 6.25)
    assert cell["cin"].device == "cap_mim_m3_1"
    assert cell.bias["crossover_current"] == pytest.approx(10e-9)
    assert cell.vdd_range == (3.0, 3.6)
    assert cell.temp_range == (-40.0, 125.0)


def parses(raw, good, key):
    """The specification parses, or fails naming the key."""
    if good:
        spec.parse(raw, blocks.BLOCKS, blocks.BLOCKS)
    else:
        with pytest.raises(spec.SpecError, match=key):
            spec.parse(raw, blocks.BLOCKS, blocks.BLOCKS)


# ---------------------------------------------------------------- bad files

@pytest.mark.parametrize("case, words", [
    ("garbled",           ["not valid YAML"]),
    ("nokit",             ["kit", "nokit"]),
    ("missing_agent_n",   ["devices.agent_n", "missing"]),
    ("missing_crossover", ["bias.crossover_current", "missing"]),
    ("unknown_device",    ["devices.tunnel.device", "pfet_nodevice"]),
    ("missing_casp_replica", ["replicas.casp", "missing"]),
    ("voltage_for_casp",  ["bias.casp", "unknown key"]),
])
def test_bad_case_names_the_key(case, words):
    with pytest.raises(spec.SpecError) as error:
        blocks.load(CASES / f"{case}.yaml")
    for word in words:
        assert word in str(error.value)


def test_missing_file():
    with pytest.raises(spec.SpecError, match="cannot read"):
        blocks.load(CASES / "absent.yaml")


@pytest.mark.parametrize("case", ["garbled", "nokit", "missing_agent_n", "unknown_device"])
def test_command_writes_nothing(tmp_path, case):
    out = tmp_path / "out"
    for command in (["netlist", "-o", str(out / "cell.spice")],
                    ["layout", "--gds", str(out / "cell.gds"), "--work", str(out / "work")]):
        result = subprocess.run(
            [sys.executable, "-m", "kobfgsizer", command[0], str(CASES / f"{case}.yaml"), *command[1:]],
            cwd=ROOT, capture_output=True, text=True, env={"PYTHONPATH": str(ROOT / "src"), "PATH": "/usr/bin:/bin"})
        assert result.returncode == 1
        assert result.stderr.startswith("kobfgsizer: ")
        assert not out.exists()


# ---------------------------------------------------------------- limits

def test_width_at_and_past_the_kit_minimum(raw):
    raw["devices"]["cascode_n"]["w"] = 0.42
    spec.parse(raw, blocks.BLOCKS, blocks.BLOCKS)
    raw["devices"]["cascode_n"]["w"] = 0.415
    with pytest.raises(spec.SpecError, match=r"devices\.cascode_n\.w"):
        spec.parse(raw, blocks.BLOCKS, blocks.BLOCKS)


def test_length_at_and_past_the_kit_minimum(raw):
    raw["devices"]["tunnel"]["l"] = 0.5
    spec.parse(raw, blocks.BLOCKS, blocks.BLOCKS)
    raw["devices"]["tunnel"]["l"] = 0.495
    with pytest.raises(spec.SpecError, match=r"devices\.tunnel\.l"):
        spec.parse(raw, blocks.BLOCKS, blocks.BLOCKS)


@pytest.mark.parametrize("size, good", [(2.0, True), (1.995, False), (30.0, True), (30.005, False)])
def test_mim_size_range(raw, size, good):
    raw["devices"]["cin"]["w"] = size
    parses(raw, good, r"devices\.cin\.w")


def test_off_grid_size(raw):
    raw["devices"]["agent_p"]["l"] = 6.001
    with pytest.raises(spec.SpecError, match=r"devices\.agent_p\.l.*grid"):
        spec.parse(raw, blocks.BLOCKS, blocks.BLOCKS)


@pytest.mark.parametrize("vdd, good", [(3.6, True), (3.61, False), (3.0, True), (2.99, False)])
def test_supply_inside_its_range(raw, vdd, good):
    raw["supply"]["vdd"] = vdd
    raw["bias"]["vtun"] = min(raw["bias"]["vtun"], vdd)
    parses(raw, good, r"supply\.vdd")


@pytest.mark.parametrize("value, good", [(3.3, True), (3.31, False), (0.0, True), (-0.01, False)])
def test_bias_voltage_within_the_supply(raw, value, good):
    raw["bias"]["vg"] = value
    parses(raw, good, r"bias\.vg")


# ---------------------------------------------------------------- wrong kinds

def test_nfet_in_a_pfet_role(raw):
    raw["devices"]["agent_p"]["device"] = "nfet_g5v0d10v5"
    with pytest.raises(spec.SpecError, match=r"devices\.agent_p\.device.*pFET"):
        spec.parse(raw, blocks.BLOCKS, blocks.BLOCKS)


def test_unknown_key(raw):
    raw["devices"]["agent_p"]["m"] = 2
    with pytest.raises(spec.SpecError, match=r"devices\.agent_p\.m: unknown"):
        spec.parse(raw, blocks.BLOCKS, blocks.BLOCKS)


@pytest.mark.parametrize("value", ["six", True, None, float("nan")])
def test_size_not_a_number(raw, value):
    raw["devices"]["programmer"]["w"] = value
    with pytest.raises(spec.SpecError, match=r"devices\.programmer\.w: expected a number"):
        spec.parse(raw, blocks.BLOCKS, blocks.BLOCKS)


def test_reversed_range(raw):
    raw["supply"]["temp_range"] = [125, -40]
    with pytest.raises(spec.SpecError, match=r"supply\.temp_range"):
        spec.parse(raw, blocks.BLOCKS, blocks.BLOCKS)


# ---------------------------------------------------------------- replicas

def test_replicas_of_the_default():
    cell = blocks.load(DEFAULT)
    casp, v_meas = cell.replicas["casp"], cell.replicas["v_meas"]
    assert (casp.w, casp.l) == (cell["cascode_p"].w, cell["cascode_p"].l)
    assert casp.per_copy == pytest.approx(2e-6)
    assert v_meas.per_copy == pytest.approx(v_meas.current / v_meas.copies)


@pytest.mark.parametrize("current, good", [(1.0e-6, True), (0.99e-6, False)])
def test_v_meas_current_ten_times_the_programmer(raw, current, good):
    raw["replicas"]["v_meas"]["current"] = current
    parses(raw, good, r"replicas\.v_meas\.current.*ten times")


@pytest.mark.parametrize("current, good", [(100e-6, True), (100.1e-6, False), (0.0, False)])
def test_replica_current_range(raw, current, good):
    raw["replicas"]["casn"]["current"] = current
    parses(raw, good, r"replicas\.casn\.current")


@pytest.mark.parametrize("copies", [0, 65, 2.5, True, "four"])
def test_replica_copies_must_be_a_count(raw, copies):
    raw["replicas"]["casp"]["copies"] = copies
    with pytest.raises(spec.SpecError, match=r"replicas\.casp\.copies"):
        spec.parse(raw, blocks.BLOCKS, blocks.BLOCKS)


def test_nfet_replica_for_casp(raw):
    raw["replicas"]["casp"]["device"] = "nfet_g5v0d10v5"
    with pytest.raises(spec.SpecError, match=r"replicas\.casp\.device.*pFET"):
        spec.parse(raw, blocks.BLOCKS, blocks.BLOCKS)


def test_replica_under_the_kit_minimum(raw):
    raw["replicas"]["casn"]["w"] = 0.415
    with pytest.raises(spec.SpecError, match=r"replicas\.casn\.w"):
        spec.parse(raw, blocks.BLOCKS, blocks.BLOCKS)
