import itertools
from fractions import Fraction

import pytest

from gaumira.params import PAIR_PATTERNS, ParamError, check, load_cell
from gaumira.plan import FILLER, LETTERS, SOURCE, TAIL, TAIL_GATE, TAIL_SOURCE, _orient, plan_cell
from tests.conftest import loaded_packages
from tests.placed import PLACED, PLACEMENTS
from tests.refused import CASES, REFUSED


def params(**changes):
    table = dict(primitive="mirror", device="nfet_g5v0d10v5", w=1.0, l=0.5, fingers=2,
                 ratio=[1, 4], pattern="interdigitated", dummies=1, ring="ptap")
    table.update(changes)
    return check("case", table)


def centroids(plan):
    """Gate centroid of each device in finger pitches and rows, parting dummies counted in."""
    sums = {}
    for y, row in enumerate(plan.rows):
        for x, finger in enumerate(row.fingers):
            if finger.device != "dummy":
                count, total_x, total_y = sums.get(finger.device, (0, 0, 0))
                sums[finger.device] = (count + 1, total_x + x, total_y + y)
    return {device: (Fraction(x, count), Fraction(y, count)) for device, (count, x, y) in sums.items()}


def faced(plan):
    return sum(finger.device == "dummy" and finger.d != SOURCE for finger in plan.fingers)


def assert_drawable(plan):
    for row in plan.rows:
        assert len(row.fingers) == len(plan.rows[0].fingers)
        assert row.strips[0] == row.strips[-1] == SOURCE
        ends = row.fingers[:plan.params.dummies] + row.fingers[-plan.params.dummies:]
        assert all(finger.device == "dummy" for finger in ends)
        for index, finger in enumerate(row.fingers):
            sides = (row.strips[index], row.strips[index + 1])
            assert set(sides) <= {finger.d, finger.s}, (row.slots, index, finger, sides)
            if finger.device == "dummy":
                assert (finger.g, finger.s) == (SOURCE, SOURCE)
                assert sides.count(SOURCE) >= 1, (row.slots, index)
            else:
                assert sides[0] != sides[1]


POINTS = [dict(ratio=ratio, fingers=fingers, pattern=pattern, dummies=dummies)
          for ratio, fingers, pattern, dummies in itertools.product(
              ([1, 1], [1, 4], [4, 4], [1, 20], [6, 7], [4, 5, 1], [1, 2, 4, 8, 16]),
              (1, 2, 3, 4, 5, 6), ("interdigitated", "abba", "centroid2d"), (1, 2))]


def advised(table, message):
    """Each change that a refusal names, applied to the refused parameters."""
    assert message.endswith(" builds") and "no change" not in message, message
    changes = message.rpartition("; ")[2].removesuffix(" builds").split(" or ")
    fields = ("primitive", "device", "w", "l", "fingers", "ratio", "pattern", "dummies", "ring", "rows")
    base = {field: getattr(table, field) for field in fields if getattr(table, field) is not None}
    base["ratio"] = list(table.ratio)
    for change in changes:
        key, _, value = change.partition(" = ")
        changed = dict(base, **{key: int(value) if key == "fingers" else value.strip('"')})
        if key == "pattern":
            changed.pop("rows", None)
        yield check("advised", changed)


@pytest.mark.parametrize("point", POINTS, ids=lambda point: "-".join(str(value) for value in point.values()))
def test_named_patterns_draw_with_one_centroid(point):
    try:
        plan = plan_cell(params(**point))
    except ParamError as error:
        for changed in advised(params(**point), str(error)):
            assert_drawable(plan_cell(changed))
        return
    assert_drawable(plan)
    found = centroids(plan)
    assert len(set(found.values())) == 1, found
    counts = {device: sum(finger.device == device for finger in plan.fingers) for device in found}
    assert [counts[f"M{index + 1}"] for index in range(len(point["ratio"]))] == \
        [count * point["fingers"] for count in point["ratio"]]


@pytest.mark.parametrize("case", sorted(PLACED))
def test_placement_cases(case):
    grid, parting, facing = PLACED[case]
    plan = plan_cell(load_cell(PLACEMENTS / f"{case}.toml"))
    assert plan.grid == grid
    assert sum(plan.partings.values()) == parting
    assert faced(plan) == facing
    assert_drawable(plan)
    if [row[::-1] for row in reversed(grid)] == grid:
        assert len(set(centroids(plan).values())) == 1


