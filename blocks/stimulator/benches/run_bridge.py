#!/usr/bin/env python3
"""Runs the bridge testbench at every corner and prints its figures, in the .venv-hdl21 environment."""

import argparse
import io
import math
import os
import re
import subprocess
import sys
import tempfile
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import hdl21 as h

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))

from blocks.stimulator.benches.corners import CORNERS, CornerError, header  # noqa: E402
from blocks.stimulator.bridge import bridge_module  # noqa: E402

DECK = Path(__file__).with_name("bridge.sp")
TIMEOUT = 600
PARALLEL = 2

# figure, limit kind and limit
LIMITS = {
    "switch_drop_mv": ("below", 25.0),
    "start_order_ns": ("above", 0.0),
    "end_order_ns": ("above", 0.0),
    "dump_en_low_mv": ("below", 25.0),
    "dump_closed_min_v": ("above", 4.5),
}
SWEEP_END = 4.6
FIGURES = ("switch_drop_mv", "s1_drop_mv", "s2_drop_mv", "s3_drop_mv", "s4_drop_mv", "s5_drop_mv",
           "s1_drop_low_mv", "s1_drop_mid_mv", "s1_drop_high_mv", "s1_high_out_v", "s1_worst_out_v",
           "dump_en_low_mv", "start_order_ns", "start_drive_ns", "start_return_ns", "end_order_ns",
           "dump_open_delay_ns", "dump_close_delay_ns", "drive_open_delay_ns", "dump_closed_min_v")
COLUMNS = ("switch_drop_mv", "s1_worst_out_v", "s3_drop_mv", "s5_drop_mv", "start_order_ns", "start_drive_ns",
           "start_return_ns", "end_order_ns", "dump_en_low_mv", "dump_closed_min_v")

FIGURE_LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


class BenchError(Exception):
    pass


def committed_sizes(path=ROOT / "blocks" / "stimulator" / "sizes.toml"):
    """The [bridge] table of the stimulator's sizes file."""
    try:
        table = tomllib.loads(Path(path).read_text()).get("bridge")
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise BenchError(f"{path}: {error}") from None
    if not isinstance(table, dict):
        raise BenchError(f"{path}: no [bridge] table")
    return table


def netlist(sizes):
    text = io.StringIO()
    h.netlist(bridge_module(sizes), text, fmt="spice")
    return text.getvalue()


def parse(text, names=FIGURES):
    """The deck's `name = number` lines; a missing, repeated or unreadable figure fails."""
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in found:
            raise BenchError(f"{name} is printed twice")
        try:
            number = float(value)
        except ValueError:
            raise BenchError(f"{name} = {value!r} is not a number") from None
        if not math.isfinite(number):
            raise BenchError(f"{name} = {value} is not finite")
        found[name] = number
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"the bench printed no {', '.join(missing)}")
    return found


def failures(figures):
    """Figures past their limits, as text. A figure exactly on its limit fails."""
    found = []
    for name, (kind, limit) in LIMITS.items():
        value = figures[name]
        if kind == "below" and not value < limit:
            found.append(f"{name} = {value:g} is not below {limit:g}")
        if kind == "above" and not value > limit:
            found.append(f"{name} = {value:g} is not above {limit:g}")
    if abs(figures["s1_high_out_v"] - SWEEP_END) > 1e-3:
        found.append(f"the OUT sweep ends at {figures['s1_high_out_v']:g} V, not {SWEEP_END:g} V")
    return found


def run_deck(folder, deck_text, netlist_text, header_text, timeout=TIMEOUT):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header_text)
    (folder / "bridge.spice").write_text(netlist_text)
    (folder / "bridge.sp").write_text(deck_text)
    start = time.monotonic()
    try:
        result = subprocess.run(["ngspice", "-b", "bridge.sp"], capture_output=True, text=True, cwd=folder,
                                timeout=timeout)
    except FileNotFoundError:
        raise BenchError("ngspice is not on the path") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"ngspice took longer than {timeout} s in {folder}") from None
    seconds = time.monotonic() - start
    (folder / "ngspice.out").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"ngspice failed in {folder}: {(result.stderr or result.stdout)[-600:]}")
    errors = [line for line in result.stdout.splitlines() + result.stderr.splitlines()
              if re.search(r"\berror\b|\bfailed\b", line, re.IGNORECASE)]
    if errors:
        raise BenchError(f"ngspice reported in {folder}: {'; '.join(errors[:4])}")
    return parse(result.stdout), seconds


def run_corner(name, sizes, pdk_root, runs):
    process, temperature = CORNERS[name]
    try:
        models = header(process, temperature, pdk_root)
    except CornerError as error:
        raise BenchError(str(error)) from None
    return run_deck(Path(runs) / name, DECK.read_text(), netlist(sizes), models)


def table(results):
    widths = [max(len(column), 8) for column in COLUMNS]
    lines = ["corner    " + "  ".join(column.rjust(width) for column, width in zip(COLUMNS, widths)) + "  seconds"]
    for name, (figures, seconds) in results.items():
        cells = "  ".join(f"{figures[column]:{width}.2f}" for column, width in zip(COLUMNS, widths))
        lines.append(f"{name:<10}{cells}  {seconds:7.1f}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corners", nargs="*", default=list(CORNERS), help="corner names (default: all)")
    parser.add_argument("--runs", help="folder for the runs, one folder a corner (default: a new temporary folder)")
    args = parser.parse_args(argv)
    unknown = [name for name in args.corners if name not in CORNERS]
    if unknown:
        parser.error(f"unknown corners {', '.join(unknown)} (known: {', '.join(CORNERS)})")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise BenchError("PDK_ROOT is not set")

    runs = args.runs or tempfile.mkdtemp(prefix="bridge_")
    with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        jobs = {name: pool.submit(run_corner, name, committed_sizes(), pdk_root, runs) for name in args.corners}
        results = {name: job.result() for name, job in jobs.items()}

    print(table(results))
    missed = [f"{name}: {text}" for name, (figures, _) in results.items() for text in failures(figures)]
    for line in missed:
        print(line)
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
