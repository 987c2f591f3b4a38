"""hdl21 netlists of gaumira cells, for the .venv-hdl21 environment; nothing here imports klayout."""

from gaumira.netlist.mim_array import mim_array_module
from gaumira.netlist.mirror import KIT_DEVICES, mirror_module, spice_text

__all__ = ["KIT_DEVICES", "mim_array_module", "mirror_module", "spice_text"]