def test_every_placement_case_is_listed():
    assert {path.stem for path in PLACEMENTS.glob("*.toml")} == set(PLACED)


PLACEMENT_REFUSALS = ["diffpair_one_finger", "grid_even_rows", "one_row_no_order", "pattern_letter", "pattern_mismatch",
                      "pattern_split_fingers", "unit_array_odd_weights"]


def test_placement_refusals_are_the_bad_cases_that_load():
    loading = []
    for case in sorted(REFUSED):
        try:
            table = load_cell(CASES / "bad_params" / f"{case}.toml")
        except ParamError:
            continue
        if table.primitive in ("mirror", "diffpair", "unit_array"):
            loading.append(case)
    assert loading == PLACEMENT_REFUSALS


@pytest.mark.parametrize("case", PLACEMENT_REFUSALS)
def test_advice_builds(case):
    table = load_cell(CASES / "bad_params" / f"{case}.toml")
    with pytest.raises(ParamError) as caught:
        plan_cell(table)
    for changed in advised(table, str(caught.value)):
        assert_drawable(plan_cell(changed))


def test_interdigitated_prefers_an_order_that_shares_only_sources():
    plan = plan_cell(params(w=1.0, l=0.5, fingers=5, ratio=[4, 4], dummies=3))
    assert plan.grid == ["AABBBBAA"]
    assert plan.partings == {} and faced(plan) == 0


def test_even_fingers_keep_the_most_spread_order():
    assert plan_cell(params(ratio=[4, 4], fingers=2)).grid == ["ABABBABA"]


def test_odd_unit_between_two_devices_gets_parting_dummies():
    plan = plan_cell(params(ratio=[1, 4], fingers=1))
    assert plan.grid == ["BBABB"] and plan.partings == {2: 1, 3: 1}
    devices = "".join("." if finger.device == "dummy" else finger.device[1] for finger in plan.rows[0].fingers)
    assert devices == ".22.1.22."


def test_fewest_fillers_near_square():
    plan = plan_cell(params(ratio=[6, 7], fingers=2, w=1.0, l=1.0, pattern="centroid2d"))
    assert plan.grid == ["xABAB", "ABBBA", "BABAx"]


def test_long_row_folds():
    assert len(plan_cell(params(ratio=[1, 20], fingers=2, w=0.42, l=0.5)).rows) == 3
    assert len(plan_cell(params(ratio=[1, 20], fingers=2, w=1.0, l=0.5)).rows) == 1


@pytest.mark.parametrize("devices, strips, wanted", [
    ([None, 0, 1, None], ["S", "D1", "S", "D2", "S"], []),
    ([None, 1, 0, None], ["S", "D2", "S", "D1", "S"], []),
    ([None, 0, 1, 0, None], None, [2]),
    ([None, 0, 0, None, 1, None], ["S", "S", "D1", "S", "S", "D2", "S"], []),
    ([None, 0, None, 0, None], ["S", "D1", "S", "S", "D1", "S"], []),
])
def test_orient(devices, strips, wanted):
    found, gaps, _ = _orient(devices)
    assert gaps == wanted
    if strips:
        assert found == strips


def test_abba_order():
    assert plan_cell(params(ratio=[1, 1], fingers=4, pattern="abba")).grid == ["ABBA"]


def test_fingers_and_dummies_per_row():
    plan = plan_cell(params(ratio=[1, 4], fingers=2, dummies=2))
    row = plan.rows[0]
    devices = [finger.device for finger in row.fingers]
    assert devices[:2] == ["dummy", "dummy"] and devices[-2:] == ["dummy", "dummy"]
    assert devices.count("M1") == 2 and devices.count("M2") == 8
    assert len(row.strips) == len(row.fingers) + 1


def test_shared_strips_hold_one_net():
    plan = plan_cell(params(ratio=[2, 4], fingers=1, pattern="BBAABB"))
    assert_drawable(plan)
    assert plan.partings == {}


def test_dummies_are_tied_to_the_source():
    plan = plan_cell(params(ratio=[1, 20], pattern="centroid2d", rows=5))
    dummies = [finger for finger in plan.fingers if finger.device == "dummy"]
    assert dummies and all((finger.d, finger.g, finger.s) == ("S", "S", "S") for finger in dummies)


def test_ports():
    assert plan_cell(params(ratio=[4, 5, 1], fingers=4, pattern="centroid2d")).ports == ["D1", "D2", "D3", "G", "S", "B"]


