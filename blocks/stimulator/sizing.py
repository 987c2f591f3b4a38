#!/usr/bin/env python3
"""Sizes of the stimulator output stage, from the sizing equations and the characterisation table.

Run from the project root: .venv/bin/python blocks/stimulator/sizing.py [-o blocks/stimulator/sizes.toml]
It writes the sizes that the schematic reads and prints every budget. --check exits non-zero when a
budget fails.
"""

import argparse
import functools
import math
import os
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from gaumira.kit_models import combined  # noqa: E402
from blocks.stimulator.characterisation import CORNERS, TableError, load  # noqa: E402

PFET, NFET, MIM = "pfet_g5v0d10v5", "nfet_g5v0d10v5", "cap_mim_m3_1"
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
INNER_MARGIN_DEG = 50.0

# V_SD of M2 while OUT sits near VSS under the clamp
CLAMP_VSD = 4.6

# drain voltages (V) of the mismatch points, which alone carry sigma_pct; sigma moves little with V_DS
POINT_A = 0.29
POINT_M3M = 1.9
M4_POINT_VDS = 0.4
MCG_POINT_VDS = 3.09

# node solve
SATURATION_MARGIN = 0.05
COMPLIANCE_TARGET = 0.25
COMPLIANCE_ERROR = 0.01
# um of poly from MEN's diffusion to its gate contact, past the shield check's 3 um
MEN_GATE_REACH = 3.5
# V_DS searched for the triode feet of the bias stacks, within their sweeps
VC4_FOOT_RANGE = (0.25, 1.2)
VCG_FOOT_RANGE = (0.05, 0.6)
VSD_RANGE = (0.1, 2.5)
CASCODE_VDS_LOW = 0.02
CASCODE_VGS_LOW = 0.5
CASCODE_VSB_HIGH = 0.8
M4_VDS_LOW = 0.05
SOLVE_STEPS = 60
SOLVE_TOLERANCE = 1e-6
# the M4 cascodes sit in nwells of their own with the body on the source (Z4O, Z4)
CASCODE_BODY_AT_SOURCE = True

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
CLAMP_DIODE = Unit(NFET, 4.0, 1.0)
CLAMP_POINT_VDS = 0.8
OTA_SHARE = 1 / 32
OTA_FLOOR = 0.025e-6
CC_SHARE = 0.4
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
    "slow_pull_w": 0.42,
    "slow_pull_l": 10.0,
    "delay_stages": 48,
}


def code_current(code):
    return CODE_CURRENTS[code]


def bias_current(current):
    return round(BIAS_SHARE * current + I0, 12)


class SizingError(Exception):
    pass


class Characterisation:
    """Lookups by unit, current, V_DS and V_SB, with the table's per-finger keys.

    at() interpolates a sweep of the unit where one holds the current, and point() takes an
    exact point, which alone carries sigma_pct.
    """

    def __init__(self, path=TABLE):
        self.table = load(path)

    @property
    def corners(self):
        return CORNERS

    def at(self, unit, current, vds, corner="tt", vsb=0.0):
        return self.table.at(unit.device, unit.width, unit.l, current, vds, corner, vsb=vsb)

    def point(self, unit, current, vds, corner="tt"):
        return self.table.lookup(unit.device, unit.width, unit.l, current, vds, corner)


@dataclass
class Budget:
    name: str
    value: float
    limit: float
    sense: str
    unit: str
    note: str = ""
    corners: dict = field(default_factory=dict)

    @property
    def holds(self):
        if not math.isfinite(self.value):
            return False
        return self.value >= self.limit if self.sense == "min" else self.value <= self.limit

    @property
    def corner(self):
        """The corner that gives the budget's value, the first of equals in the table's order."""
        return next((name for name, value in self.corners.items() if value == self.value), "")

    def line(self):
        word = ">=" if self.sense == "min" else "<="
        state = "holds" if self.holds else "FAILS"
        where = f"{self.corner:8s}" if self.corners else " " * 8
        return (f"{self.name:28s} {self.value:12.4g} {self.unit:6s} {word} {self.limit:<10.4g} {state:5s} "
                f"{where} {self.note}")


