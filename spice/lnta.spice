* cascoded differential lnta for rio-sinc

.subckt lnta vdd vss rf_p rf_n deg_p deg_n out_p out_n vgn vcasn vbl cm_ctrl cm_sense

* input pair
* 28 times mn_ref of the bias at its length and drain voltage, so gm follows 1/R (0.64 mA a side at typical)
* the gate area sets Cgs near 2 pF, for an input network Q near 4
* 0.7 um rather than 1 um raises fT at that Cgs, which the noise figure at 125 C needs
Xm_in_p drain_p rf_p deg_p vss sg13_lv_nmos w=504u l=0.7u ng=48
Xm_in_n drain_n rf_n deg_n vss sg13_lv_nmos w=504u l=0.7u ng=48

* gate bias from vgn
* 50 kohm keeps the bias resistors' noise below 0.1 dB of noise figure
Xr_gate_p vgn rf_p vss rppd w=0.5u l=98u
Xr_gate_n vgn rf_n vss rppd w=0.5u l=98u

* cascodes
* same density and length as the vcasn diode, so their thresholds track
Xm_cas_p out_p vcasn drain_p vss sg13_lv_nmos w=96u l=0.5u ng=16
Xm_cas_n out_n vcasn drain_n vss sg13_lv_nmos w=96u l=0.5u ng=16

* fixed loads
* eight times the vbl diode, 15 times the reference current
* wide and 2 um long for output resistance, at least 4.3 RL a side with the cascoded pair
Xm_load_p out_p vbl vdd vdd sg13_lv_pmos w=256u l=2u ng=32
Xm_load_n out_n vbl vdd vdd sg13_lv_pmos w=256u l=2u ng=32

* cmfb-controlled loads
* six times the cmfb diode in the bias block, nine times the reference current at balance
Xm_trim_p out_p cm_ctrl vdd vdd sg13_lv_pmos w=192u l=1u ng=24
Xm_trim_n out_n cm_ctrl vdd vdd sg13_lv_pmos w=192u l=1u ng=24

* load resistor RL, centre-tapped
* each half is one unit of the reference resistor rdeg, near the sampler's 1.3 kohm a side
Xr_load_p out_p ctap vss rppd w=2u l=11u
Xr_load_n out_n ctap vss rppd w=2u l=11u

* common-mode sense
* 10 kohm from the centre tap and 30 kohm from vdd put cm_sense a quarter of the way
* from the output cm to vdd, so the nmos cmfb pair and its tail stay saturated at 1.08 V
* low values keep the pole at the pair's gates well above the loop's crossover
Xr_sense_c ctap cm_sense vss rppd w=0.5u l=19.5u
* 0.3 pF across the lower leg cancels the pole of the cmfb pair's gate capacitance
Xc_sense ctap cm_sense cap_cmim w=14u l=14u
Xr_sense_u1 vdd sense_u1 vss rppd w=0.5u l=19.5u
Xr_sense_u2 sense_u1 sense_u2 vss rppd w=0.5u l=19.5u
Xr_sense_u3 sense_u2 cm_sense vss rppd w=0.5u l=19.5u

* cmfb compensation
* miller capacitor from the centre tap, which carries the common mode alone, to the trim loads' gates;
* it makes cm_ctrl the dominant pole whatever capacitance the sampler hangs on the outputs,
* and RL/2 in series keeps its zero in the left half plane
Xc_cmfb ctap cm_ctrl cap_cmim w=25u l=25u

.ends lnta
