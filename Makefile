# Receiver build, tests and sign-off

PYTHON ?= python3
CONFIG := signoff/receiver.toml
BENCHES := ac noise ripple offset eye startup tia_loop stage_loop cancel_loop
empty :=
space := $(empty) $(empty)
TYPICAL := build/signoff/receiver.sim.$(subst $(space),+,$(BENCHES))/spec

.PHONY: all build build-folder stimulus setup test typical plots signoff ripple-prbs ripple-nodes device-study clean

all: build test

build: stimulus

# regenerate the PRBS7 stimulus and fail if it differs from the committed copy
stimulus: build-folder
	$(PYTHON) bench/prbs7.py --output build/prbs7.inc
	cmp build/prbs7.inc bench/prbs7.inc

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

device-study:
	$(PYTHON) measure/device_study.py --plot doc/device_study.png | tee build/device_study/table.md

build-folder:
	mkdir -p build

clean:
	rm -rf build
