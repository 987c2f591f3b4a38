import itertools
import math
import string
from dataclasses import dataclass, replace

from gaumira.params import GRID_NM, MIN_W, PAIR_PATTERNS, PATTERNS, ParamError, toml_number
from gaumira.row_heights import tapped_w_nm
from gaumira.tech import rule

FILLER = "x"
LETTERS = string.ascii_uppercase
SOURCE, GATE, BODY = "S", "G", "B"
# the outer ring of a double ring
GUARD = "GR"
PAIR_GATES = ("G1", "G2")
TAIL, TAIL_GATE, TAIL_SOURCE, TAIL_SLOT = "tail", "TG", "TS", "T"
SPLITS = (1, 2, 4)

# a one-row pattern longer than this many row heights is folded
FOLD_ASPECT = 10
# heads, tracks and tap bar of a row; the drawn sweep spends 3.3 to 4.3 um
ROW_OVERHEAD_UM = 3.0
# a centroid2d grid counts as near square within this factor
SQUARE_BAND = 2.0
# orders tried for one split when no order shares only sources
FALLBACK_ORDERS = 200

# strip widths in nm
OUTER = max(rule("diff_gate_overhang"),
            rule("diff_licon_enclosure") + rule("licon_size") + rule("licon_gate_space"))
INNER = rule("licon_size") + 2 * rule("licon_gate_space")
CONTACT_REACH = rule("licon_gate_space") + rule("licon_size") // 2
MIN_W_NM = round(MIN_W * 1000)


@dataclass(frozen=True)
class Finger:
    device: str
    d: str
    g: str
    s: str
    b: str
    w: float
    l: float


@dataclass(frozen=True)
class Row:
    slots: str
    fingers: tuple
    strips: tuple


@dataclass(frozen=True)
class Plan:
    params: object
    ports: list
    grid: list
    split: int
    rows: list
    partings: dict
    tail_rows: int = 0
    border_rows: int = 0

    @property
    def fingers(self):
        return [finger for row in self.rows for finger in row.fingers]

    @property
    def devices(self):
        return [f"M{index + 1}" for index in range(len(self.params.ratio))]


def _drain(device):
    return f"D{device + 1}"


def _letters(sequence):
    return "".join(FILLER if device is None else LETTERS[device] for device in sequence)


def _interleave(counts):
    keyed = [((unit + 0.5) / count, device) for device, count in enumerate(counts) for unit in range(count)]
    return [device for _, device in sorted(keyed)]


# strips of one row

def _orient(devices):
    """Strip nets of one row of fingers (None is a dummy), and the gaps that still need a parting dummy.

    A run of an odd finger count ends on its drain at one side, which must face a dummy whose
    other side is a source. The run tries its outer side first, so a half-turn symmetric grid
    asks for symmetric gaps.
    """
    count = len(devices)
    strips = [SOURCE] * (count + 1)
    claimed, wanted = set(), []
    runs, start = [], 0
    for index in range(1, count + 1):
        if index == count or devices[index] != devices[start]:
            if devices[start] is not None:
                runs.append((start, index, devices[start]))
            start = index

    for start, stop, device in runs:
        length = stop - start
        if length % 2 == 0:
            continue
        outer_left = start + stop <= count
        sides = ("left", "right") if outer_left else ("right", "left")
        facing = None
        for side in sides:
            neighbour = start - 1 if side == "left" else stop
            if 0 <= neighbour < count and devices[neighbour] is None and neighbour not in claimed:
                claimed.add(neighbour)
                facing = side
                break
        if facing is None:
            wanted.append(start if outer_left else stop)
            continue
        strips[start if facing == "left" else stop] = _drain(device)
        for offset in range(1, length):
            position = start + offset if facing == "left" else stop - offset
            strips[position] = _drain(device) if offset % 2 == 0 else SOURCE
    for start, stop, device in runs:
        if (stop - start) % 2 == 0:
            for offset in range(1, stop - start, 2):
                strips[start + offset] = _drain(device)
    return strips, wanted, len(claimed)


