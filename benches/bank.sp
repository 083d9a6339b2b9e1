rio-sinc I-path sinc2 bank alone: discrete-time samples of the in-channel and alias tones, 32-sample FFT

.include spice/sinc_drivers.spice
.include spice/sinc_core.spice
.include benches/sequencer_rtl.inc

.param fc=433.92e6
.param tlo={1/fc}
.param f_wanted=447.48e6
.param f_alias=657.66e6
.param tone=0.05

vsupply supply 0 {vdd}
rsupply supply vdd 1
vref ref 0 {vdd/4}
rref ref vcm 1

* clk2 high in the I windows, lo_half high from lo_ip to lo_in, through 50 ohm with 30 ps edges
vclk clk 0 pulse(0 {vdd} 0 30p 30p {tlo/4-30p} {tlo/2})
vhalf half 0 pulse(0 {vdd} 0 30p 30p {tlo/2-30p} {tlo})
rclk clk clk2 50
rhalf half lo_half 50

* reset released at 5.3 ns, away from any clk2 edge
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

* each node holds the sample of its own LO window, taken at the window's middle, from the
* window's opening to the next one; i1 gets the I- samples crossed, so both nodes add at Fc
.func tones(t) {tone*(cos(2*pi*f_wanted*t) + cos(2*pi*f_alias*t))}
.func held(t, start) {tones((floor((t-start)/tlo)+0.125)*tlo+start)*min(1, (t-start-floor((t-start)/tlo)*tlo)/30p)
+ + tones((floor((t-start)/tlo)-0.875)*tlo+start)*(1-min(1, (t-start-floor((t-start)/tlo)*tlo)/30p))}
bs0p s0p 0 v={vdd/4 + held(time, 0)/2}
bs0n s0n 0 v={vdd/4 - held(time, 0)/2}
bs1p s1p 0 v={vdd/4 - held(time, tlo/2)/2}
bs1n s1n 0 v={vdd/4 + held(time, tlo/2)/2}

* sampling pair and history switch in series, about 300 ohm
xr0p s0p n0p 0 rppd w=1u l=1u
xr0n s0n n0n 0 rppd w=1u l=1u
xr1p s1p n1p 0 rppd w=1u l=1u
xr1n s1n n1n 0 rppd w=1u l=1u

xdut 0 vcm n0p n0n n1p n1n outp outn
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10
+ ph11 ph12 ph13 ph14 ph15 ph16 ph17 ph18 ph19 ph20 sinc_core

* ngspice cuts trtol to 1 wherever XSPICE devices are present; the bridges' edges are breakpoints already
* KLU is kept for the extracted bank's 2,300 wiring capacitors; it ran the per-half extraction about a fifth faster
.option xtrtol=7 klu

.control
* 80 LO periods less 150 ps: the record of 32 outputs, one a hop, ends at the end of a slot 3 or slot 1
save v(outp) v(outn) v(n0p) v(n0n) v(n1p) v(n1n)
tran 50p 184.2158n
set wr_singlescale
set wr_vecnames
let out = v(outp) - v(outn)
let in0 = v(n0p) - v(n0n)
let in1 = v(n1p) - v(n1n)
wrdata bank.txt out in0 in1
.endc

.end
