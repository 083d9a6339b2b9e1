* sampler held in its I+ window, the lnta's common-mode load
* the history capacitor floats between the sides, so the common mode at dec sees Cdec in series
* with the switches, the sampling node and its cell, and no resistive path to vcm

.subckt sampler_held vdd vss out_p out_n vcm
xsampler vdd vss on off off off out_p out_n
+ i0p i0n i1p i1n q0p q0n q1p q1n clk2 lo_half sampler

* lo phases at the rails, lo_ip high
rlo_on vdd on 50
rlo_off off vss 50

* one 0.4 pF cell on each sampling node
xcell_i0p i0p vss cap_cmim w=16.27u l=16.27u
xcell_i0n i0n vss cap_cmim w=16.27u l=16.27u
xcell_i1p i1p vss cap_cmim w=16.27u l=16.27u
xcell_i1n i1n vss cap_cmim w=16.27u l=16.27u
xcell_q0p q0p vss cap_cmim w=16.27u l=16.27u
xcell_q0n q0n vss cap_cmim w=16.27u l=16.27u
xcell_q1p q1p vss cap_cmim w=16.27u l=16.27u
xcell_q1n q1n vss cap_cmim w=16.27u l=16.27u

* the resets set each node's dc at vcm; 1 Mohm keeps that path out of the loop at its crossover
xdc_i0p i0p vcm vss rhigh w=0.5u l=340u
xdc_i0n i0n vcm vss rhigh w=0.5u l=340u
xdc_i1p i1p vcm vss rhigh w=0.5u l=340u
xdc_i1n i1n vcm vss rhigh w=0.5u l=340u
xdc_q0p q0p vcm vss rhigh w=0.5u l=340u
xdc_q0n q0n vcm vss rhigh w=0.5u l=340u
xdc_q1p q1p vcm vss rhigh w=0.5u l=340u
xdc_q1n q1n vcm vss rhigh w=0.5u l=340u
.ends sampler_held
