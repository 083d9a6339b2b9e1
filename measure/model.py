"""The real-number model of the channel: its network from the block simulations, and its runs.

The model itself is model/rio_sinc_model.sv, run in Icarus. This module builds its
parameter file from the block simulations of measure.blocks at the caller's corner,
runs it, and turns what it writes into figures.
"""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import blocks, spectrum
from .cli import format_figures, run
from .wrdata import DataError, find_vector, read_table

ROOT = Path(__file__).resolve().parents[1]
MODEL_SOURCES = [ROOT / "model" / "rio_sinc_model.sv", ROOT / "rtl" / "sequencer.sv"]
QUARTER = 1 / (4 * blocks.FC)
FRONT = ["lnta_p", "lnta_n", "decp", "decn"]
LO_INDEX = {"lo_ip": 0, "lo_qp": 1, "lo_in": 2, "lo_qn": 3}
PATHS = {"i": ("i0p", "i0n", "i1p", "i1n", "filt_ip", "filt_in"),
         "q": ("q0p", "q0n", "q1p", "q1n", "filt_qp", "filt_qn")}
BANK_PORTS = ("n0p", "n0n", "n1p", "n1n", "outp", "outn")
RESET_QUARTER = 9
BACKWARD_QUARTERS = 240


@dataclass
class Network:
    """Nodes, branches, switches, sources and what to record, as the model's parameter file lists them."""

    nodes: list = field(default_factory=list)
    capacitors: list = field(default_factory=list)
    conductors: list = field(default_factory=list)
    switches: list = field(default_factory=list)
    resistive_switches: list = field(default_factory=list)
    delays: dict = field(default_factory=dict)
    lines: list = field(default_factory=list)
    units: list = field(default_factory=list)
    mismatch: float = None

    def index(self, name):
        try:
            return self.nodes.index(name)
        except ValueError:
            raise DataError(f"the model has no node {name}") from None

    def add_node(self, name):
        if name not in self.nodes:
            self.nodes.append(name)
        return self.index(name)

    def node_or_ground(self, name):
        return -1 if name is None else self.index(name)

    def text(self):
        out = [f"nodes {len(self.nodes)}"]
        out += [f"node {index} {name}" for index, name in enumerate(self.nodes)]
        out += [f"capacitance {self.index(a)} {self.node_or_ground(b)} {value:.9e}" for a, b, value in self.capacitors]
        out += [f"conductance {self.index(a)} {self.node_or_ground(b)} {value:.9e}" for a, b, value in self.conductors]
        out += [f"switch {self.index(a)} {self.node_or_ground(b)} {kind} {number}" for a, b, kind, number in self.switches]
        out += [f"resistive_switch {self.index(a)} {self.node_or_ground(b)} {kind} {number} {value:.9e}"
                for a, b, kind, number, value in self.resistive_switches]
        out += [f"delay {kind} {number} {on:.9e} {off:.9e}" for (kind, number), (on, off) in sorted(self.delays.items())]
        if self.mismatch is not None:
            # the kit scales a unit by 1 + s N(0, 1) / sqrt(area in um^2)
            out += [f"unit {self.index(a)} {self.node_or_ground(b)} {value:.9e} "
                    f"{self.mismatch / math.sqrt(unit.width * unit.length * 1e12):.9e}" for a, b, value, unit in self.units]
        return "\n".join(out + self.lines) + "\n"


@dataclass
class Stimulus:
    """Tones, record length and sampling of the bench that the model follows."""

    wanted: float
    alias: float
    periods: int
    count: int
    amplitude: float


def deck_parameter(text, name, path):
    found = re.findall(rf"(?im)^\.param\s+{name}\s*=\s*([^\s{{}}]+)\s*$", text)
    if not found:
        raise DataError(f"{path}: no .param {name}")
    return blocks.netlist.number(found[-1])


def tran_periods(text, path):
    """LO periods that the deck runs: its transient ends 150 ps short of a whole number of them."""
    found = re.findall(r"(?im)^\s*tran\s+\S+\s+(\S+)", text)
    if len(found) != 1:
        raise DataError(f"{path}: expected one tran line, found {len(found)}")
    stop = blocks.netlist.number(found[0])
    periods = (stop + 150e-12) * blocks.FC
    if abs(periods - round(periods)) > 1e-3:
        raise DataError(f"{path}: the transient ({stop:.6g} s) does not end 150 ps before an I+ window")
    return int(round(periods))