def _expand(slots, per_slot, dummies, partings):
    """Finger devices of one row, and the slot boundary that each gap between fingers lies on."""
    devices = [None] * dummies
    boundary = {}
    for position, letter in enumerate(slots + FILLER):
        boundary[len(devices)] = position
        devices += [None] * partings.get(position, 0)
        boundary[len(devices)] = position
        if position < len(slots):
            devices += [None if letter == FILLER else LETTERS.index(letter)] * per_slot
    return devices + [None] * dummies, boundary


def _symmetric(grid):
    return [row[::-1] for row in reversed(grid)] == grid


def _parting(grid, per_slot, dummies):
    """Dummy fingers to insert at slot boundaries, the same in every row, and the drains they face."""
    partings = {}
    columns = len(grid[0])
    for _ in range(columns * len(grid) + 2):
        wanted, faced = set(), 0
        for slots in grid:
            devices, boundary = _expand(slots, per_slot, dummies, partings)
            _, gaps, claimed = _orient(devices)
            wanted |= {boundary[gap] for gap in gaps}
            faced += claimed
        if not wanted:
            return partings, faced
        if _symmetric(grid):
            wanted |= {columns - position for position in wanted}
        for position in wanted:
            partings[position] = partings.get(position, 0) + 1
    raise ParamError(f"grid {'/'.join(grid)}: the parting dummies did not settle")


def _cost(grid, per_slot, dummies):
    partings, faced = _parting(grid, per_slot, dummies)
    return sum(partings.values()), faced


# one-row orders

def _preferred(halves, used, last, closed, clustered):
    left = [device for device in range(len(halves)) if used[device] < halves[device] and device not in closed]
    if clustered:
        return sorted(left, key=lambda device: (device != last, device))
    return sorted(left, key=lambda device: ((used[device] + 0.5) / halves[device], device))


def _half_orders(halves, clustered, closes=None):
    """Halves of palindromes in order of preference, most spread (or clustered) first.

    closes(run, first) tells whether a run of that many slots may end, first being the run at the
    row end. The last run of a half is doubled at the centre, so it is not asked.
    """
    failed = set()

    def walk(order, used, run, closed):
        last = order[-1] if order else None
        key = (tuple(used), last, run % 2, run == len(order), closed)
        if key in failed:
            return
        if sum(used) == sum(halves):
            yield list(order)
            return
        found = False
        for device in _preferred(halves, used, last, closed, clustered):
            ends = last is not None and device != last
            if ends and closes and not closes(run, run == len(order)):
                continue
            used[device] += 1
            order.append(device)
            for half in walk(order, used, 1 if ends or last is None else run + 1,
                             closed | {last} if clustered and ends else closed):
                found = True
                yield half
            order.pop()
            used[device] -= 1
        if not found:
            failed.add(key)

    return walk([], [0] * len(halves), 0, frozenset())


