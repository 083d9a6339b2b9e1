read_sdc $::env(SEQUENCER_SDC)
