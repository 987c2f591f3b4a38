#!/usr/bin/env python3
"""Hand estimate of the ratio error sigma of a pfet mirror from the kit's mismatch data."""

import argparse
import math
import os
import subprocess
import sys
import tempfile
import tomllib
from dataclasses import dataclass
from pathlib import Path

from gaumira.kit_models import (KitDataError, Source, binned, combined_card, combined_mismatch, included,
                                model_bins, nominal, number, parameters, pick_bin, read_text, slope_of,
                                statements)

DEVICE = "sky130_fd_pr__pfet_g5v0d10v5"
THERMAL_VOLTAGE = 0.025865
INTRINSIC_DENSITY = 1.45e10
STRONG_INVERSION_GM_OVER_ID = 7.0
CURRENT_TOLERANCE = 0.01
REFERENCE_CURRENT = 10e-6


@dataclass(frozen=True)
class Unit:
    w: float
    l: float
    fingers: int
    ratio: tuple[int, int]


@dataclass(frozen=True)
class Bias:
    gm_over_id: float
    overdrive: float
    vth: float
    vbs: float = 0.0


def read_unit(path):
    try:
        cell = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise KitDataError(f"{path}: {error}") from error
    if cell.get("device") != DEVICE.removeprefix("sky130_fd_pr__"):
        raise KitDataError(f"{path}: device is {cell.get('device')!r}, not pfet_g5v0d10v5")
    ratio = tuple(cell.get("ratio", ()))
    if len(ratio) != 2:
        raise KitDataError(f"{path}: ratio {list(ratio)} does not name two devices")
    return Unit(w=float(cell["w"]), l=float(cell["l"]), fingers=int(cell["fingers"]), ratio=ratio)


# threshold and oxide sensitivities of the drain current

def check_strong_inversion(gm_over_id):
    """voff and nfactor shape only the subthreshold term, and Vgsteff is taken as V_SG - V_T."""
    if not 0 < gm_over_id <= STRONG_INVERSION_GM_OVER_ID:
        raise ValueError(f"gm/Id of {gm_over_id:.3f} /V is not strong inversion "
                         f"(at most {STRONG_INVERSION_GM_OVER_ID} /V)")


def sensitivities(card, bias, unit, where):
    """d ln I / d |V_T| (negated) and d ln beta / d ln toxe of BSIM4 with mobmod 0.

    The effective field (Vgsteff + 2 V_T) / toxe holds V_T twice, so a threshold shift
    moves the current by more than gm/Id, and a thicker oxide gives back some mobility.
    bias.vbs is V_BS in the nfet's sense, negative for a reverse-biased body of either type.
    """
    if number(card.get("mobmod", "0"), "mobmod", where) != 0:
        raise KitDataError(f"{where}: mobmod is not 0")
    if number(card.get("ud", "0"), "ud", where) != 0:
        raise KitDataError(f"{where}: ud is not 0, and Coulomb scattering is not part of the hand calculation")
    oxide = binned(card, "toxe", unit, where)
    ua, ub = binned(card, "ua", unit, where), binned(card, "ub", unit, where)
    if bias.vbs:
        ua += binned(card, "uc", unit, where) * bias.vbs
    field = (bias.overdrive + 2 * bias.vth) / oxide
    degradation = 1 + ua * field + ub * field ** 2
    per_volt = (ua + 2 * ub * field) / (oxide * degradation)
    return bias.gm_over_id + 2 * per_volt, per_volt * (bias.overdrive + 2 * bias.vth) - 1


# the model set in libs.tech/ngspice

def surface_potential(ndep):
    return 0.4 + THERMAL_VOLTAGE * math.log(ndep / INTRINSIC_DENSITY)


def ngspice_set(pdk_root, unit):
    corners = Path(pdk_root) / "sky130A" / "libs.tech" / "ngspice" / "corners"
    corner_file = corners / "tt.spice"
    corner_text = read_text(corner_file)
    mismatch_file = included(corner_text, f"{DEVICE}__mismatch.corner.spice", corners, corner_file)
    device_file = included(corner_text, f"{DEVICE}__tt.corner.spice", corners, corner_file)
    model_file = included(read_text(device_file), f"{DEVICE}__tt.pm3.spice", device_file.parent, device_file)

    slopes = parameters(read_text(mismatch_file))
    bins = model_bins(statements(read_text(model_file)), f"{DEVICE}__model", model_file)
    name, card = pick_bin(bins, unit, model_file)
    where = f"{model_file} {name}"

    def slope(key):
        parameter = slope_of(card, key, DEVICE, where)
        if parameter not in slopes:
            raise KitDataError(f"{mismatch_file}: no {parameter}")
        return number(slopes[parameter], parameter, mismatch_file) / math.sqrt(unit.w * unit.l)

    # a thicker oxide raises |V_T| through K1ox = K1 toxe / toxm, with V_BS = 0
    oxide = slope("toxe")
    body = binned(card, "k1", unit, where) * math.sqrt(surface_potential(nominal(card.get("ndep"), "ndep", where)))
    sources = [Source("toxe", body * oxide, oxide), Source("vth0", slope("vth0"), 0.0)]
    return sources, card, where


