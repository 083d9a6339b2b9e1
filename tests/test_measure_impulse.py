import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import impulse
from measure.wrdata import DataError, write_table

ROOT = Path(__file__).resolve().parents[1]
T = impulse.LO_PERIOD
VDD = 1.2
SINC = np.array([1, -2, 3, -4, 3, -2, 1, 0], dtype=float)
HOPS = 60


def record(coefficients=SINC, hold=1 / 3, seed=1):
    """Gates, dec and a held output as the channel makes them; hops start at even LO periods."""
    generator = np.random.default_rng(seed)
    time = np.arange(0, HOPS * 2 * T, 5e-12)
    windows = 4 * HOPS
    samples = generator.normal(size=windows)
    starts = np.arange(windows) * T / 2
    lo_pos, lo_neg, dec = np.zeros_like(time), np.zeros_like(time), np.zeros_like(time)
    for index, start in enumerate(starts):
        inside = (time >= start) & (time < start + T / 4)
        (lo_pos if index % 2 == 0 else lo_neg)[inside] = VDD
        dec[time >= start] = samples[index]
    output, held = np.zeros_like(time), 0.0
    for hop in range(2, HOPS):
        held = hold * held + np.dot(coefficients, samples[4 * hop - 8:4 * hop]) / 16
        output[time >= hop * 2 * T] = held
    vectors = {"lo_pos": lo_pos, "lo_neg": lo_neg, "dec_p": dec / 2, "dec_n": -dec / 2,
               "filt_p": output / 2, "filt_n": -output / 2}
    # cell k takes window n = k mod 12: selected from a slot early until just after its window,
    # holding the sample with the sign of its pair (crossed on I-)
    for cell in range(12):
        select, held = np.zeros_like(time), np.zeros_like(time)
        for index in range(cell, windows, 12):
            start = starts[index]
            select[(time >= start - T / 2) & (time < start + T / 4 + 50e-12)] = VDD
            sign = 1 if index % 2 == 0 else -1
            held[time >= start] = sign * samples[index]
        vectors[f"sel{cell}"] = select
        vectors[f"cell{cell}_p"], vectors[f"cell{cell}_n"] = held / 2, -held / 2
    return time, vectors


def test_sinc_coefficients_recovered():
    time, vectors = record()
    figures = impulse.impulse_figures(time, vectors, VDD / 2, 2 * T - 150e-12)
    assert [figures[f"c{k}"] for k in range(8)] == pytest.approx(list(SINC), abs=0.02)
    assert figures["hold"] == pytest.approx(1 / 3, abs=0.01)
    assert figures["fit_residual_pct"] < 1


def test_either_sampling_phase():
    time, vectors = record()
    figures = impulse.impulse_figures(time, vectors, VDD / 2, T - 150e-12)
    assert [figures[f"c{k}"] for k in range(8)] == pytest.approx(list(SINC), abs=0.02)


def test_straight_odd_cells_show_their_sign():
    time, vectors = record(coefficients=np.abs(SINC))
    figures = impulse.impulse_figures(time, vectors, VDD / 2, 2 * T - 150e-12)
    assert figures["c1"] == pytest.approx(2, abs=0.05)
    assert figures["c3"] == pytest.approx(4, abs=0.05)


def test_inverted_output_shows_its_sign():
    time, vectors = record(coefficients=-SINC)
    figures = impulse.impulse_figures(time, vectors, VDD / 2, 2 * T - 150e-12)
    assert figures["c0"] == pytest.approx(-1, abs=0.02)


def test_dec_gives_the_sign_only():
    time, vectors = record()
    vectors["dec_p"] = vectors["dec_p"] * 1.3
    vectors["dec_n"] = vectors["dec_n"] * 1.3
    figures = impulse.impulse_figures(time, vectors, VDD / 2, 2 * T - 150e-12)
    assert [figures[f"c{k}"] for k in range(8)] == pytest.approx(list(SINC), abs=0.02)


def test_windows_out_of_order_raise():
    time, vectors = record()
    vectors["lo_neg"] = np.zeros_like(time)
    with pytest.raises(DataError):
        impulse.impulse_figures(time, vectors, VDD / 2, 2 * T - 150e-12)


def test_cli_fails_on_missing_and_garbled_input(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    command = [sys.executable, "-m", "measure.impulse", "--level", "0.6", "--t-first", "4.46e-9"]
    done = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
    assert done.returncode != 0 and "c0" not in done.stdout
    (tmp_path / "impulse.txt").write_text(" time lo_pos\n 0 1\n 1 x\n")
    done = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
    assert done.returncode != 0 and "c0" not in done.stdout


def test_cli_prints_coefficients(tmp_path):
    time, vectors = record()
    write_table(tmp_path / "impulse.txt", "time", time, vectors)
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    command = [sys.executable, "-m", "measure.impulse", "--level", "0.6", "--t-first", str(2 * T - 150e-12)]
    done = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert float(done.stdout.split("c3 = ")[1].split()[0]) == pytest.approx(-4, abs=0.05)
