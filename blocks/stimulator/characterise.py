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
CORNERS = {"tt": ("tt", 27), "ss_cold": ("ss", -20), "ff_hot": ("ff", 85)}
MIN_W = 0.42
MIN_L = 0.5
POINT_KEYS = ("device", "w", "l", "current", "vds")
FIGURES = ("vgs", "vth", "gm", "gds", "gm_over_id", "isub", "gsub", "cgg", "sigma_pct")
PFET_FIGURES = tuple(name for name in FIGURES if name not in ("isub", "gsub"))

PAIRS = 40
PAIR_SPREAD = (0.6, 1.6)
SEED = 1
NEWTON_STEPS = 12
STEP_LIMIT = 0.3
START_VGS = 1.0
CURRENT_TOLERANCE = 1e-6
SUB_STEP = 0.01
GMIN = 1e-18
RUNS_AT_ONCE = 2
PAIR_FILE = "pairs.sp"

DEFAULT_POINTS = ROOT / "blocks" / "stimulator" / "char_points.toml"
DEFAULT_TABLE = ROOT / "blocks" / "stimulator" / "characterisation.toml"
RUN_FOLDER = Path("/tmp") / ROOT.name


class CharacteriseError(Exception):
    pass


@dataclass(frozen=True)
class Point:
    device: str
    w: float
    l: float
    current: float
    vds: float
    name: str = ""

    @property
    def key(self):
        return (self.device, self.w, self.l, self.current, self.vds)

    @property
    def nfet(self):
        return self.device.startswith("nfet")

    @property
    def sign(self):
        return 1 if self.nfet else -1

    @property
    def label(self):
        return self.name or f"{self.device} {self.w:g}/{self.l:g} at {self.current:g} A, vds {self.vds:g}"


# points

def number(table, key, where):
    value = table.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise CharacteriseError(f"{where}: {key} = {value!r} is not a number")
    if not math.isfinite(value):
        raise CharacteriseError(f"{where}: {key} = {value!r} is not finite")
    return float(value)


def make_point(table, where):
    if not isinstance(table, dict):
        raise CharacteriseError(f"{where}: not a table")
    unknown = sorted(set(table) - set(POINT_KEYS) - {"name"})
    if unknown:
        raise CharacteriseError(f"{where}: unknown keys {', '.join(unknown)}")
    missing = [key for key in POINT_KEYS if key not in table]
    if missing:
        raise CharacteriseError(f"{where}: no {', '.join(missing)}")

    device = table["device"]
    if device not in DEVICES:
        raise CharacteriseError(f"{where}: device {device!r} is not one of {', '.join(DEVICES)}")
    w, l = number(table, "w", where), number(table, "l", where)
    current, vds = number(table, "current", where), number(table, "vds", where)
    if w < MIN_W:
        raise CharacteriseError(f"{where}: w = {w:g} um is below the kit's {MIN_W} um")
    if l < MIN_L:
        raise CharacteriseError(f"{where}: l = {l:g} um is below the kit's {MIN_L} um")
    if current <= 0:
        raise CharacteriseError(f"{where}: current = {current:g} A must be positive")
    if vds <= 0:
        raise CharacteriseError(f"{where}: vds = {vds:g} V must be positive (|V_DS|)")
    name = table.get("name", "")
    if not isinstance(name, str):
        raise CharacteriseError(f"{where}: name = {name!r} is not a string")
    return Point(device, w, l, current, vds, name)


