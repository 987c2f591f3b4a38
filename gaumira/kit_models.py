import math
import re
from dataclasses import dataclass
from pathlib import Path

MIM_DEVICE = "sky130_fd_pr__cap_mim_m3_1"
# signoff swaps the nominal capacitor file for the high one at ss and the low one at ff
CAP_FILES = {"tt": "nom", "ss": "high", "ff": "low"}


class KitDataError(Exception):
    pass


@dataclass(frozen=True)
class Source:
    """One Gaussian draw of one finger at one sigma: its |V_T| shift in V and its relative toxe shift."""
    name: str
    vt: float
    oxide: float


# spice text

def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise KitDataError(f"cannot read {path}: {error.strerror}") from error


def statements(text):
    """Statements with their continuation lines joined, comment lines and ';' tails dropped."""
    joined = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].rstrip()
        stripped = line.lstrip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and joined:
            joined[-1] += " " + stripped[1:]
        else:
            joined.append(stripped)
    return joined


def assignments(statement):
    return {name.lower(): value
            for name, value in re.findall(r"(\w+)\s*=\s*(\{[^{}]*\}|'[^']*'|[^\s{}']+)", statement)}


def number(value, name, where):
    try:
        result = float(value)
    except (TypeError, ValueError):
        raise KitDataError(f"{where}: {name} = {value!r} is not a number") from None
    if not math.isfinite(result):
        raise KitDataError(f"{where}: {name} = {value!r} is not finite")
    return result


def nominal(value, name, where):
    """The plain number, or the leading number of a {nominal + MC_MM_SWITCH * ...} expression."""
    if value is not None and value.startswith("{"):
        value = re.split(r"\+\s*MC_MM_SWITCH", value.strip("{}"), flags=re.IGNORECASE)[0].strip()
    return number(value, name, where)


def parameters(text):
    found = {}
    for statement in statements(text):
        if statement.lower().startswith(".param"):
            found.update(assignments(statement[len(".param"):]))
    return found


def subckt(text, name, where):
    body, inside = [], False
    for statement in statements(text):
        words = statement.lower().split()
        if words[:2] == [".subckt", name.lower()]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            return body
        elif inside:
            body.append(statement)
    raise KitDataError(f"{where}: no complete subcircuit {name}")


def included(text, name, base, where):
    for statement in statements(text):
        words = statement.split(None, 1)
        if words[0].lower() == ".include" and len(words) == 2:
            path = words[1].strip().strip("\"'")
            if Path(path).name == name:
                return (Path(base) / path).resolve()
    raise KitDataError(f"{where}: no .include of {name}")


# model cards, picked and evaluated at a unit's w and l in um

def model_bins(lines, prefix, where):
    bins = []
    for statement in lines:
        words = statement.split()
        if words[0].lower() == ".model" and len(words) > 2 and words[1].lower().startswith(prefix.lower()):
            bins.append((words[1], assignments(statement)))
    if not bins:
        raise KitDataError(f"{where}: no model bins named {prefix}*")
    return bins


def pick_bin(bins, unit, where):
    """BSIM binning takes lmin <= L < lmax and wmin <= W < wmax, in metres here."""
    length, width = round(unit.l * 1e-6, 15), round(unit.w * 1e-6, 15)
    for name, card in bins:
        edges = [number(card.get(key), key, f"{where} {name}") for key in ("lmin", "lmax", "wmin", "wmax")]
        if edges[0] <= length < edges[1] and edges[2] <= width < edges[3]:
            return name, card
    raise KitDataError(f"{where}: no bin holds w = {unit.w} um, l = {unit.l} um")


def binned(card, key, unit, where):
    """P + lP / L + wP / W + pP / (L W), with binunit 1 in um and otherwise in metres."""
    scale = 1.0 if number(card.get("binunit", "0"), "binunit", where) == 1 else 1e-6
    length, width = unit.l * scale, unit.w * scale
    total = nominal(card.get(key), key, where)
    for prefix, divisor in (("l", length), ("w", width), ("p", length * width)):
        if prefix + key in card:
            total += number(card[prefix + key], prefix + key, where) / divisor
    return total


def model_name(body, device, where):
    """The model that the subcircuit's own M line names, such as phv_model."""
    for statement in body:
        words = statement.split()
        if words[0].lower() == "m" + device.lower() and len(words) > 5:
            return words[5]
    raise KitDataError(f"{where}: {device} has no M line naming its model")


def slope_of(card, key, device, where):
    """The mismatch slope parameter that a card of the ngspice set divides by sqrt(l w mult)."""
    value = card.get(key)
    if value is None:
        raise KitDataError(f"{where}: no {key}")
    found = re.search(rf"({device}__\w+_slope\d*)\s*/\s*sqrt\(l\*w\*mult\)", value, re.IGNORECASE)
    if not found:
        raise KitDataError(f"{where}: {key} has no slope / sqrt(l w mult) term: {value}")
    return found.group(1).lower()


# transistors of the combined set, which signoff loads

def combined_files(pdk_root):
    folder = Path(pdk_root) / "sky130A" / "libs.tech" / "combined" / "continuous"
    return folder / "models_global.spice", folder / "models_fet.spice"


