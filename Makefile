# Receiver build, tests and sign-off

PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
DRAWN := tia_pair,postamp
CONFIG := signoff/receiver.toml
BENCHES := ac noise ripple offset eye startup tia_loop stage_loop cancel_loop bias_loop
empty :=
space := $(empty) $(empty)
TYPICAL := build/signoff/receiver.sim.$(subst $(space),+,$(BENCHES))/spec

.PHONY: all build build-folder stimulus layout layout-pictures setup test typical plots signoff ripple-prbs ripple-nodes crossed-corners device-study clean

all: build test

build: stimulus layout

# regenerate the PRBS7 stimulus and fail if it differs from the committed copy
stimulus: build-folder
	$(PYTHON) bench/prbs7.py --output build/prbs7.inc
	cmp build/prbs7.inc bench/prbs7.inc

# draw the TIA pair and the post-amplifier into build/layout
layout: build-folder
	$(KLAYOUT) -r layout/draw.py -rd cells=$(DRAWN)

# small pictures of the drawn cells for the documents
layout-pictures: layout
	$(KLAYOUT) -r layout/picture.py -rd cells=$(DRAWN)

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

test: setup
	$(PYTHON) -m pytest -v tests

# every bench at the typical corner, with the results table
typical: setup
	status=0; signoff sim $(CONFIG) $(BENCHES) --corner typical || status=$$?; \
	cat $(TYPICAL)/table.md; exit $$status

# datasheet plots from the last make typical
plots:
	$(PYTHON) measure/plots.py --spec $(TYPICAL)

signoff:
	signoff run $(CONFIG)

# PRBS7 eye with 100 MHz and 1 GHz supply tones, against the eye without them
ripple-prbs:
	signoff sim $(CONFIG) eye ripple_prbs --corner typical

# ripple of each stage's two halves after steps of 15 to 100 uA from the mean
ripple-nodes:
	signoff sim $(CONFIG) ripple_nodes --corner typical
	grep '^ripple step' build/signoff/receiver.sim.ripple_nodes/spec/ripple_nodes/typical/run.log

# shortest bench of each block at every process, supply end and temperature end
CROSSED_BENCHES := ac tia_loop stage_loop cancel_loop bias_loop startup
CROSSED_CORNERS := typical,slow_hot,fast_cold,fast_wcs,slow_bcs
JOBS ?= 4
crossed-corners: setup
	status=0; signoff sim bench/crossed.toml $(CROSSED_BENCHES) --corner $(CROSSED_CORNERS) \
		--at vdd=1.08,1.32 --at temp=0,100 --samples 0 -j $(JOBS) --out build/crossed || status=$$?; \
	cat build/crossed/spec/table.md; \
	$(PYTHON) measure/crossed_table.py build/crossed/spec/values.csv > build/crossed/crossings.md; \
	cat build/crossed/crossings.md; exit $$status

# inverter study, both-well forward bias and the chain's body current, two ngspice runs at a time
device-study: build-folder
	mkdir -p build/device_study
	$(PYTHON) measure/device_study.py --plot doc/device_study.png | tee build/device_study/table.md

build-folder:
	mkdir -p build

clean:
	rm -rf build
