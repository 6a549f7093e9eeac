# ============================================================================
# Makefile            amrx netlists, stimuli, decoder and checks
# ============================================================================

SHELL    := /bin/bash
PDK_ROOT ?= /opt/pdk
PDK      := ihp-sg13g2
export PDK PDK_ROOT

XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
XSCHEM   := xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1'
IVERILOG := iverilog -g2012 -Wall
MAGICRC  := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3

LEAVES   := amrx_sense amrx_gm amrx_cmfb amrx_servo amrx_slicer amrx_bias
CELLS    := amrx_sense amrx_biquad amrx_servo amrx_slicer amrx_bias

NETLISTS := $(CELLS:%=build/netlist/%.spice)
STIMULI  := build/stim/ber.inc build/stim/step.inc build/stim/carrier.inc
DECODER  := build/sim/miller_tb.vvp
LAYOUT   := build/layout/amrx_biquad.gds build/layout/amrx_sense.gds
EXTRACTED := build/extracted/amrx_sense.spice
MODEL    := build/sim/amrx_model.vvp

.PHONY: all netlists layout model picture area plots sim test unit signoff crossings clean
all: netlists $(STIMULI) $(DECODER) $(LAYOUT) $(EXTRACTED) $(MODEL)
netlists: $(NETLISTS)
layout: $(LAYOUT) $(EXTRACTED)
model: $(MODEL)

# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------

build/xschem/%.spice: xschem/%.sch | build/xschem
	mkdir -p $(HOME)/.xschem
	$(XSCHEM) -o build/xschem -N $*.spice $<
	grep -q '^\.subckt $* ' $@ || { echo "$@: no .subckt $*" >&2; rm -f $@; exit 1; }

build/netlist/%.spice: build/xschem/%.spice | build/netlist
	cp $< $@

# the biquad cell carries its leaves
build/netlist/amrx_biquad.spice: build/xschem/amrx_gm.spice build/xschem/amrx_cmfb.spice \
                                 spice/amrx_biquad.spice | build/netlist
	cat $^ > $@

build/xschem build/netlist build/stim build/sim build/layout build/extracted build/logs build/crossings:
	mkdir -p $@

# ----------------------------------------------------------------------------
# Stimuli and decoder
# ----------------------------------------------------------------------------

build/sim/miller_stim.vvp: tb/miller_stim.sv rtl/miller_encoder.sv rtl/prbs7.sv | build/sim
	$(IVERILOG) -o $@ $^

build/sim/miller_tb.vvp: tb/miller_tb.sv rtl/miller_check.sv rtl/prbs7.sv | build/sim
	$(IVERILOG) -o $@ $^

# 4 preamble ones set the slicer before the checked bits at 3 us
# ber: 127 bits; step: 70 bits, steps at bits 0 and 35; carrier: 50 bits, on at bit 0
build/stim/ber.inc: build/sim/miller_stim.vvp | build/stim
	vvp -n $< +bits=127 +lead_ns=3000 +preamble_bits=4 +edge_ns=20 +out=$@

build/stim/step.inc: build/sim/miller_stim.vvp | build/stim
	vvp -n $< +bits=70 +lead_ns=3000 +preamble_bits=4 +edge_ns=20 +out=$@

build/stim/carrier.inc: build/sim/miller_stim.vvp | build/stim
	vvp -n $< +bits=50 +lead_ns=3000 +preamble_bits=4 +edge_ns=20 +out=$@

# ----------------------------------------------------------------------------
# Model
# ----------------------------------------------------------------------------

