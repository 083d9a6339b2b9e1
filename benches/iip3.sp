rio-sinc lnta two-tone intermodulation with the input match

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

* two tones at Fc + 3.39 MHz and Fc + 6.78 MHz, -30 dBm available each from 50 ohm
* 20 mV emf amplitude per tone, split over the two 25 ohm halves
vtone1_p emf_p mid_p dc 0 sin(0 10m 437.31meg)
vtone2_p mid_p 0 dc 0 sin(0 10m 440.70meg)
vtone1_n emf_n mid_n dc 0 sin(0 -10m 437.31meg)
vtone2_n mid_n 0 dc 0 sin(0 -10m 440.70meg)
rsource_p emf_p src_p 25
rsource_n emf_n src_n 25

.control
set num_threads=1
tran 5p 400n 0 5p
let vout = v(out_p) - v(out_n)
linearize vout
set wr_singlescale
set wr_vecnames
wrdata iip3.txt vout
.endc

.end
