import os

import pytest

from benches import mim_hand
from gaumira.params import DEVICES, MIN_L, MIN_W, PATTERNS, load_cell
from tests.conftest import ROOT

POINTS = [load_cell(path) for path in sorted((ROOT / "cells").glob("*.toml"))]

# values that the sweep must reach, each in at least one point
REACHED = {
    "device": set(DEVICES),
    "ratio": {(1, 1), (1, 4), (1, 20), (4, 5, 1)},
    "fingers": {2, 4},
    "w": {MIN_W, 20.0},
    "l": {MIN_L, 16.0},
    "pattern": set(PATTERNS),
    "dummies": {1, 2},
    "ring": {"ptap", "ntap", "double"},
}


def test_sweep_reaches_every_extreme():
    assert len(POINTS) >= 12
    for key, values in REACHED.items():
        assert values <= {getattr(point, key) for point in POINTS}, key


def test_sweep_points_are_distinct():
    tables = {(point.device, point.ratio, point.fingers, point.w, point.l, point.pattern, point.rows,
               point.dummies, point.ring) for point in POINTS}
    assert len(tables) == len(POINTS)


def test_mim_sweep_spans_the_stimulator_capacitors():
    coefficients = mim_hand.combined(os.environ["PDK_ROOT"])
    arrays = [point for point in POINTS if point.primitive == "mim_array"]
    totals = {point.name: sum(point.ratio) * coefficients.farads(point.w, point.l) for point in arrays}
    smallest = next(point for point in arrays if point.name == min(totals, key=totals.get))
    largest = next(point for point in arrays if point.name == max(totals, key=totals.get))
    assert len(arrays) >= 3
    # Cc of 0.1 pF as one capacitor, CB of 10 pF
    assert smallest.ratio == (1,) and totals[smallest.name] == pytest.approx(0.1e-12, rel=0.05)
    assert totals[largest.name] == pytest.approx(10e-12, rel=0.05)
    assert (1, 4) in {point.ratio for point in arrays}
    assert {1, 2} <= {point.dummies for point in arrays}
