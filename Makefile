PDK_ROOT ?= /opt/pdk
MODELS := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models
PYTHON ?= python3
JOBS ?= 8

.PHONY: all rtl models gmid gmid-plot layout layout-plot rulecheck test signoff check startup clean model records-model

all: rtl models gmid model

# SEQUENCER FOR D_COSIM
rtl: build/sialdo_ctrl

build/sialdo_ctrl: rtl/sialdo_ctrl.sv
	@mkdir -p build
	iverilog -g2012 -o $@ $<

# MODEL HEADERS FOR BLOCK BENCHES
models: build/models_tt.spice build/models_ss.spice build/models_ff.spice build/models_tt_mismatch.spice

build/models_tt.spice: CORNER = tt
build/models_tt.spice: PASSIVE = typ
build/models_ss.spice: CORNER = ss
build/models_ss.spice: PASSIVE = wcs
build/models_ff.spice: CORNER = ff
build/models_ff.spice: PASSIVE = bcs
build/models_%.spice:
	@mkdir -p build
	printf '%s\n' \
	  '.lib $(MODELS)/cornerMOShv.lib mos_$(CORNER)' \
	  '.lib $(MODELS)/cornerMOSlv.lib mos_$(CORNER)' \
	  '.lib $(MODELS)/cornerRES.lib res_$(PASSIVE)' \
	  '.lib $(MODELS)/cornerCAP.lib cap_$(PASSIVE)' > $@

build/models_tt_mismatch.spice:
	@mkdir -p build
	printf '%s\n' \
	  '.lib $(MODELS)/cornerMOShv.lib mos_tt_mismatch' \
	  '.lib $(MODELS)/cornerMOSlv.lib mos_tt_mismatch' \
	  '.lib $(MODELS)/cornerRES.lib res_typ' \
	  '.lib $(MODELS)/cornerCAP.lib cap_typ' > $@

# GM/ID TABLES
gmid: build/models_tt.spice
	$(PYTHON) scripts/gmid.py --out build/gmid --models build/models_tt.spice

gmid-plot: build/models_tt.spice
	$(PYTHON) scripts/gmid.py --out build/gmid --models build/models_tt.spice --plot doc/gmid.png

# LAYOUT
layout: build/gds/loopcore.gds

build/gds/loopcore.gds: layout/loopcore.py
	$(PYTHON) layout/loopcore.py

layout-plot: build/gds/loopcore.gds
	$(PYTHON) layout/plot.py

# OWN LAYOUT RULES
# LU.b and the wide-metal spacing, which the sign-off DRC does not check
rulecheck: build/gds/loopcore.gds
	$(PYTHON) scripts/rulecheck.py build/gds/loopcore.gds --cell loopcore

# VERILOG-A MODEL
# signoff loads the compiled model in every run, through [spice] osdi in signoff/sialdo.toml
model: build/model/sialdo.osdi

build/model/sialdo.osdi: model/sialdo.va
	@command -v openvaf >/dev/null 2>&1 || { echo "make model: openvaf is not on PATH, so model/sialdo.va can't be compiled"; exit 1; }
	@mkdir -p build/model
	@openvaf $< -o $@ || { rm -f $@; echo "make model: openvaf failed on $<"; exit 1; }

# RECORDS FROM THE MODEL
# fits the model at each corner through signoff, then writes doc/records/model_*.md
records-model: all layout
	$(PYTHON) -m sialdo_meas.records

# TESTS AND SIGN-OFF
test: all
	$(PYTHON) -m pytest -q tests

signoff: all layout
	@status=0; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  echo "== signoff run $$config"; signoff run $$config -j $(JOBS) || status=1; \
	done; exit $$status

# CI: tests, every sign-off configuration, then the open list
check: all layout
	$(PYTHON) -m pytest -q tests
	$(PYTHON) scripts/rulecheck.py build/gds/loopcore.gds --cell loopcore
	@status=0; $(MAKE) --no-print-directory signoff || status=1; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

startup: all
	signoff sim signoff/sialdo.toml startup --corner tt --samples 0

clean:
	rm -rf build

# SEQUENCER BENCH AND FLOW
.PHONY: rtl-test flow

rtl-test:
	$(PYTHON) scripts/rtl_bench.py

flow:
	flow/run.sh
	$(PYTHON) scripts/flow_figures.py build/flow

# CALIBRATION RECORD FROM THE MODEL
# fits the model at tt through signoff, then runs the sequencer in d_cosim over planted offsets
.PHONY: records-calibration

records-calibration: all layout
	$(PYTHON) -m sialdo_meas.calibration

# DATASHEET
# the curves of doc/datasheet.md from runs into build/datasheet, at most two cores
.PHONY: datasheet
datasheet: all layout
	$(PYTHON) scripts/datasheet.py --jobs 2
