rio-sinc lnta common-mode feedback loop gain

.include spice/bias.spice
.include spice/lnta.spice
.include benches/rf_match.inc
.include spice/sampler.spice
.include benches/sampler_held.inc

vsupply supply 0 {vdd}
rsupply supply vdd 1

* the cmfb loop leaves the lnta at cm_sense and returns through cm_ctrl, so it is cut at cm_sense
xbias vdd 0 vgn vcasn vbp vcm vbl cm_ctrl sense_bias bias
xlnta vdd 0 rf_p rf_n deg_p deg_n out_p out_n vgn vcasn vbl cm_ctrl sense_lnta lnta
xmatch src_p src_n rf_p rf_n deg_p deg_n 0 rf_match
rsource_p src_p 0 25
rsource_n src_n 0 25

* next stage, the sampler held in one window
xload vdd 0 out_p out_n vcm sampler_held

* probes at the cut, a series voltage and a shunt current into the bias side
vprobe sense_bias sense_lnta dc 0 ac 1
iprobe 0 sense_bias dc 0 ac 0

.control
set num_threads=1

* headroom of the cmfb tail above its saturation voltage
op
let tail_margin_v = v(xbias.cm_tail) - @n.xbias.xmn_cm_tail.nsg13_lv_nmos[vdss]
print tail_margin_v

* voltage injection
ac dec 20 1e3 1e10
let vx1 = v(sense_lnta)
let vy1 = v(sense_bias)
let ix1 = -i(vprobe)

* current injection
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 20 1e3 1e10
let vy2 = v(sense_bias)
let ix2 = -i(vprobe)

* the lnta side as a controlled source h with output impedance zs, the bias side as the admittance yl;
* the return ratio keeps both loadings
let yl = ac1.ix1 / ac1.vy1
let zs = (ac1.vx1 / ac1.vy1 - 1) / (ix2 / vy2 - yl)
let h = 1 + zs * ix2 / vy2
let t_cmfb = -h / (1 + zs * yl)
set wr_singlescale
set wr_vecnames
wrdata loop.txt t_cmfb
.endc

.end
