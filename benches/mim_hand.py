#!/usr/bin/env python3
"""Capacitance of one mim_array unit from the kit's model files and from Magic's extraction of a cell."""

import argparse
import os
import re
import subprocess
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

from gaumira.kit_models import (CAP_FILES, MIM_DEVICE, KitDataError, combined, ngspice_set, number, read_text,
                                statements, subckt)

AC_FREQUENCY = 1e6


# magic's extraction

@dataclass(frozen=True)
class Extracted:
    units: list
    wiring: float


def extracted(path, cell, top, bottom="BOT"):
    """The units on a top plate net of one subcircuit and the wiring capacitance between its plates."""
    units, wiring = [], 0.0
    for statement in subckt(read_text(path), cell, path):
        words = statement.split()
        head = words[0].lower()
        if head.startswith("x") and MIM_DEVICE in words:
            nets = words[1:words.index(MIM_DEVICE)]
            if len(nets) != 2:
                raise KitDataError(f"{path}: cannot read {statement!r}")
            if nets[0] == top:
                if nets[1] != bottom:
                    raise KitDataError(f"{path}: {top} unit with its bottom plate on {nets[1]}")
                sizes = dict(word.split("=", 1) for word in words if "=" in word)
                units.append((number(sizes.get("w"), "w", path), number(sizes.get("l"), "l", path)))
        elif head.startswith("c") and {words[1], words[2]} == {top, bottom}:
            wiring += number(words[3], words[0], path)
    if not units:
        raise KitDataError(f"{path}: {cell} has no {MIM_DEVICE} on {top}")
    return Extracted(units=units, wiring=wiring)


def extracted_farads(extraction, coefficients):
    return sum(coefficients.farads(w, l) for w, l in extraction.units) + extraction.wiring


# a second opinion from ngspice on the extracted netlist

def simulated(pdk_root, netlist, cell, top, ports):
    """ngspice's capacitance at tt from top to the other ports and the substrate, all grounded, from one AC point."""
    library = Path(pdk_root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    grounded = " ".join("0" if port != top else "top" for port in ports)
    deck = "\n".join([
        f"* capacitance of {top} in {cell}",
        f'.lib "{library}" tt',
        f'.include "{Path(netlist).resolve()}"',
        f"xcell {grounded} {cell}",
        "vtop top 0 dc 0 ac 1",
        f".ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}",
        ".control",
        "set num_threads=1",
        "run",
        f"print -imag(i(vtop))/(2*pi*{AC_FREQUENCY:g})",
        ".endc",
        ".end",
    ])
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "mim.sp"
        path.write_text(deck + "\n")
        result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=folder,
                                timeout=300)
    values = re.findall(r"^-imag\(i\(vtop\)\)\S* = ([-+\d.eE]+)\s*$", result.stdout, re.MULTILINE)
    if result.returncode or len(values) != 1:
        raise KitDataError(f"ngspice failed on {netlist}: {result.stderr.strip() or result.stdout[-400:]}")
    return number(values[0], "capacitance", "ngspice")


def subckt_ports(path, cell):
    for statement in statements(read_text(path)):
        words = statement.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
            return [word for word in words[2:] if "=" not in word]
    raise KitDataError(f"{path}: no subcircuit {cell}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("w", type=float, help="unit width in um")
    parser.add_argument("l", type=float, help="unit length in um")
    parser.add_argument("--extracted", help="Magic's netlist of a cell, build/extracted/CELL.spice")
    parser.add_argument("--cell", help="its subcircuit, by default the file's name")
    parser.add_argument("--top", default="T1", help="top plate net whose capacitance is read")
    parser.add_argument("--simulate", action="store_true", help="ask ngspice for the same capacitance too")
    args = parser.parse_args(argv)
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        print("mim_hand: PDK_ROOT is not set", file=sys.stderr)
        return 1
    try:
        for corner in CAP_FILES:
            coefficients = combined(pdk_root, corner)
            print(f"model_{corner}_ff = {coefficients.farads(args.w, args.l) * 1e15:.3f}")
        reference = ngspice_set(pdk_root)
        print(f"ngspice_set_ff = {reference.farads(args.w, args.l) * 1e15:.3f}")
        if args.extracted:
            cell = args.cell or Path(args.extracted).stem
            extraction = extracted(args.extracted, cell, args.top)
            farads = extracted_farads(extraction, combined(pdk_root))
            print(f"extracted_units = {len(extraction.units)}")
            print(f"extracted_wiring_ff = {extraction.wiring * 1e15:.3f}")
            print(f"extracted_ff = {farads * 1e15:.3f}")
            if args.simulate:
                ports = subckt_ports(args.extracted, cell)
                print(f"simulated_ff = {simulated(pdk_root, args.extracted, cell, args.top, ports) * 1e15:.3f}")
    except (KitDataError, ValueError) as error:
        print(f"mim_hand: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
