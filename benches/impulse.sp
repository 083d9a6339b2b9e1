rio-sinc sinc^2 coefficients referred to dec: multitone input, fit of the I output against the I cells

.include spice/bias.spice
.include spice/lnta.spice
.include spice/sampler.spice
.include spice/sinc_drivers.spice
.include spice/sinc_core.spice
.include spice/out_buffer.spice
.include spice/rio_sinc.spice
.include benches/rf_match.inc
.include benches/start_at_vcm.inc
.include benches/sequencer_rtl.inc

.param fc=433.92e6
.param tlo={1/fc}
* eight tones of -40 dBm each (6.325 mV peak of emf), spread over both sides of Fc,
* so that every eight consecutive samples at dec are independent
.param emf=6.3246e-3

vsupply supply 0 {vdd}
rsupply supply vdd 1

* differential 50 ohm source, eight tones in series
vtone0p emf_p tp0 dc 0 sin(0 {emf/2} 437.31e6)
vtone0n emf_n tn0 dc 0 sin(0 {-emf/2} 437.31e6)
vtone1p tp0 tp1 dc 0 sin(0 {emf/2} 491.55e6)
vtone1n tn0 tn1 dc 0 sin(0 {-emf/2} 491.55e6)
vtone2p tp1 tp2 dc 0 sin(0 {emf/2} 335.61e6)
vtone2n tn1 tn2 dc 0 sin(0 {-emf/2} 335.61e6)
vtone3p tp2 tp3 dc 0 sin(0 {emf/2} 583.08e6)
vtone3n tn2 tn3 dc 0 sin(0 {-emf/2} 583.08e6)
vtone4p tp3 tp4 dc 0 sin(0 {emf/2} 233.91e6)
vtone4n tn3 tn4 dc 0 sin(0 {-emf/2} 233.91e6)
vtone5p tp4 tp5 dc 0 sin(0 {emf/2} 657.66e6)
vtone5n tn4 tn5 dc 0 sin(0 {-emf/2} 657.66e6)
vtone6p tp5 tp6 dc 0 sin(0 {emf/2} 735.63e6)
vtone6n tn5 tn6 dc 0 sin(0 {-emf/2} 735.63e6)
vtone7p tp6 0 dc 0 sin(0 {emf/2} 101.70e6)
vtone7n tn6 0 dc 0 sin(0 {-emf/2} 101.70e6)
rsrc_p emf_p src_p 25
rsrc_n emf_n src_n 25
xmatch src_p src_n rf_p rf_n deg_p deg_n 0 rf_match

* quadrature 25% LO through 50 ohm, 30 ps edges
vlo1 lo1 0 pulse(0 {vdd} 0 30p 30p {tlo/4-30p} {tlo})
vlo2 lo2 0 pulse(0 {vdd} {tlo/4} 30p 30p {tlo/4-30p} {tlo})
vlo3 lo3 0 pulse(0 {vdd} {tlo/2} 30p 30p {tlo/4-30p} {tlo})
vlo4 lo4 0 pulse(0 {vdd} {3*tlo/4} 30p 30p {tlo/4-30p} {tlo})
rlo1 lo1 lo_ip 50
rlo2 lo2 lo_qp 50
rlo3 lo3 lo_in 50
rlo4 lo4 lo_qn 50

* reset released at 5 ns, away from any clk2 edge
vrst rst 0 pwl(0 0 5.3n 0 5.33n {vdd})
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

* ngspice cuts trtol to 1 wherever XSPICE devices are present, which doubles the time points;
* the bridges' edges are breakpoints already, so the analog default is kept
.option xtrtol=7

* no step cap and reltol 2e-3, as in the channel run
.option reltol=2e-3