def worst(name, values, limit, sense, unit, note=""):
    """A budget over corners, whose value is the least (min) or greatest (max) of them."""
    if not values:
        raise SizingError(f"{name}: no corner to judge")
    pick = min if sense == "min" else max
    value = pick(values.values())
    if not all(math.isfinite(number) for number in values.values()):
        value = math.nan
    return Budget(name, value, limit, sense, unit, note, dict(values))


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
    pair_n = char.point(PAIR_N, 0.3e-6, 1.0)["cgg"]
    pair_p = char.point(PAIR_P, 0.3e-6, 1.0)["cgg"]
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
    cells["vc4_foot"] = Unit(PFET, 0.5, 8.0, 1).cell([1])
    cells["vcl_diode"] = CLAMP_DIODE.cell([1])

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
    figures["ota_side_a"] = round((OTA_SHARE * FULL_SCALE + OTA_FLOOR) / 2, 12)

    # Cc: half of what the phase-start charge allows
    c_d1 = d1_capacitance(char)
    clamp_low = min(char.point(CLAMP_DIODE, I0, CLAMP_POINT_VDS, corner)["vgs"] for corner in char.corners)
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

    # gate taken out on poly past the reach of the shield check, away from node B
    cells["men"] = Unit(PFET, 2.0, 0.5).cell([1]) | {"gate_reach": MEN_GATE_REACH}
    return design


def cell_unit(design, name):
    """One unit of a cell as the table keys it: all fingers of one ratio entry."""
    table = design.cells[name]
    return Unit(table["device"], table["w"], table["l"], table.get("fingers", 1))


def _fixed(function, start, what):
    value = start
    for _ in range(SOLVE_STEPS):
        following = function(value)
        if abs(following - value) < SOLVE_TOLERANCE:
            return following
        value = following
    raise SizingError(f"{what}: no fixed point within {SOLVE_STEPS} steps")


def _root(function, low, high, what):
    """Bisection on a change of sign between low and high."""
    at_low, at_high = function(low), function(high)
    if at_low == 0:
        return low
    if (at_low > 0) == (at_high > 0):
        raise SizingError(f"{what}: no solution between {low:g} and {high:g} V")
    for _ in range(SOLVE_STEPS):
        middle = (low + high) / 2
        if (function(middle) > 0) == (at_low > 0):
            low = middle
        else:
            high = middle
    return (low + high) / 2


def diode_vgs(char, unit, current, corner, vsb=0.0):
    """V_GS of a diode-connected device, where V_DS equals V_GS."""
    return _fixed(lambda vgs: char.at(unit, current, vgs, corner, vsb=vsb)["vgs"], 1.0,
                  f"{unit.device} {unit.width:g}/{unit.l:g} diode at {corner}")


@functools.lru_cache(maxsize=1024)
def bias_stack(char, diode, foot, current, corner, span):
    """Gate voltage above the rail and the foot's V_DS of a diode over a triode foot that shares its gate.

    The foot's V_GS is its own V_DS plus the diode's V_GS, and the diode's body sits on the rail.
    """
    def excess(vds):
        return char.at(foot, current, vds, corner)["vgs"] - vds - diode_vgs(char, diode, current, corner, vds)

    vds = _root(excess, *span, f"bias stack of {diode.width:g}/{diode.l:g} at {corner}")
    return vds + diode_vgs(char, diode, current, corner, vds), vds


def node_a(char, design, corner, out=MID_SWING, code=31):
    """V_CG, node B from M1, and node A under MCG."""
    current, branch = code_current(code), bias_current(code_current(code))
    mcg = cell_unit(design, "mcg")
    vcg, vcg_foot = bias_stack(char, cell_unit(design, "vcg_diode"), cell_unit(design, "vcg_foot"), I0, corner,
                               VCG_FOOT_RANGE)
    b = VDD - char.at(MIRROR, current, VDD - out, corner)["vgs"]
    a = _fixed(lambda a: vcg - char.at(mcg, branch, b - a, corner, vsb=a)["vgs"], 0.3, f"node A at {corner}")
    return {"VCG": vcg, "XB": vcg_foot, "B": b, "A": a}


