rio-sinc charge-sharing residue: quiet input, bank 0 of the I path charged to 0.1 V differential

.include spice/bias.spice
.include spice/lnta.spice
.include spice/sampler.spice
.include spice/sinc_drivers.spice
.include spice/sinc_core.spice
.include spice/out_buffer.spice
.include spice/rio_sinc.spice
.include benches/rf_match.inc
.include benches/start_at_vcm_settle.inc
.include benches/sequencer_rtl.inc

.param fc=433.92e6
.param tlo={1/fc}
* delay of lo_qp alone, for the slot marker's skew runs
.param lo_qp_skew=0

vsupply supply 0 {vdd}
rsupply supply vdd 1

* quiet 50 ohm source
rsrc_p src_p 0 25
rsrc_n src_n 0 25
xmatch src_p src_n rf_p rf_n deg_p deg_n 0 rf_match

* quadrature 25% LO through 50 ohm, 30 ps edges
vlo1 lo1 0 pulse(0 {vdd} 0 30p 30p {tlo/4-30p} {tlo})
vlo2 lo2 0 pulse(0 {vdd} {tlo/4+lo_qp_skew} 30p 30p {tlo/4-30p} {tlo})
vlo3 lo3 0 pulse(0 {vdd} {tlo/2} 30p 30p {tlo/4-30p} {tlo})
vlo4 lo4 0 pulse(0 {vdd} {3*tlo/4} 30p 30p {tlo/4-30p} {tlo})
rlo1 lo1 lo_ip 50
rlo2 lo2 lo_qp 50
rlo3 lo3 lo_in 50
rlo4 lo4 lo_qn 50

* reset released early, so the history charge is still large when the cells start
vrst rst 0 pwl(0 0 1.9n 0 1.93n {vdd})
rrst rst rst_n 50

xseq vdd 0 clk2 rst_n lo_half
+ seq_i0 seq_i1 seq_i2 seq_i3 seq_i4 seq_i5 seq_i6 seq_i7 seq_i8 seq_i9 seq_i10
+ seq_i11 seq_i12 seq_i13 seq_i14 seq_i15 seq_i16 seq_i17 seq_i18 seq_i19 seq_i20
+ seq_q0 seq_q1 seq_q2 seq_q3 seq_q4 seq_q5 seq_q6 seq_q7 seq_q8 seq_q9 seq_q10
+ seq_q11 seq_q12 seq_q13 seq_q14 seq_q15 seq_q16 seq_q17 seq_q18 seq_q19 seq_q20 sequencer_rtl

xdut vdd 0 rf_p rf_n deg_p deg_n lo_ip lo_qp lo_in lo_qn clk2 lo_half
+ seq_i0 seq_i1 seq_i2 seq_i3 seq_i4 seq_i5 seq_i6 seq_i7 seq_i8 seq_i9 seq_i10
+ seq_i11 seq_i12 seq_i13 seq_i14 seq_i15 seq_i16 seq_i17 seq_i18 seq_i19 seq_i20
+ seq_q0 seq_q1 seq_q2 seq_q3 seq_q4 seq_q5 seq_q6 seq_q7 seq_q8 seq_q9 seq_q10
+ seq_q11 seq_q12 seq_q13 seq_q14 seq_q15 seq_q16 seq_q17 seq_q18 seq_q19 seq_q20
+ out_ip out_in out_qp out_qn rio_sinc

* ADC sampling capacitors, 0.3 pF
xadc1 out_ip 0 cap_cmim w=14.1u l=14.1u
xadc2 out_in 0 cap_cmim w=14.1u l=14.1u
xadc3 out_qp 0 cap_cmim w=14.1u l=14.1u
xadc4 out_qn 0 cap_cmim w=14.1u l=14.1u

