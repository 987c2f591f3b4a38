import re
import subprocess
import sys
from pathlib import Path

import pytest

from blocks.stimulator import schematic
from gaumira.netlist import spice_text

ROOT = Path(__file__).resolve().parents[1]
SIZES = ROOT / "blocks" / "stimulator" / "sizes.toml"
README = ROOT / "blocks" / "stimulator" / "README.md"
KIT = ("sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v5", "sky130_fd_pr__cap_mim_m3_1")


@pytest.fixture(scope="module")
def netlist():
    return spice_text(schematic.stimulator_module(schematic.load_sizes(SIZES)))


def subcircuits(text):
    """Each subcircuit's ports and its instances as (name, nets, model, parameters)."""
    found = {}
    for match in re.finditer(r"^\.SUBCKT (\S+)\n\+ ([^\n]*)\n(.*?)^\.ENDS", text, re.M | re.S):
        instances = re.findall(r"^(x\S+)\n\+ ([^\n]*)\n\+ (\S+)\n(?:\+ ([^\n]*)\n)?", match[3], re.M)
        found[match[1]] = (match[2].split(), [(name, nets.split(), model, parameters or "")
                                              for name, nets, model, parameters in instances])
    return found


def test_ports_are_the_readme_pins(netlist):
    pins = re.findall(r"^\| (\w+(?:, \w+)*) \| (?:supply|analog in|analog out|digital in) \|",
                      README.read_text(), re.M)
    names = [name for group in pins for name in group.split(", ")]
    ports, _ = subcircuits(netlist)["stimulator"]
    assert sorted(ports) == sorted(names)
    assert tuple(ports) == schematic.PORTS


def test_only_kit_devices_and_own_subcircuits(netlist):
    circuits = subcircuits(netlist)
    for name, (_, instances) in circuits.items():
        for instance, _, model, _ in instances:
            assert model in KIT or model in circuits, f"{name}.{instance} is a {model}"
    # no element other than subcircuit instances: no ideal source, resistor or capacitor
    for line in netlist.splitlines():
        assert not re.match(r"^[vierclgfbh]\S*\s", line, re.I), line


def test_no_multiplier_on_own_subcircuits(netlist):
    circuits = subcircuits(netlist)
    for _, (_, instances) in circuits.items():
        for instance, _, model, parameters in instances:
            if model in circuits:
                assert not re.search(r"\bm\s*=", parameters), instance
            else:
                assert "m='1'" in parameters or "mf='1'" in parameters, instance


def flat_devices(circuits, name="stimulator", nets=None):
    """Kit devices of a subcircuit with their nets in the block's names."""
    ports, instances = circuits[name]
    mapping = dict(zip(ports, nets or ports))
    for instance, instance_nets, model, _ in instances:
        resolved = [mapping.get(net, f"{name}/{net}") for net in instance_nets]
        if model in circuits:
            yield from flat_devices(circuits, model, resolved)
        else:
            yield model, resolved


def test_bodies_on_the_rails(netlist):
    """Every body sits on its rail but those of the M4 cascodes, which sit on their sources in wells of their own."""
    devices = list(flat_devices(subcircuits(netlist)))
    assert len(devices) > 300
    on_source = 0
    for model, nets in devices:
        if model.endswith("nfet_g5v0d10v5"):
            assert nets[3] == "VSS", nets
        elif model.endswith("pfet_g5v0d10v5") and nets[3].rpartition("/")[2] in ("Z4", "Z4O"):
            assert nets[2] == nets[3], nets
            on_source += 1
        elif model.endswith("pfet_g5v0d10v5"):
            assert nets[3] == "VDD", nets
    # two fingers and two end dummies in each cascode
    assert on_source == 8


def test_output_mirror_is_one_primitive(netlist):
    circuits = subcircuits(netlist)
    _, instances = circuits["stimulator"]
    mirror = [nets for instance, nets, model, _ in instances if instance == "xm12"]
    assert mirror == [["D1", "OUT", "B", "VDD", "VDD"]]
    fingers = [nets for model, nets in flat_devices(circuits, "stimulator_m12", ["D1", "OUT", "B", "VDD", "VDD"])]
    assert sum(nets[0] == "D1" for nets in fingers) == 2
    assert sum(nets[0] == "OUT" for nets in fingers) == 40


def test_labelled_nets_exist(netlist):
    _, instances = subcircuits(netlist)["stimulator"]
    nets = {net for _, instance_nets, _, _ in instances for net in instance_nets}
    assert {"B", "G3", "A", "D1", "OUT"} <= nets


def test_missing_sizes_file_fails(tmp_path):
    with pytest.raises(schematic.SizesError, match="no such sizes file"):
        schematic.load_sizes(tmp_path / "absent.toml")


def test_garbled_sizes_file_fails(tmp_path):
    path = tmp_path / "sizes.toml"
    path.write_text("[cell.m12\nw = ")
    with pytest.raises(schematic.SizesError, match="not valid TOML"):
        schematic.load_sizes(path)


def test_missing_and_unknown_cells_fail(tmp_path):
    text = SIZES.read_text()
    path = tmp_path / "sizes.toml"
    path.write_text(text.replace("[cell.men]", "[cell.menx]"))
    with pytest.raises(schematic.SizesError, match=r"missing \['men'\], unknown \['menx'\]"):
        schematic.load_sizes(path)


def test_cell_with_other_ports_fails(tmp_path):
    text = SIZES.read_text()
    path = tmp_path / "sizes.toml"
    path.write_text(re.sub(r"(\[cell\.m3_upper\][^\[]*ratio = )\[1\]", r"\1[1, 1]", text))
    with pytest.raises(schematic.SizesError, match="m3_upper"):
        schematic.stimulator_module(schematic.load_sizes(path))


def test_command_line_writes_the_netlist(tmp_path):
    output = tmp_path / "stimulator.spice"
    result = subprocess.run([sys.executable, str(ROOT / "blocks" / "stimulator" / "schematic.py"), str(SIZES),
                             "-o", str(output)], capture_output=True, text=True, cwd=ROOT,
                            env={"PYTHONPATH": str(ROOT), "PATH": "/usr/bin:/bin"})
    assert result.returncode == 0, result.stderr
    assert ".SUBCKT stimulator\n" in output.read_text()


def test_the_source_cell_holds_every_primitive_with_out_as_a_port(tmp_path, netlist):
    output = tmp_path / "stimulator_source.spice"
    result = subprocess.run([sys.executable, str(ROOT / "blocks" / "stimulator" / "schematic.py"), str(SIZES),
                             "--cell", "stimulator_source", "-o", str(output)], capture_output=True, text=True,
                            cwd=ROOT, env={"PYTHONPATH": str(ROOT), "PATH": "/usr/bin:/bin"})
    assert result.returncode == 0, result.stderr
    ports, instances = subcircuits(output.read_text())["stimulator_source"]
    assert tuple(ports) == schematic.SOURCE_PORTS
    _, whole = subcircuits(netlist)["stimulator"]
    assert instances == [instance for instance in whole if instance[0] != "xbridge"]


def test_cascode_bodies_follow_the_sizing_code():
    from blocks.stimulator import sizing

    cascodes = {name: schematic.CONNECTIONS[name] for name in ("m4_cascode", "m4_cascode_diode")}
    on_source = all(ports["B"] == ports["S"] for ports in cascodes.values())
    on_supply = all(ports["B"] == "VDD" for ports in cascodes.values())
    assert (on_source, on_supply) == (sizing.CASCODE_BODY_AT_SOURCE, not sizing.CASCODE_BODY_AT_SOURCE)
