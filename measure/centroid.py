"""Centroid of every coefficient group of the drawn sinc^2 bank against the whole array's.

Capacitance-only extraction sees no gradient, so the common centroid is judged
from the drawn positions, read from Magic's extraction of the layout (.ext).
A half unit is a cap_cmim on its group's node, which all the group's halves
share and which has one read switch to outp or outn and one integrate switch
to a sampling node. Its read gate names the bank
and the group (ph12 to ph14 read group A of banks 0 to 2, ph15 to ph17 group B),
its integrate gate the cell (ph[4 bank + cell]), and its read terminal the side.
Dummy units (top plate on vss) and the output hold capacitors are left out.
"""

import argparse
import math
import re
import shlex
import sys
from collections import defaultdict

from .cli import format_figures, run
from .wrdata import DataError

PROG = "python3 -m measure.centroid"
SAMPLING_NODES = {"n0p", "n0n", "n1p", "n1n"}
OUTPUTS = {"outp": "p", "outn": "n"}
SKIPPED_TOPS = {"vss", "outp", "outn"}


def centroid_offsets(units):
    """Distance in um of each group's area centroid from the centroid of all units.

    units maps a group name to a list of (x, y, area) of its drawn pieces.
    """
    if not units:
        raise DataError("no unit capacitors found")
    total_x = total_y = total_area = 0.0
    centres = {}
    for name, pieces in units.items():
        if not pieces:
            raise DataError(f"group {name} has no units")
        area = sum(piece[2] for piece in pieces)
        if not area > 0:
            raise DataError(f"group {name} has no area")
        x = sum(piece[0] * piece[2] for piece in pieces)
        y = sum(piece[1] * piece[2] for piece in pieces)
        centres[name] = (x / area, y / area)
        total_x, total_y, total_area = total_x + x, total_y + y, total_area + area
    common = (total_x / total_area, total_y / total_area)
    return {name: math.hypot(x - common[0], y - common[1]) for name, (x, y) in centres.items()}


def phase(name):
    found = re.fullmatch(r"ph(\d+)", name)
    return int(found.group(1)) if found else None


def parse_ext(text, path="ext"):
    """(um per unit, capacitors, transistors) of a flat .ext: caps as (x, y, w, l, top), MOS as (gate, a, b)."""
    unit = None
    capacitors, transistors = [], []
    for number, line in enumerate(text.splitlines(), start=1):
        if line.startswith("scale "):
            try:
                unit = float(line.split()[3]) / 100
            except (IndexError, ValueError):
                raise DataError(f"{path}:{number}: unreadable scale line") from None
        if not line.startswith("device "):
            continue
        try:
            fields = shlex.split(line)
        except ValueError as error:
            raise DataError(f"{path}:{number}: {error}") from None
        if len(fields) < 7:
            raise DataError(f"{path}:{number}: short device line")
        quoted = re.findall(r'"([^"]*)"', line)
        if fields[2] == "cap_cmim":
            sizes = dict(field.split("=", 1) for field in fields[7:] if "=" in field)
            if len(quoted) < 3 or "w" not in sizes or "l" not in sizes:
                raise DataError(f"{path}:{number}: cap_cmim without its size or terminals")
            capacitors.append((float(fields[3]), float(fields[4]), float(sizes["w"]), float(sizes["l"]), quoted[1]))
        elif fields[2] == "sg13_lv_nmos":
            if len(quoted) < 4:
                raise DataError(f"{path}:{number}: transistor without its terminals")
            transistors.append((quoted[1], quoted[2], quoted[3]))
    if unit is None or not unit > 0:
        raise DataError(f"{path}: no scale line")
    return unit, capacitors, transistors


def read_units(path):
    """Group name -> [(x, y, area)] in um of every half unit in a flat .ext file."""
    try:
        text = open(path).read()
    except OSError as error:
        raise DataError(f"{path}: cannot read ({error.strerror or error})") from error
    unit, capacitors, transistors = parse_ext(text, path)

    switches = defaultdict(list)
    for gate, first, second in transistors:
        switches[first].append((gate, second))
        switches[second].append((gate, first))

    units = defaultdict(list)
    for x, y, width, length, top in capacitors:
        if top in SKIPPED_TOPS:
            continue
        reads = [(phase(gate), other) for gate, other in switches[top] if other in OUTPUTS]
        integrates = [(phase(gate), other) for gate, other in switches[top] if other in SAMPLING_NODES]
        if len(reads) != 1 or len(integrates) != 1 or None in (reads[0][0], integrates[0][0]):
            raise DataError(f"{path}: the unit at ({x * unit:.2f}, {y * unit:.2f}) um has read switches {reads} "
                            f"and integrate switches {integrates}, not one of each")
        (read, output), (select, _) = reads[0], integrates[0]
        if not 12 <= read <= 17 or not 0 <= select <= 11 or select // 4 != (read - 12) % 3:
            raise DataError(f"{path}: the unit at ({x * unit:.2f}, {y * unit:.2f}) um is read by ph{read} "
                            f"and selected by ph{select}, which belong to no one cell")
        name = f"bank{select // 4} cell{select % 4} {OUTPUTS[output]} {'A' if read < 15 else 'B'}"
        units[name].append(((x + width / 2) * unit, (y + length / 2) * unit, width * length * unit ** 2))
    if not units:
        raise DataError(f"{path}: no half unit with its read and integrate switches")
    return dict(units)


def netlist_halves(path):
    """Number of cap_cmim in a SPICE netlist whose top plate is a half unit's node."""
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise DataError(f"{path}: cannot read ({error.strerror or error})") from error
    count = 0
    for line in lines:
        fields = line.split()
        if len(fields) > 3 and fields[0][:1] in "xX" and "cap_cmim" in fields and fields[1] not in SKIPPED_TOPS:
            count += 1
    return count


def main(argv=None):
    arguments = argparse.ArgumentParser(prog=PROG, description="Largest centroid offset of a coefficient group, in um.")
    arguments.add_argument("ext", help="Magic's flat extraction of sinc_core (.ext)")
    arguments.add_argument("--netlist", help="the extracted netlist, which must hold as many half units")
    options = arguments.parse_args(argv)

    def body():
        units = read_units(options.ext)
        if options.netlist:
            found = sum(len(pieces) for pieces in units.values())
            expected = netlist_halves(options.netlist)
            if found != expected:
                raise DataError(f"{options.ext} holds {found} half units and {options.netlist} {expected}: "
                                "the extraction is not of this layout")
        offsets = centroid_offsets(units)
        return format_figures({
            "offset_um": max(offsets.values()),
            "groups": len(units),
            "half_units": sum(len(pieces) for pieces in units.values()),
        })

    return run(PROG, body)


if __name__ == "__main__":
    sys.exit(main())
