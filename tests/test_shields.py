import copy
import tomllib

import klayout.db as db
import pytest

from gaumira.checks import CheckError
from gaumira.checks.extract import extract
from gaumira.checks.layout import Expected, judge, main
from gaumira.checks.shields import unshielded_runs
from gaumira.mirror import draw_mirror
from gaumira.params import check, load_cell
from gaumira.route import draw_route
from tests.conftest import ROOT
from tests.layouts import draw, listing, load

PAIR = {"Q": "quiet", "DIG": "digital"}
GROUNDED = PAIR | {"VSS": "supply"}


def runs(description, tags, tmp_path):
    return unshielded_runs(extract(draw(description, tmp_path / "case.gds")), tags)


def moved(name, wire, **changes):
    description = copy.deepcopy(load(name))
    description["wire"][wire].update(changes)
    return description


def test_runs_match_the_count_read_from_the_case(tmp_path):
    description = load("shield_count")
    tags = {wire["net"]: "quiet" if wire["net"].startswith("Q") else "digital" for wire in description["wire"]}
    tags["VSS"] = "supply"
    found = runs(description, tags, tmp_path)
    assert len(found) == description["runs"]
    assert sorted(found) == [("Q1", "met1", "DIG1", "met2"), ("Q2", "met2", "DIG3", "met3")]


# edge to edge 3.1 um holds, 2.9 um does not
@pytest.mark.parametrize("bottom, count", [(3600, 0), (3400, 1)])
def test_a_digital_wire_just_past_the_reach(bottom, count, tmp_path):
    description = moved("shield_pair", 1, at=[0, bottom, 20000, bottom + 500])
    assert len(runs(description, PAIR, tmp_path)) == count


def test_a_grounded_wire_between_shields(tmp_path):
    assert runs(load("shield_between"), GROUNDED, tmp_path) == []


def test_an_untagged_ground_does_not_shield(tmp_path):
    assert len(runs(load("shield_between"), PAIR, tmp_path)) == 1


def test_a_shield_on_another_net_does_not_shield(tmp_path):
    description = moved("shield_between", 1, net="X")
    assert len(runs(description, PAIR | {"X": "supply"}, tmp_path)) == 1


def test_an_unlabelled_shield_does_not_shield(tmp_path):
    description = moved("shield_between", 1)
    del description["wire"][1]["net"]
    assert len(runs(description, PAIR, tmp_path)) == 1


def test_a_shield_shorter_than_the_run_does_not_shield(tmp_path):
    description = moved("shield_between", 1, at=[0, 1700, 10000, 2200])
    assert len(runs(description, GROUNDED, tmp_path)) == 1


@pytest.mark.parametrize("layer, at, count", [
    ("met2", [0, 3400, 20000, 3900], 1),
    ("met2", [0, 3600, 20000, 4100], 0),
    ("met2", [0, 0, 20000, 500], 1),
    ("met3", [0, 0, 20000, 500], 0),
    ("li", [0, 3400, 20000, 3900], 1),
])
def test_digital_wires_on_adjacent_metals_count(layer, at, count, tmp_path):
    description = moved("shield_pair", 1, layer=layer, at=at)
    assert len(runs(description, PAIR, tmp_path)) == count


def test_tag_order_does_not_change_the_count(tmp_path):
    description = load("shield_count")
    nets = [wire["net"] for wire in description["wire"]]
    tags = {net: "quiet" if net.startswith("Q") else "digital" for net in nets} | {"VSS": "supply"}
    backwards = dict(reversed(list(tags.items())))
    assert sorted(runs(description, tags, tmp_path)) == sorted(runs(description, backwards, tmp_path))


def test_a_tag_on_a_net_that_is_not_drawn_is_refused(tmp_path):
    with pytest.raises(CheckError, match="net CLK is tagged digital but the layout has no such net"):
        runs(load("shield_pair"), PAIR | {"CLK": "digital"}, tmp_path)


# the drawn routes

def route(name, tmp_path, remove=None):
    params = load_cell(ROOT / "cells" / f"{name}.toml")
    canvas, _ = draw_route(params)
    if remove:
        layer = canvas.index[params.layer]
        kept = db.Region(canvas.cell.shapes(layer)).not_interacting(db.Region(db.Box(*remove)))
        canvas.cell.shapes(layer).clear()
        canvas.cell.shapes(layer).insert(kept)
    gds = tmp_path / f"{name}.gds"
    canvas.write(gds)
    return params, gds


@pytest.mark.parametrize("name", ["route_met1", "route_met2_dig"])
def test_drawn_routes_hold(name, tmp_path):
    params, gds = route(name, tmp_path)
    judged = judge(gds, params)
    assert (judged.unshielded_quiet_digital_runs, judged.rows, judged.ring_gaps) == (0, 0, 0)


