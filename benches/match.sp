rio-sinc lnta input match

.include spice/bias.spice
.include spice/lnta.spice
.include benches/rf_match.inc

vsupply supply 0 {vdd}
rsupply supply vdd 1

xbias vdd 0 vgn vcasn vbp vcm vbl cm_ctrl cm_sense bias
xlnta vdd 0 rf_p rf_n deg_p deg_n out_p out_n vgn vcasn vbl cm_ctrl cm_sense lnta
xmatch src_p src_n rf_p rf_n deg_p deg_n 0 rf_match

* next stage, cdec into the dec node of each side
xcdec_p out_p dec_p cap_cmim w=36.5u l=36.5u
xcdec_n out_n dec_n cap_cmim w=36.5u l=36.5u
xcdec_gnd_p dec_p 0 cap_cmim w=44.7u l=44.7u
xcdec_gnd_n dec_n 0 cap_cmim w=44.7u l=44.7u
xrdec_p dec_p vcm 0 rppd w=0.5u l=390u
xrdec_n dec_n vcm 0 rppd w=0.5u l=390u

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