def channel_stimulus(deck_path):
    """The channel bench's tones, level and length, read from its deck."""
    path = Path(deck_path)
    try:
        text = path.read_text()
    except OSError as error:
        raise DataError(f"{path}: cannot read ({error.strerror})") from None
    level = deck_parameter(text, "pin_dbm", path)
    return Stimulus(deck_parameter(text, "f_wanted", path), deck_parameter(text, "f_alias", path),
                    tran_periods(text, path), spectrum.RECORD_COUNT, spectrum.emf_of_level(level))


def bin_of(frequency, count):
    steps = frequency / blocks.GRID
    if abs(steps - round(steps)) > 1e-6:
        raise DataError(f"{frequency / 1e6:.4f} MHz is not on the 3.39 MHz grid")
    return int(round(steps * count / spectrum.RECORD_COUNT)) % count


def sample_quarters(periods, count):
    """Quarters at whose end the bench takes its samples, one every two LO periods up to the last."""
    first = periods - 2 * (count - 1)
    if first < 1:
        raise DataError(f"{count} samples do not fit in {periods} LO periods")
    return [4 * (first + 2 * n) - 1 for n in range(count)]


def mismatch_coefficient(header):
    """The kit's cap_cmim mismatch: relative sigma times the square root of the area in um^2.

    It is read from the mismatch variant of the capacitor models that the corner's header loads.
    """
    found = re.search(r"^\.lib\s+(\S*cornerCAP\.lib)\s", header, re.M)
    if not found:
        raise DataError("the corner's header loads no cornerCAP.lib")
    path = Path(found.group(1)).parent / "capacitors_mod_mismatch.lib"
    try:
        text = path.read_text()
    except OSError as error:
        raise DataError(f"{path}: cannot read the kit's mismatch models ({error.strerror})") from None
    section = re.search(r"(?ims)^\.subckt\s+cap_cmim\b(.*?)^\.ends", text)
    if not section:
        raise DataError(f"{path}: no cap_cmim subcircuit")
    sigma = re.search(r"agauss\(\s*1\s*,\s*([0-9.eE+-]+)\s*,", section.group(1))
    scale = re.search(r"scale\s*=\s*'\(1\+\(cap_carea_mm-1\)/sqrt\(l\*w\*1e12\)\)'", section.group(1))
    if not sigma or not scale:
        raise DataError(f"{path}: cap_cmim's mismatch is not 'agauss(1, s, ..)' over sqrt(area in um2)")
    return float(sigma.group(1))


def add_cell(network, capacitances, rename, with_units=None):
    """The cell's signal nets, netlist capacitors and device capacitance, under the model's node names."""
    for net in capacitances.nets:
        network.add_node(rename(net))
    for a, b, value, unit in capacitances.capacitors:
        network.capacitors.append((rename(a), None if b is None else rename(b), value))
        if with_units and unit.is_mim and with_units(a, b):
            network.units.append((rename(a), None if b is None else rename(b), value, unit))
    for net, value in capacitances.device.items():
        if value > 0:
            network.capacitors.append((rename(net), None, value))


def bank_rename(path):
    ports = dict(zip(BANK_PORTS, PATHS[path][:4] + PATHS[path][4:]))
    return lambda net: ports.get(net, f"{path}.{net}")


