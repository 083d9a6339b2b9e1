"""Wiring capacitance on the nodes of the extracted sinc² bank, and the alias rejection it leaves.

The rejection is the bank bench's two-tone drive through the extracted capacitors with ideal,
settled switches. The switches' own capacitance is left out, since it is drawn in proportion
to the units.
"""

import argparse
import re
import sys
from collections import defaultdict

import numpy as np

from . import spectrum, taps
from .cli import format_figures, run
from .wrdata import DataError

# the ideal switches open as each window closes, so a single sample held past the close and
# gone before the next window on its node gives the taps of the drawing alone
SINGLE_HOLD = 0.75

PROG = "python3 -m measure.wiring"

GROUP = re.compile(r"xbank([0-2])_xc([0-3])_([ab])([pn])")
SAMPLING = ("n0p", "n0n", "n1p", "n1n")
OUTPUTS = ("outp", "outn")
PHASES = tuple(f"ph{index}" for index in range(21))
QUIET = ("vss", "vcm") + PHASES

# cap_cmim at the typical corner, and the area factor of the kit's corner sections
MIM_AREA = 1.5e-15
MIM_EDGE = 0.04e-15
MIM_CORNERS = {"cap_typ": 1.0, "cap_bcs": 0.9, "cap_wcs": 1.1}

# the bank bench's drive
F_WANTED = 447.48e6
F_ALIAS = 657.66e6
TONE = 0.05
RECORD = 32
WANTED_BIN = 2
ALIAS_BIN = 1
LAST_OUTPUT_HOP = 37

# phases change this long after their clk2 edge (sequencer bridge and phase driver)
PHASE_DELAY = 100e-12

# a node with no capacitor at all gets this much to ground, so that it can float
FLOOR = 1e-21

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


def number(text):
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*", text.lower())
    if not found:
        raise ValueError(text)
    return float(found.group(1)) * SUFFIXES.get(found.group(2), 1.0)


class Network:
    """Capacitors (a, b, farads) and switches (a, gate, b) between named nets."""

    def __init__(self, capacitors, switches, units):
        self.capacitors = capacitors
        self.switches = switches
        self.units = units


def read_netlist(path, mim_scale=1.0):
    """Network of an extracted sinc_core: wiring, cap_cmim (with its units per net) and the switches."""
    try:
        text = open(path).read()
    except OSError as error:
        raise DataError(f"{path}: cannot read ({error.strerror or error})") from error
    lines = []
    for line in text.lower().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line)

    capacitors, switches = [], []
    units = defaultdict(float)
    inside = False
    for line in lines:
        fields = line.split()
        if fields[0] == ".subckt":
            if fields[1] != "sinc_core":
                raise DataError(f"{path}: holds subcircuit {fields[1]}, not the flat sinc_core")
            inside = True
            continue
        if fields[0] == ".ends":
            inside = False
            continue
        if fields[0].startswith("."):
            continue
        if not inside:
            raise DataError(f"{path}: element outside sinc_core: {line}")
        try:
            if fields[0][0] == "c":
                capacitors.append((fields[1], fields[2], number(fields[3])))
                continue
            if fields[0][0] != "x":
                raise DataError(f"{path}: unexpected element {fields[0]}")
            nodes = [field for field in fields[1:] if "=" not in field]
            sizes = {key: number(value) for key, value in (field.split("=", 1) for field in fields if "=" in field)
                     if key in ("w", "l")}
            model = nodes.pop()
            if model == "cap_cmim" and len(nodes) == 2:
                width, length = sizes["w"] * 1e6, sizes["l"] * 1e6
                farads = (MIM_AREA * width * length * mim_scale + MIM_EDGE * 2 * (width + length))
                capacitors.append((nodes[0], nodes[1], farads))
                units[nodes[0]] += farads
            elif model == "sg13_lv_nmos" and len(nodes) == 4:
                switches.append((nodes[0], nodes[1], nodes[2]))
            else:
                raise DataError(f"{path}: unexpected device {model} on {len(nodes)} nodes")
        except (KeyError, ValueError, IndexError):
            raise DataError(f"{path}: unreadable line: {line}") from None
    if not capacitors or not switches:
        raise DataError(f"{path}: no capacitors or no switches in sinc_core")
    return Network(capacitors, switches, dict(units))


def groups_of(network):
    """The 42 group nodes, as {net: (bank, cell, group, side)}."""
    nets = {net for a, b, _ in network.capacitors for net in (a, b)}
    found = {}
    for net in nets:
        match = GROUP.fullmatch(net)
        if match:
            bank, cell, group, side = match.groups()
            found[net] = (int(bank), int(cell), group.upper(), side)
    expected = 2 * 3 * 7
    if len(found) != expected:
        raise DataError(f"{len(found)} group nodes in the netlist, not {expected}")
    return found


