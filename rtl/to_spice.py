"""Turn the Yosys gate netlist of the sequencer into a SPICE subcircuit of kit cells."""

import re
import sys

PORTS = (["vdd", "vss", "clk2", "rst_n", "lo_half"]
         + [f"phase_i{bit}" for bit in range(21)]
         + [f"phase_q{bit}" for bit in range(21)])


def cell_pins(library):
    pins = {}
    for line in open(library):
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            pins[fields[1]] = fields[2:]
    return pins


def node_name(expression):
    expression = expression.strip()
    if expression.startswith("\\"):
        expression = expression[1:].strip()
    match = re.fullmatch(r"([A-Za-z_][\w$]*)\s*\[(\d+)\]", expression)
    if match:
        return f"{match.group(1)}{match.group(2)}" if match.group(1) in ("phase_i", "phase_q") \
            else f"{match.group(1)}_{match.group(2)}"
    if re.fullmatch(r"[A-Za-z_][\w$]*", expression):
        return expression.replace("$", "_")
    raise ValueError(f"cannot map net expression '{expression}'")


def convert(netlist, library):
    pins = cell_pins(library)
    text = re.sub(r"/\*.*?\*/", "", open(netlist).read(), flags=re.S)
    body = text[text.index(";") + 1:text.rindex("endmodule")]

    lines = []
    spare = 0
    for statement in body.split(";"):
        statement = " ".join(statement.split())
        if not statement or re.match(r"(input|output|wire)\b", statement):
            continue
        match = re.fullmatch(r"(\S+) (\S+) \((.*)\)", statement)
        if not match or match.group(1) not in pins:
            raise ValueError(f"cannot convert statement '{statement}'")
        cell, instance, connections = match.groups()
        wiring = {pin: node_name(net)
                  for pin, net in re.findall(r"\.(\w+)\((.*?)\)(?:,|$)", connections.strip())}
        nodes = []
        for pin in pins[cell]:
            if pin == "VDD":
                nodes.append("vdd")
            elif pin == "VSS":
                nodes.append("vss")
            elif pin in wiring:
                nodes.append(wiring[pin])
            elif pin in ("Q_N", "X", "Y", "Q"):
                spare += 1
                nodes.append(f"open_{spare}")
            else:
                raise ValueError(f"input {pin} of {instance} is not connected")
        unknown = set(wiring) - set(pins[cell])
        if unknown:
            raise ValueError(f"{instance} has pins {sorted(unknown)} that {cell} lacks")
        lines.append(f"X{node_name(instance).strip('_')} {' '.join(nodes)} {cell}")

    used = {node for line in lines for node in line.split()[1:-1]}
    missing = [port for port in PORTS if port not in used]
    if missing:
        raise ValueError(f"ports {missing} reach no cell")

    header = [".subckt sequencer_synth"]
    for port in PORTS:
        if len(header[-1]) + len(port) > 95:
            header.append("+")
        header[-1] += " " + port
    return "\n".join(["* sequencer on kit standard cells, from the Yosys netlist", ""]
                     + header + lines + [".ends sequencer_synth", ""])


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: to_spice.py NETLIST.v CELLS.spice OUT.spice")
    result = convert(sys.argv[1], sys.argv[2])
    with open(sys.argv[3], "w") as out:
        out.write(result)
