set ::clock_tree_built 1
read_sdc $::env(SEQUENCER_SDC)

# the tree is balanced as built; upsized leaf buffers only load its root
set_dont_touch [get_cells clkbuf_*]
repair_timing_helper
unset_dont_touch [get_cells clkbuf_*]

detailed_placement
check_placement -verbose
