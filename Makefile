PYTHON ?= python3
SIGNOFF ?= signoff

include rtl/rtl.mk

.PHONY: all deps build channel impulse test clean

all: build

build: cosim synth

deps:
	$(PYTHON) -m pip install -q --no-cache-dir --disable-pip-version-check -r requirements.txt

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
