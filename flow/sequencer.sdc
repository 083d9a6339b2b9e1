current_design sequencer

# clk2 as the sampler makes it, from the clock bench (benches/clock.sp) at slow_hot with the
# routed clk2 pin's 30 fF: high for 556 to 566 ps, period alternating 1137 and 1168 ps, 20-80%
# edges of 41 ps. The waveform takes the shortest high time, so a path from the rising to the
# falling edge needs no uncertainty. The others take the 15 ps by which the short period, and
# the low time after an I- window (581 ps), fall short of the mean.
set period 1.1523
set high 0.556
set setup_uncertainty 0.02
create_clock -name clk2 -period $period -waveform [list 0 $high] [get_ports clk2]
set_clock_uncertainty -setup $setup_uncertainty [get_clocks clk2]
set_clock_uncertainty -rise_from [get_clocks clk2] -fall_to [get_clocks clk2] -setup 0
set_clock_uncertainty -hold 0.01 [get_clocks clk2]
set_input_transition 0.05 [get_ports clk2]

# lo_half is set and cleared with the rising edges (11 ps ahead to 26 ps after clk2 in the
# bench) and sampled on the falling edge
set_input_delay -clock clk2 -max 0.15 [get_ports lo_half]
set_input_delay -clock clk2 -min -0.1 [get_ports lo_half]
set_driving_cell -lib_cell sg13g2_inv_2 -pin Y [get_ports lo_half]

# rst_n reaches the reset synchronisers only
set_input_delay -clock clk2 0 [get_ports rst_n]
set_false_path -from [get_ports rst_n]

# phase outputs
# Latest: a select must reach 90% of its swing through its phase driver before its window
# opens at the sampling switch's gate (half the supply). At slow_hot an I window opens 1091 ps
# (I+) and 1106 ps (I-) after the rising clk2 edge that sets its select, a Q window 1113 and
# 1118 ps after the falling edge, and the driver takes 225 ps from its input to 90%. That
# leaves 866 ps after a rising edge and 888 ps after a falling one, rounded down to 860 and
# 880 ps, and more at the other corners (873 ps at slow_cold, 1028 ps at fast_cold). Each edge's outputs are captured by the
# opposite edge, so each bound is counted from the edge that launched them.
# The lags were measured from the edges themselves, short period included, so the bound after
# a falling edge adds back the clock uncertainty that its check takes off. The bound holds for
# an output's rising edge, which sets a select, read or reset. How late one may clear depends
# on how soon the next select on its node is set at the same corner, so the flow bench judges
# clearing by each node's break-before-make margin instead.
set latest_rise 0.86
set latest_fall 0.88
set earliest 0.1
set phases [get_ports {phase_i[*] phase_q[*]}]
set_output_delay -clock clk2 -clock_fall -max -rise [expr {$high - $latest_rise}] $phases
set_output_delay -clock clk2 -max -rise [expr {$period - $high - $latest_fall - $setup_uncertainty}] \
    -add_delay $phases

# Earliest: a select never clears before its sampling switch has opened.
set_output_delay -clock clk2 -min [expr {-$earliest}] -add_delay $phases
set_output_delay -clock clk2 -clock_fall -min [expr {-$earliest}] -add_delay $phases

# A select rises with its leading stage and falls with its trailing copy, and its OR gate
# passes no other edge of the two, so the other two edges are false paths.
set selects_i [get_ports {phase_i[0] phase_i[1] phase_i[2] phase_i[3] phase_i[4] phase_i[5]
    phase_i[6] phase_i[7] phase_i[8] phase_i[9] phase_i[10] phase_i[11]}]
set selects_q [get_ports {phase_q[0] phase_q[1] phase_q[2] phase_q[3] phase_q[4] phase_q[5]
    phase_q[6] phase_q[7] phase_q[8] phase_q[9] phase_q[10] phase_q[11]}]
set_false_path -rise_from [get_clocks clk2] -fall_to $selects_i
set_false_path -fall_from [get_clocks clk2] -rise_to $selects_i
set_false_path -fall_from [get_clocks clk2] -fall_to $selects_q
set_false_path -rise_from [get_clocks clk2] -rise_to $selects_q

# input stage of a phase driver (2 and 4 um of gate) with its line
set_load 0.012 $phases

# the sign-off derate, so that the flow repairs against it too
set_timing_derate -late 1.05
set_timing_derate -early 0.95
