from gaumira.netlist.mirror import check_gates, finger_module
from gaumira.plan import GATE, SOURCE


def check_border(params, plan):
    """The plan's first and last rows hold dummies only, every one on S."""
    if plan.border_rows < 1:
        raise ValueError(f"{params.name}: a unit array needs a row of dummies below and above its units")
    rows = len(plan.rows)
    for index in [*range(plan.border_rows), *range(rows - plan.border_rows, rows)]:
        row = plan.rows[index]
        for finger in row.fingers:
            if finger.device != "dummy" or (finger.d, finger.g, finger.s) != (SOURCE, SOURCE, SOURCE):
                raise ValueError(f"{params.name}: dummy row {index} holds {finger.device} on {finger.d}, "
                                 f"{finger.g}, {finger.s}, where only dummies on {SOURCE} may stand")


def unit_array_module(params, plan):
    check_border(params, plan)
    check_gates(params, plan, lambda device: GATE)
    return finger_module(params, plan)
