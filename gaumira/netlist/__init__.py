"""hdl21 netlists of gaumira cells, for the .venv-hdl21 environment; nothing here imports klayout."""

from gaumira.netlist.diffpair import diffpair_module
from gaumira.netlist.mim_array import mim_array_module
from gaumira.netlist.mirror import KIT_DEVICES, finger_module, mirror_module, spice_text
from gaumira.netlist.unit_array import unit_array_module

MODULES = {"mirror": mirror_module, "diffpair": diffpair_module, "unit_array": unit_array_module,
           "mim_array": mim_array_module}

__all__ = ["KIT_DEVICES", "MODULES", "diffpair_module", "finger_module", "mim_array_module", "mirror_module",
           "spice_text", "unit_array_module"]
