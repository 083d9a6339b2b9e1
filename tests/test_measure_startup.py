import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import startup
from measure.wrdata import DataError, write_table

ROOT = Path(__file__).resolve().parents[1]
TIME = np.linspace(0, 8e-6, 1601)
LOW = 25e-6
HIGH = 100e-6
FINAL = 50e-6
TAU = 0.3e-6
NODE = np.full(TIME.shape, 0.01)


def rising(final=FINAL, delay=1e-6, time=TIME):
    return np.where(time > delay, final * (1 - np.exp(-(time - delay) / TAU)), 0.0)


def test_exponential_start_enters_the_window_at_its_low_edge():
    figures, started = startup.startup_figures(TIME, rising(), NODE, LOW, HIGH)
    assert started
    # a 50 uA final crosses 25 uA after tau ln 2, a 99 uA final after tau ln(99/74)
    assert figures["start_us"] == pytest.approx(1 + 0.3 * np.log(2), abs=2e-3)
    figures, _ = startup.startup_figures(TIME, rising(final=2 * FINAL - 1e-6), NODE, LOW, HIGH)
    assert figures["start_us"] == pytest.approx(1 + 0.3 * np.log(99 / 74), abs=2e-3)
    assert figures["mirror_ua"] == pytest.approx(99, abs=0.01)
    assert figures["start_node_v"] == pytest.approx(0.01)


def test_overshoot_counts_from_the_fall_through_the_high_edge():
    values = rising()
    values[(TIME > 2e-6) & (TIME < 3e-6)] = 150e-6
    figures, started = startup.startup_figures(TIME, values, NODE, LOW, HIGH)
    assert started
    assert figures["start_us"] == pytest.approx(3.0, abs=6e-3)


@pytest.mark.parametrize("values", [
    np.zeros_like(TIME),
    -rising(),
    rising(final=0.4 * FINAL),
    rising(final=3 * FINAL),
    rising(delay=7.8e-6),
])
def test_reference_that_never_starts_reads_the_record_length(values):
    node = np.full(TIME.shape, 1.2)
    figures, started = startup.startup_figures(TIME, values, node, LOW, HIGH)
    assert not started
    assert figures["start_us"] == pytest.approx(8.0)
    assert figures["start_node_v"] == pytest.approx(1.2)


@pytest.mark.parametrize("low, high", [(0, HIGH), (HIGH, LOW), (LOW, LOW)])
def test_bad_window_raises(low, high):
    with pytest.raises(DataError):
        startup.startup_figures(TIME, rising(), NODE, low, high)


@pytest.mark.parametrize("length", [2, 500, 700])
def test_short_record_raises(length):
    with pytest.raises(DataError):
        startup.startup_figures(TIME[:length], rising()[:length], NODE[:length], LOW, HIGH)


def run_cli(folder, *options):
    return subprocess.run([sys.executable, "-m", "measure.startup", *options], cwd=ROOT,
                          env={"SIGNOFF_DIR": str(folder)}, capture_output=True, text=True)


def test_startup_cli(tmp_path, capsys):
    write_table(tmp_path / "startup.txt", "time", TIME, {"iref": rising(), "start_node": NODE})
    result = run_cli(tmp_path, "--low", "25e-6", "--high", "100e-6")
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.strip().splitlines())
    assert float(figures["start_us"]) == pytest.approx(1 + 0.3 * np.log(2), abs=2e-3)
    assert float(figures["mirror_ua"]) == pytest.approx(50, abs=0.01)

    path = str(tmp_path / "startup.txt")
    assert startup.main([path, "--low", "60e-6", "--high", "100e-6"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "start_us = 8"
    assert "did not start" in lines[-1] and " = " not in lines[-1]


def test_startup_bad_inputs_fail(tmp_path, capsys):
    window = ["--low", "25e-6", "--high", "100e-6"]
    write_table(tmp_path / "plain.txt", "time", TIME, {"iref": rising()})
    assert startup.main([str(tmp_path / "plain.txt"), *window]) != 0
    write_table(tmp_path / "complex.txt", "time", TIME, {"iref": rising() + 1j * 1e-9, "start_node": NODE})
    assert startup.main([str(tmp_path / "complex.txt"), *window]) != 0
    (tmp_path / "garbled.txt").write_text("time iref start_node\n0 1e-6\nx y z\n")
    assert startup.main([str(tmp_path / "garbled.txt"), *window]) != 0
    assert startup.main([str(tmp_path / "absent.txt"), *window]) != 0
    assert capsys.readouterr().out == ""
    with pytest.raises(SystemExit):
        startup.main([str(tmp_path / "plain.txt")])
