rio-sinc supply power: whole channel with the synthesised sequencer on standard-cell transistors

.include spice/bias.spice
.include spice/lnta.spice
.include spice/sampler.spice
.include spice/sinc_drivers.spice
.include spice/sinc_core.spice
.include spice/out_buffer.spice
.include spice/rio_sinc.spice
.include benches/rf_match.inc
.include benches/start_at_vcm.inc
.include build/rtl/sequencer_synth.spice

.param fc=433.92e6
.param tlo={1/fc}
* -40 dBm available from 50 ohm is 6.325 mV peak of emf per tone
.param emf=6.3246e-3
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

* reset released early, away from any clk2 edge, so the rings run well before the window opens
vrst rst 0 pwl(0 0 1.9n 0 1.93n {vdd})
rrst rst rst_n 50

xseq vdd 0 clk2 rst_n lo_half
+ seq_i0 seq_i1 seq_i2 seq_i3 seq_i4 seq_i5 seq_i6 seq_i7 seq_i8 seq_i9 seq_i10
+ seq_i11 seq_i12 seq_i13 seq_i14 seq_i15 seq_i16 seq_i17 seq_i18 seq_i19 seq_i20
+ seq_q0 seq_q1 seq_q2 seq_q3 seq_q4 seq_q5 seq_q6 seq_q7 seq_q8 seq_q9 seq_q10
+ seq_q11 seq_q12 seq_q13 seq_q14 seq_q15 seq_q16 seq_q17 seq_q18 seq_q19 seq_q20 sequencer_synth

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

* The LO and phase edges set breakpoints, and truncation error sets the step between them, so
* no maximum step is given. reltol 2e-3 as in the channel run.
.option reltol=2e-3
.option xtrtol=7

.control
save i(vsupply) v(supply)
save v(xdut.phi0) v(xdut.phi1) v(xdut.phi2) v(xdut.phi3) v(xdut.phi4) v(xdut.phi5) v(xdut.phi6) v(xdut.phi7) v(xdut.phi8) v(xdut.phi9) v(xdut.phi10) v(xdut.phi11) v(xdut.phi12) v(xdut.phi13) v(xdut.phi14) v(xdut.phi15) v(xdut.phi16) v(xdut.phi17) v(xdut.phi18) v(xdut.phi19) v(xdut.phi20)
save v(xdut.phq0) v(xdut.phq1) v(xdut.phq2) v(xdut.phq3) v(xdut.phq4) v(xdut.phq5) v(xdut.phq6) v(xdut.phq7) v(xdut.phq8) v(xdut.phq9) v(xdut.phq10) v(xdut.phq11) v(xdut.phq12) v(xdut.phq13) v(xdut.phq14) v(xdut.phq15) v(xdut.phq16) v(xdut.phq17) v(xdut.phq18) v(xdut.phq19) v(xdut.phq20)
tran 10p 36n 0 1n
rusage all

* two bank cycles (27.66 ns) with the rings running
let t_open = 8n
let t_close = 35.6619n
let p_supply = -i(vsupply) * v(supply)
meas tran supply_w avg p_supply from=8n to=35.6619n
let supply_mw = 1000 * supply_w
echo "supply_mw = $&supply_mw"

* Each phase must rise exactly twice in the window, once a bank cycle. A switch starts to
* conduct near 0.45 V with its source at vcm.
let inside = (time ge t_open) and (time lt t_close)
let last = length(time) - 1
let before = last - 1
let count_error = 0
foreach phase phi0 phi1 phi2 phi3 phi4 phi5 phi6 phi7 phi8 phi9 phi10 phi11 phi12 phi13 phi14 phi15 phi16 phi17 phi18 phi19 phi20 phq0 phq1 phq2 phq3 phq4 phq5 phq6 phq7 phq8 phq9 phq10 phq11 phq12 phq13 phq14 phq15 phq16 phq17 phq18 phq19 phq20
  let on = v(xdut.$phase) gt 0.45
  let rises = (on[1,$&last] gt on[0,$&before]) and inside[1,$&last]
  let pulses = floor(mean(rises) * length(rises) + 0.5)
  let count_error = count_error + abs(pulses - 2)
end
let select_count_error = count_error
echo "select_count_error = $&select_count_error"

* overlaps: each time two selects of one sampling node start to conduct together
let on_i0 = (v(xdut.phi0) gt 0.45) + (v(xdut.phi2) gt 0.45) + (v(xdut.phi4) gt 0.45) + (v(xdut.phi6) gt 0.45) + (v(xdut.phi8) gt 0.45) + (v(xdut.phi10) gt 0.45)
let on_i1 = (v(xdut.phi1) gt 0.45) + (v(xdut.phi3) gt 0.45) + (v(xdut.phi5) gt 0.45) + (v(xdut.phi7) gt 0.45) + (v(xdut.phi9) gt 0.45) + (v(xdut.phi11) gt 0.45)
let on_q0 = (v(xdut.phq0) gt 0.45) + (v(xdut.phq2) gt 0.45) + (v(xdut.phq4) gt 0.45) + (v(xdut.phq6) gt 0.45) + (v(xdut.phq8) gt 0.45) + (v(xdut.phq10) gt 0.45)
let on_q1 = (v(xdut.phq1) gt 0.45) + (v(xdut.phq3) gt 0.45) + (v(xdut.phq5) gt 0.45) + (v(xdut.phq7) gt 0.45) + (v(xdut.phq9) gt 0.45) + (v(xdut.phq11) gt 0.45)
let overlaps = 0
foreach node on_i0 on_i1 on_q0 on_q1
  let clash = $node gt 1
  let starts = (clash[1,$&last] gt clash[0,$&before]) and inside[1,$&last]
  let overlaps = overlaps + floor(mean(starts) * length(starts) + 0.5)
end
let select_overlap = overlaps
echo "select_overlap = $&select_overlap"
.endc

.end
