rio-sinc lnta noise figure with the input match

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

* 50 ohm differential source, one floating emf between two noiseless 25 ohm halves
* the 1 Mohm legs only give the floating source a dc reference
vemf emf_p emf_n dc 0 ac 1
rsource_p emf_p src_p 25 noisy=0
rsource_n emf_n src_n 25 noisy=0
rleg_p emf_p 0 1meg noisy=0
rleg_n emf_n 0 1meg noisy=0

.control
set num_threads=1
noise v(out_p, out_n) vemf lin 121 400e6 460e6
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise.txt inoise_spectrum
.endc

.end
