"""Band figures of frequency sweeps."""

import numpy as np

from .wrdata import DataError

BAND_LOW = 425e6
BAND_HIGH = 443e6
FC = 433.92e6


def value_at(frequency, values, point):
    """Linear interpolation of a real or complex sweep at one frequency inside it."""
    if not frequency[0] <= point <= frequency[-1]:
        raise DataError(f"sweep {frequency[0]:.6g} to {frequency[-1]:.6g} Hz does not reach {point:.6g} Hz")
    values = np.asarray(values)
    if np.iscomplexobj(values):
        return np.interp(point, frequency, values.real) + 1j * np.interp(point, frequency, values.imag)
    return np.interp(point, frequency, values)


def band_points(frequency, values, low=BAND_LOW, high=BAND_HIGH):
    """The sweep's points inside [low, high] with both edges interpolated, failing if it falls short."""
    if not (frequency[0] <= low and frequency[-1] >= high):
        raise DataError(f"sweep {frequency[0]:.6g} to {frequency[-1]:.6g} Hz does not cover "
                        f"{low:.6g} to {high:.6g} Hz")
    inside = (frequency > low) & (frequency < high)
    points = np.concatenate(([low], frequency[inside], [high]))
    picked = np.concatenate(([value_at(frequency, values, low)], np.asarray(values)[inside],
                             [value_at(frequency, values, high)]))
    return points, picked
