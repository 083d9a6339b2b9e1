"""The sinc² bank's eight taps referred to the sampling node, from a single-sample drive."""

import sys

import numpy as np

from .cli import format_figures, input_path, logic_level, parser, run
from .settle import crossings
from .wrdata import DataError, find_vector, read_table

PROG = "python3 -m measure.taps"
DEFAULT_NAME = "bank_taps.txt"

FC = 433.92e6
SLOT = 1 / (2 * FC)

# with its reset released at 5.3 ns, the RTL sequencer puts ring slot 0 (bank 0, cell 0) in clk2
# period 10, counting from 0
RING_START = 10

# output taken 150 ps before the clk2 edge that ends slot 3, as the bank bench does
SAMPLE_LEAD = 150e-12

FIRST_HOP = 4
SPACING = 5
BANKS = 3
CELLS = 4

# differential step of each sample at the sampling node, the deck's amp parameter; the deck holds
# it past its select's routed clearing, which depends on the corner, so the hold is read from the
# drive and must be the same for every sample and between half a slot and two slots
DEFAULT_AMPLITUDE = 0.1
HELD_RANGE = (0.5, 2.0)

# edges must land within this of the schedule
EDGE_TOLERANCE = 100e-12

# (hop, cell) of every sample: each cell in the three banks in turn
SCHEDULE = [(FIRST_HOP + SPACING * index, index // BANKS) for index in range(BANKS * CELLS)]
LAST_HOP = SCHEDULE[-1][0] + SPACING - 1


def window_start(hop, cell):
    """Opening of the cell's window in that hop, in s from the start of the run."""
    return (RING_START + 4 * hop + cell) * SLOT


def output_time(hop):
    """Instant at which the output of that hop is taken."""
    return (RING_START + 4 * (hop + 1)) * SLOT - SAMPLE_LEAD


def node_of(cell):
    """Sampling node of a cell: cells 0 and 2 on n0, 1 and 3 on n1."""
    return cell % 2


def taps_from_outputs(outputs, schedule=SCHEDULE):
    """Taps, their spread over the banks, the largest weight on a newer sample and the hold factor.

    outputs is indexed by hop. A sample taken in hop h is read with group B at hop h + 1 and
    with group A at hop h + 2, so output h, read before the sample was taken, shows only what
    reaches the held output from a newer sample. c0 to c3 come from group A of cells 0 to 3,
    c4 to c7 from group B, scaled to 16 units in all.
    """
    outputs = np.asarray(outputs, dtype=float)
    last = max(hop for hop, _ in schedule) + SPACING - 1
    if len(outputs) <= last:
        raise DataError(f"{len(outputs)} outputs, the schedule needs {last + 1}")

    # hold factor and per-bank offset from the outputs no sample reaches (hop + 4)
    quiet = [hop + SPACING - 1 for hop, _ in schedule]
    rows = [[outputs[hop - 1]] + [float(hop % BANKS == bank) for bank in range(BANKS)] for hop in quiet]
    solution, *_ = np.linalg.lstsq(np.array(rows), outputs[quiet], rcond=None)
    hold, offsets = solution[0], solution[1:]
    if not 0 < hold < 1:
        raise DataError(f"fitted hold factor {hold:.4g} is not between 0 and 1")

    def fresh(hop):
        return outputs[hop] - hold * outputs[hop - 1] - offsets[hop % BANKS]

    taps = np.full((BANKS, 2 * CELLS), np.nan)
    newer = []
    for hop, cell in schedule:
        bank = hop % BANKS
        taps[bank, cell] = fresh(hop + 2)
        taps[bank, cell + CELLS] = fresh(hop + 1)
        newer.append(fresh(hop))
    if np.isnan(taps).any():
        raise DataError("the schedule does not reach every cell of every bank")
    total = taps.sum() / BANKS
    if not abs(total) > 0:
        raise DataError("the taps add up to zero")
    scale = 16 / total
    mean = taps.mean(axis=0) * scale
    spread = (taps.max(axis=0) - taps.min(axis=0)) * scale
    largest = max(newer, key=abs) * scale
    figures = {f"c{index}": value for index, value in enumerate(mean)}
    figures |= {"tap_spread": spread.max(), "newer": largest, "hold": hold}
    return figures


def check_drive(time, inputs, amplitude, path):
    """The drive's steps must be the schedule's, on the right node, with the right sign, each held
    equally long. Returns the hold in slots."""
    holds = []
    for node in (0, 1):
        expected = np.array(sorted(window_start(hop, cell) for hop, cell in SCHEDULE if node_of(cell) == node))
        if np.min(inputs[node]) < -amplitude / 2:
            raise DataError(f"{path}: in{node} steps negative")
        rises = crossings(time, inputs[node], amplitude / 2, True)
        falls = crossings(time, inputs[node], amplitude / 2, False)
        if len(rises) != len(expected) or np.max(np.abs(rises - expected)) > EDGE_TOLERANCE:
            raise DataError(f"{path}: in{node} steps at {np.round(rises * 1e9, 3)} ns, "
                            f"the schedule at {np.round(expected * 1e9, 3)} ns")
        if len(falls) != len(rises):
            raise DataError(f"{path}: in{node} has {len(rises)} rising and {len(falls)} falling steps")
        holds.append(falls - rises)
    holds = np.concatenate(holds)
    held = float(np.median(holds))
    if np.max(np.abs(holds - held)) > EDGE_TOLERANCE:
        raise DataError(f"{path}: samples held for {np.round(holds * 1e9, 3)} ns, not all alike")
    if not HELD_RANGE[0] * SLOT < held < HELD_RANGE[1] * SLOT:
        raise DataError(f"{path}: samples held for {held * 1e9:.3f} ns, outside {HELD_RANGE} slots")
    return held / SLOT


def check_ring(time, select, level, path):
    """ph0 (bank 0, cell 0) must first turn on in the slot before ring slot 0."""
    rises = crossings(time, select, level, True)
    if not len(rises):
        raise DataError(f"{path}: ph0 never turns on")
    slot = int(rises[0] // SLOT)
    if slot != RING_START - 1:
        raise DataError(f"{path}: ph0 first turns on in clk2 period {slot}, not {RING_START - 1}")


def bank_taps(time, vectors, level, amplitude=DEFAULT_AMPLITUDE, path="table"):
    if not amplitude > 0:
        raise DataError(f"amplitude must be positive, got {amplitude}")
    check_ring(time, find_vector(vectors, "ph0", path), level, path)
    check_drive(time, [find_vector(vectors, "in0", path), find_vector(vectors, "in1", path)], amplitude, path)
    instants = np.array([output_time(hop) for hop in range(LAST_HOP + 1)])
    if instants[-1] > time[-1]:
        raise DataError(f"{path}: ends at {time[-1]:.4g} s, before the last output at {instants[-1]:.4g} s")
    outputs = np.interp(instants, time, find_vector(vectors, "out", path))
    return taps_from_outputs(outputs)


def main(argv=None):
    arguments = parser(PROG, "Eight taps of the bank from a single-sample drive.", DEFAULT_NAME)
    arguments.add_argument("--level", type=float, help="half the supply in V (default: from $SIGNOFF_VDD)")
    arguments.add_argument("--amplitude", type=float, default=DEFAULT_AMPLITUDE,
                           help="differential step of each sample in V")
    options = arguments.parse_args(argv)

    def body():
        level = logic_level(options.level)
        path = input_path(options.file, DEFAULT_NAME)
        _, time, vectors = read_table(path)
        return format_figures(bank_taps(time, vectors, level, options.amplitude, path))

    return run(PROG, body)


if __name__ == "__main__":
    sys.exit(main())