def channel_network(corner, stimulus, tones):
    """Front end, both paths and the LNTA source, from the block simulations at the corner."""
    norton = blocks.lnta_norton(corner)
    sampler = blocks.sampler_block(corner)
    bank = blocks.bank_block(corner)
    network = Network()
    for name in FRONT:
        network.add_node(name)
    for path in PATHS:
        for name in PATHS[path]:
            network.add_node(name)
        network.add_node(f"h{path}p")
        network.add_node(f"h{path}n")
        for net in bank.capacitances.nets:
            network.add_node(bank_rename(path)(net))
    extra = set(sampler.capacitances.nets) - set(network.nodes)
    if extra:
        raise DataError(f"sampler nets {sorted(extra)} have no place in the model")

    # LNTA output: admittance at Fc, conductance and capacitance, both sides and between them
    _, admittance = norton.at(blocks.FC)
    omega = 2 * math.pi * blocks.FC
    for matrix, target in ((admittance.real, network.conductors), (admittance.imag / omega, network.capacitors)):
        between = -0.5 * (matrix[0, 1] + matrix[1, 0])
        target.append(("lnta_p", None, matrix[0, 0] - between))
        target.append(("lnta_n", None, matrix[1, 1] - between))
        target.append(("lnta_p", "lnta_n", between))

    def is_front_unit(a, b):
        return {a, b} in ({"hip", "hin"}, {"hqp", "hqn"}, {"decp", "lnta_p"}, {"decn", "lnta_n"})

    add_cell(network, sampler.capacitances, lambda net: net, is_front_unit)
    for path in PATHS:
        rename = bank_rename(path)
        add_cell(network, bank.capacitances, rename, lambda a, b: b is None and a not in BANK_PORTS)

    for drain, source, lo, _ in sampler.switches:
        network.switches.append((drain, source, "lo", LO_INDEX[lo]))
    for path in PATHS:
        rename = bank_rename(path)
        for drain, source, phase, name in bank.switches:
            ends = [None if end == "vcm" else rename(end) for end in (drain, source)]
            if ends[0] is None:
                ends.reverse()
            if ends[0] is None:
                raise DataError(f"bank switch {name} has vcm on both sides")
            network.switches.append((ends[0], ends[1], path, phase))

    count = stimulus.count
    quarters = sample_quarters(stimulus.periods, count)
    network.lines += [f"quarter_time {QUARTER:.12e}", f"quarters {4 * stimulus.periods}", f"reset_quarter {RESET_QUARTER}",
                      "drive sine"]
    lnta = [network.index("lnta_p"), network.index("lnta_n")]
    for index, frequency in enumerate(tones):
        current, _ = norton.at(frequency)
        # the bench's tones are sines of the emf's amplitude: -j emf as a phasor
        network.lines.append(f"tone {index} {frequency:.10e} 0 {-stimulus.amplitude:.10e}")
        network.lines.append(f"bin {index} {bin_of(frequency, count)}")
        for node, value in zip(lnta, current):
            network.lines.append(f"source {index} {node} {value.real:.10e} {value.imag:.10e}")
    for record, path in enumerate(PATHS):
        network.lines.append(f"record {record} {network.index(PATHS[path][4])} {network.index(PATHS[path][5])}")
    network.lines += [f"sample {n} {quarter}" for n, quarter in enumerate(quarters)]
    network.lines.append(f"sweep_nodes {lnta[0]} {lnta[1]}")
    return network, norton


@dataclass
class Result:
    """What one run of the model wrote: the held outputs of each tone and record, and the rest."""

    samples: dict
    folder: Path
    log: str


def run_model(network, folder, extra_lines=()):
    """Compile and run the model on the network in folder; any failure is an error, never a figure."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name in ("records.txt", "sweep.txt", "montecarlo.txt"):
        (folder / name).unlink(missing_ok=True)
    parameters = folder / "model_parameters.txt"
    parameters.write_text(network.text() + "\n".join([f"output {folder}", *extra_lines]) + "\n")
    if not shutil.which("iverilog") or not shutil.which("vvp"):
        raise DataError("Icarus Verilog (iverilog, vvp) is not installed")
    compiled = folder / "rio_sinc_model.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "model"), "-o", str(compiled),
                            *map(str, MODEL_SOURCES)], capture_output=True, text=True)
    if build.returncode != 0:
        raise DataError(f"iverilog failed: {build.stderr.strip() or build.stdout.strip()}")
    done = subprocess.run(["vvp", "-n", str(compiled), f"+parameters={parameters}"], capture_output=True, text=True,
                          timeout=600)
    log = done.stdout + done.stderr
    (folder / "model.log").write_text(log)
    if done.returncode != 0 or "model: done" not in done.stdout or re.search(r"(?im)^(error|fatal)", log):
        last = [line for line in log.splitlines() if line.strip()][-3:]
        raise DataError(f"the model failed: {' | '.join(last)}")
    return Result(read_records(folder / "records.txt"), folder, log)


def read_records(path):
    """{(tone, record): complex samples in order} from the model's records.txt."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise DataError(f"{path}: cannot read ({error.strerror})") from None
    if not lines or lines[0].split() != ["tone", "record", "sample", "quarter", "real", "imag"]:
        raise DataError(f"{path}: not a model record table")
    samples = {}
    for number, line in enumerate(lines[1:], start=2):
        cells = line.split()
        try:
            tone, record, sample = (int(cell) for cell in cells[:3])
            value = complex(float(cells[4]), float(cells[5]))
        except (ValueError, IndexError):
            raise DataError(f"{path}:{number}: unreadable line") from None
        if not (math.isfinite(value.real) and math.isfinite(value.imag)):
            raise DataError(f"{path}:{number}: not finite")
        samples.setdefault((tone, record), []).append((sample, value))
    result = {}
    for key, values in samples.items():
        values.sort()
        if [index for index, _ in values] != list(range(len(values))):
            raise DataError(f"{path}: samples of tone {key[0]} record {key[1]} are not complete")
        result[key] = np.array([value for _, value in values])
    return result