def nodes(char, design, corner, out=MID_SWING, code=31):
    """Node voltages with D1 at OUT, from the table's V_GS at each device's own V_DS and V_SB."""
    current, branch = code_current(code), bias_current(code_current(code))
    m4, cascode = cell_unit(design, "m4"), cell_unit(design, "m4_cascode")
    cascode_diode, m3 = cell_unit(design, "m4_cascode_diode"), cell_unit(design, "m3_upper")
    result = {"D1": out}

    # bias stacks
    vc4_gate, vc4_foot = bias_stack(char, cell_unit(design, "vc4_diode"), cell_unit(design, "vc4_foot"), I0, corner,
                                     VC4_FOOT_RANGE)
    result.update(VC4=VDD - vc4_gate, XP=VDD - vc4_foot)
    result.update(node_a(char, design, corner, out, code))

    # M3 stack
    result["M3M"] = _fixed(lambda m: result["VC4"] - char.at(m3, current, out - m, corner, vsb=m)["vgs"], 1.4,
                           f"node M3M at {corner}")
    result["G3"] = result["A"] + char.at(m3, current, result["M3M"] - result["A"], corner,
                                         vsb=result["A"])["vgs"]

    # M4, its diode side and its cascodes
    def cascode_body(source):
        return 0.0 if CASCODE_BODY_AT_SOURCE else VDD - source

    # a cascode deeper in triode than its sweep is held at the sweep's first V_DS, so its margin is an upper bound
    def y4_at(z4):
        return VDD - char.at(m4, branch, VDD - z4, corner)["vgs"]

    def diode_side(z4):
        vds = max(z4 - y4_at(z4), CASCODE_VDS_LOW)
        return result["VC4"] + char.at(cascode_diode, branch, vds, corner, vsb=cascode_body(z4))["vgs"] - z4

    def output_side(z4o):
        vds = max(z4o - result["B"], CASCODE_VDS_LOW)
        return result["VC4"] + char.at(cascode, branch, vds, corner, vsb=cascode_body(z4o))["vgs"] - z4o

    # the search starts where a body on VDD is still within the cascode sweep
    top = VDD - M4_VDS_LOW
    floor = -math.inf if CASCODE_BODY_AT_SOURCE else VDD - CASCODE_VSB_HIGH
    result["Z4"] = _root(diode_side, max(result["VC4"] + CASCODE_VGS_LOW, floor), top, f"node Z4 at {corner}")
    result["Y4"] = y4_at(result["Z4"])
    low = max(result["B"] + CASCODE_VDS_LOW, floor)
    result["Z4O"] = low if output_side(low) <= 0 else _root(output_side, low, top, f"node Z4O at {corner}")
    return result


def regions(char, design, voltages, corner, code=31):
    """V_DS, V_DSsat and their margin of every device that must stay saturated, by name."""
    current, branch = code_current(code), bias_current(code_current(code))
    a, b = voltages["A"], voltages["B"]
    z4, z4o, y4, m3m, d1 = (voltages[name] for name in ("Z4", "Z4O", "Y4", "M3M", "D1"))
    m5 = cell_unit(design, "m5")
    body = 0.0 if CASCODE_BODY_AT_SOURCE else None
    devices = {
        "m1": (MIRROR, current, VDD - d1, 0.0),
        "m3_upper": (cell_unit(design, "m3_upper"), current, d1 - m3m, m3m),
        "m3_lower": (cell_unit(design, "m3_lower"), current, m3m - a, a),
        "mcg": (cell_unit(design, "mcg"), branch, b - a, a),
        "mcg_bias": (cell_unit(design, "mcg_bias"), branch, y4 - a, a),
        "m4_out": (cell_unit(design, "m4"), branch, VDD - z4o, 0.0),
        "m4_diode": (cell_unit(design, "m4"), branch, VDD - z4, 0.0),
        "m4_cascode": (cell_unit(design, "m4_cascode"), branch, max(z4o - b, CASCODE_VDS_LOW),
                       VDD - z4o if body is None else body),
        "m4_cascode_diode": (cell_unit(design, "m4_cascode_diode"), branch, max(z4 - y4, CASCODE_VDS_LOW),
                             VDD - z4 if body is None else body),
        "m5_sink": (m5, round(current / 4, 12), a, 0.0),
        "i0_sink": (cell_unit(design, "ibias"), I0, a, 0.0),
    }
    result = {}
    for name, (unit, drain_current, vds, vsb) in devices.items():
        saturation = char.at(unit, drain_current, vds, corner, vsb=vsb)["vdsat"]
        result[name] = (vds, saturation, vds - saturation)
    return result


