PDK_ROOT ?= /opt/pdk

# this fragment leaves the including Makefile's default goal alone
RTL_GOAL := $(.DEFAULT_GOAL)

RTL_BUILD := build/rtl
RTL_CORE := rtl/sequencer.sv
RTL_STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
RTL_LIBERTY := $(RTL_STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib

.PHONY: logic cosim synth

# The figure lines must both appear, so a bench that stops early fails here.
logic:
	@mkdir -p $(RTL_BUILD)
	@rm -f $(RTL_BUILD)/tb_sequencer.vvp $(RTL_BUILD)/logic.log
	iverilog -g2012 -Wall -o $(RTL_BUILD)/tb_sequencer.vvp rtl/tb_sequencer.sv $(RTL_CORE)
	vvp -n $(RTL_BUILD)/tb_sequencer.vvp > $(RTL_BUILD)/logic.log; \
	  status=$$?; grep -v '\$$finish called' $(RTL_BUILD)/logic.log; exit $$status
	@grep -q '^failures = [0-9]' $(RTL_BUILD)/logic.log
	@grep -q '^unknown_outputs = [0-9]' $(RTL_BUILD)/logic.log

cosim:
	@mkdir -p $(RTL_BUILD)
	@rm -f $(RTL_BUILD)/sequencer_cosim.vvp
	iverilog -g2012 -o $(RTL_BUILD)/sequencer_cosim.vvp rtl/sequencer_cosim.sv $(RTL_CORE)

synth:
	@mkdir -p $(RTL_BUILD)
	@rm -f $(RTL_BUILD)/sequencer_mapped.v $(RTL_BUILD)/sequencer_synth.v $(RTL_BUILD)/sequencer_synth.spice $(RTL_BUILD)/synth_stat.txt
	TMPDIR=/tmp STDCELL_LIB=$(RTL_LIBERTY) RTL_BUILD=$(RTL_BUILD) \
	  yosys -q -l $(RTL_BUILD)/synth.log -c rtl/synth.tcl
	python3 rtl/nand_selects.py $(RTL_BUILD)/sequencer_mapped.v $(RTL_BUILD)/sequencer_synth.v
	python3 rtl/to_spice.py $(RTL_BUILD)/sequencer_synth.v $(RTL_STDCELL)/spice/sg13g2_stdcell.spice \
	  $(RTL_BUILD)/sequencer_synth.spice

.DEFAULT_GOAL := $(RTL_GOAL)
