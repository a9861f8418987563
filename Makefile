# ------------------------------------------------------------------------------
# Makefile  build and test targets of the channel
# ------------------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
PDK      ?= sky130A
PYTHON   ?= python3
IVERILOG ?= iverilog


.DEFAULT_GOAL := all
.PHONY: all test clean

clean:
	rm -rf build

# ------------------------------------------------------------------------------
# Control logic
# ------------------------------------------------------------------------------

LOGIC := build/logic

.PHONY: logic test-logic
all: logic

logic: $(LOGIC)/yb_ctrl.vvp

# Icarus image of the logic for the d_cosim bridges of the whole-channel benches
$(LOGIC)/yb_ctrl.vvp: rtl/yb_ctrl.sv benches/yb_ctrl_cosim.sv
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -s yb_ctrl_cosim -o $@ benches/yb_ctrl_cosim.sv rtl/yb_ctrl.sv

test-logic:
	$(PYTHON) -m pytest -q tests/test_ctrl.py

# ------------------------------------------------------------------------------
# Adapter layout
# ------------------------------------------------------------------------------

GDS        := build/gds
PYTHON_EXE ?= python3

.PHONY: layout
all: layout

layout: $(GDS)/yb_hva.gds build/extracted/yb_hva_merged.spice

$(GDS)/yb_hva.gds: layout/hva.py
	$(PYTHON) layout/hva.py $@

# The whole-channel benches simulate Magic's extraction with each device's
# parallel fingers joined, which halves the adapter's device count.
build/extracted/yb_hva_merged.spice: $(GDS)/yb_hva.gds spice/yb_hva.spice layout/merge_fingers.py
	signoff extract signoff/hva.toml yb_hva
	$(PYTHON) layout/merge_fingers.py build/extracted/yb_hva.spice $@

# The committed picture of the layout is made by this rule
doc/hva_layout.png: $(GDS)/yb_hva.gds layout/plot_hva.py
	$(PYTHON_EXE) layout/plot_hva.py $< $@

# ------------------------------------------------------------------------------
# Sizing tables
# ------------------------------------------------------------------------------

TABLES := build/sizing

.PHONY: tables
all: tables

tables: $(TABLES)/.done

$(TABLES)/.done: $(wildcard sizing/*.py)
	$(PYTHON) -m sizing.build --out $(TABLES) --jobs 2
	touch $@

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

.PHONY: pytest signoff pulse check crossings leakage
test: pytest

pytest: logic
	$(PYTHON) -m pytest -q

signoff: all
	signoff run signoff/hva.toml
	signoff run signoff/yelbridge.toml

pulse: logic layout
	signoff sim signoff/yelbridge.toml pulse_hi --corner tt

# Block testbenches at the crossings of the supply and process ranges, outside CI
crossings: all
	signoff sim benches/crossings.toml dnl booster trim dac_headroom hva hv_holdoff hv_handover hv_nonov hv_nonov_fast \
	    --corner ss_cold_vstim_high,ff_hot_vdd_low,ff_hot_passives_high,ss_cold_passives_low \
	    --samples 0 --out build/crossings

# Gate drift of a blocking adapter with its divider floating for 2 s, outside CI
leakage:
	signoff sim benches/crossings.toml hva_leak --corner ff_hot --out build/leakage

check: all pytest signoff
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
