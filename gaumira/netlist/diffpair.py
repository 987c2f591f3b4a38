from gaumira.netlist.mirror import check_gates, finger_module
from gaumira.plan import PAIR_GATES, TAIL, TAIL_GATE

GATES = {"M1": PAIR_GATES[0], "M2": PAIR_GATES[1], TAIL: TAIL_GATE}


def diffpair_module(params, plan):
    check_gates(params, plan, GATES.get)
    return finger_module(params, plan)
