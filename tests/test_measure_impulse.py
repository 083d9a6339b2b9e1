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
SLOT = T / 2
VDD = 1.2
PLAN = [1, -2, 3, -4, 3, -2, 1]
UNITS = {("a", 0): 1, ("a", 1): 2, ("a", 2): 3, ("a", 3): 4, ("b", 0): 3, ("b", 1): 2, ("b", 2): 1}
HOPS = 40
T_FIRST = 8 * SLOT - 150e-12


def record(hold=0.25, crossed=True, newer=0.0, bank_error=0.0, output_sign=1, seed=1):
    """Gates, dec, selects, reads, group voltages and the held output of a run with hop h in slots
    4h to 4h + 3, bank h mod 3 integrating; newer couples cell 2's fresh sample onto the held output."""
    generator = np.random.default_rng(seed)
    time = np.arange(0, HOPS * 4 * SLOT, 5e-12)
    windows = 4 * HOPS
    samples = generator.normal(size=windows) * 0.02
    vectors = {name: np.zeros_like(time) for name in ("lo_pos", "lo_neg", "dec_p", "dec_n", "filt_p", "filt_n")}
    for cell in range(12):
        vectors[f"sel{cell}"] = np.zeros_like(time)
    for bank in range(3):
        vectors[f"rda{bank}"] = np.zeros_like(time)
        vectors[f"rdb{bank}"] = np.zeros_like(time)
        for (group, cell) in UNITS:
            vectors[f"g{bank}{cell}{group}p"] = np.zeros_like(time)
            vectors[f"g{bank}{cell}{group}n"] = np.zeros_like(time)

    for index in range(windows):
        start = index * SLOT
        inside = (time >= start) & (time < start + T / 4)
        vectors["lo_pos" if index % 2 == 0 else "lo_neg"][inside] = VDD
        vectors["dec_p"][time >= start] = samples[index] / 2
        vectors["dec_n"][time >= start] = -samples[index] / 2

    # each cell holds its window's sample, crossed on the I- node, until its bank is reset
    for index in range(windows):
        hop, cell = divmod(index, 4)
        bank = hop % 3
        start = index * SLOT
        vectors[f"sel{4 * bank + cell}"][(time >= start - SLOT) & (time < start + T / 4 + 50e-12)] = VDD
        node = samples[index] * (-1 if crossed and cell % 2 else 1)
        held = (time >= start) & (time < (4 * hop + 9) * SLOT)
        for group in "ab":
            if (group, cell) in UNITS:
                vectors[f"g{bank}{cell}{group}p"][held] = node / 2
                vectors[f"g{bank}{cell}{group}n"][held] = -node / 2

    output, value = np.zeros_like(time), 0.0
    for hop in range(HOPS):
        begin = 4 * hop * SLOT + 0.1e-9
        finish = (4 * hop + 1) * SLOT + 0.1e-9
        bank_a, bank_b = (hop + 1) % 3, (hop + 2) % 3
        vectors[f"rda{bank_a}"][(time >= begin) & (time < finish)] = VDD
        vectors[f"rdb{bank_b}"][(time >= begin) & (time < finish)] = VDD
        joined = 0.0
        for (group, cell), units in UNITS.items():
            owner, source_hop = (bank_a, hop - 2) if group == "a" else (bank_b, hop - 1)
            if source_hop < 0:
                continue
            weight = units * (1 + (bank_error if owner == 0 and (group, cell) == ("a", 2) else 0))
            joined += weight * samples[4 * source_hop + cell] * (-1 if crossed and cell % 2 else 1)
        value = hold * value + (1 - hold) * joined / 16
        output[time >= begin + 0.2e-9] = value * output_sign
        # the sample of cell 2 of the integrating bank reaches the held output after the read
        start = (4 * hop + 2) * SLOT
        value += newer * (1 - hold) / 16 * samples[4 * hop + 2]
        output[time >= start + 0.1e-9] = value * output_sign
    vectors["filt_p"], vectors["filt_n"] = output / 2, -output / 2
    return time, vectors


def test_planned_coefficients_recovered():
    time, vectors = record()
    figures = impulse.impulse_figures(time, vectors, VDD / 2, T_FIRST)
    assert [figures[f"c{k}"] for k in range(7)] == pytest.approx(PLAN, abs=0.01)
    assert figures["hold"] == pytest.approx(0.25, abs=0.005)
    assert figures["tap_spread"] == pytest.approx(0, abs=0.01)
    assert figures["newer"] == pytest.approx(0, abs=0.01)
    assert figures["fit_residual_pct"] < 0.1


def test_straight_odd_cells_show_their_sign():
    time, vectors = record(crossed=False)
    figures = impulse.impulse_figures(time, vectors, VDD / 2, T_FIRST)
    assert figures["c1"] == pytest.approx(2, abs=0.02)
    assert figures["c3"] == pytest.approx(4, abs=0.02)


def test_inverted_output_shows_its_sign():
    time, vectors = record(output_sign=-1)
    figures = impulse.impulse_figures(time, vectors, VDD / 2, T_FIRST)
    assert figures["c0"] == pytest.approx(-1, abs=0.01)


@pytest.mark.parametrize("weight", [0.25, -0.25])
def test_newer_sample_weight_and_its_sign(weight):
    time, vectors = record(newer=weight)
    figures = impulse.impulse_figures(time, vectors, VDD / 2, T_FIRST)
    assert figures["newer"] == pytest.approx(weight, abs=0.02)
    assert [figures[f"c{k}"] for k in range(7)] == pytest.approx(PLAN, abs=0.02)


def test_one_bank_off_shows_as_spread():
    time, vectors = record(bank_error=0.1)
    figures = impulse.impulse_figures(time, vectors, VDD / 2, T_FIRST)
    assert figures["tap_spread"] == pytest.approx(0.3, abs=0.02)


def test_reads_of_the_wrong_banks_fail():
    time, vectors = record()
    vectors["rdb0"], vectors["rdb1"] = vectors["rdb1"], vectors["rdb0"]
    with pytest.raises(DataError):
        impulse.impulse_figures(time, vectors, VDD / 2, T_FIRST)


def test_short_record_fails():
    time, vectors = record()
    keep = time < 20 * 4 * SLOT
    with pytest.raises(DataError):
        impulse.impulse_figures(time[keep], {name: values[keep] for name, values in vectors.items()},
                                VDD / 2, T_FIRST)


def test_cli_fails_on_missing_and_garbled_input(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    command = [sys.executable, "-m", "measure.impulse", "--level", "0.6", "--t-first", str(T_FIRST)]
    done = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
    assert done.returncode != 0 and "c0" not in done.stdout
    (tmp_path / "impulse.txt").write_text(" time lo_pos\n 0 1\n 1 x\n")
    done = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
    assert done.returncode != 0 and "c0" not in done.stdout


def test_cli_prints_coefficients(tmp_path):
    time, vectors = record()
    write_table(tmp_path / "impulse.txt", "time", time[::4], {name: values[::4] for name, values in vectors.items()})
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    command = [sys.executable, "-m", "measure.impulse", "--level", "0.6", "--t-first", str(T_FIRST)]
    done = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert float(done.stdout.split("c3 = ")[1].split()[0]) == pytest.approx(-4, abs=0.05)
