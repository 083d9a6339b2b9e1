import json
import math
import subprocess
import sys
from pathlib import Path

import pytest

from measure import receiver_nf
from measure.wrdata import DataError

ROOT = Path(__file__).resolve().parents[1]
BOLTZMANN = 1.380649e-23
RATE = 216.96e6
CORNERS = {"typical": (3.5332, 22.23), "slow_hot": (4.5132, 20.48)}


def write_run(folder, corners=CORNERS, figures=None):
    (folder / "spec").mkdir(parents=True, exist_ok=True)
    if figures is None:
        figures = {"spec.lnta_nf": max(nf for nf, _ in corners.values()),
                   "spec.conversion_gain": min(gain for _, gain in corners.values())}
    report = folder / "report.json"
    report.write_text(json.dumps({"name": "rio_sinc", "verdict": "OPEN", "figures": figures, "checks": {}}))
    lines = ["row,where,value,unit,netlist"]
    for corner, (nf, gain) in corners.items():
        lines += [f"lnta_nf,{corner},{nf},dB,schematic", f"conversion_gain,{corner},{gain},dB,schematic"]
    (folder / "spec" / "values.csv").write_text("\n".join(lines) + "\n")
    return report


def cli(*args):
    return subprocess.run([sys.executable, "-m", "measure.receiver_nf", *map(str, args)], cwd=ROOT,
                          capture_output=True, text=True)


def test_hold_carries_kt_over_c():
    variance, pole = receiver_nf.hold_noise(300.0)
    assert variance == pytest.approx(BOLTZMANN * 300.0 / 0.8e-12, rel=1e-12)
    assert pole == pytest.approx(1 / 3)


def test_density_at_the_channel():
    # (4 kT / fs) (1/Co + 2/CR), differential, with Co = 0.8 pF and CR = 1.6 pF
    expected = 4 * BOLTZMANN * 300.0 / RATE * (1 / 0.8e-12 + 2 / 1.6e-12)
    assert receiver_nf.ktc_density(300.0) == pytest.approx(expected, rel=1e-12)


def test_no_ktc_leaves_the_lnta_figure():
    assert receiver_nf.receiver_nf_db(3.5332, 22.23, 0.0) == pytest.approx(3.5332, abs=1e-12)
    assert receiver_nf.receiver_nf_db(0.0, 10.0, 0.0) == pytest.approx(0.0, abs=1e-12)


def test_ktc_equal_to_lnta_and_source_adds_3_db():
    # at 290 K the kT/C density 4 k T0 2.5e12 / fs equals F 2 G^2 4 k T0 Rs for F = 2 and this G
    gain_db = 10 * math.log10(2.5e12 / (RATE * 2 * 2 * 50))
    estimate = receiver_nf.receiver_nf_db(10 * math.log10(2), gain_db, 290.0)
    assert estimate == pytest.approx(10 * math.log10(2) + 10 * math.log10(2), abs=1e-9)
    assert estimate - 10 * math.log10(2) == pytest.approx(3.0103, abs=1e-4)


def test_doubled_capacitances_halve_the_ktc_term():
    single = receiver_nf.ktc_density(350.0)
    double = receiver_nf.ktc_density(350.0, unit=200e-15, hold=1.6e-12)
    assert double == pytest.approx(single / 2, rel=1e-12)


def test_typical_by_hand():
    added = (300.15 / 290) * 2.5e12 / (2 * 10 ** 2.223 * 50 * RATE)
    expected = 10 * math.log10(10 ** 0.35332 + added)
    assert receiver_nf.receiver_nf_db(3.5332, 22.23, 300.15) == pytest.approx(expected, abs=1e-9)
    assert 4.7 < expected < 4.75


@pytest.mark.parametrize("nf_db, gain_db, kelvin", [(float("nan"), 22.0, 300.0), (3.0, float("inf"), 300.0),
                                                    (-1.0, 22.0, 300.0), (3.0, 22.0, -5.0), ("3.5", 22.0, 300.0)])
def test_bad_values_raise(nf_db, gain_db, kelvin):
    with pytest.raises(DataError):
        receiver_nf.receiver_nf_db(nf_db, gain_db, kelvin)


def test_report_run(tmp_path):
    report = write_run(tmp_path)
    out = tmp_path / "receiver_nf.rst"
    result = cli("--report", report, "--out", out)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[0].startswith("typical: lnta_nf_db = 3.5332, receiver_nf_db = 4.72")
    assert lines[1].startswith("slow_hot: lnta_nf_db = 4.5132, receiver_nf_db = ")
    text = out.read_text()
    assert "estimate" in text and str(report) in text and "SIGNOFF OPEN" in text
    assert "   * - typical\n     - 27\n     - 3.53\n     - 22.23\n" in text


def test_explicit_figures(tmp_path):
    out = tmp_path / "receiver_nf.rst"
    result = cli("--nf-db", 3.5332, "--gain-db", 22.23, "--origin", "Figures from a test.", "--out", out)
    assert result.returncode == 0, result.stderr
    assert result.stdout.startswith("typical: lnta_nf_db = 3.5332, receiver_nf_db = 4.72")
    assert "Figures from a test." in out.read_text()


def broken_runs(folder):
    runs = {"no report": folder / "absent.json"}

    runs["garbled report"] = write_run(folder / "garbled")
    runs["garbled report"].write_text('{"verdict": "OPEN", "figures": {')

    runs["no noise figure"] = write_run(folder / "no_nf", figures={"spec.conversion_gain": 20.48})

    runs["garbled value"] = write_run(folder / "bad_value")
    table = folder / "bad_value" / "spec" / "values.csv"
    table.write_text(table.read_text().replace("22.23", "22.2x"))

    runs["no table"] = write_run(folder / "no_table")
    (folder / "no_table" / "spec" / "values.csv").unlink()

    runs["table of another run"] = write_run(folder / "other",
                                             figures={"spec.lnta_nf": 4.9, "spec.conversion_gain": 20.48})

    runs["gain missing at a corner"] = write_run(folder / "short")
    table = folder / "short" / "spec" / "values.csv"
    table.write_text(table.read_text().replace("conversion_gain,typical,22.23,dB,schematic\n", ""))

    runs["unknown corner"] = write_run(folder / "unknown", corners={"nowhere": (3.5, 22.0)})

    runs["two values at a corner"] = write_run(folder / "twice")
    table = folder / "twice" / "spec" / "values.csv"
    table.write_text(table.read_text() + "lnta_nf,typical,3.9,dB,schematic\n")
    return runs


def test_broken_inputs_fail_without_a_number(tmp_path):
    out = tmp_path / "receiver_nf.rst"
    for name, report in broken_runs(tmp_path).items():
        result = cli("--report", report, "--out", out)
        assert result.returncode != 0, name
        assert result.stdout == "", name
        assert "error" in result.stderr, name
        assert not out.exists(), name


@pytest.mark.parametrize("arguments", [["--nf-db", "3.5"], ["--gain-db", "22"],
                                       ["--nf-db", "3.5", "--gain-db", "22"],
                                       ["--nf-db", "nan", "--gain-db", "22", "--origin", "x"],
                                       ["--nf-db", "3.5", "--gain-db", "22", "--origin", "x", "--corner", "nowhere"]])
def test_incomplete_explicit_figures_fail(tmp_path, arguments):
    out = tmp_path / "receiver_nf.rst"
    result = cli(*arguments, "--out", out)
    assert result.returncode != 0
    assert result.stdout == ""
    assert not out.exists()
