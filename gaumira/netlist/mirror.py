import io

import hdl21 as h
from sky130_hdl21 import Sky130MosParams
from sky130_hdl21.primitives import NMOS_5p5V_D10_STD, PMOS_5p5V_D10_STD

from gaumira.plan import junctions

KIT_DEVICES = {
    "nfet_g5v0d10v5": NMOS_5p5V_D10_STD,
    "pfet_g5v0d10v5": PMOS_5p5V_D10_STD,
}


def mirror_module(params, plan):
    if params.device not in KIT_DEVICES:
        raise ValueError(f"{params.name}: no kit device for {params.device!r} (known: {', '.join(KIT_DEVICES)})")
    kit_device = KIT_DEVICES[params.device]
    module = h.Module(name=params.name)
    nets = {}
    for port in plan.ports:
        nets[port] = module.add(h.Port(name=port))

    counts = {}
    for row in plan.rows:
        for finger, junction in zip(row.fingers, junctions(row, params.w)):
            for net in (finger.d, finger.g, finger.s, finger.b):
                if net not in nets:
                    nets[net] = module.add(h.Signal(name=net))
            index = counts.get(finger.device, 0)
            counts[finger.device] = index + 1
            device = kit_device(Sky130MosParams(
                w=finger.w, l=finger.l, nf=1, mult=1, m=1,
                ad=junction.ad, As=junction.As, pd=junction.pd, ps=junction.ps,
                nrd=junction.nrd, nrs=junction.nrs))
            instance = device(d=nets[finger.d], g=nets[finger.g], s=nets[finger.s], b=nets[finger.b])
            module.add(instance, name=f"{finger.device}_{index}")
    return module


def spice_text(module):
    text = io.StringIO()
    h.netlist(module, text, fmt="spice")
    return text.getvalue()
