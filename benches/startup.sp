rio-sinc bias start-up from its stuck state

.include spice/bias.spice
.include spice/lnta.spice
.include benches/rf_match.inc
.include benches/sampler_lti.inc

* the supply is already up; a ramp can leave the reference in its zero-current state,
* so the operating point holds it there and the transient starts from it
vsupply supply 0 {vdd}
rsupply supply vdd 1

xbias vdd 0 vgn vcasn vbp vcm vbl cm_ctrl cm_sense bias

xlnta vdd 0 rf_p rf_n deg_p deg_n out_p out_n vgn vcasn vbl cm_ctrl cm_sense lnta
xmatch src_p src_n rf_p rf_n deg_p deg_n 0 rf_match
rsource_p src_p 0 25
rsource_n src_n 0 25

* next stage, the sampler's in-band equivalent
xload out_p out_n vcm 0 sampler_lti

* copy of the reference current through a vbp mirror, 50 uA nominal
xmirror mirror_drain vbp vdd vdd sg13_lv_pmos w=32u l=0.5u ng=4
vmeter mirror_drain 0 0

* reference held off: no current in mn_ref, the pmos mirror gates at the supply
.ic v(xbias.nref)=0 v(xbias.nmir)={vdd} v(xbias.vpc)={vdd} v(vcasn)=0

.control
set num_threads=1
tran 10n 8u
let iref = i(vmeter)
let start_node = v(xbias.ns)
set wr_singlescale
set wr_vecnames
wrdata startup.txt iref start_node
.endc

.end
