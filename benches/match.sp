rio-sinc lnta input match

.include spice/bias.spice
.include spice/lnta.spice
.include benches/rf_match.inc
.include benches/sampler_lti.inc

vsupply supply 0 {vdd}
rsupply supply vdd 1

xbias vdd 0 vgn vcasn vbp vcm vbl cm_ctrl cm_sense bias
xlnta vdd 0 rf_p rf_n deg_p deg_n out_p out_n vgn vcasn vbl cm_ctrl cm_sense lnta
xmatch src_p src_n rf_p rf_n deg_p deg_n 0 rf_match

* next stage, the sampler's in-band equivalent
xload out_p out_n vcm 0 sampler_lti

* differential test voltage at the source terminals of the match
vtest_p src_p 0 dc 0 ac 0.5
vtest_n src_n 0 dc 0 ac -0.5

.control
set num_threads=1
ac lin 241 400e6 460e6
let zin = (v(src_p) - v(src_n)) / (-i(vtest_p))
set wr_singlescale
set wr_vecnames
wrdata zin.txt zin
.endc

.end
