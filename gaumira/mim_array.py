from dataclasses import dataclass

from gaumira.geometry import Canvas, cuts
from gaumira.mim_plan import BOTTOM, plan_mim
from gaumira.tech import GRID, rule

VIA = rule("via3_size")
VIA_ENCLOSURE = rule("met4_via3_enclosure")
TRACK = VIA + 2 * VIA_ENCLOSURE
TRACK_PITCH = TRACK + rule("met4_space")
BUS = VIA + 2 * rule("met3_via3_enclosure_adjacent")
# straps and buses of different nets stand 2 um apart, which took the coupling of T1 to T2
# in magic's extraction of an earlier mim_1x4 from 8.7 to 2.9 fF
NET_SPACE = 2000
STRAP_PITCH = TRACK + NET_SPACE
STRAP_LENGTH = 1000
BUS_PITCH = BUS + NET_SPACE
# a dummy's tie reaches through the gap above its capm to the bottom plate
TIE_REACH = rule("capm_via3_space") + VIA
ROW_GAP = max(rule("capm_space"), TIE_REACH + VIA_ENCLOSURE + rule("met4_space"))
MARGIN = max(rule("met3_capm_enclosure"), TIE_REACH + rule("met3_via3_enclosure_adjacent"))
BUS_CLEAR = max(rule("capm_met3_space"), MARGIN + rule("met3_wide_space"))


@dataclass(frozen=True)
class Route:
    """The track of one unit: up or down the channel on its left or right, in one slot of it."""
    up: bool
    channel: int
    slot: int


def routes(plan):
    """Tracks of the units, half-turn symmetric: the upper half leaves upwards by the channel on its
    left, the lower half downwards by the channel on its right, and the centre unit upwards.

    Channel k lies left of column k. Tracks going down fill a channel's slots from its left side,
    the lowest unit first, and tracks going up fill them from its right side, the highest first,
    so that no unit's stub crosses a track that runs past it.
    """
    down, up = {}, {}
    for unit in plan.units:
        if unit.dummy:
            continue
        rising = (2 * unit.row - (plan.rows - 1), 2 * unit.column - (plan.columns - 1)) >= (0, 0)
        if rising:
            up.setdefault(unit.column, []).append(unit)
        else:
            down.setdefault(unit.column + 1, []).append(unit)
    slots = max((len(down.get(channel, [])) + len(up.get(channel, [])) for channel in set(down) | set(up)),
                default=0)
    found = {}
    for channel, units in down.items():
        for slot, unit in enumerate(sorted(units, key=lambda unit: unit.row)):
            found[(unit.row, unit.column)] = Route(False, channel, slot)
    for channel, units in up.items():
        for rank, unit in enumerate(sorted(units, key=lambda unit: -unit.row)):
            found[(unit.row, unit.column)] = Route(True, channel, slots - 1 - rank)
    return found, slots


def channel_width(slots):
    # the plate is open beside the units, so the next column's plate edge is unrelated met3 to magic
    opened = rule("met3_capm_enclosure") + rule("capm_met3_space")
    return max(rule("capm_space"), opened, rule("met4_space") + slots * TRACK_PITCH)


