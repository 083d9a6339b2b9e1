"""The sinc² coefficients referred to dec, fitted from a multitone run of the channel."""

import sys

import numpy as np

from .cli import format_figures, input_path, logic_level, parser, run
from .settle import fall_starts
from .wrdata import DataError, find_vector, read_table

PROG = "measure.impulse"
DEFAULT_NAME = "impulse.txt"
TAPS = 8
SPAN = 12
CELLS = 12
LO_PERIOD = 1 / 433.92e6


def window_ends(time, lo_pos, lo_neg, level):
    """Times where the I+ and I- gates start to fall, in order, and their signs: +1 for I+."""
    ends = [(when, 1) for when in fall_starts(time, lo_pos, level)]
    ends += [(when, -1) for when in fall_starts(time, lo_neg, level)]
    ends.sort()
    if len(ends) < 2 * SPAN:
        raise DataError(f"only {len(ends)} integration windows in the record")
    signs = [sign for _, sign in ends]
    if any(a == b for a, b in zip(signs, signs[1:])):
        raise DataError("the I+ and I- windows do not alternate")
    return np.array([when for when, _ in ends]), np.array(signs)


def fit(samples, outputs, newest):
    """Least-squares fit of output[m] = hold * output[m-1] + sum_k g[k] * samples[newest[m] - k].

    Returns (g with the newest window first, hold, relative rms residual).
    """
    rows, targets = [], []
    for m in range(1, len(outputs)):
        if newest[m] - SPAN + 1 < 0:
            continue
        rows.append(np.concatenate(([outputs[m - 1]], samples[newest[m] - SPAN + 1:newest[m] + 1][::-1])))
        targets.append(outputs[m])
    if len(rows) < 2 * (SPAN + 1):
        raise DataError(f"{len(rows)} output samples are too few to fit {SPAN + 1} terms")
    rows, targets = np.array(rows), np.array(targets)
    solution, *_ = np.linalg.lstsq(rows, targets, rcond=None)
    residual = np.sqrt(np.mean((rows @ solution - targets) ** 2)) / np.sqrt(np.mean(targets ** 2))
    return solution[1:], solution[0], residual


def coefficients(taps):
    """The seven taps of largest energy and the newer one after them, oldest first, 16 units in all.

    The newest of the eight is the zero coefficient, which no energy search can place.
    """
    energy = [np.sum(taps[start:start + TAPS - 1] ** 2) for start in range(1, SPAN - TAPS + 2)]
    start = 1 + int(np.argmax(energy))
    chosen = taps[start - 1:start - 1 + TAPS][::-1]
    total = np.sum(np.abs(chosen))
    if total < 1e-12:
        raise DataError("the fitted filter is zero")
    return 16 * chosen / total


def cell_samples(time, vectors, ends, signs, level, path):
    """Each window's sample referred to dec: the voltage of the cell that took it, with the sign of
    the pair that fed that cell. The sign is read off dec, by correlation over all of the cell's
    windows, because dec also carries the LNTA current's drop across the switches."""
    dec = np.interp(ends, time, find_vector(vectors, "dec_p", path) - find_vector(vectors, "dec_n", path))
    selects = [find_vector(vectors, f"sel{cell}", path) for cell in range(CELLS)]
    differential = [find_vector(vectors, f"cell{cell}_p", path) - find_vector(vectors, f"cell{cell}_n", path)
                    for cell in range(CELLS)]
    cells, voltages = np.zeros(len(ends), dtype=int), np.zeros(len(ends))
    for index, (end, sign) in enumerate(zip(ends, signs)):
        # the next select on the other node is already on; cells 0, 2, ... take the I+ windows
        chosen = [cell for cell in range(int(sign < 0), CELLS, 2) if np.interp(end, time, selects[cell]) > level]
        if len(chosen) != 1:
            raise DataError(f"{len(chosen)} cell selects are on at the window ending at {end:.4g} s")
        cells[index] = chosen[0]
        voltages[index] = np.interp(end, time, differential[chosen[0]])
    samples = np.zeros(len(ends))
    for cell in range(CELLS):
        mine = cells == cell
        if not np.any(mine):
            raise DataError(f"cell {cell} took no window")
        samples[mine] = voltages[mine] * np.sign(np.dot(voltages[mine], dec[mine]))
    return samples


def impulse_figures(time, vectors, level, t_first, path="impulse.txt"):
    """c0 to c7 referred to dec, the output hold factor and the fit residual."""
    ends, signs = window_ends(time, find_vector(vectors, "lo_pos", path), find_vector(vectors, "lo_neg", path), level)
    recent = ends > t_first - (SPAN + 2) * LO_PERIOD / 2
    ends, signs = ends[recent], signs[recent]
    output = find_vector(vectors, "filt_p", path) - find_vector(vectors, "filt_n", path)
    samples = cell_samples(time, vectors, ends, signs, level, path)

    best = None
    for phase in (0, 1):
        instants = np.arange(t_first + phase * LO_PERIOD, time[-1], 2 * LO_PERIOD)
        newest = np.searchsorted(ends, instants) - 1
        keep = newest >= 0
        taps, hold, residual = fit(samples, np.interp(instants[keep], time, output), newest[keep])
        if best is None or residual < best[2]:
            best = (taps, hold, residual)
    taps, hold, residual = best
    figures = {f"c{index}": value for index, value in enumerate(coefficients(taps))}
    figures |= {"hold": hold, "fit_residual_pct": 100 * residual}
    return figures


def main(argv=None):
    arguments = parser(PROG, "Sinc² coefficients referred to dec, from a multitone channel run.", DEFAULT_NAME)
    arguments.add_argument("--level", type=float, help="half the supply in V (default: from $SIGNOFF_VDD)")
    arguments.add_argument("--t-first", type=float, required=True,
                           help="first output sampling instant in s, 150 ps before an I+ window opens")
    options = arguments.parse_args(argv)

    def body():
        level = logic_level(options.level)
        path = input_path(options.file, DEFAULT_NAME)
        _, time, vectors = read_table(path)
        return format_figures(impulse_figures(time, vectors, level, options.t_first, path))

    return run(PROG, body)


if __name__ == "__main__":
    sys.exit(main())
