import hdl21 as h

from gaumira.params import DIGITAL, GROUND, QUIET


def route_module(params):
    """The route's nets as ports; wires carry no device."""
    module = h.Module(name=params.name)
    for port in (QUIET, GROUND) + ((DIGITAL,) if params.digital is not None else ()):
        module.add(h.Port(name=port))
    return module