def loop(char, design, corner="tt", voltages=None):
    """G_m2, Z_m, LG and R_out at mid-swing and full scale, at the corner's own node voltages."""
    voltages = voltages or nodes(char, design, corner)
    a, b, z4o, m3m, d1 = (voltages[name] for name in ("A", "B", "Z4O", "M3M", "D1"))
    branch = bias_current(FULL_SCALE)
    mirror = char.at(MIRROR, FULL_SCALE, VDD - d1, corner)
    m4 = char.at(cell_unit(design, "m4"), branch, VDD - z4o, corner)
    body = 0.0 if CASCODE_BODY_AT_SOURCE else VDD - z4o
    cascode = char.at(cell_unit(design, "m4_cascode"), branch, max(z4o - b, CASCODE_VDS_LOW), corner, vsb=body)
    mcg = char.at(cell_unit(design, "mcg"), branch, b - a, corner, vsb=a)
    sink = char.at(cell_unit(design, "m5"), round(FULL_SCALE / 4, 12), a, corner)
    i0 = char.at(cell_unit(design, "ibias"), I0, a, corner)
    upper = char.at(cell_unit(design, "m3_upper"), FULL_SCALE, d1 - m3m, corner, vsb=m3m)

    # a cascode's body current leaves node B only when the body is not on its source
    cascode_gm = cascode["gm"] + (0.0 if CASCODE_BODY_AT_SOURCE else cascode["gmbs"])
    cascode_leak = 0.0 if CASCODE_BODY_AT_SOURCE else abs(cascode["gsub"])
    r_m4 = 1 / m4["gds"] + 1 / cascode["gds"] + cascode_gm / (cascode["gds"] * m4["gds"])
    r_node_a = 1 / (5 * sink["gds"] + i0["gds"])
    r_mcg = r_node_a + 1 / mcg["gds"] + (mcg["gm"] + mcg["gmbs"]) * r_node_a / mcg["gds"]
    zm = 1 / (1 / r_m4 + 1 / r_mcg + abs(mcg["gsub"]) + cascode_leak)
    gm2 = N * mirror["gm"]
    gain = gm2 * zm / N
    ro2 = 1 / (N * mirror["gds"])
    substrate = N * abs(upper["gsub"])
    rout = 1 / (1 / (ro2 * (1 + gain)) + substrate)
    return dict(gm2=gm2, zm=zm, loop_gain_db=20 * math.log10(gain), ro2=ro2, substrate_s=substrate, rout=rout,
                gm1=mirror["gm"], r_m4=r_m4, r_mcg=r_mcg)


def ota_offset(char, design, corner, out):
    """D1 - OUT from the channel-length modulation of the OTA's summing mirrors, with OUT near VDD.

    There the pfet pair is off, so the nfet pair alone steers the tail into the up and down mirrors,
    and the down mirror's current reaches G3 through the sink mirror. Each mirror copies with the
    error gm/I_D (V_GS at the diode's V_DS - V_GS at the output's V_DS).
    """
    side = design.figures["ota_side_a"]
    up, down = cell_unit(design, "ota_up"), cell_unit(design, "ota_down")
    sink, pair = cell_unit(design, "ota_sink"), cell_unit(design, "ota_n")
    g3 = nodes(char, design, corner, out)["G3"]

    def copy_error(unit, diode_vds, output_vds):
        output = char.at(unit, side, output_vds, corner)
        return output["gm_over_id"] * (char.at(unit, side, diode_vds, corner)["vgs"] - output["vgs"])

    up_diode = diode_vgs(char, up, side, corner)
    down_diode = diode_vgs(char, down, side, corner)
    sink_diode = diode_vgs(char, sink, side, corner)
    drain = VDD - up_diode
    tail = _fixed(lambda s: out - char.at(pair, side, drain - s, corner, vsb=s)["vgs"], out - 1.0,
                  f"OTA tail node at {corner}")
    gm = char.at(pair, side, drain - tail, corner, vsb=tail)["gm"]
    errors = {"up": copy_error(up, up_diode, VDD - g3),
              "down": copy_error(down, down_diode, VDD - sink_diode),
              "sink": copy_error(sink, sink_diode, g3)}
    return (errors["down"] + errors["sink"] - errors["up"]) * side / gm, errors


