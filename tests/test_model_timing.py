import math
import os

import numpy as np
import pytest

from measure import blocks, model
from measure.wrdata import DataError

FC = 433.92e6
T = 1 / FC
QUARTER = T / 4
SOURCE = 300.0
SWITCH = 100.0
CELL = 0.5e-12
TAU = (SOURCE + SWITCH) * CELL

needs_icarus = pytest.mark.skipif(not (os.path.exists("/usr/bin/iverilog") or os.path.exists("/usr/local/bin/iverilog")),
                                  reason="the model runs in Icarus")


def one_cell(delay=None):
    """A held source behind 300 ohm on a bare line, and one 0.5 pF cell on it through 100 ohm on ph0.

    With reset released at quarter 9, ph0 is set at quarter 18 and cleared at quarter 21; the line
    takes a new sample every four quarters, at 16, 20 and 24. The tone at Fc/2 turns every sample's sign.
    """
    network = model.Network()
    for name, value in (("line", 1e-18), ("cell", CELL), ("zero", CELL)):
        network.add_node(name)
        network.capacitors.append((name, None, value))
    network.conductors.append(("line", None, 1 / SOURCE))
    network.resistive_switches.append(("line", "cell", "i", 0, 1 / SWITCH))
    if delay:
        network.delays[("i", 0)] = delay
    network.lines += [f"quarter_time {QUARTER:.12e}", "quarters 40", "reset_quarter 9", "drive held",
                      f"held 0 0 0 1 {1 / SOURCE:.10e}", f"tone 0 {FC / 2:.10e} 1 0",
                      f"record 0 {network.index('cell')} {network.index('zero')}"]
    network.lines += [f"sample {n} {quarter}" for n, quarter in enumerate(range(12, 40))]
    return network


def held_cell(folder, delay=None):
    """The cell against the sample that the line took at quarter 20, at the end of every quarter from 12 on."""
    result = model.run_model(one_cell(delay), folder)
    values = result.samples[(0, 0)]
    sample = np.exp(1j * 2 * np.pi * FC / 2 * 20 * QUARTER)
    return values / sample


def settle(start, target, time):
    return target + (start - target) * math.exp(-time / TAU)


@needs_icarus
def test_switches_at_the_quarter_take_the_sample_alone(tmp_path):
    cell = held_cell(tmp_path)
    # on the older sample from quarter 18, on its own from 20, cleared at 21
    expected = settle(settle(0, -1, 2 * QUARTER), 1, QUARTER)
    assert cell[21 - 12:].real == pytest.approx(expected, abs=1e-5)
    assert expected == pytest.approx(0.888, abs=1e-3)


@needs_icarus
def test_late_opening_takes_its_share_of_the_next_sample(tmp_path):
    late = 100e-12
    cell = held_cell(tmp_path, (50e-12, 3 * QUARTER + late))
    # cleared 100 ps after the line stepped to the next sample, of the opposite sign
    expected = settle(settle(settle(0, -1, 2 * QUARTER - 50e-12), 1, 4 * QUARTER), -1, late)
    assert cell[24 - 12:].real == pytest.approx(expected, abs=1e-5)
    share = 1 - math.exp(-late / TAU)
    assert expected == pytest.approx(1 - 2 * share, abs=1e-4)
    assert share == pytest.approx(0.3935, abs=1e-4)
    assert np.max(np.abs(cell[24 - 12:].imag)) < 1e-9


@needs_icarus
def test_late_set_shortens_the_older_sample(tmp_path):
    cell = held_cell(tmp_path, (QUARTER + 100e-12, 0.0))
    expected = settle(settle(0, -1, QUARTER - 100e-12), 1, QUARTER)
    assert cell[21 - 12:].real == pytest.approx(expected, abs=1e-5)
    assert expected == pytest.approx(0.893, abs=1e-3)


@needs_icarus
@pytest.mark.parametrize("line", ["delay i 0 1e-10", "delay i 0 -1e-12 1e-10", "delay i 0 1e-10 3e-9",
                                  "delay x 0 1e-10 1e-10", "resistive_switch 1 0 i 0 0"])
def test_bad_timing_lines_fail(tmp_path, line):
    network = one_cell()
    network.lines.append(line)
    with pytest.raises(DataError, match="model failed"):
        model.run_model(network, tmp_path)
    assert not (tmp_path / "records.txt").exists()


def test_half_conductance_level():
    gate = np.linspace(0, 1.2, 121)
    curves = blocks.SwitchCurves(gate, {("nmos", 8e-6): np.maximum(gate - 0.5, 0) * 1e-2,
                                        ("nmos", 16e-6): np.maximum(gate - 0.5, 0) * 2e-2})
    assert curves.half_level([("nmos", 8e-6)]) == pytest.approx(0.85, abs=1e-9)
    assert curves.half_level([("nmos", 8e-6), ("nmos", 16e-6)]) == pytest.approx(0.85, abs=1e-9)
    assert curves.on(("nmos", 16e-6)) == pytest.approx(1.4e-2)


def test_conductance_that_does_not_rise_fails():
    gate = np.linspace(0, 1.2, 121)
    falling = blocks.SwitchCurves(gate, {("nmos", 8e-6): np.maximum(0.7 - gate, 0) * 1e-2})
    with pytest.raises(DataError):
        falling.half_level([("nmos", 8e-6)])


def test_crossings_take_the_edge_asked_for():
    time = np.linspace(0, 9e-9, 9001)
    line = np.where((time > 6e-9) & (time < 8e-9), 1.2, 0.0)
    assert blocks.crossing(time, line, 0.6, 5e-9, True) == pytest.approx(6e-9, abs=2e-12)
    assert blocks.crossing(time, line, 0.6, 7e-9, False) == pytest.approx(8e-9, abs=2e-12)
    assert blocks.crossing(time, line, 0.6, 8.5e-9, True) is None


class FakeCorner:
    def __init__(self, folder):
        self.folder = folder
        self.vdd = 1.2


def test_missing_phase_in_the_timing_run_fails(tmp_path, monkeypatch):
    bank = blocks.Bank(None, [("a", "b", phase, f"x{phase}") for phase in range(21)],
                       {f"x{phase}": ("sg13_lv_nmos", 8e-6, 0.13e-6) for phase in range(21)})
    gate = np.linspace(0, 1.2, 201)
    curves = blocks.SwitchCurves(gate, {("sg13_lv_nmos", 8e-6, 0.13e-6): np.maximum(gate - 0.5, 0) * 1e-2})
    monkeypatch.setattr(blocks, "switch_curves", lambda corner, sizes: curves)

    def fake_run(corner, name, body):
        time = np.linspace(0, 9e-9, 1801)
        line = np.where((time > 5.5e-9) & (time < 7.6e-9), 1.2, 0.0)
        names = [f"v(ph{phase})" for phase in range(20)]
        rows = [" ".join(["time"] + names)] + [" ".join(f"{value:.6e}" for value in [t] + [v] * 20)
                                               for t, v in zip(time, line)]
        (corner.folder / "phase_timing.txt").write_text("\n".join(rows) + "\n")

    monkeypatch.setattr(blocks, "run_ngspice", fake_run)
    with pytest.raises(DataError, match="ph20"):
        blocks.phase_timing(FakeCorner(tmp_path), bank)


def test_timing_lines_in_the_parameter_file():
    network = one_cell((2e-10, 3e-10))
    text = network.text()
    assert "delay i 0 2.000000000e-10 3.000000000e-10" in text
    assert "resistive_switch 0 1 i 0 1.000000000e-02" in text
