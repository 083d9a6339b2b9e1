# rio-sinc

rio-sinc is a charge-domain RF sampling front end for a 433.92 MHz ISM
receiver in IHP SG13G2. It turns the antenna signal into I and Q samples at
216.96 MS/s through a second-order sinc anti-alias filter, from one 1.2 V
supply (1.08 to 1.32 V) over -40 to 125 C with no trim.

A transconductance LNA (LNTA) drives its output current through coupling
capacitors onto a rotating history capacitor and, one LO quarter at a time,
into capacitor cells of the I and Q paths. A passive charge-division FIR
decimates each path by 4 with the coefficients +1 -2 +3 -4 +3 -2 +1 0,
built from 100 fF cap_cmim units in three interleaved banks, and
source followers buffer the held outputs. A token-ring sequencer in
SystemVerilog makes the integrate, read and reset phases from the LO.
The technique follows Latiri, *Architecture and design of a reconfigurable RF
sampling receiver*, sections 4.4 to 4.6 and 5.3 to 5.6.

```
 50 ohm   off-chip match        on chip
 ──[L, C, Q 15]──> rf_p/rf_n ─> LNTA ─> Cdec ─> dec ─┬─ I+ pair, straight ─> node i0 ─> cells 0, 2 ─┐
              deg_p/deg_n <─(Ls)─┘  ^                ├─ I- pair, crossed ──> node i1 ─> cells 1, 3 ─┴─ sinc² I ─> buffers ─> out_ip/out_in
                                    |                │    history capacitor I behind both pairs
                                    |                └─ the same for Q on Q+ and Q- ─────────────────── sinc² Q ─> buffers ─> out_qp/out_qn
                 bias (constant gm on rppd, start-up, vcm)                                             ^
                 lo_ip lo_qp lo_in lo_qn ─> LO drivers ─> switches;  clk2, lo_half ─> sequencer ─> 2 x 21 phases
```

## Results

All figures are from the schematic (no layout is extracted yet), from the
sign-off run of `.ci/run` (`signoff run signoff/rio_sinc.toml`, verdict
SIGNOFF OPEN), bench by bench as named. Corners:
typical (tt, 1.20 V, 27 C), slow_cold and slow_hot (ss with the high resistor
and capacitor corners, 1.08 V, -40 and 125 C), fast_cold and fast_hot (ff with
the low ones, 1.32 V). The figure given is the worst over the corners that the
row names; a row marked open stands on `signoff/pending`.

| Row | Bench | Limit | Worst (where) | Range over corners | Status |
|---|---|---|---|---|---|
| Conversion gain, typical (function_typical) | channel | at least 14 dB | 24.50 dB | | met |
| Conversion gain | channel | at least 14 dB | 17.68 dB (slow_hot) | 17.68 to 26.16 dB | met |
| Gain spread over corners | channel | at most 4 dB | 8.47 dB | | open |
| Alias rejection | channel | at least 40 dB | 55.19 dB (slow_cold) | 55.19 to 71.98 dB | met |
| Alias rejection, 4 mismatch samples | channel | at least 40 dB | 63.03 dB | 63.03 to 64.69 dB | met |
| I/Q gain difference | channel | at most 1 dB | 0.14 dB (slow_hot) | | met |
| Wanted sideband over image, I + jQ | channel | at least 20 dB | 39.9 dB (slow_hot) | | met |
| Buffer current-source margin | channel | at least 0.1 V | 0.155 V (slow_hot) | 0.155 to 0.374 V | met |
| Charge-sharing residue | settle | at most 1% at slow_cold | 0.67% | | met |
| LNTA noise figure with the match | noise | at most 5 dB | 5.17 dB (slow_hot) | 2.99 to 5.17 dB | open |
| S11, 425 to 443 MHz, typical | match | at most -10 dB | -17.05 dB | | met |
| S11, 425 to 443 MHz | match | at most -7 dB | -8.50 dB (slow_cold) | -17.05 to -8.50 dB | met |
| LNTA IIP3 (stretch) | iip3 | at least -20 dBm | -15.3 dBm (typical) | | met |
| Supply power, sequencer included | power | at most 16 mW | 6.13 mW (typical) | | met |
| Select overlap on a node | power | none | none (typical) | | met |
| CMFB loop phase margin | stability | at least 45 deg | 64.6 deg (fast_cold) | 64.6 to 115 deg | met |
| Bias start-up after a 1 us ramp | startup | at most 5 us | 0.96 us (slow_cold) | 0.94 to 0.96 us | met |
| Sequencer bench failures, unknown outputs | logic | 0, 0 | 0, 0 | | met |
| Model agreement, model Monte Carlo | model | at most 1 dB, at least 40 dB | not built | | open |
| Routed slack and route violations | flow | no negative slack, no violation | not built | | open |

The sinc² coefficients referred to dec, fitted from the multitone run of
`make impulse` at typical, are +1.05 -1.97 +2.96 -3.94 +2.94 -2.10 +0.92
-0.11 against +1 -2 +3 -4 +3 -2 +1 0 (`doc/impulse_response.rst`).

## Use

Two commands do all the set-up and checking on a machine with the tools
below, and install the Python packages that the measurements import. The
first runs the whole channel at the typical corner (about 20 minutes) and
writes its output spectrum to `doc/channel_spectrum.png`; the second runs the
tests and the whole sign-off (about 45 minutes on 8 cores).

```
make channel
make test
```

`make test` runs the measurement tests (pytest) and then
`signoff run signoff/rio_sinc.toml`. `.ci/run` installs what the project uses
from Debian and PyPI and calls `make test`.

## Tools

The project needs `signoff`, the sign-off command of this design flow, with
ngspice 45 (XSPICE d_cosim), Icarus Verilog, Yosys, the IHP SG13G2 kit under
`$PDK_ROOT`, GNU make and Python 3 with numpy, scipy, matplotlib and pytest.
signoff judges every bench at the five corners against the locked limits in
`signoff/rio_sinc.limits.toml`. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
on `signoff/pending`, the list of what is not met yet.

## Contents

| Path | Contents |
|---|---|
| `spice/` | one SPICE subcircuit a block: `lnta`, `bias`, `sampler`, `sinc_core`, `sinc_drivers`, `out_buffer`, and the top level `rio_sinc` |
| `rtl/` | the sequencer, its self-checking testbench, the d_cosim wrapper and the synthesis script |
| `benches/` | ngspice testbenches: channel, settle, match, noise, iip3, stability, startup, power |
| `measure/` | the measurements the benches' post scripts print (FFT, S11, noise figure, phase margin, start-up, IIP3, settling) |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | tests of the measurements, test inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | the design review, the datasheet and notes on design failures |
