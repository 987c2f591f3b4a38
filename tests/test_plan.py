import itertools
import re
from dataclasses import replace
from fractions import Fraction

import klayout.db as db
import pytest

import gaumira.plan as plan_module
from gaumira.params import GRID_NM, MIN_W, PAIR_PATTERNS, PATTERNS, ParamError, check, load_cell, toml_number
from gaumira.plan import FILLER, LETTERS, SOURCE, TAIL, TAIL_GATE, TAIL_SOURCE, _orient, plan_cell, row_kinds
from gaumira.row_heights import tapped_w_nm
from gaumira.tech import LAYERS, rule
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


CHANGE = re.compile(r'fingers = (\d+) with w = ([\d.]+)(?: \(w times fingers ([\d.]+) um, not ([\d.]+) um\))?'
                    r'|pattern = "(\w+)"')
MIN_W_NM = round(MIN_W * 1000)
FIELDS = ("primitive", "device", "w", "l", "fingers", "ratio", "pattern", "dummies", "ring", "rows", "tail")


def changed(table, **changes):
    fields = dict({field: getattr(table, field) for field in FIELDS}, ratio=list(table.ratio), **changes)
    return check("advised", {field: value for field, value in fields.items() if value is not None})


def advised(table, message):
    """Each change that a refusal names, applied to the refused parameters, with the totals it states."""
    advice = message.rpartition("; ")[2]
    if advice.startswith("no change"):
        return []
    assert advice.endswith(" builds"), message
    changes = []
    for change in advice.removesuffix(" builds").split(" or "):
        found = CHANGE.fullmatch(change)
        assert found, (change, message)
        fingers, w, total, given, pattern = found.groups()
        if pattern:
            changes.append((changed(table, pattern=pattern, rows=None), None))
        else:
            changes.append((changed(table, fingers=int(fingers), w=float(w)),
                            total and (float(total), float(given))))
    return changes