def real_output(result, record, tones):
    """The held output of one record with every tone at once, as the bench sees it."""
    keys = [(tone, record) for tone in range(tones)]
    missing = [key for key in keys if key not in result.samples]
    if missing:
        raise DataError(f"the model wrote no samples for tone {missing[0][0]} of record {missing[0][1]}")
    return sum(result.samples[key].real for key in keys)


def channel_figures(result, emf):
    """gain_db, rejection_db, gain_i_db, gain_q_db and sideband_db of the model, as measure.channel takes them."""
    i_samples = real_output(result, 0, 2)
    q_samples = real_output(result, 1, 2)
    gain_i = spectrum.gain_db(i_samples, emf)
    gain_q = spectrum.gain_db(q_samples, emf)
    return {
        "gain_db": min(gain_i, gain_q),
        "rejection_db": min(spectrum.rejection_db(i_samples), spectrum.rejection_db(q_samples)),
        "gain_i_db": gain_i,
        "gain_q_db": gain_q,
        "sideband_db": spectrum.sideband_db(i_samples, q_samples, True),
    }


@dataclass
class BankDrive:
    """The bank bench's drive: held samples of two tones behind one kit resistor a sampling node."""

    wanted: float
    alias: float
    tone: float
    periods: int
    resistor: tuple


HELD_FUNCTION = re.compile(r"(?im)^\.func\s+held\(t,\s*start\)\s*\{tones\(\(floor\(\(t-start\)/tlo\)\+0\.125\)\*tlo\+start\)")
HELD_SOURCES = {"n0p": ("bs0p", 0, 0.5), "n0n": ("bs0n", 0, -0.5), "n1p": ("bs1p", 2, -0.5), "n1n": ("bs1n", 2, 0.5)}


def bank_drive(deck_path):
    """Tones, level, length and source resistors of the bank bench, read from its deck.

    The sampling nodes hold the tones' value an eighth of an LO period into their window
    (n0 from lo_ip, n1 from lo_in, crossed) from the window's opening to the next.
    """
    path = Path(deck_path)
    try:
        text = path.read_text()
    except OSError as error:
        raise DataError(f"{path}: cannot read ({error.strerror})") from None
    if not HELD_FUNCTION.search(text):
        raise DataError(f"{path}: the held() drive is not the one the model follows")
    for node, (source, phase, gain) in HELD_SOURCES.items():
        sign = "+" if gain > 0 else "-"
        start = "0" if phase == 0 else "tlo/2"
        pattern = rf"(?im)^{source}\s+s{node[1:]}\s+0\s+v=\{{vdd/4\s*{re.escape(sign)}\s*held\(time,\s*{re.escape(start)}\)/2\}}"
        if not re.search(pattern, text):
            raise DataError(f"{path}: source {source} is not the held drive of {node} that the model follows")
    resistors = {}
    for node in HELD_SOURCES:
        found = re.findall(rf"(?im)^x\S+\s+s{node[1:]}\s+{node}\s+\S+\s+(rppd|rhigh|rsil)\s+w=(\S+)\s+l=(\S+)\s*$", text)
        if len(found) != 1:
            raise DataError(f"{path}: expected one source resistor onto {node}, found {len(found)}")
        model_name, width, length = found[0]
        resistors[node] = (model_name, blocks.netlist.number(width), blocks.netlist.number(length))
    if len(set(resistors.values())) != 1:
        raise DataError(f"{path}: the four source resistors differ")
    return BankDrive(deck_parameter(text, "f_wanted", path), deck_parameter(text, "f_alias", path),
                     deck_parameter(text, "tone", path), tran_periods(text, path), next(iter(resistors.values())))


BANK_RECORD_COUNT = 32


