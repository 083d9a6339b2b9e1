"""Gain, alias rejection and quadrature of the channel from channel.txt."""

import os
import sys

from . import spectrum
from .cli import format_figures, input_path, parser, run
from .wrdata import DataError, find_vector, read_table

PROG = "measure.channel"
DEFAULT_NAME = "channel.txt"
DEFAULT_LO_ORDER = "lo_ip,lo_qp,lo_in,lo_qn"


def q_follows_i(lo_order):
    """True when the Q+ window comes a quarter period after the I+ window in the LO order."""
    phases = [name.strip() for name in lo_order.split(",")]
    if sorted(phases) != ["lo_in", "lo_ip", "lo_qn", "lo_qp"]:
        raise DataError(f"LO order must list lo_ip, lo_qp, lo_in, lo_qn once each, got {lo_order!r}")
    start = phases.index("lo_ip")
    rotated = phases[start:] + phases[:start]
    if rotated[2] != "lo_in":
        raise DataError(f"LO order {lo_order!r} does not put lo_in half a period after lo_ip")
    return rotated[1] == "lo_qp"


def source_emf(level):
    """Tone emf for a level sweep's setting in dBm, or the -40 dBm default where there is none."""
    if level is None or level == "":
        return spectrum.DEFAULT_EMF
    try:
        return spectrum.emf_of_level(float(level))
    except ValueError as error:
        raise DataError(f"input level {level!r} is not a number of dBm") from error


def channel_figures(time, vectors, t0, period, count, emf, lo_order=DEFAULT_LO_ORDER, png=None, path="channel.txt"):
    """All channel figures from the filter output voltages, as a dict name -> value."""
    follows = q_follows_i(lo_order)
    sampled = {name: spectrum.sample_at(time, find_vector(vectors, name, path), t0, period, count)
               for name in ("filt_ip", "filt_in", "filt_qp", "filt_qn")}
    i_samples = sampled["filt_ip"] - sampled["filt_in"]
    q_samples = sampled["filt_qp"] - sampled["filt_qn"]

    gain_i = spectrum.gain_db(i_samples, emf)
    gain_q = spectrum.gain_db(q_samples, emf)
    figures = {
        "gain_db": min(gain_i, gain_q),
        "rejection_db": min(spectrum.rejection_db(i_samples), spectrum.rejection_db(q_samples)),
        "gain_i_db": gain_i,
        "gain_q_db": gain_q,
        "iq_gain_error_db": abs(gain_i - gain_q),
        "sideband_db": spectrum.sideband_db(i_samples, q_samples, follows),
        "iq_phase_deg": spectrum.iq_phase_deg(i_samples, q_samples),
    }
    if png:
        spectrum.plot_spectrum(png, i_samples, q_samples, period)
    return figures


def main(argv=None):
    arguments = parser(PROG, "Channel gain and alias rejection from a coherent 64-sample record.", DEFAULT_NAME)
    arguments.add_argument("--t0", type=float,
                           help="time of the first sample in s (default: last sample on the last time point)")
    arguments.add_argument("--period", type=float, default=spectrum.OUTPUT_PERIOD, help="output sample period in s")
    arguments.add_argument("--count", type=int, default=spectrum.RECORD_COUNT, help="samples in the record")
    arguments.add_argument("--emf", type=float,
                           help="source EMF peak of each tone in V (default: the level in $SIGNOFF_PIN_DBM, "
                                "else -40 dBm from 50 ohm)")
    arguments.add_argument("--lo-order", default=DEFAULT_LO_ORDER, help="LO phases in time order")
    arguments.add_argument("--png", help="write the output spectrum to this PNG")
    options = arguments.parse_args(argv)

    def body():
        path = input_path(options.file, DEFAULT_NAME)
        _, time, vectors = read_table(path)
        emf = options.emf if options.emf is not None else source_emf(os.environ.get("SIGNOFF_PIN_DBM"))
        t0 = options.t0 if options.t0 is not None else time[-1] - (options.count - 1) * options.period
        figures = channel_figures(time, vectors, t0, options.period, options.count, emf,
                                  options.lo_order, options.png, path)
        return format_figures(figures)

    return run(PROG, body)


if __name__ == "__main__":
    sys.exit(main())
