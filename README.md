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

RESULTS_TABLE

## Use

Two commands do all the set-up and checking on a machine with the tools
below. The first runs the whole channel at the typical corner and writes its
output spectrum to `doc/channel_spectrum.png`; the second runs the tests and
the sign-off.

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