def node_table(network):
    """For every group, sampling and output node: its MIM, wiring to vss, to quiet nets and to nets
    that carry samples (F); an output's MIM is its hold capacitor."""
    groups = groups_of(network)
    wiring = {net: defaultdict(float) for net in list(groups) + list(SAMPLING) + list(OUTPUTS)}
    for a, b, farads in network.capacitors:
        for here, there in ((a, b), (b, a)):
            if here in wiring and here != there:
                wiring[here][there] += farads
    table = {}
    for net, neighbours in wiring.items():
        own = network.units.get(net, 0.0)
        ground = neighbours.get("vss", 0.0) - own
        quiet = sum(value for other, value in neighbours.items() if other in QUIET and other != "vss")
        signal = sum(value for other, value in neighbours.items() if other not in QUIET)
        table[net] = {"units": own, "ground": ground, "quiet": quiet, "signal": signal}
    return table, groups


def excess(table, groups):
    """Wiring of each group less the share in proportion to its units (F), and the share per unit capacitance."""
    names = sorted(groups)
    units = np.array([table[net]["units"] for net in names])
    wiring = np.array([table[net]["ground"] + table[net]["quiet"] + table[net]["signal"] for net in names])
    if not np.all(units > 0):
        raise DataError("a group node has no unit capacitor")
    ratio = float(np.dot(wiring, units) / np.dot(units, units))
    return dict(zip(names, wiring - ratio * units)), ratio


