"""Two-tone third-order intercept from a transient record."""

import numpy as np

from .wrdata import DataError

PERIOD_TOLERANCE = 1e-6


def whole_cycles(frequency, duration, label):
    """Number of periods of frequency in duration, failing unless it is an integer within 1e-6."""
    cycles = frequency * duration
    whole = round(cycles)
    if whole < 1 or abs(cycles - whole) > PERIOD_TOLERANCE * cycles:
        raise DataError(f"window of {duration:.9g} s holds {cycles:.9g} periods of {label} "
                        f"({frequency:.9g} Hz), not a whole number")
    return whole


def uniform_record(time, values, start, stop, points):
    """Values at points instants from start, spaced (stop - start) / points, by cubic spline."""
    if not time[0] <= start < stop <= time[-1]:
        raise DataError(f"window {start:.6g} to {stop:.6g} s lies outside the data "
                        f"({time[0]:.6g} to {time[-1]:.6g} s)")
    instants = start + (stop - start) * np.arange(points) / points

    # a uniform record whose points fall on the grid is read as it is
    steps = np.diff(time)
    offsets = (instants - time[0]) / steps[0]
    if np.ptp(steps) <= 1e-4 * steps[0] and np.allclose(offsets, np.round(offsets), rtol=0, atol=1e-4):
        return np.interp(instants, time, values)

    from scipy.interpolate import CubicSpline
    return CubicSpline(time, values)(instants)


def tone_db(samples, cycles):
    """Amplitude in dB of the component with the given number of cycles in a window-free record."""
    count = len(samples)
    phasor = np.exp(-2j * np.pi * cycles * np.arange(count) / count)
    amplitude = 2 * abs(np.dot(samples, phasor)) / count
    if amplitude <= 0:
        raise DataError(f"component with {cycles} cycles is exactly zero")
    return 20 * np.log10(amplitude)


def iip3_dbm(time, values, f1, f2, pin_dbm, start, stop):
    """Input IP3 in dBm from a two-tone record: pin + (P_fund - P_im3) / 2."""
    if not 0 < f1 < f2 < 2 * f1:
        raise DataError(f"tones must satisfy 0 < f1 < f2 < 2 f1, got {f1:.6g} and {f2:.6g} Hz")
    duration = stop - start
    tones = {"f1": f1, "f2": f2, "2f1-f2": 2 * f1 - f2, "2f2-f1": 2 * f2 - f1}
    cycles = {label: whole_cycles(frequency, duration, label) for label, frequency in tones.items()}

    # one point per data interval, so a uniform record is used as it is, and at
    # least ten per period of the highest tone
    intervals = np.count_nonzero((time >= start) & (time <= stop)) - 1
    points = max(intervals, 10 * cycles["2f2-f1"])
    samples = uniform_record(time, np.asarray(values, dtype=float), start, stop, points)
    samples = samples - samples.mean()

    levels = {label: tone_db(samples, count) for label, count in cycles.items()}
    fundamental = (levels["f1"] + levels["f2"]) / 2
    intermod = max(levels["2f1-f2"], levels["2f2-f1"])
    return float(pin_dbm + (fundamental - intermod) / 2)
