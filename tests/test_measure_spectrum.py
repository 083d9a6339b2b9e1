import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import channel, spectrum
from measure.wrdata import DataError, write_table

ROOT = Path(__file__).resolve().parents[1]
FC = 433.92e6
LO_PERIOD = 1 / FC
PERIOD = 2 / FC
COUNT = 64
BIN = 1 / (COUNT * PERIOD)
EMF = 6.325e-3
TAPS = np.array([1, 2, 3, 4, 3, 2, 1, 0])


def charge_samples(frequency, delay, count=COUNT):
    # quarter-period windows with alternating sign at 2Fc, then the sinc^2 taps decimating by 4
    n = np.arange(4 * count + 8)
    opens = n * LO_PERIOD / 2 + delay
    closes = opens + LO_PERIOD / 4
    omega = 2 * np.pi * frequency
    charge = (-1.0) ** n * (np.sin(omega * closes) - np.sin(omega * opens)) / omega
    return np.array([np.dot(TAPS[::-1], charge[4 * k:4 * k + 8]) for k in range(count)])


def test_quadrature_sign_from_window_order():
    i_samples = charge_samples(FC + BIN, 0)
    q_samples = charge_samples(FC + BIN, LO_PERIOD / 4)
    assert spectrum.expected_q_phase_deg(True) == 90
    assert spectrum.iq_phase_deg(i_samples, q_samples) == pytest.approx(90 + 360 * BIN * LO_PERIOD / 4, abs=0.01)
    assert spectrum.sideband_db(i_samples, q_samples, q_follows_i=True) > 30
    assert spectrum.sideband_db(i_samples, q_samples, q_follows_i=False) < -30

    # Q windows ahead of I flip the sign
    early_q = charge_samples(FC + BIN, -LO_PERIOD / 4)
    assert spectrum.iq_phase_deg(i_samples, early_q) == pytest.approx(-90, abs=1)
    assert spectrum.sideband_db(i_samples, early_q, q_follows_i=False) > 30


def test_alias_rejection_of_ideal_sinc2_with_window():
    wanted = FC + BIN
    alias = FC + 1 / PERIOD + 2 * BIN
    samples = charge_samples(wanted, 0) + charge_samples(alias, 0)

    def response(frequency):
        k = np.arange(8)
        fir = abs(np.sum(TAPS * (-1.0) ** k * np.exp(-1j * np.pi * frequency * k * LO_PERIOD)))
        return fir * abs(np.sin(np.pi * frequency * LO_PERIOD / 4) / frequency)

    expected = 20 * np.log10(response(wanted) / response(alias))
    assert expected == pytest.approx(60.0, abs=0.2)
    assert spectrum.rejection_db(samples) == pytest.approx(expected, abs=0.01)


@pytest.mark.parametrize("order, follows", [
    ("lo_ip,lo_qp,lo_in,lo_qn", True),
    ("lo_qn,lo_ip,lo_qp,lo_in", True),
    ("lo_ip,lo_qn,lo_in,lo_qp", False),
])
def test_lo_order(order, follows):
    assert channel.q_follows_i(order) is follows


@pytest.mark.parametrize("order", ["lo_ip,lo_in,lo_qp,lo_qn", "lo_ip,lo_qp,lo_in", "lo_ip,lo_qp,lo_in,lo_in"])
def test_bad_lo_order_raises(order):
    with pytest.raises(DataError):
        channel.q_follows_i(order)


def write_channel(path, gain_i_db, gain_q_db, rejection_i_db, rejection_q_db, q_phase_deg=90, start=50e-9):
    # outputs as continuous baseband tones on a grid that holds every sample instant
    time = np.arange(0, start + COUNT * PERIOD, PERIOD / 8)
    wanted = 2 * np.pi * BIN * (time - start)
    alias = 2 * np.pi * 2 * BIN * (time - start)
    amplitude_i = EMF * 10 ** (gain_i_db / 20)
    amplitude_q = EMF * 10 ** (gain_q_db / 20)
    i_wave = amplitude_i * (np.cos(wanted + 0.3) + 10 ** (-rejection_i_db / 20) * np.cos(alias))
    q_wave = amplitude_q * (np.cos(wanted + 0.3 + np.radians(q_phase_deg))
                            + 10 ** (-rejection_q_db / 20) * np.cos(alias + 1))
    write_table(path, "time", time, {
        "v(filt_ip)": 0.3 + i_wave / 2, "v(filt_in)": 0.3 - i_wave / 2,
        "v(filt_qp)": 0.3 + q_wave / 2, "v(filt_qn)": 0.3 - q_wave / 2,
        "v(extra)": np.zeros_like(time),
    })