def bank_network(corner, drive):
    """The extracted bank alone, its sampling nodes driven as the bank bench drives them.

    Every phase turns its switches on and off as late after its clk2 edge as the phase timing
    block finds, and the integrate switches keep their on-conductance, in series with the source.
    Reads and resets settle within their phases and are taken as ideal.
    """
    bank = blocks.bank_block(corner)
    resistance = blocks.resistor_value(corner, *drive.resistor)
    timing, curves = blocks.phase_timing(corner, bank)
    network = Network()
    add_cell(network, bank.capacitances, lambda net: net)
    for drain, source, phase, name in bank.switches:
        ends = [None if end == "vcm" else end for end in (drain, source)]
        if ends[0] is None:
            ends.reverse()
        if ends[0] is None:
            raise DataError(f"bank switch {name} has vcm on both sides")
        if blocks.PHASE_KINDS[phase] == "select":
            network.resistive_switches.append((ends[0], ends[1], "i", phase, curves.on(bank.sizes[name])))
        else:
            network.switches.append((ends[0], ends[1], "i", phase))
    for phase in range(len(blocks.PHASE_KINDS)):
        network.delays[("i", phase)] = (timing.on[phase], timing.off[phase])
    quarters = sample_quarters(drive.periods, BANK_RECORD_COUNT)
    network.lines += [f"quarter_time {QUARTER:.12e}", f"quarters {4 * drive.periods}", f"reset_quarter {RESET_QUARTER}",
                      "drive held"]
    for node, (_, phase, gain) in HELD_SOURCES.items():
        network.conductors.append((node, None, 1 / resistance))
        network.lines.append(f"held {network.index(node)} {phase} 0.125 {gain} {1 / resistance:.10e}")
    for index, frequency in enumerate((drive.wanted, drive.alias)):
        network.lines.append(f"tone {index} {frequency:.10e} {drive.tone:.10e} 0")
    network.lines.append(f"record 0 {network.index('outp')} {network.index('outn')}")
    network.lines += [f"sample {n} {quarter}" for n, quarter in enumerate(quarters)]
    return network, resistance


def bank_figures(result, tone):
    """rejection_db and gain_db of the model's bank, as measure.bank takes them from the bench."""
    from . import bank as bank_measure
    samples = real_output(result, 0, 2)
    wanted = spectrum.tone_amplitude(samples, bank_measure.WANTED_BIN)
    return {"rejection_db": spectrum.rejection_db(samples, bank_measure.WANTED_BIN, bank_measure.ALIAS_BIN),
            "gain_db": 20 * np.log10(wanted / tone)}


MC_SAMPLES = 1000
MC_SEED = 1


def analysis_lines(network, norton, coefficient, samples=MC_SAMPLES, seed=MC_SEED, backward=BACKWARD_QUARTERS):
    """Lines that ask the model for the 0 to 2 GHz sweep and the mismatch Monte Carlo."""
    network.mismatch = coefficient
    lines = [f"backward_quarters {backward}", f"montecarlo {samples} {seed}"]
    for frequency, current in zip(norton.frequency, norton.current):
        lines.append(f"sweep {frequency:.10e} {current[0].real:.10e} {current[0].imag:.10e} "
                     f"{current[1].real:.10e} {current[1].imag:.10e}")
    return lines


def read_sweep(path, records=2):
    """(frequency, complex response of each record per volt of emf) from the model's sweep.txt."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise DataError(f"{path}: cannot read ({error.strerror})") from None
    expected = ["frequency"] + [f"{part}{record}" for record in range(records) for part in ("real", "imag")]
    if not lines or lines[0].split() != expected:
        raise DataError(f"{path}: not a model sweep table")
    try:
        table = np.array([[float(cell) for cell in line.split()] for line in lines[1:]])
    except ValueError:
        raise DataError(f"{path}: a value is not a number") from None
    if table.ndim != 2 or table.shape[1] != len(expected) or len(table) < 2 or not np.all(np.isfinite(table)):
        raise DataError(f"{path}: garbled sweep table")
    response = table[:, 1::2] + 1j * table[:, 2::2]
    return table[:, 0], response


def read_montecarlo(path, records=2, samples=MC_SAMPLES):
    """Nominal and per-sample rejection of each record from the model's montecarlo.txt."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise DataError(f"{path}: cannot read ({error.strerror})") from None
    if not lines or lines[0].split() != ["sample"] + [f"rejection{record}" for record in range(records)]:
        raise DataError(f"{path}: not a model Monte Carlo table")
    try:
        table = np.array([[float(cell) for cell in line.split()] for line in lines[1:]])
    except ValueError:
        raise DataError(f"{path}: a value is not a number") from None
    if table.shape != (samples + 1, records + 1) or not np.all(np.isfinite(table)):
        raise DataError(f"{path}: expected {samples + 1} rows of {records + 1} values")
    if list(table[:, 0]) != list(range(-1, samples)):
        raise DataError(f"{path}: samples out of order")
    return table[0, 1:], table[1:, 1:]


