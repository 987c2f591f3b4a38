import math
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from gaumira.tech import rule

KITS = ("sky130A",)
MOS_DEVICES = ("nfet_g5v0d10v5", "pfet_g5v0d10v5")
MIM_DEVICE = "cap_mim_m3_1"
DEVICES = MOS_DEVICES + (MIM_DEVICE,)
PRIMITIVES = ("mirror", "mim_array")
PRIMITIVE_DEVICES = {"mirror": MOS_DEVICES, "mim_array": (MIM_DEVICE,)}
PATTERNS = ("interdigitated", "abba", "centroid2d")
RINGS = {"nfet_g5v0d10v5": ("none", "ptap", "double"), "pfet_g5v0d10v5": ("none", "ntap", "double"),
         MIM_DEVICE: ("none",)}
# the ring that ties a device's body, and the other tap that a double ring adds outside it
BODY_TAP = {"n": "ptap", "p": "ntap"}
GUARD_TAP = {"n": "ntap", "p": "ptap"}
TAGS = ("quiet", "digital", "supply")
GRID_NM = 5
MIN_W = 0.42
MIN_L = 0.50
# a mim unit's w and l are those of its capm plate
MIN_MIM = rule("capm_width") / 1000

KEYS = ("primitive", "kit", "device", "w", "l", "fingers", "ratio", "pattern", "dummies", "ring", "rows", "nets")


class ParamError(ValueError):
    pass


@dataclass(frozen=True)
class Params:
    name: str
    primitive: str
    device: str
    w: float
    l: float
    fingers: int
    ratio: tuple
    pattern: str
    dummies: int = 1
    ring: str = "none"
    rows: int | None = None
    kit: str = "sky130A"
    nets: dict = field(default_factory=dict)

    @property
    def w_nm(self):
        return round(self.w * 1000)

    @property
    def l_nm(self):
        return round(self.l * 1000)

    @property
    def polarity(self):
        return self.device[0]


def on_grid(value_um):
    nm = value_um * 1000
    return math.isclose(nm, round(nm), abs_tol=1e-6) and round(nm) % GRID_NM == 0


def _integer(table, key, least):
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, int):
        raise ParamError(f"{key} must be an integer, not {value!r}")
    if value < least:
        raise ParamError(f"{key} = {value} is below {least}")
    return value


def _length(table, key, least):
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ParamError(f"{key} must be a number in um, not {value!r}")
    value = float(value)
    if value < least - 1e-9:
        raise ParamError(f"{key} = {value} um is below the minimum of {least} um")
    if not on_grid(value):
        raise ParamError(f"{key} = {value} um is off the {GRID_NM} nm grid")
    return value


def check(name, table):
    if not re.fullmatch(r"[A-Za-z][A-Za-z0-9_]*", name):
        raise ParamError(f"{name}: a cell name takes letters, digits and underscores only")
    unknown = sorted(set(table) - set(KEYS))
    if unknown:
        raise ParamError(f"{name}: unknown parameter {', '.join(unknown)}")
    required = ("primitive", "device", "w", "l", "ratio", "pattern")
    if table.get("primitive") != "mim_array":
        required += ("fingers",)
    for key in required:
        if key not in table:
            raise ParamError(f"{name}: {key} is missing")

    kit = table.get("kit", "sky130A")
    if kit not in KITS:
        raise ParamError(f"{name}: unknown kit {kit!r} (known: {', '.join(KITS)})")
    primitive = table["primitive"]
    if primitive not in PRIMITIVES:
        raise ParamError(f"{name}: unknown primitive {primitive!r}")
    device = table["device"]
    if device not in DEVICES:
        raise ParamError(f"{name}: unknown device {device!r} (known: {', '.join(DEVICES)})")
    if device not in PRIMITIVE_DEVICES[primitive]:
        raise ParamError(f"{name}: a {primitive} is built of {' or '.join(PRIMITIVE_DEVICES[primitive])}, "
                         f"not {device}")

    mim = primitive == "mim_array"
    w = _length(table, "w", MIN_MIM if mim else MIN_W)
    l = _length(table, "l", MIN_MIM if mim else MIN_L)
    if mim and "fingers" in table and (type(table["fingers"]) is not int or table["fingers"] != 1):
        raise ParamError(f"{name}: a mim_array has no fingers; leave fingers out")
    fingers = 1 if mim else _integer(table, "fingers", 1)
    dummies = _integer(table, "dummies", 1) if "dummies" in table else 1
    rows = _integer(table, "rows", 1) if "rows" in table else None

    ratio = table["ratio"]
    if not isinstance(ratio, list) or not ratio:
        raise ParamError(f"{name}: ratio must be a list of unit counts")
    for count in ratio:
        if isinstance(count, bool) or not isinstance(count, int):
            raise ParamError(f"{name}: ratio {ratio} holds {count!r}, not a unit count")
        if count == 0:
            raise ParamError(f"{name}: ratio {ratio} has a zero")
        if count < 0:
            raise ParamError(f"{name}: ratio {ratio} has a negative count")
    if len(ratio) > 26:
        raise ParamError(f"{name}: ratio lists more than 26 devices")

    pattern = table["pattern"]
    if not isinstance(pattern, str) or not pattern:
        raise ParamError(f"{name}: pattern must be a name or a string of device letters")

    ring = table.get("ring", "none")
    if ring not in RINGS[device]:
        raise ParamError(f"{name}: ring {ring!r} does not suit {device} (allowed: {', '.join(RINGS[device])})")

    nets = table.get("nets", {})
    if not isinstance(nets, dict):
        raise ParamError(f"{name}: nets must be a table of net tags")
    for net, tag in nets.items():
        if tag not in TAGS:
            raise ParamError(f"{name}: net {net} has unknown tag {tag!r}")

    return Params(name=name, primitive=primitive, device=device, w=w, l=l, fingers=fingers,
                  ratio=tuple(ratio), pattern=pattern, dummies=dummies, ring=ring, rows=rows,
                  kit=kit, nets=dict(nets))


def load_cell(path):
    path = Path(path)
    if not path.is_file():
        raise ParamError(f"{path}: no such cell file")
    try:
        table = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise ParamError(f"{path}: not valid TOML ({error})") from None
    return check(path.stem, table)
