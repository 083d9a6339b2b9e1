* input pins of the synthesised sequencer, from the typical Liberty: clk2 reaches 29 flop clocks,
* an inv_8 and the five inv_1 of the falling reset copies (120 fF), rst_n the resets of the two
* synchroniser stages and nine copies (60 fF), lo_half one flop input (1.4 fF, below the
* smallest MIM, so a gate)

.subckt sequencer_pins vss clk2 rst_n lo_half
xload_clk2 clk2 vss cap_cmim w=4.42u l=4.42u
xload_rst rst_n vss cap_cmim w=6.27u l=6.27u
xload_half vss lo_half vss vss sg13_lv_nmos w=0.84u l=0.13u ng=1
.ends sequencer_pins
