FLOW_BUILD := build/flow
FLOW_CONFIG := flow/config.mk

.PHONY: flow

# the kit's stock OpenROAD flow, synthesis to routed database; its make lvs is left out, as it
# fails as installed
flow: synth
	@rm -rf $(FLOW_BUILD)
	@mkdir -p $(FLOW_BUILD)
	$(MAKE) --no-print-directory -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/$(FLOW_CONFIG) \
	  SEQUENCER_ROOT=$(CURDIR) WORK_HOME=$(CURDIR)/$(FLOW_BUILD) NUM_CORES=2 finish \
	  > $(FLOW_BUILD)/flow.log 2>&1 || { tail -40 $(FLOW_BUILD)/flow.log; exit 1; }