def compliance(char, design, corner, voltages):
    """V_SD of M2 at full scale where I_stim leaves its mid-swing value by COMPLIANCE_ERROR, two ways.

    Headroom: M2 needs more V_SG than node B's lowest level (A plus MCG's V_DSsat) gives. Offset: the
    OTA holds D1 above OUT by its systematic offset, so M1 sees less V_SD than M2, and M2's current
    rises by offset g_ds / I_D, which grows as M2 enters triode.
    """
    a, b = voltages["A"], voltages["B"]
    mcg = char.at(cell_unit(design, "mcg"), bias_current(FULL_SCALE), b - a, corner, vsb=a)
    gate_limit = VDD - (a + mcg["vdsat"])
    low, high = VSD_RANGE

    def m1(vsd):
        return char.at(MIRROR, FULL_SCALE, vsd, corner)

    if m1(low)["vgs"] <= gate_limit:
        headroom = low
    elif m1(high)["vgs"] >= gate_limit:
        headroom = high
    else:
        headroom = _root(lambda vsd: m1(vsd)["vgs"] - gate_limit, low, high, f"M2 headroom at {corner}")

    offset, _ = ota_offset(char, design, corner, VDD - COMPLIANCE_TARGET)

    def excess(vsd):
        return abs(offset) * m1(vsd)["gds"] / FULL_SCALE - COMPLIANCE_ERROR

    # a figure past either end of the search is held at that end
    if excess(low) <= 0:
        rise = low
    elif excess(high) >= 0:
        rise = high
    else:
        rise = _root(excess, low, high, f"offset error at {corner}")
    return {"headroom": headroom, "offset_v": offset, "offset": rise, "compliance": max(headroom, rise)}


def accuracy_sigma(char, design, code=31, corner="tt"):
    """Relative sigma of I_stim in %, term by term, at mid-swing, from the mismatch points."""
    current = code_current(code)
    branch = bias_current(current)
    mcg_unit = cell_unit(design, "mcg")
    mirror = char.point(MIRROR, current, MID_SWING, corner)
    m5 = char.point(M5, round(current / 4, 12), POINT_A, corner)
    m4 = char.point(M4, branch, M4_POINT_VDS, corner)
    i0 = char.point(IBIAS_UNIT, I0, POINT_A, corner)
    mcg = char.point(mcg_unit, branch, MCG_POINT_VDS, corner)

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
    clamp = char.point(CLAMP_DIODE, I0, CLAMP_POINT_VDS, corner)["vgs"]
    mirror = char.point(MIRROR, current, CLAMP_VSD, corner)
    return 100 * mirror["gds"] * clamp / current, clamp


def d1_floor(char, design, code, corner, a):
    """Lowest D1 that the M3 stack holds: node A plus the lower device's saturation voltage and a margin."""
    lower = char.point(cell_unit(design, "m3_lower"), code_current(code), POINT_M3M - POINT_A, corner)
    return a + lower["vdsat"] + SATURATION_MARGIN


