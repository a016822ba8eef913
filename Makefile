# ===========================================================================
# Makefile: Arnad build, tests and sign-off
# ===========================================================================
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/arnad.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all setup rtl test check signoff adc settings-check crossings layout clean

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
# Encoder replay for the converter benches
# ---------------------------------------------------------------------------
rtl: build/rtl/encoder_replay.vvp

build/rtl/encoder_replay.vvp: rtl/encoder.sv tb/encoder_replay.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $^

# ---------------------------------------------------------------------------
# Tests and sign-off
# ---------------------------------------------------------------------------
test: setup
	$(PYTHON) -m pytest -q tests

signoff: rtl layout
	for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done

check: setup rtl layout
	$(PYTHON) -m pytest -q tests
	status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; \
	echo "--- signoff/pending"; cat signoff/pending; exit $$status

# ---------------------------------------------------------------------------
# Whole converter at typical, with its spectrum
# ---------------------------------------------------------------------------
adc: setup rtl layout
	$(SIGNOFF) sim $(CONFIG) adc --corner typ
	$(PYTHON) -m arnad.plot_spectrum build/signoff/arnad.sim.adc/spec/adc/typ doc/spectrum_typ.png

# ---------------------------------------------------------------------------
# The adc record at the tight and the fast simulator settings
# ---------------------------------------------------------------------------
ADC_RUN := build/signoff/arnad.sim.adc/spec/adc/typ

settings-check: setup rtl layout
	rm -rf build/settings && mkdir -p build/settings
	ARNAD_SETTINGS=tight $(SIGNOFF) sim $(CONFIG) adc --corner typ
	cp -r $(ADC_RUN) build/settings/tight
	ARNAD_SETTINGS=fast $(SIGNOFF) sim $(CONFIG) adc --corner typ
	cp -r $(ADC_RUN) build/settings/fast
	$(PYTHON) -m arnad.compare_settings build/settings/tight build/settings/fast

# ---------------------------------------------------------------------------
# Block benches at the crossings of the ranges, outside CI
# ---------------------------------------------------------------------------
# BENCHES="ota_ac ota_loop" narrows the run to those benches
crossings: setup rtl layout
	$(PYTHON) -m arnad.crossings $(BENCHES)

# ---------------------------------------------------------------------------
# Drawn first-stage MDAC: ota, mdac_array and mdac1 in build/layout
# ---------------------------------------------------------------------------
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout:
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/mdac1.tcl

clean:
	rm -rf build