def test_plan_loads_neither_klayout_nor_hdl21():
    loaded = loaded_packages("gaumira.plan", "gaumira.params")
    assert "gaumira" in loaded
    assert not loaded & {"klayout", "hdl21", "sky130_hdl21"}


# diffpair

def pair(**changes):
    table = dict(primitive="diffpair", device="nfet_g5v0d10v5", w=2.0, l=1.0, fingers=2, ratio=[2, 2],
                 pattern="abba", dummies=1, ring="ptap")
    table.update(changes)
    return check("pair", table)


PAIR_POINTS = [dict(ratio=[units, units], fingers=fingers, pattern=pattern, dummies=dummies, tail=tail)
               for units, fingers, pattern, dummies, tail in itertools.product(
                   (1, 2, 3, 4, 6), (1, 2, 3, 4), PAIR_PATTERNS, (1, 2), (0, 1, 5))]
PAIR_GATE = {"M1": "G1", "M2": "G2"}


def assert_tail(plan):
    params = plan.params
    tail = plan.rows[:plan.tail_rows]
    length = len(plan.rows[-1].fingers)
    counts = []
    for row in tail:
        assert len(row.fingers) == length
        assert row.strips[0] == row.strips[-1] == TAIL_SOURCE
        devices = [finger.device for finger in row.fingers]
        assert devices[:params.dummies] == devices[-params.dummies:] == ["dummy"] * params.dummies
        real = [index for index, device in enumerate(devices) if device == TAIL]
        assert real == list(range(real[0], real[-1] + 1)), row.slots
        counts.append(len(real))
        for index, finger in enumerate(row.fingers):
            sides = (row.strips[index], row.strips[index + 1])
            assert set(sides) <= {finger.d, finger.s}, (row.slots, index, finger, sides)
            if finger.device == "dummy":
                assert (finger.g, finger.s) == (TAIL_SOURCE, TAIL_SOURCE) and TAIL_SOURCE in sides
            else:
                assert (finger.d, finger.g, finger.s) == (SOURCE, TAIL_GATE, TAIL_SOURCE)
    assert sum(counts) == params.tail * params.fingers
    if counts:
        assert max(counts) - min(counts) <= 1


@pytest.mark.parametrize("point", PAIR_POINTS, ids=lambda point: "-".join(str(value) for value in point.values()))
def test_pair_is_planned_as_its_mirror_with_a_gate_each(point):
    mirror = {key: value for key, value in point.items() if key != "tail"}
    try:
        expected = plan_cell(pair(primitive="mirror", **mirror))
    except ParamError:
        with pytest.raises(ParamError):
            plan_cell(pair(**point))
        return
    plan = plan_cell(pair(**point))
    assert (plan.grid, plan.split, plan.partings) == (expected.grid, expected.split, expected.partings)
    assert plan.tail_rows == len(plan.rows) - len(expected.rows)
    for row, twin in zip(plan.rows[plan.tail_rows:], expected.rows):
        assert row.strips == twin.strips
        for finger, other in zip(row.fingers, twin.fingers, strict=True):
            assert (finger.device, finger.d, finger.s) == (other.device, other.d, other.s)
            assert finger.g == PAIR_GATE.get(finger.device, SOURCE)
    found = centroids(plan)
    assert found["M1"] == found["M2"]
    assert_tail(plan)
    assert bool(plan.tail_rows) == bool(point["tail"])


@pytest.mark.parametrize("tail, ports", [
    (0, ["D1", "D2", "G1", "G2", "S", "B"]),
    (2, ["D1", "D2", "G1", "G2", "S", "TG", "TS", "B"]),
])
def test_pair_ports(tail, ports):
    assert plan_cell(pair(tail=tail)).ports == ports


def test_tail_fills_rows_as_long_as_the_pair():
    plan = plan_cell(pair(ratio=[2, 2], fingers=2, pattern="ABBA/BAAB", tail=3))
    assert plan.grid == ["ABBA", "BAAB"] and plan.tail_rows == 2
    devices = ["".join("T" if finger.device == TAIL else "." for finger in row.fingers) for row in plan.rows[:2]]
    assert devices == [".TTT..", ".TTT.."]
    assert plan.rows[0].strips == ("TS", "S", "TS", "S", "TS", "TS", "TS")


