* constant-gm bias for rio-sinc

.subckt bias vdd vss vgn vcasn vbp vcm vbl cm_ctrl cm_sense

* beta multiplier
* mn_ref sets the reference length and current density that the lnta input pair copies
* at 0.5 um gm R no longer holds within 1 dB over the corners, so 0.7 um is the shortest used
Xmn_ref dref nref vss vss sg13_lv_nmos w=18u l=0.7u ng=2
* every nmos mirror drain sits under a vcasn cascode at about 0.2 V, where the lnta input
* pair's drains sit, so channel-length modulation and dibl drop out of the ratios
Xmn_ref_cas nref vcasn dref vss sg13_lv_nmos w=4u l=0.5u ng=1
* four times the width of mn_ref, so gm of mn_ref follows 1/R of rdeg
* its bulk sits on its source in an isolated p-well, so gm R carries no body effect
Xmn_wide dwide nref nsrc nsrc sg13_lv_nmos w=72u l=0.7u ng=8
Xmn_wide_cas nmir vcasn dwide vss sg13_lv_nmos w=4u l=0.5u ng=1
* two units of the lnta load resistor, so RL/rdeg holds with the end resistance and tc
Xrdeg nsrc ndeg vss rppd w=2u l=11u
Xrdeg2 ndeg vss vss rppd w=2u l=11u
* pmos mirror, cascoded so the two sides see the same drain voltage
Xmp_ref pref nmir vdd vdd sg13_lv_pmos w=16u l=1u ng=1
Xmp_mir pmir nmir vdd vdd sg13_lv_pmos w=16u l=1u ng=1
Xmp_ref_cas nref vpc pref vdd sg13_lv_pmos w=16u l=1u ng=2
Xmp_mir_cas nmir vpc pmir vdd sg13_lv_pmos w=16u l=1u ng=2
* cascode gate from a narrow diode, low enough to keep mp_ref and mp_mir saturated
Xmp_pc vpc vpc vdd vdd sg13_lv_pmos w=1u l=1.5u ng=1
Xmn_pc vpc nref vss vss sg13_lv_nmos w=18u l=0.7u ng=2

* start-up
* ns idles low once mn_sense carries the reference current, so mn_kick is off in operation
Xmp_pull ns vss vdd vdd sg13_lv_pmos w=0.5u l=20u ng=1
Xmn_sense ns nref vss vss sg13_lv_nmos w=4.5u l=0.7u ng=1
Xmn_kick nmir ns vss vss sg13_lv_nmos w=1u l=0.5u ng=1
* the pmos cascodes block the kick until vpc falls, so it is kicked too
Xmn_kick_pc vpc ns vss vss sg13_lv_nmos w=1u l=0.5u ng=1

* gate bias of the lnta input pair
* same density as mn_ref
Xmp_gn pgn nmir vdd vdd sg13_lv_pmos w=16u l=1u ng=1
Xmp_gn_cas vgn vpc pgn vdd sg13_lv_pmos w=16u l=1u ng=2
Xmn_gn dgn vgn vss vss sg13_lv_nmos w=18u l=0.7u ng=2
Xmn_gn_cas vgn vcasn dgn vss sg13_lv_nmos w=4u l=0.5u ng=1
Xc_gn vgn vss cap_cmim w=20u l=20u

* cascode gate
* a diode at the cascodes' density and length over one rppd shift, so the input pair's
* drains sit about 0.2 V up, which tracks the pair's own saturation voltage
Xmp_cas vcasn nmir vdd vdd sg13_lv_pmos w=16u l=1u ng=1
Xmn_cas vcasn vcasn ncas vss sg13_lv_nmos w=4u l=0.5u ng=1
Xr_cas ncas vss vss rppd w=0.5u l=20u
Xc_cas vcasn vss cap_cmim w=20u l=20u

* pmos reference for the output buffers, 1.9 times the reference current
* 43 uA at typical, so the 88 uA at fast_hot stays inside the start-up bench's working window
Xmn_bp dbp nref vss vss sg13_lv_nmos w=34u l=0.7u ng=4
Xmn_bp_cas vbp vcasn dbp vss sg13_lv_nmos w=7u l=0.5u ng=1
* wide for a low overdrive, so the buffers' current sources stay saturated at 1.08 V
* the start-up bench copies this diode at its own size, so the buffers set their
* current by the width of their sources instead
Xmp_bp vbp vbp vdd vdd sg13_lv_pmos w=32u l=0.5u ng=4

* lnta load reference, 2.4 times the reference current at the lnta load length
Xmn_bl dbl nref vss vss sg13_lv_nmos w=43u l=0.7u ng=6
Xmn_bl_cas vbl vcasn dbl vss sg13_lv_nmos w=8u l=0.5u ng=1
Xmp_bl vbl vbl vdd vdd sg13_lv_pmos w=32u l=2u ng=4
Xc_bl vbl vdd cap_cmim w=20u l=20u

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

* lnta cmfb reference, 5/8 vdd
* the lnta shifts its centre tap a quarter of the way to vdd, so the output cm settles at vdd/2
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
Xmn_cm_sense cm_dump cm_sense cm_tail vss sg13_lv_nmos w=24u l=0.5u ng=4
Xmn_cm_ref cm_ctrl cmref cm_tail vss sg13_lv_nmos w=24u l=0.5u ng=4
Xmp_cm_dump cm_dump cm_dump vdd vdd sg13_lv_pmos w=32u l=1u ng=4
Xmp_cm_diode cm_ctrl cm_ctrl vdd vdd sg13_lv_pmos w=32u l=1u ng=4
* 3.8 times mn_ref, so six times half the tail gives the trim current at balance
Xmn_cm_tail cm_tail nref vss vss sg13_lv_nmos w=69u l=0.7u ng=8

.ends bias
