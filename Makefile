# ==============================================================================
# Makefile  Builds netlists, sizes and the sequencer library
# ==============================================================================

SHELL      := /bin/bash
TCLSH      ?= tclsh
XSCHEM     ?= xschem
BUILD      := build
CELLS      := sbcs bias ota fb_caps pseudo_res fast_settle level_shift
NETLISTS   := $(CELLS:%=$(BUILD)/netlist/%.spice)
CONFIGS    := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlist sizing cosim test tcltest signoff main clean

all: netlist sizing cosim

# ------------------------------------------------------------------------------
# Leaf cells, netlisted as subcircuits
# ------------------------------------------------------------------------------

netlist: $(NETLISTS)

$(BUILD)/netlist/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	$(XSCHEM) --rcfile xschem/xschemrc -n -s -q -x \
	    --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -o $(abspath $(@D)) -N $(@F) $<
	@test -s $@

# ------------------------------------------------------------------------------
# Sizing
# ------------------------------------------------------------------------------

sizing: $(BUILD)/sizing/sbcs.txt

$(BUILD)/sizing/sbcs.txt: sizing/sbcs_sizes.tcl sizing/acm.tcl sizing/sbcs.cfg
	@mkdir -p $(@D)
	$(TCLSH) sizing/sbcs_sizes.tcl sizing/sbcs.cfg > $@

# ------------------------------------------------------------------------------
# Sequencer co-simulation library
# ------------------------------------------------------------------------------

NGSPICE    ?= ngspice
COSIM_RTL  := rtl/wake_seq.sv rtl/wake_seq_cosim.sv

cosim: $(BUILD)/cosim/wake_seq_cosim.so

# vlnggen names its output after the first argument that ends in .v, so the
# wrapper is linked in under that name and Verilator is told it is
# SystemVerilog. The script exits 0 even when the build fails, hence the test.
$(BUILD)/cosim/wake_seq_cosim.so: $(COSIM_RTL)
	rm -rf $(@D)
	@mkdir -p $(@D)
	ln -s $(abspath rtl/wake_seq_cosim.sv) $(@D)/wake_seq_cosim.v
	cd $(@D) && $(NGSPICE) vlnggen -- -sv -Wall --top-module wake_seq_cosim \
	    $(abspath rtl/wake_seq.sv) wake_seq_cosim.v
	@test -s $@

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

tcltest:
	$(TCLSH) tests/all.tcl

signoff: all
	@for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done

test: all tcltest signoff

# ------------------------------------------------------------------------------
# Main job: the channel wakes and amplifies at the typical corner
# ------------------------------------------------------------------------------

main: all
	signoff sim signoff/ecg_channel.toml wake --corner typ --schematic --out $(BUILD)/main/wake
	signoff sim signoff/ecg_channel.toml channel --corner typ --schematic --out $(BUILD)/main/channel

clean:
	rm -rf $(BUILD)
