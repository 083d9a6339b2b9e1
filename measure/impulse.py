"""The sinc² coefficients referred to dec, fitted on the reads of a multitone channel run.

A read's result is fitted against the voltages of the groups it joins, with each bank's own
weights, rather than against the samples the cells took, which eight tones leave too nearly
dependent to tell the taps apart.
"""

import sys

import numpy as np

from .cli import format_figures, input_path, logic_level, parser, run
from .settle import crossings, fall_starts
from .wrdata import DataError, find_vector, read_table

PROG = "measure.impulse"
DEFAULT_NAME = "impulse.txt"
BANKS = 3
CELLS = 4
LO_PERIOD = 1 / 433.92e6

# a read starts and ends where its phase crosses a tenth of the supply, and the output is
# taken this long after the end, once the read switches are off
SETTLED = 100e-12

# below this, the reads do not determine every weight
LEAST_SINGULAR = 1e-3


def groups(bank):
    """(cell, group) of the groups of a bank: A of cells 0 to 3, B of cells 0 to 2."""
    return [(cell, "a") for cell in range(CELLS)] + [(cell, "b") for cell in range(CELLS - 1)]


def group_voltage(vectors, bank, cell, group, path):
    name = f"g{bank}{cell}{group}"
    return find_vector(vectors, name + "p", path) - find_vector(vectors, name + "n", path)


def cell_signs(time, vectors, level, path):
    """+1 or -1 for each cell, by correlation of its group A with dec at its windows' ends."""
    lo_ends = np.sort(np.concatenate([fall_starts(time, find_vector(vectors, name, path), level)
                                      for name in ("lo_pos", "lo_neg")]))
    dec = find_vector(vectors, "dec_p", path) - find_vector(vectors, "dec_n", path)
    signs = {}
    for bank in range(BANKS):
        for cell in range(CELLS):
            select = find_vector(vectors, f"sel{CELLS * bank + cell}", path)
            ends = lo_ends[np.interp(lo_ends, time, select) > level]
            if len(ends) < 2:
                raise DataError(f"{path}: cell {cell} of bank {bank} took {len(ends)} windows")
            held = np.interp(ends, time, group_voltage(vectors, bank, cell, "a", path))
            product = np.dot(held, np.interp(ends, time, dec))
            if product == 0:
                raise DataError(f"{path}: cell {cell} of bank {bank} holds nothing that follows dec")
            signs[bank, cell] = float(np.sign(product))
    return signs


def reads(time, vectors, level, after, path):
    """(start, end, bank of group A) of every complete read from time after, group B's bank checked."""
    low = level / 5
    found = []
    starts_b = {bank: crossings(time, find_vector(vectors, f"rdb{bank}", path), low, True) for bank in range(BANKS)}
    for bank in range(BANKS):
        phase = find_vector(vectors, f"rda{bank}", path)
        ends = crossings(time, phase, low, False)
        for start in crossings(time, phase, low, True):
            later = ends[ends > start]
            if start < after or not len(later) or later[0] + SETTLED > time[-1]:
                continue
            partner = [other for other in range(BANKS) if np.any(np.abs(starts_b[other] - start) < 100e-12)]
            if partner != [(bank + 1) % BANKS]:
                raise DataError(f"{path}: group A of bank {bank} is read at {start:.4g} s with group B of banks {partner}")
            found.append((start, later[0], bank))
    found.sort()
    if len(found) < 3 * (1 + BANKS * (2 * CELLS - 1) + BANKS) // 2:
        raise DataError(f"{path}: {len(found)} reads are too few to fit")
    return found


def solve(rows, targets, what):
    rows, targets = np.array(rows), np.array(targets)
    scale = np.linalg.norm(rows, axis=0)
    if np.any(scale == 0):
        raise DataError(f"{what}: a weight has no data")
    singular = np.linalg.svd(rows / scale, compute_uv=False)
    if singular[-1] < LEAST_SINGULAR * singular[0]:
        raise DataError(f"{what}: the data do not determine every weight")
    solution, *_ = np.linalg.lstsq(rows, targets, rcond=None)
    size = np.sqrt(np.mean(targets ** 2))
    error = np.sqrt(np.mean((rows @ solution - targets) ** 2))
    return solution, error / size if size > 0 else error


def impulse_figures(time, vectors, level, t_first, path="impulse.txt"):
    """c0 to c6 referred to dec, their spread over the banks, the weight on newer samples,
    the output hold factor and the fit residual."""
    output = find_vector(vectors, "filt_p", path) - find_vector(vectors, "filt_n", path)
    signs = cell_signs(time, vectors, level, path)
    taps = len(groups(0))

    # each read: output after = hold * output before + the bank's weights * the groups it joins
    rows, targets, after = [], [], []
    for start, end, bank in reads(time, vectors, level, t_first - 5 * 2 * LO_PERIOD, path):
        row = np.zeros(1 + BANKS * taps + BANKS)
        row[0] = np.interp(start, time, output)
        for index, (cell, group) in enumerate(groups(0)):
            owner = bank if group == "a" else (bank + 1) % BANKS
            column = 1 + owner * taps + index
            row[column] = signs[owner, cell] * np.interp(start, time, group_voltage(vectors, owner, cell, group, path))
        row[1 + BANKS * taps + bank] = 1.0
        rows.append(row)
        targets.append(np.interp(end + SETTLED, time, output))
        after.append((end + SETTLED, bank))
    solution, residual = solve(rows, targets, f"{path}: reads")
    hold = solution[0]
    weights = solution[1:1 + BANKS * taps].reshape(BANKS, taps)
    total = np.sum(np.abs(weights)) / BANKS
    if not total > 0:
        raise DataError(f"{path}: the fitted weights are zero")
    scale = 16 / total
    coefficients = weights.mean(axis=0) * scale
    spread = (weights.max(axis=0) - weights.min(axis=0)) * scale

    # after the read: the change of the held output up to the next sampling instant, against the
    # samples that the integrating bank takes meanwhile
    instants = t_first + 2 * LO_PERIOD * np.arange(int((time[-1] - t_first) // (2 * LO_PERIOD)) + 1)
    rows, targets = [], []
    for moment, bank in after:
        following = instants[(instants > moment) & (instants < moment + 2 * LO_PERIOD)]
        if not len(following):
            continue
        integrating = (bank - 1) % BANKS
        held = np.interp(moment, time, output)
        row = [held] + [signs[integrating, cell] * np.interp(following[0], time,
                                                             group_voltage(vectors, integrating, cell, "a", path))
                        for cell in range(CELLS)]
        rows.append(row + [float(bank == other) for other in range(BANKS)])
        targets.append(np.interp(following[0], time, output) - held)
    if len(rows) < 3 * (CELLS + 1 + BANKS):
        raise DataError(f"{path}: {len(rows)} sampling instants follow a read, too few to fit")
    newer, _ = solve(rows, targets, f"{path}: newer samples")
    newer = newer[1:1 + CELLS] * scale

    figures = {f"c{index}": value for index, value in enumerate(coefficients)}
    figures |= {"tap_spread": spread.max(), "newer": newer[np.argmax(np.abs(newer))], "hold": hold,
                "fit_residual_pct": 100 * residual}
    return figures


def main(argv=None):
    arguments = parser(PROG, "Sinc² coefficients referred to dec, from the reads of a multitone channel run.",
                       DEFAULT_NAME)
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
