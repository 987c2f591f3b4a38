from gaumira.params import DEVICES, MIN_L, MIN_W, PATTERNS, load_cell
from tests.conftest import MIRROR_FILES

POINTS = [load_cell(path) for path in MIRROR_FILES if path.parent.name == "cells"]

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
