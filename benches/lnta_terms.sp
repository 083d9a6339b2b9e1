rio-sinc lnta gain terms over the corners

.include spice/bias.spice
.include spice/lnta.spice
.include benches/rf_match.inc
.include benches/sampler_lti.inc

vsupply supply 0 {vdd}
rsupply supply vdd 1

xbias vdd 0 vgn vcasn vbp vcm vbl cm_ctrl cm_sense bias
xlnta vdd 0 rf_p rf_n deg_p deg_n out_p out_n vgn vcasn vbl cm_ctrl cm_sense lnta
xmatch src_p src_n rf_p rf_n deg_p deg_n 0 rf_match
xload out_p out_n vcm 0 sampler_lti

* 50 ohm differential source
vemf emf_p emf_n dc 0 ac 1
rsource_p emf_p src_p 25
rsource_n emf_n src_n 25
rleg_p emf_p 0 1meg
rleg_n emf_n 0 1meg

* one unit of RL and rdeg, and one 100 fF unit of a sinc cell, on their own
xr_unit r_unit 0 0 rppd w=2u l=11u
vr_unit r_unit 0 1
xc_unit c_unit 0 cap_cmim w=8.11u l=8.11u
vc_unit c_unit 0 dc 0 ac 1

.control
set num_threads=1
op

* input device, load and reference
let r_unit = -1 / i(vr_unit)
let rl = 2 * r_unit
let gm_in = @n.xlnta.xm_in_p.nsg13_lv_nmos[gm]
let gm_rl = gm_in * rl
let gm_ref_r = @n.xbias.xmn_ref.nsg13_lv_nmos[gm] * 2 * r_unit

* output resistance of one side without RL, the loads against the cascoded pair
let gds_in = @n.xlnta.xm_in_p.nsg13_lv_nmos[gds]
let gds_cas = @n.xlnta.xm_cas_p.nsg13_lv_nmos[gds]
let gm_cas = @n.xlnta.xm_cas_p.nsg13_lv_nmos[gm] + @n.xlnta.xm_cas_p.nsg13_lv_nmos[gmb]
let g_stack = gds_cas * gds_in / (gm_cas + gds_cas + gds_in)
let g_loads = @n.xlnta.xm_load_p.nsg13_lv_pmos[gds] + @n.xlnta.xm_trim_p.nsg13_lv_pmos[gds]
let ro_side = 1 / (g_stack + g_loads)
let ro_over_rl = ro_side / rl

* output common mode against its vdd/2 target
let cm_out = (v(out_p) + v(out_n)) / 2
let cm_error = cm_out - v(vdd) / 2
let pair_margin = v(xlnta.drain_p) - @n.xlnta.xm_in_p.nsg13_lv_nmos[vdss]
let lnta_ma = (@n.xlnta.xm_load_p.nsg13_lv_pmos[ids] + @n.xlnta.xm_trim_p.nsg13_lv_pmos[ids]) * 2e3

ac lin 1 433.92e6 433.92e6
let gate_gain_db = db((v(rf_p) - v(rf_n)) / v(emf_p, emf_n))
let lti_gain_db = db(v(out_p, out_n) / v(emf_p, emf_n))

* charge-sampling share, gm / (1/Rsc + 2/RL + 1/Ro) against gm Rsc, with Ccell of the corner
let c_cell = 4 * imag(-i(vc_unit)) / (2 * pi * 433.92e6)
let r_sc = 1 / (sqrt(2) * pi * 433.92e6 * c_cell)
let share_db = db(1 / (1 + r_sc * (2 / op1.rl + 1 / op1.ro_side)))
let sampling_gain_db = db(op1.gm_in * r_sc) + share_db
let predicted_gain_db = gate_gain_db + sampling_gain_db

let gm_in = op1.gm_in
let rl = op1.rl
let gm_rl = op1.gm_rl
let ro_side = op1.ro_side
let ro_over_rl = op1.ro_over_rl
let cm_out = op1.cm_out
let cm_error = op1.cm_error
let gm_ref_r = op1.gm_ref_r
let pair_margin = op1.pair_margin
let lnta_ma = op1.lnta_ma
print gate_gain_db gm_in rl gm_rl ro_side ro_over_rl cm_out cm_error gm_ref_r pair_margin lnta_ma
print r_sc share_db sampling_gain_db predicted_gain_db lti_gain_db
.endc

.end
