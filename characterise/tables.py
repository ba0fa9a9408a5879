"""Table grids of the Liberty files."""

# Input slew (ns) and output load (pF) axes, by table size
AXES = {
    5: ([0.02, 0.06, 0.2, 0.6, 2.0], [0.001, 0.003, 0.01, 0.03, 0.1]),
    7: ([0.02, 0.04, 0.09, 0.2, 0.45, 1.0, 2.0], [0.001, 0.002, 0.005, 0.01, 0.02, 0.05, 0.1]),
}


def axes(size):
    if size not in AXES:
        raise ValueError(f"no table of size {size}; sizes are {sorted(AXES)}")
    return AXES[size]
