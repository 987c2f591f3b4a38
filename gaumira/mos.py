from dataclasses import dataclass, field

from gaumira.geometry import cut_line
from gaumira.plan import INNER, OUTER, SOURCE
from gaumira.row_heights import HEAD_CONTACT, HEAD_NPC, HEAD_POLY, NPC_PAST_GATE, STRAP_PITCH
from gaumira.tech import GRID, rule


@dataclass
class RowShape:
    """Where a drawn row put its strips, gates and wires, for the router."""
    diff: tuple
    strips: list = field(default_factory=list)
    gates: list = field(default_factory=list)
    stripes: dict = field(default_factory=dict)
    gate_bars: dict = field(default_factory=dict)

    @property
    def gate_bar(self):
        if len(self.gate_bars) > 1:
            raise ValueError(f"row has gate bars on {', '.join(self.gate_bars)}, not one")
        return next(iter(self.gate_bars.values()), None)


def row_width(fingers, length):
    return 2 * OUTER + fingers * length + (fingers - 1) * INNER


def _runs(indices):
    runs = []
    for index in indices:
        if runs and runs[-1][-1] == index - 1:
            runs[-1].append(index)
        else:
            runs.append([index])
    return runs


def draw_row(canvas, row, x0, y0, width_nm, length_nm, levels=None, source=SOURCE, reach=0):
    """Draw one row of fingers with its lower left diffusion corner at (x0, y0).

    Real gates are contacted on a head above the diffusion and strapped in li, one strap
    for each gate net in levels, the first nearest the diffusion. Dummy gates are contacted
    on a head below it and tied in li to the source strips beside them. A reach lifts the
    real gates' contacts and straps that far, with the poly run on to them.
    """
    count = len(row.fingers)
    x1 = x0 + row_width(count, length_nm)
    y1 = y0 + width_nm
    canvas.box("diff", x0, y0, x1, y1)
    shape = RowShape(diff=(x0, y0, x1, y1))

    # strips and gates
    left = x0
    for index in range(count + 1):
        width = OUTER if index in (0, count) else INNER
        shape.strips.append((left, left + width))
        if index < count:
            gate = left + width
            shape.gates.append((gate, gate + length_nm))
            left = gate + length_nm

    real = [index for index, finger in enumerate(row.fingers) if finger.device != "dummy"]
    dummy = [index for index, finger in enumerate(row.fingers) if finger.device == "dummy"]
    if levels is None:
        levels = sorted({row.fingers[index].g for index in real})
    stray = sorted({row.fingers[index].g for index in real} - set(levels))
    if stray:
        raise ValueError(f"row {row.slots}: gates on {', '.join(stray)} have no strap")
    level = {index: levels.index(row.fingers[index].g) for index in real}
    half = rule("licon_size") // 2
    top_contact = y1 + reach + HEAD_CONTACT + half
    bottom_contact = y0 - HEAD_CONTACT - half

    # gates with heads
    for index, (gate_x0, gate_x1) in enumerate(shape.gates):
        if index in real:
            lift = level[index] * STRAP_PITCH
            canvas.box("poly", gate_x0, y0 - rule("poly_gate_overhang"), gate_x1, y1 + reach + HEAD_POLY + lift)
            cut_line(canvas, "licon", top_contact + lift, gate_x0, gate_x1, rule("poly_licon_enclosure"))
        else:
            canvas.box("poly", gate_x0, y0 - HEAD_POLY, gate_x1, y1 + rule("poly_gate_overhang"))
            cut_line(canvas, "licon", bottom_contact, gate_x0, gate_x1, rule("poly_licon_enclosure"))

    # one npc over every strap, because npc shapes closer than their spacing rule must merge;
    # it passes the gate ends, where the end contacts sit at the poly enclosure only
    past = NPC_PAST_GATE
    if real:
        canvas.box("npc", shape.gates[real[0]][0] - past, y1 + reach + HEAD_CONTACT - rule("npc_licon_enclosure"),
                   shape.gates[real[-1]][1] + past, y1 + reach + HEAD_NPC + max(level.values()) * STRAP_PITCH)
    for run in _runs(dummy):
        canvas.box("npc", shape.gates[run[0]][0] - past, y0 - HEAD_NPC,
                   shape.gates[run[-1]][1] + past, y0 - HEAD_CONTACT + rule("npc_licon_enclosure"))

    # source and drain contacts; a dummy gate ties only to a source strip beside or inside its run
    tied = set()
    for run in _runs(dummy):
        sources = [index for index in range(run[0], run[-1] + 2) if row.strips[index] == source]
        ends = [index for index in (run[0], run[-1] + 1) if index in sources]
        tied |= set(ends or sources[:1])
    for index, (strip_x0, strip_x1) in enumerate(shape.strips):
        x = (strip_x0 + strip_x1) // 2
        if index == 0:
            x = strip_x1 - rule("licon_gate_space") - half
        elif index == count:
            x = strip_x0 + rule("licon_gate_space") + half
        x -= x % GRID
        centres = cut_line(canvas, "licon", x, y0, y1, rule("diff_licon_enclosure_one_way"), vertical=True)
        li_low = centres[0] - half - rule("li_licon_enclosure_one_way")
        li_high = centres[-1] + half + rule("li_licon_enclosure_one_way")
        mcons = cut_line(canvas, "mcon", x, li_low, li_high, vertical=True)
        if index in tied:
            li_low = bottom_contact - half
        canvas.box("li", x - half, li_low, x + half, li_high)
        shape.stripes[index] = (x, mcons[-1] + half + rule("met1_mcon_enclosure"))

    # gate straps
    margin = rule("poly_licon_enclosure") - rule("li_licon_enclosure_one_way")
    grip = rule("met1_mcon_enclosure_adjacent")
    for step, net in enumerate(levels):
        strapped = [index for index in real if level[index] == step]
        if not strapped:
            continue
        contact = top_contact + step * STRAP_PITCH
        strap_low, strap_high = contact - half, contact + half
        first, last = shape.gates[strapped[0]], shape.gates[strapped[-1]]
        canvas.box("li", first[0] + margin, strap_low, last[1] - margin, strap_high)
        cut_line(canvas, "mcon", contact, first[0], last[1], rule("poly_licon_enclosure"))
        shape.gate_bars[net] = (first[0], strap_low - grip, last[1], strap_high + grip)

    # dummy ties
    for run in _runs(dummy):
        low_x = shape.stripes[run[0]][0] - half
        high_x = shape.stripes[run[-1] + 1][0] + half
        canvas.box("li", low_x, bottom_contact - half, high_x, bottom_contact + half)

    return shape