def figures_of(capsys, argv):
    assert channel.main(argv) == 0
    lines = capsys.readouterr().out.splitlines()
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}


@pytest.mark.parametrize("gains, rejections", [((20, 18), (45, 50)), ((18, 20), (50, 45))])
def test_channel_figures_pick_the_worse_path(tmp_path, capsys, gains, rejections):
    path = tmp_path / "channel.txt"
    write_channel(path, *gains, *rejections)
    figures = figures_of(capsys, [str(path), "--t0", "50e-9", "--emf", str(EMF)])
    assert figures["gain_db"] == pytest.approx(18, abs=1e-3)
    assert figures["rejection_db"] == pytest.approx(45, abs=1e-3)
    assert figures["gain_i_db"] == pytest.approx(gains[0], abs=1e-3)
    assert figures["gain_q_db"] == pytest.approx(gains[1], abs=1e-3)
    assert figures["iq_gain_error_db"] == pytest.approx(2, abs=1e-3)
    assert figures["iq_phase_deg"] == pytest.approx(90, abs=0.01)
    assert figures["sideband_db"] > 15


def test_channel_defaults_and_wrong_quadrature(tmp_path, capsys, monkeypatch):
    write_channel(tmp_path / "channel.txt", 20, 20, 50, 50, q_phase_deg=-90, start=30e-9)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    figures = figures_of(capsys, ["--png", str(tmp_path / "spectrum.png")])
    assert figures["gain_db"] == pytest.approx(20 + 20 * np.log10(EMF / spectrum.DEFAULT_EMF), abs=1e-3)
    assert figures["iq_phase_deg"] == pytest.approx(-90, abs=0.01)
    assert figures["sideband_db"] < -100
    assert (tmp_path / "spectrum.png").stat().st_size > 1000


def test_channel_record_outside_data_fails(tmp_path, capsys):
    path = tmp_path / "channel.txt"
    write_channel(path, 20, 20, 50, 50)
    assert channel.main([str(path), "--t0", "60e-9"]) != 0
    assert channel.main([str(path), "--t0=-1e-9"]) != 0
    assert " = " not in capsys.readouterr().out


def test_channel_missing_vector_fails(tmp_path, capsys):
    path = tmp_path / "channel.txt"
    write_table(path, "time", [0, 1e-6], {"v(filt_ip)": [0, 0], "v(filt_in)": [0, 0], "v(filt_qp)": [0, 0]})
    assert channel.main([str(path)]) != 0
    assert capsys.readouterr().out == ""


def test_channel_cli_runs_and_fails(tmp_path, capsys):
    write_channel(tmp_path / "channel.txt", 20, 20, 50, 50)
    command = [sys.executable, "-m", "measure.channel", "--t0", "50e-9"]
    good = subprocess.run(command, cwd=ROOT, env={"SIGNOFF_DIR": str(tmp_path)}, capture_output=True, text=True)
    assert good.returncode == 0, good.stderr
    assert "rejection_db = 50" in good.stdout

    text = (tmp_path / "channel.txt").read_text().splitlines()
    text[40] = text[40].replace("e-", "x-", 1)
    (tmp_path / "garbled.txt").write_text("\n".join(text) + "\n")
    assert channel.main([str(tmp_path / "garbled.txt"), "--t0", "50e-9"]) != 0
    assert channel.main([str(tmp_path / "absent.txt"), "--t0", "50e-9"]) != 0
    assert capsys.readouterr().out == ""


def test_emf_of_level():
    assert spectrum.emf_of_level(-40) == pytest.approx(spectrum.DEFAULT_EMF, rel=1e-12)
    assert spectrum.emf_of_level(-40 + 20 * np.log10(2)) == pytest.approx(2 * spectrum.DEFAULT_EMF, rel=1e-12)


def test_channel_gain_follows_the_swept_level(tmp_path, capsys, monkeypatch):
    write_channel(tmp_path / "channel.txt", 20, 20, 50, 50)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_PIN_DBM", "-40")
    at_default = figures_of(capsys, ["--t0", "50e-9"])["gain_db"]
    monkeypatch.setenv("SIGNOFF_PIN_DBM", "-20.0")
    assert figures_of(capsys, ["--t0", "50e-9"])["gain_db"] == pytest.approx(at_default - 20, abs=1e-6)
    monkeypatch.setenv("SIGNOFF_PIN_DBM", "-20 dBm")
    assert channel.main(["--t0", "50e-9"]) != 0
