import re
from types import SimpleNamespace

import pytest

from gaumira.netlist import mirror_module, spice_text
from gaumira.netlist.__main__ import main
from gaumira.params import load_cell
from gaumira.plan import plan_cell
from tests.conftest import ROOT, loaded_packages
from tests.refused import CASES, REFUSED


def finger(device, d, w, l):
    return SimpleNamespace(device=device, d=d, g="G", s="S", b="B", w=w, l=l)


PARAMS = SimpleNamespace(name="stub_mirror", primitive="mirror", device="pfet_g5v0d10v5")
PLAN = SimpleNamespace(
    ports=["D2", "D1", "G", "S", "B"],
    fingers=[finger("dummy", "S", 2.0, 1.0), finger("M1", "D1", 2.0, 1.0),
             finger("M2", "D2", 3.5, 0.75), finger("dummy", "S", 2.0, 1.0)],
)


def instance_lines(text):
    return re.findall(r"^x(\S+)\n\+ (.*?) \n\+ (\S+)\n\+ (.*?) $", text, re.MULTILINE)


def test_ports_instances_and_sizes():
    text = spice_text(mirror_module(PARAMS, PLAN))
    assert re.search(r"^\.SUBCKT stub_mirror\n\+ D2 D1 G S B $", text, re.MULTILINE)
    instances = instance_lines(text)
    assert len(instances) == len(PLAN.fingers)
    assert [name for name, *_ in instances] == ["dummy_0", "M1_0", "M2_0", "dummy_1"]
    for (name, nets, device, values), planned in zip(instances, PLAN.fingers):
        assert device == "sky130_fd_pr__pfet_g5v0d10v5"
        assert nets.split() == [planned.d, planned.g, planned.s, planned.b]
        assert f"w='{planned.w:g}' l='{planned.l:g}' nf='1'" in values
        assert "mult='1' m='1'" in values


def test_unknown_device_is_refused():
    with pytest.raises(ValueError, match="no kit device"):
        mirror_module(SimpleNamespace(name="x", device="nfet_01v8"), PLAN)


def test_missing_cell_file_fails_clearly(tmp_path, capsys):
    with pytest.raises(SystemExit) as stop:
        main([str(tmp_path / "absent.toml"), "-o", str(tmp_path / "absent.spice")])
    assert stop.value.code == 2
    assert "absent.toml: no such cell file" in capsys.readouterr().err
    assert not (tmp_path / "absent.spice").exists()


@pytest.mark.parametrize("case", sorted(REFUSED))
def test_bad_parameters_write_no_netlist(case, tmp_path, capsys):
    output = tmp_path / "cell.spice"
    with pytest.raises(SystemExit) as stop:
        main([str(CASES / "bad_params" / f"{case}.toml"), "-o", str(output)])
    assert stop.value.code == 2
    assert REFUSED[case] in capsys.readouterr().err
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("cell", sorted((ROOT / "cells").glob("*.toml")), ids=lambda path: path.stem)
def test_cell_netlist_has_one_device_per_finger(cell):
    plan = plan_cell(load_cell(cell))
    text = spice_text(mirror_module(plan.params, plan))
    assert len(instance_lines(text)) == len(plan.fingers)


def test_netlist_side_loads_no_klayout():
    loaded = loaded_packages("gaumira.netlist", "gaumira.netlist.__main__")
    assert "hdl21" in loaded
    assert "klayout" not in loaded
