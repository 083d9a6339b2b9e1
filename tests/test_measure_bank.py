import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import bank, spectrum
from measure.wrdata import DataError, write_table

ROOT = Path(__file__).resolve().parents[1]
PERIOD = spectrum.OUTPUT_PERIOD
COUNT = 32


def held_output(wanted, alias, count=COUNT, step=PERIOD / 20):
    # a held staircase, one value an output period, as the hold capacitor gives it
    time = np.arange(0, (count + 2) * PERIOD, step)
    index = np.floor(time / PERIOD)
    values = (wanted * np.cos(2 * np.pi * 2 * index / count + 0.3)
              + alias * np.cos(2 * np.pi * index / count - 1.1))
    return time, values


def test_known_tones_give_their_ratio_and_gain():
    time, values = held_output(0.05, 0.0005)
    figures = bank.bank_figures(time, values, t0=PERIOD * 1.5)
    assert figures["rejection_db"] == pytest.approx(40.0, abs=1e-6)
    assert figures["gain_db"] == pytest.approx(0.0, abs=1e-6)


def test_bins_are_not_swapped():
    # the alias sits in bin 1 and the wanted tone in bin 2; swapping them turns the sign
    time, values = held_output(0.0005, 0.05)
    figures = bank.bank_figures(time, values, t0=PERIOD * 1.5)
    assert figures["rejection_db"] == pytest.approx(-40.0, abs=1e-6)
    assert figures["gain_db"] == pytest.approx(-40.0, abs=1e-6)


def test_half_the_output_is_six_db_down():
    time, values = held_output(0.025, 0.0005)
    figures = bank.bank_figures(time, values, t0=PERIOD * 1.5)
    assert figures["gain_db"] == pytest.approx(-6.0206, abs=1e-3)
    assert figures["rejection_db"] == pytest.approx(33.979, abs=1e-3)


@pytest.mark.parametrize("tone", [0.0, -0.05])
def test_tone_must_be_positive(tone):
    time, values = held_output(0.05, 0.0005)
    with pytest.raises(DataError):
        bank.bank_figures(time, values, t0=PERIOD * 1.5, tone=tone)


def test_record_outside_the_data_is_an_error():
    time, values = held_output(0.05, 0.0005, count=20)
    with pytest.raises(DataError):
        bank.bank_figures(time, values, t0=PERIOD * 1.5)


def test_command_line(tmp_path):
    time, values = held_output(0.05, 0.0005)
    path = tmp_path / "bank.txt"
    write_table(path, "time", time, {"out": values, "in0": values, "in1": values})
    result = subprocess.run([sys.executable, "-m", "measure.bank", str(path), "--t0", str(PERIOD * 1.5)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "rejection_db = 40" in result.stdout


@pytest.mark.parametrize("text", ["", "time out\n1 2\n3", "time in0\n0 1\n1 2\n"])
def test_missing_or_garbled_table_fails(tmp_path, text):
    path = tmp_path / "bank.txt"
    path.write_text(text)
    result = subprocess.run([sys.executable, "-m", "measure.bank", str(path)], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""


def test_absent_file_fails(tmp_path):
    result = subprocess.run([sys.executable, "-m", "measure.bank", str(tmp_path / "none.txt")],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
