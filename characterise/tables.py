"""Table grids and the slowest-state search.

Every side state of an arc is run at three points of the table (both corners
and the middle); the state that is slowest at any of them is swept over the
whole table, and each entry keeps the slowest swept state there.
"""

# Input slew (ns) and output load (pF) axes, by table size
AXES = {
    5: ([0.02, 0.06, 0.2, 0.6, 2.0], [0.001, 0.003, 0.01, 0.03, 0.1]),
    7: ([0.02, 0.04, 0.09, 0.2, 0.45, 1.0, 2.0], [0.001, 0.002, 0.005, 0.01, 0.02, 0.05, 0.1]),
}


def axes(size):
    if size not in AXES:
        raise ValueError(f"no table of size {size}; sizes are {sorted(AXES)}")
    return AXES[size]


def probe_points(size):
    slews, loads = axes(size)
    middle = (size - 1) // 2
    return [(slews[0], loads[0]), (slews[middle], loads[middle]), (slews[-1], loads[-1])]


def slowest(candidates):
    """Key of the greatest delay in {key: delay}; ties go to the first key in order."""
    if not candidates:
        raise ValueError("no candidate to pick the slowest from")
    best = None
    for key, value in candidates.items():
        if best is None or value > candidates[best]:
            best = key
    return best


def states_to_sweep(delays_by_point):
    """States slowest at any probe point; delays_by_point is [{state: delay}] a point."""
    chosen = []
    for delays in delays_by_point:
        state = slowest(delays)
        if state not in chosen:
            chosen.append(state)
    return chosen
