* sequencer RTL through d_cosim
* The bridges are referred to ground, so vss must be the ground node. Levels follow
* the deck's .param vdd, and so do the routed delays. The vvp file comes from `make cosim`.

.include benches/sequencer_pins.inc
.include benches/sequencer_delays.inc

.subckt sequencer_rtl vdd vss clk2 rst_n lo_half phase_i0 phase_i1 phase_i2 phase_i3 phase_i4
+ phase_i5 phase_i6 phase_i7 phase_i8 phase_i9 phase_i10 phase_i11 phase_i12 phase_i13 phase_i14
+ phase_i15 phase_i16 phase_i17 phase_i18 phase_i19 phase_i20 phase_q0 phase_q1 phase_q2 phase_q3
+ phase_q4 phase_q5 phase_q6 phase_q7 phase_q8 phase_q9 phase_q10 phase_q11 phase_q12 phase_q13
+ phase_q14 phase_q15 phase_q16 phase_q17 phase_q18 phase_q19 phase_q20

xpins vss clk2 rst_n lo_half sequencer_pins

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

* routed clk2-to-phase delays, one for each ring, clk2 edge and output edge (sequencer_delays.inc),
* and the cells' own edges
adelay_i0 d_phase_i0 d_late_i0 seq_i_select
adelay_i1 d_phase_i1 d_late_i1 seq_i_select
adelay_i2 d_phase_i2 d_late_i2 seq_i_select
adelay_i3 d_phase_i3 d_late_i3 seq_i_select
adelay_i4 d_phase_i4 d_late_i4 seq_i_select
adelay_i5 d_phase_i5 d_late_i5 seq_i_select
adelay_i6 d_phase_i6 d_late_i6 seq_i_select
adelay_i7 d_phase_i7 d_late_i7 seq_i_select
adelay_i8 d_phase_i8 d_late_i8 seq_i_select
adelay_i9 d_phase_i9 d_late_i9 seq_i_select
adelay_i10 d_phase_i10 d_late_i10 seq_i_select
adelay_i11 d_phase_i11 d_late_i11 seq_i_select
adelay_i12 d_phase_i12 d_late_i12 seq_i_read
adelay_i13 d_phase_i13 d_late_i13 seq_i_read
adelay_i14 d_phase_i14 d_late_i14 seq_i_read
adelay_i15 d_phase_i15 d_late_i15 seq_i_read
adelay_i16 d_phase_i16 d_late_i16 seq_i_read
adelay_i17 d_phase_i17 d_late_i17 seq_i_read
adelay_i18 d_phase_i18 d_late_i18 seq_i_reset
adelay_i19 d_phase_i19 d_late_i19 seq_i_reset
adelay_i20 d_phase_i20 d_late_i20 seq_i_reset

adelay_q0 d_phase_q0 d_late_q0 seq_q_select
adelay_q1 d_phase_q1 d_late_q1 seq_q_select
adelay_q2 d_phase_q2 d_late_q2 seq_q_select
adelay_q3 d_phase_q3 d_late_q3 seq_q_select
adelay_q4 d_phase_q4 d_late_q4 seq_q_select
adelay_q5 d_phase_q5 d_late_q5 seq_q_select
adelay_q6 d_phase_q6 d_late_q6 seq_q_select
adelay_q7 d_phase_q7 d_late_q7 seq_q_select
adelay_q8 d_phase_q8 d_late_q8 seq_q_select
adelay_q9 d_phase_q9 d_late_q9 seq_q_select
adelay_q10 d_phase_q10 d_late_q10 seq_q_select
adelay_q11 d_phase_q11 d_late_q11 seq_q_select
adelay_q12 d_phase_q12 d_late_q12 seq_q_read
adelay_q13 d_phase_q13 d_late_q13 seq_q_read
adelay_q14 d_phase_q14 d_late_q14 seq_q_read
adelay_q15 d_phase_q15 d_late_q15 seq_q_read
adelay_q16 d_phase_q16 d_late_q16 seq_q_read
adelay_q17 d_phase_q17 d_late_q17 seq_q_read
adelay_q18 d_phase_q18 d_late_q18 seq_q_reset
adelay_q19 d_phase_q19 d_late_q19 seq_q_reset
adelay_q20 d_phase_q20 d_late_q20 seq_q_reset

