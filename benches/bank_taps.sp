rio-sinc I-path sinc2 bank alone: one held sample at a time, for the taps referred to the sampling node

.include spice/sinc_drivers.spice
.include spice/sinc_core.spice
.include benches/sequencer_rtl.inc

.param fc=433.92e6
.param tlo={1/fc}
.param amp=0.1

vsupply supply 0 {vdd}
rsupply supply vdd 1
vref ref 0 {vdd/4}
rref ref vcm 1

* clock, slot marker and reset as in the bank bench
vclk clk 0 pulse(0 {vdd} 0 30p 30p {tlo/4-30p} {tlo/2})
vhalf half 0 pulse(0 {vdd} 0 30p 30p {tlo/2-30p} {tlo})
rclk clk clk2 50
rhalf half lo_half 50
vrst rst 0 pwl(0 0 5.3n 0 5.33n {vdd})
rrst rst rst_n 50

xseq vdd 0 clk2 rst_n lo_half
+ seq0 seq1 seq2 seq3 seq4 seq5 seq6 seq7 seq8 seq9 seq10
+ seq11 seq12 seq13 seq14 seq15 seq16 seq17 seq18 seq19 seq20
+ unused0 unused1 unused2 unused3 unused4 unused5 unused6 unused7 unused8 unused9 unused10
+ unused11 unused12 unused13 unused14 unused15 unused16 unused17 unused18 unused19 unused20 sequencer_rtl

xdrv vdd 0
+ seq0 seq1 seq2 seq3 seq4 seq5 seq6 seq7 seq8 seq9 seq10
+ seq11 seq12 seq13 seq14 seq15 seq16 seq17 seq18 seq19 seq20
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10
+ ph11 ph12 ph13 ph14 ph15 ph16 ph17 ph18 ph19 ph20 sinc_drivers

* with the reset above, ring slot 0 falls in clk2 period 10, counting from 0; hop h holds bank h mod 3.
* Each sample is held from its window's opening until 300 ps after its select's routed clearing
* delay past the window's close, so its select is off before the node returns to zero, and the
* next select on the node, set a slot after the close, never sees it. Every other window is zero,
* and n1 is driven straight, so the taps are referred to the node.
.param hold_time={tlo/4 + seq_i_select_fall_delay + 300p}
.func edge(t) {min(1, max(0, t/30p))}
.func held(t, start) {edge(t-start) - edge(t-start-hold_time)}
.func opening(hop, cell) {(10 + 4*hop + cell)*tlo/2}
.func drive0(t) {held(t, opening(4, 0)) + held(t, opening(9, 0)) + held(t, opening(14, 0))
+ + held(t, opening(34, 2)) + held(t, opening(39, 2)) + held(t, opening(44, 2))}
.func drive1(t) {held(t, opening(19, 1)) + held(t, opening(24, 1)) + held(t, opening(29, 1))
+ + held(t, opening(49, 3)) + held(t, opening(54, 3)) + held(t, opening(59, 3))}
bs0p s0p 0 v={vdd/4 + amp*drive0(time)/2}
bs0n s0n 0 v={vdd/4 - amp*drive0(time)/2}
bs1p s1p 0 v={vdd/4 + amp*drive1(time)/2}
bs1n s1n 0 v={vdd/4 - amp*drive1(time)/2}

xr0p s0p n0p 0 rppd w=1u l=1u
xr0n s0n n0n 0 rppd w=1u l=1u
xr1p s1p n1p 0 rppd w=1u l=1u
xr1n s1n n1n 0 rppd w=1u l=1u

xdut 0 vcm n0p n0n n1p n1n outp outn
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10
+ ph11 ph12 ph13 ph14 ph15 ph16 ph17 ph18 ph19 ph20 sinc_core

.option xtrtol=7 klu

.control
* to the output of hop 63, taken 150 ps before the end of its slot 3; the drive is saved
* at the sources, since each fresh cell pulls the sampling node down for a while
save v(outp) v(outn) v(s0p) v(s0n) v(s1p) v(s1n) v(ph0)
tran 50p 306.5n
set wr_singlescale
set wr_vecnames
let out = v(outp) - v(outn)
let in0 = v(s0p) - v(s0n)
let in1 = v(s1p) - v(s1n)
let ph0 = v(ph0)
wrdata bank_taps.txt out in0 in1 ph0
.endc

.end
