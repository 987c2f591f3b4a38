import itertools
import tomllib
from dataclasses import replace
from fractions import Fraction

import klayout.db as db
import pytest

from gaumira.checks import CheckError
from gaumira.checks.extract import Extraction, Plate, extract
from gaumira.checks.layout import judge, main
from gaumira.checks.mim import MimArray, mim_faults
from gaumira.mim_array import channel_width, draw_mim_array, routes
from gaumira.mim_plan import BOTTOM, plan_mim
from gaumira.mirror import draw_mirror
from gaumira.params import ParamError, check, load_cell
from gaumira.tech import GRID, LAYERS, rule
from tests.conftest import MIM_FILES, ROOT, loaded_packages
from tests.layouts import case, listing
from tests.refused import CASES, REFUSED

# refusals of a mim_array that name the change that builds
MIM_FIXES = sorted(name for name, message in REFUSED.items()
                   if name.startswith("mim_") and ("builds" in message or "leave" in message))


def params(**changes):
    table = dict(primitive="mim_array", device="cap_mim_m3_1", w=2.0, l=3.0, ratio=[1, 4], pattern="centroid2d")
    table.update(changes)
    return check("case", {key: value for key, value in table.items() if value is not None})


def centroids(plan):
    sums = {}
    for unit in plan.units:
        if not unit.dummy:
            count, x, y = sums.get(unit.top, (0, 0, 0))
            sums[unit.top] = (count + 1, x + unit.column, y + unit.row)
    return {net: (Fraction(x, count), Fraction(y, count)) for net, (count, x, y) in sums.items()}


# parameters and refusals

def fixed(table, message):
    """The parameters with the changes that a refusal names applied to them."""
    advice = message.rpartition("; ")[2]
    if advice.startswith("leave "):
        key = advice.removeprefix("leave ").removesuffix(" out")
        return {name: value for name, value in table.items() if name != key}
    assert advice.endswith(" builds"), message
    changes = advice.removesuffix(" builds").partition(" (")[0]
    return dict(table, **tomllib.loads("\n".join(changes.split(" with "))))


def plate_areas(table):
    return [pytest.approx(count * table["w"] * table["l"]) for count in table["ratio"]]


@pytest.mark.parametrize("name", MIM_FIXES)
def test_a_refusal_that_names_a_fix_builds_with_it(name):
    table = tomllib.loads((CASES / "bad_params" / f"{name}.toml").read_text())
    with pytest.raises(ParamError) as caught:
        plan_mim(check(name, table))
    change = fixed(table, str(caught.value))
    plan = plan_mim(check(name, change))
    assert len(set(centroids(plan).values())) == 1
    assert plate_areas(change) == plate_areas(table)


@pytest.mark.parametrize("w, l, advice", [
    (2.0, 2.0, "ratio = [2, 2] with w = 1.0 (the same plate area with 50 % more edge) builds"),
    (4.0, 2.0, "ratio = [2, 2] with w = 2.0 (the same plate area with 33 % more edge) builds"),
    (2.0, 4.0, "ratio = [2, 2] with l = 2.0 (the same plate area with 33 % more edge) builds"),
    (2.0, 2.005, "ratio = [2, 2] with w = 1.0 (the same plate area with 50 % more edge) builds"),
    (1.99, 1.99, "no ratio keeps the plate area, because neither w nor l halves to 1.0 um or more on the "
                 "5 nm grid"),
    (2.005, 1.995, "no ratio keeps the plate area, because neither w nor l halves to 1.0 um or more on the "
                   "5 nm grid"),
])
def test_two_odd_counts_keep_the_plate_area_with_half_units(w, l, advice):
    with pytest.raises(ParamError) as caught:
        plan_mim(params(w=w, l=l, ratio=[1, 1]))
    message = str(caught.value)
    assert message.endswith(f"; {advice}")
    if advice.endswith(" builds"):
        table = dict(w=w, l=l, ratio=[1, 1])
        change = fixed(table, message)
        edge = 2 * (change["w"] + change["l"]) / (w + l) - 1
        assert f"{round(100 * edge)} % more edge" in message
        assert plate_areas(change) == plate_areas(table)


def test_fingers_of_one_and_no_ring_are_the_defaults():
    assert plan_mim(params(fingers=1, ring="none")).units == plan_mim(params()).units


@pytest.mark.parametrize("value", [True, 1.0, "1"])
def test_fingers_that_only_look_like_one_are_refused(value):
    with pytest.raises(ParamError, match="leave fingers out"):
        params(fingers=value)


def test_the_capm_minimum_itself_is_accepted():
    plan = plan_mim(load_cell(CASES / "good_params" / "mim_at_min.toml"))
    assert plan.params.w == plan.params.l == rule("capm_width") / 1000
    assert sum(not unit.dummy for unit in plan.units) == 3


