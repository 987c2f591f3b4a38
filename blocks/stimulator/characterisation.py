import bisect
import functools
import math
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

DEVICES = ("nfet_g5v0d10v5", "pfet_g5v0d10v5")
POINT_FIGURES = ("vgs", "vth", "gm", "gds", "gmbs", "gm_over_id", "vdsat", "isub", "gsub", "cgg", "sigma_pct")
SWEEP_FIGURES = ("vgs", "vth", "gm", "gds", "gmbs", "vdsat", "isub", "gsub", "cgg")
KEYS = ("device", "w", "l", "current", "vds", "vsb")
SWEEP_KEYS = ("name", "device", "w", "l", "current", "vsb", "vds")
TABLE = Path(__file__).resolve().parent / "characterisation.toml"

# keys match to a part in 1e9, which absorbs the last bit of a computed current but no grid step
KEY_TOLERANCE = 1e-9

# voltages on a sweep's axes match to 1 nV, because a vsb of 0 has no relative tolerance
VOLTAGE_TOLERANCE = 1e-9


class TableError(Exception):
    pass


class Figures(dict):
    """Figures of one point at one corner, raising TableError for a figure the point does not carry."""

    def __init__(self, figures, where):
        super().__init__(figures)
        self.where = where

    def __missing__(self, name):
        raise TableError(f"{self.where} has no figure {name!r} (it has {', '.join(self)})")


def close(given, own):
    return math.isclose(given, own, rel_tol=KEY_TOLERANCE, abs_tol=0.0)


def describe(device, w, l, current, vds, vsb):
    return f"{device} w = {w:g} l = {l:g} current = {current:g} vds = {vds:g} vsb = {vsb:g}"


@dataclass
class Entry:
    device: str
    w: float
    l: float
    current: float
    vds: float
    vsb: float
    name: str
    corners: dict = field(default_factory=dict)

    def matches(self, device, w, l, current, vds, vsb=0.0):
        return (device == self.device and abs(vsb - self.vsb) <= VOLTAGE_TOLERANCE
                and all(close(given, own) for given, own in
                        ((w, self.w), (l, self.l), (current, self.current), (vds, self.vds))))

    @property
    def label(self):
        return describe(self.device, self.w, self.l, self.current, self.vds, self.vsb)


def bracket(axis, value):
    """Index and weight of the grid step holding value, or None outside the axis."""
    if value < axis[0] - VOLTAGE_TOLERANCE or value > axis[-1] + VOLTAGE_TOLERANCE:
        return None
    index = min(max(bisect.bisect_right(axis, value) - 1, 0), len(axis) - 1)
    if abs(value - axis[index]) <= VOLTAGE_TOLERANCE:
        return index, 0.0
    if index + 1 < len(axis) and abs(value - axis[index + 1]) <= VOLTAGE_TOLERANCE:
        return index + 1, 0.0
    return index, (value - axis[index]) / (axis[index + 1] - axis[index])


@dataclass
class Sweep:
    name: str
    device: str
    w: float
    l: float
    currents: tuple
    vsbs: tuple
    vdss: tuple
    corners: dict = field(default_factory=dict)

    @property
    def size(self):
        return len(self.currents) * len(self.vsbs) * len(self.vdss)

    def shaped(self, device, w, l):
        return device == self.device and close(w, self.w) and close(l, self.l)

    def current_index(self, current):
        for index, own in enumerate(self.currents):
            if close(current, own):
                return index
        return None

    def covers(self, current, vds, vsb):
        return (self.current_index(current) is not None and bracket(self.vdss, vds) is not None
                and bracket(self.vsbs, vsb) is not None)

    @property
    def coverage(self):
        def span(axis):
            return f"{axis[0]:g}" if len(axis) == 1 else f"{axis[0]:g} to {axis[-1]:g}"

        currents = ", ".join(f"{current:g}" for current in self.currents)
        return f"sweep {self.name} (current {currents} A, vsb {span(self.vsbs)} V, vds {span(self.vdss)} V)"

    def interpolate(self, current, vds, vsb, corner):
        """Piecewise-linear in vds and vsb, bilinear where both vary, exact on the grid."""
        row = self.current_index(current) * len(self.vsbs)
        vsb_index, vsb_weight = bracket(self.vsbs, vsb)
        vds_index, vds_weight = bracket(self.vdss, vds)
        terms = []
        for vsb_step, vsb_share in ((0, 1 - vsb_weight), (1, vsb_weight)):
            for vds_step, vds_share in ((0, 1 - vds_weight), (1, vds_weight)):
                if vsb_share * vds_share:
                    index = (row + vsb_index + vsb_step) * len(self.vdss) + vds_index + vds_step
                    terms.append((index, vsb_share * vds_share))
        arrays = self.corners[corner]
        result = {name: sum(share * arrays[name][index] for index, share in terms) for name in SWEEP_FIGURES}
        result["gm_over_id"] = result["gm"] / current
        return result


