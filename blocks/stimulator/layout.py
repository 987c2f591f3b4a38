"""Layout of the stimulator's current source, from gaumira primitives, the sizes file and the connection table."""

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from blocks.stimulator.connections import CONNECTIONS, SOURCE_PORTS, SizesError, load_sizes
from gaumira.build import DRAWERS
from gaumira.geometry import Canvas, cut, cuts
from gaumira.params import ParamError, check
from gaumira.tech import GRID, LAYERS, rule

# floorplan: columns from left to right, cells from the bottom up
COLUMNS = (
    ("m5", "m4"),
    ("m12", "ota_tail", "ota_ref", "vcg_foot", "ota_floor"),
    ("m3_lower", "m3_upper", "ota_n", "ota_p", "clamp", "ota_ptail", "mcg_replica", "mcg", "mcg_bias",
     "m4_cascode", "men"),
    ("ibias", "vc4_foot"),
    ("ota_fold1", "ota_fold2", "ota_sink", "clamp_sink", "ota_up", "ota_down", "vc4_diode", "vcg_diode",
     "vcl_diode", "m4_cascode_diode", "p0"),
)
# mim arrays over a cell: the cell, and their lower left corner from its own, in nm
OVER = {"cb": ("m12", 0, 8000), "cc": ("ibias", 0, 30000)}
GATE_PINS = ("G", "G1", "TG")
SUPPLIES = ("VDD", "VSS")
# nets that carry I_stim or a supply: wide tracks, and a tap on every row of a trunk
WIDE = ("VDD", "VSS", "OUT")
DIGITAL = "EN"
OUTPUT = "OUT"

# spacing between cells in a column, and from a column to its channels
CELL_GAP = 3000
CHANNEL_CLEAR = 2000
CHANNEL_GAP = 1000

# channel tracks on met3, band tracks on met2, supply straps on met4
TRACK = 400
SUPPLY_TRACK = 1600
TRACK_SPACE = 600
RUN_SPACE = 1500
BAND_TRACK = 400
BAND_PITCH = 900
BAND_CLEAR = 3000
STRAP = 3000
STRAP_SPACE = 1000
EDGE = 2000
PIN = 1000

# vias
VIA1 = rule("via_size")
VIA1_PAD = VIA1 + 2 * rule("met2_via_enclosure_adjacent")
VIA2 = rule("via2_size")
VIA2_PAD = VIA2 + 2 * rule("met2_via2_enclosure_adjacent")
VIA3 = rule("via3_size")
VIA3_SPACE = rule("via3_space")
ESCAPE = VIA1_PAD
# jumpers between channels, and how far they keep from MEN's enable wire
LINK = VIA2_PAD
LINK_SPACE = 200
DIGITAL_CLEAR = 4000
# the bottom plate's met3 ends this far beyond the plate, where a via2 takes it down to met2
PLATE_STUB = 2500


class LayoutError(ValueError):
    pass


@dataclass
class Pin:
    net: str
    side: str
    y: int
    x: int
    layer: str = "met1"


@dataclass
class Placed:
    name: str
    cell: object
    x: int
    y: int
    width: int
    height: int
    pins: list = field(default_factory=list)


def _snap(value):
    return value - value % GRID


def _labels(canvas, metal):
    """Texts of one metal with the pin box under each."""
    found = []
    pins = [shape.box for shape in canvas.cell.shapes(canvas.index[f"{metal}.pin"]).each() if shape.is_box()]
    for shape in canvas.cell.shapes(canvas.index[f"{metal}.label"]).each():
        text = shape.text
        boxes = [box for box in pins if box.contains(db.Point(text.x, text.y))]
        if len(boxes) != 1:
            raise LayoutError(f"{canvas.cell.name}: label {text.string} has {len(boxes)} pin boxes")
        found.append((text.string, boxes[0]))
    return found


