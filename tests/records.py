"""Time grids for the measurement tests."""

import numpy as np


def grid(t_end, dt, seed):
    """0 to t_end in non-uniform steps between 0.4 and 1.6 dt, drawn from seed."""
    steps = dt * (0.4 + 1.2 * np.random.default_rng(seed).random(int(1.3 * t_end / dt) + 10))
    t = np.concatenate([[0.0], np.cumsum(steps)])
    return np.append(t[t < t_end - 0.1 * dt], t_end)