# operating point

OP_DECK = """op point of one {device} unit at {current} A
.lib {library} tt
.temp 27
vdd s 0 5
{fingers}
iref d 0 {current}
.control
set num_threads=1
op
print v(s)-v(d)
print @m.x0.m{device}[gm] @m.x0.m{device}[id] @m.x0.m{device}[vth]
.endc
.end
"""


def op_deck(pdk_root, unit):
    library = Path(pdk_root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    read_text(library)
    fingers = "\n".join(f"x{index} d d s s {DEVICE} w={unit.w} l={unit.l} nf=1" for index in range(unit.fingers))
    return OP_DECK.format(device=DEVICE, library=library, fingers=fingers, current=REFERENCE_CURRENT)


def parse_op(log, device=DEVICE, voltage=("v(s)-v(d)", "vsg")):
    keys = {voltage[0]: voltage[1], f"@m.x0.m{device}[gm]": "gm", f"@m.x0.m{device}[id]": "id",
            f"@m.x0.m{device}[vth]": "vth"}
    found = {}
    for line in log.splitlines():
        name, _, value = line.partition(" = ")
        if name.strip() in keys:
            found[keys[name.strip()]] = number(value.strip(), name.strip(), "ngspice log")
    missing = sorted(set(keys.values()) - set(found))
    if missing:
        raise KitDataError(f"ngspice log has no {', '.join(missing)}")
    return found


def check_current(finger_current, fingers, current=REFERENCE_CURRENT):
    expected = current / fingers
    if abs(abs(finger_current) / expected - 1) > CURRENT_TOLERANCE:
        raise ValueError(f"a finger carries {finger_current:.4e} A, not {expected:.4e} A within "
                         f"{CURRENT_TOLERANCE:.0%}, so the operating point is not the bench's")


def bias_from(point, unit):
    check_current(point["id"], unit.fingers)
    gm_over_id = point["gm"] / abs(point["id"])
    check_strong_inversion(gm_over_id)
    vth = abs(point["vth"])
    return Bias(gm_over_id=gm_over_id, overdrive=point["vsg"] - vth, vth=vth)


def operating_point(pdk_root, unit):
    with tempfile.TemporaryDirectory() as folder:
        deck = Path(folder) / "op.sp"
        deck.write_text(op_deck(pdk_root, unit))
        result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=folder)
    if result.returncode != 0 or "error" in result.stdout.lower():
        raise KitDataError(f"ngspice failed on the operating point:\n{result.stdout}{result.stderr}")
    return parse_op(result.stdout)


# the estimate

def unit_sigmas(sources, beta_per_oxide, unit):
    """sigma(V_T) in V and sigma(beta)/beta of one unit, its fingers drawn apart."""
    vt = math.sqrt(sum(source.vt ** 2 for source in sources) / unit.fingers)
    beta = math.sqrt(sum((beta_per_oxide * source.oxide) ** 2 for source in sources) / unit.fingers)
    return vt, beta


def ratio_sigma_pct(sources, vt_gain, beta_per_oxide, unit):
    """sigma of 100 (I2 / (n I1) - 1), each device averaging its own fingers' draws."""
    finger = math.sqrt(sum((vt_gain * source.vt - beta_per_oxide * source.oxide) ** 2 for source in sources))
    first, second = (count * unit.fingers for count in unit.ratio)
    return 100 * finger * math.sqrt(1 / first + 1 / second)


def report(prefix, sources, card, where, bias, unit):
    vt_gain, beta_per_oxide = sensitivities(card, bias, unit, where)
    vt, beta = unit_sigmas(sources, beta_per_oxide, unit)
    return {
        f"{prefix}vt_gain_per_v": vt_gain,
        f"{prefix}sigma_vt_unit_mv": 1e3 * vt,
        f"{prefix}sigma_beta_unit_pct": 100 * beta,
        f"{prefix}ratio_error_sigma_gm_pct": ratio_sigma_pct(sources, bias.gm_over_id, -1.0, unit),
        f"{prefix}ratio_error_sigma_pct": ratio_sigma_pct(sources, vt_gain, beta_per_oxide, unit),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cell", default="cells/mirror_p1x20.toml")
    parser.add_argument("--pdk-root", default=os.environ.get("PDK_ROOT"))
    args = parser.parse_args(argv)
    if not args.pdk_root:
        parser.error("PDK_ROOT is not set and --pdk-root is not given")

    unit = read_unit(args.cell)
    point = operating_point(args.pdk_root, unit)
    bias = bias_from(point, unit)
    figures = {"vsg_v": point["vsg"], "vth_v": bias.vth, "gm_over_id_per_v": bias.gm_over_id}

    card, where = combined_card(args.pdk_root, unit, DEVICE)
    figures.update(report("", combined_mismatch(args.pdk_root, unit, DEVICE), card, where, bias, unit))
    sources, card, where = ngspice_set(args.pdk_root, unit)
    figures.update(report("ngspice_", sources, card, where, bias, unit))

    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (KitDataError, ValueError) as error:
        print(f"mirror_hand: {error}", file=sys.stderr)
        sys.exit(1)
