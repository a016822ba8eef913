# ===========================================================================
# Makefile: Arnad build, tests and sign-off
# ===========================================================================
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/arnad.toml

.PHONY: all setup rtl test check signoff adc clean

all: rtl

# ---------------------------------------------------------------------------
# Set-up
# ---------------------------------------------------------------------------
setup: build/.setup

build/.setup: requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt
	touch $@

# ---------------------------------------------------------------------------
# Encoder for d_cosim
# ---------------------------------------------------------------------------
rtl: build/rtl/encoder_cosim.vvp

build/rtl/encoder_cosim.vvp: rtl/encoder.sv tb/encoder_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $^

# ---------------------------------------------------------------------------
# Tests and sign-off
# ---------------------------------------------------------------------------
test: setup
	$(PYTHON) -m pytest -q tests

signoff: rtl
	$(SIGNOFF) run $(CONFIG)

check: setup rtl
	$(PYTHON) -m pytest -q tests
	$(SIGNOFF) run $(CONFIG); status=$$?; \
	echo "--- signoff/pending"; cat signoff/pending; exit $$status

# ---------------------------------------------------------------------------
# Whole converter at typical, with its spectrum
# ---------------------------------------------------------------------------
adc: setup rtl
	$(SIGNOFF) sim $(CONFIG) adc --corner typ
	$(PYTHON) -m arnad.plot_spectrum build/signoff/arnad.sim.adc/spec/adc/typ doc/spectrum_typ.png

clean:
	rm -rf build
