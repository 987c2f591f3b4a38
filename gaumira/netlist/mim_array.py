import hdl21 as h
from sky130_hdl21 import Sky130MimParams
from sky130_hdl21.primitives import MIM_M3

from gaumira.mim_plan import BOTTOM

KIT_DEVICES = {"cap_mim_m3_1": MIM_M3}


def mim_array_module(params, plan):
    if params.device not in KIT_DEVICES:
        raise ValueError(f"{params.name}: no kit device for {params.device!r} (known: {', '.join(KIT_DEVICES)})")
    kit_device = KIT_DEVICES[params.device](Sky130MimParams(w=params.w, l=params.l, mf=1))
    module = h.Module(name=params.name)
    nets = {port: module.add(h.Port(name=port)) for port in plan.ports}

    counts = {}
    for unit in plan.units:
        if unit.top not in nets:
            raise ValueError(f"{params.name}: unit at row {unit.row}, column {unit.column} has top plate "
                             f"{unit.top}, which is no port")
        index = counts.get(unit.device, 0)
        counts[unit.device] = index + 1
        # the top plate comes first, as magic extracts it
        module.add(kit_device(p=nets[unit.top], n=nets[BOTTOM]), name=f"{unit.device}_{index}")
    return module
