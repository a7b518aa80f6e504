# labile-sampler
#   make        the whole circuit samples the full-scale tone in fast mode at typical: prints SFDR and
#               power and writes doc/plots/spectrum_fast.png
#   make test   everything CI runs: the measurement code's tests, then signoff run on every
#               configuration in signoff/, then the pending list
#   make blocks the block benches of the design review at typical (signoff sim, no row)
#   make crossings  the one-time crossing runs (outside CI; results recorded in doc/crossings.md)
#   make window the tone at both ends of the input common-mode window at all four corners (outside CI)
#   make sweep  SFDR against input frequency on the transistors at tt and ss_hot, six tones to 7.25 MHz
#   make layout the drawn core, build/gds/sh_core.gds, from layout/sh_core.tcl (Magic)
#   make layout-plot  doc/plots/sh_core_layout.png from the built GDS
#   make pex    its extraction with each MOS's fingers merged, build/pex/sh_core.spice
#   make model-check  one fit at tt against the transistors on three tones the fit never saw
#   make model-seeds  the model refitted at tt from three pairs of fit records, the spread of its SFDR
#   make model-spectrum  the model alone: 4096-sample spectra in both modes, SFDR against frequency
#   make logic  the logic's testbench around the model and its reset test (tb/run.sh, as signoff runs it)
#   make model-burst  a longer run of that testbench with another seed, summary in build/model-burst/
#   make plots  the datasheet's curves in doc/plots/ from the last whole signoff run, make model-check and
#               make model-spectrum (PLOT_LABEL names the run)
#   make flow   the ready logic through ORFS and the kit's DRC, in build/flow (doc/flow.md)
#   make cosim  the ready logic for the wake and mode benches' d_cosim instance, build/cosim/seq.vvp
PYTHON ?= python3
IVERILOG ?= iverilog
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
ROW_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
FAST_RUN := build/signoff/sampler.sim.sfdr_fast/spec/sfdr_fast/tt
CHECK_RUN ?= build/signoff/model-check

.PHONY: all spectrum test pytest signoff pending blocks crossings window sweep layout layout-plot pex clean \
  model-check model-seeds model-spectrum logic model-burst flow cosim plots

all: spectrum

# the core from its merged extraction (make pex), the other blocks from their schematics
spectrum: pex
	@echo "make: sfdr_fast at tt, extracted core (build/pex/sh_core.spice) with the other blocks' schematics"
	$(SIGNOFF) sim signoff/sampler.toml sfdr_fast --corner tt --samples 0
	$(PYTHON) -m measure.plot_spectrum $(FAST_RUN)/held.txt doc/plots/spectrum_fast.png \
	  --title "sfdr_fast, tt, extracted core (make): 1.875 MHz, 16 MS/s, 128 samples"

test: pytest pex cosim signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

signoff: cosim
	@mkdir -p build; set -e; for c in $(ROW_CONFIGS); do echo "== signoff run $$c"; $(SIGNOFF) run $$c | tee build/signoff-$$(basename $$c .toml).log; \
	  tail -n 1 build/signoff-$$(basename $$c .toml).log | grep -Eq '^SIGNOFF (PASS|OPEN)' || { echo "signoff run $$c did not pass or stand open"; exit 1; }; done

pending:
	@echo "== signoff/pending (every figure not yet met, every part not yet built)"
	@cat signoff/pending

BLOCK_BENCHES := sop_dc sop_step bufsf_dc bufsf_step bias_dc bias_wake bias_ripple lvlsh_tr lvlsh_order clkgen_tr supply_order vok_tr
blocks:
	@for b in $(BLOCK_BENCHES); do $(SIGNOFF) sim signoff/sampler.toml $$b --corner tt || exit 1; done

# each block's shortest bench at the crossings the specification's ranges allow (crossings/crossings.toml)
CROSS_CORNERS := sf_cross ff_hot_low ss_cap_bcs ff_cap_wcs
CROSS_BENCHES := lvlsh_tr clkgen_tr bias_dc sop_step bufsf_step vok_tr func
# one corner at a time: a bench's runs share one folder, which each signoff sim empties first
crossings: pex
	@mkdir -p build/crossings; for c in $(CROSS_CORNERS); do \
	  for b in $(CROSS_BENCHES); do $(SIGNOFF) sim crossings/crossings.toml $$b --corner $$c > build/crossings/$$b.$$c.log 2>&1 & done; \
	  wait; for b in $(CROSS_BENCHES); do tail -n 3 build/crossings/$$b.$$c.log; done; done

