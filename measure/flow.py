"""Routed sequencer figures from the flow's timing reports, and the grouped delays for the RTL."""

import argparse
import re
import sys
from pathlib import Path

from .cli import format_figures
from .signoff_run import finite
from .wrdata import DataError

PROG = "measure.flow"
CORNERS = ("slow", "typ", "fast")
VDD = {"slow": 1.08, "typ": 1.20, "fast": 1.32}

# (ring, tap) of each output bit, and the clk2 edge that moves each of its output edges
TAPS = [("select", index) for index in range(12)] + [("read", index) for index in range(12, 18)] \
    + [("reset", index) for index in range(18, 21)]
EDGES = {
    ("i", "select"): {"rise": "rise", "fall": "fall"},
    ("i", "read"): {"rise": "rise", "fall": "rise"},
    ("i", "reset"): {"rise": "fall", "fall": "fall"},
    ("q", "select"): {"rise": "fall", "fall": "rise"},
    ("q", "read"): {"rise": "fall", "fall": "fall"},
    ("q", "reset"): {"rise": "rise", "fall": "rise"},
}

# The next select on a node is set half a clk2 period after the last one clears: the low time
# for the I nodes, the high time (556 ps at the least) for the Q nodes. Each keeps 100 ps.
SPACING = {"i": 0.476, "q": 0.456}
NODES = {f"{ring}{node}": [f"phase_{ring}{index}" for index in range(node, 12, 2)]
         for ring in "iq" for node in (0, 1)}

# Liberty slews run from 20% to 80%; the bridges ramp from 0 to 100%
SLEW_SPAN = 0.6
# adc bridge and d_cosim, 1 ps each
BRIDGE_DELAY = 0.002

LINE = re.compile(r"delay phase_([iq])\[(\d+)\] (rise|fall) (rise|fall) (max|min) (\S+) (\S+)")


def read_timing(path):
    """Slacks and {(ring, bit, edge, output edge, limit): (delay, slew)} of one corner's report."""
    path = Path(path)
    if not path.is_file():
        raise DataError(f"no timing report {path}")
    slacks, delays, ended = {}, {}, False
    for count, line in enumerate(path.read_text().splitlines(), 1):
        where = f"{path}:{count}"
        if ended:
            raise DataError(f"{where}: text after the end of the report")
        words = line.split()
        if not words or words[0] == "corner":
            continue
        if words[0] in ("setup_slack", "hold_slack") and len(words) == 2:
            slacks[words[0]] = finite(words[1], where)
        elif (match := LINE.fullmatch(line.strip())):
            ring, bit, edge, output, limit = match.group(1), int(match.group(2)), *match.group(3, 4, 5)
            delays[(ring, bit, edge, output, limit)] = (finite(match.group(6), where),
                                                        finite(match.group(7), where))
        elif words == ["end"]:
            ended = True
        else:
            raise DataError(f"{where}: unreadable line '{line}'")
    if not ended:
        raise DataError(f"{path} stops before its end line")
    for name in ("setup_slack", "hold_slack"):
        if name not in slacks:
            raise DataError(f"{path} gives no {name}")
    for ring in "iq":
        for tap, bit in TAPS:
            for output, edge in EDGES[(ring, tap)].items():
                for limit in ("max", "min"):
                    if (ring, bit, edge, output, limit) not in delays:
                        raise DataError(f"{path} has no {limit} delay of phase_{ring}[{bit}] "
                                        f"{output} from the {edge} edge")
    return slacks, delays


def read_route_violations(path):
    """Violations left by the last detailed-route iteration, from its log."""
    path = Path(path)
    if not path.is_file():
        raise DataError(f"no detailed-route log {path}")
    text = path.read_text()
    counts = re.findall(r"Number of violations = (\d+)", text)
    if not counts or "Complete detail routing" not in text:
        raise DataError(f"{path} does not show a finished detailed route")
    return int(counts[-1])


def members(ring, edge, output):
    return [bit for tap, bit in TAPS if EDGES[(ring, tap)][output] == edge]


def groups(delays, corner):
    """{(ring, edge, output): (delay, slew, spread)} at one corner, in ns.

    The slow corner takes each group's latest delay and slowest edge, the fast corner its
    earliest delay and fastest edge, and typical the mean of its latest delays and slews.
    """
    result = {}
    for ring in "iq":
        for edge in ("rise", "fall"):
            for output in ("rise", "fall"):
                bits = members(ring, edge, output)
                limit = "min" if corner == "fast" else "max"
                values = [delays[(ring, bit, edge, output, limit)] for bit in bits]
                times = [value[0] for value in values]
                slews = [value[1] for value in values]
                if corner == "slow":
                    chosen = (max(times), max(slews))
                elif corner == "fast":
                    chosen = (min(times), min(slews))
                else:
                    chosen = (sum(times) / len(times), sum(slews) / len(slews))
                result[(ring, edge, output)] = (*chosen, max(times) - min(times))
    return result


