#!/usr/bin/env python3
"""Sizes of the stimulator output stage, from the sizing equations and the characterisation table.

Run from the project root: .venv/bin/python blocks/stimulator/sizing.py [-o blocks/stimulator/sizes.toml]
It writes the sizes that the schematic reads and prints every budget. --check exits non-zero when a
budget fails.
"""

import argparse
import math
import os
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from benches.mim_hand import combined  # noqa: E402
from blocks.stimulator.characterisation import load  # noqa: E402

PFET, NFET, MIM = "pfet_g5v0d10v5", "nfet_g5v0d10v5", "cap_mim_m3_1"
CORNERS = ("tt", "ss_cold", "ff_hot")
TABLE = ROOT / "blocks" / "stimulator" / "characterisation.toml"
SIZES = ROOT / "blocks" / "stimulator" / "sizes.toml"

# operating point
N = 20
FULL_SCALE = 10e-6
# I_DAC of the codes that the budgets visit, as the characterisation points carry them
CODE_CURRENTS = {1: 0.32e-6, 3: 0.97e-6, 5: 1.6e-6, 8: 2.6e-6, 31: 10e-6}
CODES = tuple(CODE_CURRENTS)
IBIAS = 5e-6
I0 = 0.5e-6
BIAS_SHARE = 0.25
VDD = 5.0
MID_SWING = 2.5
R_LOAD = 10e3
PHASE = 100e-6
# OUT at the start of a cathodic phase, from the headroom table
PHASE_START_OUT = 2.0

# limits of the budgets
LOOP_GAIN_DB = 60.0
ZM_OHM = 40e6
ROUT_OHM = 100e6
SUBSTRATE_SHARE = 0.1
ROUT_LIMIT_OHM = 20e6
ACCURACY_3SIGMA = 1.2
ACCURACY_LIMIT = 2.0
CHARGE_SHARE = 0.0025
FU_MIN = 50e3
ZERO_SHARE = 1 / 3
CLAMP_MARGIN = 0.05

# V_SD of M2 while OUT sits near VSS under the clamp
CLAMP_VSD = 4.6

# bias voltages at the operating point (V), from the op bench at tt
NODE_A = 0.29
NODE_M3M = 1.9
NODE_B = 3.38
NODE_Z4O = 4.6

# junction capacitance on D1 (F per um of drain width), a coarse figure for the drain strips of
# M1 and the upper M3 that the table does not carry
DRAIN_CAP_PER_UM = 1.5e-15


@dataclass(frozen=True)
class Unit:
    device: str
    w: float
    l: float
    fingers: int = 2

    @property
    def width(self):
        return self.w * self.fingers

    def cell(self, ratio, pattern="interdigitated", **extra):
        table = {"primitive": "mirror", "device": self.device, "w": self.w, "l": self.l,
                 "fingers": self.fingers, "ratio": list(ratio), "pattern": pattern}
        table.update(extra)
        return table


# unit devices: the choices that the budgets below hold
MIRROR = Unit(PFET, 10.0, 16.0)
M3 = Unit(NFET, 10.0, 2.0)
M5 = Unit(NFET, 24.0, 16.0, 4)
REPLICA = Unit(NFET, 4.0, 2.0)
M4 = Unit(PFET, 8.0, 20.0)
CASCODE = Unit(PFET, 4.0, 2.0)
IBIAS_UNIT = Unit(NFET, 4.0, 16.0)
PFET_BIAS = Unit(PFET, 2.0, 8.0)
PAIR_N = Unit(NFET, 2.0, 2.0)
PAIR_P = Unit(PFET, 2.0, 2.0)
FOLD = Unit(NFET, 1.0, 1.0)
FOLD_P = Unit(PFET, 1.0, 1.0)
OTA_SHARE = 1 / 16
OTA_FLOOR = 0.05e-6
CC_SHARE = 0.3
CB_SHARE = 0.25
MIM_UNIT_MAX = 25.0

