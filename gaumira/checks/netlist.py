import re
from collections import Counter
from pathlib import Path

from gaumira.checks import CheckError

MOS = re.compile(r"sky130_fd_pr__([np])fet_g5v0d10v5$", re.I)
MIM = re.compile(r"sky130_fd_pr__cap_mim_m3_1$", re.I)
UNLABELLED = "(unlabelled)"


def _cards(text):
    cards = []
    for line in text.splitlines():
        if line.startswith("+") and cards:
            cards[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            cards.append(line)
    return cards


def _read(path):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such netlist")
    return _cards(path.read_text())


def subcircuits(path):
    return {card.split()[1] for card in _read(path) if card.lower().startswith(".subckt ") and len(card.split()) > 1}


def gate_tally(path, cell):
    """Transistors of one subcircuit of an extracted netlist, counted by kind and gate net, and MIM capacitors
    by top plate net."""
    tally, inside, found = Counter(), False, False
    for card in _read(path):
        words = card.split()
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            found |= inside
        elif head == ".ends":
            inside = False
        elif inside and head[0] in "xm":
            names = [word for word in words[1:] if "=" not in word]
            if len(names) == 3 and MIM.fullmatch(names[2]):
                tally[("mim", names[0])] += 1
                continue
            if len(names) != 5:
                raise CheckError(f"{path}: cannot read card {card!r}")
            kind = MOS.fullmatch(names[4])
            if kind is None:
                raise CheckError(f"{path}: {cell} holds {names[4]}, not a 5 V transistor")
            tally[(f"{kind[1]}fet", names[1])] += 1
    if not found:
        raise CheckError(f"{path}: no subcircuit {cell}")
    return tally


def named(net, labelled):
    """A net as the comparison names it: its label, or one name shared by every net that no label names.

    Magic names a piece of an rc extraction NET__*, which counts as NET, and SPICE names are
    compared without case, because Magic writes some nets in lower case.
    """
    folded = {name.upper(): name for name in labelled}
    for name in (net, net.split("__")[0]):
        if name.upper() in folded:
            return folded[name.upper()]
    return UNLABELLED


def agrees(extraction, path):
    """Magic's transistors of the cell, by kind and gate net, and its MIM capacitors by top plate net, against
    KLayout's."""
    labelled = {net for net in extraction.nets if not net.startswith("$")}
    magic = Counter()
    for (kind, net), count in gate_tally(path, extraction.cell).items():
        magic[(kind, named(net, labelled))] += count
    klayout = Counter((gate.kind, named(gate.gate, labelled)) for gate in extraction.gates)
    klayout.update(("mim", named(plate.top, labelled)) for plate in extraction.plates)
    if magic != klayout:
        raise CheckError(f"{extraction.cell}: {path} holds {dict(sorted(magic.items()))} transistors by gate net, "
                         f"the layout gives {dict(sorted(klayout.items()))}")
