rio-sinc whole channel: two tones at -40 dBm (pin_dbm), sequencer RTL through d_cosim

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
* available power per tone from 50 ohm; -40 dBm is 6.325 mV peak of emf
.param pin_dbm=-40
.param pin_level={pin_dbm}
.param emf={sqrt(8*50*1e-3*pow(10, pin_level/10))}
.param f_wanted=437.31e6
.param f_alias=657.66e6

vsupply supply 0 {vdd}
rsupply supply vdd 1

* differential 50 ohm source, both tones
vtone1 emf_p mid_p dc 0 sin(0 {emf/2} {f_wanted})
vtone2 mid_p 0 dc 0 sin(0 {emf/2} {f_alias})
vtone3 emf_n mid_n dc 0 sin(0 {-emf/2} {f_wanted})
vtone4 mid_n 0 dc 0 sin(0 {-emf/2} {f_alias})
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

* The LO and phase edges set breakpoints and truncation error sets the step between them, so no
* step cap: a 10 ps cap doubled the time points. reltol 2e-3 saves a further quarter of the
* Newton iterations. Against the old settings at typical, gain moved 0.05 dB and rejection 0.6 dB.
.option reltol=2e-3

.control
* 150 LO periods less 150 ps: the record ends 150 ps before an I+ window opens, at the end of slot 3 or slot 1 of a hop;
* both lie after that hop's read, so every sample is a held output
save v(xdut.filt_ip) v(xdut.filt_in) v(xdut.filt_qp) v(xdut.filt_qn) v(out_ip) v(out_in) v(out_qp) v(out_qn) v(vdd)
save @n.xdut.xbufip.xsrc.nsg13_lv_pmos[vdss] @n.xdut.xbufin.xsrc.nsg13_lv_pmos[vdss]
save @n.xdut.xbufqp.xsrc.nsg13_lv_pmos[vdss] @n.xdut.xbufqn.xsrc.nsg13_lv_pmos[vdss]
tran 10p 345.53584n 0 1n
rusage all
let m_ip = v(vdd) - v(out_ip) - @n.xdut.xbufip.xsrc.nsg13_lv_pmos[vdss]
let m_in = v(vdd) - v(out_in) - @n.xdut.xbufin.xsrc.nsg13_lv_pmos[vdss]
let m_qp = v(vdd) - v(out_qp) - @n.xdut.xbufqp.xsrc.nsg13_lv_pmos[vdss]
let m_qn = v(vdd) - v(out_qn) - @n.xdut.xbufqn.xsrc.nsg13_lv_pmos[vdss]
meas tran margin_ip min m_ip from=50n to=345.5n
meas tran margin_in min m_in from=50n to=345.5n
meas tran margin_qp min m_qp from=50n to=345.5n
meas tran margin_qn min m_qn from=50n to=345.5n
let buffer_margin_v = min(min(margin_ip, margin_in), min(margin_qp, margin_qn))
echo "buffer_margin_v = $&buffer_margin_v"
set wr_singlescale
set wr_vecnames
let filt_ip = v(xdut.filt_ip)
let filt_in = v(xdut.filt_in)
let filt_qp = v(xdut.filt_qp)
let filt_qn = v(xdut.filt_qn)
wrdata channel.txt filt_ip filt_in filt_qp filt_qn
.endc

.end
