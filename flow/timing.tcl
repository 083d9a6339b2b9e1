# routed timing of the sequencer at one Liberty corner, with the routed parasitics
set results $::env(FLOW_RESULTS)

read_liberty $::env(FLOW_LIBERTY)
read_db $results/6_final.odb
read_sdc flow/sequencer.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]
set_timing_derate -late 1.05
set_timing_derate -early 0.95

puts "corner $::env(FLOW_CORNER)"
puts [format "setup_slack %.4f" [sta::time_sta_ui [sta::worst_slack_cmd max]]]
puts [format "hold_slack %.4f" [sta::time_sta_ui [sta::worst_slack_cmd min]]]

# clk2-to-output delay of every output, from each clk2 edge and for each output edge, with the
# output's slew, clearing edges included, which have no latest bound; the falling edge comes at
# the constraints' high time
set clock [get_clocks clk2]
set edge_time(rise) 0.0
set edge_time(fall) $high
set ports {}
foreach port [get_ports {phase_i[*] phase_q[*]}] {
    lappend ports [list [get_full_name $port] $port]
}
foreach entry [lsort -dictionary -index 0 $ports] {
    lassign $entry name port
    foreach from {rise fall} {
        foreach to {rise fall} {
            foreach limit {max min} {
                set ends [find_timing_paths -${from}_from $clock -${to}_to $port -unconstrained \
                    -path_delay $limit -group_path_count 1 -endpoint_path_count 1]
                if {[llength $ends] == 0} {
                    continue
                }
                set arrival [get_property [lindex [get_property [lindex $ends 0] points] end] arrival]
                set slew [get_property $port slew_${limit}_${to}]
                puts [format "delay %s %s %s %s %.4f %.4f" $name $from $to $limit \
                    [expr {$arrival - $edge_time($from)}] $slew]
            }
        }
    }
}

puts "end"
