from dataclasses import dataclass
from fractions import Fraction

from gaumira.checks import CheckError


@dataclass(frozen=True)
class Mirror:
    """Devices that share a source net, one a drain net, on one gate net or on a set of them.

    With a set each device has a gate of its own, such as the two halves of a differential pair.
    """
    gate: str | tuple
    source: str
    devices: int

    @property
    def gates(self):
        return (self.gate,) if isinstance(self.gate, str) else tuple(self.gate)


def drain_of(gate, source):
    ends = list(gate.ends)
    if source in ends:
        ends.remove(source)
        return ends[0]
    return "+".join(ends)


def devices(extraction, mirror):
    """The mirror's transistors grouped by drain net; the count must be the ratio's."""
    for net in (*mirror.gates, mirror.source):
        if net not in extraction.nets:
            raise CheckError(f"{extraction.cell}: no net labelled {net}")
    groups = {}
    for gate in extraction.gates:
        if gate.gate in mirror.gates:
            groups.setdefault(drain_of(gate, mirror.source), []).append(gate)
    named = "+".join(mirror.gates)
    if len(groups) != mirror.devices:
        found = ", ".join(f"{drain} ({len(gates)} gates)" for drain, gates in sorted(groups.items())) or "none"
        raise CheckError(f"{extraction.cell}: mirror on gate {named} resolves into {len(groups)} devices, "
                         f"its ratio lists {mirror.devices}: {found}")
    for drain, gates in sorted(groups.items()):
        nets = sorted({gate.gate for gate in gates})
        if len(nets) > 1:
            raise CheckError(f"{extraction.cell}: device on drain {drain} has gates on {', '.join(nets)}, "
                             f"so the gates of {named} are crossed")
    return groups


def centroid(gates):
    area = sum(gate.area for gate in gates)
    return (sum(gate.moment_x for gate in gates) / area, sum(gate.moment_y for gate in gates) / area)


def offset_nm(extraction, mirror):
    """Largest x or y distance between the gate-area centroids of the mirror's devices."""
    centres = [centroid(gates) for gates in devices(extraction, mirror).values()]
    xs = [x for x, _ in centres]
    ys = [y for _, y in centres]
    return max(max(xs) - min(xs), max(ys) - min(ys), Fraction(0))