# placement

GRIDS = [dict(ratio=ratio, dummies=dummies, w=w, l=l)
         for ratio, dummies, (w, l) in itertools.product(
             ([1], [1, 2], [1, 4], [2, 2], [16], [6, 7], [4, 6, 1], [1, 2, 4, 8]), (1, 2),
             ((1.0, 1.0), (6.9, 6.9), (4.0, 10.0), (20.0, 2.0)))]


@pytest.mark.parametrize("point", GRIDS, ids=lambda point: "-".join(str(value) for value in point.values()))
def test_centroid2d_grids_share_one_centroid_inside_their_rings(point):
    plan = plan_mim(params(**point))
    assert set(centroids(plan).values()) == {(Fraction(plan.columns - 1, 2), Fraction(plan.rows - 1, 2))}
    for index, count in enumerate(point["ratio"]):
        assert sum(unit.top == f"T{index + 1}" for unit in plan.units) == count
    ring = point["dummies"]
    for unit in plan.units:
        depth = min(unit.row, unit.column, plan.rows - 1 - unit.row, plan.columns - 1 - unit.column)
        assert unit.dummy == (unit.top == BOTTOM)
        if depth < ring:
            assert unit.dummy
    assert len(plan.units) == plan.rows * plan.columns


@pytest.mark.parametrize("name, grid, size", [
    ("mim_cc", ["A"], (3, 3)),
    ("mim_1x4", ["xxB", "BAB", "Bxx"], (5, 5)),
    ("mim_cb", ["AAAA"] * 4, (6, 6)),
    ("mim_2x2_d2", ["BA", "AB"], (6, 6)),
])
def test_sweep_grids(name, grid, size):
    plan = plan_mim(load_cell(ROOT / "cells" / f"{name}.toml"))
    assert (plan.grid, (plan.rows, plan.columns)) == (grid, size)


def test_rows_choose_the_grid():
    assert plan_mim(params(rows=1)).grid == ["BBABB"]


def test_explicit_rows_read_from_the_top():
    assert plan_mim(params(ratio=[2, 2], pattern="BAx/xAB")).grid == ["xAB", "BAx"]


# routes

@pytest.mark.parametrize("path", MIM_FILES, ids=lambda path: path.stem)
def test_routes_are_half_turn_symmetric(path):
    plan = plan_mim(load_cell(path))
    found, slots = routes(plan)
    assert set(found) == {(unit.row, unit.column) for unit in plan.units if not unit.dummy}
    taken = {(route.channel, route.slot) for route in found.values()}
    assert len(taken) == len(found) and all(0 <= route.slot < slots for route in found.values())
    for (row, column), route in found.items():
        mirrored = found.get((plan.rows - 1 - row, plan.columns - 1 - column))
        if mirrored is not None and (row, column) != (plan.rows - 1 - row, plan.columns - 1 - column):
            assert mirrored.up != route.up
            assert mirrored.channel == plan.columns - route.channel
            assert mirrored.slot == slots - 1 - route.slot


def test_channel_width_grows_one_track_at_a_time():
    widths = [channel_width(slots) for slots in range(6)]
    assert widths[0] == widths[1] == rule("met3_capm_enclosure") + rule("capm_met3_space")
    steps = {later - earlier for earlier, later in zip(widths[2:], widths[3:])}
    assert steps == {rule("via3_size") + 2 * rule("met4_via3_enclosure") + rule("met4_space")}


# layout

@pytest.fixture(scope="module", params=MIM_FILES + [CASES / "good_params" / "mim_at_min.toml"],
                ids=lambda path: path.stem)
def drawn(request):
    parameters = load_cell(request.param)
    canvas, plan = draw_mim_array(parameters)
    return parameters, plan, canvas


def region(canvas, layer):
    return canvas.region(layer).merged()


def test_every_unit_is_one_capm_plate_of_its_size(drawn):
    parameters, plan, canvas = drawn
    plates = region(canvas, "capm")
    assert plates.count() == len(plan.units)
    assert {(plate.bbox().width(), plate.bbox().height()) for plate in plates.each()} == \
        {(parameters.w_nm, parameters.l_nm)}
    assert all(plate.is_box() for plate in plates.each())


def test_plate_rules(drawn):
    _, _, canvas = drawn
    capm, met3, via3 = region(canvas, "capm"), region(canvas, "met3"), region(canvas, "via3")
    enclosure = rule("met3_capm_enclosure")
    assert (capm.sized(enclosure) - met3).is_empty()
    contacts = via3 & capm
    assert (contacts.sized(rule("capm_via3_enclosure")) - capm).is_empty()
    assert (via3 - capm).separation_check(capm, rule("capm_via3_space")).is_empty()
    assert capm.space_check(rule("capm_space")).is_empty()
    plate = met3.interacting(capm)
    assert (met3 - plate).separation_check(capm, rule("capm_met3_space")).is_empty()
    assert (via3 - met3).is_empty() and (via3 - region(canvas, "met4")).is_empty()


