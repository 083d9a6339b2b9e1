import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import spectrum, taps, wiring
from measure.wrdata import DataError

ROOT = Path(__file__).resolve().parents[1]
HALF = 5.72
UNIT = 2 * (wiring.MIM_AREA * HALF ** 2 + wiring.MIM_EDGE * 4 * HALF)
HOLD = wiring.MIM_AREA * 23.04 ** 2 + wiring.MIM_EDGE * 4 * 23.04


def units(cell, group):
    return cell + 1 if group == "a" else 3 - cell


def groups():
    for bank in range(3):
        for cell in range(4):
            for group in "ab":
                if units(cell, group):
                    for side in "pn":
                        yield bank, cell, group, side


def netlist(extra=()):
    """A flat sinc_core as the schematic draws it, with extra wiring capacitors (a, b, farads)."""
    lines = [".subckt sinc_core vss vcm n0p n0n n1p n1n outp outn " + " ".join(wiring.PHASES)]
    count = 0
    for bank, cell, group, side in groups():
        node = f"xbank{bank}_xc{cell}_{group}{side}"
        for _ in range(2 * units(cell, group)):
            lines.append(f"X{count} {node} vss cap_cmim l={HALF}u w={HALF}u")
            count += 1
        read = 12 + bank if group == "a" else 15 + bank
        for gate, other in ((4 * bank + cell, f"n{cell % 2}{side}"), (read, f"out{side}"), (18 + bank, "vcm")):
            lines.append(f"X{count} {node} ph{gate} {other} vss sg13_lv_nmos w=4u l=0.13u")
            count += 1
    lines += ["Xh1 outp vss cap_cmim l=23.04u w=23.04u", "Xh2 outn vss\n+ cap_cmim l=23.04u w=23.04u"]
    lines += [f"Cw{number} {a} {b} {farads:.6e}" for number, (a, b, farads) in enumerate(extra)]
    return "\n".join(lines + [".ends sinc_core", ""])


def write(tmp_path, extra=()):
    path = tmp_path / "sinc_core.spice"
    path.write_text(netlist(extra))
    return path


def reference_outputs(extra_per_group, last_hop):
    """Charge sharing of the planned schedule, written out directly for a bank with ground wiring only."""
    capacitance = {(bank, cell, group): units(cell, group) * UNIT + extra_per_group.get((bank, cell, group), 0.0)
                   for bank, cell, group, side in groups()}
    voltage = {}
    held, result = 0.0, []
    for hop in range(last_hop + 1):
        bank = hop % 3
        read = [(key, value) for key, value in capacitance.items()
                if (key[0] == (bank + 1) % 3 and key[2] == "a") or (key[0] == (bank + 2) % 3 and key[2] == "b")]
        charge = HOLD * held + sum(value * voltage.get(key, 0.0) for key, value in read)
        held = charge / (HOLD + sum(value for _, value in read))
        for cell in range(4):
            slot = taps.RING_START + 4 * hop + cell
            sample = wiring.tone_samples(cell % 2, slot)
            for group in "ab":
                voltage[(bank, cell, group)] = sample
        result.append(held)
    return np.array(result)


def test_schematic_bank_gives_the_planned_taps(tmp_path):
    network = wiring.read_netlist(write(tmp_path))
    bank = wiring.Bank(network)
    figures = taps.taps_from_outputs(bank.outputs(wiring.single_samples(), taps.LAST_HOP, wiring.SINGLE_HOLD))
    assert [figures[f"c{k}"] for k in range(8)] == pytest.approx([1, 2, 3, 4, 3, 2, 1, 0], abs=1e-6)
    assert figures["newer"] == pytest.approx(0, abs=1e-6)
    assert figures["hold"] == pytest.approx(HOLD / (HOLD + 16 * UNIT), abs=1e-6)


@pytest.mark.parametrize("extra", [{}, {"all": 10e-15}, {(1, 0, "a"): 5e-15}])
def test_rejection_matches_direct_charge_sharing(tmp_path, extra):
    per_group = {}
    wires = []
    for bank, cell, group, side in groups():
        value = extra.get("all", extra.get((bank, cell, group), 0.0))
        if value:
            per_group[(bank, cell, group)] = value
            wires.append((f"xbank{bank}_xc{cell}_{group}{side}", "vss", value))
    bank = wiring.Bank(wiring.read_netlist(write(tmp_path, wires)))
    computed = bank.outputs(wiring.tone_samples, wiring.LAST_OUTPUT_HOP)
    direct = reference_outputs(per_group, wiring.LAST_OUTPUT_HOP)
    assert computed == pytest.approx(direct, rel=1e-6, abs=1e-9)
    record = direct[-wiring.RECORD:]
    assert wiring.rejection(bank) == pytest.approx(
        spectrum.rejection_db(record, wiring.WANTED_BIN, wiring.ALIAS_BIN), abs=1e-3)


