"""Noise figure of the LNTA with its match, from the input-referred noise at the source EMF."""

import sys

import numpy as np

from .cli import format_figures, input_path, parser, run
from .sweep import BAND_HIGH, BAND_LOW, FC, band_points, value_at
from .wrdata import DataError, find_vector, read_table

BOLTZMANN = 1.380649e-23
T0 = 290.0
RS = 50.0


def nf_db(vn, rs=RS):
    """Noise figure in dB from the EMF-referred noise density vn (V/sqrt(Hz)) of a noiseless source rs."""
    vn = np.asarray(vn, dtype=float)
    return 10 * np.log10(1 + vn**2 / (4 * BOLTZMANN * T0 * rs))


def noise_figures(frequency, vn, rs=RS, low=BAND_LOW, high=BAND_HIGH, centre=FC):
    """Worst noise figure over the band and the figure at the centre."""
    if np.iscomplexobj(vn):
        raise DataError("input noise must be a real vector")
    if np.any(vn < 0):
        raise DataError("input noise density has negative values")
    _, band = band_points(frequency, vn, low, high)
    return {
        "nf_db": float(np.max(nf_db(band, rs))),
        "nf_fc_db": float(nf_db(value_at(frequency, vn, centre), rs)),
    }


def main(argv=None):
    arguments = parser("measure.noise", "Worst noise figure over 425 to 443 MHz from noise.txt.", "noise.txt")
    arguments.add_argument("--vector", default="inoise_spectrum", help="name of the input noise density")
    arguments.add_argument("--rs", type=float, default=RS, help="source resistance in ohm")
    options = arguments.parse_args(argv)

    def body():
        path = input_path(options.file, "noise.txt")
        _, frequency, vectors = read_table(path)
        return format_figures(noise_figures(frequency, find_vector(vectors, options.vector, path), options.rs))

    return run("measure.noise", body)


if __name__ == "__main__":
    sys.exit(main())
