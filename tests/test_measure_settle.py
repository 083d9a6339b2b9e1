import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import settle
from measure.wrdata import DataError, write_table

ROOT = Path(__file__).resolve().parents[1]
TIME = np.arange(0, 12e-9, 1e-12)
VDD = 1.2
PERIOD = 2.3046e-9


def pulse(start, width):
    return np.where((TIME >= start) & (TIME < start + width), VDD, 0.0)


def record(taus, charge=0.1):
    """History at charge; cell k shares with it through one window of tau taus[k]."""
    vectors = {"lo_pos": np.zeros_like(TIME), "lo_neg": np.zeros_like(TIME),
               "hist_p": np.full_like(TIME, 0.3 + charge / 2), "hist_n": np.full_like(TIME, 0.3 - charge / 2)}
    for cell, tau in enumerate(taus):
        start = 1e-9 + cell * PERIOD / 2
        gate = "lo_pos" if cell % 2 == 0 else "lo_neg"
        vectors[gate] += pulse(start, PERIOD / 4)
        vectors[f"sel{cell}"] = pulse(start - PERIOD / 2, 3 * PERIOD / 4 + 50e-12)
        inside = np.clip(TIME - start, 0, PERIOD / 4)
        step = charge * (1 - np.exp(-inside / tau))
        vectors[f"cell{cell}_p"] = 0.3 + step / 2
        vectors[f"cell{cell}_n"] = 0.3 - step / 2
    return vectors


def test_residue_of_one_time_constant():
    tau = 80e-12
    figures = settle.settle_figures(TIME, record([tau] * 4), VDD / 2)
    assert figures["windows"] == 4
    assert figures["residual_pct"] == pytest.approx(100 * np.exp(-PERIOD / 4 / tau), rel=0.03)


def test_lost_initial_charge_fails():
    assert settle.settle_figures(TIME, record([80e-12] * 4, charge=0.03), VDD / 2)["windows"] == 4
    with pytest.raises(DataError):
        settle.settle_figures(TIME, record([80e-12] * 4, charge=0.005), VDD / 2)


@pytest.mark.parametrize("taus", [[160e-12, 60e-12, 60e-12, 60e-12], [60e-12, 60e-12, 60e-12, 160e-12]])
def test_worst_window_in_either_order(taus):
    figures = settle.settle_figures(TIME, record(taus), VDD / 2)
    assert figures["residual_pct"] == pytest.approx(100 * np.exp(-PERIOD / 4 / 160e-12), rel=0.03)


def test_swapped_gates_read_as_unsettled():
    vectors = record([80e-12] * 4)
    vectors["lo_pos"], vectors["lo_neg"] = vectors["lo_neg"], vectors["lo_pos"]
    assert settle.settle_figures(TIME, vectors, VDD / 2)["residual_pct"] > 50


def test_no_select_gives_no_window():
    vectors = record([80e-12] * 4)
    for cell in range(4):
        vectors[f"sel{cell}"] = np.zeros_like(TIME)
    with pytest.raises(DataError):
        settle.settle_figures(TIME, vectors, VDD / 2)


def test_residue_is_read_before_the_gate_falls():
    vectors = record([80e-12] * 4)
    edge = 30e-12
    for cell in range(4):
        start = 1e-9 + cell * PERIOD / 2
        gate = "lo_pos" if cell % 2 == 0 else "lo_neg"
        falling = (TIME >= start + PERIOD / 4) & (TIME < start + PERIOD / 4 + edge)
        vectors[gate][falling] = VDD * (1 - (TIME[falling] - start - PERIOD / 4) / edge)
        vectors[f"cell{cell}_p"][TIME > start + PERIOD / 4 + edge / 2] += 0.01
    figures = settle.settle_figures(TIME, vectors, VDD / 2)
    assert figures["residual_pct"] == pytest.approx(100 * np.exp(-PERIOD / 4 / 80e-12), rel=0.05)


def test_missing_vector_raises():
    vectors = record([80e-12] * 4)
    del vectors["cell2_n"]
    with pytest.raises(DataError):
        settle.settle_figures(TIME, vectors, VDD / 2)


def run_cli(folder, *arguments, vdd="1.2"):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=vdd)
    return subprocess.run([sys.executable, "-m", "measure.settle", *arguments], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def test_cli_prints_figure(tmp_path):
    write_table(tmp_path / "settle.txt", "time", TIME[::5], {name: values[::5] for name, values in record([80e-12] * 4).items()})
    done = run_cli(tmp_path)
    assert done.returncode == 0, done.stderr
    value = float(done.stdout.split("residual_pct = ")[1].split()[0])
    assert value == pytest.approx(100 * np.exp(-PERIOD / 4 / 80e-12), rel=0.1)


def test_cli_fails_on_missing_and_garbled_input(tmp_path):
    done = run_cli(tmp_path)
    assert done.returncode != 0 and "residual_pct" not in done.stdout
    (tmp_path / "settle.txt").write_text(" time lo_pos\n 0 x\n")
    done = run_cli(tmp_path)
    assert done.returncode != 0 and "residual_pct" not in done.stdout
