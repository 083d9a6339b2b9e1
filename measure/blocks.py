"""Block simulations at one corner that give the real-number model its parameters.

Each runs ngspice on the corner's model lines ($SIGNOFF_HEADER) and the cells of the
run that asks for them ($SIGNOFF_NETLIST), so the model always describes the
circuit and corner that the calling bench judges.
"""

import os
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import netlist
from .wrdata import DataError, read_table

FC = 433.92e6
GRID = FC / 128
GRID_POINTS = 590
ROOT = Path(__file__).resolve().parents[1]
MATCH = ROOT / "benches" / "rf_match.inc"
SEQUENCER_DELAYS = ROOT / "benches" / "sequencer_delays.inc"
SEQUENCER_PINS = ROOT / "benches" / "sequencer_pins.inc"
PHASE_DRIVERS = ROOT / "spice" / "sinc_drivers.spice"
ERROR_LINE = re.compile(r"^\s*(error\b|error:|fatal\b)|timestep too small|simulation\(s\) aborted|"
                        r"no such vector|unable to open|undefined parameter|cannot open|"
                        r"is not a valid .* line|too (few|many) parameters for subcircuit", re.I | re.M)


@dataclass
class Corner:
    """The corner's model lines, the run's netlist and a folder for the block decks."""

    header: str
    netlist_path: Path
    folder: Path
    vdd: float
    netlist_text: str = field(default="", repr=False)

    def cells(self):
        if not self.netlist_text:
            try:
                self.netlist_text = self.netlist_path.read_text()
            except OSError as error:
                raise DataError(f"{self.netlist_path}: cannot read the run's netlist ({error.strerror})") from None
        return self.netlist_text


def header_of_deck(path):
    """The model and option lines that signoff puts ahead of '.include cells.spice' in a run's deck."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise DataError(f"{path}: cannot read ({error.strerror})") from None
    if ".include cells.spice" not in lines:
        raise DataError(f"{path}: no '.include cells.spice' line to take the corner's header from")
    header = lines[1:lines.index(".include cells.spice")]
    if not any(line.startswith(".lib") for line in header) or not any(line.startswith(".temp") for line in header):
        raise DataError(f"{path}: the lines ahead of the cells hold no .lib and .temp")
    return "\n".join(header) + "\n"


def corner_from_environment(folder_name="model"):
    """The corner that signoff describes in SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_VDD."""
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        if not os.environ.get(name):
            raise DataError(f"{name} is not set; the block simulations need the corner that signoff runs")
    run_folder = Path(os.environ["SIGNOFF_DIR"])
    header_path = Path(os.environ["SIGNOFF_HEADER"])
    if header_path.is_file():
        header = header_path.read_text()
    else:
        # a deck's post script is told of a header file that only command benches get,
        # so it takes the same lines from the deck that signoff ran
        header = header_of_deck(run_folder / "run.sp")
    netlist_path = Path(os.environ["SIGNOFF_NETLIST"])
    if not netlist_path.is_file():
        raise DataError(f"{netlist_path}: the run's netlist is missing")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except ValueError:
        raise DataError(f"SIGNOFF_VDD is not a number: {os.environ['SIGNOFF_VDD']!r}") from None
    folder = run_folder / folder_name
    folder.mkdir(parents=True, exist_ok=True)
    return Corner(header, netlist_path, folder, vdd)


def run_ngspice(corner, name, body):
    """Run one block deck and return its log; any ngspice error fails the model."""
    deck = corner.folder / f"{name}.sp"
    log = corner.folder / f"{name}.log"
    deck.write_text(f"rio-sinc model block: {name}\n{corner.header}.include {corner.netlist_path}\n{body}\n.end\n")
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=corner.folder, capture_output=True, text=True,
                              timeout=300)
    except FileNotFoundError:
        raise DataError("ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise DataError(f"{deck}: ngspice ran over 300 s") from None
    log.write_text(done.stdout + done.stderr)
    found = ERROR_LINE.search(done.stdout + done.stderr)
    if done.returncode != 0 or found:
        reason = found.group(0).strip() if found else f"exit code {done.returncode}"
        raise DataError(f"{deck}: ngspice failed ({reason}); see {log}")
    return done.stdout


def read_output(corner, name):
    path = corner.folder / name
    if not path.is_file():
        raise DataError(f"{path}: the block simulation wrote no table")
    return read_table(path)


def grid_frequencies(points=GRID_POINTS):
    """The 3.39 MHz grid of the channel bench, from one step up to points steps."""
    return GRID * np.arange(1, points + 1)


@dataclass
class Norton:
    """LNTA outputs seen from the sampler: short-circuit current per volt of differential emf
    (into out_p and out_n) and the 2 x 2 output admittance, both against frequency."""

    frequency: np.ndarray
    current: np.ndarray
    admittance: np.ndarray

    def at(self, frequency):
        index = np.flatnonzero(np.isclose(self.frequency, frequency, rtol=0, atol=1.0))
        if len(index) != 1:
            raise DataError(f"the LNTA block simulation has no point at {frequency / 1e6:.4f} MHz")
        return self.current[index[0]], self.admittance[index[0]]


LNTA_DECK = """.include {match}
vsupply supply 0 {{vdd}}
rsupply supply vdd 1
xbias vdd 0 vgn vcasn vbp vcm vbl cm_ctrl cm_sense bias
xlnta vdd 0 rf_p rf_n deg_p deg_n out_p out_n vgn vcasn vbl cm_ctrl cm_sense lnta
xmatch src_p src_n rf_p rf_n deg_p deg_n 0 rf_match

