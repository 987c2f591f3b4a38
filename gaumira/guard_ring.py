from gaumira.geometry import cut_line
from gaumira.params import BODY_TAP, GUARD_TAP
from gaumira.plan import BODY, GUARD
from gaumira.row_heights import TAP
from gaumira.tech import rule

LI = rule("licon_size") + 2 * rule("li_licon_enclosure_one_way")
MET1 = rule("mcon_size") + 2 * rule("met1_mcon_enclosure_adjacent")
TAP_IMPLANT = {"ptap": "psdm", "ntap": "nsdm"}
WELL = rule("nwell_mv_ntap_enclosure")
# tap edge of the ntap ring to tap edge of the ptap ring
RING_GAP = max(rule("mv_nwell_diff_ptap_space"), WELL + rule("ptap_nwell_space"))


def draw_tap_bar(canvas, x0, x1, y):
    """A contacted tap strip from x0 to x1, lower edge at y; its li runs on into the sides of the frame."""
    centre = y + TAP // 2
    canvas.box("tap", x0, y, x1, y + TAP)
    canvas.box("li", x0 - TAP // 2, centre - LI // 2, x1 + TAP // 2, centre + LI // 2)
    cut_line(canvas, "licon", centre, x0, x1, rule("li_licon_enclosure_one_way") + rule("licon_space"))


def draw_ring(canvas, kind, inner, bars=(), net="B"):
    """Close a tap ring of the given kind around the inner box, with tap bars across it.

    The ring carries li and met1 all round, and met1 holds the label of its net.
    Returns the ring's outer box.
    """
    x0, y0, x1, y1 = inner
    outer = (x0 - TAP, y0 - TAP, x1 + TAP, y1 + TAP)
    half_li, half_met1 = LI // 2, MET1 // 2

    # tap, li and met1 sides
    sides = [(outer[0], outer[1], outer[2], y0), (outer[0], y1, outer[2], outer[3]),
             (outer[0], y0, x0, y1), (x1, y0, outer[2], y1)]
    for side in sides:
        canvas.box("tap", *side)
    left_x, right_x = x0 - TAP // 2, x1 + TAP // 2
    bottom_y, top_y = y0 - TAP // 2, y1 + TAP // 2
    canvas.box("li", left_x - half_li, bottom_y - half_li, right_x + half_li, bottom_y + half_li)
    canvas.box("li", left_x - half_li, top_y - half_li, right_x + half_li, top_y + half_li)
    canvas.box("li", left_x - half_li, bottom_y - half_li, left_x + half_li, top_y + half_li)
    canvas.box("li", right_x - half_li, bottom_y - half_li, right_x + half_li, top_y + half_li)
    canvas.box("met1", left_x - half_met1, bottom_y - half_met1, right_x + half_met1, bottom_y + half_met1)
    canvas.box("met1", left_x - half_met1, top_y - half_met1, right_x + half_met1, top_y + half_met1)
    canvas.box("met1", left_x - half_met1, bottom_y - half_met1, left_x + half_met1, top_y + half_met1)
    canvas.box("met1", right_x - half_met1, bottom_y - half_met1, right_x + half_met1, top_y + half_met1)

    # contacts
    gap = rule("licon_space")
    for y in (bottom_y, top_y):
        cut_line(canvas, "licon", y, x0, x1, gap)
        cut_line(canvas, "mcon", y, x0, x1, rule("mcon_space"))
    for x in (left_x, right_x):
        cut_line(canvas, "licon", x, y0, y1, gap, vertical=True)
        cut_line(canvas, "mcon", x, y0, y1, rule("mcon_space"), vertical=True)

    # bars
    for y in bars:
        draw_tap_bar(canvas, x0, x1, y)

    # implant over every tap
    grow = rule("implant_diff_enclosure")
    implant = TAP_IMPLANT[kind]
    canvas.box(implant, outer[0] - grow, outer[1] - grow, outer[2] + grow, y0 + grow)
    canvas.box(implant, outer[0] - grow, y1 - grow, outer[2] + grow, outer[3] + grow)
    canvas.box(implant, outer[0] - grow, y0 + grow, x0 + grow, y1 - grow)
    canvas.box(implant, x1 - grow, y0 + grow, outer[2] + grow, y1 - grow)
    for y in bars:
        canvas.box(implant, x0 + grow, y - grow, x1 - grow, y + TAP + grow)

    _label(canvas, net, x0, x1, top_y)
    return outer


def _label(canvas, net, x0, x1, y):
    """The pin of a ring or its strips, in the middle of the top side's met1."""
    pin = 1000
    middle = (x0 + x1) // 2
    middle -= middle % 5
    canvas.label("met1", net, middle - pin // 2, y - MET1 // 2, middle + pin // 2, y + MET1 // 2)


def draw_strips(canvas, kind, inner, bars=(), net="B"):
    """Tap strips under, between and over the rows of the inner box, where a ring would lie but open at its sides.

    The strips' li and met1 run round the four sides as a ring's do, which joins every strip
    to the label of its net on the top side. Returns the outer box that a ring would have.
    """
    x0, y0, x1, y1 = inner
    outer = (x0 - TAP, y0 - TAP, x1 + TAP, y1 + TAP)
    half_li, half_met1 = LI // 2, MET1 // 2
    strips = [y0 - TAP, *bars, y1]
    for y in strips:
        draw_tap_bar(canvas, x0, x1, y)

    # li and met1 sides with their contacts
    left_x, right_x = x0 - TAP // 2, x1 + TAP // 2
    bottom_y, top_y = y0 - TAP // 2, y1 + TAP // 2
    for x in (left_x, right_x):
        canvas.box("li", x - half_li, bottom_y - half_li, x + half_li, top_y + half_li)
        canvas.box("met1", x - half_met1, bottom_y - half_met1, x + half_met1, top_y + half_met1)
        cut_line(canvas, "mcon", x, y0, y1, rule("mcon_space"), vertical=True)
    for y in (bottom_y, top_y):
        canvas.box("met1", left_x - half_met1, y - half_met1, right_x + half_met1, y + half_met1)
        cut_line(canvas, "mcon", y, x0, x1, rule("mcon_space"))

    grow = rule("implant_diff_enclosure")
    for y in strips:
        canvas.box(TAP_IMPLANT[kind], x0 - grow, y - grow, x1 + grow, y + TAP + grow)

    _label(canvas, net, x0, x1, top_y)
    return outer


def _grow(box, by):
    return (box[0] - by, box[1] - by, box[2] + by, box[3] + by)


def draw_guard(canvas, ring, polarity, inner, bars=()):
    """Rings, nwell and thick oxide around the inner box; returns the box that hvi covers.

    The body ring (ptap around nfets, ntap around pfets) carries the tap bars and the pin B.
    Without a ring the body is tied by strips of the same tap, which hold the pin B.
    A double ring adds the other tap outside it with the pin GR, so the body tie stays next
    to the devices: a pfet's ntap ring lies in its nwell inside a ptap ring, and an nfet's
    ptap ring inside an ntap ring in an nwell of its own.
    """
    draw = draw_strips if ring == "none" else draw_ring
    body = draw(canvas, BODY_TAP[polarity], inner, bars, net=BODY)
    if polarity == "p":
        canvas.box("nwell", *_grow(body, WELL))
    if ring != "double":
        return _grow(body, WELL)

    outer = draw_ring(canvas, GUARD_TAP[polarity], _grow(body, RING_GAP), net=GUARD)
    if polarity == "n":
        x0, y0, x1, y1 = _grow(outer, WELL)
        hole = _grow(outer, -(TAP + WELL))
        canvas.box("nwell", x0, y0, x1, hole[1])
        canvas.box("nwell", x0, hole[3], x1, y1)
        canvas.box("nwell", x0, hole[1], hole[0], hole[3])
        canvas.box("nwell", hole[2], hole[1], x1, hole[3])
    return _grow(outer, WELL)
