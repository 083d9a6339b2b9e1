"""Capacitors, switches and resistors of one cell, flattened from a SPICE netlist."""

import re
from dataclasses import dataclass

from .wrdata import DataError

DEVICE_MODELS = {"cap_cmim", "rppd", "rhigh", "rsil", "sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", re.I)


@dataclass(frozen=True)
class Capacitor:
    name: str
    plus: str
    minus: str
    value: float = None
    width: float = None
    length: float = None

    @property
    def is_mim(self):
        return self.value is None


@dataclass(frozen=True)
class Transistor:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    width: float
    length: float


@dataclass(frozen=True)
class Resistor:
    name: str
    plus: str
    minus: str
    model: str
    width: float
    length: float


@dataclass
class Cell:
    name: str
    ports: list
    capacitors: list
    transistors: list
    resistors: list
    instances: list


def number(text):
    """A SPICE number with its scale suffix (2.5p, 1meg, 3e-15)."""
    found = NUMBER.match(text.strip())
    if not found:
        raise DataError(f"not a SPICE number: {text!r}")
    return float(found.group(1)) * SUFFIXES.get((found.group(2) or "").lower(), 1.0)


def logical_lines(text):
    """Lines with continuations joined and comments dropped, in lower case."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        line = re.sub(r"\s+[$;].*$", "", line)
        if line.startswith("+"):
            if not lines:
                raise DataError("netlist starts with a continuation line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return [line.lower() for line in lines]


def subcircuits(text):
    """{name: (ports, body lines)} of every .subckt in a netlist; the first definition of a name wins."""
    found, current = {}, None
    for line in logical_lines(text):
        words = line.split()
        if words[0] == ".subckt":
            if current is not None:
                raise DataError(f".subckt {words[1]} opens inside .subckt {current[0]}")
            ports = [word for word in words[2:] if "=" not in word and word != "params:"]
            current = (words[1], ports, [])
        elif words[0] == ".ends":
            if current is None:
                raise DataError(".ends without .subckt")
            found.setdefault(current[0], (current[1], current[2]))
            current = None
        elif current is not None:
            current[2].append(line)
    if current is not None:
        raise DataError(f".subckt {current[0]} has no .ends")
    return found


def _parameters(words):
    values = {}
    for word in words:
        key, equals, value = word.partition("=")
        if equals:
            values[key] = value
    return values


def _size(parameters, key, line):
    if key not in parameters:
        raise DataError(f"'{line}' has no {key}")
    return number(parameters[key])


def flatten(text, top):
    """Every capacitor, transistor and resistor of cell top, with node names as seen from its ports.

    An inner node is named by its instance path joined with '.', so node n of x1 in the top cell is x1.n.
    """
    cells = subcircuits(text)
    if top not in cells:
        raise DataError(f"the netlist has no .subckt {top}")
    result = Cell(top, list(cells[top][0]), [], [], [], [])

    def expand(name, nodes, prefix, depth):
        if depth > 20:
            raise DataError(f"subcircuits nest too deep under {top}")
        ports, body = cells[name]
        if len(nodes) != len(ports):
            raise DataError(f"instance {prefix.rstrip('.') or top} of {name} has {len(nodes)} nodes for {len(ports)} ports")
        mapping = dict(zip(ports, nodes))

        def node(local):
            if local in ("0", "gnd"):
                return "0"
            return mapping.get(local, prefix + local)

        for line in body:
            words = line.split()
            kind = words[0][0]
            label = prefix + words[0]
            if kind == "c":
                if len(words) < 4:
                    raise DataError(f"'{line}' is not a capacitor line")
                value = words[3][2:] if words[3].startswith("c=") else words[3]
                result.capacitors.append(Capacitor(label, node(words[1]), node(words[2]), value=number(value)))
            elif kind == "x":
                terminals = [word for word in words[1:] if "=" not in word]
                model = terminals[-1]
                pins = [node(word) for word in terminals[:-1]]
                parameters = _parameters(words[1:])
                if model in cells:
                    result.instances.append((label, model, dict(zip(cells[model][0], pins))))
                    expand(model, pins, label + ".", depth + 1)
                elif model == "cap_cmim":
                    if len(pins) != 2:
                        raise DataError(f"'{line}': cap_cmim takes two nodes")
                    result.capacitors.append(Capacitor(label, pins[0], pins[1], width=_size(parameters, "w", line),
                                                       length=_size(parameters, "l", line)))
                elif model.startswith("sg13_") and model.endswith(("nmos", "pmos")):
                    if len(pins) != 4:
                        raise DataError(f"'{line}': a transistor takes four nodes")
                    result.transistors.append(Transistor(label, *pins, model, _size(parameters, "w", line),
                                                         _size(parameters, "l", line)))
                elif model in ("rppd", "rhigh", "rsil"):
                    if len(pins) != 3:
                        raise DataError(f"'{line}': {model} takes three nodes")
                    result.resistors.append(Resistor(label, pins[0], pins[1], model, _size(parameters, "w", line),
                                                     _size(parameters, "l", line)))
                else:
                    raise DataError(f"'{line}': no subcircuit or kit device {model}")
            elif kind in "rlvimbe":
                raise DataError(f"'{line}': element kind '{kind}' is not expected in {top}")
            elif kind != ".":
                raise DataError(f"'{line}': unknown element")

    expand(top, list(cells[top][0]), "", 0)
    return result


def driven_nets(cell, driver, source, target):
    """{net on pin target of each instance of driver: net on its pin source}, as a buffer drives them."""
    found = {}
    for _, model, pins in cell.instances:
        if model == driver:
            if source not in pins or target not in pins:
                raise DataError(f"{driver} has no pins {source} and {target}")
            found[pins[target]] = pins[source]
    return found