def test_metal_widths_and_spaces(drawn):
    _, _, canvas = drawn
    for metal in ("met3", "met4"):
        shapes = region(canvas, metal)
        assert shapes.width_check(rule(f"{metal}_width")).is_empty()
        assert shapes.space_check(rule(f"{metal}_space")).is_empty()


def test_pins(drawn):
    _, plan, canvas = drawn
    found = {}
    for metal in ("met3", "met4"):
        pins = canvas.region(f"{metal}.pin")
        assert (pins - canvas.region(metal)).is_empty()
        for shape in canvas.cell.shapes(canvas.index[f"{metal}.label"]).each():
            point = shape.text.trans.disp
            assert pins.interacting(db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))).count() == 1
            found[shape.text.string] = metal
    assert found == {**{net: "met4" for net in plan.ports[:-1]}, BOTTOM: "met3"}


def test_layout_side_loads_no_hdl21():
    loaded = loaded_packages("gaumira.mim_array", "gaumira.mim_plan")
    assert "klayout" in loaded
    assert not loaded & {"hdl21", "sky130_hdl21"}


def test_plan_loads_no_klayout():
    assert not loaded_packages("gaumira.mim_plan") & {"klayout", "hdl21", "sky130_hdl21"}


# the layout checks on a mim_array

@pytest.mark.parametrize("path", MIM_FILES + [CASES / "good_params" / "mim_at_min.toml"], ids=lambda path: path.stem)
def test_every_drawn_array_holds_its_units(path, tmp_path):
    parameters = load_cell(path)
    canvas, plan = draw_mim_array(parameters)
    gds = tmp_path / f"{parameters.name}.gds"
    canvas.write(gds)
    judged = judge(gds, parameters)
    (found,) = judged.arrays
    assert (found.units, found.dummies) == (sum(parameters.ratio), len(plan.units) - sum(parameters.ratio))
    assert (found.rows, found.columns) == (plan.rows, plan.columns)
    assert (judged.offset_nm, judged.rows, judged.ring_gaps, judged.rings_untied) == (0, 0, 0, 0)


ARRAY = MimArray(tops=("T1", "T2"), units=(1, 2), bottom="BOT", width_nm=2000, length_nm=3000, rings=1)


def grid_of(tops, width=2000, length=3000, bottoms=None):
    """An extraction of plates in rows from the bottom, one top plate net a unit."""
    plates = []
    for row, nets in enumerate(tops):
        for column, net in enumerate(nets):
            x, y = column * 4000, row * 5000
            bottom = bottoms.get((row, column), "BOT") if bottoms else "BOT"
            plates.append(Plate(f"C{row}{column}", net, bottom, (x, y, x + width, y + length)))
    return Extraction(cell="case", gates=[], nets={"T1", "T2", "BOT"}, plates=plates)


RING = ["BOT"] * 5
GOOD = [RING, ["BOT", "T2", "T1", "T2", "BOT"], RING]


def test_a_good_array_passes():
    found = mim_faults(grid_of(GOOD), ARRAY)
    assert (found.units, found.dummies, found.rows, found.columns) == (3, 12, 3, 5)


@pytest.mark.parametrize("tops, message", [
    ([RING, ["BOT", "T2", "T1", "T1", "BOT"], RING], r"units by top plate are T1 2, T2 1, the ratio lists \[1, 2\]"),
    ([RING, ["T2", "BOT", "T1", "T2", "BOT"], RING], "unit of T2 in row 1, column 0 lies in dummy ring 1 of 1"),
    ([RING, ["BOT", "T2", "T1", "T2", "$7"], RING], r"top plate on \$7"),
    ([RING, ["BOT", "T2", "T1", "T2"], RING], "14 capacitors do not fill a grid of 3 rows and 5 columns"),
])
def test_broken_arrays_are_refused(tops, message):
    with pytest.raises(CheckError, match=message):
        mim_faults(grid_of(tops), ARRAY)


def test_the_check_does_not_judge_the_centroid():
    assert mim_faults(grid_of([RING, ["BOT", "T1", "T2", "T2", "BOT"], RING]), ARRAY).units == 3


@pytest.mark.parametrize("width, length", [(1995, 3000), (2005, 3000), (2000, 2995), (2000, 3005)])
def test_a_unit_one_grid_step_off_its_size_is_refused(width, length):
    with pytest.raises(CheckError, match="not 2000 by 3000"):
        mim_faults(grid_of(GOOD, width=width, length=length), ARRAY)


