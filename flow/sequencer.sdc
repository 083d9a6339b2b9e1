current_design sequencer

# clk2 as the sampler makes it, from the clock bench (benches/clock.sp) at slow_hot:
# high for 556 to 565 ps, period alternating 1137 and 1168 ps, 20-80% edges of 96 ps.
# The waveform takes the shortest high time. The uncertainty covers the short period and
# the low time after an I- window (581 ps), each 15 ps short of the mean.
set period 1.1523
set high 0.556
create_clock -name clk2 -period $period -waveform [list 0 $high] [get_ports clk2]
set_clock_uncertainty -setup 0.02 [get_clocks clk2]
set_clock_uncertainty -hold 0.01 [get_clocks clk2]
set_input_transition 0.1 [get_ports clk2]

# lo_half is set and cleared with the rising edges (6 to 57 ps ahead of clk2 in the bench)
# and sampled on the falling edge
set_input_delay -clock clk2 -max 0.15 [get_ports lo_half]
set_input_delay -clock clk2 -min -0.1 [get_ports lo_half]
set_driving_cell -lib_cell sg13g2_inv_2 -pin Y [get_ports lo_half]

# rst_n reaches the reset synchronisers only
set_false_path -from [get_ports rst_n]

# phase outputs
# Latest: a select must reach 90% of its swing through its phase driver before its window
# opens at the sampling switch's gate (half the supply). At slow_hot the I+ window opens
# 1046 ps after the clk2 edge that sets its select (the other three windows 1061 to 1073 ps)
# and the driver takes 291 ps from its input to 90%, which leaves 755 ps. The other corners
# leave 772 ps (slow_cold) to 982 ps (fast_cold).
# Each edge's outputs are captured by the opposite edge, so the bound is counted from the
# edge that launched them.
set latest 0.75
set earliest 0.1
set phases [get_ports {phase_i[*] phase_q[*]}]
set_output_delay -clock clk2 -clock_fall -max [expr {$high - $latest}] $phases
set_output_delay -clock clk2 -max [expr {$period - $high - $latest}] -add_delay $phases

# Earliest: a select never clears before its sampling switch has opened.
set_output_delay -clock clk2 -min [expr {-$earliest}] -add_delay $phases
set_output_delay -clock clk2 -clock_fall -min [expr {-$earliest}] -add_delay $phases

# input stage of a phase driver (1 and 2 um of gate) with its line
set_load 0.006 $phases
