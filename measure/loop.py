"""Unity-gain crossover and phase margin of loop gains from an AC sweep.

Each loop gain T is the return ratio of a negative-feedback loop, delivered so
that T at low frequency is real and positive (angle near 0). The phase is
unwrapped from the lowest frequency, so the phase margin is 180 degrees plus
the angle of T at the crossover, that is 180 less the phase lag accumulated
since DC.
"""

import re

import numpy as np

from .wrdata import DataError


def crossover(frequency, gain, name="loop"):
    """(ugf_hz, pm_deg) of a complex loop gain: first fall of |T| through 1, interpolated in log f."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain)
    if not np.iscomplexobj(gain):
        raise DataError(f"{name}: loop gain must be a complex vector")
    if frequency[0] <= 0:
        raise DataError(f"{name}: sweep must start above 0 Hz for a log-frequency crossover")
    magnitude = np.abs(gain)
    if np.any(magnitude == 0):
        raise DataError(f"{name}: loop gain is exactly zero at some frequency")

    # the lowest point stands in for DC
    if not magnitude[0] > 1:
        raise DataError(f"{name}: |T| = {magnitude[0]:.4g} at {frequency[0]:.4g} Hz, no loop gain to judge")
    if not gain[0].real > 0:
        raise DataError(f"{name}: T at {frequency[0]:.4g} Hz has angle {np.degrees(np.angle(gain[0])):.1f} deg, "
                        "not a positive return ratio")
    if magnitude[-1] >= 1:
        raise DataError(f"{name}: |T| = {magnitude[-1]:.4g} at {frequency[-1]:.4g} Hz, sweep ends above crossover")

    below = np.nonzero(magnitude < 1)[0]
    first = int(below[0])
    if np.any(magnitude[first:] >= 1):
        again = first + int(np.argmax(magnitude[first:] >= 1))
        raise DataError(f"{name}: |T| rises above 1 again at {frequency[again]:.4g} Hz, "
                        "a loop with several crossovers is not judged here")

    phase = np.degrees(np.unwrap(np.angle(gain)))
    log_f = np.log(frequency[first - 1:first + 1])
    log_m = np.log(magnitude[first - 1:first + 1])
    fraction = (0 - log_m[0]) / (log_m[1] - log_m[0])
    ugf = float(np.exp(log_f[0] + fraction * (log_f[1] - log_f[0])))
    angle = phase[first - 1] + fraction * (phase[first] - phase[first - 1])
    return ugf, float(180 + angle)


def loop_label(vector_name):
    """Figure label of a loop vector: t_cmfb gives cmfb."""
    label = re.sub(r"[^0-9a-zA-Z]+", "_", vector_name.lower()).strip("_")
    if label.startswith("t_") and len(label) > 2:
        label = label[2:]
    if not label:
        raise DataError(f"loop vector name {vector_name!r} gives no label")
    return label


def stability_figures(frequency, loops):
    """phase_margin_deg (worst loop) with pm_<loop>_deg and ugf_<loop>_hz for every loop."""
    if not loops:
        raise DataError("no loop gain in the table")
    figures = {}
    margins = []
    for vector_name, gain in loops.items():
        label = loop_label(vector_name)
        if f"pm_{label}_deg" in figures:
            raise DataError(f"two loops share the label {label}")
        ugf, margin = crossover(frequency, gain, vector_name)
        figures[f"pm_{label}_deg"] = margin
        figures[f"ugf_{label}_hz"] = ugf
        margins.append(margin)
    return {"phase_margin_deg": min(margins), **figures}
