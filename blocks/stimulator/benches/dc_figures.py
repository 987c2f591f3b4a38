#!/usr/bin/env python3
"""Compliance, output resistance and output conductance of the stimulator from the dc bench's sweep.

The dc deck sweeps V_OUT and writes I_stim, the current out of the block, with `wrdata dc.data istim`.
Every figure is taken against V_across = V_DD - V_OUT, the voltage across the source.

compliance_v is the V_across at which I_stim first differs by 1 % from its value at mid-swing, searched
from mid-swing towards the supply and interpolated linearly between sweep points. The specification
speaks of I_stim having fallen by 1 %. A deviation of 1 % either way is taken here, which can only give
a higher (stricter) figure than a fall alone.

rout_mohm is |dV_across / dI_stim| and gout_ns is dI_stim / dV_across, signed, both from one
least-squares slope over the sweep points within 0.1 V of mid-swing. An exactly flat window has no
finite resistance and is printed as inf, which signoff does not take as a number.
"""

import argparse
import math
import os
import sys
from pathlib import Path

DEVIATION = 0.01
SLOPE_HALF_WIDTH = 0.1
MIN_SLOPE_POINTS = 3
MIN_POINTS = 5
MID_SWING = 2.5

# ngspice accumulates its sweep steps, so a point meant to sit exactly 0.1 V from mid-swing can land
# a few ulp outside. The window is widened by 1 uV to keep such a point in.
WINDOW_SLACK = 1e-6


class SweepError(Exception):
    pass


def read_sweep(path):
    """(V_OUT, I_stim) rows of a wrdata file.

    wrdata writes `scale value` a line, and `scale value scale value` for two vectors, so the columns
    must come in pairs that repeat the first scale, and I_stim is the first value. Blank lines and
    lines that start with # are skipped.
    """
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise SweepError(f"cannot read {path}: {error.strerror}") from None

    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise SweepError(f"{path}:{number}: {line.strip()!r} is not a row of numbers") from None
        if len(values) < 2 or len(values) % 2 or any(value != values[0] for value in values[::2]):
            raise SweepError(f"{path}:{number}: {line.strip()!r} is not scale and value pairs with one scale")
        if not all(map(math.isfinite, values[:2])):
            raise SweepError(f"{path}:{number}: {line.strip()!r} holds a value that is not finite")
        rows.append((values[0], values[1]))

    if not rows:
        raise SweepError(f"{path} holds no sweep points")
    return rows


def across_source(rows, vdd):
    """Points (V_across, I_stim) in rising V_across, from a sweep that runs either way."""
    if len(rows) < MIN_POINTS:
        raise SweepError(f"the sweep has {len(rows)} points, fewer than {MIN_POINTS}")
    steps = [later[0] - earlier[0] for earlier, later in zip(rows, rows[1:])]
    if not (all(step > 0 for step in steps) or all(step < 0 for step in steps)):
        raise SweepError("the sweep of V_OUT is not strictly monotonic")
    return sorted((vdd - vout, current) for vout, current in rows)


def current_at(points, voltage):
    for (low, low_current), (high, high_current) in zip(points, points[1:]):
        if low <= voltage <= high:
            return low_current + (high_current - low_current) * (voltage - low) / (high - low)
    raise SweepError(f"mid-swing at {voltage:g} V across lies outside the sweep "
                     f"({points[0][0]:g} to {points[-1][0]:g} V across)")


def compliance(points, mid, mid_current):
    """The first V_across below mid where |I_stim / I_mid - 1| reaches DEVIATION."""
    previous = (mid, mid_current)
    for voltage, current in reversed([point for point in points if point[0] < mid]):
        deviation = current / mid_current - 1
        if abs(deviation) >= DEVIATION:
            level = mid_current * (1 + math.copysign(DEVIATION, deviation))
            fraction = (level - previous[1]) / (current - previous[1])
            return previous[0] + fraction * (voltage - previous[0])
        previous = (voltage, current)
    raise SweepError(f"I_stim stays within {DEVIATION:.0%} of its mid-swing value down to "
                     f"{points[0][0]:g} V across, the end of the sweep")


def slope(points, mid):
    """Least-squares dI_stim / dV_across over the points within SLOPE_HALF_WIDTH of mid."""
    window = [point for point in points if abs(point[0] - mid) <= SLOPE_HALF_WIDTH + WINDOW_SLACK]
    if len(window) < MIN_SLOPE_POINTS:
        raise SweepError(f"{len(window)} sweep points lie within {SLOPE_HALF_WIDTH:g} V of mid-swing, "
                         f"fewer than {MIN_SLOPE_POINTS}")
    voltage_mean = sum(voltage for voltage, _ in window) / len(window)
    current_mean = sum(current for _, current in window) / len(window)
    products = sum((voltage - voltage_mean) * (current - current_mean) for voltage, current in window)
    squares = sum((voltage - voltage_mean) ** 2 for voltage, _ in window)
    return products / squares


def figures(rows, vdd, mid=MID_SWING):
    points = across_source(rows, vdd)
    mid_current = current_at(points, mid)
    if mid_current == 0:
        raise SweepError("I_stim is zero at mid-swing")
    if mid_current < 0:
        raise SweepError(f"I_stim is {mid_current:g} A at mid-swing; the deck must write the current "
                         "out of the block, which is positive")

    found = compliance(points, mid, mid_current)
    reversal = next((point for point in points if point[0] >= found and point[1] <= 0), None)
    if reversal:
        raise SweepError(f"I_stim reaches {reversal[1]:g} A at {reversal[0]:g} V across, so it changes sign")

    conductance = slope(points, mid)
    return {
        "compliance_v": found,
        "rout_mohm": 1e-6 / abs(conductance) if conductance else math.inf,
        "gout_ns": 1e9 * conductance,
    }


def number(text, name):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise SweepError(f"{name} {text!r} is not a number") from None
    if not math.isfinite(value):
        raise SweepError(f"{name} {text!r} is not finite")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n", 1)[0])
    parser.add_argument("--data", help="wrdata file of the sweep (default: $SIGNOFF_DIR/dc.data)")
    parser.add_argument("--vdd", help="supply in V (default: $SIGNOFF_VDD)")
    parser.add_argument("--mid", default=str(MID_SWING), help="mid-swing, in V across the source")
    args = parser.parse_args(argv)

    try:
        vdd = args.vdd if args.vdd is not None else os.environ.get("SIGNOFF_VDD")
        if vdd is None:
            raise SweepError("no supply: give --vdd or set SIGNOFF_VDD")
        data = args.data
        if data is None:
            if not os.environ.get("SIGNOFF_DIR"):
                raise SweepError("no sweep: give --data or set SIGNOFF_DIR")
            data = Path(os.environ["SIGNOFF_DIR"]) / "dc.data"
        found = figures(read_sweep(data), number(vdd, "vdd"), number(args.mid, "mid-swing"))
    except SweepError as error:
        print(f"dc_figures: {error}", file=sys.stderr)
        return 1

    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
