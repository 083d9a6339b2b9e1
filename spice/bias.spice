* constant-gm bias for rio-sinc

.subckt bias vdd vss vgn vcasn vbp vcm vbl cm_ctrl cm_sense

* beta multiplier
* mn_ref sets the reference length and current density that the lnta input pair copies
Xmn_ref nref nref vss vss sg13_lv_nmos w=16u l=1u ng=2
* four times the width of mn_ref, so gm of mn_ref follows 1/R of rdeg
Xmn_wide nmir nref nsrc vss sg13_lv_nmos w=64u l=1u ng=8
* rppd degeneration, about 2.4 kohm for 25 uA
Xrdeg nsrc vss vss rppd w=2u l=22u
* pmos mirror at the vbp density (12.5 uA/um)
Xmp_ref nref nmir vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1
Xmp_mir nmir nmir vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1

* start-up
* ns idles low once mn_sense carries the reference current, so mn_kick is off in operation
Xmp_pull ns vss vdd vdd sg13_lv_pmos w=0.5u l=20u ng=1
Xmn_sense ns nref vss vss sg13_lv_nmos w=4u l=1u ng=1
Xmn_kick nmir ns vss vss sg13_lv_nmos w=1u l=0.5u ng=1

* gate bias of the lnta input pair
* same density as mn_ref, 25 uA
Xmp_gn vgn nmir vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1
Xmn_gn vgn vgn vss vss sg13_lv_nmos w=16u l=1u ng=2
Xc_gn vgn vss cap_cmim w=20u l=20u

* cascode gate
* narrow diode, so vcasn sits about 0.25 V above the input gates
Xmp_cas vcasn nmir vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1
Xmn_cas vcasn vcasn vss vss sg13_lv_nmos w=0.5u l=1u ng=1
Xc_cas vcasn vss cap_cmim w=20u l=20u

* pmos reference for the output buffers, 50 uA
Xmn_bp vbp nref vss vss sg13_lv_nmos w=32u l=1u ng=4
* wide for a low overdrive, so the buffers' current sources stay saturated at 1.08 V
Xmp_bp vbp vbp vdd vdd sg13_lv_pmos w=32u l=0.5u ng=4

* lnta load reference, 50 uA at the vbp overdrive and the lnta load length
Xmn_bl vbl nref vss vss sg13_lv_nmos w=32u l=1u ng=4
Xmp_bl vbl vbl vdd vdd sg13_lv_pmos w=8u l=1u ng=2

* vcm divider, vdd/4
* three equal units over one, so the ratio holds over the resistor corners
Xr_cm1 vdd ncm1 vss rppd w=0.5u l=39u
Xr_cm2 ncm1 ncm2 vss rppd w=0.5u l=39u
Xr_cm3 ncm2 vcm vss rppd w=0.5u l=39u
Xr_cm4 vcm vss vss rppd w=0.5u l=39u
* 20 pF decoupling for the sampling switches, eight 2.5 pF units
Xc_cm1 vcm vss cap_cmim w=41u l=41u
Xc_cm2 vcm vss cap_cmim w=41u l=41u
Xc_cm3 vcm vss cap_cmim w=41u l=41u
Xc_cm4 vcm vss cap_cmim w=41u l=41u
Xc_cm5 vcm vss cap_cmim w=41u l=41u
Xc_cm6 vcm vss cap_cmim w=41u l=41u
Xc_cm7 vcm vss cap_cmim w=41u l=41u
Xc_cm8 vcm vss cap_cmim w=41u l=41u

* lnta cmfb reference, 5/8 vdd, so the lnta output cm settles at vdd/2
Xr_ref1 vdd ref1 vss rppd w=0.5u l=39u
Xr_ref2 ref1 ref2 vss rppd w=0.5u l=39u
Xr_ref3 ref2 cmref vss rppd w=0.5u l=39u
Xr_ref4 cmref ref4 vss rppd w=0.5u l=39u
Xr_ref5 ref4 ref5 vss rppd w=0.5u l=39u
Xr_ref6 ref5 ref6 vss rppd w=0.5u l=39u
Xr_ref7 ref6 ref7 vss rppd w=0.5u l=39u
Xr_ref8 ref7 vss vss rppd w=0.5u l=39u

* lnta cmfb amplifier
* the diode sits on the reference side, so a rising output cm lowers the load current
Xmn_cm_sense cm_dump cm_sense cm_tail vss sg13_lv_nmos w=6u l=0.5u ng=1
Xmn_cm_ref cm_ctrl cmref cm_tail vss sg13_lv_nmos w=6u l=0.5u ng=1
Xmp_cm_dump cm_dump cm_dump vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2
Xmp_cm_diode cm_ctrl cm_ctrl vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2
* three times mn_ref, about 80 uA, so four times half the tail matches the trim current
Xmn_cm_tail cm_tail nref vss vss sg13_lv_nmos w=48u l=1u ng=4

.ends bias
