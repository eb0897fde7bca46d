# ==============================================================================
# Makefile    build the logic co-simulation and run benches
# ==============================================================================

CONFIG  ?= signoff/assira.toml
BENCH   ?= conv
CORNER  ?= tt
BUILD   := build
COSIM   := $(BUILD)/cosim/assira_cosim.vvp
RTL     := $(wildcard rtl/*.sv)

.PHONY: all cosim convert five bench test signoff clean

all: cosim

# ------------------------------------------------------------------------------
# Logic for ngspice
# ------------------------------------------------------------------------------

cosim: $(COSIM)

$(COSIM): $(RTL) tb/assira_cosim.sv model/assira_sar.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -s assira_cosim -o $@ tb/assira_cosim.sv model/assira_sar.sv $(RTL)

# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------

# The five codes of the conversion bench at the typical corner, with the
# model's codes beside them
convert: cosim layout
	signoff sim $(CONFIG) conv --corner tt

# The five codes through the model at every corner, in seconds, from the
# committed parameters
five:
	for corner in $(MODEL_CORNERS); do \
	    echo "$$corner"; \
	    python3 model/run.py five $(PARAMS)/$$corner.txt --folder $(BUILD)/model/$$corner || exit 1; \
	done

# One bench at one corner, e.g. make bench BENCH=ota_dc CORNER=slow
bench: cosim layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Own tests, then the whole sign-off; its last line is the verdict.
test: cosim layout
	python3 -m pip install --no-cache-dir -q pytest numpy
	python3 -m pytest -q tests
	$(MAKE) --no-print-directory signoff

# The three configurations run side by side, each logging to build/; the
# drawn core and the crossings print first, the converter's verdict last.
# The two short configurations take two cores and one, so that the
# converter's whole-circuit benches, the longest, keep most of the machine.
# They run at normal priority because on a 2-core machine a run at the lowest
# priority waits behind the converter's for longer than its time limit.
signoff: cosim layout
	mkdir -p $(BUILD)
	status=0; \
	signoff run -j 2 signoff/integrator.toml > $(BUILD)/signoff_integrator.log 2>&1 & integrator=$$!; \
	signoff run -j 1 signoff/crossings.toml > $(BUILD)/signoff_crossings.log 2>&1 & crossings=$$!; \
	signoff run $(CONFIG) > $(BUILD)/signoff_assira.log 2>&1 || status=1; \
	wait $$integrator || status=1; \
	wait $$crossings || status=1; \
	echo "Open items of signoff/pending:"; \
	grep -v -e '^#' -e '^ *$$' signoff/pending || echo "none"; \
	cat $(BUILD)/signoff_integrator.log $(BUILD)/signoff_crossings.log $(BUILD)/signoff_assira.log; \
	exit $$status

# ------------------------------------------------------------------------------
# Model
# ------------------------------------------------------------------------------

.PHONY: trim params sweep logic flow

MODEL_CORNERS := tt slow fast
PARAMS        := model/corners

# The model bench at one corner: its block simulations, then the tester trim
# on the model, printing T and the INL before and after, e.g.
# make trim CORNER=slow. signoff sim exits non-zero on any missed row, the
# stretch row too, so the bench's own line of figures decides.
trim: cosim layout
	mkdir -p $(BUILD)/trim
	-signoff sim $(CONFIG) model --corner $(CORNER) --out $(BUILD)/trim/$(CORNER) \
	    > $(BUILD)/trim/$(CORNER).log 2>&1
	grep -q -e '^model $(CORNER): inl_' $(BUILD)/trim/$(CORNER).log || \
	    { tail -20 $(BUILD)/trim/$(CORNER).log; exit 1; }
	grep -h -e '^model $(CORNER): inl_' $(BUILD)/trim/$(CORNER).log | tr ',' '\n' | \
	    grep -e 'trim=' -e 'inl_' | sed 's/^model $(CORNER): //; s/^ //'

# The committed parameters of each corner, from the model bench's block
# simulations (a few minutes a corner)
params: cosim layout
	mkdir -p $(BUILD)/trim
	for corner in $(MODEL_CORNERS); do \
	    $(MAKE) --no-print-directory trim CORNER=$$corner || exit 1; \
	    python3 model/run.py keep $(BUILD)/trim/$$corner/spec/model/$$corner/model_params.txt \
	        $(PARAMS)/$$corner.txt --corner $$corner || exit 1; \
	done

# The logic bench around the model and the reset test, in build/logic
logic:
	python3 benches/logic.py

# The logic through the stock OpenROAD flow, with its figures
flow:
	python3 flow/run.py

# The model's INL against OTA gain at tt, for the datasheet
sweep:
	mkdir -p $(BUILD)/sweep
	python3 model/run.py sweep $(PARAMS)/tt.txt doc/inl_gain.csv --folder $(BUILD)/sweep

# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------

CROSSINGS       := cold_ss_bcs hot_ff_low_bcs hot_ff_low_wcs hot_ss_bcs cold_ff_wcs
CROSSING_BENCHES := bias_start ota_dc ota_loop integ_settle switch_ron comp_offset pd

.PHONY: crossings

# Each block's shortest bench once at every crossing corner, four at a time;
# the figures are collected in build/crossings/summary.txt.
crossings: cosim
	rm -rf $(BUILD)/crossings
	mkdir -p $(BUILD)/crossings
	for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
	    echo $$corner $$bench; done; done | xargs -P 4 -n 2 sh -c \
	    'signoff sim signoff/crossings.toml $$1 --corner $$0 --out $(BUILD)/crossings/$$0_$$1 \
	        > $(BUILD)/crossings/$$0_$$1.log 2>&1 || { echo "$$0 $$1 failed"; exit 1; }'
	grep -h -e '^[a-z_]* [a-z_]*:' $(BUILD)/crossings/*.log | sort > $(BUILD)/crossings/summary.txt
	cat $(BUILD)/crossings/summary.txt

# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

.PHONY: layout clean-layout

LAYOUT     := $(BUILD)/layout
MAGICRC    := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LVS_CELLS  := integrator ota cmfb caparray switches

# The drawn cells, and for LVS copies of their schematics without the
# estimated wire loads, which signoff refuses as ideal elements.
layout: layout/integrator.tcl $(foreach cell,$(LVS_CELLS),cells/$(cell).spice)
	rm -rf $(LAYOUT)
	mkdir -p $(LAYOUT)/schematic
	for cell in $(LVS_CELLS); do \
	    sed '/cparasitic/d' cells/$$cell.spice > $(LAYOUT)/schematic/$$cell.spice; \
	done
	cd $(LAYOUT) && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/integrator.tcl > magic.log 2>&1 \
	    || { tail -20 magic.log; exit 1; }
	! grep -E '^Error|has no pin' $(LAYOUT)/magic.log

clean-layout:
	rm -rf $(LAYOUT)

clean:
	rm -rf $(BUILD)