def width_keeping(table):
    """The nearest other finger counts that build with w times fingers kept, and whether each keeps it exactly.

    Every count and every w on the grid within half a step a finger of the total is tried.
    """
    total = table.w_nm * table.fingers
    builds = {}
    for count in range(1, total // (MIN_W_NM - GRID_NM) + 2):
        if count == table.fingers:
            continue
        least = max(MIN_W_NM, -(-(2 * total - GRID_NM * count) // (2 * count)))
        for width in range(least + (-least) % GRID_NM, (2 * total + GRID_NM * count) // (2 * count) + 1, GRID_NM):
            try:
                plan_cell(changed(table, fingers=count, w=width / 1000))
            except ParamError:
                continue
            builds[count] = builds.get(count, False) or width * count == total
    if not builds:
        return {}
    nearest = min(abs(count - table.fingers) for count in builds)
    found = {count: exact for count, exact in builds.items() if abs(count - table.fingers) == nearest}
    return {count: exact for count, exact in found.items() if exact} or found


def assert_advice(table, message):
    """Every change advised builds, and a change of fingers is the nearest that keeps w times fingers."""
    total_nm = table.w_nm * table.fingers
    changes = advised(table, message)
    fingers = {}
    for plan_params, stated in changes:
        plan = plan_cell(plan_params)
        assert_drawable(replace(plan, rows=plan.rows[plan.tail_rows:]))
        assert_tail(plan)
        if plan_params.fingers == table.fingers:
            continue
        kept_nm = plan_params.w_nm * plan_params.fingers
        if stated is None:
            assert kept_nm == total_nm, (message, plan_params)
        else:
            assert stated == (pytest.approx(kept_nm / 1000), pytest.approx(total_nm / 1000)), message
            assert 0 < 2 * abs(kept_nm - total_nm) <= GRID_NM * plan_params.fingers, message
        fingers[plan_params.fingers] = stated is None

    found = width_keeping(table)
    assert sorted(fingers) == sorted(found), message
    # an exact w is advised wherever the count has one that builds
    assert all(fingers[count] or not found[count] for count in fingers), message

    # the message says so where fingers alone, at any w, would build and none keeps the width
    lever = False
    for count in range(1, 4 * table.fingers + 1):
        try:
            plan_cell(changed(table, fingers=count, w=MIN_W))
        except ParamError:
            continue
        lever = lever or count != table.fingers
    said = f"no finger count that keeps w times fingers at {toml_number(total_nm / 1000)} um builds"
    assert (said in message) == (lever and not found), message


@pytest.mark.parametrize("point", POINTS, ids=lambda point: "-".join(str(value) for value in point.values()))
def test_named_patterns_draw_with_one_centroid(point):
    try:
        plan = plan_cell(params(**point))
    except ParamError as error:
        assert_advice(params(**point), str(error))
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


PLACEMENT_REFUSALS = ["diffpair_one_finger", "gate_reach_past_tap_reach", "grid_even_rows", "halved_w_below_min", "halved_w_off_grid",
                      "kept_width_past_a_grid_step", "one_row_no_order", "pattern_letter", "pattern_mismatch",
                      "pattern_split_fingers", "unit_array_odd_weights", "w_past_tap_reach"]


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
    assert_advice(table, str(caught.value))


KEPT_POINTS = [dict(w=w, fingers=fingers, **layout) for w, fingers, layout in itertools.product(
    (0.42, 0.83, 0.84, 1.005, 1.01, 2.5), (1, 3, 5, 7),
    [dict(ratio=ratio, pattern=pattern) for ratio in ([1, 1], [1, 4], [4, 5, 1]) for pattern in PATTERNS]
    + [dict(ratio=[1, 4], pattern="centroid2d", rows=2), dict(ratio=[1, 1], pattern="ABBA/BAAB"),
       dict(ratio=[1, 1], pattern="AB/BA")])]


@pytest.mark.parametrize("point", KEPT_POINTS, ids=lambda point: "-".join(str(value) for value in point.values()))
def test_advised_fingers_keep_the_width(point):
    table = params(**point)
    try:
        plan_cell(table)
    except ParamError as error:
        assert_advice(table, str(error))


@pytest.mark.parametrize("w, fingers, pattern, advice", [
    (0.84, 1, "interdigitated", "; fingers = 2 with w = 0.42 builds"),
    (0.83, 1, "interdigitated", "; no finger count that keeps w times fingers at 0.83 um builds; "
                                "no change of pattern builds"),
    (0.835, 1, "interdigitated", "; fingers = 2 with w = 0.42 (w times fingers 0.84 um, not 0.835 um) builds"),
    (1.0, 5, "abba", "; fingers = 4 with w = 1.25 builds"),
    (1.0, 7, "abba", "; fingers = 8 with w = 0.875 builds"),
    (1.0, 3, "abba", "; fingers = 2 with w = 1.5 or fingers = 4 with w = 0.75 builds"),
    (1.005, 3, "abba", "; fingers = 2 with w = 1.51 (w times fingers 3.02 um, not 3.015 um) or "
                       "fingers = 4 with w = 0.755 (w times fingers 3.02 um, not 3.015 um) builds"),
])
def test_the_nearest_finger_count_that_keeps_the_width(w, fingers, pattern, advice):
    with pytest.raises(ParamError) as caught:
        plan_cell(params(w=w, fingers=fingers, ratio=[1, 1], pattern=pattern))
    assert str(caught.value).endswith(advice)


@pytest.mark.parametrize("message", [
    "case: ratio [1, 1] has no one-row common-centroid order with 1 fingers a unit",
    "case: ratio [1, 1] has no one-row common-centroid order; fingers = two builds",
    "case: ratio [1, 1] has no one-row common-centroid order; fingers = 2 with w = 0.6 builds",
    "case: ratio [1, 1] has no one-row common-centroid order; fingers = 4 with w = 0.25 builds",
])
def test_advice_that_is_missing_garbled_or_changes_the_device_fails(message):
    with pytest.raises((AssertionError, ParamError)):
        assert_advice(params(ratio=[1, 1], fingers=1), message)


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
        with pytest.raises(ParamError) as caught:
            plan_cell(pair(**point))
        assert_advice(pair(**point), str(caught.value))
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
        with pytest.raises(ParamError) as caught:
            plan_cell(units(**point))
        assert_advice(units(**point), str(caught.value))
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


# tap reach

def test_a_refusal_without_advice_still_refuses(monkeypatch):
    monkeypatch.setattr(plan_module, "_builds", lambda params: False)
    with pytest.raises(ParamError, match="; no finger count that keeps w times fingers at 1.0 um builds; "
                                         "no change of pattern builds$"):
        plan_cell(params(ratio=[1, 1], fingers=1))
    with pytest.raises(ParamError, match="within 15 um of a tap; no finger count"):
        plan_cell(params(w=30.0))


@pytest.mark.parametrize("rows, widest", [
    ([(2, 1)], 27330), ([(3, 1)], 26810), ([(4, 1)], 26290), ([(3, 2)], 26380),
    ([(3, 2), (2, 1)], 26380), ([(2, 1), (3, 2)], 26380), ([(7, 1), (2, 1)], 24730), ([(2, 1), (7, 1)], 24730),
])
def test_tapped_w_is_the_least_over_the_kinds_of_row(rows, widest):
    assert tapped_w_nm(rows) == widest


@pytest.mark.parametrize("rows", [[], [(0, 1)], [(3, 0)]])
def test_tapped_w_of_no_rows_or_an_empty_row_fails(rows):
    with pytest.raises(ValueError):
        tapped_w_nm(rows)


TAPPED_POINTS = {
    "mirror_n1_ringless": dict(ratio=[1], ring="none"),
    "mirror_p1x4_ntap": dict(device="pfet_g5v0d10v5", ratio=[1, 4], ring="ntap", l=4.0),
    "mirror_n4x5x1_double": dict(ratio=[4, 5, 1], ring="double", l=2.0),
    "mirror_p1x1_ringless": dict(device="pfet_g5v0d10v5", ratio=[1, 1], ring="none"),
    "unit_array_n1x2x4x8": dict(primitive="unit_array", ratio=[1, 2, 4, 8], pattern="centroid2d", ring="none"),
    "diffpair_n2x2": dict(primitive="diffpair", ratio=[2, 2], pattern="abba", ring="none"),
    "diffpair_p2x2_tail": dict(primitive="diffpair", device="pfet_g5v0d10v5", ratio=[2, 2], pattern="abba",
                               ring="none", tail=1),
}


def tapped(name, step=0):
    table = dict(dict(primitive="mirror", device="nfet_g5v0d10v5", w=1.0, l=0.5, fingers=2,
                      pattern="interdigitated", dummies=1), **TAPPED_POINTS[name])
    widest = tapped_w_nm(row_kinds(check(name, table)))
    return check(name, dict(table, w=(widest + step * GRID_NM) / 1000))


def reach_from_cut_edge(path):
    """Least square grow of the body tap's contacts that covers every diffusion, in nm."""
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()

    def region(name):
        return db.Region(top.begin_shapes_rec(layout.layer(*LAYERS[name]))).merged()

    diff = region("diff")
    nfet = not (diff & region("nsdm")).is_empty()
    body = region("tap") & region("psdm" if nfet else "nsdm")
    cuts = region("licon").inside(body)
    assert not diff.is_empty() and not cuts.is_empty(), path
    low, high = 0, 30000
    while high - low > 1:
        middle = (low + high) // 2
        if (diff - cuts.sized(middle, middle, 2)).is_empty():
            high = middle
        else:
            low = middle
    return high


@pytest.mark.parametrize("name", TAPPED_POINTS)
def test_rows_at_the_tapped_w_build_and_reach_every_diffusion(name, tmp_path):
    from gaumira.diffpair import draw_diffpair
    from gaumira.mirror import draw_mirror

    cell = tapped(name)
    draw = draw_diffpair if cell.primitive == "diffpair" else draw_mirror
    canvas, _ = draw(cell)
    path = tmp_path / f"{name}.gds"
    canvas.write(path)

    # Magic grows a tap contact 15 um from its centre, so 14.915 um from the edge of a 0.17 um cut
    edge_reach = rule("latchup_tap_reach") - rule("licon_size") // 2
    reach = reach_from_cut_edge(path)
    assert reach <= edge_reach
    if cell.ring == "none" or cell.l >= 2.0:
        # one grid step more of w moves the middle of the row half a step further out
        assert reach > edge_reach - GRID_NM


@pytest.mark.parametrize("name", TAPPED_POINTS)
def test_rows_past_the_tapped_w_are_refused_with_a_width_keeping_change(name):
    cell = tapped(name, step=1)
    with pytest.raises(ParamError, match=f"w = {cell.w} um is above {tapped(name).w} um") as caught:
        plan_cell(cell)
    assert_advice(cell, str(caught.value))
    assert "fingers = " in str(caught.value)
