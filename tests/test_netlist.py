import re
from dataclasses import replace
from types import SimpleNamespace

import pytest

from gaumira.mim_plan import plan_mim
from gaumira.netlist import MODULES, diffpair_module, mim_array_module, mirror_module, spice_text, unit_array_module
from gaumira.netlist.__main__ import main
from gaumira.params import load_cell
from gaumira.plan import plan_cell
from tests.conftest import DEVICE_FILES, MIM_FILES, ROOT, loaded_packages
from tests.refused import CASES, REFUSED


FIXTURES = ROOT / "tests" / "fixtures"


def finger(device, d, l=1.0, w=2.0):
    return SimpleNamespace(device=device, d=d, g="S" if device == "dummy" else "G", s="S", b="B", w=w, l=l)


def row(slots, fingers, strips):
    return SimpleNamespace(slots=slots, fingers=fingers, strips=strips)


PARAMS = SimpleNamespace(name="stub_mirror", primitive="mirror", device="pfet_g5v0d10v5", w=2.0)
PLAN = SimpleNamespace(
    ports=["D2", "D1", "G", "S", "B"],
    rows=[row("AB", [finger("M1", "D1"), finger("M2", "D2", 0.75), finger("M2", "D2", 0.75)],
              ("D1", "S", "D2", "S")),
          row("x", [finger("dummy", "S"), finger("dummy", "S")], ("S", "S", "S"))],
)
STUB_FINGERS = [planned for planned_row in PLAN.rows for planned in planned_row.fingers]


def instance_lines(text):
    return re.findall(r"^x(\S+)\n\+ (.*?) \n\+ (\S+)\n\+ (.*?) $", text, re.MULTILINE)


def netlist_devices(text):
    found = []
    for name, nets, device, values in instance_lines(text):
        d, g, s, b = nets.split()
        pairs = dict(re.findall(r"(\w+)='([^']*)'", values))
        found.append(dict(name=name, d=d, g=g, s=s, device=device,
                          **{key.lower(): float(pairs[key]) for key in ("ad", "As", "pd", "ps", "nrd", "nrs")}))
    return found


def magic_devices(path):
    assert path.is_file(), f"{path} is missing"
    lines = path.read_text().splitlines()
    assert lines and lines[0].startswith("*"), f"{path} does not begin with its comment line"
    found = []
    for line in lines[1:]:
        match = re.fullmatch(r"X\S+ (\S+) (\S+) (\S+) (\S+) (\S+)((?: \w+=\S+)+)", line)
        assert match, f"{path}: unparsed line {line!r}"
        d, g, s, b, device, values = match.groups()
        pairs = dict(pair.split("=") for pair in values.split())
        found.append(dict(d=d, g=g, s=s, device=device, **{key: float(pairs[key]) for key in ("ad", "as", "pd", "ps")}))
    assert found, f"{path} has no device lines"
    return found


def junction_on(device, net):
    """Area and perimeter of the device's junction on net, zero where it has none."""
    area = perimeter = 0.0
    if device["d"] == net:
        area, perimeter = area + device["ad"], perimeter + device["pd"]
    if device["s"] == net:
        area, perimeter = area + device["as"], perimeter + device["ps"]
    return area, perimeter


def net_total(devices, net):
    sides = [junction_on(device, net) for device in devices]
    return sum(area for area, _ in sides), sum(perimeter for _, perimeter in sides)


def test_ports_instances_and_sizes():
    text = spice_text(mirror_module(PARAMS, PLAN))
    assert re.search(r"^\.SUBCKT stub_mirror\n\+ D2 D1 G S B $", text, re.MULTILINE)
    instances = instance_lines(text)
    assert len(instances) == len(STUB_FINGERS)
    assert [name for name, *_ in instances] == ["M1_0", "M2_0", "M2_1", "dummy_0", "dummy_1"]
    for (name, nets, device, values), planned in zip(instances, STUB_FINGERS):
        assert device == "sky130_fd_pr__pfet_g5v0d10v5"
        assert nets.split() == [planned.d, planned.g, planned.s, planned.b]
        assert f"w='{planned.w:g}' l='{planned.l:g}' nf='1'" in values
        assert "mult='1' m='1'" in values