* bank 0 integrates first after reset and is not reset before it, so its cells keep this charge
* until each shares it with the history capacitor in its own window. Ideal switches charge them in
* the operating point and open at 1.5 ns, before reset is released; a top-level element reaches the
* extracted bank's nodes by their flat names. (The charge then does not hang on an .ic that the
* operating point has to hold.)
vcharge_p charge_p 0 {vdd/4+0.05}
vcharge_n charge_n 0 {vdd/4-0.05}
vcharge charge 0 pwl(0 1 1.5n 1 1.53n 0)
.model charge_switch sw(vt=0.5 ron=10 roff=1e15)
scharge_0ap xdut.xsinci.xbank0_xc0_ap charge_p charge 0 charge_switch
scharge_0an xdut.xsinci.xbank0_xc0_an charge_n charge 0 charge_switch
scharge_0bp xdut.xsinci.xbank0_xc0_bp charge_p charge 0 charge_switch
scharge_0bn xdut.xsinci.xbank0_xc0_bn charge_n charge 0 charge_switch
scharge_1ap xdut.xsinci.xbank0_xc1_ap charge_p charge 0 charge_switch
scharge_1an xdut.xsinci.xbank0_xc1_an charge_n charge 0 charge_switch
scharge_1bp xdut.xsinci.xbank0_xc1_bp charge_p charge 0 charge_switch
scharge_1bn xdut.xsinci.xbank0_xc1_bn charge_n charge 0 charge_switch
scharge_2ap xdut.xsinci.xbank0_xc2_ap charge_p charge 0 charge_switch
scharge_2an xdut.xsinci.xbank0_xc2_an charge_n charge 0 charge_switch
scharge_2bp xdut.xsinci.xbank0_xc2_bp charge_p charge 0 charge_switch
scharge_2bn xdut.xsinci.xbank0_xc2_bn charge_n charge 0 charge_switch
scharge_3ap xdut.xsinci.xbank0_xc3_ap charge_p charge 0 charge_switch
scharge_3an xdut.xsinci.xbank0_xc3_an charge_n charge 0 charge_switch

* a residue of 1% of a 0.1 V step is 1 mV: a tighter tolerance than the channel run
.option reltol=1e-4

* ngspice cuts trtol to 1 wherever XSPICE devices are present, which doubles the time points;
* the bridges' edges are breakpoints already, so the analog default is kept
.option xtrtol=7

.control
* the reset release takes up to seven clk2 cycles, and stage 0 then waits for an I+ slot, so bank 0's
* fourth window can end near 13 ns
save v(xdut.xsamp.g_ip) v(xdut.xsamp.g_in) v(xdut.xsamp.hip) v(xdut.xsamp.hin)
save v(xdut.phi0) v(xdut.phi1) v(xdut.phi2) v(xdut.phi3)
save v(xdut.xsinci.xbank0_xc0_ap) v(xdut.xsinci.xbank0_xc0_an) v(xdut.xsinci.xbank0_xc1_ap) v(xdut.xsinci.xbank0_xc1_an)
save v(xdut.xsinci.xbank0_xc2_ap) v(xdut.xsinci.xbank0_xc2_an) v(xdut.xsinci.xbank0_xc3_ap) v(xdut.xsinci.xbank0_xc3_an)
tran 5p 16n 0 5p
rusage all
let lo_pos = v(xdut.xsamp.g_ip)
let lo_neg = v(xdut.xsamp.g_in)
let hist_p = v(xdut.xsamp.hip)
let hist_n = v(xdut.xsamp.hin)
let sel0 = v(xdut.phi0)
let sel1 = v(xdut.phi1)
let sel2 = v(xdut.phi2)
let sel3 = v(xdut.phi3)
let cell0_p = v(xdut.xsinci.xbank0_xc0_ap)
let cell0_n = v(xdut.xsinci.xbank0_xc0_an)
let cell1_p = v(xdut.xsinci.xbank0_xc1_ap)
let cell1_n = v(xdut.xsinci.xbank0_xc1_an)
let cell2_p = v(xdut.xsinci.xbank0_xc2_ap)
let cell2_n = v(xdut.xsinci.xbank0_xc2_an)
let cell3_p = v(xdut.xsinci.xbank0_xc3_ap)
let cell3_n = v(xdut.xsinci.xbank0_xc3_an)
set wr_singlescale
set wr_vecnames
wrdata settle.txt lo_pos lo_neg hist_p hist_n sel0 sel1 sel2 sel3 cell0_p cell0_n cell1_p cell1_n cell2_p cell2_n cell3_p cell3_n
.endc

.end
