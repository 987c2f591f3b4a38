import os

import pytest

from gaumira import kit_models
from gaumira.params import MIN_L, MIN_W, MOS_DEVICES, PAIR_PATTERNS, PATTERNS, load_cell
from gaumira.plan import plan_cell
from tests.conftest import DEVICE_FILES, MIM_FILES

POINTS = [load_cell(path) for path in DEVICE_FILES if path.parent.name == "cells"]
MIRRORS = [point for point in POINTS if point.primitive == "mirror"]
PAIRS = [point for point in POINTS if point.primitive == "diffpair"]
ARRAYS = [load_cell(path) for path in MIM_FILES if path.parent.name == "cells"]
UNITS = [point for point in POINTS if point.primitive == "unit_array"]
DAC_WEIGHTS = (1, 2, 4, 8, 16, 31)

# values that the sweep must reach, each in at least one point
REACHED = {
    "device": set(MOS_DEVICES),
    "ratio": {(1, 1), (1, 4), (1, 20), (4, 5, 1)},
    "fingers": {2, 4},
    "w": {MIN_W, 20.0},
    "l": {MIN_L, 16.0},
    "pattern": set(PATTERNS),
    "dummies": {1, 2},
    "ring": {"ptap", "ntap", "double"},
}


def test_sweep_reaches_every_extreme():
    assert len(MIRRORS) >= 12
    for key, values in REACHED.items():
        assert values <= {getattr(point, key) for point in MIRRORS}, key


def test_pair_sweep_covers_both_devices_patterns_and_tails():
    assert len(PAIRS) >= 4
    for device in MOS_DEVICES:
        assert set(PAIR_PATTERNS) <= {point.pattern for point in PAIRS if point.device == device}, device
    assert {point.pattern for point in PAIRS} - set(PAIR_PATTERNS), "no explicit pattern"
    assert {bool(point.tail) for point in PAIRS} == {False, True}
    assert {point.fingers % 2 for point in PAIRS} == {0, 1}
    assert min(point.l for point in PAIRS) <= 1.0 and max(point.l for point in PAIRS) >= 4.0
    assert any(plan_cell(point).partings for point in PAIRS), "no parting dummies"


def test_unit_array_sweep_holds_the_dac_weights_an_nfet_and_a_small_point():
    assert len(UNITS) >= 3
    dac = [point for point in UNITS if point.ratio == DAC_WEIGHTS]
    assert [point.device for point in dac] == ["pfet_g5v0d10v5"]
    assert dac[0].nets.get("G") == "quiet"
    assert any(point.device == "nfet_g5v0d10v5" for point in UNITS)
    assert min(sum(point.ratio) for point in UNITS) <= 4
    assert {"ptap", "ntap", "double"} <= {point.ring for point in UNITS}
    assert {point.fingers % 2 for point in UNITS} == {0, 1}
    assert any(point.dummies > point.fingers for point in UNITS)
    assert any(point.dummies < point.fingers for point in UNITS)


def test_sweep_points_are_distinct():
    tables = {(point.primitive, point.device, point.ratio, point.fingers, point.w, point.l, point.pattern, point.rows,
               point.dummies, point.ring, point.tail) for point in POINTS}
    assert len(tables) == len(POINTS)


def test_mim_sweep_spans_the_stimulator_capacitors():
    coefficients = kit_models.combined(os.environ["PDK_ROOT"])
    arrays = ARRAYS
    totals = {point.name: sum(point.ratio) * coefficients.farads(point.w, point.l) for point in arrays}
    smallest = next(point for point in arrays if point.name == min(totals, key=totals.get))
    largest = next(point for point in arrays if point.name == max(totals, key=totals.get))
    assert len(arrays) >= 3
    # Cc of 0.1 pF as one capacitor, CB of 10 pF
    assert smallest.ratio == (1,) and totals[smallest.name] == pytest.approx(0.1e-12, rel=0.05)
    assert totals[largest.name] == pytest.approx(10e-12, rel=0.05)
    assert (1, 4) in {point.ratio for point in arrays}
    assert {1, 2} <= {point.dummies for point in arrays}