# the runner drives the same encoder and decoder as the transistor benches
$(MODEL): $(wildcard model/*.sv) rtl/prbs7.sv rtl/miller_encoder.sv rtl/miller_check.sv | build/sim
	$(IVERILOG) -s amrx_model_tb -o $@ $^

# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------

# magic reads no console input here, so a script error ends the run
build/layout/%.gds: layout/%.tcl layout/draw.tcl layout/extblock.py | build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl \
	    < /dev/null > build/layout/$*.log 2>&1 || { tail -20 build/layout/$*.log; exit 1; }
	test -s $@ || { tail -20 build/layout/$*.log; exit 1; }
	$(PYTHON_EXE) layout/extblock.py $@

# the sense amplifier's own extraction, parallel fingers merged, which the
# chain benches simulate (extracted in signoff/amrx.toml and amrx_sense.toml)
build/extracted/%.spice: build/layout/%.gds build/netlist/%.spice layout/extract.tcl layout/extracted.py | build/extracted
	rm -f $@ build/extracted/$*.raw.spice
	CELL=$* magic -dnull -noconsole -rcfile $(MAGICRC) layout/extract.tcl \
	    < /dev/null > build/extracted/$*.log 2>&1 || { tail -20 build/extracted/$*.log; exit 1; }
	test -s build/extracted/$*.raw.spice || { tail -20 build/extracted/$*.log; exit 1; }
	python3 layout/extracted.py build/extracted/$*.raw.spice build/netlist/$*.spice $* $@

# the committed pictures of the layouts, remade by hand after a layout change
picture: $(LAYOUT) layout/render.py
	for gds in $(LAYOUT); do \
	    $(PYTHON_EXE) layout/render.py $$gds doc/$$(basename $$gds .gds)_layout.png || exit 1; \
	done

# device footprints of every block, for the datasheet's area table
area: netlists
	cat $(NETLISTS) spice/amrx.spice | grep -v '^\.include' > build/area.spice
	python3 tools/device_area.py build/area.spice $(CELLS) amrx | tee build/area.txt

# ----------------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------------

# the machine's python has no matplotlib, so the plots get a venv of their own
RUN        ?= build/signoff/amrx
PLOTS_VENV := build/plots/venv
MATPLOTLIB := matplotlib==3.11.2

$(PLOTS_VENV)/matplotlib.stamp:
	rm -rf $(PLOTS_VENV)
	python3 -m venv $(PLOTS_VENV)
	$(PLOTS_VENV)/bin/pip install --disable-pip-version-check -q $(MATPLOTLIB)
	touch $@

# the datasheet's plots from the records of a signoff run, into doc/
plots: $(PLOTS_VENV)/matplotlib.stamp tools/plots.py
	$(PLOTS_VENV)/bin/python tools/plots.py $(RUN)

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

sim: all
	signoff sim signoff/amrx.toml ber --corner tt

unit: all
	set -o pipefail; python3 tests/run.py 2>&1 | tee build/unit.log

CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MAIN     := signoff/amrx.toml
BLOCKS   := $(filter-out $(MAIN),$(CONFIGS))

# the drawn blocks' configurations are short, so they run beside the chain's
# and print when it ends; every one runs whole, and any failure fails
signoff: all | build/logs
	@echo "== signoff/pending"; cat signoff/pending
	status=0; pids=""; \
	for config in $(BLOCKS); do \
	    name=$$(basename $$config .toml); \
	    signoff run $$config > build/logs/$$name.log 2>&1 & pids="$$pids $$!:$$name"; \
	done; \
	signoff run $(MAIN) || status=1; \
	for entry in $$pids; do \
	    wait $${entry%%:*} || status=1; \
	    echo "== signoff run signoff/$${entry#*:}.toml"; cat build/logs/$${entry#*:}.log; \
	done; \
	exit $$status

test: unit signoff

# once, outside CI, at the default codes and without mismatch; the logs are
# read into doc/crossings.rst
CROSSING_CORNERS := ss_hot,ff_cold,ff_hot_low,tt_wcs,tt_bcs
CROSSING_SIM     := signoff sim crossings/amrx_crossings.toml

crossings: all | build/crossings
	for bench in ac sense loops; do \
	    $(CROSSING_SIM) $$bench --corner $(CROSSING_CORNERS) --at gain_code=1 > build/crossings/$$bench.log 2>&1; \
	    echo "$$bench: exit $$?"; tail -n 12 build/crossings/$$bench.log; \
	done
	$(CROSSING_SIM) startup --corner $(CROSSING_CORNERS) > build/crossings/startup.log 2>&1; \
	    echo "startup: exit $$?"; tail -n 12 build/crossings/startup.log
	$(CROSSING_SIM) slicer --corner $(CROSSING_CORNERS) --samples 0 > build/crossings/slicer.log 2>&1; \
	    echo "slicer: exit $$?"; tail -n 12 build/crossings/slicer.log

clean:
	rm -rf build
