FLOW_BUILD := build/flow
FLOW_CONFIG := flow/config.mk

.PHONY: flow flow-bench

# the kit's stock OpenROAD flow, from the netlist of make synth to the routed database; its
# make lvs is left out, as it fails as installed. The netlist is not made again here, because
# the power bench reads it while the flow bench runs beside it. The flow's own makefile fails
# when run in parallel (no rule for 2_1_floorplan.sdc), and make test's -j2 reaches it through
# signoff, so it runs with -j1; its steps use NUM_CORES threads each.
flow:
	@test -s build/rtl/sequencer_synth.v || { echo "no build/rtl/sequencer_synth.v: run make synth"; exit 1; }
	@rm -rf $(FLOW_BUILD)
	@mkdir -p $(FLOW_BUILD)
	$(MAKE) -j1 --no-print-directory -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/$(FLOW_CONFIG) \
	  SEQUENCER_ROOT=$(CURDIR) WORK_HOME=$(CURDIR)/$(FLOW_BUILD) NUM_CORES=2 finish \
	  > $(FLOW_BUILD)/flow.log 2>&1 || { tail -40 $(FLOW_BUILD)/flow.log; exit 1; }

# the flow bench: the routed database at each Liberty corner alone, then the figures and the
# grouped delays, which must equal the committed include
FLOW_RESULTS := $(FLOW_BUILD)/results/ihp-sg13g2/sequencer/base
FLOW_LIBS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell

flow-bench: flow
	@for corner in slow typ fast; do \
	  case $$corner in slow) lib=slow_1p08V_125C;; typ) lib=typ_1p20V_25C;; fast) lib=fast_1p32V_m40C;; esac; \
	  FLOW_CORNER=$$corner FLOW_LIBERTY=$(FLOW_LIBS)_$$lib.lib FLOW_RESULTS=$(FLOW_RESULTS) \
	    openroad -no_splash -exit flow/timing.tcl > $(FLOW_BUILD)/timing_$$corner.log 2>&1 \
	    || { tail -20 $(FLOW_BUILD)/timing_$$corner.log; exit 1; }; \
	  grep -E '^(corner|setup_slack|hold_slack|delay|end)( |$$)' $(FLOW_BUILD)/timing_$$corner.log \
	    > $(FLOW_BUILD)/timing_$$corner.txt; \
	done
	python3 -m measure.flow --slow $(FLOW_BUILD)/timing_slow.txt --typ $(FLOW_BUILD)/timing_typ.txt \
	  --fast $(FLOW_BUILD)/timing_fast.txt --route-log $(FLOW_BUILD)/logs/ihp-sg13g2/sequencer/base/5_2_route.log \
	  --write $(FLOW_BUILD)/sequencer_delays.inc --committed benches/sequencer_delays.inc