def break_before_make(delays):
    """{(node, corner): margin in ns}: spacing less the latest clearing after the earliest setting."""
    result = {}
    for node, ports in NODES.items():
        ring = node[0]
        rise_edge = EDGES[(ring, "select")]["rise"]
        fall_edge = EDGES[(ring, "select")]["fall"]
        bits = [int(port[len("phase_") + 1:]) for port in ports]
        for corner, table in delays.items():
            latest_clear = max(table[(ring, bit, fall_edge, "fall", "max")][0] for bit in bits)
            earliest_set = min(table[(ring, bit, rise_edge, "rise", "min")][0] for bit in bits)
            result[(node, corner)] = SPACING[ring] - (latest_clear - earliest_set)
    return result


def include_text(grouped):
    """The generated include: delays and edges of each ring's selects, reads and resets by {vdd}."""
    lines = ["* generated by measure.flow (make flow-bench) from the routed sequencer; do not edit",
             "* clk2-to-phase delays of the routed sequencer, grouped by ring, clk2 edge and output",
             "* edge: the slow Liberty's latest at 1.08 V, the fast Liberty's earliest at 1.32 V,",
             "* the typical Liberty's mean at 1.20 V. A d_buffer delay is the routed delay less half",
             "* the bridge's ramp and the 2 ps of the input bridge and the core; ramps are the cells'",
             "* 20-80% slews over 0.6.", ""]

    def by_vdd(values):
        return f"{{vdd < 1.14 ? {values['slow']:.4g} : vdd > 1.26 ? {values['fast']:.4g} : {values['typ']:.4g}}}"

    for ring in "iq":
        for tap in ("select", "read", "reset"):
            name = f"seq_{ring}_{tap}"
            for output in ("rise", "fall"):
                edge = EDGES[(ring, tap)][output]
                ramp = {corner: grouped[corner][(ring, edge, output)][1] / SLEW_SPAN for corner in CORNERS}
                delay = {corner: grouped[corner][(ring, edge, output)][0] - ramp[corner] / 2 - BRIDGE_DELAY
                         for corner in CORNERS}
                if min(delay.values()) <= 0:
                    raise DataError(f"{name} {output}: the delay is shorter than the bridges")
                lines.append(f".param {name}_{output}_delay={by_vdd({c: v * 1e-9 for c, v in delay.items()})}")
                lines.append(f".param {name}_{output}_ramp={by_vdd({c: v * 1e-9 for c, v in ramp.items()})}")
    return "\n".join(lines) + "\n"


def flow_figures(timing, route_log):
    slacks, delays = {}, {}
    for corner, path in timing.items():
        slacks[corner], delays[corner] = read_timing(path)
    figures = {
        "setup_slack_slow_ns": slacks["slow"]["setup_slack"],
        "hold_slack_slow_ns": slacks["slow"]["hold_slack"],
        "setup_slack_fast_ns": slacks["fast"]["setup_slack"],
        "hold_slack_fast_ns": slacks["fast"]["hold_slack"],
        "setup_slack_typical_ns": slacks["typ"]["setup_slack"],
        "hold_slack_typical_ns": slacks["typ"]["hold_slack"],
        "route_violations": read_route_violations(route_log),
    }
    grouped = {corner: groups(delays[corner], corner) for corner in CORNERS}
    margins = break_before_make(delays)
    return figures, grouped, margins


def report(figures, grouped, margins, differs):
    lines = []
    for corner in CORNERS:
        for (ring, edge, output), (delay, slew, spread) in grouped[corner].items():
            lines.append(f"{corner}: ring {ring}, {edge} clk2 edge, output {output}: "
                         f"{delay * 1e3:.1f} ps, slew {slew * 1e3:.1f} ps, spread dropped {spread * 1e3:.1f} ps")
    lines += format_figures(figures)
    for (node, corner), margin in margins.items():
        lines.append(f"break-before-make of node {node} at {corner}:")
        lines += format_figures({"bbm_margin_ns": margin})
    lines += format_figures({"include_differs": int(differs)})
    return lines


def main(argv=None):
    arguments = argparse.ArgumentParser(prog=PROG, description=__doc__)
    for corner in CORNERS:
        arguments.add_argument(f"--{corner}", required=True, help=f"timing report at the {corner} corner")
    arguments.add_argument("--route-log", required=True, help="log of the detailed route")
    arguments.add_argument("--write", required=True, help="the include that these delays make")
    arguments.add_argument("--committed", required=True, help="the include that the benches take")
    options = arguments.parse_args(argv)
    try:
        figures, grouped, margins = flow_figures({corner: getattr(options, corner) for corner in CORNERS},
                                                 options.route_log)
        text = include_text(grouped)
        Path(options.write).write_text(text)
        committed = Path(options.committed)
        differs = not committed.is_file() or committed.read_text() != text
        lines = report(figures, grouped, margins, differs)
    except DataError as error:
        print(f"{PROG}: error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