ALIAS_BINS = (1, 2)


def alias_band_rejection(frequency, response, wanted):
    """Worst rejection of the decimation aliases of the first two bins against the in-channel tone.

    A tone k grid steps up lands in bin k mod 64. Those of bins 1 and 2 outside the channel
    are aliases of the channel, except the odd harmonics of Fc (k - 128 a multiple of 256),
    which the 2Fc sampling mixes down like Fc itself and which no decimation filter rejects;
    the tones within two steps of Fc and of its odd harmonics are left out.
    """
    steps = np.rint(frequency / blocks.GRID).astype(int)
    index = np.flatnonzero(steps == int(round(wanted / blocks.GRID)))
    if len(index) != 1:
        raise DataError(f"the sweep has no point at {wanted / 1e6:.4f} MHz")
    reference = np.abs(response[index[0]])
    chosen = [k for k, step in enumerate(steps)
              if step % spectrum.RECORD_COUNT in ALIAS_BINS and abs((step - 128 + 128) % 256 - 128) > 2]
    if not chosen:
        raise DataError("the sweep holds no alias of the channel")
    rejection = 20 * np.log10(reference / np.abs(response[chosen]))
    worst = np.unravel_index(np.argmin(rejection), rejection.shape)
    return float(rejection[worst]), float(frequency[chosen[worst[0]]])


def write_sweep_table(path, frequency, response, wanted):
    """Gain and rejection against the in-channel tone of both paths, every grid point; generated."""
    steps = np.rint(frequency / blocks.GRID).astype(int)
    reference = np.abs(response[np.flatnonzero(steps == int(round(wanted / blocks.GRID)))[0]])
    lines = ["# written by python3 -m measure.model bench; gain in dB from the emf, rejection in dB against "
             f"{wanted / 1e6:.2f} MHz",
             "frequency_mhz bin gain_i_db gain_q_db rejection_i_db rejection_q_db"]
    for frequency_hz, step, values in zip(frequency, steps, response):
        gains = 20 * np.log10(np.abs(values))
        rejections = 20 * np.log10(reference / np.abs(values))
        lines.append(f"{frequency_hz / 1e6:.4f} {step % spectrum.RECORD_COUNT} {gains[0]:.3f} {gains[1]:.3f} "
                     f"{rejections[0]:.3f} {rejections[1]:.3f}")
    Path(path).write_text("\n".join(lines) + "\n")


