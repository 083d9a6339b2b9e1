import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import blocks, model, spectrum
from measure.wrdata import DataError

ROOT = Path(__file__).resolve().parents[1]
FC = 433.92e6
T = 1 / FC
WANTED = 437.31e6
ALIAS = 657.66e6
TAPS = np.array([1, -2, 3, -4, 3, -2, 1, 0])
UNIT = 100e-15
TINY = 1e-18

pytestmark = pytest.mark.skipif(not (os.path.exists("/usr/bin/iverilog") or os.path.exists("/usr/local/bin/iverilog")),
                                reason="the model runs in Icarus")


def ideal_channel(paths=("i",), scale=None, swap=False, hold=TINY):
    """The channel's switch network with ideal parts: a current source, no parasitics, exact units."""
    network = model.Network()
    for name in model.FRONT:
        network.add_node(name)
        network.capacitors.append((name, None, TINY))
    network.capacitors += [("lnta_p", "decp", 2e-12), ("lnta_n", "decn", 2e-12)]
    network.conductors += [("lnta_p", None, 1e-12), ("lnta_n", None, 1e-12)]
    # swap puts Q+ on lo_qn and Q- on lo_qp, so the Q windows come a quarter ahead of the I windows
    lo = {"i": (0, 2), "q": (3, 1) if swap else (1, 3)}
    if "q" not in paths:
        # the Q windows' charge goes to vcm, so every I window starts from an empty dec
        for index in lo["q"]:
            network.switches += [("decp", None, "lo", index), ("decn", None, "lo", index)]
    for path in paths:
        nodes = [f"{path}{node}" for node in ("0p", "0n", "1p", "1n")] + [f"filt_{path}p", f"filt_{path}n"]
        for name in nodes:
            network.add_node(name)
            network.capacitors.append((name, None, TINY if not name.startswith("filt") else hold))
        plus, minus = lo[path]
        network.switches += [("decp", f"{path}0p", "lo", plus), ("decn", f"{path}0n", "lo", plus),
                             ("decp", f"{path}1n", "lo", minus), ("decn", f"{path}1p", "lo", minus)]
        for bank in range(3):
            for cell in range(4):
                for group, units in (("a", cell + 1), ("b", 3 - cell)):
                    if units == 0:
                        continue
                    for side in "pn":
                        name = f"{path}.b{bank}c{cell}{group}{side}"
                        network.add_node(name)
                        value = units * UNIT * (scale(path, bank, cell, group) if scale else 1.0)
                        network.capacitors.append((name, None, value))
                        network.units.append((name, None, value, blocks.netlist.Capacitor(name, name, "0", width=8e-6,
                                                                                          length=8e-6)))
                        network.switches += [(f"{path}{cell % 2}{side}", name, path, 4 * bank + cell),
                                             (name, f"filt_{path}{side}", path, (12 if group == "a" else 15) + bank),
                                             (name, None, path, 18 + bank)]
    network.lines += [f"quarter_time {T / 4:.12e}", "quarters 600", "reset_quarter 9", "drive sine"]
    for index, frequency in enumerate((WANTED, ALIAS)):
        network.lines += [f"tone {index} {frequency:.10e} 1 0", f"bin {index} {model.bin_of(frequency, 64)}",
                          f"source {index} 0 0.5 0", f"source {index} 1 -0.5 0"]
    for record, path in enumerate(paths):
        network.lines.append(f"record {record} {network.index(f'filt_{path}p')} {network.index(f'filt_{path}n')}")
    network.lines += [f"sample {n} {quarter}" for n, quarter in enumerate(model.sample_quarters(150, 64))]
    network.lines.append("sweep_nodes 0 1")
    return network


def window(frequency):
    omega = 2 * np.pi * frequency
    return (np.exp(1j * omega * T / 4) - 1) / (1j * omega)


def fir(frequency):
    omega = 2 * np.pi * frequency
    return np.sum(TAPS * np.exp(-1j * omega * np.arange(8) * T / 2))


def test_fir_alone_gives_the_plans_alias_response():
    assert 20 * np.log10(abs(fir(WANTED)) / abs(fir(ALIAS))) == pytest.approx(58.8, abs=0.05)
    assert 20 * np.log10(abs(window(WANTED)) / abs(window(ALIAS))) == pytest.approx(1.23, abs=0.01)


def run_records(network, folder, extra=()):
    result = model.run_model(network, folder, extra)
    samples = [model.real_output(result, record, 2) for record in range(len([line for line in network.lines
                                                                              if line.startswith("record ")]))]
    return result, samples


def test_ideal_network_gives_sinc_squared_and_the_window(tmp_path):
    _, (samples,) = run_records(ideal_channel(), tmp_path)
    expected = 20 * np.log10(abs(fir(WANTED) * window(WANTED)) / abs(fir(ALIAS) * window(ALIAS)))
    assert spectrum.rejection_db(samples) == pytest.approx(expected, abs=0.02)
    assert expected == pytest.approx(60.03, abs=0.05)

    # a cell shares its charge among its four units, and a read shares sixteen units onto the output
    wanted = spectrum.tone_amplitude(samples, 1)
    assert wanted == pytest.approx(abs(fir(WANTED) * window(WANTED)) / (64 * UNIT), rel=2e-3)