def inner_margin(char, design, corner, code):
    """Phase margin of the inner loop at mid-swing as a two-stage Miller loop, in degrees.

    The OTA's pairs (gm/I_D of the nfet pair at full scale, both pairs conducting) drive G3, and Cc
    splits the poles, so f_u = G_m / (2 pi Cc), the output pole at D1 is gm3 / (2 pi (C_D1 + C_G3))
    and the right-half-plane zero is gm3 / (2 pi Cc), with gm3 that of the lower M3 at the code's
    current and its own V_DS and V_SB. The node between the two M3 devices adds a pole at the upper
    device's gm / C_gg.
    """
    figures = design.figures
    current = code_current(code)
    voltages = nodes(char, design, corner, code=code)
    lower = char.at(cell_unit(design, "m3_lower"), current, voltages["M3M"] - voltages["A"], corner, vsb=voltages["A"])
    side = (figures["ota_tail_a"] * current / FULL_SCALE + figures["ota_floor_a"]) / 2
    pair = char.at(cell_unit(design, "ota_n"), figures["ota_side_a"], 1.0, corner, vsb=1.0)
    ota_gm = 2 * pair["gm_over_id"] * side
    upper = char.at(cell_unit(design, "m3_upper"), current, voltages["D1"] - voltages["M3M"], corner, vsb=voltages["M3M"])
    cc = figures["cc"]
    unity = ota_gm / (2 * math.pi * cc)
    pole = lower["gm"] / (2 * math.pi * (figures["c_d1"] + lower["cgg"]))
    zero = lower["gm"] / (2 * math.pi * cc)
    cascode = upper["gm"] / (2 * math.pi * upper["cgg"])
    lags = [math.atan(unity / frequency) for frequency in (pole, zero, cascode)]
    return 90 - math.degrees(sum(lags))


def corner_figures(char, design):
    """Node voltages, regions, loop and compliance figures of every corner of the table."""
    result = {}
    for corner in char.corners:
        voltages = nodes(char, design, corner)
        result[corner] = {
            "nodes": voltages,
            "regions": regions(char, design, voltages, corner) | {
                f"{name}_code1": value
                for name, value in regions(char, design, nodes(char, design, corner, code=1), corner, 1).items()},
            "loop": loop(char, design, corner, voltages),
            "compliance": compliance(char, design, corner, voltages),
            "node_a": {code: node_a(char, design, corner, code=code)["A"] for code in CODES},
        }
    return result


def budgets(char, design):
    figures = design.figures
    corners = char.corners
    per_corner = corner_figures(char, design)
    figures["corners"] = per_corner

    def each(function):
        return {corner: function(corner, per_corner[corner]) for corner in corners}

    result = [
        worst("loop_gain", each(lambda c, f: f["loop"]["loop_gain_db"]), LOOP_GAIN_DB, "min", "dB", "G_m2 Z_m / n"),
        worst("transimpedance", each(lambda c, f: f["loop"]["zm"] / 1e6), ZM_OHM / 1e6, "min", "Mohm",
              "Z_m, cascoded M4 against MCG"),
        worst("output_resistance", each(lambda c, f: f["loop"]["rout"] / 1e6), ROUT_OHM / 1e6, "min", "Mohm",
              "r_o2 (1 + LG) with the substrate term"),
        worst("substrate_share", each(lambda c, f: f["loop"]["substrate_s"] * ROUT_LIMIT_OHM), SUBSTRATE_SHARE,
              "max", "", "n dI_sub/dV_OUT against 1 / 20 Mohm"),
        worst("saturation_margin", each(lambda c, f: min(margin for _, _, margin in f["regions"].values())),
              SATURATION_MARGIN, "min", "V", "V_DS - V_DSsat, every device, codes 1 and 31"),
        worst("compliance", each(lambda c, f: f["compliance"]["compliance"]), COMPLIANCE_TARGET, "max", "V",
              "headroom of node B or the OTA offset, 1 % of I_stim"),
    ]

    result.append(worst("accuracy_3sigma", each(lambda c, f: 3 * accuracy_sigma(char, design, 31, c)[0]),
                        ACCURACY_3SIGMA, "max", "%", "code 31, mid-swing"))
    figures["sigma_terms"] = accuracy_sigma(char, design)[1]

    charge = N * (figures["c_d1"] + figures["cc"]) * figures["swing"]
    result.append(Budget("phase_start_charge", 100 * charge / (N * FULL_SCALE * PHASE), 100 * CHARGE_SHARE, "max",
                         "% Q1", "20 (C_D1 + Cc) dV, lowest clamp level"))

    unity = each(lambda c, f: f["loop"]["gm1"] / (2 * math.pi * (figures["gates"] + figures["cb"])) / 1e3)
    figures["fu"] = unity["tt"] * 1e3
    result.append(worst("unity_gain_low", unity, FU_MIN / 1e3, "min", "kHz", "global f_u, code 31"))
    result.append(worst("unity_gain_high", unity, ZERO_SHARE * figures["zero"] / 1e3, "max", "kHz",
                        "a third of the load zero"))

    low = code_current(1)
    tail_low = figures["ota_tail_a"] * low / FULL_SCALE + figures["ota_floor_a"]
    tail_high = figures["ota_tail_a"] + figures["ota_floor_a"]
    result.append(Budget("ota_bias_tracking", tail_high / tail_low, 5.0, "min", "",
                         "OTA tail at code 31 against code 1"))

    result.append(worst("inner_margin", each(lambda c, f: min(inner_margin(char, design, c, code) for code in (1, 31))),
                        INNER_MARGIN_DEG, "min", "deg", "two-stage Miller estimate, codes 1 and 31, mid-swing"))

    def clamp_margin(corner, found):
        return min(clamp_error(char, code, corner)[1] - d1_floor(char, design, code, corner, found["node_a"][code])
                   for code in CODES)
    result.append(worst("clamp_above_floor", each(clamp_margin), CLAMP_MARGIN, "min", "V", "every code"))

    def low_codes(corner, found):
        totals = [clamp_error(char, code, corner)[0] + 3 * accuracy_sigma(char, design, code, corner)[0]
                  for code in CODES]
        return max(totals)
    totals = each(low_codes)
    for code in CODES:
        figures[f"clamp_error_code{code}"] = max(clamp_error(char, code, corner)[0] for corner in corners)
        figures[f"accuracy_code{code}"] = clamp_error(char, code, "tt")[0] + 3 * accuracy_sigma(char, design, code)[0]
    result.append(worst("accuracy_low_codes", totals, ACCURACY_LIMIT, "max", "%",
                        "clamp V_SD term plus 3 sigma, codes 1 to 31"))
    design.budgets = result
    return result


