import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("nand_selects", ROOT / "rtl" / "nand_selects.py")
nand_selects = importlib.util.module_from_spec(spec)
spec.loader.exec_module(nand_selects)


def netlist(selects=24, feed="lead"):
    cells = []
    for index in range(selects):
        ring, bit = "iq"[index // 12], index % 12
        cells.append(f"  sg13g2_dfrbpq_1 _f{index}a_ (\n    .CLK(clk2),\n    .D(d{index}),\n"
                     f"    .Q({feed}_{ring}[{bit}]),\n    .RESET_B(r)\n  );")
        cells.append(f"  sg13g2_dfrbpq_1 _f{index}b_ (\n    .CLK(clk2),\n    .D(e{index}),\n"
                     f"    .Q(trail_{ring}[{bit}]),\n    .RESET_B(r)\n  );")
        cells.append(f"  sg13g2_or2_1 _g{index}_ (\n    .A({feed}_{ring}[{bit}]),\n"
                     f"    .B(trail_{ring}[{bit}]),\n    .X(phase_{ring}[{bit}])\n  );")
    return "module sequencer(clk2, r);\n  input clk2;\n" + "\n".join(cells) + "\nendmodule\n"


def test_or_becomes_nand_of_inverted_outputs():
    text = nand_selects.rewrite(netlist())
    assert "sg13g2_or2_1" not in text
    assert text.count("sg13g2_nand2_1") == 24
    assert text.count("sg13g2_dfrbp_1 ") == 48
    assert "wire lead_i_3_n;" in text
    block = text[text.index("_g3_"):]
    block = block[:block.index(";")]
    assert ".A(lead_i_3_n)" in block and ".B(trail_i_3_n)" in block and ".Y(phase_i[3])" in block
    flop = text[text.index("_f3a_"):]
    assert ".Q_N(lead_i_3_n)" in flop[:flop.index(";")]


def test_missing_select_fails():
    with pytest.raises(ValueError):
        nand_selects.rewrite(netlist(selects=23))


def test_select_from_a_gate_fails():
    text = netlist().replace(".Q(lead_i[5])", ".Q(other)")
    with pytest.raises(ValueError):
        nand_selects.rewrite(text)