def _one_rows(counts, per_slot, clustered):
    """Candidate palindromes for these unit counts, best first."""
    odd = [device for device, count in enumerate(counts) if count % 2]
    if len(odd) > 1:
        return []
    halves = [count // 2 for count in counts]
    found = []
    if per_slot % 2 == 0:
        found = list(itertools.islice(_half_orders(halves, clustered), 1))
    elif not odd:
        # runs of even slot counts share only sources; an odd run at the row end faces the end dummy
        for end_odd in (False, True):
            found = list(itertools.islice(_half_orders(
                halves, clustered, lambda run, first: run % 2 == 0 or (end_odd and first)), 1))
            if found:
                break
    if not found:
        found = list(itertools.islice(_half_orders(halves, clustered), FALLBACK_ORDERS))
    return [_letters(half + odd + half[::-1]) for half in found]


def _row_length_um(params, per_slot, slots):
    return (slots * per_slot + 2 * params.dummies) * (params.l + INNER / 1000)


def _row_height_um(params):
    return params.w + ROW_OVERHEAD_UM


def _fold(params, row, per_slot):
    """Fold a palindrome into rows of equal length when it is too long for its height.

    Rows within the limit come first, then the fewest dummy fingers added, the fewest drains
    facing dummies and the fewest rows, or the shortest rows where no fold reaches the limit.
    """
    limit = FOLD_ASPECT * _row_height_um(params)
    # one slot cannot fold
    if _row_length_um(params, per_slot, len(row)) <= limit or len(row) < 2:
        return [row]
    choices = []
    for rows in range(2, len(row) + 1):
        # an odd palindrome keeps its centre slot only in an odd number of rows
        if len(row) % 2 and rows % 2 == 0:
            continue
        columns = math.ceil(len(row) / rows)
        if len(row) % 2 and (rows * columns - len(row)) % 2:
            columns += 1
        pad = rows * columns - len(row)
        padded = row[:len(row) // 2] + FILLER + row[len(row) // 2:] if pad % 2 else row
        padded = FILLER * (pad // 2) + padded + FILLER * (pad // 2)
        grid = [padded[index * columns:(index + 1) * columns] for index in range(rows)]
        partings, faced = _cost(grid, per_slot, params.dummies)
        waste = partings * rows + pad * per_slot
        meets = _row_length_um(params, per_slot, columns) <= limit
        choices.append(((not meets, waste, faced, rows if meets else -rows), grid))
        if columns == 1:
            break
    return min(choices)[1]


def _row_pattern(params, clustered, advise=True):
    best = None
    for split in SPLITS:
        if params.fingers % split:
            break
        per_slot = params.fingers // split
        for row in _one_rows([count * split for count in params.ratio], per_slot, clustered):
            cost = _cost([row], per_slot, params.dummies)
            if best is None or cost < best[0]:
                best = (cost, row, split)
            if cost == (0, 0):
                break
        if best and best[0] == (0, 0):
            break
    if best is None:
        raise ParamError(f"{params.name}: ratio {list(params.ratio)} has no one-row common-centroid order "
                         f"with {params.fingers} fingers a unit{_advice(params) if advise else ''}")
    _, row, split = best
    return _fold(params, row, params.fingers // split), split


# centroid2d grids

def _halves(counts, paired):
    """Half of a point-symmetric sequence, units spread evenly or kept in pairs of one device."""
    halves = [count // 2 for count in counts]
    if not paired:
        return _interleave(halves)
    pairs = [device for device in _interleave([half // 2 for half in halves]) for _ in range(2)]
    singles = [device for device, half in enumerate(halves) if half % 2]
    return pairs + singles


def _point_symmetric(counts, rows, columns, paired=False):
    fillers = rows * columns - sum(counts)
    odd = [device for device, count in enumerate(counts) if count % 2] + ([None] if fillers % 2 else [])
    if fillers < 0 or len(odd) > (1 if rows * columns % 2 else 0):
        return None
    half = [None] * (fillers // 2) + _halves(counts, paired)
    sites = half + odd + half[::-1]
    return [_letters(sites[row * columns:(row + 1) * columns]) for row in range(rows)]


def _grid_pattern(params, advise=True):
    """The point-symmetric grid with the fewest added dummy fingers near a square, or the squarest one."""
    for split in SPLITS:
        if params.fingers % split:
            break
        per_slot = params.fingers // split
        counts = [count * split for count in params.ratio]
        total = sum(counts)
        choices = []
        for rows in [params.rows] if params.rows else range(1, total + 1):
            least = math.ceil(total / rows)
            for columns in range(least, least + 3):
                arrangements = (False, True) if per_slot % 2 else (False,)
                grids = [_point_symmetric(counts, rows, columns, paired) for paired in arrangements]
                grids = [grid for grid in grids if grid]
                if not grids:
                    continue
                aspect = _row_length_um(params, per_slot, columns) / (rows * _row_height_um(params))
                skew = abs(math.log(aspect))
                near = skew <= math.log(SQUARE_BAND)
                for grid in grids:
                    partings, _ = _cost(grid, per_slot, params.dummies)
                    waste = (rows * columns - total) * per_slot + partings * rows
                    choices.append(((not near, waste if near else 0, skew, waste), grid))
                break
        if choices:
            return min(choices)[1], split
    raise ParamError(f"{params.name}: ratio {list(params.ratio)} has no point-symmetric grid "
                     f"with {params.fingers} fingers a unit{_advice(params) if advise else ''}")


# explicit patterns

def _explicit_pattern(params, advise=True):
    def refused(reason, fingers=False):
        # only the split is a matter of fingers, the letters are not
        return ParamError(f"{params.name}: {reason}{_advice(params, fingers) if advise else ''}")

    grid = [row for row in params.pattern.replace(" ", "").split("/")]
    allowed = set(LETTERS[:len(params.ratio)]) | {FILLER}
    for row in grid:
        if not row:
            raise refused(f"pattern {params.pattern!r} has an empty row")
        stray = sorted(set(row) - allowed)
        if stray:
            raise refused(f"pattern letters {''.join(stray)} name no device of ratio {list(params.ratio)}")
    if len({len(row) for row in grid}) > 1:
        raise refused("pattern rows differ in length")
    text = "".join(grid)
    counts = [text.count(LETTERS[device]) for device in range(len(params.ratio))]
    split = counts[0] // params.ratio[0] if counts[0] % params.ratio[0] == 0 else 0
    if split == 0 or counts != [count * split for count in params.ratio]:
        raise refused(f"pattern {params.pattern!r} holds units {counts}, which do not match ratio "
                      f"{list(params.ratio)}")
    if params.fingers % split:
        raise refused(f"pattern splits each unit in {split}, which {params.fingers} fingers do not allow",
                      fingers=True)
    return grid, split


def pattern_grid(params, advise=True):
    if params.pattern == "interdigitated":
        return _row_pattern(params, clustered=False, advise=advise)
    if params.pattern == "abba":
        return _row_pattern(params, clustered=True, advise=advise)
    if params.pattern == "centroid2d":
        return _grid_pattern(params, advise=advise)
    if set(params.pattern.lower()) <= set(string.ascii_lowercase) and params.pattern.islower() \
            and FILLER not in params.pattern:
        raise ParamError(f"{params.name}: unknown pattern {params.pattern!r} (named ones: {', '.join(PATTERNS)})")
    return _explicit_pattern(params, advise=advise)


def _um(nm):
    return toml_number(nm / 1000)


# tap reach

def row_kinds(params):
    """Tracks and gate straps of each kind of row that the cell is drawn with."""
    if params.primitive == "diffpair":
        return [(3, len(PAIR_GATES))] + ([(2, 1)] if params.tail else [])
    return [(len(params.ratio) + 1, 1)]


def _tapped(params, advise=True):
    widest = tapped_w_nm(row_kinds(params)) - params.gate_reach_nm
    widest -= widest % 5
    if params.w_nm > widest:
        raise ParamError(f"{params.name}: w = {toml_number(params.w)} um is above {_um(widest)} um, the widest "
                         f"that keeps every diffusion of these rows within 15 um of a tap"
                         f"{_advice(params) if advise else ''}")


# advice

def _builds(params):
    try:
        _tapped(params, advise=False)
        pattern_grid(params, advise=False)
    except ParamError:
        return False
    return True


def _width_keeping(params):
    """The finger counts nearest the given one that build with w times fingers kept, each with its w in nm.

    A count keeps the total where a w on the grid and at least MIN_W gives it exactly or within half
    a grid step a finger, the w nearest on the grid, and the message then gives the new total. Counts
    equally near on both sides are both named, or only those that keep it exactly where there are such.
    """
    total = params.w_nm * params.fingers
    counts = sorted((count for count in range(1, (total + GRID_NM) // MIN_W_NM + 1) if count != params.fingers),
                    key=lambda count: (abs(count - params.fingers), count))
    found = []
    for count in counts:
        if found and abs(count - params.fingers) > abs(found[0][0] - params.fingers):
            break
        # the w on the grid at and either side of the exact one, the nearer first and the wider on a tie
        low = GRID_NM * (total // (GRID_NM * count))
        widths = sorted({low - GRID_NM, low, low + GRID_NM}, key=lambda width: (abs(width * count - total), -width))
        for width in widths:
            if width >= MIN_W_NM and 2 * abs(width * count - total) <= GRID_NM * count \
                    and _builds(replace(params, fingers=count, w=width / 1000)):
                found.append((count, width))
                break
    exact = [(count, width) for count, width in found if count * width == total]
    return exact or found


def _advice(params, fingers=True):
    """Changes of one parameter that would build, as the end of a refusal.

    A change of fingers comes with the w that keeps w times fingers, so the device stays the same.
    """
    total = params.w_nm * params.fingers
    builds = []
    for count, width in _width_keeping(params) if fingers else []:
        change = f"fingers = {count} with w = {_um(width)}"
        if width * count != total:
            change += f" (w times fingers {_um(width * count)} um, not {_um(total)} um)"
        builds.append(change)
    note = f"; no finger count that keeps w times fingers at {_um(total)} um builds" if fingers and not builds else ""
    for name in PAIR_PATTERNS if params.primitive == "diffpair" else PATTERNS:
        if name != params.pattern and _builds(replace(params, pattern=name, rows=None)):
            builds.append(f'pattern = "{name}"')
    if builds:
        return f"{note}; {' or '.join(builds)} builds"
    return f"{note}; no change of pattern builds"


# rows

def _dummy(params, strips, index, source):
    """A dummy finger between strips index and index + 1, its gate tied to the source strip beside it."""
    left, right = strips[index], strips[index + 1]
    return Finger("dummy", left if left != source else right, source, source, BODY, params.w, params.l)


def _row(params, slots, per_slot, partings):
    devices, _ = _expand(slots, per_slot, params.dummies, partings)
    strips, wanted, _ = _orient(devices)
    if wanted:
        raise ParamError(f"{params.name}: row {slots} still joins two nets after parting")
    fingers = []
    for index, device in enumerate(devices):
        if device is None:
            fingers.append(_dummy(params, strips, index, SOURCE))
        else:
            fingers.append(Finger(f"M{device + 1}", _drain(device), GATE, SOURCE, BODY, params.w, params.l))
    return Row(slots, tuple(fingers), tuple(strips))


def plan_cell(params):
    _tapped(params)
    if params.primitive == "unit_array":
        return _unit_array(params)
    grid, split = pattern_grid(params)
    per_slot = params.fingers // split
    partings, _ = _parting(grid, per_slot, params.dummies)
    rows = [_row(params, slots, per_slot, partings) for slots in grid]
    if params.primitive == "diffpair":
        return _diffpair(params, grid, split, rows, partings)
    ports = [_drain(index) for index in range(len(params.ratio))] + [GATE, SOURCE, BODY]
    if params.ring == "double":
        ports.append(GUARD)
    return Plan(params, ports, grid, split, rows, partings)


# diffpair

def _tail_row(params, fingers, length):
    """A row of the tail's fingers, centred among dummies, as long as the pair's rows."""
    spare = length - 2 * params.dummies - fingers
    left = params.dummies + spare // 2
    devices = [None] * left + [0] * fingers + [None] * (length - left - fingers)
    strips, _, _ = _orient(devices)
    nets = {SOURCE: TAIL_SOURCE, _drain(0): SOURCE}
    strips = tuple(nets[strip] for strip in strips)
    row = []
    for index, device in enumerate(devices):
        if device is None:
            row.append(_dummy(params, strips, index, TAIL_SOURCE))
        else:
            row.append(Finger(TAIL, SOURCE, TAIL_GATE, TAIL_SOURCE, BODY, params.w, params.l))
    slots = "".join(FILLER if device is None else TAIL_SLOT for device in devices[params.dummies:-params.dummies])
    return Row(slots, tuple(row), strips)


def _diffpair(params, grid, split, rows, partings):
    """The pair planned as a [k, k] mirror with a gate each, and the tail in rows of its own below it."""
    gates = {f"M{index + 1}": gate for index, gate in enumerate(PAIR_GATES)}
    pair = [Row(row.slots, tuple(finger if finger.device == "dummy" else replace(finger, g=gates[finger.device])
                                 for finger in row.fingers), row.strips) for row in rows]

    # every tail row holds as many fingers as the pair's rows, so the gates line up in columns
    length = len(rows[0].fingers)
    room = length - 2 * params.dummies
    total = params.tail * params.fingers
    count = math.ceil(total / room)
    tail = [_tail_row(params, total // count + (index < total % count), length) for index in range(count)]

    ports = [_drain(0), _drain(1), *PAIR_GATES, SOURCE] + ([TAIL_GATE, TAIL_SOURCE] if tail else []) + [BODY]
    if params.ring == "double":
        ports.append(GUARD)
    return Plan(params, ports, grid, split, tail + pair, partings, tail_rows=len(tail))


# unit array

def _unit_array(params):
    """The units planned as a mirror whose end dummies are a unit wide, with a row of dummies below and above."""
    ends = max(params.dummies, params.fingers)
    plan = plan_cell(replace(params, primitive="mirror", dummies=ends))
    length = len(plan.rows[0].fingers)
    dummy = Finger("dummy", SOURCE, SOURCE, SOURCE, BODY, params.w, params.l)
    border = Row(FILLER * len(plan.grid[0]), (dummy,) * length, (SOURCE,) * (length + 1))
    return replace(plan, params=params, rows=[border, *plan.rows, border], border_rows=1)


# junctions

@dataclass(frozen=True)
class Junction:
    ad: float
    As: float
    pd: float
    ps: float
    nrd: float
    nrs: float


def junctions(row, w):
    """Drain and source junctions of every finger of a row w um wide, in um and um2.

    A perimeter is the whole rectangle of its strip, gate edge included, because the kit's
    models set permod = 1. A strip between two gates is shared evenly by both fingers.
    """
    count = len(row.fingers)
    if len(row.strips) != count + 1:
        raise ValueError(f"row {row.slots}: {count} fingers need {count + 1} strips, not {len(row.strips)}")
    width = round(w * 1e3)
    squares = CONTACT_REACH / width

    # each finger's share of a strip, in nm2 and nm
    shares = []
    for index in range(count + 1):
        end = index in (0, count)
        strip = OUTER if end else INNER
        parts = 1 if end else 2
        shares.append((strip * width / parts, (2 * strip + 2 * width) / parts))

    result = []
    for index, finger in enumerate(row.fingers):
        if finger.w != w:
            raise ValueError(f"row {row.slots}: finger {index} ({finger.device}) is {finger.w:g} um wide "
                             f"in a {w:g} um row")
        left, right = row.strips[index], row.strips[index + 1]

        # drain on the left is tried first, so a dummy with one net on both sides takes its left strip as drain
        if (left, right) == (finger.d, finger.s):
            drain, source = shares[index], shares[index + 1]
        elif (left, right) == (finger.s, finger.d):
            drain, source = shares[index + 1], shares[index]
        else:
            raise ValueError(f"row {row.slots}: finger {index} ({finger.device}) lies between strips "
                             f"{left} and {right}, not on its drain {finger.d} and source {finger.s}")
        result.append(Junction(ad=drain[0] / 1e6, As=source[0] / 1e6, pd=drain[1] / 1e3, ps=source[1] / 1e3,
                               nrd=squares, nrs=squares))
    return result