def test_unknown_device_is_refused():
    with pytest.raises(ValueError, match="no kit device"):
        mirror_module(SimpleNamespace(name="x", device="nfet_01v8", w=2.0), PLAN)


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


def cell_text(plan):
    return spice_text(MODULES[plan.params.primitive](plan.params, plan))


@pytest.mark.parametrize("cell", DEVICE_FILES, ids=lambda path: path.stem)
def test_cell_netlist_has_one_device_per_finger(cell):
    plan = plan_cell(load_cell(cell))
    assert len(instance_lines(cell_text(plan))) == len(plan.fingers)


@pytest.mark.parametrize("cell", DEVICE_FILES, ids=lambda path: path.stem)
def test_cell_netlist_devices_match_the_plan(cell):
    plan = plan_cell(load_cell(cell))
    text = cell_text(plan)
    assert re.search(rf"^\.SUBCKT {plan.params.name}\n\+ {' '.join(plan.ports)} $", text, re.MULTILINE)
    found = netlist_devices(text)
    counts = {}
    for device, planned in zip(found, plan.fingers, strict=True):
        index = counts.get(planned.device, 0)
        counts[planned.device] = index + 1
        assert device["name"] == f"{planned.device}_{index}"
        assert (device["d"], device["g"], device["s"]) == (planned.d, planned.g, planned.s)


def test_stub_junctions_by_hand():
    # 2 um wide, end strips 0.265 um and inner strips 0.28 um, contacts 0.14 um from the gate
    end = (0.265 * 2.0, 2 * 0.265 + 2 * 2.0)
    inner = (0.28 * 2.0 / 2, (2 * 0.28 + 2 * 2.0) / 2)
    expected = {
        "M1_0": (end, inner),
        "M2_0": (inner, inner),
        "M2_1": (inner, end),
        "dummy_0": (end, inner),
        "dummy_1": (inner, end),
    }
    found = netlist_devices(spice_text(mirror_module(PARAMS, PLAN)))
    assert [device["name"] for device in found] == list(expected)
    for device in found:
        (ad, pd), (area, perimeter) = expected[device["name"]]
        assert (device["ad"], device["as"], device["pd"], device["ps"]) == pytest.approx((ad, area, pd, perimeter))
        assert (device["nrd"], device["nrs"]) == pytest.approx((0.14 / 2.0, 0.14 / 2.0))


@pytest.mark.parametrize("rows, message", [
    ([row("A", [finger("dummy", "S"), finger("M1", "D1")], ("S", "S"))], "need 3 strips, not 2"),
    ([row("A", [finger("dummy", "S"), finger("M1", "D1")], ("S", "S", "D2"))], "not on its drain D1"),
    ([row("A", [finger("M1", "D1"), finger("M1", "D1", w=3.5)], ("S", "D1", "S"))], "3.5 um wide in a 2 um row"),
], ids=["strip_count", "drain_strip_missing", "width"])
def test_garbled_row_is_refused(rows, message):
    with pytest.raises(ValueError, match=message):
        mirror_module(PARAMS, SimpleNamespace(ports=PLAN.ports, rows=rows))


@pytest.mark.parametrize("cell", DEVICE_FILES, ids=lambda path: path.stem)
def test_cell_junctions_cover_every_strip(cell):
    plan = plan_cell(load_cell(cell))
    found = netlist_devices(cell_text(plan))
    strips = sum(2 * 0.265 + (len(planned.fingers) - 1) * 0.28 for planned in plan.rows)
    assert sum(device["ad"] + device["as"] for device in found) == pytest.approx(strips * plan.params.w)


def test_junctions_agree_with_magic():
    magic = magic_devices(FIXTURES / "magic_mirror_n1x4_l05.spice")
    plan = plan_cell(load_cell(ROOT / "cells" / "mirror_n1x4_l05.toml"))
    ours = netlist_devices(spice_text(mirror_module(plan.params, plan)))
    assert len(plan.rows) == 1 and len(ours) == len(magic)

    # first D1 finger, which has inner strips on both sides
    fingers = plan.rows[0].fingers
    index = next(index for index, planned in enumerate(fingers) if planned.d == "D1")
    assert 0 < index < len(fingers) - 1
    ours_device = ours[index]
    magic_device = next(device for device in magic if device["g"] == "G" and "D1" in (device["d"], device["s"]))
    assert (ours_device["ad"], ours_device["pd"]) == pytest.approx(junction_on(magic_device, "D1"), rel=0.05)
    assert (ours_device["as"], ours_device["ps"]) == pytest.approx(junction_on(magic_device, "S"), rel=0.05)

    # magic lumps the area of S onto a few devices, so only the drains are compared as totals
    for net in ("D1", "D2"):
        assert net_total(ours, net) == pytest.approx(net_total(magic, net), rel=0.05)


