"""Model headers of the combined set for the stimulator's corners, as the sign-off header lists them."""

from pathlib import Path

CORNERS = {"tt": ("tt", 27)}
for process in ("tt", "ss", "ff", "sf", "fs"):
    CORNERS[f"{process}_cold"] = (process, -20)
    CORNERS[f"{process}_hot"] = (process, 85)

RESCAP = {"ss": ("high", "high"), "ff": ("low", "low")}


class CornerError(Exception):
    pass


def header(process, temperature, pdk_root):
    """Model includes of the combined set for one corner, in the order that the sign-off header uses."""
    combined = Path(pdk_root) / "sky130A" / "libs.tech" / "combined"
    if not (combined / "sky130.lib.spice").is_file():
        raise CornerError(f"no combined model set under {combined}")
    res, cap = RESCAP.get(process, ("nom", "nom"))
    rescap = f"res_{res}__cap_{cap}" if process in RESCAP else "res_typical__cap_typical"
    files = [f"continuous/parameters_fet_{process}.spice",
             f"continuous/parameters_res_{res}.spice",
             f"continuous/parameters_cap_{cap}.spice",
             *(f"continuous/models_{kind}.spice"
               for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")),
             f"corners/{process}.spice",
             f"corners/{process}/specialized_cells.spice",
             f"rescap/{rescap}.spice",
             f"rescap/{rescap}__lin.spice"]
    for name in files:
        if not (combined / name).is_file():
            raise CornerError(f"model file {combined / name} is missing")
    lines = [f"* {process} at {temperature} C",
             ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1",
             *(f".include {combined / name}" for name in files),
             ".option seed=1", f".temp {temperature}"]
    return "\n".join(lines) + "\n"
