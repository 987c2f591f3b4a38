"""Wiring capacitance of named nets in an extracted netlist, every piece NET__* counted as NET."""

import argparse
import re
import sys
from pathlib import Path

from blocks.stimulator.benches.netsplit import NetlistError, flatten, on_net, parse

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
         "a": 1e-18}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?f?", re.I)


def farads(word):
    found = NUMBER.fullmatch(word)
    if not found:
        raise NetlistError(f"capacitor value {word!r} is not a number")
    value = float(found[1]) * SCALE.get((found[2] or "").lower(), 1.0)
    if value < 0:
        raise NetlistError(f"capacitor value {word!r} is negative")
    return value


def wiring(text, cell, nets):
    """{net: farads} of every capacitor with one end on the net, one across two pieces of it counting nothing,
    and the sum of every capacitor of the cell under None."""
    cells, _ = parse(text)
    _, elements = flatten(cells, cell)
    capacitors = [element for element in elements if element.kind == "c"]
    if not capacitors:
        raise NetlistError(f"{cell} holds no capacitor, so it is no extraction with parasitics")
    for element in capacitors:
        if not element.rest:
            raise NetlistError(f"capacitor {element.name} has no value")
    totals = {None: sum(farads(element.rest[0]) for element in capacitors)}
    for net in nets:
        nodes = {node.lower() for element in elements for node in element.nodes if on_net(node, net)}
        if not nodes:
            raise NetlistError(f"{cell} has no net {net}")
        total = 0.0
        for element in capacitors:
            ends = [on_net(node, net) for node in element.nodes]
            if ends.count(True) == 1:
                total += farads(element.rest[0])
        totals[net] = total
    return totals


def main(argv=None):
    parser = argparse.ArgumentParser(prog="wiring.py", description="print the wiring capacitance of nets")
    parser.add_argument("netlist", type=Path)
    parser.add_argument("nets", nargs="+")
    parser.add_argument("--cell", default="stimulator_source")
    args = parser.parse_args(argv)
    try:
        if not args.netlist.is_file():
            raise NetlistError(f"{args.netlist}: no such netlist")
        totals = wiring(args.netlist.read_text(), args.cell, args.nets)
    except NetlistError as error:
        print(f"wiring: {error}", file=sys.stderr)
        return 1
    for net, total in totals.items():
        print(f"{net.lower() if net else 'all'}_wiring_ff = {total * 1e15:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