# sfdr_tone runs cycles x 0.25 MHz in 64 samples; each corner in its own folder
WINDOW_DIR := build/window
window: pex
	@mkdir -p $(WINDOW_DIR); for c in tt ss_hot ss_cold ff_cold; do \
	  $(SIGNOFF) sim signoff/sampler.toml sfdr_tone --corner $$c --at vcm=0.9,1.1 --at cycles=7 --samples 0 \
	    --out $(WINDOW_DIR)/$$c > $(WINDOW_DIR)/$$c.log 2>&1 & done; wait; grep -h '^sfdr_tone' $(WINDOW_DIR)/*.log

SWEEP_DIR := build/sweep
SWEEP_CYCLES := 3,7,13,19,25,29
sweep: pex
	@mkdir -p $(SWEEP_DIR); for c in tt ss_hot; do \
	  $(SIGNOFF) sim signoff/sampler.toml sfdr_tone --corner $$c --at vcm=1.0 --at cycles=$(SWEEP_CYCLES) --samples 0 \
	    --out $(SWEEP_DIR)/$$c > $(SWEEP_DIR)/$$c.log 2>&1 & done; wait; grep -h '^sfdr_tone' $(SWEEP_DIR)/*.log

MAGIC ?= magic
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
layout: build/gds/sh_core.gds

build/gds/sh_core.gds: layout/sh_core.tcl
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/sh_core.tcl

layout-plot: build/gds/sh_core.gds
	$(PYTHON) layout/plot_layout.py $< doc/plots/sh_core_layout.png

# Magic writes one MOS per finger, which simulates about 2.2 times slower than the schematic; the
# sampler's benches run the same extraction with each device's fingers merged back (doc/failures.md)
pex: build/pex/sh_core.spice

build/pex/sh_core.spice: build/gds/sh_core.gds layout/merge_fingers.py circuits/sh_core.spice circuits/sop.spice
	$(SIGNOFF) extract signoff/core.toml sh_core
	@mkdir -p build/pex
	$(PYTHON) layout/merge_fingers.py build/extracted/sh_core.spice $@

model-check: pex
	$(SIGNOFF) sim signoff/sampler.toml model_check --corner tt --out $(CHECK_RUN)

SEEDS_RUN ?= build/signoff/model-seeds
model-seeds: pex
	$(SIGNOFF) sim signoff/sampler.toml model_check_seeds --corner tt --out $(SEEDS_RUN)

model-spectrum:
	$(PYTHON) -m model.spectra --params model/params/tt.txt --out build/model

PLOT_RUN ?= build/signoff/sampler
PLOT_LABEL ?= signoff run in this folder
SWEEP_LABEL ?= make sweep in this folder
plots: model-spectrum layout-plot
	$(PYTHON) -m measure.plots --run $(PLOT_RUN) --check $(CHECK_RUN) --label "$(PLOT_LABEL)" \
	  --sweep $(SWEEP_DIR) --sweep-label "$(SWEEP_LABEL)"

# the model's parameters fitted at tt (model/extract.py through the model bench, committed)
MODEL_PARAMS ?= model/params/tt.txt

logic: $(MODEL_PARAMS)
	tb/run.sh $(MODEL_PARAMS)

BURST_DIR := build/model-burst
model-burst: $(MODEL_PARAMS)
	@mkdir -p $(BURST_DIR)
	iverilog -g2012 -s logic_tb -o $(BURST_DIR)/logic_tb.vvp rtl/seq.sv model/sampler.sv tb/logic_tb.sv
	vvp -n $(BURST_DIR)/logic_tb.vvp +model_params=$(MODEL_PARAMS) +seed=7 +bursts=300 +trials=16 \
	  +summary=$(BURST_DIR)/summary.txt > $(BURST_DIR)/run.log
	@echo "model parameters: $(MODEL_PARAMS)" | cat - $(BURST_DIR)/summary.txt
flow:
	flow/run.sh
cosim: build/cosim/seq.vvp

build/cosim/seq.vvp: rtl/seq.sv
	@mkdir -p build/cosim
	$(IVERILOG) -g2012 -o $@ $<

clean:
	rm -rf build
