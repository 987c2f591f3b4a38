"""hdl21 netlists of gaumira cells, for the .venv-hdl21 environment; nothing here imports klayout."""

from gaumira.netlist.mirror import KIT_DEVICES, cell_module, mirror_module, spice_text

__all__ = ["KIT_DEVICES", "cell_module", "mirror_module", "spice_text"]
