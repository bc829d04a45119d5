# ------------------------------------------------------------------------------
# Makefile : laksense build, benches and tests
# ------------------------------------------------------------------------------

PYTHON  ?= python3
CONFIG  := signoff/laksense.toml
CORNER  ?= tt
JOBS    ?= 4

# shortest bench of each block, then the whole channel
CROSSED_BENCHES := stability boost headroom read noise startup dac comparator drive mux phase leakage \
                   calibration channel

RTL     := rtl/laksense_sar.sv
COSIM   := tb/laksense_sar_cosim.sv
VVP     := build/rtl/laksense_sar.vvp

.PHONY: all rtl channel test signoff gmid leakage figures crossed layout extract layout-figure clean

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

channel: rtl extract
	signoff sim $(CONFIG) channel --corner $(CORNER)

leakage: extract
	signoff sim $(CONFIG) leakage --corner fast_hot

signoff: rtl extract
	signoff run $(CONFIG)

crossed: rtl extract
	$(PYTHON) tools/crossed.py $(CROSSED_BENCHES) -j $(JOBS)

gmid:
	$(PYTHON) model/gmid.py --out doc/gmid

figures: rtl extract
	signoff sim $(CONFIG) channel --corner tt --out build/signoff/figures_tt
	signoff sim $(CONFIG) channel --corner slow_cold --samples 0 --out build/signoff/figures_slow_cold
	$(PYTHON) tools/plot_channel.py build/signoff/figures_tt/spec/channel/tt/channel_waves.txt \
	    doc/figures/channel_tt.png --title "Channel at tt: calibration, reads on three channels, held read"
	$(PYTHON) tools/plot_channel.py build/signoff/figures_slow_cold/spec/channel/slow_cold/channel_waves.txt \
	    doc/figures/channel_slow_cold.png --title "Channel at slow_cold: calibration, reads on three channels, held read"

# ==============================================================================
# Layout
# ==============================================================================

layout:
	$(PYTHON) layout/chargeamp.py --out build/layout/chargeamp.gds

extract: layout
	signoff extract signoff/chargeamp.toml chargeamp
	$(PYTHON) tools/merge_units.py build/extracted/chargeamp.spice build/extracted/chargeamp_merged.spice

layout-figure: layout
	$(PYTHON) tools/plot_layout.py build/layout/chargeamp.gds doc/figures/chargeamp_layout.png \
	    --title "Charge amplifier as drawn (chargeamp)"

# ==============================================================================
# Tests
# ==============================================================================

test: rtl
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
