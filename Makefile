# Receiver build, tests and sign-off

PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
DRAWN := tia_pair,postamp
CONFIG := signoff/receiver.toml
BENCHES := ac noise ripple offset eye startup tia_loop stage_loop cancel_loop bias_loop model

.PHONY: all build build-folder stimulus layout model layout-pictures setup test typical plots datasheet-runs datasheet-plots signoff ripple-prbs ripple-nodes crossed-corners crossed-record device-study model-fit model-patterns model-eye model-runs clean

all: build test

build: stimulus layout model

# compile the Verilog-A model for ngspice
model: build-folder
	openvaf model/rx_afe.va -o build/rx_afe.osdi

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
# signoff sim exits 1 while any row is missed at typical, the two out-of-reach ripple rows included.
TYPICAL := build/typical
typical: setup build
	@echo "typical: signoff sim $(CONFIG) $(BENCHES) --corner typical --out $(TYPICAL)"
	@echo "typical: every bench at typical with the mismatch samples, figures printed once every run has ended"
	@status=0; signoff sim $(CONFIG) $(BENCHES) --corner typical --out $(TYPICAL) || status=$$?; \
	echo "typical: table of $(TYPICAL)/spec/table.md, signoff sim exited with $$status"; \
	cat $(TYPICAL)/spec/table.md; exit $$status

# runs of the datasheet's curves, each group in a folder of build/datasheet
DATASHEET := build/datasheet
CORNERS := typical,slow_hot,slow_cold,fast_cold
NOISE_CORNERS := typical,slow_hot
EYE_CORNERS := typical,slow_hot
SUPPLIES := 1.08,1.2,1.32
TEMPERATURES := 0,27,100
DATASHEET_JOBS := 3

# run one group, keeping its command beside its folder
# signoff sim exits 1 for a missed row as well as for a failed run, and supply ripple is
# missed at every corner, so a group fails only when signoff stops with an error of its own
# or a run line carries anything but figures.
define datasheet-group
{ command="signoff sim $(CONFIG) $(2) --samples 0 -j $(DATASHEET_JOBS) --out $(DATASHEET)/$(1)"; \
  echo "datasheet-runs: $$command"; echo "$$command" > $(DATASHEET)/$(1).command; \
  $$command > $(DATASHEET)/$(1).log; code=$$?; cat $(DATASHEET)/$(1).log; \
  [ $$code -le 1 ] && awk '/^row |^Not a sign-off/ { next } \
    { runs++; line = $$0; sub(/^[^:]*: /, ""); count = split($$0, words, ", "); \
      for (i = 1; i <= count; i++) if (words[i] !~ /^[A-Za-z_][A-Za-z0-9_]*=[-+0-9.eE]+$$/) \
        { print "datasheet-runs: failed run: " line; failed = 1; break } } \
    END { exit failed || !runs }' $(DATASHEET)/$(1).log; }
endef

datasheet-runs: setup build
	mkdir -p $(DATASHEET)
	@status=0; \
	$(call datasheet-group,zt_corners,ac --corner $(CORNERS)) || status=1; \
	$(call datasheet-group,pvt,ac --corner typical --at vdd=$(SUPPLIES) --at temp=$(TEMPERATURES)) || status=1; \
	$(call datasheet-group,noise,noise --corner $(NOISE_CORNERS)) || status=1; \
	$(call datasheet-group,eye,eye --corner $(EYE_CORNERS)) || status=1; \
	$(call datasheet-group,ripple,ripple ripple_tones --corner typical) || status=1; \
	$(call datasheet-group,body_bias,offset --corner $(CORNERS) --at temp=$(TEMPERATURES)) || status=1; \
	$(call datasheet-group,supply_split,supply_split --corner $(CORNERS)) || status=1; \
	$(call datasheet-group,model,model --corner $(CORNERS)) || status=1; \
	if [ $$status -ne 0 ]; then echo "datasheet-runs: a group failed, see its log in $(DATASHEET)"; fi; \
	exit $$status

# every datasheet figure into doc/ from the last make datasheet-runs
datasheet-plots: setup
	$(PYTHON) measure/datasheet_plots.py --runs $(DATASHEET) --out doc

plots: datasheet-plots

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
CROSSED_BENCHES := ac noise eye tia_loop stage_loop cancel_loop bias_loop startup
CROSSED_CORNERS := typical,slow_hot,fast_cold,fast_wcs,slow_bcs
JOBS ?= 4
crossed-corners: setup
	status=0; signoff sim bench/crossings.toml $(CROSSED_BENCHES) --corner $(CROSSED_CORNERS) \
		--at vdd=1.08,1.32 --at temp=0,100 --samples 0 -j $(JOBS) --out build/crossed || status=$$?; \
	$(MAKE) crossed-record; exit $$status

# write the record of the last crossed-corner run into doc/
crossed-record:
	{ echo "# Crossed corners"; echo; \
	  echo "Generated by \`make crossed-corners\` (\`measure/crossed_table.py\`) from \`signoff sim bench/crossings.toml $(CROSSED_BENCHES) --corner $(CROSSED_CORNERS) --at vdd=1.08,1.32 --at temp=0,100 --samples 0\`. Do not edit it by hand. \`tia_pair\` and \`postamp\` are simulated on their extracted netlists and the other cells as schematics, which signoff labels as a schematic run."; echo; \
	  $(PYTHON) measure/crossed_table.py build/crossed/spec/values.csv; echo; \
	  echo "## Rows over every crossing, as signoff judged them"; echo; cat build/crossed/spec/table.md; } > doc/crossed_corners.md
	cat doc/crossed_corners.md

# inverter study, both-well forward bias and the chain's body current, two ngspice runs at a time
device-study: build-folder
	mkdir -p build/device_study
	$(PYTHON) measure/device_study.py --plot doc/device_study.png | tee build/device_study/table.md

# long records on the Verilog-A model, from the fitted wrappers in MODEL_DIR/CORNER
MODEL_DIR ?= build/model
RECORD_CORNERS ?= typical slow_hot
PATTERNS := build/records/patterns
RECORD_MODELS = $(addprefix $(MODEL_DIR)/,$(RECORD_CORNERS))

model-patterns: build-folder
	mkdir -p $(PATTERNS)
	$(PYTHON) bench/long_patterns.py eye --output $(PATTERNS)/eye.inc
	$(PYTHON) bench/long_patterns.py eye --low 115e-6 --high 125e-6 --output $(PATTERNS)/eye_small.inc
	$(PYTHON) bench/long_patterns.py runs --output $(PATTERNS)/runs.inc
	$(PYTHON) bench/long_patterns.py dark --output $(PATTERNS)/dark.inc

# PRBS15 eye, bathtub and sensitivity
# fit the model at every corner into MODEL_DIR
model-fit: setup build
	signoff sim $(CONFIG) model --corner $(CORNERS) --samples 0 -j 4 --out build/model-fit

model-eye: setup model model-fit model-patterns
	$(PYTHON) measure/model_records.py eye --patterns $(PATTERNS) $(RECORD_MODELS)

# baseline wander over runs of equal bits, and recovery from loss of light
model-runs: setup model model-fit model-patterns
	$(PYTHON) measure/model_records.py runs --patterns $(PATTERNS) $(RECORD_MODELS)

build-folder:
	mkdir -p build

clean:
	rm -rf build
