import os
from pathlib import Path

import numpy as np
import pytest

from measure import blocks, model, netlist
from measure.wrdata import DataError

ROOT = Path(__file__).resolve().parents[1]
GRID = 433.92e6 / 128

CELLS = """* a small cell library
.subckt pair vss a b g
xs a g inner vss sg13_lv_nmos w=8u l=0.13u ng=1
xc inner b cap_cmim w=5.72u l=5.72u
.ends pair
.subckt top vss n1 n2 ph
x1 vss n1 mid ph pair
x2 vss mid n2 ph pair
cw n1 n2 2.5f
+ $ a continuation
.ends top
"""


def test_flatten_names_inner_nodes_by_instance():
    cell = netlist.flatten(CELLS, "top")
    assert [(unit.plus, unit.minus) for unit in cell.capacitors] == [("x1.inner", "mid"), ("x2.inner", "n2"), ("n1", "n2")]
    assert cell.capacitors[0].width == pytest.approx(5.72e-6) and cell.capacitors[0].is_mim
    assert cell.capacitors[2].value == pytest.approx(2.5e-15)
    assert [(device.drain, device.source) for device in cell.transistors] == [("n1", "x1.inner"), ("mid", "x2.inner")]


@pytest.mark.parametrize("text, value", [("2.5f", 2.5e-15), ("1meg", 1e6), ("3e-12", 3e-12), ("0.5u", 5e-7),
                                         ("10", 10.0), ("4.7kohm", 4.7e3)])
def test_numbers(text, value):
    assert netlist.number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "f2", "1..2", "abc"])
def test_garbled_numbers_fail(text):
    with pytest.raises(DataError):
        netlist.number(text)


@pytest.mark.parametrize("text", [
    CELLS.replace(".ends top", ""),
    CELLS.replace("x2 vss mid n2 ph pair", "x2 vss mid n2 pair"),
    CELLS.replace("xc inner b cap_cmim w=5.72u l=5.72u", "xc inner b cap_cmim l=5.72u"),
    CELLS.replace("xs a g inner vss sg13_lv_nmos", "xs a g inner vss nokit_nmos"),
])
def test_broken_cells_fail(text):
    with pytest.raises(DataError):
        netlist.flatten(text, "top")


def test_missing_cell_fails():
    with pytest.raises(DataError):
        netlist.flatten(CELLS, "sampler")


def test_driver_outputs_map_to_their_inputs():
    text = CELLS + ".subckt drv vdd vss in out\nxn out in vss vss sg13_lv_nmos w=1u l=0.13u\n.ends drv\n"
    text += ".subckt outer vdd vss lo_a lo_b\nxd1 vdd vss lo_a g_a drv\nxd2 vdd vss lo_b g_b drv\n.ends outer\n"
    assert netlist.driven_nets(netlist.flatten(text, "outer"), "drv", "in", "out") == {"g_a": "lo_a", "g_b": "lo_b"}