def read_points(path):
    try:
        data = tomllib.loads(Path(path).read_text())
    except OSError as error:
        raise CharacteriseError(f"cannot read {path}: {error.strerror}") from error
    except tomllib.TOMLDecodeError as error:
        raise CharacteriseError(f"{path}: {error}") from error
    tables = data.get("point")
    if not isinstance(tables, list) or not tables:
        raise CharacteriseError(f"{path}: no [[point]] tables")
    extra = sorted(set(data) - {"point"})
    if extra:
        raise CharacteriseError(f"{path}: unknown top-level keys {', '.join(extra)}")

    points, seen = [], {}
    for index, table in enumerate(tables):
        point = make_point(table, f"{path} point {index + 1}")
        if point.key in seen:
            raise CharacteriseError(f"{path} point {index + 1}: same device, w, l, current and vds "
                                    f"as point {seen[point.key] + 1}")
        seen[point.key] = index
        points.append(point)
    return points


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
    sign = point.sign
    return [f"* point {index}: {point.label}",
            f"vg{index} g{index} 0 {sign * START_VGS!r}",
            f"vd{index} d{index} 0 {sign * point.vds!r}",
            f"vb{index} b{index} 0 0",
            f"x{index} d{index} g{index} 0 b{index} {subckt(point)} {geometry(point)}"]


def pair_netlist(index, point):
    sign = point.sign
    lines = [f"* pairs of point {index}: {point.label}", f"vp{index} gp{index} 0 {sign * START_VGS!r}"]
    for pair in range(PAIRS):
        for side in "ab":
            name = f"p{index}{side}{pair}"
            lines.append(f"v{name} d{name} 0 {sign * point.vds!r}")
            lines.append(f"x{name} d{name} gp{index} 0 0 {subckt(point)} {geometry(point)}")
    return lines


def newton_step(index, point):
    """A step of ln I_D against V_GS, which is concave, so the steps close in from below."""
    current = f"abs(i(vd{index}))"
    return [f"let step = (ln({point.current!r}) - ln({current})) * {current} / abs({model(index, point)}[gm])",
            f"let step = step * (abs(step) le {STEP_LIMIT}) + {STEP_LIMIT} * (step gt {STEP_LIMIT})"
            f" - {STEP_LIMIT} * (step lt -{STEP_LIMIT})",
            f"let next = v(g{index}) + {point.sign} * step",
            f"alter vg{index} dc = next"]


def nominal_figures(index, point):
    device = model(index, point)
    lines = [f"let p{index}_vgs = abs(v(g{index}))",
             f"let p{index}_id = abs(i(vd{index}))",
             f"let p{index}_vth = abs({device}[vth])",
             f"let p{index}_gm = abs({device}[gm])",
             f"let p{index}_gds = abs({device}[gds])",
             f"let p{index}_cgg = {device}[cgg]",
             f"let p{index}_gate = v(g{index})"]
    names = ["vgs", "id", "vth", "gm", "gds", "cgg"]
    if point.nfet:
        lines.append(f"let p{index}_isub = i(vb{index})")
        names.append("isub")
    return lines + [f"print p{index}_{name}" for name in names]


def header(title, corner, library, switch):
    # gmin is lowered because 1e-12 S across the drain junction would outweigh the substrate current at low current
    section, temperature = CORNERS[corner]
    return [title,
            f".lib {library} {section}",
            f".param MC_MM_SWITCH={switch}",
            f".option seed={SEED} gmin={GMIN}",
            f".temp {temperature}", ""]


def pair_deck(points, corner, library):
    lines = header(f"g5v0d10v5 mismatch pairs at corner {corner}", corner, library, 1)
    for index, point in enumerate(points):
        lines += pair_netlist(index, point) + [""]
    return "\n".join(lines + [".end", ""])


