PYTHON ?= python3
SIGNOFF ?= signoff

include rtl/rtl.mk
include flow/flow.mk

.PHONY: all deps build layout channel impulse skew crossed compression receiver-nf model datasheet test signoff-sinc-core signoff-channel clean

all: build

build: cosim synth layout

deps:
	$(PYTHON) -m pip install -q --no-cache-dir --disable-pip-version-check -r requirements.txt

# drawn I-path sinc^2 bank: build/layout/sinc_core.mag and .gds
layout:
	mkdir -p build/layout
	rm -f build/layout/sinc_core.mag build/layout/sinc_core.gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/sinc_core.tcl > build/layout/magic.log
	test -s build/layout/sinc_core.mag && test -s build/layout/sinc_core.gds

# typical corner of the whole channel, and its output spectrum
channel: deps build
	-$(SIGNOFF) sim signoff/rio_sinc.toml channel --corner typical --samples 0
	$(PYTHON) -m measure.channel build/signoff/rio_sinc.sim.channel/spec/channel/typical/channel.txt --png doc/channel_spectrum.png

# sinc^2 coefficients referred to dec, recorded in doc/impulse_response.rst
impulse: deps build
	$(SIGNOFF) sim signoff/rio_sinc.toml impulse --corner typical

# settle-length runs at every corner with lo_qp 100 ps early and late: bank 0 must see
# its four windows, as with exact LO phases, or the ring has not loaded in step.
# One --at value a call, because signoff runs a call's values side by side.
SKEW_CORNERS := typical slow_cold slow_hot fast_cold fast_hot
SKEW_DELAYS := -100p 100p

skew: deps build
	@mkdir -p build/skew
	@rm -f build/skew/*.log
	@for corner in $(SKEW_CORNERS); do for delay in $(SKEW_DELAYS); do \
	  $(SIGNOFF) sim signoff/rio_sinc.toml settle --corner $$corner --at lo_qp_skew=$$delay \
	    > build/skew/$$corner$$delay.log 2>&1; \
	  grep '^settle ' build/skew/$$corner$$delay.log; \
	done; done
	@test $$(cat build/skew/*.log | grep -c '^settle .*windows=4$$') -eq 10

# each block's short benches at the crossings of benches/crossed_corners.toml, then the
# channel at the crossings of least and most predicted gain; recorded in doc/crossed_corners.rst
CROSSED_BENCHES := match,noise,stability,startup,lnta_terms,settle

crossed: deps build
	$(PYTHON) -m measure.crossed --benches $(CROSSED_BENCHES) --extremes lnta_terms.predicted_gain_db \
	  --jobs 4 --out doc/crossed_corners.rst

# gain against input level at typical and slow_cold, recorded in doc/compression.rst
compression: deps build
	$(PYTHON) -m measure.compression --corners typical,slow_cold --levels=-40,-30,-25,-20,-15 \
	  --jobs 8 --out doc/compression.rst

# the real-number model's 0 to 2 GHz sweep at typical, in doc/model_sweep.png and doc/model_sweep.rst
MODEL_RUN := build/signoff/rio_sinc.sim.model/spec/model/typical

model: deps build
	$(SIGNOFF) sim signoff/rio_sinc.toml model --corner typical
	cp $(MODEL_RUN)/model_sweep.png doc/model_sweep.png
	cp $(MODEL_RUN)/model_mc.png doc/model_mc.png
	$(PYTHON) -m measure.model sweep-doc $(MODEL_RUN)/model_sweep.txt --out doc/model_sweep.rst \
	  --run "signoff sim signoff/rio_sinc.toml model --corner typical"

# receiver noise figure estimate from the last sign-off run's report, in doc/receiver_nf.rst
receiver-nf: deps
	$(PYTHON) -m measure.receiver_nf --report build/signoff/rio_sinc/report.json --out doc/receiver_nf.rst

# the datasheet's per-corner table from the last sign-off runs of both configurations
datasheet: deps
	$(PYTHON) -m measure.corner_table --out doc/corner_table.rst \
	  --run signoff/rio_sinc.toml=build/signoff/rio_sinc --run signoff/sinc_core.toml=build/signoff/sinc_core \
	  --source "logic=RTL in Icarus" --source "centroid=drawn layout" \
	  --source "model=model, block simulations with extracted sinc_core" \
	  --source "flow=routed sequencer in OpenSTA" --source "wiring=extracted sinc_core, ideal switches"

# both sign-offs side by side, each printed when it ends; the channel's nine long runs and the
# power run all start at once, so no long run waits for a core
test: deps build
	$(PYTHON) -m pytest -q tests
	$(MAKE) --no-print-directory -j2 --output-sync=target signoff-sinc-core signoff-channel
	@echo "signoff/pending:"
	@cat signoff/pending

signoff-sinc-core:
	$(SIGNOFF) run signoff/sinc_core.toml

signoff-channel:
	$(SIGNOFF) run -j 12 signoff/rio_sinc.toml

clean:
	rm -rf build