def test_header_is_taken_from_the_deck(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text("* run at tt\n.lib /kit/cornerMOSlv.lib mos_tt\n.temp 27\n.param vdd=1.2\n.include cells.spice\nv1 a 0 1\n")
    assert blocks.header_of_deck(deck) == ".lib /kit/cornerMOSlv.lib mos_tt\n.temp 27\n.param vdd=1.2\n"


@pytest.mark.parametrize("text", ["* run\n.temp 27\nv1 a 0 1\n", "* run\n.param vdd=1.2\n.include cells.spice\n"])
def test_deck_without_a_header_fails(tmp_path, text):
    deck = tmp_path / "run.sp"
    deck.write_text(text)
    with pytest.raises(DataError):
        blocks.header_of_deck(deck)


def test_corner_needs_signoff_environment(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(DataError, match="SIGNOFF_HEADER"):
        blocks.corner_from_environment()


def test_single_row_reader(tmp_path):
    path = tmp_path / "c.txt"
    path.write_text(" frequency c0 c1\n 4.3e8 1.5e-13 2e-15\n")
    assert blocks._single_row(path, ["c1", "c0"]) == [2e-15, 1.5e-13]
    with pytest.raises(DataError):
        blocks._single_row(path, ["c2"])
    path.write_text(" frequency c0\n 4.3e8 nan\n")
    with pytest.raises(DataError):
        blocks._single_row(path, ["c0"])
    with pytest.raises(DataError):
        blocks._single_row(tmp_path / "absent.txt", ["c0"])


def kit_header():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    return f".lib {root}/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ\n"


@pytest.mark.skipif(not Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2").is_dir(), reason="needs the kit")
def test_kit_mismatch_is_one_percent_over_root_area():
    assert model.mismatch_coefficient(kit_header()) == pytest.approx(0.01)


def test_mismatch_of_an_absent_kit_fails(tmp_path):
    with pytest.raises(DataError):
        model.mismatch_coefficient(f".lib {tmp_path}/nokit/cornerCAP.lib cap_typ\n")
    folder = tmp_path / "nokit"
    folder.mkdir()
    (folder / "capacitors_mod_mismatch.lib").write_text(".subckt cap_cmim PLUS MINUS\nC1 PLUS MINUS 1p\n.ends cap_cmim\n")
    with pytest.raises(DataError, match="agauss"):
        model.mismatch_coefficient(f".lib {folder}/cornerCAP.lib cap_typ\n")
    with pytest.raises(DataError):
        model.mismatch_coefficient(".temp 27\n")


def test_channel_deck_sets_the_stimulus():
    stimulus = model.channel_stimulus(ROOT / "benches" / "channel.sp")
    assert (stimulus.wanted, stimulus.alias, stimulus.periods) == (437.31e6, 657.66e6, 150)
    assert stimulus.amplitude == pytest.approx(6.3246e-3, rel=1e-4)
    assert model.bin_of(stimulus.wanted, 64) == 1 and model.bin_of(stimulus.alias, 64) == 2


def test_bank_deck_sets_its_drive():
    drive = model.bank_drive(ROOT / "benches" / "bank.sp")
    assert (drive.wanted, drive.alias, drive.tone, drive.periods) == (447.48e6, 657.66e6, 0.05, 80)
    assert drive.resistor == ("rppd", 1e-6, 1e-6)


@pytest.mark.parametrize("old, new", [
    ("bs1p s1p 0 v={vdd/4 - held(time, tlo/2)/2}", "bs1p s1p 0 v={vdd/4 + held(time, tlo/2)/2}"),
    ("+0.125)*tlo+start)", "+0.5)*tlo+start)"),
    ("xr1n s1n n1n 0 rppd w=1u l=1u", "xr1n s1n n1n 0 rppd w=2u l=1u"),
    ("tran 50p 184.2158n", "tran 50p 184n"),
])
def test_a_changed_bank_drive_fails(tmp_path, old, new):
    text = (ROOT / "benches" / "bank.sp").read_text()
    assert old in text
    deck = tmp_path / "bank.sp"
    deck.write_text(text.replace(old, new))
    with pytest.raises(DataError):
        model.bank_drive(deck)


def test_off_grid_tone_fails():
    with pytest.raises(DataError):
        model.bin_of(437.0e6, 64)


def test_sample_quarters_end_the_record_with_the_run():
    quarters = model.sample_quarters(150, 64)
    assert quarters[-1] == 599 and np.all(np.diff(quarters) == 8)
    with pytest.raises(DataError):
        model.sample_quarters(40, 64)


def sweep(values):
    frequency = GRID * np.arange(1, 591)
    response = np.full((590, 2), 1e-3, dtype=complex)
    response[128] = 10.0
    for step, level in values.items():
        response[step - 1] = level
    return frequency, response


def test_alias_band_picks_the_worst_alias_either_path():
    frequency, response = sweep({65: [0.1, 0.01], 194: [0.02, 0.05]})
    assert model.alias_band_rejection(frequency, response, 129 * GRID) == (pytest.approx(40.0), pytest.approx(65 * GRID))
    frequency, response = sweep({65: [0.01, 0.1], 194: [0.05, 0.02]})
    assert model.alias_band_rejection(frequency, response, 129 * GRID)[0] == pytest.approx(40.0)


def test_alias_band_leaves_out_the_channel_and_the_harmonics():
    # 3 Fc + 3.39 MHz and the tones beside the channel are not decimation aliases
    frequency, response = sweep({385: [1.0, 1.0], 130: [10.0, 10.0], 193: [0.01, 0.01]})
    assert model.alias_band_rejection(frequency, response, 129 * GRID)[0] == pytest.approx(60.0)


def test_alias_band_needs_the_wanted_tone():
    frequency, response = sweep({})
    with pytest.raises(DataError):
        model.alias_band_rejection(frequency[:100], response[:100], 129 * GRID)


def write_records(path, values):
    lines = ["tone record sample quarter real imag"]
    for (tone, record), samples in values.items():
        lines += [f"{tone} {record} {n} {95 + 8 * n} {value.real:.9e} {value.imag:.9e}" for n, value in enumerate(samples)]
    Path(path).write_text("\n".join(lines) + "\n")


def tone_records(i_level, q_level):
    n = np.arange(64)
    wanted = np.exp(2j * np.pi * n / 64)
    alias = 1e-3 * np.exp(4j * np.pi * n / 64)
    return {(0, 0): i_level * wanted, (0, 1): -1j * q_level * wanted, (1, 0): alias, (1, 1): -1j * alias}


@pytest.mark.parametrize("i_level, q_level", [(2.0, 1.0), (1.0, 2.0)])
def test_model_gain_is_the_worse_path(tmp_path, i_level, q_level):
    write_records(tmp_path / "records.txt", tone_records(i_level, q_level))
    result = model.Result(model.read_records(tmp_path / "records.txt"), tmp_path, "")
    figures = model.channel_figures(result, 1.0)
    assert figures["gain_db"] == pytest.approx(0.0, abs=1e-9)
    assert figures["rejection_db"] == pytest.approx(60.0, abs=1e-6)


@pytest.mark.parametrize("text", ["", "tone record sample\n", "tone record sample quarter real imag\n0 0 1 95 1 0\n",
                                  "tone record sample quarter real imag\n0 0 0 95 x 0\n",
                                  "tone record sample quarter real imag\n0 0 0 95 nan 0\n"])
def test_garbled_records_fail(tmp_path, text):
    path = tmp_path / "records.txt"
    path.write_text(text)
    with pytest.raises(DataError):
        model.read_records(path)


def test_monte_carlo_worst_is_the_lowest_of_both_paths(tmp_path):
    path = tmp_path / "montecarlo.txt"
    path.write_text("sample rejection0 rejection1\n-1 68 69\n0 67 70\n1 71 66.5\n2 69 69\n")
    nominal, samples = model.read_montecarlo(path, samples=3)
    assert list(nominal) == [68, 69] and samples.min() == 66.5
    path.write_text("sample rejection0 rejection1\n-1 68 69\n0 67 70\n1 71 nan\n2 69 69\n")
    with pytest.raises(DataError):
        model.read_montecarlo(path, samples=3)
    path.write_text("sample rejection0 rejection1\n-1 68 69\n0 67 70\n")
    with pytest.raises(DataError):
        model.read_montecarlo(path, samples=3)


def test_garbled_sweep_fails(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text("frequency real0 imag0 real1 imag1\n1e6 1 0 1\n")
    with pytest.raises(DataError):
        model.read_sweep(path)


def test_sweep_table_round_trip_and_document(tmp_path):
    frequency, response = sweep({65: [0.01, 0.02], 385: [0.1, 0.1]})
    table = tmp_path / "model_sweep.txt"
    model.write_sweep_table(table, frequency, response, 129 * GRID)
    rows = model.read_sweep_table(table)
    assert len(rows) == 590
    assert rows[64][1] == 1 and rows[64][4] == pytest.approx(60.0) and rows[64][5] == pytest.approx(53.98, abs=0.01)
    document = tmp_path / "sweep.rst"
    assert model.main(["sweep-doc", str(table), "--out", str(document), "--run", "a test run"]) == 0
    text = document.read_text()
    assert text.startswith(".. written by python3 -m measure.model sweep-doc")
    assert "53.98 dB" not in text and "54.0 dB below the in-channel" in text and "at 220.35 MHz" in text
    assert "1305.15" in text and "harmonic" in text


@pytest.mark.parametrize("text", ["", "frequency_mhz bin\n1 1\n",
                                  "# written by x\nfrequency_mhz bin gain_i_db gain_q_db rejection_i_db rejection_q_db\n"
                                  "3.39 1 0 0 x 0\n"])
def test_garbled_sweep_table_fails(tmp_path, text):
    path = tmp_path / "model_sweep.txt"
    path.write_text(text)
    assert model.main(["sweep-doc", str(path), "--out", str(tmp_path / "out.rst"), "--run", "r"]) != 0
    assert not (tmp_path / "out.rst").exists()
