"""Area of a block and the utilisation of each placed instance: gate area, or capm area for a MIM array, over its box."""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from gaumira.checks import CheckError
from gaumira.checks.extract import read_layout
from gaumira.tech import LAYERS


class AreaError(ValueError):
    pass


@dataclass(frozen=True)
class Part:
    cell: str
    box_um2: float
    active_um2: float
    plates: bool = False

    @property
    def utilisation(self):
        return self.active_um2 / self.box_um2


def _region(layout, cell, layer):
    return db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[layer])))


def _um2(region, dbu):
    return region.merged().area() * dbu * dbu


def measure(path):
    """(block area in um2, [Part] of every first-level instance in the order of their cell names)."""
    try:
        layout, top = read_layout(path)
    except CheckError as error:
        raise AreaError(str(error)) from None
    dbu = layout.dbu
    parts = []
    for instance in top.each_inst():
        cell = instance.cell
        gates = _region(layout, cell, "poly") & _region(layout, cell, "diff")
        active = gates if not gates.is_empty() else _region(layout, cell, "capm")
        if active.is_empty():
            raise AreaError(f"{path}: instance of {cell.name} holds no gate and no MIM plate")
        box = cell.bbox()
        parts.append(Part(cell.name, box.width() * box.height() * dbu * dbu, _um2(active, dbu), gates.is_empty()))
    if not parts:
        raise AreaError(f"{path}: {top.name} places no instance")
    frame = top.bbox()
    return frame.width() * frame.height() * dbu * dbu, sorted(parts, key=lambda part: part.cell)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="area.py", description="print a block's area and its instances' utilisation")
    parser.add_argument("gds", type=Path)
    args = parser.parse_args(argv)
    try:
        area, parts = measure(args.gds)
    except AreaError as error:
        print(f"area: {error}", file=sys.stderr)
        return 1
    print(f"{'instance':28s} {'box um2':>10s} {'active um2':>11s} {'utilisation':>11s}")
    for part in parts:
        print(f"{part.cell:28s} {part.box_um2:10.1f} {part.active_um2:11.1f} {100 * part.utilisation:10.1f}%")
    print(f"block_area_um2 = {area:.6g}")
    print(f"device_boxes_um2 = {sum(part.box_um2 for part in parts if not part.plates):.6g}")
    print(f"mim_boxes_um2 = {sum(part.box_um2 for part in parts if part.plates):.6g}")
    print(f"gate_area_um2 = {sum(part.active_um2 for part in parts if not part.plates):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
