import numpy as np

from .spice import FREQUENCY_RTOL as GRID_RTOL


def band_mask(frequency, start, stop):
    frequency = np.asarray(frequency, dtype=float)
    if start > stop:
        raise ValueError(f"band {start:g} to {stop:g} Hz is reversed")
    if frequency[0] > start * (1 + GRID_RTOL) or frequency[-1] < stop * (1 - GRID_RTOL):
        raise ValueError(
            f"grid {frequency[0]:g} to {frequency[-1]:g} Hz does not cover "
            f"the band {start:g} to {stop:g} Hz")
    mask = (frequency >= start * (1 - GRID_RTOL)) & (frequency <= stop * (1 + GRID_RTOL))
    if not mask.any():
        raise ValueError(f"no grid point from {start:g} to {stop:g} Hz")
    return mask


def value_at(frequency, values, target):
    frequency = np.asarray(frequency, dtype=float)
    values = np.asarray(values)
    if not frequency[0] * (1 - GRID_RTOL) <= target <= frequency[-1] * (1 + GRID_RTOL):
        raise ValueError(
            f"{target:g} Hz is outside the grid {frequency[0]:g} to {frequency[-1]:g} Hz")

    nearest = int(np.argmin(np.abs(frequency - target)))
    if abs(frequency[nearest] - target) <= GRID_RTOL * target:
        return float(values[nearest])

    # Off the grid the value is interpolated linearly in frequency between the
    # two neighbouring points. Benches should put the target on the grid.
    return float(np.interp(target, frequency, values))