* 50 ohm differential source
vemf emf_p emf_n dc 0 ac 1
rsource_p emf_p src_p 25
rsource_n emf_n src_n 25
rleg_p emf_p 0 1meg
rleg_n emf_n 0 1meg

* outputs held at their common mode in AC only: the operating point is the channel's, where
* only the coupling capacitors load them
vhold_p out_p hold_p dc 0 ac 0
vhold_n out_n hold_n dc 0 ac 0
chold_p hold_p 0 1
chold_n hold_n 0 1

.control
op
print v(out_p) v(out_n)
ac lin {points} {start} {stop}
let current_p = i(vhold_p)
let current_n = i(vhold_n)
alter vemf acmag=0
alter vhold_p acmag=1
ac lin {points} {start} {stop}
let y_pp = -i(vhold_p)
let y_np = -i(vhold_n)
alter vhold_p acmag=0
alter vhold_n acmag=1
ac lin {points} {start} {stop}
let y_pn = -i(vhold_p)
let y_nn = -i(vhold_n)
set wr_singlescale
set wr_vecnames
wrdata lnta_norton.txt ac1.current_p ac1.current_n ac2.y_pp ac2.y_np y_pn y_nn
.endc
"""


def lnta_norton(corner, points=GRID_POINTS):
    """AC of the match, bias and LNTA with the outputs held at their common mode, on the 3.39 MHz grid."""
    frequencies = grid_frequencies(points)
    run_ngspice(corner, "lnta_norton", LNTA_DECK.format(match=MATCH, points=points, start=f"{frequencies[0]:.10g}",
                                                         stop=f"{frequencies[-1]:.10g}"))
    _, frequency, vectors = read_output(corner, "lnta_norton.txt")
    names = ["ac1.current_p", "ac1.current_n", "ac2.y_pp", "ac2.y_np", "y_pn", "y_nn"]
    missing = [name for name in names if name not in vectors]
    if missing or len(frequency) != points:
        raise DataError(f"lnta_norton.txt: missing {missing or 'points'} ({len(frequency)} of {points})")
    if not np.allclose(frequency, frequencies, rtol=1e-9):
        raise DataError("lnta_norton.txt: frequencies are not the 3.39 MHz grid")
    current = np.stack([vectors["ac1.current_p"], vectors["ac1.current_n"]], axis=1)
    admittance = np.stack([np.stack([vectors["ac2.y_pp"], vectors["y_pn"]], axis=1),
                           np.stack([vectors["ac2.y_np"], vectors["y_nn"]], axis=1)], axis=1)
    return Norton(frequencies, current, admittance)


@dataclass
class Capacitances:
    """A cell's signal nets with their capacitance in the hold state.

    capacitors holds (net, net or None for AC ground, farads, the netlist capacitor);
    device holds each net's capacitance that no netlist capacitor accounts for (the
    switches' junctions and overlaps), to AC ground.
    """

    nets: list
    capacitors: list
    device: dict
    mim: dict


def _probe_name(net):
    return "vprobe_" + re.sub(r"\W", "_", net)


def cell_capacitances(corner, cell, fixed, signal_bias, internal=(), left_open=()):
    """Capacitance of every signal net of a cell with its switches off, from one AC run.

    fixed maps the ports held at a DC level (supplies, gates, vcm) to that level, which is
    AC ground; left_open are outputs that nothing outside loads. Every other port, and each
    net of internal, is a signal net, driven at its DC level from signal_bias with 1 V of AC,
    all at once: a source's current is then its net's capacitance to AC ground, and a
    capacitor between two signal nets carries none. The netlist's own capacitors to AC
    ground are taken away from it, and what is left is the devices' (junctions, overlaps).
    """
    flat = netlist.flatten(corner.cells(), cell)
    unknown = (set(fixed) | set(left_open)) - set(flat.ports)
    if unknown:
        raise DataError(f"{cell} has no ports {sorted(unknown)}")
    nets = [net for net in flat.ports if net not in fixed and net not in left_open] + list(internal)
    sizes = sorted({(unit.width, unit.length) for unit in flat.capacitors if unit.is_mim})
    pins = " ".join(f"open_{port}" if port in left_open else port for port in flat.ports)
    lines = [f"xblock {pins} {cell}"]
    for port, level in fixed.items():
        lines.append(f"vfixed_{port} {port} 0 dc {level:.6g}")
    for net in nets:
        node = net if net in flat.ports else f"xblock.{net}"
        lines.append(f"{_probe_name(net)} {node} 0 dc {signal_bias(net):.6g} ac 1")
    for index, (width, length) in enumerate(sizes):
        lines.append(f"xmim{index} mim{index} 0 cap_cmim w={width:.6g} l={length:.6g}")
        lines.append(f"vmim{index} mim{index} 0 dc 0 ac 1")
    probes = [f"-i({_probe_name(net)})" for net in nets] + [f"-i(vmim{index})" for index in range(len(sizes))]
    names = [f"c{index}" for index in range(len(probes))]
    lines += [".control", "op", f"ac lin 1 {FC:.10g} {FC:.10g}"]
    lines += [f"let {name} = imag({probe}) / (2 * pi * {FC:.10g})" for name, probe in zip(names, probes)]
    lines += ["set wr_singlescale", "set wr_vecnames", f"wrdata {cell}_capacitance.txt {' '.join(names)}", ".endc"]
    run_ngspice(corner, f"{cell}_capacitance", "\n".join(lines))
    values = _single_row(corner.folder / f"{cell}_capacitance.txt", names)
    total = dict(zip(nets, values[:len(nets)]))
    mim = dict(zip(sizes, values[len(nets):]))
    if any(value <= 0 for value in mim.values()):
        raise DataError(f"{cell}: a cap_cmim probe read no capacitance")

    signal = set(nets)
    capacitors = []
    to_ground = dict.fromkeys(nets, 0.0)
    for unit in flat.capacitors:
        value = mim[(unit.width, unit.length)] if unit.is_mim else unit.value
        ends = [end if end in signal else None for end in (unit.plus, unit.minus)]
        if ends == [None, None] or ends[0] == ends[1]:
            continue
        if ends[0] is None:
            ends.reverse()
        capacitors.append((ends[0], ends[1], value, unit))
        if ends[1] is None:
            to_ground[ends[0]] += value
    device = {}
    for net in nets:
        rest = total[net] - to_ground[net]
        if rest < -0.01 * total[net] - 1e-17:
            raise DataError(f"{cell}: net {net} reads {total[net] * 1e15:.2f} fF in AC, less than its "
                            f"{to_ground[net] * 1e15:.2f} fF of netlist capacitors")
        device[net] = max(rest, 0.0)
    return Capacitances(nets, capacitors, device, mim)


def _single_row(path, names):
    """The values of a one-point wrdata table, in the order of names."""
    if not path.is_file():
        raise DataError(f"{path}: the block simulation wrote no table")
    lines = path.read_text().splitlines()
    if len(lines) != 2:
        raise DataError(f"{path}: expected a header and one row, got {len(lines)} lines")
    header, row = lines[0].split(), lines[1].split()
    if len(header) != len(row):
        raise DataError(f"{path}: {len(row)} values for {len(header)} names")
    try:
        values = dict(zip(header, (float(value) for value in row)))
    except ValueError:
        raise DataError(f"{path}: a value is not a number") from None
    missing = [name for name in names if name not in values]
    if missing:
        raise DataError(f"{path}: no column {missing[0]}")
    result = [values[name] for name in names]
    if not all(np.isfinite(result)):
        raise DataError(f"{path}: a value is not finite")
    return result


@dataclass
class Sampler:
    capacitances: Capacitances
    switches: list
    lo_of_gate: dict


def sampler_block(corner):
    """The sampler with every LO input low: Cdec, the history capacitors, dec, the sampling nodes.

    Its switches are the transistors that the LO drivers gate, each closed while its LO input is high.
    """
    flat = netlist.flatten(corner.cells(), "sampler")
    lo_of_gate = netlist.driven_nets(flat, "lo_driver", "in", "out")
    if sorted(lo_of_gate.values()) != ["lo_in", "lo_ip", "lo_qn", "lo_qp"]:
        raise DataError(f"sampler: the LO drivers take {sorted(lo_of_gate.values())}, not the four LO phases")
    switches = [(device.drain, device.source, lo_of_gate[device.gate], device.name)
                for device in flat.transistors if device.gate in lo_of_gate]
    internal = [net for net in dict.fromkeys(net for switch in switches for net in switch[:2]) if net not in flat.ports]
    fixed = {"vdd": corner.vdd, "vss": 0.0, "lo_ip": 0.0, "lo_qp": 0.0, "lo_in": 0.0, "lo_qn": 0.0}

    def bias(net):
        return corner.vdd / 2 if net in ("lnta_p", "lnta_n") else corner.vdd / 4

    capacitances = cell_capacitances(corner, "sampler", fixed, bias, internal, left_open=("clk2", "lo_half"))
    return Sampler(capacitances, switches, lo_of_gate)


@dataclass
class Bank:
    capacitances: Capacitances
    switches: list
    sizes: dict


def bank_block(corner, cell="sinc_core"):
    """One path's sinc^2 bank with every phase low; its switches are closed while their phase is high.

    A switch to vcm is a reset, to AC ground in the model.
    """
    flat = netlist.flatten(corner.cells(), cell)
    phases = [port for port in flat.ports if re.fullmatch(r"ph\d+", port)]
    if len(phases) != 21:
        raise DataError(f"{cell} has {len(phases)} phase ports, not 21")
    fixed = {"vss": 0.0, "vcm": corner.vdd / 4} | dict.fromkeys(phases, 0.0)
    touched = {net for unit in flat.capacitors for net in (unit.plus, unit.minus)}
    touched |= {net for device in flat.transistors for net in (device.drain, device.source)}
    internal = sorted(touched - set(flat.ports) - {"0"})
    capacitances = cell_capacitances(corner, cell, fixed, lambda net: corner.vdd / 4, internal)
    switches = []
    sizes = {}
    for device in flat.transistors:
        if device.gate not in phases or not device.model.endswith("nmos"):
            raise DataError(f"{cell}: transistor {device.name} is not an nmos switch on a phase")
        switches.append((device.drain, device.source, int(device.gate[2:]), device.name))
        sizes[device.name] = (device.model, device.width, device.length)
    return Bank(capacitances, switches, sizes)


RESISTOR_DECK = """xsource a 0 0 {model} w={width:.6g} l={length:.6g}
vsource a 0 dc {level:.6g} ac 1
.control
op
ac lin 1 {frequency:.10g} {frequency:.10g}
let g0 = real(-i(vsource))
set wr_singlescale
set wr_vecnames
wrdata source_resistor.txt g0
.endc
"""


def resistor_value(corner, model, width, length):
    """Resistance of one kit resistor at the corner, at vdd/4 and Fc."""
    run_ngspice(corner, "source_resistor", RESISTOR_DECK.format(model=model, width=width, length=length,
                                                                level=corner.vdd / 4, frequency=FC))
    conductance = _single_row(corner.folder / "source_resistor.txt", ["g0"])[0]
    if not conductance > 0:
        raise DataError(f"{model} w={width} l={length} reads no conductance")
    return 1.0 / conductance


SWITCH_DECK = """vgate gate 0 dc 0
vsource common 0 dc {vcm:.6g}
{devices}
.control
dc vgate 0 {vdd:.6g} {step:.6g}
{measures}
set wr_singlescale
set wr_vecnames
wrdata switch_conductance.txt {names}
.endc
"""

SWITCH_PROBE = 1e-3


@dataclass
class SwitchCurves:
    """Channel conductance of each switch size against its gate voltage, drain and source at vcm."""

    gate: np.ndarray
    conductance: dict

    def on(self, size):
        return float(self.conductance[size][-1])

    def half_level(self, sizes):
        """Gate voltage at which the switches together conduct half of what they conduct at vdd."""
        total = sum(self.conductance[size] for size in sizes)
        half = 0.5 * total[-1]
        if not half > 0 or total.max() > total[-1] or total[0] >= half:
            raise DataError("the switches' conductance does not rise to its largest at vdd")
        k = int(np.argmax(total >= half))
        return float(self.gate[k - 1] + (half - total[k - 1]) * (self.gate[k] - self.gate[k - 1]) / (total[k] - total[k - 1]))


def switch_curves(corner, sizes, points=200):
    """DC sweep of the gate of one switch of each size, 1 mV across it at vcm (vdd/4)."""
    sizes = sorted(set(sizes))
    if not sizes:
        raise DataError("no switches to sweep")
    devices, measures, names = [], [], []
    for index, (model_name, width, length) in enumerate(sizes):
        devices.append(f"vdrain{index} drain{index} 0 dc {corner.vdd / 4 + SWITCH_PROBE:.6g}")
        devices.append(f"xswitch{index} drain{index} gate common 0 {model_name} w={width:.6g} l={length:.6g} ng=1")
        measures.append(f"let g{index} = -i(vdrain{index}) / {SWITCH_PROBE:g}")
        names.append(f"g{index}")
    run_ngspice(corner, "switch_conductance", SWITCH_DECK.format(
        vcm=corner.vdd / 4, vdd=corner.vdd, step=corner.vdd / points, devices="\n".join(devices),
        measures="\n".join(measures), names=" ".join(names)))
    _, gate, vectors = read_output(corner, "switch_conductance.txt")
    missing = [name for name in names if name not in vectors]
    if missing or len(gate) < points or abs(gate[-1] - corner.vdd) > 1e-6 * corner.vdd:
        raise DataError(f"switch_conductance.txt: missing {missing or 'points'}")
    return SwitchCurves(gate, {size: vectors[name] for size, name in zip(sizes, names)})


PHASE_KINDS = ["select"] * 12 + ["read"] * 6 + ["reset"] * 3

# clk2 rises at 1 ns and 5 ns and falls at 3 ns and 7 ns, the start of each 30 ps edge as in the benches
TIMING_EDGES = {"on": 5e-9, "off": 7e-9}

TIMING_DECK = """.include {delays}
.include {pins}
.include {drivers}
vsupply vdd 0 {{vdd}}
vcm vcm 0 {{vdd/4}}
vn0p n0p 0 {{vdd/4}}
vn0n n0n 0 {{vdd/4}}
vn1p n1p 0 {{vdd/4}}
vn1n n1n 0 {{vdd/4}}