def test_window_sinc_at_three_times_fc(tmp_path):
    # the FIR repeats every 2Fc, so Fc and 3Fc differ by the window alone
    network = ideal_channel()
    low, high = 129 * blocks.GRID, 385 * blocks.GRID
    lines = ["backward_quarters 200"] + [f"sweep {f:.10e} 0.5 0 -0.5 0" for f in (low, high)]
    result = model.run_model(network, tmp_path, lines)
    frequency, response = model.read_sweep(tmp_path / "sweep.txt", records=1)
    measured = 20 * np.log10(abs(response[1, 0]) / abs(response[0, 0]))
    assert measured == pytest.approx(20 * np.log10(abs(window(high)) / abs(window(low))), abs=0.02)
    assert measured == pytest.approx(-9.60, abs=0.05)
    assert "model: done" in result.log


def test_doubled_tap_is_caught(tmp_path):
    # group A of cell 2 doubled in every bank: the cell's charge splits 6 to 1 instead of 3 to 1
    def scale(path, bank, cell, group):
        return 2.0 if (cell, group) == (2, "a") else 1.0
    _, (samples,) = run_records(ideal_channel(scale=scale), tmp_path)
    share_a = np.array([1 / 4, 2 / 4, 6 / 7, 4 / 4])
    share_b = np.array([3 / 4, 2 / 4, 1 / 7, 0])
    taps = np.concatenate([share_a, share_b]) * (-1.0) ** np.arange(8)

    def response(frequency):
        omega = 2 * np.pi * frequency
        return abs(np.sum(taps * np.exp(-1j * omega * np.arange(8) * T / 2)) * window(frequency))

    expected = 20 * np.log10(response(WANTED) / response(ALIAS))
    assert spectrum.rejection_db(samples) == pytest.approx(expected, abs=0.05)
    assert expected < 50


def test_swapped_i_and_q_turn_the_sideband(tmp_path):
    _, (i_samples, q_samples) = run_records(ideal_channel(paths=("i", "q")), tmp_path / "right")
    assert spectrum.sideband_db(i_samples, q_samples, True) > 40
    assert spectrum.sideband_db(q_samples, i_samples, True) < -40
    _, (i_samples, q_samples) = run_records(ideal_channel(paths=("i", "q"), swap=True), tmp_path / "swapped")
    assert spectrum.sideband_db(i_samples, q_samples, True) < -40


def read_sensitivity(path):
    values = {}
    for line in Path(path).read_text().splitlines()[1:]:
        record, tone, bin_, pair, a, b, real, imag = line.split()
        values[(int(record), int(tone), int(bin_), int(pair))] = (int(a), int(b), complex(float(real), float(imag)))
    return values


def record_bins(folder):
    records = model.read_records(Path(folder) / "records.txt")
    n = np.arange(64)
    return {(tone, record): {m: 2 / 64 * np.sum(values * np.exp(-2j * np.pi * m * n / 64)) for m in (1, 2)}
            for (tone, record), values in records.items()}


@pytest.mark.parametrize("group, change", [("i.b1c2an", 1e-15), ("i.b0c0bp", -0.5e-15)])
def test_linear_monte_carlo_matches_an_exact_run(tmp_path, group, change):
    # the Monte Carlo moves the record's bins by their sensitivities; one unit changed by hand
    # and run again must move them by the same amount
    network = ideal_channel(hold=400e-15)
    network.mismatch = 0.01
    model.run_model(network, tmp_path / "nominal", ["backward_quarters 200", "montecarlo 4 1"])
    sensitivity = read_sensitivity(tmp_path / "nominal" / "sensitivity.txt")
    index = network.index(group)
    pair = [key[3] for key, value in sensitivity.items() if key[3] >= 0 and value[0] == index and value[1] == -1][0]
    changed = ideal_channel(hold=400e-15)
    changed.capacitors.append((group, None, change))
    model.run_model(changed, tmp_path / "changed")
    before, after = record_bins(tmp_path / "nominal"), record_bins(tmp_path / "changed")
    for tone, bin_ in ((0, 1), (1, 2)):
        exact = after[(tone, 0)][bin_] - before[(tone, 0)][bin_]
        predicted = sensitivity[(0, tone, bin_, pair)][2] * change
        assert abs(exact) > 1e-6 * abs(before[(tone, 0)][bin_])
        assert abs(predicted - exact) < 0.01 * abs(exact)


def test_monte_carlo_table_and_worst(tmp_path):
    network = ideal_channel()
    network.mismatch = 0.01
    model.run_model(network, tmp_path, ["backward_quarters 200", "montecarlo 50 3"])
    nominal, samples = model.read_montecarlo(tmp_path / "montecarlo.txt", records=1, samples=50)
    assert nominal[0] == pytest.approx(60.03, abs=0.05)
    assert samples.min() < nominal[0] and samples.std() > 0.01


def test_missing_source_fails(tmp_path):
    network = ideal_channel()
    network.conductors.clear()
    with pytest.raises(DataError, match="model failed"):
        model.run_model(network, tmp_path)
    assert not (tmp_path / "records.txt").exists()


def test_garbled_parameter_fails(tmp_path):
    network = ideal_channel()
    network.lines.append("tone 0")
    with pytest.raises(DataError):
        model.run_model(network, tmp_path)


def test_command_without_a_corner_prints_no_figure(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    for command in ("channel", "bench", "bank"):
        result = subprocess.run([sys.executable, "-m", "measure.model", command], cwd=ROOT, env=environment,
                                capture_output=True, text=True)
        assert result.returncode != 0
        assert result.stdout == ""
