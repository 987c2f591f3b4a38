"""Hdl21 schematic of the stimulator output stage, from gaumira primitives and the sizes file."""

import argparse
import sys
from pathlib import Path

import hdl21 as h

from blocks.stimulator.connections import CONNECTIONS, PORTS, SOURCE_PORTS, SizesError, load_sizes
from gaumira.mim_plan import plan_mim
from gaumira.netlist import MODULES, spice_text
from gaumira.params import ParamError, check
from gaumira.plan import plan_cell


def primitive_module(name, table):
    params = check(f"stimulator_{name}", table)
    planner = plan_mim if params.primitive == "mim_array" else plan_cell
    plan = planner(params)
    module = MODULES[params.primitive](params, plan)
    wanted = set(CONNECTIONS[name])
    if set(plan.ports) != wanted:
        raise SizesError(f"{name}: the {params.primitive} has ports {plan.ports}, the schematic joins {sorted(wanted)}")
    return module


def _nets(top, ports):
    nets = {port: top.add(h.Port(name=port)) for port in ports}

    def net(name):
        if name not in nets:
            nets[name] = top.add(h.Signal(name=name))
        return nets[name]
    return net


def add_source(top, net, sizes):
    for name, ports in CONNECTIONS.items():
        module = primitive_module(name, sizes["cell"][name])
        top.add(module(**{port: net(block_net) for port, block_net in ports.items()}), name=name)


def source_module(sizes):
    """The current source alone, with OUT as a port, for design runs."""
    top = h.Module(name="stimulator_source")
    add_source(top, _nets(top, SOURCE_PORTS), sizes)
    return top


def stimulator_module(sizes):
    from blocks.stimulator.bridge import bridge_module

    top = h.Module(name="stimulator")
    net = _nets(top, PORTS)
    add_source(top, net, sizes)

    bridge = bridge_module(sizes["bridge"])
    bridge_nets = {port: net(port) for port in ("OUT", "E1", "E2", "EN", "DRV1", "DRV2", "RET1", "RET2", "VDD", "VSS")}
    bridge_nets["DUMPB"] = net("DUMPB")
    top.add(bridge(**bridge_nets), name="bridge")
    return top


def main(argv=None):
    parser = argparse.ArgumentParser(prog="schematic.py", description="write the stimulator's spice netlist")
    parser.add_argument("sizes", type=Path, help="sizes file written by sizing.py")
    parser.add_argument("-o", "--output", type=Path, required=True)
    parser.add_argument("--cell", choices=("stimulator", "stimulator_source"), default="stimulator")
    args = parser.parse_args(argv)
    modules = {"stimulator": stimulator_module, "stimulator_source": source_module}
    try:
        text = spice_text(modules[args.cell](load_sizes(args.sizes)))
    except (SizesError, ParamError, ValueError) as error:
        parser.exit(2, f"{parser.prog}: error: {error}\n")
    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