def test_constant_wiring_costs_rejection(tmp_path):
    clean = wiring.rejection(wiring.Bank(wiring.read_netlist(write(tmp_path))))
    wires = [(f"xbank{bank}_xc{cell}_{group}{side}", "vss", 10e-15) for bank, cell, group, side in groups()]
    loaded = wiring.rejection(wiring.Bank(wiring.read_netlist(write(tmp_path, wires))))
    assert clean > 55
    assert loaded < clean - 8


def test_output_coupled_to_an_integrating_group_weighs_a_newer_sample(tmp_path):
    # 5 fF from outp and outn to cell 3 of every bank, which integrates after the read of its hop
    wires = [(f"out{side}", f"xbank{bank}_xc3_a{side}", 5e-15) for bank in range(3) for side in "pn"]
    bank = wiring.Bank(wiring.read_netlist(write(tmp_path, wires)))
    figures = taps.taps_from_outputs(bank.outputs(wiring.single_samples(), taps.LAST_HOP, wiring.SINGLE_HOLD))
    # the floating output follows its group by 5 fF over all of its own capacitance
    share = 5e-15 / (HOLD + 5e-15)
    per_unit = UNIT / (HOLD + 16 * UNIT + 20e-15)
    assert figures["newer"] == pytest.approx(share / per_unit, rel=0.05)
    assert figures["newer"] > 0


def test_node_table_splits_ground_quiet_and_signal(tmp_path):
    wires = [("xbank0_xc0_ap", "vss", 3e-15), ("xbank0_xc0_ap", "ph5", 1e-15), ("xbank0_xc0_ap", "n1p", 2e-15),
             ("xbank0_xc0_ap", "xbank1_xc3_ap", 0.5e-15)]
    table, found = wiring.node_table(wiring.read_netlist(write(tmp_path, wires)))
    row = table["xbank0_xc0_ap"]
    assert row["units"] == pytest.approx(UNIT)
    assert row["ground"] == pytest.approx(3e-15)
    assert row["quiet"] == pytest.approx(1e-15)
    assert row["signal"] == pytest.approx(2.5e-15)
    assert table["n1p"]["signal"] == pytest.approx(2e-15)
    assert len(found) == 42


def test_excess_is_what_is_out_of_proportion(tmp_path):
    wires = [(f"xbank{bank}_xc{cell}_{group}{side}", "vss", 10e-15 * units(cell, group))
             for bank, cell, group, side in groups()]
    wires.append(("xbank2_xc1_bn", "vss", 4e-15))
    table, found = wiring.node_table(wiring.read_netlist(write(tmp_path, wires)))
    over, ratio = wiring.excess(table, found)
    assert max(over, key=lambda net: abs(over[net])) == "xbank2_xc1_bn"
    assert ratio == pytest.approx(0.1, rel=0.01)


def test_corner_from_the_header(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".lib /kit/models/cornerCAP.lib cap_wcs\n.temp -40\n")
    assert wiring.mim_scale_of(header) == 1.1
    header.write_text(".lib /kit/models/cornerRES.lib res_wcs\n")
    with pytest.raises(DataError):
        wiring.mim_scale_of(header)


def run_wiring(*arguments):
    return subprocess.run([sys.executable, "-m", "measure.wiring", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True)


def test_command_line(tmp_path):
    result = run_wiring(write(tmp_path, [("xbank0_xc1_ap", "vss", 2e-15)]))
    assert result.returncode == 0, result.stderr
    assert "xbank0_xc1_ap" in result.stdout
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert float(figures["rejection_db"]) > 50
    # 2 fF on one two-unit group, less its share of the proportional fit over 264 unit-squares
    assert float(figures["excess_ff"]) == pytest.approx(2 - 2 * 2 * 2 / 264, abs=1e-3)


@pytest.mark.parametrize("text", ["", "* nothing\n", netlist().replace("xbank2_xc3_an", "xbank2_xc3_qn"),
                                  netlist().replace("cap_cmim l=5.72u", "cap_cmim l=abc", 1),
                                  netlist().replace("sg13_lv_nmos", "sg13_lv_pmos", 1),
                                  netlist().replace("ph20 vcm", "clk vcm", 1)])
def test_garbled_netlist_fails(tmp_path, text):
    path = tmp_path / "sinc_core.spice"
    path.write_text(text)
    result = run_wiring(path)
    assert result.returncode != 0
    assert result.stdout == ""


def test_absent_netlist_fails(tmp_path):
    result = run_wiring(tmp_path / "none.spice")
    assert result.returncode != 0
    assert result.stdout == ""
