from gaumira.geometry import Canvas, via
from gaumira.guard_ring import draw_guard
from gaumira.mos import draw_row, row_width
from gaumira.plan import plan_cell
from gaumira.row_heights import CLEAR, TAP, TRACK, TRACK_PITCH, above, below
from gaumira.tech import rule

TRUNK = rule("via_size") + 2 * rule("met1_via_enclosure_adjacent")
TRUNK_PITCH = TRUNK + 300


def draw_mirror(params):
    plan = plan_cell(params)
    canvas = Canvas(params.name)
    width, length = params.w_nm, params.l_nm
    nets = ["S"] + [f"D{index + 1}" for index in range(len(params.ratio))]
    fingers = len(plan.rows[0].fingers)
    span = row_width(fingers, length)

    # columns: gate trunk, rows, source and drain trunks
    gate_x = CLEAR + TRUNK // 2
    rows_x = gate_x + TRUNK // 2 + CLEAR
    trunk_x = {net: rows_x + span + CLEAR + TRUNK // 2 + index * TRUNK_PITCH for index, net in enumerate(nets)}
    inner_x = trunk_x[nets[-1]] + TRUNK // 2 + CLEAR

    # rows from the bottom, a tap bar between neighbours
    under, over = below(len(nets)), above(1) + params.gate_reach_nm
    base, bars, shapes, vias = 0, [], [], {net: [] for net in nets}
    for index, row in enumerate(plan.rows):
        if index:
            bars.append(base)
            base += TAP
        diff_y = base + under
        shape = draw_row(canvas, row, rows_x, diff_y, width, length, reach=params.gate_reach_nm)
        shapes.append(shape)

        for net, y in draw_tracks(canvas, row, shape, nets, base, trunk_x).items():
            vias[net].append(y)

        # gate bar to the gate trunk
        bar = shape.gate_bar
        if bar:
            canvas.box("met1", gate_x - TRUNK // 2, bar[1], bar[2], bar[3])
            vias.setdefault("G", []).append((bar[1], bar[3]))
        base = diff_y + width + over

    inner_y = base

    # trunks with their pins
    for net in nets:
        low, high = min(vias[net]) - TRACK // 2, max(vias[net]) + TRACK // 2
        x = trunk_x[net]
        canvas.box("met1", x - TRUNK // 2, low, x + TRUNK // 2, high)
        canvas.label("met1", net, x - TRUNK // 2, low, x + TRUNK // 2, high)
    low = min(bar[0] for bar in vias["G"])
    high = max(bar[1] for bar in vias["G"])
    canvas.box("met1", gate_x - TRUNK // 2, low, gate_x + TRUNK // 2, high)
    canvas.label("met1", "G", gate_x - TRUNK // 2, low, gate_x + TRUNK // 2, high)

    draw_implants(canvas, shapes, params.polarity)
    canvas.box("hvi", *draw_guard(canvas, params.ring, params.polarity, (0, 0, inner_x, inner_y), bars))

    canvas.to_origin()
    return canvas, plan


def draw_tracks(canvas, row, shape, nets, base, trunk_x):
    """Tracks under a row, one a net, from the strips' stripes to each net's trunk; returns each track's y."""
    track_y = {net: base + CLEAR + TRACK // 2 + slot * TRACK_PITCH for slot, net in enumerate(nets)}
    for strip, net in enumerate(row.strips):
        x, top = shape.stripes[strip]
        y = track_y[net]
        canvas.box("met1", x - TRUNK // 2, y - TRACK // 2, x + TRUNK // 2, top)
        via(canvas, x, y)
    reached = {}
    for net in nets:
        xs = [shape.stripes[strip][0] for strip, name in enumerate(row.strips) if name == net]
        if not xs:
            continue
        y = track_y[net]
        canvas.box("met2", min(xs) - TRACK // 2, y - TRACK // 2, trunk_x[net] + TRACK // 2, y + TRACK // 2)
        via(canvas, trunk_x[net], y)
        reached[net] = y
    return reached


def draw_implants(canvas, shapes, polarity):
    """Source and drain implant over every row, and hvntm over nfet diffusion."""
    grow = rule("implant_diff_enclosure")
    implant = "nsdm" if polarity == "n" else "psdm"
    for shape in shapes:
        x0, y0, x1, y1 = shape.diff
        canvas.box(implant, x0 - grow, y0 - grow, x1 + grow, y1 + grow)
        if polarity == "n":
            hvntm = rule("hvntm_diff_enclosure")
            canvas.box("hvntm", x0 - hvntm, y0 - hvntm, x1 + hvntm, y1 + hvntm)