class Bank:
    """The extracted network driven as the bank bench drives it, switches ideal and settled."""

    def __init__(self, network):
        nets = sorted({net for a, b, _ in network.capacitors for net in (a, b)}
                      | {net for switch in network.switches for net in switch})
        self.index = {net: number for number, net in enumerate(nets)}
        self.nets = nets
        size = len(nets)
        laplacian = np.zeros((size, size))
        for a, b, farads in network.capacitors:
            i, j = self.index[a], self.index[b]
            if i == j:
                continue
            laplacian[i, i] += farads
            laplacian[j, j] += farads
            laplacian[i, j] -= farads
            laplacian[j, i] -= farads
        laplacian[np.diag_indices(size)] += FLOOR
        self.laplacian = laplacian
        self.fixed = [self.index[net] for net in QUIET + SAMPLING if net in self.index]
        missing = [net for net in SAMPLING + OUTPUTS + ("vss",) if net not in self.index]
        if missing:
            raise DataError(f"nets missing from the netlist: {', '.join(missing)}")
        self.switches = []
        for a, gate, b in network.switches:
            if gate not in PHASES:
                raise DataError(f"switch between {a} and {b} has gate {gate}, not a phase")
            self.switches.append((self.index[a], PHASES.index(gate), self.index[b]))
        self.output = (self.index["outp"], self.index["outn"])

    def components(self, phases):
        """Nets joined by the switches that the phases turn on, as a label per net."""
        parent = list(range(len(self.nets)))

        def root(node):
            while parent[node] != node:
                parent[node] = parent[parent[node]]
                node = parent[node]
            return node

        for a, gate, b in self.switches:
            if phases[gate]:
                parent[root(a)] = root(b)
        return [root(node) for node in range(len(self.nets))]

    def settle(self, voltages, driven, phases):
        """New voltages after the switches take the given phases and the sampling nets the driven values.

        Each floating set of joined nets keeps the charge that its nets held before.
        """
        charge = self.laplacian @ voltages
        label = np.array(self.components(phases))
        voltages = np.zeros(len(self.nets))
        fixed_labels = {}
        for net, value in driven.items():
            node = self.index[net]
            known = fixed_labels.setdefault(label[node], value)
            if known != value:
                raise DataError(f"the switches join {net} to another driven net")
        for node in self.fixed:
            known = fixed_labels.setdefault(label[node], 0.0 if self.nets[node] not in driven
                                            else driven[self.nets[node]])
            if self.nets[node] not in driven and known != 0.0:
                raise DataError(f"the switches join {self.nets[node]} to a driven net")
        floating = sorted(set(label) - set(fixed_labels))
        for node in range(len(self.nets)):
            if label[node] in fixed_labels:
                voltages[node] = fixed_labels[label[node]]
        if floating:
            column = {name: number for number, name in enumerate(floating)}
            spread = np.zeros((len(self.nets), len(floating)))
            for node in range(len(self.nets)):
                if label[node] in column:
                    spread[node, column[label[node]]] = 1.0
            system = spread.T @ self.laplacian @ spread
            target = spread.T @ charge - spread.T @ self.laplacian @ voltages
            voltages = voltages + spread @ np.linalg.solve(system, target)
        return voltages

    def outputs(self, sample, last_hop, held=2.0):
        """Held differential output of hops 0 to last_hop for sample(node, slot), node 0 or 1.

        A sample is held for held slots from its window's opening, and the node is zero after it.
        """
        events = []
        first = taps.RING_START
        for slot in range(first - 1, first + 4 * (last_hop + 1) + 2):
            rise = slot * taps.SLOT
            events.append((rise, 1, slot))
            events.append((rise + taps.SLOT / 2, 2, slot))
            if held < 2:
                events.append((rise + held * taps.SLOT, 0, slot))
        for hop in range(last_hop + 1):
            events.append((taps.output_time(hop), 3, hop))
        events.sort()

        phases = [False] * 21
        driven = dict.fromkeys(SAMPLING, 0.0)
        voltages = np.zeros(len(self.nets))
        held = {}
        for moment, kind, slot in events:
            if kind == 3:
                held[slot] = voltages[self.output[0]] - voltages[self.output[1]]
                continue
            ring = slot - first
            stage = ring % 12
            if kind == 0:
                node = slot % 2
                driven[f"n{node}p"] = driven[f"n{node}n"] = 0.0
            elif kind == 1:
                # new sample on the node whose window opens, then the leading phases
                if ring >= -1:
                    node = slot % 2
                    value = sample(node, slot)
                    driven[f"n{node}p"], driven[f"n{node}n"] = value / 2, -value / 2
                    voltages = self.settle(voltages, driven, phases)
                if ring + 1 >= 0:
                    phases[(stage + 1) % 12] = True
                if ring >= 0 and stage % 4 == 0:
                    bank = stage // 4
                    phases[12 + (bank + 1) % 3] = phases[15 + (bank + 2) % 3] = True
                if ring >= 1 and stage % 4 == 1:
                    bank = stage // 4
                    phases[12 + (bank + 1) % 3] = phases[15 + (bank + 2) % 3] = False
            else:
                # select ends with its window, reset trails by a slot
                if ring >= 0:
                    phases[stage] = False
                if ring >= 0 and stage % 4 == 1:
                    phases[18 + (stage // 4 + 1) % 3] = True
                if ring >= 1 and stage % 4 == 2:
                    phases[18 + (stage // 4 + 1) % 3] = False
            voltages = self.settle(voltages, driven, phases)
        return np.array([held[hop] for hop in range(last_hop + 1)])


def tone_samples(node, slot):
    """The bank bench's sample of the window that opens at the start of slot: I- crossed."""
    middle = slot * taps.SLOT + taps.SLOT / 4
    value = TONE * (np.cos(2 * np.pi * F_WANTED * middle) + np.cos(2 * np.pi * F_ALIAS * middle))
    return value if node == 0 else -value


def single_samples(amplitude=taps.DEFAULT_AMPLITUDE):
    """The taps bench's drive, referred to the sampling node."""
    openings = {taps.RING_START + 4 * hop + cell for hop, cell in taps.SCHEDULE}
    return lambda node, slot: amplitude if slot in openings else 0.0


def rejection(bank):
    held = bank.outputs(tone_samples, LAST_OUTPUT_HOP)[-RECORD:]
    return spectrum.rejection_db(held, WANTED_BIN, ALIAS_BIN)


def mim_scale_of(header):
    """Area factor of cap_cmim from the corner's cornerCAP.lib section in a signoff header."""
    try:
        text = open(header).read()
    except OSError as error:
        raise DataError(f"{header}: cannot read ({error.strerror or error})") from error
    sections = re.findall(r"cornercap\.lib\s+(\w+)", text.lower())
    if len(sections) != 1 or sections[0] not in MIM_CORNERS:
        raise DataError(f"{header}: no single known cornerCAP.lib section ({sections})")
    return MIM_CORNERS[sections[0]]


def main(argv=None):
    arguments = argparse.ArgumentParser(prog=PROG, description="Wiring of the bank's nodes and the rejection it leaves.")
    arguments.add_argument("netlist", help="the extracted sinc_core (SPICE)")
    corner = arguments.add_mutually_exclusive_group()
    corner.add_argument("--header", help="signoff's corner header, for the cap_cmim corner")
    corner.add_argument("--mim-scale", type=float, default=1.0, help="area factor of cap_cmim")
    options = arguments.parse_args(argv)

    def body():
        scale = mim_scale_of(options.header) if options.header else options.mim_scale
        network = read_netlist(options.netlist, scale)
        table, groups = node_table(network)
        over, ratio = excess(table, groups)

        lines = [f"{'node':<16}{'mim':>8}{'vss':>8}{'quiet':>8}{'signal':>8}{'excess':>8}   (fF)"]
        for net in sorted(table, key=lambda name: (name not in groups, name)):
            row = table[net]
            extra = f"{over[net] * 1e15:>8.2f}" if net in over else ""
            lines.append(f"{net:<16}{row['units'] * 1e15:>8.1f}{row['ground'] * 1e15:>8.2f}"
                         f"{row['quiet'] * 1e15:>8.2f}{row['signal'] * 1e15:>8.2f}{extra}")

        bank = Bank(network)
        figures = {"rejection_db": rejection(bank)}
        response = taps.taps_from_outputs(bank.outputs(single_samples(), taps.LAST_HOP, SINGLE_HOLD))
        figures |= {f"{name}": value for name, value in response.items()}
        figures |= {
            "wiring_per_unit": ratio,
            "excess_ff": max(abs(value) for value in over.values()) * 1e15,
            "signal_ff": max(table[net]["signal"] for net in groups) * 1e15,
        }
        return lines + format_figures(figures)

    return run(PROG, body)


if __name__ == "__main__":
    sys.exit(main())
