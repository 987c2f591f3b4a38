import tomllib
from pathlib import Path

PORTS = ("VDD", "VSS", "IDAC", "IBIAS", "E1", "E2", "EN", "DRV1", "DRV2", "RET1", "RET2")
# the current source alone, with OUT as a port
SOURCE_PORTS = ("VDD", "VSS", "IDAC", "IBIAS", "EN", "OUT")

# instance: primitive port to block net
CONNECTIONS = {
    # output mirror, M1 and M2
    "m12": {"D1": "D1", "D2": "OUT", "G": "B", "S": "VDD", "B": "VDD"},
    # M3 stack from D1 into node A
    "m3_upper": {"D1": "D1", "G": "VC4", "S": "M3M", "B": "VSS"},
    "m3_lower": {"D1": "M3M", "G": "G3", "S": "A", "B": "VSS"},
    # M5 mirror: input branch, sink at node A, bias branch
    "m5": {"D1": "X5", "D2": "A", "D3": "X6", "G": "IDAC", "S": "VSS", "B": "VSS"},
    # common-gate stage, its replica in the input branch and the bias branch cascode
    "mcg": {"D1": "B", "G": "VCG", "S": "A", "B": "VSS"},
    "mcg_replica": {"D1": "IDAC", "G": "VCG", "S": "X5", "B": "VSS"},
    "mcg_bias": {"D1": "Y4", "G": "VCG", "S": "X6", "B": "VSS"},
    # M4 load of node B with its diode, and the OTA tails that copy it
    "m4": {"D1": "Z4", "D2": "Z4O", "G": "Y4", "S": "VDD", "B": "VDD"},
    "m4_cascode_diode": {"D1": "Y4", "G": "VC4", "S": "Z4", "B": "Z4"},
    "m4_cascode": {"D1": "B", "G": "VC4", "S": "Z4O", "B": "Z4O"},
    # IBIAS copies: I_0 at node A and in the bias branch, the pfet bias line, the VC4 stack, the OTA floor
    "ibias": {"D1": "IBIAS", "D2": "A", "D3": "X6", "D4": "GP0", "D5": "VC4", "G": "IBIAS", "S": "VSS", "B": "VSS"},
    "p0": {"D1": "GP0", "D2": "VCG", "D3": "VCL", "G": "GP0", "S": "VDD", "B": "VDD"},
    # bias stacks: V_CG, VC4 and the clamp level
    "vcg_diode": {"D1": "VCG", "G": "VCG", "S": "XB", "B": "VSS"},
    "vcg_foot": {"D1": "XB", "G": "VCG", "S": "VSS", "B": "VSS"},
    "vc4_diode": {"D1": "VC4", "G": "VC4", "S": "XP", "B": "VDD"},
    "vc4_foot": {"D1": "XP", "G": "VC4", "S": "VDD", "B": "VDD"},
    "vcl_diode": {"D1": "VCL", "G": "VCL", "S": "VSS", "B": "VSS"},
    # OTA: complementary input pairs, I_DAC share of the nfet tail, summing mirrors
    "ota_n": {"D1": "XU", "D2": "XD", "G1": "D1", "G2": "OUT", "S": "SN", "B": "VSS"},
    "ota_p": {"D1": "Q1", "D2": "Q2", "G1": "D1", "G2": "OUT", "S": "SP", "B": "VDD"},
    "ota_tail": {"D1": "SN", "G": "IDAC", "S": "VSS", "B": "VSS"},
    "ota_floor": {"D1": "SN", "G": "IBIAS", "S": "VSS", "B": "VSS"},
    "ota_ref": {"D1": "GPT", "G": "IDAC", "S": "VSS", "B": "VSS"},
    "ota_ptail": {"D1": "GPT", "D2": "SP", "D3": "SC", "G": "GPT", "S": "VDD", "B": "VDD"},
    "ota_up": {"D1": "XU", "D2": "G3", "G": "XU", "S": "VDD", "B": "VDD"},
    "ota_down": {"D1": "XD", "D2": "W", "G": "XD", "S": "VDD", "B": "VDD"},
    "ota_fold1": {"D1": "Q1", "D2": "XD", "G": "Q1", "S": "VSS", "B": "VSS"},
    "ota_fold2": {"D1": "Q2", "D2": "XU", "G": "Q2", "S": "VSS", "B": "VSS"},
    "ota_sink": {"D1": "W", "D2": "G3", "G": "W", "S": "VSS", "B": "VSS"},
    # clamp pair: holds D1 at VCL while OUT is below it
    "clamp": {"D1": "QC", "D2": "VSS", "G1": "D1", "G2": "VCL", "S": "SC", "B": "VDD"},
    "clamp_sink": {"D1": "QC", "D2": "G3", "G": "QC", "S": "VSS", "B": "VSS"},
    # compensation and node B capacitor
    "cc": {"T1": "D1", "BOT": "G3"},
    "cb": {"T1": "B", "BOT": "VDD"},
    # enable
    "men": {"D1": "B", "G": "EN", "S": "VDD", "B": "VDD"},
}


class SizesError(ValueError):
    pass


def load_sizes(path):
    path = Path(path)
    if not path.is_file():
        raise SizesError(f"{path}: no such sizes file")
    try:
        sizes = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise SizesError(f"{path}: not valid TOML ({error})") from None
    cells = sizes.get("cell")
    if not isinstance(cells, dict):
        raise SizesError(f"{path}: no [cell] tables")
    missing = sorted(set(CONNECTIONS) - set(cells))
    extra = sorted(set(cells) - set(CONNECTIONS))
    if missing or extra:
        raise SizesError(f"{path}: cells missing {missing}, unknown {extra}")
    if not isinstance(sizes.get("bridge"), dict):
        raise SizesError(f"{path}: no [bridge] table")
    return sizes
