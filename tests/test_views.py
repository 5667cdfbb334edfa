# ----------------------------------------------------------------------------
# test_views.py   port list and view text of a cell
# ----------------------------------------------------------------------------

import pytest
import yaml

from conftest import ROOT
from kobfgsizer import views

NETLIST = ROOT / "cells" / "fg_bias_cell.spice"
VIEWS = ROOT / "specs" / "fg_bias_cell.views.yaml"
PORTS = ["VDD", "VSS", "VG", "VTUN", "PROG_S", "PROG_D", "CASP", "CASN", "OUTP", "OUTN"]


def written(tmp_path, change):
    data = yaml.safe_load(VIEWS.read_text())
    change(data)
    path = tmp_path / "views.yaml"
    path.write_text(yaml.safe_dump(data))
    return path


# ---------------------------------------------------------------- netlist

def test_ports_follow_the_subckt():
    assert views.read_ports(NETLIST, "fg_bias_cell") == PORTS


def test_continuation_lines_and_parameters():
    text = ".subckt cell A B\n+ C D w=1\n* .subckt cell X\nM1 A B C D nfet\n.ends\n"
    assert views.subckt_ports(text, "cell") == ["A", "B", "C", "D"]


@pytest.mark.parametrize("text, message", [
    (".subckt other A B\n.ends\n", "no subcircuit cell"),
    (".subckt cell A B\n.ends\n.subckt cell A B\n.ends\n", "defined twice"),
    (".subckt cell\n.ends\n", "has no ports"),
    (".subckt cell A B A\n.ends\n", "names a port twice"),
])
def test_bad_subckt_fails(text, message):
    with pytest.raises(views.ViewError, match=message):
        views.subckt_ports(text, "cell")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(views.ViewError, match="cannot be read"):
        views.read_ports(tmp_path / "absent.spice", "cell")


# ---------------------------------------------------------------- view text

def test_view_text_of_the_cell():
    text = views.load(VIEWS, NETLIST)
    assert [port.name for port in text.ports] == PORTS
    assert {port.name: port.direction for port in text.ports}["PROG_D"] == "inout"
    assert text.devices["cin"] == "Control-gate capacitor (Cin)"
    assert "\n" not in text.description
    assert text.conditions.startswith("A bias cell keeps its programmed current only at the supply")
    assert "\n" not in text.conditions


def test_conditions_are_optional():
    text = views.load(ROOT / "specs" / "fg_mirror_p.views.yaml", ROOT / "cells" / "fg_mirror_p.spice")
    assert text.conditions == ""


def test_use_follows_the_direction_unless_given(tmp_path):
    uses = {port.name: port.use for port in views.load(VIEWS, NETLIST).ports}
    assert uses == {"VDD": "power", "VSS": "ground", "VG": "analog", "VTUN": "analog", "PROG_S": "analog",
                    "PROG_D": "analog", "CASP": "analog", "CASN": "analog", "OUTP": "analog", "OUTN": "analog"}
    path = written(tmp_path, lambda data: data["ports"]["CASP"].update(use="signal"))
    assert {port.name: port.use for port in views.load(path, NETLIST).ports}["CASP"] == "signal"


def test_mirror_run_pins_are_signal_pins():
    text = views.load(ROOT / "specs" / "fg_mirror_p.views.yaml", ROOT / "cells" / "fg_mirror_p.spice")
    signal = [port.name for port in text.ports if port.use == "signal"]
    assert signal == ["RUN", "RUN_B"]


def test_order_comes_from_the_netlist(tmp_path):
    path = written(tmp_path, lambda data: data.update(ports=dict(reversed(list(data["ports"].items())))))
    assert [port.name for port in views.load(path, NETLIST).ports] == PORTS


@pytest.mark.parametrize("change, message", [
    (lambda data: data["ports"].pop("OUTN"), "OUTN is a port of fg_bias_cell but is not described"),
    (lambda data: data["ports"].update(fg={"direction": "inout", "run": "x", "measure": "y"}),
     "fg is not a port of fg_bias_cell"),
    (lambda data: data["ports"]["VG"].update(direction="analog"), "'analog' is not one of"),
    (lambda data: data["ports"]["VG"].pop("run"), r"ports.VG.run: expected text"),
    (lambda data: data["ports"]["VG"].update(use="bias"), r"ports.VG.use: 'bias' is not a LEF use"),
    (lambda data: data["ports"]["VG"].update(use=""), r"ports.VG.use: expected text"),
    (lambda data: data["ports"]["VG"].update(usage="signal"), r"ports.VG: unknown key usage"),
    (lambda data: data.update(cell="other_cell"), "no subcircuit other_cell"),
    (lambda data: data.update(colour="blue"), "unknown key colour"),
    (lambda data: data.update(devices={}), "devices: expected a table"),
    (lambda data: data.pop("description"), "description: expected text"),
    (lambda data: data.update(conditions=""), "conditions: expected text"),
    (lambda data: data.update(conditions=["3.0 V"]), "conditions: expected text"),
])
def test_bad_view_text_fails(tmp_path, change, message):
    with pytest.raises(views.ViewError, match=message):
        views.load(written(tmp_path, change), NETLIST)


def test_garbled_or_missing_file_fails(tmp_path):
    garbled = tmp_path / "garbled.yaml"
    garbled.write_text("ports: [VDD\n")
    with pytest.raises(views.ViewError, match="not valid YAML"):
        views.load(garbled, NETLIST)
    with pytest.raises(views.ViewError, match="cannot be read"):
        views.load(tmp_path / "absent.yaml", NETLIST)