def corner_table(budgets_list, corners):
    """Every budget at every corner, a column a corner."""
    width = max(10, max(len(corner) for corner in corners) + 1)
    lines = [f"{'budget':22s}" + "".join(f"{corner:>{width}s}" for corner in corners)]
    for budget in budgets_list:
        if not budget.corners:
            continue
        lines.append(f"{budget.name:22s}" + "".join(f"{budget.corners[corner]:>{width}.4g}" for corner in corners))
    return lines


def node_table(design, corners):
    per_corner = design.figures["corners"]
    names = ("A", "B", "VC4", "Z4O", "Z4", "Y4", "M3M", "G3", "VCG", "XP", "XB")
    lines = [f"{'node (V)':22s}" + "".join(f"{corner:>9s}" for corner in corners)]
    for name in names:
        lines.append(f"{name:22s}" + "".join(f"{per_corner[corner]['nodes'][name]:9.3f}" for corner in corners))
    lines.append(f"{'margin (V)':22s}" + "".join(f"{corner:>9s}" for corner in corners))
    for device in per_corner[corners[0]]["regions"]:
        lines.append(f"{device:22s}" + "".join(f"{per_corner[corner]['regions'][device][2]:9.3f}"
                                                for corner in corners))
    lines.append(f"{'compliance (V)':22s}" + "".join(f"{corner:>9s}" for corner in corners))
    for term in ("headroom", "offset", "offset_v"):
        lines.append(f"{term:22s}" + "".join(f"{per_corner[corner]['compliance'][term]:9.4f}" for corner in corners))
    return lines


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

    try:
        char = Characterisation(args.table)
        design = size(char, combined(pdk_root))
        results = budgets(char, design)
    except (TableError, SizingError) as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1
    args.output.write_text(sizes_text(design, BRIDGE))
    for budget in results:
        print(budget.line())
    print()
    for line in corner_table(results, char.corners) + [""] + node_table(design, char.corners):
        print(line)
    failed = [budget.name for budget in results if not budget.holds]
    if args.check and failed:
        print(f"sizing: {len(failed)} budget(s) fail: {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
