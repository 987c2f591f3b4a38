import math
import string
from dataclasses import dataclass

from gaumira.params import PATTERNS, ParamError

FILLER = "x"
LETTERS = string.ascii_uppercase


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

    @property
    def fingers(self):
        return [finger for row in self.rows for finger in row.fingers]

    @property
    def devices(self):
        return [f"M{index + 1}" for index in range(len(self.params.ratio))]


def _interleave(counts):
    keyed = [((unit + 0.5) / count, device, ) for device, count in enumerate(counts) for unit in range(count)]
    return [device for _, device in sorted(keyed)]


def _palindrome(counts, clustered):
    odd = [device for device, count in enumerate(counts) if count % 2]
    if len(odd) > 1:
        return None
    halves = [count // 2 for count in counts]
    if clustered:
        half = [device for device, count in enumerate(halves) for _ in range(count)]
    else:
        half = _interleave(halves)
    return half + odd + half[::-1]


def _letters(sequence):
    return "".join(FILLER if device is None else LETTERS[device] for device in sequence)


def _row_pattern(params, clustered):
    for split in (1, 2, 4):
        if params.fingers % split:
            break
        row = _palindrome([count * split for count in params.ratio], clustered)
        if row is not None:
            return [_letters(row)], split
    raise ParamError(f"{params.name}: ratio {list(params.ratio)} has no one-row common-centroid order "
                     f"with {params.fingers} fingers a unit; use more fingers or centroid2d")


def _grid_pattern(params):
    for split in (1, 2, 4):
        if params.fingers % split:
            break
        counts = [count * split for count in params.ratio]
        total = sum(counts)
        target = math.sqrt(total * _aspect(params, split))
        choices = [params.rows] if params.rows else sorted(range(1, total + 1), key=lambda rows: abs(rows - target))
        for rows in choices:
            for columns in range(math.ceil(total / rows), math.ceil(total / rows) + 3):
                grid = _point_symmetric(counts, rows, columns)
                if grid:
                    return grid, split
    raise ParamError(f"{params.name}: ratio {list(params.ratio)} has no point-symmetric grid "
                     f"with {params.fingers} fingers a unit; use more fingers")


def _point_symmetric(counts, rows, columns):
    fillers = rows * columns - sum(counts)
    odd = [device for device, count in enumerate(counts) if count % 2] + ([None] if fillers % 2 else [])
    if fillers < 0 or len(odd) > (1 if rows * columns % 2 else 0):
        return None
    half = [None] * (fillers // 2) + _interleave([count // 2 for count in counts])
    sites = half + odd + half[::-1]
    return [_letters(sites[row * columns:(row + 1) * columns]) for row in range(rows)]


def _aspect(params, split):
    slot_width = params.fingers // split * (params.l + 1.0)
    row_height = params.w + 3.0
    return slot_width / row_height


def _explicit_pattern(params):
    grid = [row for row in params.pattern.replace(" ", "").split("/")]
    allowed = set(LETTERS[:len(params.ratio)]) | {FILLER}
    for row in grid:
        if not row:
            raise ParamError(f"{params.name}: pattern {params.pattern!r} has an empty row")
        stray = sorted(set(row) - allowed)
        if stray:
            raise ParamError(f"{params.name}: pattern letters {''.join(stray)} name no device of ratio {list(params.ratio)}")
    if len({len(row) for row in grid}) > 1:
        raise ParamError(f"{params.name}: pattern rows differ in length")
    text = "".join(grid)
    counts = [text.count(LETTERS[device]) for device in range(len(params.ratio))]
    split = counts[0] // params.ratio[0] if counts[0] % params.ratio[0] == 0 else 0
    if split == 0 or counts != [count * split for count in params.ratio]:
        raise ParamError(f"{params.name}: pattern {params.pattern!r} holds units {counts}, "
                         f"which do not match ratio {list(params.ratio)}")
    if params.fingers % split:
        raise ParamError(f"{params.name}: pattern splits each unit in {split}, "
                         f"which {params.fingers} fingers do not allow")
    return grid, split


def pattern_grid(params):
    if params.pattern == "interdigitated":
        return _row_pattern(params, clustered=False)
    if params.pattern == "abba":
        return _row_pattern(params, clustered=True)
    if params.pattern == "centroid2d":
        return _grid_pattern(params)
    if set(params.pattern.lower()) <= set(string.ascii_lowercase) and params.pattern.islower() \
            and FILLER not in params.pattern:
        raise ParamError(f"{params.name}: unknown pattern {params.pattern!r} (named ones: {', '.join(PATTERNS)})")
    return _explicit_pattern(params)


def _row(params, slots, per_slot, index):
    source, body = "S", "B"
    dummy = Finger("dummy", source, source, source, body, params.w, params.l)
    fingers = [dummy] * params.dummies
    strips = [source] * (params.dummies + 1)

    for position, letter in enumerate(slots):
        if letter == FILLER:
            if strips[-1] != source:
                raise ParamError(f"{params.name}: row {index} slot {position} would join {strips[-1]} "
                                 f"to a filler dummy; use an even finger count")
            fingers += [dummy] * per_slot
            strips += [source] * per_slot
            continue
        drain = f"D{LETTERS.index(letter) + 1}"
        device = f"M{LETTERS.index(letter) + 1}"
        if strips[-1] not in (source, drain):
            raise ParamError(f"{params.name}: row {index} slot {position} would join {strips[-1]} and {drain} "
                             f"in one diffusion; use an even finger count or a dummy between them")
        for _ in range(per_slot):
            left = strips[-1]
            right = drain if left == source else source
            fingers.append(Finger(device, drain, "G", source, body, params.w, params.l))
            strips.append(right)

    if strips[-1] != source:
        raise ParamError(f"{params.name}: row {index} ends on {strips[-1]}, which the end dummy would join "
                         f"to {source}; use an even finger count")
    fingers += [dummy] * params.dummies
    strips += [source] * params.dummies
    return Row(slots, tuple(fingers), tuple(strips))


def plan_cell(params):
    grid, split = pattern_grid(params)
    per_slot = params.fingers // split
    rows = [_row(params, slots, per_slot, index) for index, slots in enumerate(grid)]
    ports = [f"D{index + 1}" for index in range(len(params.ratio))] + ["G", "S", "B"]
    return Plan(params, ports, grid, split, rows)