def test_a_second_ring_must_be_dummies_too():
    tops = [["BOT"] * 5, ["BOT", "T2", "T1", "T2", "BOT"], ["BOT"] * 5]
    with pytest.raises(CheckError, match="lies in dummy ring 2 of 2"):
        mim_faults(grid_of(tops), replace(ARRAY, rings=2))


@pytest.mark.parametrize("change, message", [
    (dict(gates=["stray"]), "holds 1 transistors"),
    (dict(plates=[]), "no MIM capacitors"),
    (dict(nets={"T1", "BOT"}), "no net labelled T2"),
])
def test_an_array_that_cannot_be_read_fails(change, message):
    with pytest.raises(CheckError, match=message):
        mim_faults(replace(grid_of(GOOD), **change), ARRAY)


def test_a_bottom_plate_off_its_net_is_refused():
    with pytest.raises(CheckError, match="bottom plate on T1"):
        mim_faults(grid_of(GOOD, bottoms={(0, 0): "T1"}), ARRAY)


def written(name, tmp_path, damage):
    parameters = load_cell(ROOT / "cells" / f"{name}.toml")
    canvas, _ = draw_mim_array(parameters)
    damage(canvas)
    gds = tmp_path / f"{name}.gds"
    canvas.write(gds)
    return gds, parameters


def drop_ties(canvas):
    """Takes away the via3 beside the plates, which tie the dummies' top plates to the bottom plate."""
    layer = canvas.index["via3"]
    capm = canvas.region("capm")
    vias = db.Region(canvas.cell.shapes(layer))
    kept = vias - (vias - capm).interacting(capm.sized(2 * rule("capm_via3_space")))
    canvas.cell.shapes(layer).clear()
    canvas.cell.shapes(layer).insert(kept)


def drop_labels(canvas):
    canvas.cell.shapes(canvas.index["met4.label"]).clear()


@pytest.mark.parametrize("damage, message", [(drop_ties, "top plate on"), (drop_labels, "no net labelled T1")])
def test_a_damaged_array_fails_the_bench(damage, message, tmp_path):
    gds, parameters = written("mim_cc", tmp_path, damage)
    with pytest.raises(CheckError, match=message):
        judge(gds, parameters)


PAIR = ('primitive = "mirror"\ndevice = "pfet_g5v0d10v5"\nw = 1.0\nl = 0.5\nfingers = 2\nratio = [1, 1]\n'
        'pattern = "abba"\n')


def bench_config(tmp_path, names):
    """A configuration over mim_cc as drawn and a mirror pair whose second gate is 20 nm off."""
    folder = tmp_path / "params"
    folder.mkdir(exist_ok=True)
    (folder / "mim_cc.toml").write_text((ROOT / "cells" / "mim_cc.toml").read_text())
    (folder / "pair.toml").write_text(PAIR)
    written("mim_cc", tmp_path, lambda canvas: None)
    case("pair", tmp_path / "pair.gds", cell="pair", shift0=[0, 0, 20, 0])
    return listing(tmp_path, names), folder


@pytest.mark.parametrize("names", [("mim_cc", "pair"), ("pair", "mim_cc")])
def test_an_array_leaves_the_worst_mirror_its_figure_in_both_orders(names, tmp_path, capsys):
    config, folder = bench_config(tmp_path, names)
    assert main([str(config), "--folders", str(folder)]) == 0
    out = capsys.readouterr().out
    assert "mim_cc: 3 rows of 3 MIM units, 8 of them dummies, no transistors" in out
    assert "centroid_offset_um = 0.01\n" in out


def test_a_damaged_array_voids_every_figure(tmp_path, capsys):
    config, folder = bench_config(tmp_path, ("mim_cc", "pair"))
    written("mim_cc", tmp_path, drop_labels)
    assert main([str(config), "--folders", str(folder)]) == 1
    captured = capsys.readouterr()
    assert " = " not in captured.out and "no net labelled T1" in captured.err


def test_klayout_reads_the_top_contact_apart_from_the_bottom_plate(tmp_path):
    gds, _ = written("mim_1x4", tmp_path, lambda canvas: None)
    extraction = extract(gds)
    assert {"T1", "T2", "BOT"} <= extraction.nets
    assert sorted(plate.top for plate in extraction.plates if plate.top != "BOT") == ["T1", "T2", "T2", "T2", "T2"]
    assert {plate.bottom for plate in extraction.plates} == {"BOT"}


def test_a_mirror_has_no_plates(tmp_path):
    canvas, _ = draw_mirror(load_cell(ROOT / "cells" / "mirror_n1x4_l05.toml"))
    canvas.write(tmp_path / "mirror_n1x4_l05.gds")
    extraction = extract(tmp_path / "mirror_n1x4_l05.gds")
    assert extraction.gates and not extraction.plates
