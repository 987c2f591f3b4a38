#!/usr/bin/env python3
"""Writes the synthetic dc sweeps of this folder: python tests/cases/dc/generate.py"""

import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
SUPPLY = 5.0
CURRENT = 200e-6
RESISTANCE = 50e6


def grid(step, start=0.0, stop=SUPPLY):
    count = round((stop - start) / step)
    return [start + index * step for index in range(count + 1)]


def piecewise(knots):
    """Linear interpolation through (V_across, value) knots."""
    def value(voltage):
        for (low, low_value), (high, high_value) in zip(knots, knots[1:]):
            if low <= voltage <= high:
                return low_value + (high_value - low_value) * (voltage - low) / (high - low)
        raise ValueError(f"{voltage} V lies outside the knots")
    return value


def deviated(knots):
    deviation = piecewise(knots)
    return lambda voltage: CURRENT * (1 + deviation(voltage))


def resistive(sign):
    """CURRENT + sign (V_across - 2.5) / RESISTANCE, falling linearly to zero below 0.5 V across."""
    def current(voltage):
        edge = CURRENT + sign * (0.5 - 2.5) / RESISTANCE
        if voltage < 0.5:
            return edge * voltage / 0.5
        return CURRENT + sign * (voltage - 2.5) / RESISTANCE
    return current


def line(*values):
    return " " + "  ".join(f"{value:.8e}" for value in values) + " \n"


def rows(current, outputs):
    return "".join(line(output, current(SUPPLY - output)) for output in outputs)


FALL = deviated([(0, -0.02), (1, 0), (5, 0)])
RISE = deviated([(0, 0.02), (1, 0), (5, 0)])
BUMP = [(0, -0.04), (0.5, -0.04), (1, 0), (1.2, 0), (1.5, 0.02), (2, 0), (5, 0)]


def swapped(text, first):
    lines = text.splitlines(keepends=True)
    lines[first], lines[first + 1] = lines[first + 1], lines[first]
    return "".join(lines)


def replaced(text, index, new):
    lines = text.splitlines(keepends=True)
    lines[index] = new
    return "".join(lines)


def sweeps():
    """{name: (what it holds, text)}, every sweep in V_OUT from 0 V up unless said otherwise."""
    step = grid(0.02)
    fall = rows(FALL, step)
    return {
        "edge_inside": ("1.02 % low at 0 V across, so the 1 % point falls between the last two points",
                        rows(deviated([(0, -0.0102), (0.02, 0), (5, 0)]), step)),
        "edge_outside": ("0.98 % low at 0 V across, so the 1 % point lies past the end of the sweep",
                         rows(deviated([(0, -0.0098), (0.02, 0), (5, 0)]), step)),
        "fall": ("falling 2 % from 1 V to 0 V across, 1 % point at 0.5 V", fall),
        "rise": ("rising 2 % from 1 V to 0 V across, 1 % point at 0.5 V", rows(RISE, step)),
        "rise_then_fall": ("+1 % at 1.75 V across, then -1 % at 0.875 V with a larger deviation further on",
                           rows(deviated(BUMP), step)),
        "fall_then_rise": ("-1 % at 1.75 V across, then +1 % at 0.875 V with a larger deviation further on",
                           rows(deviated([(voltage, -value) for voltage, value in BUMP]), step)),
        "flat": ("200 uA at every point", rows(lambda voltage: CURRENT, step)),
        "descending": ("the fall sweep written from V_OUT of 5 V down to 0 V", rows(FALL, step[::-1])),
        "two_vectors": ("the fall sweep with V_OUT as a second vector, scale repeated",
                        "".join(line(output, FALL(SUPPLY - output), output, output) for output in step)),
        "two_vectors_scales_differ": ("the two-vector sweep with the second scale off by 1 mV on one line",
                                      replaced("".join(line(output, FALL(SUPPLY - output), output, output)
                                                       for output in step), 40, line(0.8, FALL(4.2), 0.801, 0.8))),
        "garbled_word": ("the fall sweep with an ngspice message in place of one line",
                         replaced(fall, 100, "Error: no such vector istim\n")),
        "garbled_column": ("the fall sweep with one line cut to its scale", replaced(fall, 100, line(2.0))),
        "garbled_nan": ("the fall sweep with nan as one current", replaced(fall, 100, " 2.00000000e+00  nan \n")),
        "non_monotonic": ("the fall sweep with two neighbouring points swapped", swapped(fall, 60)),
        "window_two_points": ("fall in 0.1 V steps from 0.05 V, two points within 0.1 V of mid-swing",
                              rows(FALL, grid(0.1, 0.05, 4.95))),
        "window_three_points": ("fall in 0.1 V steps from 0 V, three points within 0.1 V of mid-swing",
                                rows(FALL, grid(0.1))),
        "five_points": ("V_OUT of 0, 2.4, 2.5, 2.6 and 5 V, 2 % low at 0 V across only",
                        rows(deviated([(0, -0.02), (2.4, 0), (5, 0)]), [0, 2.4, 2.5, 2.6, 5])),
        "four_points": ("the five-point sweep without V_OUT of 0 V",
                        rows(deviated([(0, -0.02), (2.4, 0), (5, 0)]), [2.4, 2.5, 2.6, 5])),
        "mid_outside": ("fall from V_OUT of 3 V up, which ends 2 V across", rows(FALL, grid(0.02, 3.0))),
        "zero_at_mid": ("1 uA/V through zero at mid-swing", rows(lambda voltage: 1e-6 * (voltage - 2.5), step)),
        "negative": ("the fall sweep with its sign turned", rows(lambda voltage: -FALL(voltage), step)),
        "sign_change": ("fall, and going below zero from 4 to 5 V across",
                        rows(deviated([(0, -0.02), (1, 0), (4, 0), (5, -2)]), step)),
        "resistance_rise": ("200 uA + (V_across - 2.5 V) / 50 Mohm, falling to zero below 0.5 V across",
                            rows(resistive(1), step)),
        "resistance_fall": ("200 uA - (V_across - 2.5 V) / 50 Mohm, falling to zero below 0.5 V across",
                            rows(resistive(-1), step)),
    }


def render():
    files = {f"{name}.data": f"# generated by tests/cases/dc/generate.py: {what}\n{text}"
             for name, (what, text) in sweeps().items()}
    # an empty file must stay empty, so it carries no generated line
    files["empty.data"] = ""
    return files


def main():
    for name, text in render().items():
        (HERE / name).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
