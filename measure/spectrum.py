"""Coherent spectrum of the decimated I and Q samples of the channel.

Quadrature sign. The LO phases come in the order lo_ip, lo_qp, lo_in, lo_qn, so
every Q window opens a quarter LO period (T/4) after the matching I window.
Each path takes charge samples at 2Fc, straight on its + window and crossed on
its - window, which is a multiplication by (-1)^n at 2Fc, that is by a square
wave at Fc, followed by the sinc^2 low-pass. Take impulse samples for clarity
and an input cos(w t) with w = wc + dw above Fc. The I path sees

    I[n] = (-1)^n cos(w n T/2) = cos(wc n T/2) cos(w n T/2) -> 1/2 cos(dw t)

and the Q path, sampled T/4 later with the same alternation, sees

    Q[n] = cos(wc n T/2) cos(w (n T/2 + T/4)) -> 1/2 cos(dw t + w T/4)

with w T/4 = pi/2 + dw T/4. Windows of equal length change both paths alike.
So Q leads I by 90 degrees (plus dw T/4, 0.7 degrees for the in-channel tone),
and an LO order with Q windows ahead of I (lo_ip, lo_qn, lo_in, lo_qp) gives
-90 degrees instead. The complex baseband is built as z = I - jQ when Q is
expected to lead and z = I + jQ when it is expected to lag, so an input above
Fc always lands on bin +1 and sideband_db is positive when the sign is right.
"""

import numpy as np

from .wrdata import DataError

FC = 433.92e6
OUTPUT_PERIOD = 2 / FC
RECORD_COUNT = 64
WANTED_BIN = 1
ALIAS_BIN = 2

# EMF peak for -40 dBm available from 50 ohm, twice the matched voltage
DEFAULT_EMF = 2 * np.sqrt(2 * 50 * 1e-7)


def emf_of_level(pin_dbm, resistance=50.0):
    """Peak emf of a source of this resistance that makes pin_dbm available."""
    return float(np.sqrt(8 * resistance * 1e-3 * 10 ** (pin_dbm / 10)))


def sample_at(time, values, t0, period, count):
    """Values at t0 + k*period (k < count) by linear interpolation, failing outside the data."""
    if count < 8:
        raise DataError(f"a record needs at least 8 samples, got {count}")
    if not period > 0:
        raise DataError(f"sample period must be positive, got {period}")
    instants = t0 + period * np.arange(count)

    # allow float rounding on the last instant, nothing more
    slack = 1e-9 * period
    if instants[0] < time[0] - slack or instants[-1] > time[-1] + slack:
        raise DataError(
            f"record {instants[0]:.6g} s to {instants[-1]:.6g} s lies outside the data "
            f"({time[0]:.6g} s to {time[-1]:.6g} s)")
    instants = np.clip(instants, time[0], time[-1])
    return np.interp(instants, time, values)


def tone_amplitude(samples, index):
    """Peak amplitude of a real record at DFT bin index, 2|X[k]|/N after removing the mean."""
    samples = np.asarray(samples, dtype=float)
    spectrum = np.fft.fft(samples - samples.mean())
    return 2 * abs(spectrum[index]) / len(samples)


def gain_db(samples, emf, index=WANTED_BIN):
    """Conversion gain in dB from the source EMF peak to the tone at bin index."""
    amplitude = tone_amplitude(samples, index)
    if amplitude <= 0:
        raise DataError(f"no signal at bin {index}")
    return 20 * np.log10(amplitude / emf)


def rejection_db(samples, wanted=WANTED_BIN, alias=ALIAS_BIN):
    """Ratio in dB of the wanted tone's amplitude to the alias tone's."""
    alias_amplitude = tone_amplitude(samples, alias)
    if alias_amplitude <= 0:
        raise DataError(f"alias bin {alias} is exactly zero, rejection is undefined")
    return 20 * np.log10(tone_amplitude(samples, wanted) / alias_amplitude)


def expected_q_phase_deg(q_follows_i=True):
    """Phase of Q against I at baseband for an input above Fc: +90 when Q windows follow I windows."""
    return 90.0 if q_follows_i else -90.0


def iq_phase_deg(i_samples, q_samples, index=WANTED_BIN):
    """Phase of Q relative to I at bin index, in degrees from -180 to 180."""
    i_bin = np.fft.fft(np.asarray(i_samples) - np.mean(i_samples))[index]
    q_bin = np.fft.fft(np.asarray(q_samples) - np.mean(q_samples))[index]
    if i_bin == 0 or q_bin == 0:
        raise DataError(f"no signal at bin {index} to take a phase from")
    return float(np.degrees(np.angle(q_bin / i_bin)))


def sideband_db(i_samples, q_samples, q_follows_i=True, index=WANTED_BIN):
    """Wanted over image sideband in dB of the complex baseband, positive when the quadrature sign is right."""
    sign = -1 if expected_q_phase_deg(q_follows_i) > 0 else 1
    baseband = np.asarray(i_samples) + sign * 1j * np.asarray(q_samples)
    spectrum = np.fft.fft(baseband - baseband.mean())
    if spectrum[-index] == 0:
        raise DataError(f"image bin -{index} is exactly zero, sideband ratio is undefined")
    return float(20 * np.log10(abs(spectrum[index]) / abs(spectrum[-index])))


def plot_spectrum(path, i_samples, q_samples, period):
    """Write a PNG of both paths' output spectra in dBV against bin frequency."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    count = len(i_samples)
    bins = np.arange(1, count // 2)
    frequency_mhz = bins / (count * period) / 1e6
    figure, axes = plt.subplots(figsize=(7, 4))
    for label, samples in (("I", i_samples), ("Q", q_samples)):
        amplitude = np.array([tone_amplitude(samples, k) for k in bins])
        axes.plot(frequency_mhz, 20 * np.log10(np.maximum(amplitude, 1e-12)), marker=".", label=label)
    axes.set_xlabel("output frequency (MHz)")
    axes.set_ylabel("amplitude (dBV)")
    axes.grid(True, alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(path, dpi=120)
    plt.close(figure)
