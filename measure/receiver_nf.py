"""Receiver noise figure estimate: the LNTA's figure with the sampling capacitors' kT/C added.

The method is that of Latiri, Architecture and design of a reconfigurable RF sampling receiver,
section 4.6.3 and Appendix B, applied to the sinc^2 bank. Per side, with a group Cg of a cell
Cc = 4 Cu, the 16 units CR of one read (groups A of 1, 2, 3, 4 units of one bank and groups B of
3, 2, 1, 0 of the next) and the hold Co:

    reset      kT Cg^2 / Cc          each group samples kT/Cg and keeps its share of the cell's sum
    integrate  kT Cg (Cc - Cg) / Cc  split between the groups of a cell when its select opens
    read       kT Co CR / (Co + CR)  split between the units and the hold when the reads open

So each group reaches its read with a charge variance of kT Cg. The hold is never reset: its noise
is a first-order IIR with pole Co / (Co + CR), holds kT/Co in steady state, and near dc, where the
channel is, has a one-sided density of (2 / fs) kT (1/Co + 2/CR) a side. One path takes the source
noise of both sidebands of Fc at the conversion gain G, 2 G^2 4 k T0 Rs per hertz, so

    F = F_lnta + (T / T0) (1/Co + 2/CR) / (2 G^2 Rs fs)

Assumptions:
- every switch and capacitor is at thermal equilibrium at the chip temperature T, so the history
  capacitor and dec change how a group's kT Cg divides between the reset and integrate terms, not
  the sum; the LNTA's own noise, with its load, is in F_lnta
- a spot figure at the channel: the source noise is taken per hertz of the output Nyquist band
  (0 to fs/2), both sidebands, at the gain measured near Fc; the same ratio holds for I + jQ with
  one sideband
- the sinc^2 and history filtering also fold source and LNTA noise from the alias bands onto the
  channel; that share is left out, so the figure reads low by it
- nominal capacitances at every corner; the output buffers, charge injection and LO phase noise
  are left out
"""

import argparse
import math
import sys
from pathlib import Path

from .noise import BOLTZMANN, RS, T0
from .signoff_run import read_config, read_values
from .sweep import FC
from .wrdata import DataError

PROG = "measure.receiver_nf"
REPORT = Path("build/signoff/rio_sinc/report.json")
CONFIG = Path("signoff/rio_sinc.toml")

OUTPUT_RATE = 2 * FC / 4
UNIT = 100e-15
HOLD = 0.8e-12
GROUP_A = (1, 2, 3, 4)
GROUP_B = (3, 2, 1, 0)
KELVIN = 273.15

NF_ROW = "lnta_nf"
GAIN_ROW = "conversion_gain"


def hold_noise(temperature, unit=UNIT, hold=HOLD):
    """(variance, pole): one side's kT/C noise on the output hold in steady state (V^2), and the hold's pole."""
    kt = BOLTZMANN * temperature
    groups = [(units * unit, (a + b) * unit) for a, b in zip(GROUP_A, GROUP_B) for units in (a, b) if units]
    read = sum(group for group, _ in groups)
    total = hold + read

    reset = sum(kt * group**2 / cell for group, cell in groups)
    integrate = sum(kt * group * (cell - group) / cell for group, cell in groups)
    split = kt * hold * read / total

    pole = hold / total
    fresh = (reset + integrate) / total**2 + split / hold**2
    return fresh / (1 - pole**2), pole


def ktc_density(temperature, rate=OUTPUT_RATE, unit=UNIT, hold=HOLD):
    """One-sided density (V^2/Hz) of the kT/C noise at the channel, one path, differential."""
    variance, pole = hold_noise(temperature, unit, hold)
    return 2 * (2 / rate) * variance * (1 + pole) / (1 - pole)


def source_density(gain_db, rs=RS):
    """Density (V^2/Hz) of the source's noise at one path's differential output, both sidebands."""
    return 2 * 10 ** (gain_db / 10) * 4 * BOLTZMANN * T0 * rs


def receiver_nf_db(nf_db, gain_db, temperature, rate=OUTPUT_RATE, unit=UNIT, hold=HOLD):
    """Receiver noise figure estimate in dB from the LNTA's figure and the conversion gain in dB."""
    for name, value in (("noise figure", nf_db), ("conversion gain", gain_db), ("temperature", temperature)):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise DataError(f"{name} is not a finite number: {value!r}")
    if nf_db < 0 or temperature < 0:
        raise DataError(f"noise figure {nf_db} dB or temperature {temperature} K is negative")
    source = source_density(gain_db)
    lnta = 10 ** (nf_db / 10) * source
    return 10 * math.log10((lnta + ktc_density(temperature, rate, unit, hold)) / source)


def corner_temperatures(config=CONFIG):
    """{corner: temperature in C} from the configuration and the files it includes."""
    corners = read_config(config)["corners"]
    return {name: float(corner["temp"]) for name, corner in corners.items()}


def run_figures(report):
    """(run, {corner: (nf_db, gain_db, netlist)}) of a sign-off run from its report.json and spec/values.csv."""
    run, values = read_values(report, (NF_ROW, GAIN_ROW))
    table = Path(report).parent / "spec" / "values.csv"
    for row, by_corner in values.items():
        if several := [corner for corner, found in by_corner.items() if len(found) != 1]:
            raise DataError(f"{table}: row {row} has more than one value at {several[0]}")
        values[row] = {corner: found[0] for corner, found in by_corner.items()}
    if set(values[NF_ROW]) != set(values[GAIN_ROW]):
        raise DataError(f"{table}: rows {NF_ROW} and {GAIN_ROW} cover different corners")

    figures = {}
    for corner, (nf, netlist) in values[NF_ROW].items():
        gain, gain_netlist = values[GAIN_ROW][corner]
        figures[corner] = (nf, gain, netlist if netlist == gain_netlist else f"{netlist}, {gain_netlist}")
    return run, figures


