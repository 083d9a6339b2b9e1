import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import noise
from measure.wrdata import DataError, write_table

ROOT = Path(__file__).resolve().parents[1]
SOURCE_NOISE = np.sqrt(4 * 1.380649e-23 * 290 * 50)


def test_source_noise_alone_gives_3_db():
    assert noise.nf_db(SOURCE_NOISE) == pytest.approx(10 * np.log10(2))
    assert noise.nf_db(SOURCE_NOISE * np.sqrt(3)) == pytest.approx(10 * np.log10(4))
    assert noise.nf_db(0.0) == 0


@pytest.mark.parametrize("low_edge, high_edge, worst", [(1.0, 2.0, 2.0), (2.0, 1.0, 2.0)])
def test_worst_at_either_band_edge(low_edge, high_edge, worst):
    frequency = np.array([400e6, 425e6, 433.92e6, 443e6, 460e6])
    ratio = np.array([0.5, low_edge, 1.2, high_edge, 5.0])
    figures = noise.noise_figures(frequency, SOURCE_NOISE * ratio)
    assert figures["nf_db"] == pytest.approx(10 * np.log10(1 + worst**2))
    assert figures["nf_fc_db"] == pytest.approx(10 * np.log10(1 + 1.2**2))


def test_short_sweep_and_bad_values_raise():
    frequency = np.linspace(430e6, 450e6, 5)
    with pytest.raises(DataError):
        noise.noise_figures(frequency, np.full(5, SOURCE_NOISE))
    frequency = np.linspace(420e6, 450e6, 5)
    with pytest.raises(DataError):
        noise.noise_figures(frequency, np.array([1e-9, 1e-9, -1e-9, 1e-9, 1e-9]))


def test_noise_cli(tmp_path, capsys):
    frequency = np.linspace(400e6, 460e6, 13)
    write_table(tmp_path / "noise.txt", "frequency", frequency, {"inoise_spectrum": np.full(13, SOURCE_NOISE)})
    result = subprocess.run([sys.executable, "-m", "measure.noise"], cwd=ROOT,
                            env={"SIGNOFF_DIR": str(tmp_path)}, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["nf_db = 3.0103", "nf_fc_db = 3.0103"]

    assert noise.main([str(tmp_path / "absent.txt")]) != 0
    text = (tmp_path / "noise.txt").read_text()
    (tmp_path / "bad.txt").write_text(text.replace("4.0", "4.O", 1))
    assert noise.main([str(tmp_path / "bad.txt")]) != 0
    (tmp_path / "empty.txt").write_text("")
    assert noise.main([str(tmp_path / "empty.txt")]) != 0
    assert capsys.readouterr().out == ""