class Table:
    def __init__(self, entries, path, corners, sweeps=()):
        self.entries = entries
        self.path = path
        self.corners = tuple(corners)
        self.sweeps = list(sweeps)

    def check(self, device, corner):
        if device not in DEVICES:
            raise TableError(f"{self.path}: device {device!r} is not one of {', '.join(DEVICES)}")
        if corner not in self.corners:
            raise TableError(f"{self.path}: no corner {corner!r} (the table has {', '.join(self.corners)})")

    def find(self, device, w, l, current, vds, vsb=0.0):
        for entry in self.entries:
            if entry.matches(device, w, l, current, vds, vsb):
                return entry
        return None

    def point_figures(self, entry, corner):
        return Figures(entry.corners[corner], f"{self.path}: point {entry.label} at {corner}")

    def lookup(self, device, w, l, current, vds, corner, vsb=0.0):
        self.check(device, corner)
        entry = self.find(device, w, l, current, vds, vsb)
        if entry is None:
            raise TableError(f"{self.path}: no point {describe(device, w, l, current, vds, vsb)}; "
                             f"add it to the points file and rerun characterise.py")
        return self.point_figures(entry, corner)

    def at(self, device, w, l, current, vds, corner, vsb=0.0):
        """Figures from the sweep that holds the bias, else from an exact point."""
        self.check(device, corner)
        asked = describe(device, w, l, current, vds, vsb)
        shaped = [sweep for sweep in self.sweeps if sweep.shaped(device, w, l)]
        for sweep in shaped:
            if sweep.covers(current, vds, vsb):
                return Figures(sweep.interpolate(current, vds, vsb, corner),
                               f"{self.path}: {asked} from sweep {sweep.name} at {corner}")

        entry = self.find(device, w, l, current, vds, vsb)
        if entry is not None:
            return self.point_figures(entry, corner)
        if not shaped:
            raise TableError(f"{self.path}: no sweep of {device} w = {w:g} l = {l:g} and no point {asked}")
        raise TableError(f"{self.path}: {asked} lies outside {'; '.join(sweep.coverage for sweep in shaped)}, "
                         f"and no point matches it")

    def __len__(self):
        return len(self.entries)


def number(table, key, where):
    value = table.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise TableError(f"{where}: {key} = {value!r} is not a finite number")
    return float(value)


def numbers(table, key, where, length=None, rising=False):
    values = table.get(key)
    if not isinstance(values, list) or not values:
        raise TableError(f"{where}: {key} = {values!r} is not a list of numbers")
    result = [number({key: item}, key, where) for item in values]
    if length is not None and len(result) != length:
        raise TableError(f"{where}: {key} holds {len(result)} values, not {length}")
    if rising and any(high <= low for low, high in zip(result, result[1:])):
        raise TableError(f"{where}: {key} is not strictly rising")
    return tuple(result)


def check_names(table, expected, where, what):
    if not isinstance(table, dict):
        raise TableError(f"{where}: not a table")
    missing = [name for name in expected if name not in table]
    if missing:
        raise TableError(f"{where}: no {what} {', '.join(missing)}")
    extra = sorted(set(table) - set(expected))
    if extra:
        raise TableError(f"{where}: unknown {what} {', '.join(extra)}")


def check_device(table, where):
    device = table.get("device")
    if device not in DEVICES:
        raise TableError(f"{where}: device {device!r} is not one of {', '.join(DEVICES)}")
    return device


def read_corner(table, where):
    check_names(table, POINT_FIGURES, where, "figure")
    return {name: number(table, name, where) for name in POINT_FIGURES}


