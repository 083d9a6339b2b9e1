import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import iip3, intermod
from measure.wrdata import DataError, write_table

ROOT = Path(__file__).resolve().parents[1]
F1 = 430e6
F2 = 440e6


def jittered_time(stop, step, seed=1):
    # ngspice steps are uneven, so the record is resampled before the DFT
    generator = np.random.default_rng(seed)
    steps = step * generator.uniform(0.5, 1.5, int(stop / step) + 10)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time < stop]


def tones(time, levels_db):
    frequencies = (F1, F2, 2 * F1 - F2, 2 * F2 - F1)
    return sum(10 ** (level / 20) * np.cos(2 * np.pi * frequency * time + 0.1 * index)
               for index, (frequency, level) in enumerate(zip(frequencies, levels_db)))


@pytest.mark.parametrize("levels, expected", [
    ((0, 0, -60, -50), -40 + 25),
    ((0, 0, -50, -60), -40 + 25),
    ((0, -6, -56, -70), -40 + (-3 + 56) / 2),
])
def test_known_levels(levels, expected):
    time = jittered_time(0.2e-6, 2e-12)
    figure = intermod.iip3_dbm(time, tones(time, levels), F1, F2, -40, 0.05e-6, 0.15e-6)
    assert figure == pytest.approx(expected, abs=0.02)


def test_cubic_nonlinearity():
    amplitude, cubic = 0.01, 1.0
    time = jittered_time(0.2e-6, 2e-12)
    drive = amplitude * (np.cos(2 * np.pi * F1 * time) + np.cos(2 * np.pi * F2 * time + 1))
    output = 3 * (drive - cubic * drive**3)
    figure = intermod.iip3_dbm(time, output, F1, F2, -30, 0.05e-6, 0.15e-6)
    assert figure == pytest.approx(-30 + 10 * np.log10(4 / (3 * cubic * amplitude**2)), abs=0.02)


@pytest.mark.parametrize("start, stop, f1, f2", [
    (0.1e-6, 0.2e-6 + 1e-12, F1, F2),
    (0.1e-6, 0.2e-6, F1 + 0.3e6, F2),
    (-0.05e-6, 0.05e-6, F1, F2),
    (0.2e-6, 0.3e-6, F1, F2),
    (0.1e-6, 0.2e-6, F1, 2.5 * F1),
])
def test_bad_windows_raise(start, stop, f1, f2):
    time = np.linspace(0, 0.25e-6, 5001)
    with pytest.raises(DataError):
        intermod.iip3_dbm(time, tones(time, (0, 0, -60, -60)), f1, f2, -40, start, stop)


def test_iip3_cli(tmp_path, capsys):
    time = np.linspace(0, 0.2e-6, 6001)
    write_table(tmp_path / "iip3.txt", "time", time, {"v(vout)": tones(time, (0, 0, -40, -44))})
    options = ["--f1", "430e6", "--f2", "440e6", "--pin-dbm", "-40", "--start", "0.1e-6"]
    result = subprocess.run([sys.executable, "-m", "measure.iip3", *options], cwd=ROOT,
                            env={"SIGNOFF_DIR": str(tmp_path)}, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    name, value = result.stdout.strip().split(" = ")
    assert name == "iip3_dbm" and float(value) == pytest.approx(-20, abs=0.05)

    assert iip3.main([str(tmp_path / "absent.txt"), *options]) != 0
    text = (tmp_path / "iip3.txt").read_text().splitlines()
    (tmp_path / "cut.txt").write_text("\n".join(text[:3000]) + "\n" + text[3000][:20])
    assert iip3.main([str(tmp_path / "cut.txt"), *options]) != 0
    (tmp_path / "short.txt").write_text("\n".join(text[:3000]) + "\n")
    assert iip3.main([str(tmp_path / "short.txt"), *options]) != 0
    assert capsys.readouterr().out == ""
