"""Input reflection of the LNTA with its match, from the differential input impedance."""

import sys

import numpy as np

from .cli import format_figures, input_path, parser, run
from .sweep import BAND_HIGH, BAND_LOW, FC, band_points, value_at
from .wrdata import DataError, find_vector, read_table

Z0 = 50.0


def s11(zin, z0=Z0):
    """Reflection coefficient of an impedance against z0."""
    return (np.asarray(zin) - z0) / (np.asarray(zin) + z0)


def s11_db(zin, z0=Z0):
    """20 log10 |S11| of an impedance against z0, floored at -300 dB for an exact match."""
    return 20 * np.log10(np.maximum(np.abs(s11(zin, z0)), 1e-15))


def match_figures(frequency, zin, low=BAND_LOW, high=BAND_HIGH, centre=FC):
    """Worst S11 in dB over the band and S11 at the centre, from a complex zin sweep."""
    if not np.iscomplexobj(zin):
        raise DataError("zin must be a complex vector (two columns)")
    _, band = band_points(frequency, zin, low, high)
    return {
        "s11_db": float(np.max(s11_db(band))),
        "s11_fc_db": float(s11_db(value_at(frequency, zin, centre))),
    }


def main(argv=None):
    arguments = parser("measure.match", "Worst S11 over 425 to 443 MHz from zin.txt.", "zin.txt")
    arguments.add_argument("--vector", default="zin", help="name of the complex input impedance")
    options = arguments.parse_args(argv)

    def body():
        path = input_path(options.file, "zin.txt")
        _, frequency, vectors = read_table(path)
        return format_figures(match_figures(frequency, find_vector(vectors, options.vector, path)))

    return run("measure.match", body)


if __name__ == "__main__":
    sys.exit(main())
