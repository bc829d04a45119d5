# ------------------------------------------------------------------------------
# Makefile : laksense build, benches and tests
# ------------------------------------------------------------------------------

PYTHON  ?= python3
CONFIG  := signoff/laksense.toml
CORNER  ?= tt

RTL     := rtl/laksense_sar.sv
COSIM   := tb/laksense_sar_cosim.sv
VVP     := build/rtl/laksense_sar.vvp

.PHONY: all rtl channel test signoff gmid leakage clean

all: rtl

# ==============================================================================
# Logic for d_cosim
# ==============================================================================

rtl: $(VVP)

$(VVP): $(RTL) $(COSIM)
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $(COSIM) $(RTL)

# ==============================================================================
# Runs
# ==============================================================================

channel: rtl
	signoff sim $(CONFIG) channel --corner $(CORNER)

leakage:
	signoff sim $(CONFIG) leakage --corner fast_hot

signoff: rtl
	signoff run $(CONFIG)

gmid:
	$(PYTHON) model/gmid.py --out doc/gmid

# ==============================================================================
# Tests
# ==============================================================================

test: rtl
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
