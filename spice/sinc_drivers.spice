* sinc_drivers: one path's 21 phase drivers, select, read and reset lines of sinc_core

.subckt sinc_driver vdd vss in out
* input stage: a fanout of four from a standard-cell output
xn1 mid in vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xp1 mid in vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
* about 100 fF of switch gates and line. 8/16 um rather than 4/8 um: the select's time to 90%
* at slow_hot is part of the sequencer's latest-output bound, which had 3 ps of routed slack
xn2 out mid vss vss sg13_lv_nmos w=8u l=0.13u ng=4
xp2 out mid vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8
* phase line across the array
cw out vss 20f
.ends sinc_driver

.subckt sinc_drivers vdd vss
+ in0 in1 in2 in3 in4 in5 in6 in7 in8 in9 in10 in11 in12 in13 in14 in15 in16 in17 in18 in19 in20
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 ph16 ph17 ph18 ph19 ph20
xd0 vdd vss in0 ph0 sinc_driver
xd1 vdd vss in1 ph1 sinc_driver
xd2 vdd vss in2 ph2 sinc_driver
xd3 vdd vss in3 ph3 sinc_driver
xd4 vdd vss in4 ph4 sinc_driver
xd5 vdd vss in5 ph5 sinc_driver
xd6 vdd vss in6 ph6 sinc_driver
xd7 vdd vss in7 ph7 sinc_driver
xd8 vdd vss in8 ph8 sinc_driver
xd9 vdd vss in9 ph9 sinc_driver
xd10 vdd vss in10 ph10 sinc_driver
xd11 vdd vss in11 ph11 sinc_driver
xd12 vdd vss in12 ph12 sinc_driver
xd13 vdd vss in13 ph13 sinc_driver
xd14 vdd vss in14 ph14 sinc_driver
xd15 vdd vss in15 ph15 sinc_driver
xd16 vdd vss in16 ph16 sinc_driver
xd17 vdd vss in17 ph17 sinc_driver
xd18 vdd vss in18 ph18 sinc_driver
xd19 vdd vss in19 ph19 sinc_driver
xd20 vdd vss in20 ph20 sinc_driver
.ends sinc_drivers
