# ------------------------------------------------------------------------------
# Makefile  build and test targets of the channel
# ------------------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
PDK      ?= sky130A
PYTHON   ?= python3
YOSYS    ?= yosys

CELLS    := $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd
LIBERTY  := $(CELLS)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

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


logic: $(LOGIC)/yb_ctrl.v $(LOGIC)/yb_ctrl.spice

# abc hangs when TMPDIR is a long path, so Yosys gets /tmp
$(LOGIC)/yb_ctrl.v: rtl/yb_ctrl.sv scripts/yosys_ctrl.tcl
	mkdir -p $(@D)
	TMPDIR=/tmp LIBERTY=$(LIBERTY) RTL=$< NETLIST=$@ \
	    $(YOSYS) -q -l $(LOGIC)/yosys.log -c scripts/yosys_ctrl.tcl

$(LOGIC)/yb_ctrl.spice: $(LOGIC)/yb_ctrl.v scripts/netlist_spice.py
	$(PYTHON) scripts/netlist_spice.py $< $@ \
	    --kit-spice $(CELLS)/spice/sky130_fd_sc_hd.spice \
	    --kit-verilog $(CELLS)/verilog/sky130_fd_sc_hd__blackbox.v

test-logic:
	$(PYTHON) -m pytest -q tests/test_ctrl.py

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

.PHONY: pytest signoff pulse check
test: pytest

pytest: logic
	$(PYTHON) -m pytest -q

signoff: all
	signoff run signoff/yelbridge.toml

pulse: logic
	signoff sim signoff/yelbridge.toml pulse_hi --corner tt

check: all pytest signoff
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
