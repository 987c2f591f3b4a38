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
PRIMITIVES = ("mirror", "diffpair", "unit_array", "mim_array", "shielded_route")
PRIMITIVE_DEVICES = {"mirror": MOS_DEVICES, "diffpair": MOS_DEVICES, "unit_array": MOS_DEVICES,
                     "mim_array": (MIM_DEVICE,)}
PATTERNS = ("interdigitated", "abba", "centroid2d")
PAIR_PATTERNS = ("abba", "centroid2d")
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

KEYS = ("primitive", "kit", "device", "w", "l", "fingers", "ratio", "pattern", "dummies", "ring", "rows", "tail",
        "nets", "gate_reach")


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
    tail: int = 0
    kit: str = "sky130A"
    nets: dict = field(default_factory=dict)
    gate_reach: float = 0.0

    @property
    def w_nm(self):
        return round(self.w * 1000)

    @property
    def l_nm(self):
        return round(self.l * 1000)

    @property
    def gate_reach_nm(self):
        return round(self.gate_reach * 1000)

    @property
    def polarity(self):
        return self.device[0]


def on_grid(value_um):
    nm = value_um * 1000
    return math.isclose(nm, round(nm), abs_tol=1e-6) and round(nm) % GRID_NM == 0


def toml_number(value):
    """A length as a cell file writes it, with a decimal point and every digit."""
    return repr(float(value))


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


def _diffpair(name, ratio, pattern):
    if len(ratio) != 2:
        units = max(ratio)
        raise ParamError(f"{name}: a diffpair has two devices, not {len(ratio)}; ratio = [{units}, {units}] builds")
    if ratio[0] != ratio[1]:
        fixes = " or ".join(f"ratio = [{units}, {units}]" for units in sorted(set(ratio)))
        raise ParamError(f"{name}: a diffpair's devices must have equal units, not {ratio}; {fixes} builds")
    if pattern in PATTERNS and pattern not in PAIR_PATTERNS:
        raise ParamError(f'{name}: pattern "{pattern}" is for mirrors; a diffpair takes pattern = "abba", '
                         f'"centroid2d" or rows of A and B such as "ABABBABA"')


def _keys(name, table, known, required):
    """Refuse unknown and missing keys and an unknown kit; returns the kit."""
    unknown = sorted(set(table) - set(known))
    if unknown:
        raise ParamError(f"{name}: unknown parameter {', '.join(unknown)}")
    for key in required:
        if key not in table:
            raise ParamError(f"{name}: {key} is missing")
    kit = table.get("kit", "sky130A")
    if kit not in KITS:
        raise ParamError(f"{name}: unknown kit {kit!r} (known: {', '.join(KITS)})")
    return kit


def check(name, table):
    if not re.fullmatch(r"[A-Za-z][A-Za-z0-9_]*", name):
        raise ParamError(f"{name}: a cell name takes letters, digits and underscores only")
    if table.get("primitive") == "shielded_route":
        return check_route(name, table)
    required = ("primitive", "device", "w", "l", "ratio", "pattern")
    if table.get("primitive") != "mim_array":
        required += ("fingers",)
    kit = _keys(name, table, KEYS, required)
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

    tail = table.get("tail", 0)
    if isinstance(tail, bool) or not isinstance(tail, int):
        raise ParamError(f"{name}: tail must be a whole number of units, not {tail!r}; tail = 0 draws none")
    if tail < 0:
        raise ParamError(f"{name}: tail = {tail} is below 0; tail = 0 draws none")
    if primitive == "diffpair":
        _diffpair(name, ratio, pattern)
    elif tail:
        raise ParamError(f'{name}: tail belongs to a diffpair; remove it or set primitive = "diffpair"')

    gate_reach = 0.0
    if "gate_reach" in table:
        if primitive != "mirror":
            raise ParamError(f"{name}: gate_reach belongs to a mirror")
        gate_reach = _length(table, "gate_reach", 0.0)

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
                  tail=tail, kit=kit, nets=dict(nets), gate_reach=gate_reach)


# shielded routes

ROUTE_KEYS = ("primitive", "kit", "layer", "length", "w", "space", "shield", "digital", "nets")
ROUTE_LAYERS = ("met1", "met2")
QUIET, GROUND, DIGITAL = "Q", "VSS", "DIG"


@dataclass(frozen=True)
class RouteParams:
    name: str
    primitive: str
    layer: str
    length: float
    w: float
    space: float
    shield: float
    digital: float | None = None
    kit: str = "sky130A"
    nets: dict = field(default_factory=dict)

    def nm(self, key):
        return round(getattr(self, key) * 1000)


def check_route(name, table):
    kit = _keys(name, table, ROUTE_KEYS, ("layer", "length", "w", "space", "nets"))
    layer = table["layer"]
    if layer not in ROUTE_LAYERS:
        raise ParamError(f"{name}: layer {layer!r} is not one of {', '.join(ROUTE_LAYERS)}")
    values = {"length": _length(table, "length", 2.0), "w": _length(table, "w", 0.14),
              "space": _length(table, "space", 0.14)}
    values["shield"] = _length(table, "shield", 0.26) if "shield" in table else max(values["w"], 0.26)
    digital = _length(table, "digital", 0.14) if "digital" in table else None

    nets = table["nets"]
    if not isinstance(nets, dict):
        raise ParamError(f"{name}: nets must be a table of net tags")
    for net, tag in nets.items():
        if tag not in TAGS:
            raise ParamError(f"{name}: net {net} has unknown tag {tag!r}")
    wanted = {QUIET: "quiet", GROUND: "supply"} | ({DIGITAL: "digital"} if digital is not None else {})
    if nets != wanted:
        tags = ", ".join(f'{net} = "{tag}"' for net, tag in wanted.items())
        raise ParamError(f"{name}: nets must be {{{tags}}}")
    return RouteParams(name=name, primitive="shielded_route", layer=layer, digital=digital, kit=kit,
                       nets=dict(nets), **values)


def load_cell(path):
    path = Path(path)
    if not path.is_file():
        raise ParamError(f"{path}: no such cell file")
    try:
        table = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise ParamError(f"{path}: not valid TOML ({error})") from None
    return check(path.stem, table)
