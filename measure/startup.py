"""Start-up time of the bias reference from its stuck state, judged against a fixed current window."""

import sys

import numpy as np

from .cli import format_figures, input_path, parser, run
from .wrdata import DataError, find_vector, read_table

PROG = "measure.startup"
DEFAULT_NAME = "startup.txt"

# a failed start reads as the record length, so the record must outlast the
# specification's 5 us start-up limit
MIN_RECORD = 6e-6


def entry_time(time, values, low, high):
    """Time after which values stay inside [low, high] to the end, or None if they end outside."""
    values = np.asarray(values, dtype=float)
    outside = np.nonzero((values < low) | (values > high))[0]
    if len(outside) == 0:
        return float(time[0])
    last = int(outside[-1])
    if last == len(time) - 1:
        return None

    # interpolate the crossing of the bound that was left behind
    bound = low if values[last] < low else high
    fraction = (bound - values[last]) / (values[last + 1] - values[last])
    return float(time[last] + fraction * (time[last + 1] - time[last]))


def startup_figures(time, current, start_node, low, high, hold=0.5e-6, min_record=MIN_RECORD):
    """(figures, started): start_us, which is the record length when the current never stays in the window."""
    if not 0 < low < high:
        raise DataError(f"the window must satisfy 0 < low < high, got {low:g} and {high:g}")
    time = np.asarray(time, dtype=float)
    if len(time) < 2 or np.any(np.diff(time) <= 0):
        raise DataError("time must rise strictly")
    if time[-1] < max(hold, min_record):
        raise DataError(f"record ends at {time[-1]:.6g} s, it must reach {max(hold, min_record):.6g} s")
    figures = {"start_us": float(time[-1]) * 1e6,
               "mirror_ua": float(current[-1]) * 1e6,
               "start_node_v": float(start_node[-1])}

    # a current that only enters the window in the last hold time has not shown it stays there
    entered = entry_time(time, current, low, high)
    if entered is None or entered > time[-1] - hold:
        return figures, False
    figures["start_us"] = entered * 1e6
    return figures, True


def main(argv=None):
    arguments = parser(PROG, "Bias start-up time from startup.txt.", DEFAULT_NAME)
    arguments.add_argument("--low", type=float, required=True, help="lowest working mirror current in A")
    arguments.add_argument("--high", type=float, required=True, help="highest working mirror current in A")
    arguments.add_argument("--current", default="iref", help="name of the mirror current vector")
    arguments.add_argument("--start-node", default="start_node", help="name of the start-up node's voltage")
    arguments.add_argument("--hold", type=float, default=0.5e-6,
                           help="time in s the current must stay in the window before the record ends")
    arguments.add_argument("--min-record", type=float, default=MIN_RECORD, help="shortest record accepted, in s")
    options = arguments.parse_args(argv)

    def body():
        path = input_path(options.file, DEFAULT_NAME)
        _, time, vectors = read_table(path)
        current = find_vector(vectors, options.current, path)
        start_node = find_vector(vectors, options.start_node, path)
        if np.iscomplexobj(current) or np.iscomplexobj(start_node):
            raise DataError(f"{path}: start-up vectors must be real")
        figures, started = startup_figures(time, current, start_node, options.low, options.high,
                                           options.hold, options.min_record)
        lines = format_figures(figures)
        if not started:
            lines.append(f"the reference did not start: its mirror current never stayed between "
                         f"{options.low:.3g} and {options.high:.3g} A, so start_us is the record length")
        return lines

    return run(PROG, body)


if __name__ == "__main__":
    sys.exit(main())