PAIR_PARAMS = SimpleNamespace(name="stub_pair", primitive="diffpair", device="nfet_g5v0d10v5", w=2.0)


def pair_finger(device, d, g, s):
    return SimpleNamespace(device=device, d=d, g=g, s=s, b="B", w=2.0, l=1.0)


def pair_plan(second_gate="G2"):
    tail = row("TT", [pair_finger("dummy", "TS", "TS", "TS"), pair_finger("tail", "S", "TG", "TS"),
                      pair_finger("tail", "S", "TG", "TS"), pair_finger("dummy", "TS", "TS", "TS")],
               ("TS", "TS", "S", "TS", "TS"))
    pair = row("AB", [pair_finger("dummy", "D1", "S", "S"), pair_finger("M1", "D1", "G1", "S"),
                      pair_finger("M2", "D2", second_gate, "S"), pair_finger("dummy", "D2", "S", "S")],
               ("S", "D1", "S", "D2", "S"))
    return SimpleNamespace(ports=["D1", "D2", "G1", "G2", "S", "TG", "TS", "B"], rows=[tail, pair])


def test_pair_instances_and_nets():
    text = spice_text(diffpair_module(PAIR_PARAMS, pair_plan()))
    assert re.search(r"^\.SUBCKT stub_pair\n\+ D1 D2 G1 G2 S TG TS B $", text, re.MULTILINE)
    found = netlist_devices(text)
    assert [device["name"] for device in found] == ["dummy_0", "tail_0", "tail_1", "dummy_1",
                                                     "dummy_2", "M1_0", "M2_0", "dummy_3"]
    assert [(device["d"], device["g"], device["s"]) for device in found] == [
        ("TS", "TS", "TS"), ("S", "TG", "TS"), ("S", "TG", "TS"), ("TS", "TS", "TS"),
        ("D1", "S", "S"), ("D1", "G1", "S"), ("D2", "G2", "S"), ("D2", "S", "S")]


@pytest.mark.parametrize("module, plan, message", [
    (diffpair_module, pair_plan("G1"), "finger of M2 with its gate on G1, not G2"),
    (mirror_module, pair_plan(), "finger of tail with its gate on TG, not G"),
], ids=["crossed_pair_gate", "pair_plan_as_mirror"])
def test_a_finger_on_the_wrong_gate_is_refused(module, plan, message):
    with pytest.raises(ValueError, match=message):
        module(PAIR_PARAMS, plan)


UNIT_PARAMS = SimpleNamespace(name="stub_units", primitive="unit_array", device="pfet_g5v0d10v5", w=2.0)


def unit_plan(border_rows=1, top=None):
    border = row("xx", [finger("dummy", "S"), finger("dummy", "S")], ("S", "S", "S"))
    units = row("AB", [finger("M1", "D1"), finger("M2", "D2")], ("D1", "S", "D2"))
    return SimpleNamespace(ports=["D1", "D2", "G", "S", "B"], rows=[border, units, top or border],
                           border_rows=border_rows)


def test_unit_array_writes_its_dummy_rows():
    found = netlist_devices(spice_text(unit_array_module(UNIT_PARAMS, unit_plan())))
    assert [device["name"] for device in found] == ["dummy_0", "dummy_1", "M1_0", "M2_0", "dummy_2", "dummy_3"]
    assert [(device["d"], device["g"], device["s"]) for device in found] == [
        ("S", "S", "S"), ("S", "S", "S"), ("D1", "G", "S"), ("D2", "G", "S"), ("S", "S", "S"), ("S", "S", "S")]


