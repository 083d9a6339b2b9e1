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
SystemVerilog makes the integrate, read and reset phases from the LO, and is
placed and routed by the kit's stock OpenROAD flow. A real-number
SystemVerilog model of the channel takes its parameters from block
simulations at each corner.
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

All figures are from the sign-off run of `.ci/run` (`signoff run` of
`signoff/sinc_core.toml` and of `signoff/rio_sinc.toml`, both with the verdict
SIGNOFF PASS), bench by bench as named. The channel, settle and power benches
simulate the extracted sinc² bank (capacitance only) in both paths, with the
other blocks from the schematic, and the channel and settle benches clock the
sequencer RTL with the routed sequencer's delays of their Liberty corner. The
LNTA benches are schematic; the bank rows are from the extracted bank alone;
the model rows from the real-number model with its block simulations at each
corner; the flow rows from the routed sequencer. Corners: typical (tt,
1.20 V, 27 C), slow_cold and slow_hot (ss with the high resistor and
capacitor corners, 1.08 V, -40 and 125 C), fast_cold and fast_hot (ff with the
low ones, 1.32 V). The figure given is the worst over the corners that the row
names. Every corner's value is in the datasheet (`doc/datasheet.rst`).

| Row | Bench | Limit | Worst (where) | Range over corners | Status |
|---|---|---|---|---|---|
| Conversion gain, typical (function_typical) | channel | at least 14 dB | 21.21 dB | | met |
| Conversion gain | channel | at least 14 dB | 19.39 dB (slow_hot) | 19.39 to 22.07 dB | met |
| Gain spread over corners | channel | at most 4 dB | 2.68 dB | | met |
| Alias rejection | channel | at least 40 dB | 64.75 dB (slow_cold) | 64.75 to 80.15 dB | met |
| Alias rejection, 4 mismatch samples | channel | at least 40 dB | 63.82 dB | 63.82 to 68.94 dB | met |
| Model agreement on conversion gain | channel | at most 1 dB | 0.29 dB (fast_cold) | 0.03 to 0.29 dB | met |
| Alias rejection, model Monte Carlo worst of 1000 | model | at least 40 dB (stretch 50 dB) | 79.33 dB (fast_hot) | 79.33 to 80.76 dB | met |
| Model conversion gain | model | at least 14 dB | 19.32 dB (slow_hot) | 19.32 to 21.79 dB | met |
| Worst alias 0 to 2 GHz, model sweep | model | at least 40 dB | 67.60 dB (fast_hot) | 67.60 to 71.75 dB | met |
| Bank alias rejection, extracted bank | bank | at least 40 dB | 54.79 dB (fast_hot) | 54.79 to 58.88 dB | met |
| Bank model agreement | bank | at most 2 dB | 1.83 dB (slow_cold) | 0.25 to 1.83 dB | met |
| Bank rejection computed from the extracted wiring | wiring | at least 52 dB | 54.44 dB (fast corners) | 54.44 to 55.16 dB | met |
| Group centroid offset, drawn bank | centroid | at most 0.5 um | 2.1e-14 um | | met |
| I/Q gain difference | channel | at most 1 dB | 0.024 dB (slow_hot) | | met |
| Wanted sideband over image, I + jQ | channel | at least 20 dB | 41.7 dB (slow_cold) | | met |
| Buffer current-source margin | channel | at least 0.1 V | 0.176 V (slow_cold) | 0.176 to 0.468 V | met |
| LNTA output common mode against vdd/2 | lnta_terms | within 50 mV | +25 mV (fast_hot) | -21 to +25 mV | met |
| Charge-sharing residue | settle | at most 1% at slow_cold | 0.15% | | met |
| LNTA noise figure with the match | noise | at most 5 dB | 4.51 dB (slow_hot) | 2.81 to 4.51 dB | met |
| S11, 425 to 443 MHz, typical | match | at most -10 dB | -14.95 dB | | met |
| S11, 425 to 443 MHz | match | at most -7 dB | -7.87 dB (fast_hot) | -14.95 to -7.87 dB | met |
| LNTA IIP3 (stretch) | iip3 | at least -20 dBm | -13.1 dBm (typical) | | met |
| Supply power, sequencer included | power | at most 16 mW | 7.62 mW (typical) | | met |
| Select pulses missing or extra, selects overlapping | power | none | none (typical) | | met |
| CMFB loop phase margin | stability | at least 45 deg | 65.1 deg (fast_cold) | 65.1 to 78.3 deg | met |
| Bias start-up from the stuck state | startup | at most 5 us | 0.029 us (fast_hot) | 0.008 to 0.029 us | met |
| Sequencer bench failures, unknown outputs | logic | 0, 0 | 0, 0 | | met |
| Routed setup slack at 867.84 MHz, 5% derate | flow | at least 0 ns | 0.000 ns (slow, the load latch borrows) | 0.205 ns at fast | met |
| Routed hold slack, 5% derate | flow | at least 0 ns | 0.090 ns (slow) | 0.101 ns at fast | met |
| Route violations | flow | none | none | | met |
| Break-before-make, each sampling node | flow | at least 0 ns | 0.273 ns (i0, slow) | 0.273 to 0.394 ns | met |

