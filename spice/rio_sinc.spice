* rio_sinc top level: leaf blocks only; the sequencer is attached by the testbench

.subckt rio_sinc vdd vss rf_p rf_n deg_p deg_n lo_ip lo_qp lo_in lo_qn clk2 lo_half
+ seq_i0 seq_i1 seq_i2 seq_i3 seq_i4 seq_i5 seq_i6 seq_i7 seq_i8 seq_i9 seq_i10
+ seq_i11 seq_i12 seq_i13 seq_i14 seq_i15 seq_i16 seq_i17 seq_i18 seq_i19 seq_i20
+ seq_q0 seq_q1 seq_q2 seq_q3 seq_q4 seq_q5 seq_q6 seq_q7 seq_q8 seq_q9 seq_q10
+ seq_q11 seq_q12 seq_q13 seq_q14 seq_q15 seq_q16 seq_q17 seq_q18 seq_q19 seq_q20
+ out_ip out_in out_qp out_qn
xbias vdd vss vgn vcasn vbp vcm vbl cm_ctrl cm_sense bias
xlnta vdd vss rf_p rf_n deg_p deg_n lna_p lna_n vgn vcasn vbl cm_ctrl cm_sense lnta
xsamp vdd vss lo_ip lo_qp lo_in lo_qn lna_p lna_n i0p i0n i1p i1n q0p q0n q1p q1n clk2 lo_half sampler

* I path
xdrvi vdd vss
+ seq_i0 seq_i1 seq_i2 seq_i3 seq_i4 seq_i5 seq_i6 seq_i7 seq_i8 seq_i9 seq_i10
+ seq_i11 seq_i12 seq_i13 seq_i14 seq_i15 seq_i16 seq_i17 seq_i18 seq_i19 seq_i20
+ phi0 phi1 phi2 phi3 phi4 phi5 phi6 phi7 phi8 phi9 phi10
+ phi11 phi12 phi13 phi14 phi15 phi16 phi17 phi18 phi19 phi20 sinc_drivers
xsinci vss vcm i0p i0n i1p i1n filt_ip filt_in
+ phi0 phi1 phi2 phi3 phi4 phi5 phi6 phi7 phi8 phi9 phi10
+ phi11 phi12 phi13 phi14 phi15 phi16 phi17 phi18 phi19 phi20 sinc_core

* Q path
xdrvq vdd vss
+ seq_q0 seq_q1 seq_q2 seq_q3 seq_q4 seq_q5 seq_q6 seq_q7 seq_q8 seq_q9 seq_q10
+ seq_q11 seq_q12 seq_q13 seq_q14 seq_q15 seq_q16 seq_q17 seq_q18 seq_q19 seq_q20
+ phq0 phq1 phq2 phq3 phq4 phq5 phq6 phq7 phq8 phq9 phq10
+ phq11 phq12 phq13 phq14 phq15 phq16 phq17 phq18 phq19 phq20 sinc_drivers
xsincq vss vcm q0p q0n q1p q1n filt_qp filt_qn
+ phq0 phq1 phq2 phq3 phq4 phq5 phq6 phq7 phq8 phq9 phq10
+ phq11 phq12 phq13 phq14 phq15 phq16 phq17 phq18 phq19 phq20 sinc_core

xbufip vdd vss filt_ip out_ip vbp out_buffer
xbufin vdd vss filt_in out_in vbp out_buffer
xbufqp vdd vss filt_qp out_qp vbp out_buffer
xbufqn vdd vss filt_qn out_qn vbp out_buffer
.ends rio_sinc
