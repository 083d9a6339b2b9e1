"""Alias rejection of the sinc^2 bank alone from bank.txt.

The bank bench drives both sampling nodes with held samples of two tones: the
in-channel tone 13.56 MHz above Fc and the alias 6.78 MHz above Fc + 216.96 MHz.
A record of 32 outputs at 216.96 MS/s has 6.78 MHz bins, so the in-channel tone
lands in bin 2 and the alias in bin 1. Both tones are coherent over the record.
"""

import sys

import numpy as np

from . import spectrum
from .cli import format_figures, input_path, parser, run
from .wrdata import DataError, find_vector, read_table

PROG = "python3 -m measure.bank"
DEFAULT_NAME = "bank.txt"
RECORD_COUNT = 32
WANTED_BIN = 2
ALIAS_BIN = 1

# differential peak of each tone at the sampling nodes, the deck's tone parameter
DEFAULT_TONE = 0.05


def bank_figures(time, output, t0, period=spectrum.OUTPUT_PERIOD, count=RECORD_COUNT, tone=DEFAULT_TONE):
    """rejection_db (in-channel over alias) and gain_db (in-channel output over its input peak)."""
    if not tone > 0:
        raise DataError(f"tone amplitude must be positive, got {tone}")
    samples = spectrum.sample_at(time, output, t0, period, count)
    wanted = spectrum.tone_amplitude(samples, WANTED_BIN)
    if wanted <= 0:
        raise DataError(f"no signal at bin {WANTED_BIN}")
    return {
        "rejection_db": spectrum.rejection_db(samples, WANTED_BIN, ALIAS_BIN),
        "gain_db": 20 * np.log10(wanted / tone),
    }


def main(argv=None):
    arguments = parser(PROG, "Bank alias rejection from a coherent 32-sample record.", DEFAULT_NAME)
    arguments.add_argument("--t0", type=float,
                           help="time of the first sample in s (default: last sample on the last time point)")
    arguments.add_argument("--period", type=float, default=spectrum.OUTPUT_PERIOD, help="output sample period in s")
    arguments.add_argument("--count", type=int, default=RECORD_COUNT, help="samples in the record")
    arguments.add_argument("--tone", type=float, default=DEFAULT_TONE, help="differential input peak of each tone in V")
    options = arguments.parse_args(argv)

    def body():
        path = input_path(options.file, DEFAULT_NAME)
        _, time, vectors = read_table(path)
        t0 = options.t0 if options.t0 is not None else time[-1] - (options.count - 1) * options.period
        output = find_vector(vectors, "out", path)
        return format_figures(bank_figures(time, output, t0, options.period, options.count, options.tone))

    return run(PROG, body)


if __name__ == "__main__":
    sys.exit(main())
