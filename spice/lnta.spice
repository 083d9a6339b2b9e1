* cascoded differential lnta for rio-sinc

.subckt lnta vdd vss rf_p rf_n deg_p deg_n out_p out_n vgn vcasn vbl cm_ctrl cm_sense

* input pair
* 22 times mn_ref of the bias at its length, so 0.57 mA per side and gm follows 1/R
* the large gate area sets Cgs near 2 pF, for an input network Q near 4
Xm_in_p drain_p rf_p deg_p vss sg13_lv_nmos w=352u l=1u ng=32
Xm_in_n drain_n rf_n deg_n vss sg13_lv_nmos w=352u l=1u ng=32

* gate bias from vgn
* 50 kohm keeps the bias resistors' noise below 0.1 dB of noise figure
Xr_gate_p vgn rf_p vss rppd w=0.5u l=98u
Xr_gate_n vgn rf_n vss rppd w=0.5u l=98u

* cascodes
* same length as the vcasn diode, so their thresholds track
Xm_cas_p out_p vcasn drain_p vss sg13_lv_nmos w=48u l=0.5u ng=8
Xm_cas_n out_n vcasn drain_n vss sg13_lv_nmos w=48u l=0.5u ng=8

* fixed loads
* eight times the vbl diode, 0.4 mA, at high overdrive for low load noise
* 1 um length doubles the output resistance over the vbp length
Xm_load_p out_p vbl vdd vdd sg13_lv_pmos w=64u l=1u ng=8
Xm_load_n out_n vbl vdd vdd sg13_lv_pmos w=64u l=1u ng=8

* cmfb-controlled loads
* four times the cmfb diode in the bias block, about 0.16 mA each
Xm_trim_p out_p cm_ctrl vdd vdd sg13_lv_pmos w=32u l=0.5u ng=8
Xm_trim_n out_n cm_ctrl vdd vdd sg13_lv_pmos w=32u l=0.5u ng=8

* common-mode sense
* 40 kohm from each output and 60 kohm up to vdd put cm_sense at 0.75 cm + 0.25 vdd
* the shift keeps the nmos cmfb pair and its tail saturated at 1.08 V and the slow corner
Xr_sense_p1 out_p sense_p vss rppd w=0.5u l=39u
Xr_sense_p2 sense_p cm_sense vss rppd w=0.5u l=39u
Xr_sense_n1 out_n sense_n vss rppd w=0.5u l=39u
Xr_sense_n2 sense_n cm_sense vss rppd w=0.5u l=39u
Xr_sense_u1 vdd sense_u1 vss rppd w=0.5u l=39u
Xr_sense_u2 sense_u1 sense_u2 vss rppd w=0.5u l=39u
Xr_sense_u3 sense_u2 cm_sense vss rppd w=0.5u l=39u

.ends lnta
