import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import loop, stability
from measure.wrdata import DataError, write_table

ROOT = Path(__file__).resolve().parents[1]
FREQUENCY = np.logspace(2, 10, 801)


def single_pole(frequency, delay):
    return 1000 / (1 + 1j * frequency / 1e3) * np.exp(-2j * np.pi * frequency * delay)


def three_poles(frequency, gain):
    return gain / (1 + 1j * frequency / 1e4) / (1 + 1j * frequency / 1e6) / (1 + 1j * frequency / 2e6)


def exact_margin(function):
    low, high = 1e3, 1e9
    for _ in range(100):
        middle = np.sqrt(low * high)
        low, high = (middle, high) if abs(function(middle)) > 1 else (low, middle)
    return low, 180 + np.degrees(np.angle(function(low)))


def test_single_pole_with_delay():
    ugf, margin = loop.crossover(FREQUENCY, single_pole(FREQUENCY, 1 / 8e6))
    assert ugf == pytest.approx(1e3 * np.sqrt(1000**2 - 1), rel=1e-4)
    assert margin == pytest.approx(180 - np.degrees(np.arctan(1e3)) - 45, abs=0.01)


def test_unstable_loop_reads_negative_margin():
    function = lambda f: three_poles(f, 2000)
    ugf, margin = loop.crossover(FREQUENCY, function(FREQUENCY))
    expected_ugf, _ = exact_margin(function)
    phase = -np.degrees(np.arctan(expected_ugf / 1e4) + np.arctan(expected_ugf / 1e6) + np.arctan(expected_ugf / 2e6))
    assert phase < -180
    assert ugf == pytest.approx(expected_ugf, rel=1e-4)
    assert margin == pytest.approx(180 + phase, abs=0.05)


@pytest.mark.parametrize("order", [("t_cmfb", "t_bias"), ("t_bias", "t_cmfb")])
def test_worst_loop_in_either_order(order):
    gains = {"t_cmfb": single_pole(FREQUENCY, 1 / 8e6), "t_bias": three_poles(FREQUENCY, 20)}
    figures = loop.stability_figures(FREQUENCY, {name: gains[name] for name in order})
    cmfb = 180 - np.degrees(np.arctan(1e3)) - 45
    bias = exact_margin(lambda f: three_poles(f, 20))[1]
    assert bias > cmfb + 10
    assert figures["phase_margin_deg"] == pytest.approx(cmfb, abs=0.01)
    assert figures["pm_cmfb_deg"] == pytest.approx(cmfb, abs=0.01)
    assert figures["pm_bias_deg"] == pytest.approx(bias, abs=0.05)
    assert set(figures) == {"phase_margin_deg", "pm_cmfb_deg", "ugf_cmfb_hz", "pm_bias_deg", "ugf_bias_hz"}


@pytest.mark.parametrize("gain", [
    0.5 / (1 + 1j * FREQUENCY / 1e3),
    -single_pole(FREQUENCY, 0),
    single_pole(FREQUENCY, 0) * 1e7,
    single_pole(FREQUENCY, 0) + 5 * np.exp(-((np.log10(FREQUENCY) - 8) ** 2) * 20),
    np.abs(single_pole(FREQUENCY, 0)),
])
def test_unjudgeable_loops_raise(gain):
    with pytest.raises(DataError):
        loop.crossover(FREQUENCY, gain)


def test_labels():
    assert loop.loop_label("t_cmfb") == "cmfb"
    assert loop.loop_label("v(loop1)") == "v_loop1"


def test_stability_cli(tmp_path, capsys):
    write_table(tmp_path / "loop.txt", "frequency", FREQUENCY, {"t_cmfb": single_pole(FREQUENCY, 1 / 8e6)})
    result = subprocess.run([sys.executable, "-m", "measure.stability"], cwd=ROOT,
                            env={"SIGNOFF_DIR": str(tmp_path)}, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    lines = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert set(lines) == {"phase_margin_deg", "pm_cmfb_deg", "ugf_cmfb_hz"}
    assert float(lines["phase_margin_deg"]) == pytest.approx(45.06, abs=0.01)

    write_table(tmp_path / "short.txt", "frequency", FREQUENCY[:350], {"t_cmfb": single_pole(FREQUENCY[:350], 0)})
    assert stability.main([str(tmp_path / "short.txt")]) != 0
    assert stability.main([str(tmp_path / "absent.txt")]) != 0
    assert capsys.readouterr().out == ""