# switches and logic of the H-bridge, held by the bridge bench (under 25 mV at 200 uA, every corner)
BRIDGE = {
    "switch_l": 0.5,
    "tg_n_w": 15.0,
    "tg_n_fingers": 2,
    "tg_p_w": 18.0,
    "tg_p_fingers": 5,
    "return_w": 12.0,
    "return_fingers": 2,
    "dump_w": 12.0,
    "dump_fingers": 2,
    "logic_l": 0.5,
    "logic_n_w": 1.0,
    "logic_p_w": 2.0,
    "driver_n_w": 4.0,
    "driver_p_w": 8.0,
    "delay_stages": 48,
}


def code_current(code):
    return CODE_CURRENTS[code]


def bias_current(current):
    return round(BIAS_SHARE * current + I0, 12)


class Characterisation:
    """Lookups by unit, current and V_DS, with the table's per-finger keys."""

    def __init__(self, path=TABLE):
        self.table = load(path)

    def at(self, unit, current, vds, corner="tt"):
        return self.table.lookup(unit.device, unit.width, unit.l, current, vds, corner)


@dataclass
class Budget:
    name: str
    value: float
    limit: float
    sense: str
    unit: str
    note: str = ""

    @property
    def holds(self):
        if not math.isfinite(self.value):
            return False
        return self.value >= self.limit if self.sense == "min" else self.value <= self.limit

    def line(self):
        word = ">=" if self.sense == "min" else "<="
        state = "holds" if self.holds else "FAILS"
        return f"{self.name:28s} {self.value:12.4g} {self.unit:6s} {word} {self.limit:<10.4g} {state} {self.note}"


@dataclass
class Design:
    """Everything sizing derives: cell tables and the figures that the budgets read."""
    cells: dict = field(default_factory=dict)
    figures: dict = field(default_factory=dict)
    budgets: list = field(default_factory=list)


def mim_side(farads, coefficients, limit=MIM_UNIT_MAX):
    """Units and the side of a square unit that together make at least the given capacitance."""
    count = 1
    while True:
        low, high = 1.0, limit
        if coefficients.farads(high, high) * count >= farads:
            for _ in range(60):
                middle = (low + high) / 2
                if coefficients.farads(middle, middle) * count >= farads:
                    high = middle
                else:
                    low = middle
            return count, math.ceil(high * 200) / 200
        count += 1


def d1_capacitance(char):
    pair_n = char.at(PAIR_N, 0.3e-6, 1.0)["cgg"]
    pair_p = char.at(PAIR_P, 0.3e-6, 1.0)["cgg"]
    drains = DRAIN_CAP_PER_UM * (MIRROR.width + M3.width)
    return pair_n + 2 * pair_p + drains


