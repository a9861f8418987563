# ------------------------------------------------------------------------------
# Makefile  build and test targets of the channel
# ------------------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
PDK      ?= sky130A
IVERILOG ?= iverilog

.DEFAULT_GOAL := all
.PHONY: all test clean

clean:
	rm -rf build

# ------------------------------------------------------------------------------
# Python environment
# ------------------------------------------------------------------------------

# Every recipe, and every command that signoff starts from one, finds python3
# in this environment first.
VENV     := build/venv
PYTHON   := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

$(VENV)/.done: requirements.txt
	rm -rf $(VENV)
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# ------------------------------------------------------------------------------
# Control logic
# ------------------------------------------------------------------------------

LOGIC := build/logic

.PHONY: logic test-logic
all: logic

logic: $(LOGIC)/yb_logic.vvp $(VENV)/.done

# Icarus image of the logic for the d_cosim bridges of the testbenches
$(LOGIC)/yb_logic.vvp: rtl/yb_logic.sv rtl/yb_ctrl.sv rtl/yb_trim.sv benches/yb_logic_cosim.sv
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -s yb_logic_cosim -o $@ benches/yb_logic_cosim.sv rtl/yb_logic.sv rtl/yb_ctrl.sv rtl/yb_trim.sv

test-logic:
	$(PYTHON) -m pytest -q tests/test_ctrl.py tests/test_logic.py

# ------------------------------------------------------------------------------
# Adapter layout
# ------------------------------------------------------------------------------

GDS        := build/gds
PYTHON_EXE ?= python3

.PHONY: layout
all: layout

layout: $(GDS)/yb_hva.gds build/extracted/yb_hva_merged.spice

$(GDS)/yb_hva.gds: layout/hva.py $(VENV)/.done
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
# Model records
# ------------------------------------------------------------------------------

RECORDS := build/model/records

.PHONY: model-records

# DNL, INL and trim yield of the model over 1,000 dies, outside CI. The unit
# spread comes from 30 mismatch samples of separate unit devices at tt, and the
# model's parameters from its block runs at each corner.
$(RECORDS)/records.toml: signoff/yelbridge.toml
	mkdir -p $(@D)
	sed '/^# Benches/,$$d' signoff/yelbridge.toml > $@
	printf '[[bench]]\nname = "model_units"\ndeck = "benches/model_units.sp"\n\n' >> $@
	printf '[[bench]]\nname = "model_blocks"\ncommand = "$(PYTHON) -m yelbridge.model_bench --blocks-only"\n' >> $@
	printf 'cell = ["yb_bias", "yb_dac", "yb_booster", "yb_hva", "yb_anode", "yb_clamp", "yb_cmp", "yb_nonov", "yb_ctrl",\n' >> $@
	printf '        "sky130_fd_sc_hd__clkbuf_4", "sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__inv_1"]\nminutes = 30\n' >> $@

model-records: $(RECORDS)/records.toml layout
	signoff sim $< model_units --corner tt --samples 30 -j 2 --out $(RECORDS)/units
	for corner in tt ss_cold ff_hot; do \
	    signoff sim $< model_blocks --corner $$corner -j 1 --out $(RECORDS)/blocks_$$corner || exit 1; \
	    $(PYTHON) scripts/model_records.py \
	        --parameters $(RECORDS)/blocks_$$corner/spec/model_blocks/$$corner/model_parameters.json \
	        --units $(RECORDS)/units/spec/model_units/tt_sample_*/model_units.txt --out $(RECORDS)/$$corner || exit 1; \
	done

# ------------------------------------------------------------------------------
# Sizing tables
# ------------------------------------------------------------------------------

TABLES := build/sizing

.PHONY: tables
all: tables

tables: $(TABLES)/.done

$(TABLES)/.done: $(wildcard sizing/*.py) $(VENV)/.done
	$(PYTHON) -m sizing.build --out $(TABLES) --jobs 2
	touch $@

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

.PHONY: pytest signoff pulse check crossings leakage
test: pytest

pytest: logic $(VENV)/.done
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
