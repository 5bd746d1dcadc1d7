# =============================================================================
# records.py            made-up transient records for the measurement tests
# =============================================================================

import numpy as np


def uneven_time(stop, step=3e-12, seed=7):
    """Time points with a jittered step, as a transient gives them."""
    rng = np.random.default_rng(seed)
    steps = step * (0.6 + 0.8 * rng.random(int(stop / step) + 10))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