def _via_ys(canvas, x):
    return sorted((shape.box.bottom + shape.box.top) // 2 for shape in canvas.cell.shapes(canvas.index["via"]).each()
                  if shape.is_box() and (shape.box.left + shape.box.right) // 2 == x)


def _ring_right(canvas, box):
    """Right end of the met1 that carries a body pin along the top of the cell."""
    region = db.Region(canvas.cell.shapes(canvas.index["met1"])) & db.Region(
        db.Box(canvas.cell.bbox().left, box.bottom, canvas.cell.bbox().right, box.top))
    return max(piece.bbox().right for piece in region.merged().each())


def pins_of(name, canvas):
    """Where each port of a drawn primitive leaves it, in the primitive's own frame."""
    ports = CONNECTIONS[name]
    found, taps = {}, []
    for port, box in _labels(canvas, "met1"):
        x, y = (box.left + box.right) // 2, (box.bottom + box.top) // 2
        if port in GATE_PINS:
            found[port] = Pin(ports[port], "left", _snap(y), x)
        elif port in ("B", "GR"):
            right = _ring_right(canvas, box)
            found[port] = Pin(ports[port], "right", _snap(y), _snap(right - VIA1_PAD // 2))
        else:
            ys = _via_ys(canvas, x)
            found[port] = Pin(ports[port], "right", ys[0] if ys else _snap(y), x)
            if ports[port] in WIDE:
                taps += [Pin(ports[port], "right", other, x) for other in ys[1:]]
    for layer in ("met3", "met4"):
        for port, box in _labels(canvas, layer):
            y = (box.bottom + box.top) // 2
            found[port] = Pin(ports[port], "left", _snap(y), _snap((box.left + box.right) // 2), layer)
    if set(found) != set(ports):
        raise LayoutError(f"{name}: drawn pins {sorted(found)}, the table joins {sorted(ports)}")
    return list(found.values()) + taps


def draw_cells(layout, sizes):
    """Every primitive drawn by the library's own generator, as a subcell of its own."""
    drawn = {}
    for name, table in sizes["cell"].items():
        params = check(f"stimulator_{name}", table)
        canvas, _ = DRAWERS[params.primitive](params)
        cell = layout.create_cell(params.name)
        cell.copy_tree(canvas.cell)
        box = canvas.cell.bbox()
        drawn[name] = (cell, box.width(), box.height(), pins_of(name, canvas), canvas)
    return drawn


@dataclass
class Run:
    """A vertical met3 track of one net in one channel."""
    net: str
    low: int
    high: int
    width: int
    x: int = 0


@dataclass
class Channel:
    """The tracks beside one side of a column, and the pins that leave into it."""
    side: str
    runs: list = field(default_factory=list)
    escapes: list = field(default_factory=list)
    slots: list = field(default_factory=list)


def _pack(runs, space):
    """Runs into the fewest slots, no two runs of one slot within space of each other."""
    slots = []
    for run in sorted(runs, key=lambda run: (run.low, run.high, run.net)):
        for slot in slots:
            if all(run.low > other.high + space or run.high < other.low - space for other in slot):
                slot.append(run)
                break
        else:
            slots.append([run])
    return slots


def build(sizes):
    canvas = Canvas("stimulator_source")
    layout, top = canvas.layout, canvas.cell
    drawn = draw_cells(layout, sizes)
    unplaced = set(drawn) - {name for column in COLUMNS for name in column} - set(OVER)
    if unplaced:
        raise LayoutError(f"cells without a place in the floorplan: {sorted(unplaced)}")

    box = canvas.box

    def via(layer, x, y, size):
        cut(canvas, layer, x, y, size)

    # columns: heights first, x after the channels are packed
    stacks = []
    for column in COLUMNS:
        y, placed = 0, []
        for name in column:
            cell, width, height, pins, _ = drawn[name]
            placed.append(Placed(name, cell, 0, y, width, height, pins))
            y += height + CELL_GAP
        stacks.append(placed)
    widths = [max(item.width for item in column) for column in stacks]

    # channels: a left and a right one for every column
    channels = [[Channel("left"), Channel("right")] for _ in stacks]
    for index, column in enumerate(stacks):
        for item in column:
            for pin in item.pins:
                channel = channels[index][0 if pin.side == "left" else 1]
                channel.escapes.append((item, pin))
    over = {}
    for name, (host, dx, dy) in OVER.items():
        cell, width, height, pins, _ = drawn[name]
        index = next(number for number, column in enumerate(COLUMNS) if host in column)
        base = next(item for item in stacks[index] if item.name == host)
        item = Placed(name, cell, 0, base.y + dy, width, height, pins)
        over[name] = (index, base, dx, item)
        for pin in pins:
            channels[index][0].escapes.append((item, pin))

    drive_column = next(number for number, column in enumerate(COLUMNS) if "m12" in column)

    # shield over MEN's gate neck, from VSS in the right channel
    men_column = next(number for number, column in enumerate(COLUMNS) if "men" in column)
    men = next(item for item in stacks[men_column] if item.name == "men")
    channels[men_column][1].escapes.append((men, Pin("VSS", "shield", _men_neck(drawn["men"][4]), 0, "met2")))

    # nets: which channels, which band
    where = {}
    for index, pair in enumerate(channels):
        for side, channel in enumerate(pair):
            for item, pin in channel.escapes:
                where.setdefault(pin.net, set()).add((index, side))
    ceiling = max(item.y + item.height for column in stacks for item in column)
    enable = next(men.y + pin.y for pin in men.pins if pin.net == DIGITAL)
    links = _links(channels, stacks, where, ceiling, (men_column, enable))
    banded = sorted(net for net, places in where.items()
                    if net not in links and net != DIGITAL and net not in SUPPLIES
                    and (len(places) > 1 or net in SOURCE_PORTS))

    # band tracks under the columns, strap of each supply under them
    band_y = {net: -BAND_CLEAR - BAND_TRACK // 2 - slot * BAND_PITCH for slot, net in enumerate(banded)}
    band_low = -BAND_CLEAR - len(banded) * BAND_PITCH - STRAP_SPACE
    strap_y = {net: band_low - STRAP // 2 - slot * (STRAP + STRAP_SPACE) for slot, net in enumerate(SUPPLIES)}
    top_edge = max(item.y + item.height for column in stacks for item in column) + EDGE
    bottom_edge = min(strap_y.values()) - STRAP // 2 - EDGE

    # runs of each channel
    for index, pair in enumerate(channels):
        for side, channel in enumerate(pair):
            nets = {}
            for item, pin in channel.escapes:
                nets.setdefault(pin.net, []).append(item.y + pin.y)
            for net, jumpers in links.items():
                for first, second, y in jumpers:
                    if (index, side) in (first, second):
                        nets[net].append(y)
            for net, ys in sorted(nets.items()):
                low, high = min(ys), max(ys)
                if net == DIGITAL:
                    high = top_edge
                if net in band_y:
                    low = band_y[net]
                if net in strap_y:
                    low = strap_y[net]
                width = SUPPLY_TRACK if net in WIDE else TRACK
                channel.runs.append(Run(net, low, high, width))
            channel.slots = _pack(channel.runs, RUN_SPACE)

    # x of every column and channel track
    x = EDGE
    for index, column in enumerate(stacks):
        left, right = channels[index]
        x += CHANNEL_GAP
        for slot in reversed(left.slots):
            pitch = max(run.width for run in slot) + TRACK_SPACE
            for run in slot:
                run.x = _snap(x + pitch // 2)
            x += pitch
        x += CHANNEL_CLEAR
        for item in column:
            item.x = x
        for name, (number, base, dx, item) in over.items():
            if number == index:
                item.x = x + dx
        x += widths[index] + CHANNEL_CLEAR
        for slot in right.slots:
            pitch = max(run.width for run in slot) + TRACK_SPACE
            for run in slot:
                run.x = _snap(x + pitch // 2)
            x += pitch
        x += CHANNEL_GAP
    right_edge = x + EDGE

    # instances
    for column in stacks:
        for item in column:
            top.insert(db.CellInstArray(item.cell.cell_index(), db.Trans(item.x, item.y)))
    for _, _, _, item in over.values():
        top.insert(db.CellInstArray(item.cell.cell_index(), db.Trans(item.x, item.y)))

    # escapes from the pins to the channel tracks
    for pair in channels:
        for channel in pair:
            runs = {run.net: run for run in channel.runs}
            for item, pin in channel.escapes:
                run = runs[pin.net]
                y = item.y + pin.y
                if pin.side == "shield":
                    box("met2", item.x - ESCAPE, y - ESCAPE // 2, run.x + VIA2_PAD // 2, y + ESCAPE // 2)
                    box("met2", run.x - VIA2_PAD // 2, y - VIA2_PAD // 2, run.x + VIA2_PAD // 2, y + VIA2_PAD // 2)
                    via("via2", run.x, y, VIA2)
                    continue
                x = item.x + pin.x
                if pin.layer == "met4":
                    box("met4", run.x - TRACK // 2, y - TRACK // 2, x + TRACK // 2, y + TRACK // 2)
                    via("via3", run.x, y, VIA3)
                    continue
                if pin.layer == "met3":
                    # the bottom plate leaves on met3 and drops to met2 clear of the plate
                    drop = x - PLATE_STUB
                    box("met3", drop - VIA2_PAD // 2, y - TRACK // 2, x, y + TRACK // 2)
                    via("via2", drop, y, VIA2)
                    box("met2", run.x - VIA2_PAD // 2, y - VIA2_PAD // 2, drop + VIA2_PAD // 2, y + VIA2_PAD // 2)
                    via("via2", run.x, y, VIA2)
                    continue
                via("via", x, y, VIA1)
                box("met2", min(x, run.x) - VIA1_PAD // 2, y - ESCAPE // 2, max(x, run.x) + VIA1_PAD // 2,
                    y + ESCAPE // 2)
                box("met2", run.x - VIA2_PAD // 2, y - VIA2_PAD // 2, run.x + VIA2_PAD // 2, y + VIA2_PAD // 2)
                via("via2", run.x, y, VIA2)

    # channel tracks, and their drops into the band or onto a strap
    tracks = {}
    for index, pair in enumerate(channels):
        for side, channel in enumerate(pair):
            for run in channel.runs:
                half = run.width // 2
                if run.net == DIGITAL:
                    continue
                low = run.low - (STRAP // 2 if run.net in strap_y else VIA2_PAD // 2)
                # the output leaves at the bottom edge under M2's drain, so I_stim crosses no band
                if run.net == OUTPUT and (index, side) == (drive_column, 1):
                    low = bottom_edge
                    _pin(canvas, "met3", OUTPUT, run.x - half, low, run.x + half, low + PIN)
                box("met3", run.x - half, low, run.x + half, run.high + VIA2_PAD // 2)
                tracks.setdefault(run.net, []).append(run)
                if run.net in band_y:
                    via("via2", run.x, run.low, VIA2)
                    box("met2", run.x - VIA2_PAD // 2, run.low - VIA2_PAD // 2, run.x + VIA2_PAD // 2,
                        run.low + VIA2_PAD // 2)
                if run.net in strap_y:
                    for via_x in _via_rows(run.x - half, run.x + half, VIA3, VIA3_SPACE, 90):
                        for via_y in _via_rows(run.low - STRAP // 2, run.low + STRAP // 2, VIA3, VIA3_SPACE, 90):
                            via("via3", via_x, via_y, VIA3)

    # jumpers between channels
    for net, jumpers in links.items():
        for first, second, y in jumpers:
            ends = [next(run.x for run in channels[index][side].runs if run.net == net) for index, side in (first, second)]
            box("met2", min(ends) - VIA2_PAD // 2, y - LINK // 2, max(ends) + VIA2_PAD // 2, y + LINK // 2)
            for x in ends:
                via("via2", x, y, VIA2)

    # band tracks, ports from the left edge
    for net, y in band_y.items():
        xs = [run.x for run in tracks.get(net, [])]
        edge = net in SOURCE_PORTS and net != OUTPUT
        left = 0 if edge else min(xs) - VIA2_PAD // 2
        box("met2", left, y - BAND_TRACK // 2, max(xs) + VIA2_PAD // 2, y + BAND_TRACK // 2)
        if edge:
            _pin(canvas, "met2", net, 0, y - BAND_TRACK // 2, PIN, y + BAND_TRACK // 2)
    for net, y in strap_y.items():
        box("met4", 0, y - STRAP // 2, right_edge, y + STRAP // 2)
        _pin(canvas, "met4", net, 0, y - STRAP // 2, PIN, y + STRAP // 2)

    # enable: straight up from MEN's gate to the top edge
    run = next(run for run in channels[men_column][0].runs if run.net == DIGITAL)
    box("met3", run.x - TRACK // 2, run.low - VIA2_PAD // 2, run.x + TRACK // 2, top_edge)
    _pin(canvas, "met3", DIGITAL, run.x - TRACK // 2, top_edge - PIN, run.x + TRACK // 2, top_edge)

    # inner nets named on their first track
    for net, runs in sorted(tracks.items()):
        if net in SOURCE_PORTS:
            continue
        run = runs[0]
        middle = _snap((run.low + run.high) // 2)
        top.shapes(layout.layer(*LAYERS["met3.label"])).insert(db.Text(net, db.Trans(run.x, middle)))

    frame = top.bbox()
    top.transform(db.Trans(-frame.left, -frame.bottom))
    return layout, top, stacks, over


def _position(place):
    """Order of a channel or a column from the left: channel (index, 0 or 1), column index + 0.5."""
    index, side = place
    return 2 * index + side


def _links(channels, stacks, where, ceiling, enable):
    """{net: [(channel, channel, y)]} of jumpers that join each net's channels in order, at heights free of
    other met2 and of the cells that they pass; a net that cannot be joined so stays for the band."""
    column, enable_y = enable
    taken, links = [], {}
    for net, places in sorted(where.items()):
        if net in SOURCE_PORTS or net in SUPPLIES or net == DIGITAL or len(places) < 2:
            continue
        order = sorted(places, key=_position)
        jumpers, pending = [], []
        for first, second in zip(order, order[1:]):
            low, high = _position(first), _position(second)
            spans = []
            for index, pair in enumerate(channels):
                for side, channel in enumerate(pair):
                    if low <= _position((index, side)) <= high:
                        spans += [(item.y + pin.y - VIA2_PAD // 2, item.y + pin.y + VIA2_PAD // 2)
                                  for item, pin in channel.escapes]
            for index, items in enumerate(stacks):
                if low < 2 * index + 0.5 < high:
                    spans += [(item.y, item.y + item.height) for item in items]
            # the enable wire rises from MEN's gate in its column's left channel
            if low <= 2 * column + 0.5 and 2 * column <= high:
                spans.append((enable_y - DIGITAL_CLEAR, ceiling + DIGITAL_CLEAR))
            spans += [(y - LINK // 2, y + LINK // 2) for start, end, y in taken + pending if start <= high and low <= end]
            ys = [item.y + pin.y for place in (first, second) for item, pin in channels[place[0]][place[1]].escapes
                  if pin.net == net]
            y = _free(spans, sum(ys) // len(ys), ceiling)
            if y is None:
                break
            jumpers.append((first, second, y))
            pending.append((low, high, y))
        else:
            links[net] = jumpers
            taken += pending
    return links


def _free(spans, target, ceiling):
    """The height nearest target whose jumper keeps its spacing from every span, or None."""
    clear = LINK // 2 + LINK_SPACE
    candidates = {target - target % GRID}
    for low, high in spans:
        candidates |= {high + clear + (-(high + clear)) % GRID, low - clear - (low - clear) % GRID}
    for y in sorted(candidates, key=lambda y: (abs(y - target), y)):
        if y - clear < 0 or y + clear > ceiling:
            continue
        if all(y + clear <= low or y - clear >= high for low, high in spans):
            return y
    return None


def _via_rows(low, high, size, space, margin):
    centres = cuts(low, high, size, space, margin)
    if not centres:
        raise LayoutError(f"no via fits between {low} and {high}")
    return centres


def _pin(canvas, metal, net, x0, y0, x1, y1):
    canvas.box(metal, x0, y0, x1, y1)
    canvas.label(metal, net, x0, y0, x1, y1)


def _men_neck(canvas):
    """Height in MEN's frame halfway between its diffusion and its gate contacts."""
    diff = db.Region(canvas.cell.shapes(canvas.index["diff"])).bbox()
    licon = [shape.box for shape in canvas.cell.shapes(canvas.index["licon"]).each()
             if shape.box.bottom > diff.top]
    if not licon:
        raise LayoutError("men: no gate contacts above the diffusion")
    return _snap((diff.top + min(box.bottom for box in licon)) // 2)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="layout.py", description="draw the stimulator's current source")
    parser.add_argument("sizes", type=Path, help="sizes file written by sizing.py")
    parser.add_argument("-o", "--output", type=Path, required=True)
    args = parser.parse_args(argv)
    try:
        layout, _, _, _ = build(load_sizes(args.sizes))
    except (SizesError, ParamError, LayoutError) as error:
        parser.exit(2, f"{parser.prog}: error: {error}\n")
    args.output.parent.mkdir(parents=True, exist_ok=True)
    temporary = args.output.with_name(args.output.stem + ".tmp.gds")
    layout.write(str(temporary))
    temporary.replace(args.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