.control
save v(xdut.xsamp.g_ip) v(xdut.xsamp.g_in) v(xdut.xsamp.decp) v(xdut.xsamp.decn) v(xdut.filt_ip) v(xdut.filt_in)
save v(xdut.phi0) v(xdut.phi1) v(xdut.phi2) v(xdut.phi3) v(xdut.phi4) v(xdut.phi5) v(xdut.phi6) v(xdut.phi7) v(xdut.phi8) v(xdut.phi9) v(xdut.phi10) v(xdut.phi11)
save v(xdut.xsinci.xbank0_xc0_ap) v(xdut.xsinci.xbank0_xc0_an) v(xdut.xsinci.xbank0_xc1_ap) v(xdut.xsinci.xbank0_xc1_an) v(xdut.xsinci.xbank0_xc2_ap) v(xdut.xsinci.xbank0_xc2_an) v(xdut.xsinci.xbank0_xc3_ap) v(xdut.xsinci.xbank0_xc3_an) v(xdut.xsinci.xbank1_xc0_ap) v(xdut.xsinci.xbank1_xc0_an) v(xdut.xsinci.xbank1_xc1_ap) v(xdut.xsinci.xbank1_xc1_an) v(xdut.xsinci.xbank1_xc2_ap) v(xdut.xsinci.xbank1_xc2_an) v(xdut.xsinci.xbank1_xc3_ap) v(xdut.xsinci.xbank1_xc3_an) v(xdut.xsinci.xbank2_xc0_ap) v(xdut.xsinci.xbank2_xc0_an) v(xdut.xsinci.xbank2_xc1_ap) v(xdut.xsinci.xbank2_xc1_an) v(xdut.xsinci.xbank2_xc2_ap) v(xdut.xsinci.xbank2_xc2_an) v(xdut.xsinci.xbank2_xc3_ap) v(xdut.xsinci.xbank2_xc3_an)
tran 10p 240n 0 1n
rusage all
let lo_pos = v(xdut.xsamp.g_ip)
let lo_neg = v(xdut.xsamp.g_in)
let dec_p = v(xdut.xsamp.decp)
let dec_n = v(xdut.xsamp.decn)
let filt_p = v(xdut.filt_ip)
let filt_n = v(xdut.filt_in)
let sel0 = v(xdut.phi0)
let cell0_p = v(xdut.xsinci.xbank0_xc0_ap)
let cell0_n = v(xdut.xsinci.xbank0_xc0_an)
let sel1 = v(xdut.phi1)
let cell1_p = v(xdut.xsinci.xbank0_xc1_ap)
let cell1_n = v(xdut.xsinci.xbank0_xc1_an)
let sel2 = v(xdut.phi2)
let cell2_p = v(xdut.xsinci.xbank0_xc2_ap)
let cell2_n = v(xdut.xsinci.xbank0_xc2_an)
let sel3 = v(xdut.phi3)
let cell3_p = v(xdut.xsinci.xbank0_xc3_ap)
let cell3_n = v(xdut.xsinci.xbank0_xc3_an)
let sel4 = v(xdut.phi4)
let cell4_p = v(xdut.xsinci.xbank1_xc0_ap)
let cell4_n = v(xdut.xsinci.xbank1_xc0_an)
let sel5 = v(xdut.phi5)
let cell5_p = v(xdut.xsinci.xbank1_xc1_ap)
let cell5_n = v(xdut.xsinci.xbank1_xc1_an)
let sel6 = v(xdut.phi6)
let cell6_p = v(xdut.xsinci.xbank1_xc2_ap)
let cell6_n = v(xdut.xsinci.xbank1_xc2_an)
let sel7 = v(xdut.phi7)
let cell7_p = v(xdut.xsinci.xbank1_xc3_ap)
let cell7_n = v(xdut.xsinci.xbank1_xc3_an)
let sel8 = v(xdut.phi8)
let cell8_p = v(xdut.xsinci.xbank2_xc0_ap)
let cell8_n = v(xdut.xsinci.xbank2_xc0_an)
let sel9 = v(xdut.phi9)
let cell9_p = v(xdut.xsinci.xbank2_xc1_ap)
let cell9_n = v(xdut.xsinci.xbank2_xc1_an)
let sel10 = v(xdut.phi10)
let cell10_p = v(xdut.xsinci.xbank2_xc2_ap)
let cell10_n = v(xdut.xsinci.xbank2_xc2_an)
let sel11 = v(xdut.phi11)
let cell11_p = v(xdut.xsinci.xbank2_xc3_ap)
let cell11_n = v(xdut.xsinci.xbank2_xc3_an)
set wr_singlescale
set wr_vecnames
wrdata impulse.txt lo_pos lo_neg dec_p dec_n filt_p filt_n sel0 cell0_p cell0_n sel1 cell1_p cell1_n sel2 cell2_p cell2_n sel3 cell3_p cell3_n sel4 cell4_p cell4_n sel5 cell5_p cell5_n sel6 cell6_p cell6_n sel7 cell7_p cell7_n sel8 cell8_p cell8_n sel9 cell9_p cell9_n sel10 cell10_p cell10_n sel11 cell11_p cell11_n
.endc

.end
