from gaumira.geometry import Canvas
from gaumira.guard_ring import draw_guard
from gaumira.mirror import TRUNK, TRUNK_PITCH, draw_implants, draw_tracks
from gaumira.mos import draw_row, row_width
from gaumira.plan import PAIR_GATES, SOURCE, TAIL_GATE, TAIL_SOURCE, plan_cell
from gaumira.row_heights import CLEAR, TAP, TRACK, above, below

PAIR_NETS = (SOURCE, "D1", "D2")
TAIL_NETS = (SOURCE, TAIL_SOURCE)


def draw_diffpair(params):
    plan = plan_cell(params)
    canvas = Canvas(params.name)
    width, length = params.w_nm, params.l_nm
    span = row_width(len(plan.rows[0].fingers), length)
    first_gate, second_gate = PAIR_GATES

    # columns: G1 and TG trunks, rows, then the G2 trunk and the strip trunks
    right = [second_gate, *PAIR_NETS] + ([TAIL_SOURCE] if plan.tail_rows else [])
    gate_x = CLEAR + TRUNK // 2
    rows_x = gate_x + TRUNK // 2 + CLEAR
    trunk_x = {net: rows_x + span + CLEAR + TRUNK // 2 + index * TRUNK_PITCH for index, net in enumerate(right)}
    trunk_x[first_gate] = trunk_x[TAIL_GATE] = gate_x
    inner_x = trunk_x[right[-1]] + TRUNK // 2 + CLEAR

    # tail rows from the bottom, then the pair, a tap bar between neighbours
    base, bars, shapes, reach = 0, [], [], {}
    for index, row in enumerate(plan.rows):
        tail = index < plan.tail_rows
        nets = TAIL_NETS if tail else PAIR_NETS
        levels = [TAIL_GATE] if tail else list(PAIR_GATES)
        if index:
            bars.append(base)
            base += TAP
        diff_y = base + below(len(nets))
        shape = draw_row(canvas, row, rows_x, diff_y, width, length, levels=levels,
                         source=TAIL_SOURCE if tail else SOURCE)
        shapes.append(shape)

        for net, y in draw_tracks(canvas, row, shape, nets, base, trunk_x).items():
            reach.setdefault(net, []).append((y - TRACK // 2, y + TRACK // 2))

        # gate bars: G1 and TG run left, G2 runs right, so no bar crosses a trunk
        for net, bar in shape.gate_bars.items():
            if trunk_x[net] < rows_x:
                canvas.box("met1", trunk_x[net] - TRUNK // 2, bar[1], bar[2], bar[3])
            else:
                canvas.box("met1", bar[0], bar[1], trunk_x[net] + TRUNK // 2, bar[3])
            reach.setdefault(net, []).append((bar[1], bar[3]))
        base = diff_y + width + above(len(levels))

    inner_y = base

    # trunks with their pins
    for net in right + [first_gate] + ([TAIL_GATE] if plan.tail_rows else []):
        low, high = min(low for low, _ in reach[net]), max(high for _, high in reach[net])
        x = trunk_x[net]
        canvas.box("met1", x - TRUNK // 2, low, x + TRUNK // 2, high)
        canvas.label("met1", net, x - TRUNK // 2, low, x + TRUNK // 2, high)

    draw_implants(canvas, shapes, params.polarity)
    canvas.box("hvi", *draw_guard(canvas, params.ring, params.polarity, (0, 0, inner_x, inner_y), bars))

    canvas.to_origin()
    return canvas, plan
