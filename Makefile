# ==============================================================================
# Makefile    build the logic co-simulation and run benches
# ==============================================================================

CONFIG  ?= signoff/assira.toml
BENCH   ?= conv
CORNER  ?= tt
BUILD   := build
COSIM   := $(BUILD)/cosim/assira_cosim.vvp
RTL     := $(wildcard rtl/*.sv)

.PHONY: all cosim convert bench test signoff clean

all: cosim

# ------------------------------------------------------------------------------
# Logic for ngspice
# ------------------------------------------------------------------------------

cosim: $(COSIM)

$(COSIM): $(RTL) tb/assira_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ tb/assira_cosim.sv $(RTL)

# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------

# The five codes of the conversion bench at the typical corner
convert: cosim
	signoff sim $(CONFIG) conv --corner tt

# One bench at one corner, e.g. make bench BENCH=ota_dc CORNER=slow
bench: cosim
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Own tests, then the whole sign-off; its last line is the verdict.
test: cosim
	python3 -m pip install --no-cache-dir -q pytest
	python3 -m pytest -q tests
	signoff run $(CONFIG)

signoff: cosim
	signoff run $(CONFIG)

clean:
	rm -rf $(BUILD)