def deck(points, corner, library, pairs=PAIR_FILE):
    lines = header(f"g5v0d10v5 unit devices at corner {corner}", corner, library, 0)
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
    nfets = [(index, point) for index, point in enumerate(points) if point.nfet]
    for suffix, shift in (("up", SUB_STEP), ("down", -SUB_STEP)):
        if not nfets:
            break
        for index, point in nfets:
            lines.append(f"alter vd{index} dc = {point.vds + shift!r}")
        lines.append("op")
        for index, _ in nfets:
            lines += [f"let p{index}_isub_{suffix} = i(vb{index})", f"print p{index}_isub_{suffix}"]

    # the pairs are a circuit of their own, so that no nominal device draws mismatch
    lines.append(f"source {pairs}")
    for index, _ in enumerate(points):
        lines.append(f"alter vp{index} dc = {{$nominal}}.p{index}_gate")
    lines.append("op")
    for index, _ in enumerate(points):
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
        raise CharacteriseError(f"{point.label}: the gate search ended at {current:.6e} A after "
                                f"{NEWTON_STEPS} steps, not {point.current:.6e} A")
    result = {"vgs": get("vgs"), "vth": get("vth"), "gm": get("gm"), "gds": get("gds")}
    result["gm_over_id"] = result["gm"] / current
    if point.nfet:
        result["isub"] = get("isub")
        result["gsub"] = (get("isub_up") - get("isub_down")) / (2 * SUB_STEP)
    result["cgg"] = get("cgg")

    if abs(get("gatepair") - result["vgs"]) > 1e-9:
        raise CharacteriseError(f"{point.label}: the pairs ran at {get('gatepair')} V, not at the nominal V_GS")
    first = [get(f"a{pair}") for pair in range(PAIRS)]
    second = [get(f"b{pair}") for pair in range(PAIRS)]
    check_pair_draws(first + second, point)
    result["sigma_pct"] = sigma_pct([one / other for one, other in zip(first, second)])
    check_pair_spread(result["sigma_pct"], first + second, point)
    return result


def run_corner(points, corner, pdk_root):
    if corner not in CORNERS:
        raise CharacteriseError(f"corner {corner!r} is not one of {', '.join(CORNERS)}")
    library = library_path(pdk_root)
    log = run_deck(deck(points, corner, library), f"characterise-{corner}",
                   {PAIR_FILE: pair_deck(points, corner, library)})
    values = printed(log)
    return [figures(values, index, point) for index, point in enumerate(points)]


# table

def toml_float(number):
    text = f"{number:.7g}"
    if not re.search(r"[.eE]|nan|inf", text):
        text += ".0"
    return text


def toml_key(number):
    return repr(float(number))


def table_text(points, results, source):
    lines = [f"# generated by blocks/stimulator/characterise.py from {source}, do not edit",
             "# rerun: .venv/bin/python blocks/stimulator/characterise.py", ""]
    for index, point in enumerate(points):
        lines.append("[[point]]")
        if point.name:
            lines.append(f"name = \"{point.name}\"")
        lines += [f"device = \"{point.device}\"", f"w = {toml_key(point.w)}", f"l = {toml_key(point.l)}",
                  f"current = {toml_key(point.current)}", f"vds = {toml_key(point.vds)}", ""]
        for corner in CORNERS:
            lines.append(f"[point.{corner}]")
            for name, number in results[corner][index].items():
                lines.append(f"{name} = {toml_float(number)}")
            lines.append("")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--points", default=str(DEFAULT_POINTS))
    parser.add_argument("-o", "--output", default=str(DEFAULT_TABLE))
    parser.add_argument("--pdk-root", default=os.environ.get("PDK_ROOT"))
    args = parser.parse_args(argv)
    if not args.pdk_root:
        parser.error("PDK_ROOT is not set and --pdk-root is not given")

    start = time.monotonic()
    points = read_points(args.points)
    library_path(args.pdk_root)
    with ThreadPoolExecutor(max_workers=RUNS_AT_ONCE) as pool:
        jobs = {corner: pool.submit(run_corner, points, corner, args.pdk_root) for corner in CORNERS}
        results = {corner: job.result() for corner, job in jobs.items()}

    source = Path(args.points).name
    Path(args.output).write_text(table_text(points, results, source))
    print(f"{len(points)} points at {len(CORNERS)} corners in {time.monotonic() - start:.1f} s, "
          f"written to {args.output}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except CharacteriseError as error:
        print(f"characterise: {error}", file=sys.stderr)
        sys.exit(1)
