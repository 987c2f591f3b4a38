#!/usr/bin/env python3
"""Hand estimate of the input offset sigma of a diffpair from the kit's mismatch data."""

import argparse
import math
import os
import subprocess
import sys
import tempfile
import tomllib
from dataclasses import dataclass
from pathlib import Path

from benches.mirror_hand import Bias, Unit, check_current, parse_op, sensitivities
from gaumira.kit_models import KitDataError, combined_card, combined_mismatch, read_text

DEVICES = ("nfet_g5v0d10v5", "pfet_g5v0d10v5")
SIDE_CURRENT = 10e-6
COMMON_MODE = 2.5
SUPPLY = 5.0


@dataclass(frozen=True)
class Pair:
    device: str
    unit: Unit

    @property
    def nfet(self):
        return self.device.startswith("sky130_fd_pr__nfet")

    @property
    def side_fingers(self):
        return self.unit.ratio[0] * self.unit.fingers


def read_pair(path):
    try:
        cell = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise KitDataError(f"{path}: {error}") from error
    if cell.get("primitive") != "diffpair":
        raise KitDataError(f"{path}: primitive is {cell.get('primitive')!r}, not diffpair")
    if cell.get("device") not in DEVICES:
        raise KitDataError(f"{path}: device is {cell.get('device')!r}, not one of {', '.join(DEVICES)}")
    ratio = tuple(cell.get("ratio", ()))
    if len(ratio) != 2 or ratio[0] != ratio[1] or not isinstance(ratio[0], int) or ratio[0] < 1:
        raise KitDataError(f"{path}: ratio {list(ratio)} is not two equal counts")
    try:
        unit = Unit(w=float(cell["w"]), l=float(cell["l"]), fingers=int(cell["fingers"]), ratio=ratio)
    except (KeyError, TypeError, ValueError) as error:
        raise KitDataError(f"{path}: w, l or fingers is missing or not a number ({error})") from None
    return Pair(device="sky130_fd_pr__" + cell["device"], unit=unit)


# operating point of one side, biased as in the bench

OP_DECK = """op point of one side of a {device} pair at {current} A
.lib {library} tt
.temp 27
vdd vdd 0 {supply}
vcm cm 0 {common}
{fingers}
{tail}
.control
set num_threads=1
op
print v(s)
print @m.x0.m{device}[gm] @m.x0.m{device}[id] @m.x0.m{device}[vth]
.endc
.end
"""


def op_deck(pdk_root, pair):
    library = Path(pdk_root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    read_text(library)
    body = "0" if pair.nfet else "vdd"
    fingers = "\n".join(f"x{index} cm cm s {body} {pair.device} w={pair.unit.w} l={pair.unit.l} nf=1"
                        for index in range(pair.side_fingers))
    tail = f"itail s 0 {SIDE_CURRENT}" if pair.nfet else f"itail vdd s {SIDE_CURRENT}"
    return OP_DECK.format(device=pair.device, library=library, supply=SUPPLY, common=COMMON_MODE,
                          fingers=fingers, tail=tail, current=SIDE_CURRENT)


def bias_from(point, pair):
    """Gate and body voltages in the nfet's sense, so V_BS is negative for either type."""
    check_current(point["id"], pair.side_fingers, SIDE_CURRENT)
    if pair.nfet:
        gate, body = COMMON_MODE - point["vs"], -point["vs"]
    else:
        gate, body = point["vs"] - COMMON_MODE, point["vs"] - SUPPLY
    vth = abs(point["vth"])
    if gate <= vth:
        raise ValueError(f"V_GS of {gate:.3f} V is not above V_T of {vth:.3f} V, "
                         "so V_GS - V_T does not stand in for Vgsteff")
    return Bias(gm_over_id=point["gm"] / abs(point["id"]), overdrive=gate - vth, vth=vth, vbs=body)


def operating_point(pdk_root, pair):
    with tempfile.TemporaryDirectory() as folder:
        deck = Path(folder) / "op.sp"
        deck.write_text(op_deck(pdk_root, pair))
        result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=folder)
    if result.returncode != 0 or "error" in result.stdout.lower():
        raise KitDataError(f"ngspice failed on the operating point:\n{result.stdout}{result.stderr}")
    return parse_op(result.stdout, pair.device, ("v(s)", "vs"))


# the estimate

def offset_sigma_mv(sources, vt_gain, beta_per_oxide, gm_over_id, side_fingers):
    """sigma of V(G1) - V(G2) in mV, each device averaging the draws of its own fingers."""
    finger = math.sqrt(sum((vt_gain * source.vt - beta_per_oxide * source.oxide) ** 2 for source in sources))
    return 1e3 * finger * math.sqrt(2 / side_fingers) / gm_over_id


def estimate(pdk_root, pair):
    point = operating_point(pdk_root, pair)
    bias = bias_from(point, pair)
    sources = combined_mismatch(pdk_root, pair.unit, pair.device)
    card, where = combined_card(pdk_root, pair.unit, pair.device)
    vt_gain, beta_per_oxide = sensitivities(card, bias, pair.unit, where)
    device_vt = math.sqrt(sum(source.vt ** 2 for source in sources) / pair.side_fingers)
    return {
        "vgs_v": bias.overdrive + bias.vth,
        "vth_v": bias.vth,
        "vbs_v": bias.vbs,
        "gm_over_id_per_v": bias.gm_over_id,
        "vt_gain_per_v": vt_gain,
        "sigma_vt_finger_mv": 1e3 * math.sqrt(sum(source.vt ** 2 for source in sources)),
        "sigma_vt_device_mv": 1e3 * device_vt,
        "offset_sigma_gm_mv": 1e3 * math.sqrt(2) * device_vt,
        "offset_sigma_mv": offset_sigma_mv(sources, vt_gain, beta_per_oxide, bias.gm_over_id, pair.side_fingers),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cells", nargs="*",
                        default=["cells/diffpair_n2x2_abba.toml", "cells/diffpair_p3x3_abba.toml"])
    parser.add_argument("--pdk-root", default=os.environ.get("PDK_ROOT"))
    args = parser.parse_args(argv)
    if not args.pdk_root:
        parser.error("PDK_ROOT is not set and --pdk-root is not given")

    for path in args.cells:
        figures = estimate(args.pdk_root, read_pair(path))
        for name, value in figures.items():
            print(f"{Path(path).stem}.{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (KitDataError, ValueError) as error:
        print(f"diffpair_hand: {error}", file=sys.stderr)
        sys.exit(1)