The receiver noise figure, the LNTA's with the kT/C of the sinc² cells and
output hold added, is an estimate of 5.0 dB at typical and 4.0 to 6.7 dB over
the corners (`doc/receiver_nf.rst`). The wake-up time after power-on is
not stated: the LNTA's gate bias charges the match's dc-block capacitors with
a 5 us time constant, and the LNTA is still off 3.4 us after power-on
(`doc/datasheet.rst`). The sinc²
coefficients referred to dec, fitted from the multitone run of `make impulse`
at typical, are in `doc/impulse_response.rst`.

## Use

Two commands do all the set-up and checking on a machine with the tools
below, and install the Python packages that the measurements import. The
first runs the whole channel at the typical corner (4 minutes on an AMD EPYC,
about 13 on a 2.0 GHz Intel Xeon) and writes its output spectrum to
`doc/channel_spectrum.png`. The second runs the tests and the whole sign-off
(11 to 13 minutes on 8 cores of the AMD EPYC, about 30 on the Intel Xeon,
`doc/runtime.rst`).

```
make channel
make test
```

`make test` builds the RTL views and the drawn bank, runs the measurement
tests (pytest) and then `signoff run signoff/sinc_core.toml` and
`signoff run signoff/rio_sinc.toml` side by side, printing each when it ends,
and last prints `signoff/pending`.
The flow bench runs the OpenROAD flow on the sequencer itself (`make flow`),
beside the other benches. Longer sweeps are make targets whose results are
committed: `make crossed` (block benches at crossings outside the locked
corners, `doc/crossed_corners.rst`), `make compression` (gain against input
level, `doc/compression.rst`), `make skew` (settle runs with lo_qp 100 ps
early and late), `make impulse` (`doc/impulse_response.rst`) and `make model`
(the model's 0 to 2 GHz sweep and Monte Carlo histogram at typical,
`doc/model_sweep.rst`). `make receiver-nf` and `make datasheet` write the
receiver noise-figure estimate and the datasheet's per-corner table from the
last sign-off run (`doc/receiver_nf.rst`, `doc/corner_table.rst`). `.ci/run`
installs what the project uses from Debian and PyPI and calls `make test`.

## Tools

The project needs `signoff`, the sign-off command of this design flow, with
ngspice 45 (XSPICE d_cosim), Icarus Verilog, Yosys, OpenROAD with
OpenROAD-flow-scripts under `$FLOW_HOME`, Magic, KLayout, Netgen, the IHP
SG13G2 kit under `$PDK_ROOT`, GNU make and Python 3 with numpy, scipy,
matplotlib and pytest.
signoff judges every bench at the five corners against the locked limits in
`signoff/rio_sinc.limits.toml` and `signoff/sinc_core.limits.toml`. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
on `signoff/pending`, the list of what is not met yet.

## Contents

| Path | Contents |
|---|---|
| `spice/` | one SPICE subcircuit a block: `lnta`, `bias`, `sampler`, `sinc_core`, `sinc_drivers`, `out_buffer`, and the top level `rio_sinc` |
| `rtl/` | the sequencer, its self-checking testbench, the d_cosim wrapper and the synthesis script |
| `flow/` | the OpenROAD flow of the sequencer: `config.mk`, the constraints, its hooks and the routed timing script |
| `model/` | the real-number SystemVerilog model of the channel |
| `benches/` | ngspice testbenches: channel, settle, match, noise, iip3, stability, startup, lnta_terms, power, clock, impulse, bank, bank_taps, buffer; the sequencer's wrapper with its routed delays (generated by the flow bench); the start-up switches of the floating nodes and their generator; the crossings outside the locked corners |
| `measure/` | the measurements the benches' post scripts print (FFT, S11, noise figure, phase margin, start-up, IIP3, settling, bank FFT, taps, wiring, unit centroids, routed timing), the model's block simulations and runner, the receiver noise-figure estimate, the datasheet's corner table, and the sweeps of `make crossed` and `make compression` |
| `layout/` | the Magic script that draws the I-path `sinc_core` bank, and its picture |
| `signoff/` | the sign-off configurations (`rio_sinc.toml` for the channel, `sinc_core.toml` for the drawn bank), their locked limits and the pending list |
| `tests/` | tests of the measurements, test inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | the design review, the datasheet, the model, layout, impulse and run-time documents, and notes on design failures |
