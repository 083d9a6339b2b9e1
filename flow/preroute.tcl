# pre-route timing of the synthesised sequencer, ideal clocks, one Liberty corner
read_liberty $::env(PREROUTE_LIBERTY)
read_verilog build/rtl/sequencer_synth.v
link_design sequencer
read_sdc flow/sequencer.sdc
set_timing_derate -late 1.05
set_timing_derate -early 0.95

report_checks -path_delay max -group_path_count 4 -digits 3 -fields {slew cap fanout}
report_checks -path_delay min -group_path_count 4 -digits 3
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
