from gaumira.geometry import Canvas, via
from gaumira.tech import rule

STRAP_LAYER = {"met1": "met2", "met2": "met1"}
PIN = 500
# a via with its lesser enclosure on both sides; the shield must be as wide
STRAP = rule("via_size") + 2 * max(rule("met1_via_enclosure"), rule("met2_via_enclosure"))


def draw_route(params):
    """A quiet wire Q between two shields on VSS, with the shields strapped on the next metal."""
    canvas = Canvas(params.name)
    layer, strap = params.layer, STRAP_LAYER[params.layer]
    length, width = params.nm("length"), params.nm("w")
    space, shield = params.nm("space"), params.nm("shield")

    # route and shields
    low, high = -space - shield, width + space + shield
    canvas.box(layer, 0, 0, length, width)
    canvas.box(layer, 0, low, length, -space)
    canvas.box(layer, 0, width + space, length, high)
    canvas.label(layer, "Q", 0, 0, min(PIN, length), width)
    canvas.label(layer, "VSS", 0, low, min(PIN, length), -space)

    # straps across the route near both ends
    strap_width = STRAP
    reach = max(rule("met1_via_enclosure_adjacent"), rule("met2_via_enclosure_adjacent"))
    for left in (PIN, length - PIN - strap_width):
        canvas.box(strap, left, low - reach, left + strap_width, high + reach)
        centre = left + strap_width // 2
        for middle in (low + shield // 2, high - shield // 2):
            via(canvas, centre, middle - middle % 5)

    # digital neighbour beyond the upper shield
    if params.digital is not None:
        bottom = high + params.nm("digital")
        canvas.box(layer, 0, bottom, length, bottom + width)
        canvas.label(layer, "DIG", 0, bottom, min(PIN, length), bottom + width)

    canvas.to_origin()
    return canvas, None
