* out_buffer: PMOS source follower in its own n-well, drives a 0.3 pF ADC sampling capacitor

.subckt out_buffer vdd vss in out vbp
* three units of the vbp diode, about 120 uA at typical
* its saturation voltage follows vbp alone, so a wider source would only add current;
* below 3:1 a full-scale step no longer settles to 0.1% within a sample at slow_cold
xsrc out vbp vdd vdd sg13_lv_pmos w=96u l=0.5u ng=12
* well tied to the source, so no body effect
* weak inversion at about 0.3 uA/um, for a low |vgs| that leaves the source its headroom
xfol vss in out out sg13_lv_pmos w=384u l=0.13u ng=64
cw out vss 40f
.ends out_buffer
