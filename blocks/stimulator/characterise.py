#!/usr/bin/env python3
"""Operating-point figures of single-finger g5v0d10v5 devices at the stimulator's corners."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from gaumira.plan import CONTACT_REACH, OUTER  # noqa: E402

DEVICES = ("nfet_g5v0d10v5", "pfet_g5v0d10v5")
MIN_W = 0.42
MIN_L = 0.5
POINT_KEYS = ("device", "w", "l", "current", "vds")
SWEEP_KEYS = ("name", "device", "w", "l", "current", "vds")
FIGURES = ("vgs", "vth", "gm", "gds", "gmbs", "gm_over_id", "vdsat", "isub", "gsub", "cgg", "sigma_pct")
SWEEP_FIGURES = ("vgs", "vth", "gm", "gds", "gmbs", "vdsat", "isub", "gsub", "cgg")

PAIRS = 40
PAIR_SPREAD = (0.6, 1.6)
SEED = 1
NEWTON_STEPS = 24
STEP_LIMIT = 0.3
START_VGS = 1.0
GATE_LIMIT = 5.0
CURRENT_TOLERANCE = 1e-6
SUB_STEP = 0.01
GMIN = 1e-18
JOBS = 2
SWEEP_CHUNK = 120
PAIR_FILE = "pairs.sp"

DEFAULT_POINTS = ROOT / "blocks" / "stimulator" / "char_points.toml"
DEFAULT_TABLE = ROOT / "blocks" / "stimulator" / "characterisation.toml"
LIMITS = ROOT / "signoff" / "stimulator.limits.toml"
RUN_FOLDER = Path("/tmp") / ROOT.name


class CharacteriseError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    section: str
    temp: float


@dataclass(frozen=True)
class Point:
    device: str
    w: float
    l: float
    current: float
    vds: float
    vsb: float = 0.0
    name: str = ""
    pairs: bool = True

    @property
    def key(self):
        return (self.device, self.w, self.l, self.current, self.vds, self.vsb)

    @property
    def nfet(self):
        return self.device.startswith("nfet")

    @property
    def sign(self):
        return 1 if self.nfet else -1

    @property
    def label(self):
        if self.name:
            return self.name
        body = f", vsb {self.vsb:g}" if self.vsb else ""
        return f"{self.device} {self.w:g}/{self.l:g} at {self.current:g} A, vds {self.vds:g}{body}"


@dataclass(frozen=True)
class Sweep:
    name: str
    device: str
    w: float
    l: float
    currents: tuple
    vsbs: tuple
    vdss: tuple

    def points(self):
        """The grid in table order, vds fastest."""
        return [Point(self.device, self.w, self.l, current, vds, vsb,
                      f"sweep {self.name} at {current:g} A, vsb {vsb:g}, vds {vds:g}", pairs=False)
                for current in self.currents for vsb in self.vsbs for vds in self.vdss]

    def overlaps(self, other):
        return ((self.device, self.w, self.l) == (other.device, other.w, other.l)
                and set(self.currents) & set(other.currents) and set(self.vsbs) & set(other.vsbs))


def read_toml(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except OSError as error:
        raise CharacteriseError(f"cannot read {path}: {error.strerror}") from error
    except tomllib.TOMLDecodeError as error:
        raise CharacteriseError(f"{path}: {error}") from error


# corners

def read_corners(path=LIMITS):
    data = read_toml(path)
    tables = data.get("corner")
    if not isinstance(tables, list) or not tables:
        raise CharacteriseError(f"{path}: no [[corner]] tables")

    corners = {}
    for index, table in enumerate(tables):
        where = f"{path} corner {index + 1}"
        if not isinstance(table, dict):
            raise CharacteriseError(f"{where}: not a table")
        name = table.get("name")
        if not isinstance(name, str) or not name:
            raise CharacteriseError(f"{where}: no name")
        where = f"{path} corner {name!r}"
        section = table.get("process")
        if not isinstance(section, str) or not section:
            raise CharacteriseError(f"{where}: no process, so no model section to load")
        if "temp" not in table:
            raise CharacteriseError(f"{where}: no temp")
        if name in corners:
            raise CharacteriseError(f"{where}: appears twice")
        corners[name] = Corner(name, section, number(table, "temp", where))
    return corners


def model_sections(library):
    text = Path(library).read_text()
    return set(re.findall(r"^\.lib\s+(\S+)", text, flags=re.MULTILINE | re.IGNORECASE))


def check_sections(corners, library):
    sections = model_sections(library)
    for corner in corners.values():
        if corner.section not in sections:
            raise CharacteriseError(f"corner {corner.name!r} names model section {corner.section!r}, which "
                                    f"{library} lacks (it has {', '.join(sorted(sections))})")


# points and sweeps

def number(table, key, where):
    value = table.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise CharacteriseError(f"{where}: {key} = {value!r} is not a number")
    if not math.isfinite(value):
        raise CharacteriseError(f"{where}: {key} = {value!r} is not finite")
    return float(value)


def numbers(table, key, where, scalar=True):
    """A number or a strictly rising list of them, as a tuple."""
    value = table.get(key)
    if not isinstance(value, list):
        if not scalar:
            raise CharacteriseError(f"{where}: {key} = {value!r} is not a list")
        return (number(table, key, where),)
    if not value:
        raise CharacteriseError(f"{where}: {key} is an empty list")
    result = tuple(number({key: item}, key, where) for item in value)
    for low, high in zip(result, result[1:]):
        if high == low:
            raise CharacteriseError(f"{where}: {key} repeats {low:g}")
        if high < low:
            raise CharacteriseError(f"{where}: {key} is not rising ({low:g} before {high:g})")
    return result


def check_device(table, where):
    device = table["device"]
    if device not in DEVICES:
        raise CharacteriseError(f"{where}: device {device!r} is not one of {', '.join(DEVICES)}")
    w, l = number(table, "w", where), number(table, "l", where)
    if w < MIN_W:
        raise CharacteriseError(f"{where}: w = {w:g} um is below the kit's {MIN_W} um")
    if l < MIN_L:
        raise CharacteriseError(f"{where}: l = {l:g} um is below the kit's {MIN_L} um")
    return device, w, l


def check_bias(currents, vdss, vsbs, where):
    for current in currents:
        if current <= 0:
            raise CharacteriseError(f"{where}: current = {current:g} A must be positive")
    for vds in vdss:
        if vds <= 0:
            raise CharacteriseError(f"{where}: vds = {vds:g} V must be positive (|V_DS|)")
    for vsb in vsbs:
        if vsb < 0:
            raise CharacteriseError(f"{where}: vsb = {vsb:g} V must not be negative (|V_SB|)")


def check_keys(table, required, optional, where):
    if not isinstance(table, dict):
        raise CharacteriseError(f"{where}: not a table")
    unknown = sorted(set(table) - set(required) - set(optional))
    if unknown:
        raise CharacteriseError(f"{where}: unknown keys {', '.join(unknown)}")
    missing = [key for key in required if key not in table]
    if missing:
        raise CharacteriseError(f"{where}: no {', '.join(missing)}")


def make_point(table, where):
    check_keys(table, POINT_KEYS, ("name", "vsb"), where)
    device, w, l = check_device(table, where)
    current, vds = number(table, "current", where), number(table, "vds", where)
    vsb = number(table, "vsb", where) if "vsb" in table else 0.0
    check_bias((current,), (vds,), (vsb,), where)
    name = table.get("name", "")
    if not isinstance(name, str):
        raise CharacteriseError(f"{where}: name = {name!r} is not a string")
    return Point(device, w, l, current, vds, vsb, name)


def make_sweep(table, where):
    check_keys(table, SWEEP_KEYS, ("vsb",), where)
    name = table["name"]
    if not isinstance(name, str) or not name:
        raise CharacteriseError(f"{where}: name = {name!r} is not a string")
    where = f"{where} ({name})"
    device, w, l = check_device(table, where)
    currents = numbers(table, "current", where)
    vdss = numbers(table, "vds", where, scalar=False)
    vsbs = numbers(table, "vsb", where) if "vsb" in table else (0.0,)
    check_bias(currents, vdss, vsbs, where)
    return Sweep(name, device, w, l, currents, vsbs, vdss)


def read_plan(path):
    data = read_toml(path)
    extra = sorted(set(data) - {"point", "sweep"})
    if extra:
        raise CharacteriseError(f"{path}: unknown top-level keys {', '.join(extra)}")
    point_tables, sweep_tables = data.get("point", []), data.get("sweep", [])
    if not isinstance(point_tables, list) or not isinstance(sweep_tables, list):
        raise CharacteriseError(f"{path}: point and sweep must be arrays of tables")
    if not point_tables and not sweep_tables:
        raise CharacteriseError(f"{path}: no [[point]] or [[sweep]] tables")

    points, seen = [], {}
    for index, table in enumerate(point_tables):
        point = make_point(table, f"{path} point {index + 1}")
        if point.key in seen:
            raise CharacteriseError(f"{path} point {index + 1}: same device, w, l, current, vds and vsb "
                                    f"as point {seen[point.key] + 1}")
        seen[point.key] = index
        points.append(point)

    sweeps = []
    for index, table in enumerate(sweep_tables):
        sweep = make_sweep(table, f"{path} sweep {index + 1}")
        for other in sweeps:
            if other.name == sweep.name:
                raise CharacteriseError(f"{path} sweep {index + 1}: name {sweep.name!r} is taken")
            if sweep.overlaps(other):
                raise CharacteriseError(f"{path} sweep {index + 1} ({sweep.name}): repeats a current and vsb "
                                        f"of sweep {other.name} at the same device, w and l")
        sweeps.append(sweep)
    return points, sweeps


def read_points(path):
    return read_plan(path)[0]


def read_sweeps(path):
    return read_plan(path)[1]


# deck

def subckt(point):
    return f"sky130_fd_pr__{point.device}"


def model(index, point):
    return f"@m.x{index}.m{subckt(point)}"


def geometry(point):
    """One finger with an end strip on each side, drawn as the mirror netlist draws it."""
    strip = OUTER / 1e3
    area = strip * point.w
    perimeter = 2 * strip + 2 * point.w
    squares = CONTACT_REACH / 1e3 / point.w
    return (f"w={point.w!r} l={point.l!r} nf=1 ad={area:.6g} as={area:.6g} pd={perimeter:.6g} "
            f"ps={perimeter:.6g} nrd={squares:.6g} nrs={squares:.6g}")


def netlist(index, point):
    # the body sits vsb beyond the source in the reverse sense, below it for an nfet and above for a pfet
    sign = point.sign
    return [f"* point {index}: {point.label}",
            f"vg{index} g{index} 0 {sign * START_VGS!r}",
            f"vd{index} d{index} 0 {sign * point.vds!r}",
            f"vb{index} b{index} 0 {-sign * point.vsb if point.vsb else 0!r}",
            f"x{index} d{index} g{index} 0 b{index} {subckt(point)} {geometry(point)}"]


def pair_netlist(index, point):
    sign = point.sign
    lines = [f"* pairs of point {index}: {point.label}", f"vp{index} gp{index} 0 {sign * START_VGS!r}"]
    body = "0"
    if point.vsb:
        body = f"bp{index}"
        lines.append(f"vpb{index} {body} 0 {-sign * point.vsb!r}")
    for pair in range(PAIRS):
        for side in "ab":
            name = f"p{index}{side}{pair}"
            lines.append(f"v{name} d{name} 0 {sign * point.vds!r}")
            lines.append(f"x{name} d{name} gp{index} 0 {body} {subckt(point)} {geometry(point)}")
    return lines


def newton_step(index, point):
    """A step of ln I_D against V_GS, which is concave, so the steps close in from below."""
    # impact ionisation grows with the channel current, so ln I_D has the slope gm over the channel current;
    # the body current would not do here, because under body bias it holds the source junction's leakage too
    current = f"abs(i(vd{index}))"
    channel = f"({current} - abs({model(index, point)}[isub]))"
    return [f"let step = (ln({point.current!r}) - ln({current})) * {channel} / abs({model(index, point)}[gm])",
            f"let step = step * (abs(step) le {STEP_LIMIT}) + {STEP_LIMIT} * (step gt {STEP_LIMIT})"
            f" - {STEP_LIMIT} * (step lt -{STEP_LIMIT})",
            f"let next = abs(v(g{index})) + step",
            f"let next = next * (next le {GATE_LIMIT}) + {GATE_LIMIT} * (next gt {GATE_LIMIT})",
            f"alter vg{index} dc = {point.sign} * next"]


def nominal_figures(index, point):
    device = model(index, point)
    lines = [f"let p{index}_vgs = abs(v(g{index}))",
             f"let p{index}_id = abs(i(vd{index}))",
             f"let p{index}_vth = abs({device}[vth])",
             f"let p{index}_gm = abs({device}[gm])",
             f"let p{index}_gds = abs({device}[gds])",
             f"let p{index}_gmbs = abs({device}[gmbs])",
             f"let p{index}_vdsat = abs({device}[vdsat])",
             f"let p{index}_cgg = {device}[cgg]",
             f"let p{index}_isub = {point.sign} * i(vb{index})",
             f"let p{index}_gate = v(g{index})"]
    names = ["vgs", "id", "vth", "gm", "gds", "gmbs", "vdsat", "cgg", "isub"]
    return lines + [f"print p{index}_{name}" for name in names]


def header(title, corner, library, switch):
    # gmin is lowered because 1e-12 S across the drain junction would outweigh the substrate current at low current
    return [title,
            f".lib {library} {corner.section}",
            f".param MC_MM_SWITCH={switch}",
            f".option seed={SEED} gmin={GMIN}",
            f".temp {corner.temp:g}", ""]


def pair_deck(points, corner, library):
    lines = header(f"g5v0d10v5 mismatch pairs at corner {corner.name}", corner, library, 1)
    for index, point in enumerate(points):
        if point.pairs:
            lines += pair_netlist(index, point) + [""]
    return "\n".join(lines + [".end", ""])


def deck(points, corner, library, pairs=PAIR_FILE):
    lines = header(f"g5v0d10v5 unit devices at corner {corner.name}", corner, library, 0)
    for index, point in enumerate(points):
        lines += netlist(index, point) + [""]

    lines += [".control", "set num_threads=1", "set numdgt=12"]

    # gate search
    lines.append("op")
    for _ in range(NEWTON_STEPS):
        for index, point in enumerate(points):
            lines += newton_step(index, point)
        lines.append("op")
    for index, point in enumerate(points):
        lines += nominal_figures(index, point)
    lines.append("set nominal = $curplot")

    # substrate current either side of vds, gate kept
    for suffix, shift in (("up", SUB_STEP), ("down", -SUB_STEP)):
        for index, point in enumerate(points):
            lines.append(f"alter vd{index} dc = {point.sign * (point.vds + shift)!r}")
        lines.append("op")
        for index, point in enumerate(points):
            lines += [f"let p{index}_isub_{suffix} = {point.sign} * i(vb{index})", f"print p{index}_isub_{suffix}"]

    # the pairs are a circuit of their own, so that no nominal device draws mismatch
    paired = [index for index, point in enumerate(points) if point.pairs]
    if paired:
        lines.append(f"source {pairs}")
        for index in paired:
            lines.append(f"alter vp{index} dc = {{$nominal}}.p{index}_gate")
        lines.append("op")
    for index in paired:
        lines += [f"let p{index}_gatepair = abs(v(gp{index}))", f"print p{index}_gatepair"]
        for pair in range(PAIRS):
            for side in "ab":
                lines += [f"let p{index}_{side}{pair} = abs(i(vp{index}{side}{pair}))",
                          f"print p{index}_{side}{pair}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# run and read

def library_path(pdk_root):
    path = Path(pdk_root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise CharacteriseError(f"no combined model set at {path}")
    return path


def run_deck(text, name, extra=None):
    """ngspice -b on the deck in a folder of its own, with extra files beside it, kept when the run fails."""
    if shutil.which("ngspice") is None:
        raise CharacteriseError("ngspice is not on PATH")
    RUN_FOLDER.mkdir(parents=True, exist_ok=True)
    folder = Path(tempfile.mkdtemp(prefix=f"{name}-", dir=RUN_FOLDER))
    path = folder / f"{name}.sp"
    path.write_text(text)
    for file_name, content in (extra or {}).items():
        (folder / file_name).write_text(content)
    result = subprocess.run(["ngspice", "-b", path.name], capture_output=True, text=True, cwd=folder)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise CharacteriseError(f"ngspice exited with {result.returncode} on {path}, log in {folder}")
    shutil.rmtree(folder)
    return log


def printed(log):
    values = {}
    for line in log.splitlines():
        found = re.fullmatch(r"\s*(p\d+\w*)\s*=\s*(\S+)\s*", line)
        if found:
            try:
                values[found.group(1).lower()] = float(found.group(2))
            except ValueError:
                raise CharacteriseError(f"ngspice log: {line.strip()!r} is not a number") from None
    return values


def value(values, name, point):
    if name not in values:
        raise CharacteriseError(f"{point.label}: ngspice printed no {name}")
    result = values[name]
    if not math.isfinite(result):
        raise CharacteriseError(f"{point.label}: {name} is {result}")
    return result


def check_pair_draws(currents, point):
    """Every instance must draw its own mismatch, so no two of them may carry the same current."""
    ordered = sorted(currents)
    for low, high in zip(ordered, ordered[1:]):
        if high - low <= 1e-9 * high:
            raise CharacteriseError(f"{point.label}: two pair devices carry {low:.9e} A, "
                                    f"so the instances did not draw their own mismatch")


def check_pair_spread(ratio_sigma, currents, point):
    """Draws shared within a pair would narrow the ratio below sqrt(2) times the spread of one device."""
    mean = sum(currents) / len(currents)
    expected = math.sqrt(2) * sigma_pct([current / mean for current in currents])
    if not PAIR_SPREAD[0] <= ratio_sigma / expected <= PAIR_SPREAD[1]:
        raise CharacteriseError(f"{point.label}: the pair ratio spreads {ratio_sigma:.3f} %, not near "
                                f"sqrt(2) times one device's ({expected:.3f} %)")


def sigma_pct(ratios):
    mean = sum(ratios) / len(ratios)
    return 100 * math.sqrt(sum((ratio - mean) ** 2 for ratio in ratios) / (len(ratios) - 1))


def figures(values, index, point):
    def get(name):
        return value(values, f"p{index}_{name}", point)

    current = get("id")
    if abs(current / point.current - 1) > CURRENT_TOLERANCE:
        raise CharacteriseError(f"{point.label}: the gate search ended at {current:.6e} A and "
                                f"|V_GS| = {get('vgs'):.4g} V after {NEWTON_STEPS} steps, not {point.current:.6e} A")
    result = {name: get(name) for name in ("vgs", "vth", "gm", "gds", "gmbs")}
    result["gm_over_id"] = result["gm"] / current
    result["vdsat"] = get("vdsat")
    result["isub"] = get("isub")
    result["gsub"] = (get("isub_up") - get("isub_down")) / (2 * SUB_STEP)
    result["cgg"] = get("cgg")
    if not point.pairs:
        return result

    if abs(get("gatepair") - result["vgs"]) > 1e-9:
        raise CharacteriseError(f"{point.label}: the pairs ran at {get('gatepair')} V, not at the nominal V_GS")
    first = [get(f"a{pair}") for pair in range(PAIRS)]
    second = [get(f"b{pair}") for pair in range(PAIRS)]
    check_pair_draws(first + second, point)
    result["sigma_pct"] = sigma_pct([one / other for one, other in zip(first, second)])
    check_pair_spread(result["sigma_pct"], first + second, point)
    return result


def run_points(points, corner, library, name):
    extra = {PAIR_FILE: pair_deck(points, corner, library)} if any(point.pairs for point in points) else None
    log = run_deck(deck(points, corner, library), name, extra)
    values = printed(log)
    return [figures(values, index, point) for index, point in enumerate(points)]


def run_corner(points, corner, pdk_root, corners=None):
    corners = read_corners() if corners is None else corners
    if corner not in corners:
        raise CharacteriseError(f"corner {corner!r} is not one of {', '.join(corners)}")
    library = library_path(pdk_root)
    check_sections({corner: corners[corner]}, library)
    return run_points(points, corners[corner], library, f"characterise-{corner}")


def runs(points, sweeps):
    """The points in one run, for their pairs, and the sweep grids in runs of at most SWEEP_CHUNK devices."""
    found = [("points", points)] if points else []
    grid = [point for sweep in sweeps for point in sweep.points()]
    for start in range(0, len(grid), SWEEP_CHUNK):
        found.append((f"sweeps{start // SWEEP_CHUNK}", grid[start:start + SWEEP_CHUNK]))
    return found


# table

def toml_float(number):
    text = f"{number:.7g}"
    if not re.search(r"[.eE]|nan|inf", text):
        text += ".0"
    return text


def toml_key(number):
    return repr(float(number))


def toml_array(numbers, format=toml_float, width=100):
    items = [format(number) for number in numbers]
    if len(", ".join(items)) + 2 <= width:
        return f"[{', '.join(items)}]"
    lines, line = [], ""
    for item in items:
        if line and len(line) + len(item) + 2 > width - 4:
            lines.append(line)
            line = ""
        line += f"{item}, "
    lines.append(line)
    return "[\n" + "\n".join(f"    {line.rstrip()}" for line in lines) + "\n]"


def table_text(points, sweeps, corners, results, sweep_results, source):
    lines = [f"# generated by blocks/stimulator/characterise.py from {source} and the corners of "
             "signoff/stimulator.limits.toml, do not edit",
             "# rerun: .venv/bin/python blocks/stimulator/characterise.py",
             "# every array of a sweep runs over current, then vsb, then vds, with vds changing fastest", ""]
    for corner in corners.values():
        lines += ["[[corner]]", f"name = \"{corner.name}\"", f"section = \"{corner.section}\"",
                  f"temp = {toml_float(corner.temp)}", ""]

    for index, point in enumerate(points):
        lines.append("[[point]]")
        if point.name:
            lines.append(f"name = \"{point.name}\"")
        lines += [f"device = \"{point.device}\"", f"w = {toml_key(point.w)}", f"l = {toml_key(point.l)}",
                  f"current = {toml_key(point.current)}", f"vds = {toml_key(point.vds)}",
                  f"vsb = {toml_key(point.vsb)}", ""]
        for corner in corners:
            lines.append(f"[point.{corner}]")
            for name, number in results[corner][index].items():
                lines.append(f"{name} = {toml_float(number)}")
            lines.append("")

    for index, sweep in enumerate(sweeps):
        lines += ["[[sweep]]", f"name = \"{sweep.name}\"", f"device = \"{sweep.device}\"",
                  f"w = {toml_key(sweep.w)}", f"l = {toml_key(sweep.l)}",
                  f"current = {toml_array(sweep.currents, toml_key)}", f"vsb = {toml_array(sweep.vsbs, toml_key)}",
                  f"vds = {toml_array(sweep.vdss, toml_key)}", ""]
        for corner in corners:
            lines.append(f"[sweep.{corner}]")
            grid = sweep_results[corner][index]
            for name in SWEEP_FIGURES:
                lines.append(f"{name} = {toml_array([figures[name] for figures in grid])}")
            lines.append("")
    return "\n".join(lines)


def characterise(points, sweeps, corners, pdk_root, jobs=JOBS):
    """Figures of every point and sweep at every corner, as (point results, sweep results) by corner."""
    library = library_path(pdk_root)
    check_sections(corners, library)
    # the point runs parse 80 pair devices a point, which takes most of the time, so they start first
    work = sorted(((corner, name, chunk) for corner in corners for name, chunk in runs(points, sweeps)),
                  key=lambda job: job[1] != "points")
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        started = [pool.submit(run_points, chunk, corners[corner], library, f"characterise-{corner}-{name}")
                   for corner, name, chunk in work]
        done = [job.result() for job in started]

    point_results = {corner: [] for corner in corners}
    grids = {corner: [] for corner in corners}
    for (corner, name, _), result in zip(work, done):
        (point_results if name == "points" else grids)[corner].extend(result)

    sweep_results = {corner: [] for corner in corners}
    for corner in corners:
        start = 0
        for sweep in sweeps:
            size = len(sweep.currents) * len(sweep.vsbs) * len(sweep.vdss)
            sweep_results[corner].append(grids[corner][start:start + size])
            start += size
    return point_results, sweep_results


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--points", default=str(DEFAULT_POINTS))
    parser.add_argument("--limits", default=str(LIMITS))
    parser.add_argument("-o", "--output", default=str(DEFAULT_TABLE))
    parser.add_argument("--pdk-root", default=os.environ.get("PDK_ROOT"))
    parser.add_argument("--jobs", type=int, default=JOBS, help="ngspice runs at a time, one thread each")
    parser.add_argument("--corner", action="append", help="run only this corner, without writing the table")
    args = parser.parse_args(argv)
    if not args.pdk_root:
        parser.error("PDK_ROOT is not set and --pdk-root is not given")
    if args.jobs < 1:
        parser.error(f"--jobs {args.jobs} must be at least 1")

    start = time.monotonic()
    points, sweeps = read_plan(args.points)
    corners = read_corners(args.limits)
    if args.corner:
        unknown = [name for name in args.corner if name not in corners]
        if unknown:
            raise CharacteriseError(f"corner {', '.join(unknown)} is not one of {', '.join(corners)}")
        corners = {name: corners[name] for name in args.corner}
    results, sweep_results = characterise(points, sweeps, corners, args.pdk_root, args.jobs)

    grid = sum(len(sweep.points()) for sweep in sweeps)
    summary = (f"{len(points)} points and {len(sweeps)} sweeps of {grid} points at {len(corners)} corners "
               f"in {time.monotonic() - start:.1f} s with {args.jobs} jobs")
    if args.corner:
        print(f"{summary}, table not written")
        return 0
    source = Path(args.points).name
    Path(args.output).write_text(table_text(points, sweeps, corners, results, sweep_results, source))
    print(f"{summary}, written to {args.output}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except CharacteriseError as error:
        print(f"characterise: {error}", file=sys.stderr)
        sys.exit(1)