def _via(canvas, x, y):
    canvas.box("via3", x - VIA // 2, y - VIA // 2, x + VIA // 2, y + VIA // 2)


def draw_mim_array(params):
    plan = plan_mim(params)
    canvas = Canvas(params.name)
    width, length = params.w_nm, params.l_nm
    found, slots = routes(plan)
    channel = channel_width(slots)
    pitch_x, pitch_y = width + channel, length + ROW_GAP
    nets = plan.ports[:-1]

    def plate(unit):
        x0, y0 = unit.column * pitch_x, unit.row * pitch_y
        return x0, y0, x0 + width, y0 + length

    def middle(unit):
        _, y0, _, y1 = plate(unit)
        y = (y0 + y1) // 2
        return y - y % GRID

    # units: a capm plate with its top contact, a band of met4 on one row of via3 across it
    for unit in plan.units:
        x0, y0, x1, y1 = plate(unit)
        y = middle(unit)
        canvas.box("capm", x0, y0, x1, y1)
        canvas.box("met4", x0, y - TRACK // 2, x1, y + TRACK // 2)
        for x in cuts(x0, x1, VIA, rule("via3_space"), rule("capm_via3_enclosure")):
            _via(canvas, x, y)
        if unit.dummy:
            centre = (x0 + x1) // 2
            centre -= centre % GRID
            tie = y1 + rule("capm_via3_space") + VIA // 2
            canvas.box("met4", centre - TRACK // 2, y, centre + TRACK // 2, tie + VIA // 2 + VIA_ENCLOSURE)
            _via(canvas, centre, tie)

    # bottom plate, its pin on the margin left of the units
    left, right = -MARGIN, (plan.columns - 1) * pitch_x + width + MARGIN
    bottom, top = -MARGIN, (plan.rows - 1) * pitch_y + length + MARGIN
    enclosure = rule("met3_capm_enclosure")
    for column in range(plan.columns):
        x0 = left if column == 0 else column * pitch_x - enclosure
        x1 = right if column == plan.columns - 1 else column * pitch_x + width + enclosure
        canvas.box("met3", x0, bottom, x1, top)
    # the plate is open beside each unit, so tracks over it couple to the bottom plate only across the gaps
    for row in range(plan.rows + 1):
        y0 = bottom if row == 0 else row * pitch_y - ROW_GAP
        y1 = top if row == plan.rows else row * pitch_y
        canvas.box("met3", left, y0, right, y1)
    canvas.label("met3", BOTTOM, left, bottom, 0, top)

    # buses above and below the plate, one a net, the first net nearest
    bus_y = {}
    for up, edge, sign in ((True, top - MARGIN, 1), (False, bottom + MARGIN, -1)):
        for index, net in enumerate(nets):
            bus_y[(up, net)] = edge + sign * (BUS_CLEAR + BUS // 2 + index * BUS_PITCH)

    # the band runs on as a stub into the unit's channel, and its track to the bus
    landed = {}
    for unit in plan.units:
        if unit.dummy:
            continue
        route = found[(unit.row, unit.column)]
        x0, _, x1, _ = plate(unit)
        x = route.channel * pitch_x - channel + rule("met4_space") + route.slot * TRACK_PITCH + TRACK // 2
        y = middle(unit)
        if route.up:
            canvas.box("met4", x - TRACK // 2, y - TRACK // 2, x0, y + TRACK // 2)
        else:
            canvas.box("met4", x1, y - TRACK // 2, x + TRACK // 2, y + TRACK // 2)
        bus = bus_y[(route.up, unit.top)]
        sign = 1 if route.up else -1
        end = bus + sign * (VIA // 2 + VIA_ENCLOSURE)
        canvas.box("met4", x - TRACK // 2, y - sign * TRACK // 2, x + TRACK // 2, end)
        _via(canvas, x, bus)
        landed.setdefault((route.up, unit.top), []).append(x)

    # straps left of the plate join each net's buses and carry its pin
    for index, net in enumerate(nets):
        x = left - NET_SPACE - TRACK // 2 - index * STRAP_PITCH
        ends = []
        for up in (True, False):
            if (up, net) not in landed:
                continue
            bus = bus_y[(up, net)]
            canvas.box("met3", x - BUS // 2, bus - BUS // 2, max(landed[(up, net)]) + BUS // 2, bus + BUS // 2)
            _via(canvas, x, bus)
            ends.append(bus)
        low, high = min(ends) - VIA // 2 - VIA_ENCLOSURE, max(ends) + VIA // 2 + VIA_ENCLOSURE
        # a net that leaves on one side only gets a strap beyond its bus, long enough for a pin
        if len(ends) == 1:
            low, high = (low, high + STRAP_LENGTH) if ends[0] > top else (low - STRAP_LENGTH, high)
        canvas.box("met4", x - TRACK // 2, low, x + TRACK // 2, high)
        canvas.label("met4", net, x - TRACK // 2, low, x + TRACK // 2, high)

    canvas.to_origin()
    return canvas, plan
