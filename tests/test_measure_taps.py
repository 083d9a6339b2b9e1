import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import taps
from measure.wrdata import DataError, write_table

ROOT = Path(__file__).resolve().parents[1]
PLAN = np.array([1, 2, 3, 4, 3, 2, 1, 0], dtype=float)


def outputs(bank_taps=None, hold=1 / 3, offsets=(0.0, 0.0, 0.0), newer=None, scale=0.004):
    """Held outputs of every hop for the schedule, from taps per bank (3 x 8) in units."""
    bank_taps = np.tile(PLAN, (3, 1)) if bank_taps is None else np.asarray(bank_taps, dtype=float)
    fresh = np.zeros(taps.LAST_HOP + 1)
    for number, (hop, cell) in enumerate(taps.SCHEDULE):
        bank = hop % 3
        fresh[hop + 2] += bank_taps[bank, cell] * scale
        fresh[hop + 1] += bank_taps[bank, cell + 4] * scale
        if newer is not None:
            fresh[hop] += newer[number] * scale
    held = np.zeros_like(fresh)
    for hop in range(1, len(held)):
        held[hop] = hold * held[hop - 1] + fresh[hop] + offsets[hop % 3]
    return held


def test_planned_taps_recovered():
    figures = taps.taps_from_outputs(outputs(hold=0.3, offsets=(1e-4, -2e-4, 5e-5)))
    assert [figures[f"c{k}"] for k in range(8)] == pytest.approx(list(PLAN), abs=1e-9)
    assert figures["hold"] == pytest.approx(0.3, abs=1e-9)
    assert figures["tap_spread"] == pytest.approx(0, abs=1e-9)
    assert figures["newer"] == pytest.approx(0, abs=1e-9)


def test_taps_in_time_order_not_swapped():
    # group A and group B of cell 0 told apart: c0 is read at hop + 2, c4 at hop + 1
    uneven = np.tile([1, 2, 3, 4, 2, 2, 1, 0], (3, 1))
    figures = taps.taps_from_outputs(outputs(uneven))
    scale = 16 / 15
    assert figures["c0"] == pytest.approx(1 * scale)
    assert figures["c4"] == pytest.approx(2 * scale)


def test_scale_does_not_matter_but_sign_does():
    figures = taps.taps_from_outputs(outputs(scale=-0.01))
    assert figures["c3"] == pytest.approx(4)


@pytest.mark.parametrize("worst", [0, 2])
def test_spread_and_newer_pick_the_worst_in_either_order(worst):
    bank_taps = np.tile(PLAN, (3, 1))
    bank_taps[worst, 2] += 0.3
    bank_taps[2 - worst, 2] -= 0.1
    newer = np.zeros(len(taps.SCHEDULE))
    newer[worst] = -0.25
    newer[11 - worst] = 0.2
    figures = taps.taps_from_outputs(outputs(bank_taps, newer=newer))
    scale = 16 / (16 + 0.2 / 3)
    assert figures["tap_spread"] == pytest.approx(0.4 * scale)
    assert figures["newer"] == pytest.approx(-0.25 * scale)


def test_hold_outside_range_fails():
    with pytest.raises(DataError):
        taps.taps_from_outputs(outputs(hold=-0.2))


def test_short_record_fails():
    with pytest.raises(DataError):
        taps.taps_from_outputs(outputs()[:-1])


def waveforms(level=0.6, amplitude=taps.DEFAULT_AMPLITUDE, ring=taps.RING_START, node_swap=False, hold_slots=1.2,
              uneven=False, **kwargs):
    step = 20e-12
    time = np.arange(0, taps.output_time(taps.LAST_HOP) + 0.2e-9, step)
    held = outputs(**kwargs)
    out = np.zeros_like(time)
    for hop, value in enumerate(held):
        # a read in slot 0 of the hop sets the output of that hop
        out[time >= (taps.RING_START + 4 * hop) * taps.SLOT + 0.3e-9] = value
    drive = [np.zeros_like(time), np.zeros_like(time)]
    for index, (hop, cell) in enumerate(taps.SCHEDULE):
        start = taps.window_start(hop, cell)
        node = taps.node_of(cell) ^ node_swap
        length = (hold_slots + 0.3 * (uneven and index == 5)) * taps.SLOT
        drive[node][(time >= start) & (time < start + length)] = amplitude
    select = np.zeros_like(time)
    for first in range(ring - 1, 200, 12):
        select[(time >= first * taps.SLOT + 0.1e-9) & (time < (first + 1.5) * taps.SLOT + 0.1e-9)] = 2 * level
    return time, {"out": out, "in0": drive[0], "in1": drive[1], "ph0": select}


def run_taps(path, *extra):
    return subprocess.run([sys.executable, "-m", "measure.taps", str(path), "--level", "0.6", *extra],
                          cwd=ROOT, capture_output=True, text=True)


def test_command_line(tmp_path):
    time, vectors = waveforms()
    path = tmp_path / "bank_taps.txt"
    write_table(path, "time", time, vectors)
    result = run_taps(path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["c3"]) == pytest.approx(4, abs=1e-6)
    assert float(figures["hold"]) == pytest.approx(1 / 3, abs=1e-6)


@pytest.mark.parametrize("change", [{"ring": taps.RING_START + 2}, {"node_swap": True}, {"amplitude": 0.03},
                                    {"uneven": True}, {"hold_slots": 0.4}, {"hold_slots": 2.2}])
def test_drive_or_ring_out_of_step_fails(tmp_path, change):
    time, vectors = waveforms(**change)
    path = tmp_path / "bank_taps.txt"
    write_table(path, "time", time, vectors)
    result = run_taps(path)
    assert result.returncode != 0
    assert result.stdout == ""


def test_hold_read_from_the_drive():
    for hold_slots in (0.75, 1.4):
        time, vectors = waveforms(hold_slots=hold_slots)
        found = taps.check_drive(time, [vectors["in0"], vectors["in1"]], taps.DEFAULT_AMPLITUDE, "table")
        assert found == pytest.approx(hold_slots, abs=0.03)


def test_record_ending_early_fails(tmp_path):
    time, vectors = waveforms()
    keep = time < taps.output_time(taps.LAST_HOP - 1)
    path = tmp_path / "bank_taps.txt"
    write_table(path, "time", time[keep], {name: values[keep] for name, values in vectors.items()})
    assert run_taps(path).returncode != 0


@pytest.mark.parametrize("text", ["", "time out\n1 2\n3", "time out in0 in1\n0 1 0 0\n1 2 0 0\n"])
def test_missing_or_garbled_table_fails(tmp_path, text):
    path = tmp_path / "bank_taps.txt"
    path.write_text(text)
    result = run_taps(path)
    assert result.returncode != 0
    assert result.stdout == ""


def test_absent_file_fails(tmp_path):
    assert run_taps(tmp_path / "none.txt").returncode != 0