@pytest.mark.parametrize("plan, message", [
    (unit_plan(border_rows=0), "needs a row of dummies below and above its units"),
    (unit_plan(top=row("AB", [finger("M1", "D1"), finger("M2", "D2")], ("D1", "S", "D2"))),
     "dummy row 2 holds M1 on D1, G, S, where only dummies on S may stand"),
    (unit_plan(top=row("xx", [finger("dummy", "D1"), finger("dummy", "S")], ("D1", "S", "S"))),
     "dummy row 2 holds dummy on D1, S, S"),
], ids=["no_border", "units_on_top", "dummy_on_a_drain"])
def test_a_unit_array_without_its_dummy_rows_is_refused(plan, message):
    with pytest.raises(ValueError, match=message):
        unit_array_module(UNIT_PARAMS, plan)


def test_dac_weights_are_one_device_each_in_the_netlist():
    plan = plan_cell(load_cell(ROOT / "cells" / "unit_array_dac5.toml"))
    found = netlist_devices(cell_text(plan))
    drains = {}
    for device in found:
        if device["g"] == "G":
            drains[device["d"]] = drains.get(device["d"], 0) + 1
    assert drains == {f"D{index + 1}": 2 * weight for index, weight in enumerate((1, 2, 4, 8, 16, 31))}
    length = len(plan.rows[0].fingers)
    border = found[:length] + found[-length:]
    assert all(device["name"].startswith("dummy_") for device in border)
    assert {(device["d"], device["g"], device["s"]) for device in border} == {("S", "S", "S")}


def test_netlist_side_loads_no_klayout():
    loaded = loaded_packages("gaumira.netlist", "gaumira.netlist.__main__")
    assert "hdl21" in loaded
    assert "klayout" not in loaded


# mim arrays

def capacitor_lines(text):
    return re.findall(r"^x(\S+)\n\+ (\S+) (\S+) \n\+ (\S+)\n\+ (.*?) $", text, re.MULTILINE)


@pytest.mark.parametrize("cell", MIM_FILES, ids=lambda path: path.stem)
def test_one_kit_capacitor_a_unit_with_the_top_plate_first(cell):
    params = load_cell(cell)
    plan = plan_mim(params)
    text = spice_text(mim_array_module(params, plan))
    assert re.search(rf"^\.SUBCKT {params.name}\n\+ {' '.join(plan.ports)} $", text, re.MULTILINE)
    found = capacitor_lines(text)
    assert len(found) == len(plan.units)
    assert sorted((top, bottom) for _, top, bottom, _, _ in found) == sorted((unit.top, "BOT") for unit in plan.units)
    for name, top, bottom, device, values in found:
        assert device == "sky130_fd_pr__cap_mim_m3_1"
        assert values == f"w='{params.w:g}' l='{params.l:g}' mf='1'"
        assert name.startswith("dummy_") == (top == "BOT")
    assert " m=" not in text


def test_mim_netlist_and_magic_hold_the_same_units():
    params = load_cell(ROOT / "cells" / "mim_cc.toml")
    ours = capacitor_lines(spice_text(mim_array_module(params, plan_mim(params))))
    magic = re.findall(r"^X\S+ (\S+) (\S+) sky130_fd_pr__cap_mim_m3_1 l=(\S+) w=(\S+)$",
                       (FIXTURES / "magic_mim_cc.spice").read_text(), re.MULTILINE)
    assert sorted((top, bottom) for _, top, bottom, _, _ in ours) == \
        sorted((top, bottom) for top, bottom, _, _ in magic)
    assert {(float(w), float(l)) for _, _, w, l in magic} == {(params.w, params.l)}


def test_a_mim_unit_on_no_port_is_refused():
    params = load_cell(ROOT / "cells" / "mim_cc.toml")
    plan = plan_mim(params)
    with pytest.raises(ValueError, match="which is no port"):
        stray = replace(plan.units[0], top="T2")
        mim_array_module(params, SimpleNamespace(ports=["T1", "BOT"], units=plan.units + [stray]))


def test_a_mim_array_of_another_device_is_refused():
    params = load_cell(ROOT / "cells" / "mim_cc.toml")
    with pytest.raises(ValueError, match="no kit device"):
        mim_array_module(replace(params, device="cap_mim_m3_2"), plan_mim(params))