def read_entry(table, corners, where):
    if not isinstance(table, dict):
        raise TableError(f"{where}: not a table")
    missing = [key for key in KEYS if key not in table]
    if missing:
        raise TableError(f"{where}: no {', '.join(missing)}")
    device = check_device(table, where)
    entry = Entry(device, *(number(table, key, where) for key in KEYS[1:]), name=str(table.get("name", "")))
    check_names({key: None for key in table if key not in KEYS and key != "name"}, corners, where, "corner")
    for corner in corners:
        entry.corners[corner] = read_corner(table[corner], f"{where} [{corner}]")
    return entry


def read_sweep(table, corners, where):
    if not isinstance(table, dict):
        raise TableError(f"{where}: not a table")
    missing = [key for key in SWEEP_KEYS if key not in table]
    if missing:
        raise TableError(f"{where}: no {', '.join(missing)}")
    name = table["name"]
    if not isinstance(name, str) or not name:
        raise TableError(f"{where}: name = {name!r} is not a string")
    where = f"{where} ({name})"
    sweep = Sweep(name, check_device(table, where), number(table, "w", where), number(table, "l", where),
                  *(numbers(table, key, where, rising=True) for key in ("current", "vsb", "vds")))
    check_names({key: None for key in table if key not in SWEEP_KEYS}, corners, where, "corner")
    for corner in corners:
        arrays = table[corner]
        check_names(arrays, SWEEP_FIGURES, f"{where} [{corner}]", "figure")
        sweep.corners[corner] = {figure: numbers(arrays, figure, f"{where} [{corner}]", sweep.size)
                                 for figure in SWEEP_FIGURES}
    return sweep


def read_corners(data, path):
    tables = data.get("corner")
    if not isinstance(tables, list) or not tables:
        raise TableError(f"{path}: no [[corner]] tables")
    names = []
    for index, table in enumerate(tables):
        where = f"{path} corner {index + 1}"
        check_names(table, ("name", "section", "temp"), where, "key")
        if not isinstance(table["name"], str) or not table["name"]:
            raise TableError(f"{where}: name = {table['name']!r} is not a string")
        number(table, "temp", where)
        if table["name"] in names:
            raise TableError(f"{where}: {table['name']} appears twice")
        names.append(table["name"])
    return names


def load(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise TableError(f"cannot read {path}: {error.strerror}") from error
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise TableError(f"{path}: {error}") from error
    extra = sorted(set(data) - {"corner", "point", "sweep"})
    if extra:
        raise TableError(f"{path}: unknown top-level keys {', '.join(extra)}")
    corners = read_corners(data, path)
    point_tables, sweep_tables = data.get("point", []), data.get("sweep", [])
    if not isinstance(point_tables, list) or not isinstance(sweep_tables, list):
        raise TableError(f"{path}: point and sweep must be arrays of tables")
    if not point_tables and not sweep_tables:
        raise TableError(f"{path}: no [[point]] or [[sweep]] tables")

    entries = []
    for index, table in enumerate(point_tables):
        entry = read_entry(table, corners, f"{path} point {index + 1}")
        if any(other.matches(entry.device, entry.w, entry.l, entry.current, entry.vds, entry.vsb)
               for other in entries):
            raise TableError(f"{path} point {index + 1}: {entry.label} appears twice")
        entries.append(entry)

    sweeps = []
    for index, table in enumerate(sweep_tables):
        sweep = read_sweep(table, corners, f"{path} sweep {index + 1}")
        for other in sweeps:
            if (other.shaped(sweep.device, sweep.w, sweep.l)
                    and any(other.current_index(current) is not None for current in sweep.currents)
                    and any(abs(mine - own) <= VOLTAGE_TOLERANCE for mine in sweep.vsbs for own in other.vsbs)):
                raise TableError(f"{path} sweep {index + 1} ({sweep.name}): repeats a current and vsb of "
                                 f"sweep {other.name}")
        sweeps.append(sweep)
    return Table(entries, path, corners, sweeps)


@functools.cache
def committed():
    return load(TABLE)


def __getattr__(name):
    # the corners are those of the committed table, read when first asked for
    if name == "CORNERS":
        return committed().corners
    raise AttributeError(f"module {__name__!r} has no attribute {name!r}")
