"""Start-up time of the bias reference after the supply ramp."""

import sys

import numpy as np

from .cli import format_figures, input_path, parser, run
from .wrdata import DataError, find_vector, read_table

PROG = "measure.startup"
DEFAULT_NAME = "startup.txt"

# a failed start reads as the record length, so the record must outlast the
# specification's 5 us start-up limit
MIN_RECORD = 6e-6


def settle_time(time, values, expected, tolerance):
    """Time after which values stay within tolerance of expected to the end, or None if they end outside."""
    band = tolerance * abs(expected)
    error = np.abs(np.asarray(values) - expected)
    outside = np.nonzero(error > band)[0]
    if len(outside) == 0:
        return float(time[0])
    last = int(outside[-1])
    if last == len(time) - 1:
        return None

    # interpolate where the error enters the band
    fraction = (error[last] - band) / (error[last] - error[last + 1])
    return float(time[last] + fraction * (time[last + 1] - time[last]))


def startup_figures(time, values, expected, tolerance=0.05, ramp_end=1e-6, minimum=None, hold=0.5e-6,
                    min_record=MIN_RECORD):
    """(figures, started): start_us, which is the record length when the reference never settles."""
    if not 0 < tolerance < 1:
        raise DataError(f"tolerance must lie between 0 and 1, got {tolerance}")
    needed = max(ramp_end + hold, min_record)
    if time[-1] < needed:
        raise DataError(f"record ends at {time[-1]:.6g} s, it must reach {needed:.6g} s")
    record_us = float(time[-1]) * 1e6
    if expected == 0 or (minimum is not None and abs(expected) < minimum):
        return {"start_us": record_us}, False

    # a value that only enters the band in the last hold time has not shown it stays there
    settled = settle_time(time, values, expected, tolerance)
    if settled is None or settled > time[-1] - hold:
        return {"start_us": record_us}, False
    return {"start_us": settled * 1e6}, True


def expected_from_table(vectors, path):
    """The constant vector 'expected' that the deck writes from its operating point."""
    column = vectors["expected"]
    value = float(column[-1])
    if np.iscomplexobj(column) or np.ptp(column) > 1e-9 * max(abs(value), 1e-30):
        raise DataError(f"{path}: vector 'expected' is not a real constant")
    return value


def main(argv=None):
    arguments = parser(PROG, "Bias start-up time from startup.txt.", DEFAULT_NAME)
    arguments.add_argument("--vector", help="reference output to judge (default: the one vector besides 'expected')")
    arguments.add_argument("--ramp-end", type=float, default=1e-6, help="end of the supply ramp in s")
    arguments.add_argument("--expected", type=float, help="working-state value (default: the vector 'expected')")
    arguments.add_argument("--minimum", type=float,
                           help="smallest magnitude of the expected value that shows a working state")
    arguments.add_argument("--tolerance", type=float, default=0.05, help="relative settling band")
    arguments.add_argument("--hold", type=float, default=0.5e-6,
                           help="time in s the value must stay in band before the record ends")
    arguments.add_argument("--min-record", type=float, default=MIN_RECORD, help="shortest record accepted, in s")
    options = arguments.parse_args(argv)

    def body():
        path = input_path(options.file, DEFAULT_NAME)
        _, time, vectors = read_table(path)
        if options.vector:
            values = find_vector(vectors, options.vector, path)
        else:
            names = [name for name in vectors if name != "expected"]
            if len(names) != 1:
                raise DataError(f"{path}: give --vector, the table has {len(names)} candidates ({', '.join(names)})")
            values = vectors[names[0]]
        if np.iscomplexobj(values):
            raise DataError(f"{path}: reference output must be real")
        if options.expected is not None:
            expected = options.expected
        elif "expected" in vectors:
            expected = expected_from_table(vectors, path)
        else:
            raise DataError(f"{path}: no vector 'expected' and no --expected")

        figures, started = startup_figures(time, values, expected, options.tolerance, options.ramp_end,
                                           options.minimum, options.hold, options.min_record)
        lines = format_figures(figures)
        if not started:
            lines.append(f"the reference did not start: it never settled within {options.tolerance:.0%} "
                         f"of {expected:.6g} for good, so start_us is the record length")
        return lines

    return run(PROG, body)


if __name__ == "__main__":
    sys.exit(main())