vclk clk 0 pulse(0 {{vdd}} 1n 30p 30p 1.97n 4n)
rclk clk clk2 50
vrst rst_n 0 0
vhalf lo_half 0 0
xpins 0 clk2 rst_n lo_half sequencer_pins

asense [clk2] [d_clk2] timing_sense
.model timing_sense adc_bridge in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=1p fall_delay=1p
acore d_clk2 d_core timing_core
.model timing_core d_buffer rise_delay=1p fall_delay=1p input_load=1e-15
{chains}
{models}
xdrv vdd 0 {inputs} {phases} sinc_drivers
xdut 0 vcm n0p n0n n1p n1n outp outn {phases} {cell}

.option xtrtol=7
.control
tran 5p 9n
set wr_singlescale
set wr_vecnames
wrdata phase_timing.txt {vectors}
.endc
"""

TIMING_MODELS = """.model timing_{kind} d_buffer rise_delay={{seq_i_{kind}_rise_delay}} fall_delay={{seq_i_{kind}_fall_delay}} input_load=1e-15
.model timing_{kind}_drive dac_bridge out_low=0 out_high={{vdd}} out_undef={{vdd/2}} input_load=1e-15
+ t_rise={{seq_i_{kind}_rise_ramp}} t_fall={{seq_i_{kind}_fall_ramp}}"""


@dataclass
class PhaseTiming:
    """When each phase's switches turn on and off after the clk2 edge that sets or clears it,
    and the gate level taken as that instant."""

    on: dict
    off: dict
    level: dict


def crossing(time, values, level, after, rising):
    """First time after 'after' at which values cross level in the given direction."""
    start = np.searchsorted(time, after)
    above = values[start:] > level
    found = np.flatnonzero((above[1:] & ~above[:-1]) if rising else (~above[1:] & above[:-1]))
    if not len(found):
        return None
    k = start + found[0]
    return float(time[k] + (level - values[k]) * (time[k + 1] - time[k]) / (values[k + 1] - values[k]))


def phase_timing(corner, bank, cell="sinc_core"):
    """Each phase of the I ring through its routed delay, its bridge and its phase driver into the
    bank's own lines, and the instants at which its switches pass half their conductance."""
    curves = switch_curves(corner, bank.sizes.values())
    level = {}
    for phase in range(len(PHASE_KINDS)):
        sizes = [bank.sizes[name] for _, _, number, name in bank.switches if number == phase]
        if not sizes:
            raise DataError(f"{cell}: no switch on ph{phase}")
        level[phase] = curves.half_level(sizes)
    chains = []
    for phase, kind in enumerate(PHASE_KINDS):
        chains.append(f"adelay{phase} d_core d_late{phase} timing_{kind}")
        chains.append(f"adrive{phase} [d_late{phase}] [seq{phase}] timing_{kind}_drive")
    phases = " ".join(f"ph{phase}" for phase in range(len(PHASE_KINDS)))
    inputs = " ".join(f"seq{phase}" for phase in range(len(PHASE_KINDS)))
    models = "\n".join(TIMING_MODELS.format(kind=kind) for kind in dict.fromkeys(PHASE_KINDS))
    run_ngspice(corner, "phase_timing", TIMING_DECK.format(
        delays=SEQUENCER_DELAYS, pins=SEQUENCER_PINS, drivers=PHASE_DRIVERS, chains="\n".join(chains),
        models=models, inputs=inputs, phases=phases, cell=cell,
        vectors=" ".join(f"v(ph{phase})" for phase in range(len(PHASE_KINDS)))))
    _, time, vectors = read_output(corner, "phase_timing.txt")
    on, off = {}, {}
    for phase in range(len(PHASE_KINDS)):
        line = vectors.get(f"v(ph{phase})")
        if line is None:
            raise DataError(f"phase_timing.txt: no v(ph{phase})")
        rise = crossing(time, line, level[phase], TIMING_EDGES["on"], True)
        fall = crossing(time, line, level[phase], TIMING_EDGES["off"], False)
        if rise is None or fall is None or not rise < TIMING_EDGES["off"]:
            raise DataError(f"ph{phase} does not pass {level[phase]:.3f} V after each clk2 edge")
        if np.max(line[(time > rise) & (time < TIMING_EDGES["off"])]) < 0.9 * corner.vdd:
            raise DataError(f"ph{phase} does not reach 90% of the supply")
        on[phase] = rise - TIMING_EDGES["on"]
        off[phase] = fall - TIMING_EDGES["off"]
    return PhaseTiming(on, off, level), curves
