* input pins of the sequencer, typical corner: clk2 reaches the clock tree's root buffer (30 fF;
* the routed root buf_8 and its wire come to 20 fF), rst_n the resets of the two synchroniser
* first stages and nine copies (60 fF; 70 to 90 fF routed), lo_half one flop input (1.4 fF,
* below the smallest MIM, so a gate; about 10 fF with its routed wire)

.subckt sequencer_pins vss clk2 rst_n lo_half
xload_clk2 clk2 vss cap_cmim w=4.42u l=4.42u
xload_rst rst_n vss cap_cmim w=6.27u l=6.27u
xload_half vss lo_half vss vss sg13_lv_nmos w=0.84u l=0.13u ng=1
.ends sequencer_pins