adrive_i_select [ d_late_i0 d_late_i1 d_late_i2 d_late_i3 d_late_i4 d_late_i5 d_late_i6 d_late_i7 d_late_i8 d_late_i9 d_late_i10 d_late_i11 ]
+ [ phase_i0 phase_i1 phase_i2 phase_i3 phase_i4 phase_i5 phase_i6 phase_i7 phase_i8 phase_i9 phase_i10 phase_i11 ] seq_i_select_drive
adrive_i_read [ d_late_i12 d_late_i13 d_late_i14 d_late_i15 d_late_i16 d_late_i17 ]
+ [ phase_i12 phase_i13 phase_i14 phase_i15 phase_i16 phase_i17 ] seq_i_read_drive
adrive_i_reset [ d_late_i18 d_late_i19 d_late_i20 ]
+ [ phase_i18 phase_i19 phase_i20 ] seq_i_reset_drive
adrive_q_select [ d_late_q0 d_late_q1 d_late_q2 d_late_q3 d_late_q4 d_late_q5 d_late_q6 d_late_q7 d_late_q8 d_late_q9 d_late_q10 d_late_q11 ]
+ [ phase_q0 phase_q1 phase_q2 phase_q3 phase_q4 phase_q5 phase_q6 phase_q7 phase_q8 phase_q9 phase_q10 phase_q11 ] seq_q_select_drive
adrive_q_read [ d_late_q12 d_late_q13 d_late_q14 d_late_q15 d_late_q16 d_late_q17 ]
+ [ phase_q12 phase_q13 phase_q14 phase_q15 phase_q16 phase_q17 ] seq_q_read_drive
adrive_q_reset [ d_late_q18 d_late_q19 d_late_q20 ]
+ [ phase_q18 phase_q19 phase_q20 ] seq_q_reset_drive

.model seq_i_select d_buffer rise_delay={seq_i_select_rise_delay} fall_delay={seq_i_select_fall_delay} input_load=1e-15
.model seq_i_select_drive dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1e-15
+ t_rise={seq_i_select_rise_ramp} t_fall={seq_i_select_fall_ramp}
.model seq_i_read d_buffer rise_delay={seq_i_read_rise_delay} fall_delay={seq_i_read_fall_delay} input_load=1e-15
.model seq_i_read_drive dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1e-15
+ t_rise={seq_i_read_rise_ramp} t_fall={seq_i_read_fall_ramp}
.model seq_i_reset d_buffer rise_delay={seq_i_reset_rise_delay} fall_delay={seq_i_reset_fall_delay} input_load=1e-15
.model seq_i_reset_drive dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1e-15
+ t_rise={seq_i_reset_rise_ramp} t_fall={seq_i_reset_fall_ramp}
.model seq_q_select d_buffer rise_delay={seq_q_select_rise_delay} fall_delay={seq_q_select_fall_delay} input_load=1e-15
.model seq_q_select_drive dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1e-15
+ t_rise={seq_q_select_rise_ramp} t_fall={seq_q_select_fall_ramp}
.model seq_q_read d_buffer rise_delay={seq_q_read_rise_delay} fall_delay={seq_q_read_fall_delay} input_load=1e-15
.model seq_q_read_drive dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1e-15
+ t_rise={seq_q_read_rise_ramp} t_fall={seq_q_read_fall_ramp}
.model seq_q_reset d_buffer rise_delay={seq_q_reset_rise_delay} fall_delay={seq_q_reset_fall_delay} input_load=1e-15
.model seq_q_reset_drive dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1e-15
+ t_rise={seq_q_reset_rise_ramp} t_fall={seq_q_reset_fall_ramp}

.ends sequencer_rtl
