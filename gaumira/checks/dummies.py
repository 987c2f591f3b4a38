from gaumira.checks import CheckError


def _overlap(spans):
    return max(low for low, _ in spans) < min(high for _, high in spans)


def rows(extraction):
    """Gates of each diffusion in order along it, or None where the diffusion is not one row."""
    islands = {}
    for gate in extraction.gates:
        islands.setdefault(gate.island, []).append(gate)
    ordered = []
    for _, gates in sorted(islands.items()):
        if _overlap([(gate.box[1], gate.box[3]) for gate in gates]):
            ordered.append(sorted(gates, key=lambda gate: gate.box[0] + gate.box[2]))
        elif _overlap([(gate.box[0], gate.box[2]) for gate in gates]):
            ordered.append(sorted(gates, key=lambda gate: gate.box[1] + gate.box[3]))
        else:
            ordered.append(None)
    return ordered


def rows_without_end_dummies(extraction, sources):
    """Rows whose first or last gate is not a dummy, a gate tied to one of the source nets."""
    if not extraction.gates:
        raise CheckError(f"{extraction.cell}: no transistors found")
    missing = [net for net in sources if net not in extraction.nets]
    if missing:
        raise CheckError(f"{extraction.cell}: no net labelled {', '.join(sorted(missing))}")
    bad = []
    for index, row in enumerate(rows(extraction)):
        if row is None or row[0].gate not in sources or row[-1].gate not in sources:
            bad.append(index)
    return bad
