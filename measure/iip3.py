"""LNTA input IP3 from iip3.txt."""

import sys

import numpy as np

from .cli import format_figures, input_path, parser, run
from .intermod import iip3_dbm
from .wrdata import DataError, find_vector, read_table


def main(argv=None):
    arguments = parser("measure.iip3", "Two-tone IIP3 from the LNTA differential output.", "iip3.txt")
    arguments.add_argument("--f1", type=float, required=True, help="lower tone in Hz")
    arguments.add_argument("--f2", type=float, required=True, help="upper tone in Hz")
    arguments.add_argument("--pin-dbm", type=float, required=True, help="available power per tone in dBm")
    arguments.add_argument("--start", type=float, required=True, help="start of the record window in s")
    arguments.add_argument("--stop", type=float, help="end of the record window in s (default: end of data)")
    arguments.add_argument("--vector", help="output vector (default: the only one in the table)")
    options = arguments.parse_args(argv)

    def body():
        path = input_path(options.file, "iip3.txt")
        _, time, vectors = read_table(path)
        if options.vector:
            values = find_vector(vectors, options.vector, path)
        elif len(vectors) == 1:
            values = next(iter(vectors.values()))
        else:
            raise DataError(f"{path}: give --vector, the table has {len(vectors)} vectors")
        if np.iscomplexobj(values):
            raise DataError(f"{path}: output must be a real vector")
        stop = options.stop if options.stop is not None else float(time[-1])
        figure = iip3_dbm(time, values, options.f1, options.f2, options.pin_dbm, options.start, stop)
        return format_figures({"iip3_dbm": figure})

    return run("measure.iip3", body)


if __name__ == "__main__":
    sys.exit(main())
