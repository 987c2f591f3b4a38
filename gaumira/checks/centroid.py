from dataclasses import dataclass
from fractions import Fraction

from gaumira.checks import CheckError


@dataclass(frozen=True)
class Mirror:
    """Devices that share a gate and a source net, one a drain net."""
    gate: str
    source: str
    devices: int


def drain_of(gate, source):
    ends = list(gate.ends)
    if source in ends:
        ends.remove(source)
        return ends[0]
    return "+".join(ends)


def devices(extraction, mirror):
    """The mirror's transistors grouped by drain net; the count must be the ratio's."""
    for net in (mirror.gate, mirror.source):
        if net not in extraction.nets:
            raise CheckError(f"{extraction.cell}: no net labelled {net}")
    groups = {}
    for gate in extraction.gates:
        if gate.gate == mirror.gate:
            groups.setdefault(drain_of(gate, mirror.source), []).append(gate)
    if len(groups) != mirror.devices:
        found = ", ".join(f"{drain} ({len(gates)} gates)" for drain, gates in sorted(groups.items())) or "none"
        raise CheckError(f"{extraction.cell}: mirror on gate {mirror.gate} resolves into {len(groups)} devices, "
                         f"its ratio lists {mirror.devices}: {found}")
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
