import math
from dataclasses import dataclass, replace
from fractions import Fraction

from gaumira.params import GRID_NM, MIN_MIM, PATTERNS, ParamError, on_grid, toml_number
from gaumira.plan import FILLER, LETTERS, SQUARE_BAND, _point_symmetric
from gaumira.tech import rule

BOTTOM = "BOT"
DUMMY = "dummy"
# a unit's pitch over its plate, for the shape of a grid before it is drawn
PITCH_ALLOWANCE_UM = 2 * rule("capm_space") / 1000


@dataclass(frozen=True)
class Unit:
    """One capm plate of the array: its place, its capacitor and its top plate's net."""
    row: int
    column: int
    device: str
    top: str

    @property
    def dummy(self):
        return self.device == DUMMY


@dataclass(frozen=True)
class MimPlan:
    params: object
    ports: list
    grid: list
    rows: int
    columns: int
    units: list

    @property
    def devices(self):
        return [f"C{index + 1}" for index in range(len(self.params.ratio))]


def top_net(device):
    return f"T{device + 1}"


def _centred(grid):
    """Whether every capacitor's units have the grid's centre as their centroid."""
    rows, columns = len(grid), len(grid[0])
    sums = {}
    for y, row in enumerate(grid):
        for x, letter in enumerate(row):
            if letter != FILLER:
                count, total_x, total_y = sums.get(letter, (0, 0, 0))
                sums[letter] = (count + 1, total_x + x, total_y + y)
    centre = (Fraction(columns - 1, 2), Fraction(rows - 1, 2))
    return all((Fraction(x, count), Fraction(y, count)) == centre for count, x, y in sums.values())


def _aspect(params, rows, columns):
    ring = 2 * params.dummies
    return ((columns + ring) * (params.w + PITCH_ALLOWANCE_UM)) / ((rows + ring) * (params.l + PITCH_ALLOWANCE_UM))


def _grid(params):
    """The point-symmetric grid with the fewest dummy units near a square, or the squarest one."""
    counts = list(params.ratio)
    odd = [count for count in counts if count % 2]
    if len(odd) > 1:
        raise ParamError(f"{params.name}: ratio {counts} has no point-symmetric grid, because {len(odd)} "
                         f"capacitors have an odd count of units; {_halved(params)}")
    total = sum(counts)
    choices = []
    for rows in [params.rows] if params.rows else range(1, total + 1):
        least = math.ceil(total / rows)
        for columns in range(least, least + 3):
            grid = _point_symmetric(counts, rows, columns)
            if grid is None:
                continue
            skew = abs(math.log(_aspect(params, rows, columns)))
            near = skew <= math.log(SQUARE_BAND)
            ring = 2 * params.dummies
            waste = (rows + ring) * (columns + ring) - total
            choices.append(((not near, waste if near else 0, skew, waste), grid))
            break
    if not choices:
        rows = f" in {params.rows} rows" if params.rows else ""
        raise ParamError(f"{params.name}: ratio {list(params.ratio)} has no point-symmetric grid{rows}; "
                         f"leave rows out")
    return min(choices)[1]


def _halved(params):
    """Twice the units with half the plate each, which keeps every capacitor's plate area.

    The longer side is halved first, which adds the least edge.
    """
    doubled = [2 * count for count in params.ratio]
    sides = sorted(("w", "l"), key=lambda side: -getattr(params, side))
    halves = [side for side in sides if getattr(params, side) / 2 >= MIN_MIM - 1e-9
              and on_grid(getattr(params, side) / 2)]
    if not halves:
        return (f"no ratio keeps the plate area, because neither w nor l halves to {toml_number(MIN_MIM)} um "
                f"or more on the {GRID_NM} nm grid")
    side = halves[0]
    half = getattr(params, side) / 2
    changed = replace(params, ratio=tuple(doubled), **{side: half})

    # planned as advised, though even counts always have a grid
    _grid(changed)
    edge = round(100 * (2 * (changed.w + changed.l) / (params.w + params.l) - 1))
    return (f"ratio = {doubled} with {side} = {toml_number(half)} "
            f"(the same plate area with {edge} % more edge) builds")


def _explicit(params):
    grid = params.pattern.replace(" ", "").split("/")
    allowed = set(LETTERS[:len(params.ratio)]) | {FILLER}
    advice = '; pattern = "centroid2d" builds'
    if any(not row for row in grid):
        raise ParamError(f"{params.name}: pattern {params.pattern!r} has an empty row{advice}")
    stray = sorted(set("".join(grid)) - allowed)
    if stray:
        raise ParamError(f"{params.name}: pattern letters {''.join(stray)} name no capacitor "
                         f"of ratio {list(params.ratio)}{advice}")
    if len({len(row) for row in grid}) > 1:
        raise ParamError(f"{params.name}: pattern rows differ in length{advice}")
    counts = [sum(row.count(LETTERS[device]) for row in grid) for device in range(len(params.ratio))]
    if counts != list(params.ratio):
        raise ParamError(f"{params.name}: pattern {params.pattern!r} holds units {counts}, "
                         f"which do not match ratio {list(params.ratio)}{advice}")
    if params.rows and params.rows != len(grid):
        raise ParamError(f"{params.name}: pattern has {len(grid)} rows, not rows = {params.rows}; leave rows out")
    if not _centred(grid):
        raise ParamError(f"{params.name}: pattern {params.pattern!r} does not share one centroid{advice}")
    # rows are given top first, as they read
    return grid[::-1]


def mim_grid(params):
    """Rows of capacitor letters from the bottom up, x for a dummy unit, without the dummy ring."""
    if params.pattern == "centroid2d":
        return _grid(params)
    if params.pattern in PATTERNS:
        raise ParamError(f"{params.name}: pattern {params.pattern!r} is a row of fingers, and a mim_array "
                         f'is a grid; pattern = "centroid2d" builds')
    return _explicit(params)


def plan_mim(params):
    grid = mim_grid(params)
    ring = params.dummies
    rows, columns = len(grid) + 2 * ring, len(grid[0]) + 2 * ring
    units = []
    for row in range(rows):
        for column in range(columns):
            inner = ring <= row < rows - ring and ring <= column < columns - ring
            letter = grid[row - ring][column - ring] if inner else FILLER
            if letter == FILLER:
                units.append(Unit(row, column, DUMMY, BOTTOM))
            else:
                device = LETTERS.index(letter)
                units.append(Unit(row, column, f"C{device + 1}", top_net(device)))
    ports = [top_net(device) for device in range(len(params.ratio))] + [BOTTOM]
    return MimPlan(params, ports, grid, rows, columns, units)
