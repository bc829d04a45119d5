# ------------------------------------------------------------------------------
# Makefile : laksense build, benches and tests
# ------------------------------------------------------------------------------

PYTHON  ?= python3
CONFIG  := signoff/laksense.toml
CORNER  ?= tt
JOBS    ?= 4

# the sign-off folder of a CI run, kept from .ci/run, for the datasheet
RUN     ?= build/signoff/laksense

# shortest bench of each block, then the whole channel
CROSSED_BENCHES := stability boost headroom read noise startup dac comparator drive mux phase leakage \
                   calibration channel

RTL     := rtl/laksense_sar.sv
COSIM   := tb/laksense_sar_cosim.sv
VVP     := build/rtl/laksense_sar.vvp

.PHONY: all rtl logic datasheet channel supply test signoff gmid leakage figures crossed layout extract layout-figure clean \
        model-runs model-linearity model-noise model-yield model-records

all: rtl

# ==============================================================================
# Logic for d_cosim
# ==============================================================================

rtl: $(VVP)

$(VVP): $(RTL) $(COSIM)
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $(COSIM) $(RTL)

# ==============================================================================
# Logic in kit cells for the channel testbench
# ==============================================================================

CELLS    := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
CELL_LIB := $(CELLS)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
GATES    := build/logic/laksense_sar.json

logic: build/logic/laksense_sar.spice

$(GATES): $(RTL)
	mkdir -p $(dir $@)
	yosys -q -l build/logic/synth.log -p "read_slang $(RTL); hierarchy -check -top laksense_sar; \
	    synth -top laksense_sar -flatten; dfflibmap -liberty $(CELL_LIB); abc -liberty $(CELL_LIB); \
	    hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO; splitnets -ports; opt_clean -purge; \
	    stat -liberty $(CELL_LIB); write_json $@; write_verilog -noattr $(basename $@).v"

build/logic/laksense_sar.spice: $(GATES) tools/logic_spice.py
	$(PYTHON) tools/logic_spice.py $(GATES) $(CELLS)/spice/sg13g2_stdcell.spice $@ --top laksense_sar

# ==============================================================================
# Runs
# ==============================================================================

channel: rtl logic extract
	signoff sim $(CONFIG) channel --corner $(CORNER)

leakage: extract
	signoff sim $(CONFIG) leakage --corner fast_hot

signoff: rtl logic extract
	signoff run $(CONFIG)

crossed: rtl logic extract
	$(PYTHON) tools/crossed.py $(CROSSED_BENCHES) -j $(JOBS)

gmid:
	$(PYTHON) model/gmid.py --out doc/gmid

# datasheet figures from the channel runs of a sign-off (RUN)
figures:
	$(PYTHON) tools/plot_channel.py $(RUN)/spec/channel/tt/channel_waves.txt doc/figures/channel_tt.png \
	    --title "Channel at tt: calibration, reads on three channels, held read"
	$(PYTHON) tools/plot_channel.py $(RUN)/spec/channel/slow_cold/channel_waves.txt doc/figures/channel_slow_cold.png \
	    --title "Channel at slow_cold: calibration, reads on three channels, held read"
	$(PYTHON) tools/plot_datasheet.py $(RUN)/spec/channel/tt doc/figures --corner tt

# ==============================================================================
# Supply current with the logic in kit cells
# ==============================================================================

# one gate-level channel run at each corner, SUPPLY_JOBS at a time, failures recorded
SUPPLY_JOBS ?= 3

supply: rtl logic extract
	$(PYTHON) tools/supply_record.py --out build/supply --doc doc/supply.md -j $(SUPPLY_JOBS)

# ==============================================================================
# Datasheet
# ==============================================================================

datasheet:
	$(PYTHON) tools/datasheet.py $(RUN)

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
# Model records
# ==============================================================================
# The model testbench runs at tt and at the supply and temperature ends, and
# the records are written from the figures that it printed. A record that
# misses its limit is written all the same.

MODEL_OUT      := build/model
MODEL_DOC      := doc/model
MODEL_SETTINGS := tt vdd_1.08 vdd_1.32 temp_-40 temp_85
MODEL_COMMIT   ?= $(shell git rev-parse --short HEAD)$(shell git diff --quiet HEAD -- . || echo ' with uncommitted changes')

model-runs: extract
	$(PYTHON) model/records.py run $(MODEL_SETTINGS) --out $(MODEL_OUT) --jobs 3

model-linearity:
	$(PYTHON) model/records.py linearity --out $(MODEL_OUT) --doc $(MODEL_DOC) --commit "$(MODEL_COMMIT)"

model-noise:
	$(PYTHON) model/records.py noise --out $(MODEL_OUT) --doc $(MODEL_DOC) --commit "$(MODEL_COMMIT)"

model-yield:
	$(PYTHON) model/records.py yield --out $(MODEL_OUT) --doc $(MODEL_DOC) --commit "$(MODEL_COMMIT)"

model-records: model-runs
	$(MAKE) model-linearity model-noise model-yield

# ==============================================================================
# Tests
# ==============================================================================

test: rtl
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
