"""Select ports from a NAND of their two flops' Q_N outputs, in the Yosys gate netlist.

The kit's or2 is a NOR and an inverter; the NAND gives the same select about 0.15 ns sooner at
the slow corner, which the phase outputs' latest bound needs.
"""

import re
import sys

STATEMENT = re.compile(r"(\S+) (\S+) \((.*)\)", re.S)
PIN = re.compile(r"\.(\w+)\(([^()]*)\)")
SELECT = re.compile(r"phase_[iq] ?\[(\d+)\]")
SELECTS = 24


def pins_of(connections):
    return {pin: net.strip() for pin, net in PIN.findall(connections)}


def wire_name(net):
    return re.sub(r"\W+", "_", net).strip("_") + "_n"


def rewrite(text):
    start = text.index(";") + 1
    end = text.rindex("endmodule")
    statements = text[start:end].split(";")

    cells = {}
    for index, statement in enumerate(statements):
        match = STATEMENT.fullmatch(statement.strip())
        if match and match.group(1).startswith("sg13g2_"):
            cells[index] = (match.group(1), match.group(2), pins_of(match.group(3)))

    flop_of = {pins["Q"]: index for index, (kind, _, pins) in cells.items()
               if kind == "sg13g2_dfrbpq_1" and "Q" in pins}

    wires = []
    changed = 0
    for index, (kind, name, pins) in list(cells.items()):
        select = SELECT.fullmatch(pins.get("X", ""))
        if kind != "sg13g2_or2_1" or not select or int(select.group(1)) > 11:
            continue
        inverted = []
        for net in (pins["A"], pins["B"]):
            if net not in flop_of:
                raise ValueError(f"{name} drives {pins['X']} from {net}, which no flop drives")
            flop = flop_of[net]
            flop_kind, flop_name, flop_pins = cells[flop]
            if flop_kind != "sg13g2_dfrbpq_1":
                raise ValueError(f"flop {flop_name} feeds two selects")
            wire = wire_name(net)
            statements[flop] = statements[flop].replace("sg13g2_dfrbpq_1", "sg13g2_dfrbp_1", 1)
            statements[flop] = re.sub(r"\)\s*\)\s*$", f"),\n    .Q_N({wire})\n  )", statements[flop])
            cells[flop] = ("sg13g2_dfrbp_1", flop_name, flop_pins)
            wires.append(wire)
            inverted.append(wire)
        statements[index] = (f"\n  sg13g2_nand2_1 {name} (\n    .A({inverted[0]}),\n"
                             f"    .B({inverted[1]}),\n    .Y({pins['X']})\n  )")
        changed += 1

    if changed != SELECTS:
        raise ValueError(f"found {changed} select gates, not {SELECTS}")

    declarations = "".join(f"\n  wire {wire};" for wire in wires)
    return text[:start] + declarations + ";".join(statements) + text[end:]


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: nand_selects.py IN.v OUT.v")
    result = rewrite(open(sys.argv[1]).read())
    with open(sys.argv[2], "w") as out:
        out.write(result)