def combined_mismatch(pdk_root, unit, device):
    global_file, fet_file = combined_files(pdk_root)
    constants = parameters(read_text(global_file))

    sources = []
    for statement in subckt(read_text(fet_file), device, fet_file):
        for name, value in assignments(statement).items():
            if "mc_mm_switch" not in value.lower():
                continue
            if name != "delvto":
                raise KitDataError(f"{fet_file}: mismatch on {name} is not read, only on delvto")
            term = re.search(r"(sw_mm_\w+)\s*\*\s*mismatch_factor\s*\*\s*MC_MM_SWITCH\s*\*\s*AGAUSS\(0,\s*1(?:\.0)?,\s*1\)"
                             r"\s*/\s*sqrt\(l\*w\*mult\)", value, re.IGNORECASE)
            if not term:
                raise KitDataError(f"{fet_file}: delvto mismatch is not A / sqrt(l w mult): {value}")
            constant = term.group(1).lower()
            if constant not in constants:
                raise KitDataError(f"{global_file}: no {constant}")
            matching = number(constants[constant], constant, global_file)
            sources.append(Source("delvto", matching / math.sqrt(unit.w * unit.l), 0.0))
    if not sources:
        raise KitDataError(f"{fet_file}: {device} has no mismatch term")
    return sources


def combined_card(pdk_root, unit, device):
    _, fet_file = combined_files(pdk_root)
    body = subckt(read_text(fet_file), device, fet_file)
    name, card = pick_bin(model_bins(body, model_name(body, device, fet_file), fet_file), unit, fet_file)
    return card, f"{fet_file} {name}"


# the mim capacitor

@dataclass(frozen=True)
class Coefficients:
    """C = area (w + bias)(l + bias) + perimeter 2 (w + l + 2 bias), in F/um2, F/um and um."""
    area: float
    perimeter: float
    bias: float

    def farads(self, w, l):
        if w <= 0 or l <= 0:
            raise ValueError(f"a unit of {w} by {l} um has no area")
        width, length = w + self.bias, l + self.bias
        return self.area * width * length + self.perimeter * 2 * (width + length)


def _forms(body, expected, where):
    """The model's parameter lines, which must compute the capacitance in the form that is read here."""
    text = " ".join(re.sub(r"\s+", "", statement) for statement in body)
    for form in expected:
        if form not in text:
            raise KitDataError(f"{where}: {MIM_DEVICE} no longer has {form}")


def _corner_value(value, name, where):
    """The number of a {nominal+corner_factor*shift} parameter, with corner_factor 1 as every lib sets it."""
    if value is None:
        raise KitDataError(f"{where}: no parameter {name}")
    match = re.fullmatch(r"\{\s*([^{}+]+?(?:[eE][-+]?\d+)?)\s*\+\s*corner_factor\s*\*\s*([^{}]+)\}", value)
    if not match:
        raise KitDataError(f"{where}: {name} = {value!r} is not nominal + corner_factor * shift")
    return number(match[1], name, where) + number(match[2], name, where)


def combined(pdk_root, corner="tt"):
    """The cap_mim_m3_1 of the combined model set, which signoff simulates."""
    if corner not in CAP_FILES:
        raise KitDataError(f"no capacitor corner {corner!r} (known: {', '.join(CAP_FILES)})")
    folder = Path(pdk_root) / "sky130A" / "libs.tech" / "combined" / "continuous"
    models = folder / "models_capacitors.spice"
    _forms(subckt(read_text(models), MIM_DEVICE, models),
           ("wc={w+sw_cap_mim_dw*1e6}", "lc={l+sw_cap_mim_dw*1e6}", "carea={sw_cap_mim_ca*wc*lc*", "c={carea}"),
           models)
    values = folder / f"parameters_cap_{CAP_FILES[corner]}.spice"
    found = parameters(read_text(values))
    area = _corner_value(found.get("sw_cap_mim_ca"), "sw_cap_mim_ca", values)
    bias = _corner_value(found.get("sw_cap_mim_dw"), "sw_cap_mim_dw", values) * 1e6
    return Coefficients(area=area, perimeter=0.0, bias=bias)


def ngspice_set(pdk_root):
    """The cap_mim_m3_1 of the ngspice model set, with its area and perimeter coefficients at tt."""
    root = Path(pdk_root) / "sky130A"
    model = root / "libs.ref" / "sky130_fd_pr" / "spice" / f"{MIM_DEVICE}.model.spice"
    _forms(subckt(read_text(model), MIM_DEVICE, model),
           ("wc='w+m3_dw*1e6+tol_m3*1e6'", "lc='l+m3_dw*1e6+tol_m3*1e6'", "carea='camimc*(wc)*(lc)'",
            "cperim='cpmimc*((wc)+(lc))*2'", "czero='carea+cperim"), model)
    folder = root / "libs.tech" / "ngspice"
    found = {}
    files = ("r+c/res_typical__cap_typical__lin.spice", "r+c/res_typical__cap_typical.spice",
             "sky130_fd_pr__model__r+c.model.spice")
    for path in (folder / name for name in files):
        found.update(parameters(read_text(path)))
    values = {}
    for name in ("camimc", "cpmimc", "m3_dw", "tol_m3"):
        if name not in found:
            raise KitDataError(f"{folder}: no parameter {name}")
        text = found[name]
        scale = 1e-6 if text.endswith("u") else 1.0
        values[name] = number(text.removesuffix("u"), name, folder) * scale
    bias = (values["m3_dw"] + values["tol_m3"]) * 1e6
    return Coefficients(area=values["camimc"], perimeter=values["cpmimc"], bias=bias)