def render(table, origin, generated):
    read = sum(GROUP_A + GROUP_B) * UNIT
    lines = ["Receiver noise figure estimate", "==============================", "",
             "The receiver noise figure adds to the LNTA's, with its match, the kT/C noise that the reset,",
             "integrate and read switches leave on the sinc² cells and the output hold. It is referred to",
             "the 50 ohm source at the channel by the method of Latiri, *Architecture and design of a",
             "reconfigurable RF sampling receiver*, section 4.6.3 and Appendix B:", "",
             ".. math::", "",
             "   F = F_\\mathrm{LNTA} + \\frac{T}{T_0} \\, \\frac{1/C_o + 2/C_R}{2 G^2 R_s f_s}", "",
             f"where C\\ :sub:`o` is the {HOLD * 1e12:g} pF hold and C\\ :sub:`R` the {read * 1e12:g} pF of units that",
             f"one read joins to it (both a side), f\\ :sub:`s` the output rate of {OUTPUT_RATE / 1e6:g} MS/s,",
             "G the conversion gain from the source EMF to one path's differential output, T the chip",
             f"temperature, T\\ :sub:`0` = {T0:g} K and R\\ :sub:`s` = {RS:g} ohm. Both sidebands of the",
             "source noise are counted. The noise that the sinc² and history filters fold in from the",
             "alias bands, the output buffers and LO phase noise are left out, so the figure is an",
             "estimate and reads low by their share. The derivation and its assumptions are in",
             "``measure/receiver_nf.py``.", "",
             origin, "", generated, "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - Corner", "     - Temperature (C)", "     - LNTA noise figure (dB)",
             "     - Conversion gain (dB)", "     - kT/C noise over source noise",
             "     - Receiver noise figure, estimate (dB)"]
    for corner, temperature, nf, gain, added, estimate in table:
        lines += [f"   * - {corner}", f"     - {temperature:g}", f"     - {nf:.2f}", f"     - {gain:.2f}",
                  f"     - {added:.2f}", f"     - {estimate:.2f}"]
    return "\n".join(lines) + "\n"


def estimate_table(figures, temperatures):
    """Rows (corner, temperature, nf, gain, kT/C over source, estimate) in the configuration's corner order."""
    if unknown := sorted(set(figures) - set(temperatures)):
        raise DataError(f"corner {', '.join(unknown)} is not in the configuration")
    table = []
    for corner in [name for name in temperatures if name in figures]:
        nf, gain = figures[corner]
        kelvin = temperatures[corner] + KELVIN
        estimate = receiver_nf_db(nf, gain, kelvin)
        added = ktc_density(kelvin) / source_density(gain)
        table.append((corner, temperatures[corner], nf, gain, added, estimate))
    return table


def main(argv=None):
    args = argparse.ArgumentParser(prog=PROG, description=__doc__.splitlines()[0])
    args.add_argument("--report", help=f"report.json of a sign-off run (default {REPORT})")
    args.add_argument("--nf-db", type=float, help="LNTA noise figure in dB, in place of a report")
    args.add_argument("--gain-db", type=float, help="conversion gain in dB, with --nf-db")
    args.add_argument("--corner", default="typical", help="the corner of --nf-db and --gain-db")
    args.add_argument("--origin", help="where --nf-db and --gain-db come from, for the document")
    args.add_argument("--config", default=str(CONFIG), help="configuration that holds the corners")
    args.add_argument("--out", required=True, help="reStructuredText file to write")
    options = args.parse_args(argv)

    try:
        explicit = options.nf_db is not None or options.gain_db is not None
        if explicit:
            if options.nf_db is None or options.gain_db is None or options.report:
                raise DataError("give --nf-db and --gain-db together, and no --report with them")
            if not options.origin:
                raise DataError("say with --origin where --nf-db and --gain-db come from")
            figures = {options.corner: (options.nf_db, options.gain_db)}
            origin = options.origin
            generated = (f"Generated by ``python3 -m {PROG}`` from the figures above; ``make receiver-nf``"
                         " writes it again from the report of the next sign-off run.")
        else:
            report = Path(options.report or REPORT)
            run, found = run_figures(report)
            figures = {corner: (nf, gain) for corner, (nf, gain, _) in found.items()}
            netlists = sorted({netlist for _, _, netlist in found.values()})
            origin = (f"Figures of the sign-off run whose report is ``{report}`` ({run.get('name', 'unnamed')}, "
                      f"SIGNOFF {run['verdict']}): the LNTA noise figure is row ``{NF_ROW}`` of the noise bench and "
                      f"the conversion gain row ``{GAIN_ROW}`` of the channel bench. The report's table names "
                      f"their netlists {', '.join(netlists)}; a cell that the configuration gives a layout is "
                      "simulated from its extraction there.")
            generated = f"Generated by ``make receiver-nf`` (``python3 -m {PROG}``). Edit the generator, not this file."
        table = estimate_table(figures, corner_temperatures(options.config))
        text = render(table, origin, generated)
    except DataError as error:
        print(f"{PROG}: error: {error}", file=sys.stderr)
        return 1

    Path(options.out).write_text(text)
    for corner, _, nf, _, _, estimate in table:
        print(f"{corner}: lnta_nf_db = {nf:.4f}, receiver_nf_db = {estimate:.4f} (estimate)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
