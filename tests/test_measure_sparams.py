import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import sparams
from measure.wrdata import DataError, write_table

ROOT = Path(__file__).resolve().parents[1]


def reflection_db(resistance):
    return 20 * np.log10(abs((resistance - 50) / (resistance + 50)))


def ramp(frequency, start_ohm, stop_ohm):
    # real input resistance linear in frequency from 420 to 450 MHz
    return start_ohm + (stop_ohm - start_ohm) * (frequency - 420e6) / 30e6 + 0j


def test_known_reflections():
    assert sparams.s11_db(100) == pytest.approx(20 * np.log10(1 / 3))
    assert sparams.s11_db(50 + 50j) == pytest.approx(20 * np.log10(50 / abs(100 + 50j)))
    assert sparams.s11(25) == pytest.approx(-1 / 3)


@pytest.mark.parametrize("start_ohm, stop_ohm, edge", [(60, 100, 443e6), (100, 60, 425e6)])
def test_worst_at_either_band_edge(start_ohm, stop_ohm, edge):
    frequency = np.arange(418e6, 451e6, 4e6)
    figures = sparams.match_figures(frequency, ramp(frequency, start_ohm, stop_ohm))
    assert figures["s11_db"] == pytest.approx(reflection_db(ramp(edge, start_ohm, stop_ohm).real), abs=1e-9)
    assert figures["s11_fc_db"] == pytest.approx(reflection_db(ramp(433.92e6, start_ohm, stop_ohm).real), abs=1e-9)


def test_worst_inside_band():
    frequency = np.linspace(400e6, 460e6, 61)
    zin = np.full(frequency.shape, 50 + 0j)
    zin[frequency == 431e6] = 120
    assert sparams.match_figures(frequency, zin)["s11_db"] == pytest.approx(reflection_db(120))


@pytest.mark.parametrize("low, high", [(426e6, 450e6), (420e6, 442e6)])
def test_short_sweep_raises(low, high):
    frequency = np.linspace(low, high, 25)
    with pytest.raises(DataError):
        sparams.match_figures(frequency, ramp(frequency, 60, 100))


def test_real_zin_raises():
    frequency = np.linspace(420e6, 450e6, 7)
    with pytest.raises(DataError):
        sparams.match_figures(frequency, ramp(frequency, 60, 100).real)


def test_match_cli(tmp_path, capsys):
    frequency = np.linspace(420e6, 450e6, 31)
    write_table(tmp_path / "zin.txt", "frequency", frequency, {"zin": ramp(frequency, 60, 100)})
    result = subprocess.run([sys.executable, "-m", "measure.match"], cwd=ROOT,
                            env={"SIGNOFF_DIR": str(tmp_path)}, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    lines = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert set(lines) == {"s11_db", "s11_fc_db"}
    assert float(lines["s11_db"]) == pytest.approx(reflection_db(ramp(443e6, 60, 100).real), abs=1e-4)

    assert sparams.main([str(tmp_path / "absent.txt")]) != 0
    (tmp_path / "cut.txt").write_text((tmp_path / "zin.txt").read_text()[:-30])
    assert sparams.main([str(tmp_path / "cut.txt")]) != 0
    assert capsys.readouterr().out == ""
