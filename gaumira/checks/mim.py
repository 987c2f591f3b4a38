from dataclasses import dataclass

from gaumira.checks import CheckError


@dataclass(frozen=True)
class MimArray:
    """What a mim_array's parameters promise: units of each top plate net, their size and the dummy rings."""
    tops: tuple
    units: tuple
    bottom: str
    width_nm: int
    length_nm: int
    rings: int


@dataclass(frozen=True)
class Found:
    units: int
    dummies: int
    rows: int
    columns: int


def mim_faults(extraction, array):
    """The units of a MIM array as read from its layout, or a CheckError where they break a promise.

    The units must form a full grid of plates of one size, every bottom plate on the bottom net,
    each top plate net must hold its ratio's units, and the outer rings must be dummies, whose
    top plates are on the bottom net.
    """
    cell = extraction.cell
    if extraction.gates:
        raise CheckError(f"{cell}: a mim_array holds {len(extraction.gates)} transistors")
    plates = extraction.plates
    if not plates:
        raise CheckError(f"{cell}: no MIM capacitors found")
    for net in array.tops + (array.bottom,):
        if net not in extraction.nets:
            raise CheckError(f"{cell}: no net labelled {net}")

    for plate in plates:
        x0, y0, x1, y1 = plate.box
        if (x1 - x0, y1 - y0) != (array.width_nm, array.length_nm):
            raise CheckError(f"{cell}: capacitor at ({x0}, {y0}) nm is {x1 - x0} by {y1 - y0} nm, "
                             f"not {array.width_nm} by {array.length_nm}")
        if plate.bottom != array.bottom:
            raise CheckError(f"{cell}: capacitor at ({x0}, {y0}) nm has its bottom plate on {plate.bottom}, "
                             f"not {array.bottom}")
        if plate.top not in array.tops + (array.bottom,):
            raise CheckError(f"{cell}: capacitor at ({x0}, {y0}) nm has its top plate on {plate.top}")

    counts = tuple(sum(plate.top == net for plate in plates) for net in array.tops)
    if counts != array.units:
        found = ", ".join(f"{net} {count}" for net, count in zip(array.tops, counts))
        raise CheckError(f"{cell}: units by top plate are {found}, the ratio lists {list(array.units)}")

    xs = sorted({plate.box[0] for plate in plates})
    ys = sorted({plate.box[1] for plate in plates})
    if len(xs) * len(ys) != len(plates):
        raise CheckError(f"{cell}: {len(plates)} capacitors do not fill a grid of {len(ys)} rows "
                         f"and {len(xs)} columns")
    for plate in plates:
        column, row = xs.index(plate.box[0]), ys.index(plate.box[1])
        depth = min(column, row, len(xs) - 1 - column, len(ys) - 1 - row)
        if depth < array.rings and plate.top != array.bottom:
            raise CheckError(f"{cell}: unit of {plate.top} in row {row}, column {column} lies in "
                             f"dummy ring {depth + 1} of {array.rings}")
    return Found(units=sum(counts), dummies=len(plates) - sum(counts), rows=len(ys), columns=len(xs))
