import numpy as np


def write(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def reset_pin(time, releases, high=3.0, edge=10e-9, rises=()):
    """A reset pin that starts high, falls at each release and rises again at each time in rises."""
    level = np.full_like(time, high)
    events = sorted([(t, -1) for t in releases] + [(t, 1) for t in rises])
    state = high
    for when, direction in events:
        target = 0.0 if direction < 0 else high
        ramp = np.clip((time - when) / edge, 0, 1)
        level = np.where(time >= when, state + (target - state) * ramp, level)
        state = target
    return level


def ramp(time, release, rate, start=0.8, top=2.9):
    """A column that waits at start until release and then rises at rate until it saturates at top."""
    return np.clip(start + rate * np.clip(time - release, 0, None), None, top)
