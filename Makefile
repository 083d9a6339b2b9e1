PYTHON ?= python3
SIGNOFF ?= signoff

include rtl/rtl.mk

.PHONY: all deps build layout channel impulse test clean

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

test: deps build
	$(PYTHON) -m pytest -q tests
	$(SIGNOFF) run signoff/rio_sinc.toml

clean:
	rm -rf build
