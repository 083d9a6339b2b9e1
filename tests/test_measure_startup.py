import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import startup
from measure.wrdata import DataError, write_table

ROOT = Path(__file__).resolve().parents[1]
TIME = np.linspace(0, 10e-6, 2001)
EXPECTED = 50e-6
TAU = 0.3e-6


def rising(time=TIME, final=EXPECTED, delay=1e-6):
    return np.where(time > delay, final * (1 - np.exp(-(time - delay) / TAU)), 0.0)


def test_exponential_start():
    figures, started = startup.startup_figures(TIME, rising(), EXPECTED)
    assert started
    assert figures["start_us"] == pytest.approx(1 + 0.3 * np.log(20), abs=2e-3)
    figures, _ = startup.startup_figures(TIME, rising(), EXPECTED, tolerance=0.01)
    assert figures["start_us"] == pytest.approx(1 + 0.3 * np.log(100), abs=2e-3)


def test_negative_quantity_and_late_glitch():
    values = -rising()
    values[(TIME > 4e-6) & (TIME < 4.2e-6)] = -0.5 * EXPECTED
    figures, started = startup.startup_figures(TIME, values, -EXPECTED)
    assert started
    assert figures["start_us"] == pytest.approx(4.2, abs=2e-3)


@pytest.mark.parametrize("values, expected, minimum", [
    (np.zeros_like(TIME), EXPECTED, None),
    (rising(final=0.8 * EXPECTED), EXPECTED, None),
    (rising(delay=9.8e-6), EXPECTED, None),
    (np.full(TIME.shape, 1e-9), 1e-9, 1e-6),
    (np.zeros_like(TIME), 0.0, None),
])
def test_reference_that_never_starts_reads_the_record_length(values, expected, minimum):
    figures, started = startup.startup_figures(TIME, values, expected, minimum=minimum)
    assert not started
    assert figures["start_us"] == pytest.approx(10.0)


@pytest.mark.parametrize("length, ramp_end", [(240, 1e-6), (1100, 1e-6), (1600, 7.8e-6)])
def test_short_record_raises(length, ramp_end):
    with pytest.raises(DataError):
        startup.startup_figures(TIME[:length], np.zeros(length), EXPECTED, ramp_end=ramp_end)


def run_cli(folder, *options):
    return subprocess.run([sys.executable, "-m", "measure.startup", *options], cwd=ROOT,
                          env={"SIGNOFF_DIR": str(folder)}, capture_output=True, text=True)


def test_startup_cli(tmp_path, capsys):
    write_table(tmp_path / "startup.txt", "time", TIME, {"iref": rising(), "expected": np.full(TIME.shape, EXPECTED)})
    result = run_cli(tmp_path)
    assert result.returncode == 0, result.stderr
    name, value = result.stdout.strip().split(" = ")
    assert name == "start_us" and float(value) == pytest.approx(1 + 0.3 * np.log(20), abs=2e-3)

    path = str(tmp_path / "startup.txt")
    assert startup.main([path, "--expected", "25e-6"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "start_us = 10"
    assert "did not start" in lines[1] and " = " not in lines[1]


def test_startup_bad_inputs_fail(tmp_path, capsys):
    write_table(tmp_path / "plain.txt", "time", TIME, {"iref": rising()})
    assert startup.main([str(tmp_path / "plain.txt")]) != 0
    drifting = np.linspace(EXPECTED, 1.1 * EXPECTED, len(TIME))
    write_table(tmp_path / "drift.txt", "time", TIME, {"iref": rising(), "expected": drifting})
    assert startup.main([str(tmp_path / "drift.txt")]) != 0
    write_table(tmp_path / "two.txt", "time", TIME, {"iref": rising(), "vref": rising()})
    assert startup.main([str(tmp_path / "two.txt"), "--expected", "50e-6"]) != 0
    assert startup.main([str(tmp_path / "absent.txt"), "--expected", "50e-6"]) != 0
    assert capsys.readouterr().out == ""