# signoff's lvs takes no cell without devices, so the nets are compared with the ports here
@pytest.mark.parametrize("name", ["route_met1", "route_met2_dig"])
def test_route_nets_are_its_ports_each_in_one_piece(name, tmp_path):
    params, gds = route(name, tmp_path)
    header = (ROOT / "build" / "netlist" / f"{name}.spice").read_text().split(".SUBCKT")[1].split("*")[0]
    ports = set(header.split()[1:]) - {"+"}
    extraction = extract(gds)
    assert extraction.nets == ports == set(params.nets)
    assert set(extraction.pieces.values()) == {1}


def test_a_route_without_its_upper_shield_fails(tmp_path):
    params, gds = route("route_met2_dig", tmp_path)
    shield = [polygon.bbox() for polygon in extract(gds).wires["VSS"]["met2"].each()]
    upper = max(shield, key=lambda box: box.top)
    params, gds = route("route_met2_dig", tmp_path, remove=(upper.left + 1000, upper.bottom + 1, upper.left + 1001, upper.top - 1))
    assert judge(gds, params).unshielded_quiet_digital_runs == 1


def test_a_missing_tag_table_is_refused(tmp_path):
    params, gds = route("route_met1", tmp_path)
    with pytest.raises(CheckError, match="no tag table"):
        judge(gds, params, expected=Expected(mirrors=[], sources=set(), rings=[], tags=None))


def test_transistors_in_a_route_are_refused(tmp_path):
    params = load_cell(ROOT / "cells" / "route_met1.toml")
    canvas, _ = draw_mirror(load_cell(ROOT / "cells" / "mirror_n1x4_l05.toml"))
    canvas.cell.name = "route_met1"
    gds = tmp_path / "route_met1.gds"
    canvas.write(gds)
    with pytest.raises(CheckError, match="transistors in a cell that has none"):
        judge(gds, params)


@pytest.mark.parametrize("order", [("good", "broken"), ("broken", "good")])
def test_runs_add_up_over_cells_in_both_orders(order, tmp_path, capsys):
    folder = tmp_path / "params"
    folder.mkdir()
    for name in order:
        text = (ROOT / "cells" / "route_met2_dig.toml").read_text()
        (folder / f"{name}.toml").write_text(text)
        params = load_cell(folder / f"{name}.toml")
        canvas, _ = draw_route(params)
        if name == "broken":
            layer = canvas.index["met2"]
            top = max(polygon.bbox().top for polygon in db.Region(canvas.cell.shapes(layer)).each()
                      if polygon.bbox().height() == params.nm("shield"))
            kept = db.Region(canvas.cell.shapes(layer)).not_interacting(db.Region(db.Box(1000, top - 2, 1001, top - 1)))
            canvas.cell.shapes(layer).clear()
            canvas.cell.shapes(layer).insert(kept)
        canvas.write(tmp_path / f"{name}.gds")
    assert main([str(listing(tmp_path, order)), "--folders", str(folder)]) == 0
    found = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert found["unshielded_quiet_digital_runs"] == "1"


# MEN: gate on EN, drain on node B, drawn as the stimulator draws it and with the library's own strap

MEN_TAGS = {"G": "digital", "D1": "quiet"}


def men_runs(reach, tmp_path):
    """MEN's unshielded runs: reach None for the library strap, "sizes" for the sizes file's own reach."""
    table = tomllib.loads((ROOT / "blocks" / "stimulator" / "sizes.toml").read_text())["cell"]["men"]
    if reach == "sizes":
        assert table["gate_reach"] > 3
    elif reach is None:
        table = {key: value for key, value in table.items() if key != "gate_reach"}
    else:
        table = table | {"gate_reach": reach}
    canvas, _ = draw_mirror(check("men", table | {"nets": MEN_TAGS}))
    gds = tmp_path / "men.gds"
    canvas.write(gds)
    return unshielded_runs(extract(gds), MEN_TAGS)


def test_men_as_drawn_takes_its_gate_out_of_reach(tmp_path):
    assert men_runs("sizes", tmp_path) == []


def test_men_with_the_library_strap_has_runs(tmp_path):
    assert len(men_runs(None, tmp_path)) >= 1


# one grid step either side of the poly that puts the gate bar 3 um from the drain's metal
@pytest.mark.parametrize("reach, count", [(2.825, 0), (2.82, 2)])
def test_men_gate_reach_just_past_the_limit(reach, count, tmp_path):
    assert len(men_runs(reach, tmp_path)) == count