def test_a_tail_takes_as_many_rows_as_it_fills():
    plan = plan_cell(pair(ratio=[1, 1], fingers=4, pattern="centroid2d", tail=3))
    assert plan.grid == ["AB", "BA"]
    assert [row.slots for row in plan.rows[:plan.tail_rows]] == ["TTTT"] * 3


# unit array

def units(**changes):
    table = dict(primitive="unit_array", device="pfet_g5v0d10v5", w=2.0, l=2.0, fingers=2, ratio=[1, 2, 4],
                 pattern="centroid2d", dummies=1, ring="ntap")
    table.update(changes)
    return check("units", table)


UNIT_POINTS = [dict(ratio=ratio, fingers=fingers, pattern=pattern, dummies=dummies)
               for ratio, fingers, pattern, dummies in itertools.product(
                   ([1, 1], [1, 2, 4], [1, 2, 4, 8], [1, 2, 4, 8, 16, 31]), (1, 2, 3, 4),
                   ("interdigitated", "abba", "centroid2d"), (1, 3))]


def assert_border(plan, ends):
    length = len(plan.rows[0].fingers)
    assert plan.border_rows == 1
    for row in (plan.rows[0], plan.rows[-1]):
        assert len(row.fingers) == length and row.strips == (SOURCE,) * (length + 1)
        assert all((finger.device, finger.d, finger.g, finger.s) == ("dummy", SOURCE, SOURCE, SOURCE)
                   for finger in row.fingers)
    for row in plan.rows:
        devices = [finger.device for finger in row.fingers]
        assert len(devices) == length
        assert devices[:ends] == devices[-ends:] == ["dummy"] * ends


@pytest.mark.parametrize("point", UNIT_POINTS, ids=lambda point: "-".join(str(value) for value in point.values()))
def test_unit_array_is_its_mirror_between_dummy_rows(point):
    ends = max(point["dummies"], point["fingers"])
    try:
        mirror = plan_cell(units(primitive="mirror", **dict(point, dummies=ends)))
    except ParamError:
        with pytest.raises(ParamError):
            plan_cell(units(**point))
        return
    plan = plan_cell(units(**point))
    assert (plan.grid, plan.split, plan.partings, plan.ports) == (mirror.grid, mirror.split, mirror.partings,
                                                                 mirror.ports)
    assert plan.rows[1:-1] == mirror.rows
    assert_border(plan, ends)
    assert_drawable(plan)
    found = centroids(plan)
    assert len(set(found.values())) == 1, found
    counts = [sum(finger.device == f"M{index + 1}" for finger in plan.fingers) for index in range(len(point["ratio"]))]
    assert counts == [count * point["fingers"] for count in point["ratio"]]


@pytest.mark.parametrize("fingers, dummies, ends", [(2, 1, 2), (2, 3, 3), (4, 4, 4), (1, 2, 2)])
def test_end_columns_are_a_unit_wide_or_the_dummies_asked(fingers, dummies, ends):
    plan = plan_cell(units(fingers=fingers, dummies=dummies, ratio=[1, 2]))
    assert_border(plan, ends)
    per_slot = fingers // plan.split
    assert len(plan.rows[0].fingers) == 2 * ends + len(plan.grid[0]) * per_slot + sum(plan.partings.values())


def test_dac_weights_fill_a_point_symmetric_grid():
    plan = plan_cell(units(ratio=[1, 2, 4, 8, 16, 31], l=8.0))
    assert plan.split == 2 and len(plan.grid) == 14 and {len(row) for row in plan.grid} == {9}
    assert plan.grid == [row[::-1] for row in reversed(plan.grid)]
    assert plan.ports == ["D1", "D2", "D3", "D4", "D5", "D6", "G", "S", "B"]
    assert len(plan.rows) == 16


def test_a_mirror_has_no_dummy_rows():
    assert plan_cell(params()).border_rows == 0


def test_one_slot_row_longer_than_its_fold_limit_stays_one_row():
    # 0.5 um wide and 16 um long: far past ten row heights, with nothing to fold
    params = check("long_single", {"primitive": "mirror", "device": "nfet_g5v0d10v5", "w": 0.5, "l": 16.0,
                                   "fingers": 2, "ratio": [1], "pattern": "interdigitated"})
    plan = plan_cell(params)
    assert len(plan.rows) == 1
    assert [finger.device for finger in plan.rows[0].fingers] == ["dummy", "M1", "M1", "dummy"]
