from dataclasses import dataclass

import klayout.db as db

from gaumira.checks import CheckError


@dataclass(frozen=True)
class Ring:
    """A guard ring that a cell must have: its tap kind and its supply pin."""
    kind: str
    net: str


def _inside(polygon):
    """The area that a ring's tap encloses: its holes."""
    return db.Region(db.Polygon(list(polygon.each_point_hull()))) - db.Region(polygon)


def _gate_area(extraction):
    if not extraction.gates:
        raise CheckError(f"{extraction.cell}: no transistors found")
    area = db.Region()
    for gate in extraction.gates:
        area.insert(db.Box(*gate.box))
    return area


def ring_faults(extraction, rings):
    """Rings that do not close around the devices, and rings whose tap does not reach its pin.

    A ring is the tap of its kind that reaches its pin alone. A ring whose tap reaches no such
    pin is untied, and it is matched to a tap of its kind that no other ring has taken, so that
    its closure is still judged.
    """
    gates = _gate_area(extraction)
    for ring in rings:
        if ring.net not in extraction.nets:
            raise CheckError(f"{extraction.cell}: no net labelled {ring.net} for its {ring.kind} ring")
    taps = extraction.taps
    closes = [(gates - _inside(tap.polygon)).is_empty() for tap in taps]

    def best(indices):
        return max(indices, key=lambda index: (closes[index], taps[index].polygon.bbox().area()), default=None)

    chosen = {}
    for number, ring in enumerate(rings):
        tied = [index for index, tap in enumerate(taps)
                if tap.kind == ring.kind and tap.nets == {ring.net} and index not in chosen.values()]
        if tied:
            chosen[number] = best(tied)
    untied = [ring for number, ring in enumerate(rings) if number not in chosen]
    for number, ring in enumerate(rings):
        if number not in chosen:
            rest = [index for index, tap in enumerate(taps) if tap.kind == ring.kind and index not in chosen.values()]
            if rest:
                chosen[number] = best(rest)
    gaps = [ring for number, ring in enumerate(rings) if number not in chosen or not closes[chosen[number]]]
    return gaps, untied


def strip_faults(extraction, strips):
    """Tap pieces of a ringless cell's body kind that do not reach its pin alone, or the cell once if it has none."""
    pieces = [tap for tap in extraction.taps if tap.kind == strips.kind]
    if not pieces or strips.net not in extraction.nets:
        return [strips] + [tap for tap in pieces if tap.nets != {strips.net}]
    return [tap for tap in pieces if tap.nets != {strips.net}]
