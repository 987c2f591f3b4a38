import math
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

DEVICES = ("nfet_g5v0d10v5", "pfet_g5v0d10v5")
CORNERS = ("tt", "ss_cold", "ff_hot")
FIGURES = {
    "nfet_g5v0d10v5": ("vgs", "vth", "gm", "gds", "gm_over_id", "isub", "gsub", "cgg", "sigma_pct"),
    "pfet_g5v0d10v5": ("vgs", "vth", "gm", "gds", "gm_over_id", "cgg", "sigma_pct"),
}
KEYS = ("device", "w", "l", "current", "vds")

# keys match to a part in 1e9, which absorbs the last bit of a computed current but no grid step
KEY_TOLERANCE = 1e-9


class TableError(Exception):
    pass


class Figures(dict):
    """Figures of one point at one corner, raising TableError for a figure the point does not carry."""

    def __init__(self, figures, where):
        super().__init__(figures)
        self.where = where

    def __missing__(self, name):
        raise TableError(f"{self.where} has no figure {name!r} (it has {', '.join(self)})")


@dataclass
class Entry:
    device: str
    w: float
    l: float
    current: float
    vds: float
    name: str
    corners: dict = field(default_factory=dict)

    def matches(self, device, w, l, current, vds):
        return device == self.device and all(
            math.isclose(given, own, rel_tol=KEY_TOLERANCE, abs_tol=0.0)
            for given, own in ((w, self.w), (l, self.l), (current, self.current), (vds, self.vds)))

    @property
    def label(self):
        return f"{self.device} w = {self.w:g} l = {self.l:g} current = {self.current:g} vds = {self.vds:g}"


class Table:
    def __init__(self, entries, path):
        self.entries = entries
        self.path = path

    def lookup(self, device, w, l, current, vds, corner):
        if device not in DEVICES:
            raise TableError(f"{self.path}: device {device!r} is not one of {', '.join(DEVICES)}")
        found = [entry for entry in self.entries if entry.matches(device, w, l, current, vds)]
        if not found:
            raise TableError(f"{self.path}: no point {device} w = {w:g} l = {l:g} current = {current:g} "
                             f"vds = {vds:g}; add it to the points file and rerun characterise.py")
        entry = found[0]
        if corner not in entry.corners:
            raise TableError(f"{self.path}: point {entry.label} has no corner {corner!r} "
                             f"(it has {', '.join(entry.corners)})")
        return Figures(entry.corners[corner], f"{self.path}: point {entry.label} at {corner}")

    def __len__(self):
        return len(self.entries)


def number(table, key, where):
    value = table.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise TableError(f"{where}: {key} = {value!r} is not a finite number")
    return float(value)


def read_corner(table, device, where):
    if not isinstance(table, dict):
        raise TableError(f"{where}: not a table")
    expected = FIGURES[device]
    missing = [name for name in expected if name not in table]
    if missing:
        raise TableError(f"{where}: no figure {', '.join(missing)}")
    extra = sorted(set(table) - set(expected))
    if extra:
        raise TableError(f"{where}: unknown figure {', '.join(extra)}")
    return {name: number(table, name, where) for name in expected}


def read_entry(table, where):
    if not isinstance(table, dict):
        raise TableError(f"{where}: not a table")
    missing = [key for key in KEYS if key not in table]
    if missing:
        raise TableError(f"{where}: no {', '.join(missing)}")
    device = table["device"]
    if device not in DEVICES:
        raise TableError(f"{where}: device {device!r} is not one of {', '.join(DEVICES)}")
    entry = Entry(device, *(number(table, key, where) for key in KEYS[1:]), name=str(table.get("name", "")))

    extra = sorted(set(table) - set(KEYS) - {"name"} - set(CORNERS))
    if extra:
        raise TableError(f"{where}: unknown key {', '.join(extra)}")
    for corner in CORNERS:
        if corner in table:
            entry.corners[corner] = read_corner(table[corner], device, f"{where} [{corner}]")
    if not entry.corners:
        raise TableError(f"{where}: no corner tables")
    return entry


def load(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise TableError(f"cannot read {path}: {error.strerror}") from error
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise TableError(f"{path}: {error}") from error
    tables = data.get("point")
    if not isinstance(tables, list) or not tables:
        raise TableError(f"{path}: no [[point]] tables")

    entries = []
    for index, table in enumerate(tables):
        entry = read_entry(table, f"{path} point {index + 1}")
        for other in entries:
            if other.matches(entry.device, entry.w, entry.l, entry.current, entry.vds):
                raise TableError(f"{path} point {index + 1}: {entry.label} appears twice")
        entries.append(entry)
    return Table(entries, path)