def size(char, coefficients):
    design = Design()
    cells, figures = design.cells, design.figures
    unit_current = FULL_SCALE
    mcg_current = bias_current(FULL_SCALE)

    # M1 and M2, the M3 stack
    cells["m12"] = MIRROR.cell([1, N], "centroid2d", rows=7, ring="ntap")
    cells["m3_upper"] = M3.cell([1])
    cells["m3_lower"] = M3.cell([1])

    # M5: the input branch in units so that I_b is one unit
    input_units = round(1 / BIAS_SHARE)
    sink_units = round((1 + BIAS_SHARE) / BIAS_SHARE)
    cells["m5"] = M5.cell([input_units, sink_units, 1], ring="ptap")

    # MCG at the replica's current density at full scale, so node A sits at the input branch's drain
    replica_density = FULL_SCALE / input_units
    mcg_w = round(REPLICA.w * mcg_current / replica_density / 0.005) * 0.005
    cells["mcg"] = Unit(NFET, mcg_w, REPLICA.l).cell([1])
    cells["mcg_replica"] = REPLICA.cell([input_units])
    cells["mcg_bias"] = Unit(NFET, mcg_w, REPLICA.l).cell([1])
    figures["mcg_w"] = mcg_w

    # M4 and its cascodes
    cells["m4"] = M4.cell([1, 1])
    cells["m4_cascode_diode"] = CASCODE.cell([1])
    cells["m4_cascode"] = CASCODE.cell([1])

    # IBIAS copies of I_0 and the bias lines
    ibias_units = round(IBIAS / I0)
    cells["ibias"] = IBIAS_UNIT.cell([ibias_units, 1, 1, 1, 1])
    cells["p0"] = PFET_BIAS.cell([1, 1, 1])
    cells["vcg_diode"] = Unit(NFET, 1.0, 2.0).cell([1])
    cells["vcg_foot"] = Unit(NFET, 0.5, 16.0).cell([1])
    cells["vc4_diode"] = Unit(PFET, 2.0, 2.0).cell([1])
    cells["vc4_foot"] = Unit(PFET, 0.5, 16.0).cell([1])
    cells["vcl_diode"] = Unit(NFET, 4.0, 1.0).cell([1])

    # OTA: tails a share of I_DAC above a floor from IBIAS
    tail_w = round(M5.width * OTA_SHARE * input_units / 2 / 0.005) * 0.005
    floor_ratio = OTA_FLOOR / I0
    floor_w = max(0.42, round(IBIAS_UNIT.width * floor_ratio / 0.005) * 0.005)
    floor_l = round(IBIAS_UNIT.l * floor_w / (IBIAS_UNIT.width * floor_ratio) / 0.005) * 0.005
    cells["ota_n"] = PAIR_N.cell([1, 1], "abba") | {"primitive": "diffpair"}
    cells["ota_p"] = PAIR_P.cell([1, 1], "abba") | {"primitive": "diffpair"}
    cells["ota_tail"] = Unit(NFET, tail_w, M5.l).cell([1])
    cells["ota_ref"] = Unit(NFET, tail_w, M5.l).cell([1])
    cells["ota_floor"] = Unit(NFET, floor_w, floor_l, 1).cell([1])
    cells["ota_ptail"] = Unit(PFET, 1.0, 8.0).cell([1, 1, 2])
    for name in ("ota_fold1", "ota_fold2", "ota_sink", "clamp_sink"):
        cells[name] = FOLD.cell([1, 1])
    cells["ota_up"] = FOLD_P.cell([1, 1])
    cells["ota_down"] = FOLD_P.cell([1, 1])
    cells["clamp"] = PAIR_P.cell([1, 1], "abba") | {"primitive": "diffpair"}
    figures["ota_tail_a"] = OTA_SHARE * FULL_SCALE
    figures["ota_floor_a"] = OTA_FLOOR

    # Cc: half of what the phase-start charge allows
    c_d1 = d1_capacitance(char)
    clamp_low = min(char.at(Unit(NFET, 4.0, 1.0), I0, 0.8, corner)["vgs"] for corner in CORNERS)
    swing = PHASE_START_OUT - clamp_low
    charge_limit = CHARGE_SHARE * N * FULL_SCALE * PHASE
    cc_max = charge_limit / (N * swing) - c_d1
    cc_units, cc_side = mim_side(CC_SHARE * cc_max, coefficients)
    cc = cc_units * coefficients.farads(cc_side, cc_side)
    cells["cc"] = {"primitive": "mim_array", "device": MIM, "w": cc_side, "l": cc_side,
                   "ratio": [cc_units], "pattern": "centroid2d"}
    figures.update(c_d1=c_d1, cc=cc, clamp_low=clamp_low, swing=swing, charge_limit=charge_limit)

    # CB: f_u at a quarter of the load zero
    mirror = char.at(MIRROR, unit_current, MID_SWING)
    gates = (N + 1) * mirror["cgg"]
    zero = 1 / (2 * math.pi * N * R_LOAD * (c_d1 + cc))
    wanted = mirror["gm"] / (2 * math.pi * CB_SHARE * zero)
    cb_units, cb_side = mim_side(max(wanted - gates, 0.1e-12), coefficients)
    cb = cb_units * coefficients.farads(cb_side, cb_side)
    cells["cb"] = {"primitive": "mim_array", "device": MIM, "w": cb_side, "l": cb_side,
                   "ratio": [cb_units], "pattern": "centroid2d"}
    figures.update(gates=gates, cb=cb, zero=zero)

    cells["men"] = Unit(PFET, 2.0, 0.5).cell([1])
    return design


