* input pins of the sequencer with their routed wires, typical corner: clk2 reaches the clock
* tree's root buffer (30 fF; the routed root buf_8 and its wire come to 20 fF), rst_n the resets
* of the two synchroniser first stages and nine copies (90 fF routed, the most of the extraction),
* lo_half one flop input and its wire (10 fF routed)

.subckt sequencer_pins vss clk2 rst_n lo_half
xload_clk2 clk2 vss cap_cmim w=4.42u l=4.42u
xload_rst rst_n vss cap_cmim w=7.7u l=7.7u
xload_half lo_half vss cap_cmim w=2.55u l=2.55u
.ends sequencer_pins
