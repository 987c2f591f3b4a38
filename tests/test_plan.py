from fractions import Fraction

import pytest

from gaumira.params import check
from gaumira.plan import FILLER, LETTERS, plan_cell
from tests.conftest import loaded_packages


def params(**changes):
    table = dict(primitive="mirror", device="nfet_g5v0d10v5", w=1.0, l=0.5, fingers=2,
                 ratio=[1, 4], pattern="interdigitated", dummies=1, ring="ptap")
    table.update(changes)
    return check("case", table)


def centroids(grid):
    sums = {}
    for row, letters in enumerate(grid):
        for column, letter in enumerate(letters):
            if letter != FILLER:
                count, x, y = sums.get(letter, (0, 0, 0))
                sums[letter] = (count + 1, x + column, y + row)
    return {letter: (Fraction(x, count), Fraction(y, count)) for letter, (count, x, y) in sums.items()}


@pytest.mark.parametrize("ratio, fingers, pattern", [
    ([1, 4], 2, "interdigitated"), ([1, 20], 2, "interdigitated"), ([1, 1], 4, "abba"),
    ([1, 20], 2, "centroid2d"), ([4, 5, 1], 4, "centroid2d"), ([1, 2, 4, 8, 16], 2, "centroid2d"),
])
def test_named_patterns_share_one_centroid(ratio, fingers, pattern):
    plan = plan_cell(params(ratio=ratio, fingers=fingers, pattern=pattern))
    assert len({len(row) for row in plan.grid}) == 1
    found = centroids(plan.grid)
    assert len(set(found.values())) == 1, found
    counts = {letter: "".join(plan.grid).count(letter) for letter in found}
    assert [counts[LETTERS[index]] for index in range(len(ratio))] == [count * plan.split for count in ratio]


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
    for row in plan.rows:
        for index, finger in enumerate(row.fingers):
            assert {row.strips[index], row.strips[index + 1]} <= {finger.d, finger.s}
        assert row.strips[0] == row.strips[-1] == "S"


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