def loop(char, design, corner="tt"):
    """G_m2, Z_m, LG and R_out at mid-swing and full scale."""
    figures = {}
    branch = bias_current(FULL_SCALE)
    mcg_unit = Unit(NFET, design.figures["mcg_w"], REPLICA.l)
    mirror = char.at(MIRROR, FULL_SCALE, MID_SWING, corner)
    m4 = char.at(M4, branch, VDD - NODE_Z4O, corner)
    cascode = char.at(CASCODE, branch, NODE_Z4O - NODE_B, corner)
    mcg = char.at(mcg_unit, branch, NODE_B - NODE_A, corner)
    sink = char.at(M5, round(FULL_SCALE / 4, 12), NODE_A, corner)
    upper = char.at(M3, FULL_SCALE, MID_SWING - NODE_M3M, corner)

    r_m4 = (cascode["gm"] + cascode["gds"]) / (cascode["gds"] * m4["gds"])
    r_node_a = 1 / (5 * sink["gds"])
    r_mcg = (mcg["gm"] + mcg["gds"]) * r_node_a / mcg["gds"]
    zm = 1 / (1 / r_m4 + 1 / r_mcg + mcg["gsub"])
    gm2 = N * mirror["gm"]
    gain = gm2 * zm / N
    ro2 = 1 / (N * mirror["gds"])
    substrate = N * upper["gsub"]
    rout = 1 / (1 / (ro2 * (1 + gain)) + substrate)
    figures.update(gm2=gm2, zm=zm, loop_gain_db=20 * math.log10(gain), ro2=ro2, substrate_s=substrate,
                   rout=rout, gm1=mirror["gm"])
    return figures


def accuracy_sigma(char, design, code=31, corner="tt"):
    """Relative sigma of I_stim in %, term by term, at mid-swing."""
    current = code_current(code)
    branch = bias_current(current)
    mcg_unit = Unit(NFET, design.figures["mcg_w"], REPLICA.l)
    mirror = char.at(MIRROR, current, MID_SWING, corner)
    m5 = char.at(M5, round(current / 4, 12), NODE_A, corner)
    m4 = char.at(M4, branch, VDD - NODE_Z4O, corner)
    i0 = char.at(IBIAS_UNIT, I0, NODE_A, corner)
    mcg = char.at(mcg_unit, branch, NODE_B - NODE_A, corner)

    # sigma_pct is that of a pair, one unit against one
    unit = {"m5": m5["sigma_pct"] / math.sqrt(2)}
    terms = {
        "m1_m2": mirror["sigma_pct"] * math.sqrt((1 + 1 / N) / 2),
        "m5": unit["m5"] * math.sqrt(1.25 ** 2 / 5 + 0.25 ** 2 + 1 / 4),
        "m4": m4["sigma_pct"] * branch / current,
        "i0": i0["sigma_pct"] * I0 / current,
        # a V_GS mismatch of MCG and its replica moves the sink's drain against the input's
        "mcg": 1.25 * mcg["sigma_pct"] / 100 / mcg["gm_over_id"] * m5["gds"] / (current / 4) * 100,
    }
    total = math.sqrt(sum(value ** 2 for value in terms.values()))
    return total, terms


def clamp_error(char, code, corner="tt"):
    """Systematic error in % while OUT sits at VSS and D1 at the clamp level."""
    current = code_current(code)
    clamp = char.at(Unit(NFET, 4.0, 1.0), I0, 0.8, corner)["vgs"]
    mirror = char.at(MIRROR, current, CLAMP_VSD, corner)
    return 100 * mirror["gds"] * clamp / current, clamp


def d1_floor(char, code, corner="tt"):
    """Lowest D1 that the M3 stack holds: node A plus the lower device's saturation voltage."""
    current = code_current(code)
    lower = char.at(M3, current, NODE_M3M - NODE_A, corner)
    saturation = 2 / lower["gm_over_id"] + 0.05
    return NODE_A + saturation


