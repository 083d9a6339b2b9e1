* out_buffer: PMOS source follower in its own n-well, drives a 0.3 pF ADC sampling capacitor

.subckt out_buffer vdd vss in out vbp
* 4 x the 50 uA reference of the bias block, same length and density: 200 uA
xsrc out vbp vdd vdd sg13_lv_pmos w=128u l=0.5u ng=16
* well tied to the source, so no body effect; near weak inversion for a low |vgs| and headroom above
xfol vss in out out sg13_lv_pmos w=96u l=0.13u ng=16
cw out vss 40f
.ends out_buffer
