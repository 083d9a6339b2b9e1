yosys -import

set liberty $::env(STDCELL_LIB)
set build $::env(RTL_BUILD)

read_liberty -lib $liberty
read_slang --keep-hierarchy rtl/sequencer.sv
hierarchy -check -top sequencer

# The rings must stay one-hot flops, so no FSM recoding. The reset copies keep their own
# modules until mapping is done, so that no pass merges them.
synth -top sequencer -flatten -nofsm

dfflibmap -liberty $liberty
opt_merge
abc -liberty $liberty
opt_clean

# The inverter that clocks the 28 falling-edge flops of the top level comes out as
# inv_1, which delays their outputs by about 350 ps at typical. A size 8 brings that
# back near the rising-edge flops.
chtype -set sg13g2_inv_8 sequencer/w:clk2 %co sequencer/t:sg13g2_inv_1 %i

# no opt_merge after this, or the reset copies become one flop again
setattr -mod -unset keep_hierarchy
flatten
yosys rename -hide w:*.*
opt_clean

# constants from tie cells, and a buffer on every output tapped from a ring flop
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
insbuf -buf sg13g2_buf_1 A X
opt_clean -purge

check -assert
tee -o $build/synth_stat.txt stat -liberty $liberty
write_verilog -noattr -noexpr $build/sequencer_mapped.v