def budgets(char, design):
    figures = design.figures
    result = []
    for corner in CORNERS:
        figures[corner] = loop(char, design, corner)
    tt = figures["tt"]
    result.append(Budget("loop_gain", tt["loop_gain_db"], LOOP_GAIN_DB, "min", "dB", "G_m2 Z_m / n, tt"))
    result.append(Budget("transimpedance", min(figures[c]["zm"] for c in CORNERS) / 1e6, ZM_OHM / 1e6, "min",
                         "Mohm", "Z_m, worst corner"))
    result.append(Budget("output_resistance", min(figures[c]["rout"] for c in CORNERS) / 1e6, ROUT_OHM / 1e6,
                         "min", "Mohm", "substrate term counted, worst corner"))
    result.append(Budget("substrate_share", max(figures[c]["substrate_s"] for c in CORNERS) * ROUT_LIMIT_OHM,
                         SUBSTRATE_SHARE, "max", "", "n dI_sub/dV_OUT against 1 / 20 Mohm"))

    sigma, terms = accuracy_sigma(char, design)
    figures["sigma_terms"] = terms
    result.append(Budget("accuracy_3sigma", 3 * sigma, ACCURACY_3SIGMA, "max", "%", "code 31, mid-swing"))

    charge = N * (figures["c_d1"] + figures["cc"]) * figures["swing"]
    result.append(Budget("phase_start_charge", 100 * charge / (N * FULL_SCALE * PHASE), 100 * CHARGE_SHARE, "max",
                         "% Q1", "20 (C_D1 + Cc) dV"))

    fu = tt["gm1"] / (2 * math.pi * (figures["gates"] + figures["cb"]))
    figures["fu"] = fu
    result.append(Budget("unity_gain_low", fu / 1e3, FU_MIN / 1e3, "min", "kHz", "global f_u, code 31"))
    result.append(Budget("unity_gain_high", fu / 1e3, ZERO_SHARE * figures["zero"] / 1e3, "max", "kHz",
                         "a third of the load zero"))

    low = code_current(1)
    tail_low = figures["ota_tail_a"] * low / FULL_SCALE + figures["ota_floor_a"]
    tail_high = figures["ota_tail_a"] + figures["ota_floor_a"]
    result.append(Budget("ota_bias_tracking", tail_high / tail_low, 5.0, "min", "",
                         "OTA tail at code 31 against code 1"))

    worst = math.inf
    for corner in CORNERS:
        for code in CODES:
            _, clamp = clamp_error(char, code, corner)
            worst = min(worst, clamp - d1_floor(char, code, corner))
    result.append(Budget("clamp_above_floor", worst, CLAMP_MARGIN, "min", "V", "every corner and code"))

    worst_total = 0.0
    for code in CODES:
        error = max(clamp_error(char, code, corner)[0] for corner in CORNERS)
        total = error + 3 * accuracy_sigma(char, design, code)[0]
        figures[f"clamp_error_code{code}"] = error
        figures[f"accuracy_code{code}"] = total
        worst_total = max(worst_total, total)
    result.append(Budget("accuracy_low_codes", worst_total, ACCURACY_LIMIT, "max", "%",
                         "clamp V_SD term plus 3 sigma, codes 1 to 31"))
    design.budgets = result
    return result


def toml_value(value):
    if isinstance(value, str):
        return f'"{value}"'
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    if isinstance(value, float):
        return repr(round(value, 6))
    return str(value)


def sizes_text(design, bridge):
    lines = ["# generated by blocks/stimulator/sizing.py from blocks/stimulator/characterisation.toml, do not edit",
             "# rerun: .venv/bin/python blocks/stimulator/sizing.py", ""]
    lines.append("[bridge]")
    lines += [f"{key} = {toml_value(value)}" for key, value in bridge.items()]
    for name, table in design.cells.items():
        lines += ["", f"[cell.{name}]"]
        lines += [f"{key} = {toml_value(value)}" for key, value in table.items()]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="sizing.py", description="size the stimulator output stage")
    parser.add_argument("-o", "--output", type=Path, default=SIZES)
    parser.add_argument("--table", type=Path, default=TABLE)
    parser.add_argument("--check", action="store_true", help="exit non-zero when a budget fails")
    args = parser.parse_args(argv)
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        parser.error("PDK_ROOT is not set")

    char = Characterisation(args.table)
    design = size(char, combined(pdk_root))
    results = budgets(char, design)
    args.output.write_text(sizes_text(design, BRIDGE))
    for budget in results:
        print(budget.line())
    failed = [budget.name for budget in results if not budget.holds]
    if args.check and failed:
        print(f"sizing: {len(failed)} budget(s) fail: {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