def plot_sweep(path, frequency, response, wanted, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    steps = np.rint(frequency / blocks.GRID).astype(int)
    reference = np.abs(response[np.flatnonzero(steps == int(round(wanted / blocks.GRID)))[0]])
    rejection = (20 * np.log10(reference / np.abs(response))).min(axis=1)
    aliases = [k for k, step in enumerate(steps)
               if step % spectrum.RECORD_COUNT in ALIAS_BINS and abs(step - 128) > 2]
    figure, axes = plt.subplots(figsize=(8, 4))
    axes.plot(frequency / 1e6, -rejection, linewidth=0.8, label="every tone, worse path")
    axes.plot(frequency[aliases] / 1e6, -rejection[aliases], "o", markersize=3, label="lands in bin 1 or 2")
    axes.axhline(-40, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("input frequency (MHz)")
    axes.set_ylabel("output against the in-channel tone (dB)")
    axes.set_title(f"rio-sinc real-number model, {corner}")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=120)
    plt.close(figure)


def plot_montecarlo(path, nominal, samples, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    worst = samples.min(axis=1)
    figure, axes = plt.subplots(figsize=(6, 3.5))
    axes.hist(worst, bins=40)
    axes.axvline(nominal.min(), color="black", linewidth=0.8, label="no mismatch")
    axes.set_xlabel("alias rejection, worse path (dB)")
    axes.set_ylabel("samples")
    axes.set_title(f"rio-sinc model Monte Carlo, {len(worst)} samples, {corner}")
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=120)
    plt.close(figure)


def run_channel_model(corner, stimulus, analysis, samples=MC_SAMPLES):
    network, norton = channel_network(corner, stimulus, [stimulus.wanted, stimulus.alias])
    lines = analysis_lines(network, norton, mismatch_coefficient(corner.header), samples=samples) if analysis else []
    return run_model(network, corner.folder, lines), network


def agreement(argv):
    """Channel post script: the model at the channel run's own corner against its transistors."""
    from . import channel
    arguments = argparse.ArgumentParser(prog="python3 -m measure.model channel",
                                        description="Model against the channel run's gain, at its corner.")
    arguments.parse_args(argv)
    corner = blocks.corner_from_environment()
    run_folder = Path(os.environ["SIGNOFF_DIR"])
    stimulus = channel_stimulus(run_folder / "run.sp")
    _, time, vectors = read_table(run_folder / channel.DEFAULT_NAME)
    t0 = time[-1] - (spectrum.RECORD_COUNT - 1) * spectrum.OUTPUT_PERIOD
    transistors = channel.channel_figures(time, vectors, t0, spectrum.OUTPUT_PERIOD, spectrum.RECORD_COUNT,
                                          stimulus.amplitude)
    result, _ = run_channel_model(corner, stimulus, analysis=False)
    figures = channel_figures(result, stimulus.amplitude)
    return {"model_gain_db": figures["gain_db"], "model_rejection_db": figures["rejection_db"],
            "model_error_db": abs(figures["gain_db"] - transistors["gain_db"])}


def bench(argv):
    """Model bench: the block simulations and the model at the corner, its sweep and its Monte Carlo."""
    arguments = argparse.ArgumentParser(prog="python3 -m measure.model bench",
                                        description="The model's gain, 0 to 2 GHz sweep and mismatch Monte Carlo.")
    arguments.add_argument("--deck", default=str(ROOT / "benches" / "channel.sp"),
                           help="the channel bench whose tones and record the model follows")
    arguments.add_argument("--samples", type=int, default=MC_SAMPLES, help="Monte Carlo samples")
    options = arguments.parse_args(argv)
    if options.samples < 1:
        raise DataError(f"--samples must be at least 1, got {options.samples}")
    corner = blocks.corner_from_environment()
    stimulus = channel_stimulus(options.deck)
    result, _ = run_channel_model(corner, stimulus, analysis=True, samples=options.samples)
    figures = channel_figures(result, stimulus.amplitude)
    nominal, samples = read_montecarlo(corner.folder / "montecarlo.txt", samples=options.samples)
    frequency, response = read_sweep(corner.folder / "sweep.txt")
    worst_alias, worst_frequency = alias_band_rejection(frequency, response, stimulus.wanted)
    folder = Path(os.environ["SIGNOFF_DIR"])
    write_sweep_table(folder / "model_sweep.txt", frequency, response, stimulus.wanted)
    plot_sweep(folder / "model_sweep.png", frequency, response, stimulus.wanted, os.environ.get("SIGNOFF_CORNER", ""))
    plot_montecarlo(folder / "model_mc.png", nominal, samples, os.environ.get("SIGNOFF_CORNER", ""))
    return {"gain_db": figures["gain_db"], "rejection_db": figures["rejection_db"],
            "sideband_db": figures["sideband_db"],
            "mc_nominal_rejection_db": float(nominal.min()),
            "mc_worst_rejection_db": float(samples.min(axis=1).min()),
            "mc_samples": float(len(samples)),
            "alias_band_rejection_db": worst_alias, "alias_band_worst_mhz": worst_frequency / 1e6}


def bank_mode(argv):
    """Bank post script: the model in bank mode with the bank bench's drive, against the bench's rejection."""
    from . import bank
    arguments = argparse.ArgumentParser(prog="python3 -m measure.model bank",
                                        description="Model of the extracted bank against the bank run's rejection.")
    arguments.parse_args(argv)
    corner = blocks.corner_from_environment()
    run_folder = Path(os.environ["SIGNOFF_DIR"])
    drive = bank_drive(run_folder / "run.sp")
    _, time, vectors = read_table(run_folder / bank.DEFAULT_NAME)
    t0 = time[-1] - (bank.RECORD_COUNT - 1) * spectrum.OUTPUT_PERIOD
    measured = bank.bank_figures(time, find_vector(vectors, "out", bank.DEFAULT_NAME), t0, tone=drive.tone)
    network, _ = bank_network(corner, drive)
    result = run_model(network, corner.folder)
    figures = bank_figures(result, drive.tone)
    return {"model_rejection_db": figures["rejection_db"], "model_gain_db": figures["gain_db"],
            "model_error_db": abs(figures["rejection_db"] - measured["rejection_db"])}


def read_sweep_table(path):
    """Rows (frequency in MHz, bin, gain I, gain Q, rejection I, rejection Q) of the bench's model_sweep.txt."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise DataError(f"{path}: cannot read ({error.strerror})") from None
    if len(lines) < 3 or not lines[0].startswith("# written by") or lines[1].split() != [
            "frequency_mhz", "bin", "gain_i_db", "gain_q_db", "rejection_i_db", "rejection_q_db"]:
        raise DataError(f"{path}: not the model bench's sweep table")
    rows = []
    for number, line in enumerate(lines[2:], start=3):
        cells = line.split()
        try:
            row = [float(cells[0]), int(cells[1])] + [float(cell) for cell in cells[2:]]
        except (ValueError, IndexError):
            raise DataError(f"{path}:{number}: unreadable row") from None
        if len(row) != 6 or not all(math.isfinite(value) for value in row):
            raise DataError(f"{path}:{number}: unreadable row")
        rows.append(row)
    return rows


def sweep_doc(argv):
    """Datasheet table of the model's sweep: the channel's aliases and the odd harmonics of Fc."""
    arguments = argparse.ArgumentParser(prog="python3 -m measure.model sweep-doc",
                                        description="Write the sweep table for the datasheet from the model bench.")
    arguments.add_argument("table", help="model_sweep.txt written by the model bench")
    arguments.add_argument("--out", required=True, help="reStructuredText file to write")
    arguments.add_argument("--run", required=True, help="the run that made the table, for the document")
    options = arguments.parse_args(argv)
    rows = read_sweep_table(options.table)
    steps = [int(round(row[0] * 1e6 / blocks.GRID)) for row in rows]
    aliases = [row for row, step in zip(rows, steps)
               if row[1] in ALIAS_BINS and abs((step - 128 + 128) % 256 - 128) > 2]
    harmonics = [row for row, step in zip(rows, steps) if step % 256 == 129 and step != 129]
    if not aliases or not harmonics:
        raise DataError(f"{options.table}: no aliases or harmonics of the channel in the sweep")
    worst = min(aliases, key=lambda row: min(row[4], row[5]))
    text = [".. written by python3 -m measure.model sweep-doc (make model); edit the generator, not this file",
            "",
            "Model sweep",
            "===========",
            "",
            f"The real-number model's response from 0 to 2 GHz on the 3.39 MHz grid, from {options.run}. The model",
            "takes its parameters from block simulations at the corner on the extracted sinc_core, and gives each",
            "tone's output in its own bin against the 437.31 MHz in-channel tone. The plot is",
            "``doc/model_sweep.png``.",
            "",
            f"The worst decimation alias that lands in bin 1 or 2 is {min(worst[4], worst[5]):.1f} dB below the in-channel",
            f"tone, at {worst[0]:.2f} MHz. The odd harmonics of Fc are mixed down like Fc itself, so only the input match",
            "and the integration window reject them.",
            "",
            ".. list-table::",
            "   :header-rows: 1",
            "",
            "   * - Input (MHz)",
            "     - Bin",
            "     - Kind",
            "     - Rejection, I (dB)",
            "     - Rejection, Q (dB)"]
    for row in sorted(aliases + harmonics):
        kind = "harmonic" if row in harmonics else "alias"
        text += [f"   * - {row[0]:.2f}", f"     - {row[1]}", f"     - {kind}", f"     - {row[4]:.1f}", f"     - {row[5]:.1f}"]
    Path(options.out).write_text("\n".join(text) + "\n")
    return {}


COMMANDS = {"channel": agreement, "bench": bench, "bank": bank_mode, "sweep-doc": sweep_doc}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv or argv[0] not in COMMANDS:
        print(f"usage: python3 -m measure.model {{{','.join(COMMANDS)}}} [options]", file=sys.stderr)
        return 2
    return run(f"python3 -m measure.model {argv[0]}", lambda: format_figures(COMMANDS[argv[0]](argv[1:])))


if __name__ == "__main__":
    sys.exit(main())
