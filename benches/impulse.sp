rio-sinc sinc^2 coefficients referred to dec: multitone input, fit of the I output against the groups each read joins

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
save v(xdut.xsamp.g_ip) v(xdut.xsamp.g_in) v(xdut.xsamp.decp) v(xdut.xsamp.decn) v(xdut.filt_ip) v(xdut.filt_in) v(xdut.phi0) v(xdut.phi1)
save v(xdut.phi2) v(xdut.phi3) v(xdut.phi4) v(xdut.phi5) v(xdut.phi6) v(xdut.phi7) v(xdut.phi8) v(xdut.phi9)
save v(xdut.phi10) v(xdut.phi11) v(xdut.phi12) v(xdut.phi13) v(xdut.phi14) v(xdut.phi15) v(xdut.phi16) v(xdut.phi17)
save v(xdut.xsinci.xbank0_xc0_ap) v(xdut.xsinci.xbank0_xc0_an) v(xdut.xsinci.xbank0_xc0_bp) v(xdut.xsinci.xbank0_xc0_bn) v(xdut.xsinci.xbank0_xc1_ap) v(xdut.xsinci.xbank0_xc1_an) v(xdut.xsinci.xbank0_xc1_bp) v(xdut.xsinci.xbank0_xc1_bn)
save v(xdut.xsinci.xbank0_xc2_ap) v(xdut.xsinci.xbank0_xc2_an) v(xdut.xsinci.xbank0_xc2_bp) v(xdut.xsinci.xbank0_xc2_bn) v(xdut.xsinci.xbank0_xc3_ap) v(xdut.xsinci.xbank0_xc3_an) v(xdut.xsinci.xbank1_xc0_ap) v(xdut.xsinci.xbank1_xc0_an)
save v(xdut.xsinci.xbank1_xc0_bp) v(xdut.xsinci.xbank1_xc0_bn) v(xdut.xsinci.xbank1_xc1_ap) v(xdut.xsinci.xbank1_xc1_an) v(xdut.xsinci.xbank1_xc1_bp) v(xdut.xsinci.xbank1_xc1_bn) v(xdut.xsinci.xbank1_xc2_ap) v(xdut.xsinci.xbank1_xc2_an)
save v(xdut.xsinci.xbank1_xc2_bp) v(xdut.xsinci.xbank1_xc2_bn) v(xdut.xsinci.xbank1_xc3_ap) v(xdut.xsinci.xbank1_xc3_an) v(xdut.xsinci.xbank2_xc0_ap) v(xdut.xsinci.xbank2_xc0_an) v(xdut.xsinci.xbank2_xc0_bp) v(xdut.xsinci.xbank2_xc0_bn)
save v(xdut.xsinci.xbank2_xc1_ap) v(xdut.xsinci.xbank2_xc1_an) v(xdut.xsinci.xbank2_xc1_bp) v(xdut.xsinci.xbank2_xc1_bn) v(xdut.xsinci.xbank2_xc2_ap) v(xdut.xsinci.xbank2_xc2_an) v(xdut.xsinci.xbank2_xc2_bp) v(xdut.xsinci.xbank2_xc2_bn)
save v(xdut.xsinci.xbank2_xc3_ap) v(xdut.xsinci.xbank2_xc3_an)
tran 10p 300n 0 1n
rusage all
let lo_pos = v(xdut.xsamp.g_ip)
let lo_neg = v(xdut.xsamp.g_in)
let dec_p = v(xdut.xsamp.decp)
let dec_n = v(xdut.xsamp.decn)
let filt_p = v(xdut.filt_ip)
let filt_n = v(xdut.filt_in)
let sel0 = v(xdut.phi0)
let sel1 = v(xdut.phi1)
let sel2 = v(xdut.phi2)
let sel3 = v(xdut.phi3)
let sel4 = v(xdut.phi4)
let sel5 = v(xdut.phi5)
let sel6 = v(xdut.phi6)
let sel7 = v(xdut.phi7)
let sel8 = v(xdut.phi8)
let sel9 = v(xdut.phi9)
let sel10 = v(xdut.phi10)
let sel11 = v(xdut.phi11)
let rda0 = v(xdut.phi12)
let rda1 = v(xdut.phi13)
let rda2 = v(xdut.phi14)
let rdb0 = v(xdut.phi15)
let rdb1 = v(xdut.phi16)
let rdb2 = v(xdut.phi17)
let g00ap = v(xdut.xsinci.xbank0_xc0_ap)
let g00an = v(xdut.xsinci.xbank0_xc0_an)
let g00bp = v(xdut.xsinci.xbank0_xc0_bp)
let g00bn = v(xdut.xsinci.xbank0_xc0_bn)
let g01ap = v(xdut.xsinci.xbank0_xc1_ap)
let g01an = v(xdut.xsinci.xbank0_xc1_an)
let g01bp = v(xdut.xsinci.xbank0_xc1_bp)
let g01bn = v(xdut.xsinci.xbank0_xc1_bn)
let g02ap = v(xdut.xsinci.xbank0_xc2_ap)
let g02an = v(xdut.xsinci.xbank0_xc2_an)
let g02bp = v(xdut.xsinci.xbank0_xc2_bp)
let g02bn = v(xdut.xsinci.xbank0_xc2_bn)
let g03ap = v(xdut.xsinci.xbank0_xc3_ap)
let g03an = v(xdut.xsinci.xbank0_xc3_an)
let g10ap = v(xdut.xsinci.xbank1_xc0_ap)
let g10an = v(xdut.xsinci.xbank1_xc0_an)
let g10bp = v(xdut.xsinci.xbank1_xc0_bp)
let g10bn = v(xdut.xsinci.xbank1_xc0_bn)
let g11ap = v(xdut.xsinci.xbank1_xc1_ap)
let g11an = v(xdut.xsinci.xbank1_xc1_an)
let g11bp = v(xdut.xsinci.xbank1_xc1_bp)
let g11bn = v(xdut.xsinci.xbank1_xc1_bn)
let g12ap = v(xdut.xsinci.xbank1_xc2_ap)
let g12an = v(xdut.xsinci.xbank1_xc2_an)
let g12bp = v(xdut.xsinci.xbank1_xc2_bp)
let g12bn = v(xdut.xsinci.xbank1_xc2_bn)
let g13ap = v(xdut.xsinci.xbank1_xc3_ap)
let g13an = v(xdut.xsinci.xbank1_xc3_an)
let g20ap = v(xdut.xsinci.xbank2_xc0_ap)
let g20an = v(xdut.xsinci.xbank2_xc0_an)
let g20bp = v(xdut.xsinci.xbank2_xc0_bp)
let g20bn = v(xdut.xsinci.xbank2_xc0_bn)
let g21ap = v(xdut.xsinci.xbank2_xc1_ap)
let g21an = v(xdut.xsinci.xbank2_xc1_an)
let g21bp = v(xdut.xsinci.xbank2_xc1_bp)
let g21bn = v(xdut.xsinci.xbank2_xc1_bn)
let g22ap = v(xdut.xsinci.xbank2_xc2_ap)
let g22an = v(xdut.xsinci.xbank2_xc2_an)
let g22bp = v(xdut.xsinci.xbank2_xc2_bp)
let g22bn = v(xdut.xsinci.xbank2_xc2_bn)
let g23ap = v(xdut.xsinci.xbank2_xc3_ap)
let g23an = v(xdut.xsinci.xbank2_xc3_an)
set wr_singlescale
set wr_vecnames
wrdata impulse.txt lo_pos lo_neg dec_p dec_n filt_p filt_n sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 rda0 rda1 rda2 rdb0 rdb1 rdb2 g00ap g00an g00bp g00bn g01ap g01an g01bp g01bn g02ap g02an g02bp g02bn g03ap g03an g10ap g10an g10bp g10bn g11ap g11an g11bp g11bn g12ap g12an g12bp g12bn g13ap g13an g20ap g20an g20bp g20bn g21ap g21an g21bp g21bn g22ap g22an g22bp g22bn g23ap g23an
.endc

.end
