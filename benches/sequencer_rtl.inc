* sequencer RTL through d_cosim
* The bridges are referred to ground, so vss must be the ground node. Levels follow
* the deck's .param vdd. The vvp file comes from `make cosim`.

.subckt sequencer_rtl vdd vss clk2 rst_n lo_half phase_i0 phase_i1 phase_i2 phase_i3 phase_i4
+ phase_i5 phase_i6 phase_i7 phase_i8 phase_i9 phase_i10 phase_i11 phase_i12 phase_i13 phase_i14
+ phase_i15 phase_i16 phase_i17 phase_i18 phase_i19 phase_i20 phase_q0 phase_q1 phase_q2 phase_q3
+ phase_q4 phase_q5 phase_q6 phase_q7 phase_q8 phase_q9 phase_q10 phase_q11 phase_q12 phase_q13
+ phase_q14 phase_q15 phase_q16 phase_q17 phase_q18 phase_q19 phase_q20

xpins vss clk2 rst_n lo_half sequencer_pins
.include benches/sequencer_pins.inc

* inputs, threshold at half the supply
asense [lo_half rst_n clk2] [d_lo_half d_rst_n d_clk2] sequencer_sense
.model sequencer_sense adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

* Icarus core, each vector MSB first: drive[2:0], then phase_q[20:0] and phase_i[20:0]
acore [d_lo_half d_rst_n d_clk2] [ d_phase_q20 d_phase_q19 d_phase_q18 d_phase_q17 d_phase_q16
+ d_phase_q15 d_phase_q14 d_phase_q13 d_phase_q12 d_phase_q11 d_phase_q10 d_phase_q9 d_phase_q8
+ d_phase_q7 d_phase_q6 d_phase_q5 d_phase_q4 d_phase_q3 d_phase_q2 d_phase_q1 d_phase_q0
+ d_phase_i20 d_phase_i19 d_phase_i18 d_phase_i17 d_phase_i16 d_phase_i15 d_phase_i14 d_phase_i13
+ d_phase_i12 d_phase_i11 d_phase_i10 d_phase_i9 d_phase_i8 d_phase_i7 d_phase_i6 d_phase_i5
+ d_phase_i4 d_phase_i3 d_phase_i2 d_phase_i1 d_phase_i0 ] null sequencer_core
.model sequencer_core d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer_cosim.vvp"] delay=1p

* outputs with 20 ps edges
adrive [ d_phase_q20 d_phase_q19 d_phase_q18 d_phase_q17 d_phase_q16 d_phase_q15 d_phase_q14
+ d_phase_q13 d_phase_q12 d_phase_q11 d_phase_q10 d_phase_q9 d_phase_q8 d_phase_q7 d_phase_q6
+ d_phase_q5 d_phase_q4 d_phase_q3 d_phase_q2 d_phase_q1 d_phase_q0 d_phase_i20 d_phase_i19
+ d_phase_i18 d_phase_i17 d_phase_i16 d_phase_i15 d_phase_i14 d_phase_i13 d_phase_i12 d_phase_i11
+ d_phase_i10 d_phase_i9 d_phase_i8 d_phase_i7 d_phase_i6 d_phase_i5 d_phase_i4 d_phase_i3
+ d_phase_i2 d_phase_i1 d_phase_i0 ]
+ [ phase_q20 phase_q19 phase_q18 phase_q17 phase_q16 phase_q15 phase_q14 phase_q13 phase_q12
+ phase_q11 phase_q10 phase_q9 phase_q8 phase_q7 phase_q6 phase_q5 phase_q4 phase_q3 phase_q2
+ phase_q1 phase_q0 phase_i20 phase_i19 phase_i18 phase_i17 phase_i16 phase_i15 phase_i14 phase_i13
+ phase_i12 phase_i11 phase_i10 phase_i9 phase_i8 phase_i7 phase_i6 phase_i5 phase_i4 phase_i3
+ phase_i2 phase_i1 phase_i0 ] sequencer_drive
.model sequencer_drive dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1e-15 t_rise=20p t_fall=20p

.ends sequencer_rtl
