"""Figures that a deck echoed into its ngspice log."""


class SimulationError(RuntimeError):
    pass


def echoed(log, key):
    """Values of the lines 'key v1 v2 ...' that a deck echoed."""
    rows = []
    for line in log.splitlines():
        fields = line.split()
        if fields and fields[0] == key:
            try:
                rows.append([float(field) for field in fields[1:]])
            except ValueError:
                raise SimulationError(f"unreadable line: {line}")
    if not rows:
        raise SimulationError(f"no '{key}' lines in the log")
    return rows
