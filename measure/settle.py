"""Charge-sharing residue at the end of each integration window, from settle.txt."""

import sys

import numpy as np

from .cli import format_figures, input_path, logic_level, parser, run
from .wrdata import DataError, find_vector, read_table

PROG = "measure.settle"
DEFAULT_NAME = "settle.txt"
CELLS = 4

# the bench charges each cell of bank 0 to 0.1 V differential, of which 40 to 60 mV meets the
# history capacitor; a much smaller step means the initial condition was lost in a failed
# operating point, and its residue would be a ratio of two small numbers
MIN_STEP = 0.02


def crossings(time, signal, level, rising):
    """Times where signal passes level upwards (rising) or downwards, by linear interpolation."""
    above = signal > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def fall_starts(time, gate, level):
    """Times where a gate starts to fall, through 90% of its swing (2 level)."""
    return crossings(time, gate, 1.8 * level, False)


def windows(time, gate, select, level):
    """(start, end) of every gate pulse that lies wholly inside a select pulse.

    A window starts where the gate rises through level and ends where it starts to fall, through
    90% of its swing (2 level), while every switch of the path is still fully on. What the switches
    inject as they open is a gain term of the transfer, not unsettled charge.
    """
    starts = crossings(time, gate, level, True)
    ends = crossings(time, gate, level, False)
    falls = fall_starts(time, gate, level)
    found = []
    for start in starts:
        later = ends[ends > start]
        if not len(later):
            continue
        inside = select[(time >= start) & (time <= later[0])]
        fall = falls[(falls > start) & (falls <= later[0])]
        if len(inside) and np.all(inside > level) and len(fall):
            found.append((start, fall[-1]))
    return found


def residue(time, history, cell, start, end, min_step=MIN_STEP):
    """Unsettled share of the history-to-cell step left when the window closes."""
    step = np.interp(start, time, history) - np.interp(start, time, cell)
    left = np.interp(end, time, history) - np.interp(end, time, cell)
    if abs(step) < min_step:
        raise DataError(f"the window at {start:.4g} s starts with a charge-sharing step of {abs(step):.3g} V, "
                        f"under the {min_step:g} V that the bench sets up")
    return abs(left / step)


def settle_figures(time, vectors, level, path="settle.txt"):
    """residual_pct, the worst over every window of cells 0 to 3, and the window count."""
    history = find_vector(vectors, "hist_p", path) - find_vector(vectors, "hist_n", path)
    gates = {0: find_vector(vectors, "lo_pos", path), 1: find_vector(vectors, "lo_neg", path)}
    worst, count = 0.0, 0
    for cell in range(CELLS):
        voltage = find_vector(vectors, f"cell{cell}_p", path) - find_vector(vectors, f"cell{cell}_n", path)
        select = find_vector(vectors, f"sel{cell}", path)
        for start, end in windows(time, gates[cell % 2], select, level):
            worst = max(worst, residue(time, history, voltage, start, end))
            count += 1
    if count == 0:
        raise DataError(f"{path}: no integration window lies inside a cell select")
    return {"residual_pct": 100 * worst, "windows": count}


def main(argv=None):
    arguments = parser(PROG, "Worst charge-sharing residue at the end of an integration window.", DEFAULT_NAME)
    arguments.add_argument("--level", type=float,
                           help="logic threshold of the gate and select lines in V (default: half of $SIGNOFF_VDD)")
    options = arguments.parse_args(argv)

    def body():
        level = logic_level(options.level)
        path = input_path(options.file, DEFAULT_NAME)
        _, time, vectors = read_table(path)
        return format_figures(settle_figures(time, vectors, level, path))

    return run(PROG, body)


if __name__ == "__main__":
    sys.exit(main())
