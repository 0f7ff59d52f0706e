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

.PHONY: all setup netlist sizing cosim layout nodeset crossings test tcltest signoff main clean

all: netlist sizing cosim layout

setup:
	bash scripts/setup.sh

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
# Drawn SBCS core
# ------------------------------------------------------------------------------

MAGIC      ?= magic
MAGICRC    := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: $(BUILD)/gds/sbcs.gds

# Magic goes on after an error in the script, so the GDS is removed first
# and must be there at the end.
$(BUILD)/gds/sbcs.gds: layout/sbcs_core.tcl
	@mkdir -p $(@D)
	rm -f $@
	cd $(@D) && $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) \
	    < /dev/null > sbcs.log 2>&1 || true
	@grep -h 'Error\|DRC errors' $(@D)/sbcs.log || true
	@test -s $@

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
# Starting values for the awake operating point
# ------------------------------------------------------------------------------

# Rewrites the committed .nodeset files from the settled state of a woken
# channel at typ; run it after a change that moves that state far. The stab
# nodeset leaves out the fast-settle gate drivers, whose amplifying values
# hold the settle state off its own operating point. The ac bench's chain
# and switch replicas start from the nodes of the chain and switch they copy.
NODESET_RAW := $(BUILD)/nodeset/run/spec/settle/typ/settle_dump.raw

nodeset: all
	@mkdir -p $(BUILD)/nodeset
	printf 'include = "signoff/ecg_channel.toml"\n[[bench]]\nname = "settle"\ndeck = "char/settle_dump.sp"\n' \
	    > $(BUILD)/nodeset/config.toml
	signoff sim $(BUILD)/nodeset/config.toml settle --corner typ --schematic --out $(BUILD)/nodeset/run
	$(TCLSH) scripts/gen_nodeset.tcl $(NODESET_RAW) > benches/channel_typ.nodeset
	$(TCLSH) scripts/gen_nodeset.tcl $(NODESET_RAW) xdut.xamp.= xdut.= out=out,ox vcm=vcm \
	    elp=elp eln=eln | grep -v 'xfast\.\(fsoff\|fson\|ng1\)' > benches/stab_typ.nodeset
	( for copy in xzerohigh xzerolow; do \
	    $(TCLSH) scripts/gen_nodeset.tcl $(NODESET_RAW) xdut.xamp.xresp.=$$copy. || exit 1; done; \
	  for copy in xswhigh xswlow; do \
	    $(TCLSH) scripts/gen_nodeset.tcl $(NODESET_RAW) xdut.xamp.xfast.=$$copy. || exit 1; done ) \
	    | grep -v '\.\(fsoff\|fson\|ng1\)' > benches/ac_replicas.nodeset

# ------------------------------------------------------------------------------
# Crossings of the ranges, outside CI
# ------------------------------------------------------------------------------

# Each block's shortest bench at the corners of char/crossings.toml, two runs
# at a time. Every result, failures too, goes into the design notes.
CROSS_CORNERS := ss_cold_low ff_hot_low ff_passive_slow ss_passive_fast
CROSS_BENCHES := iref startup ac pseudo_res stab pd

crossings: all
	@mkdir -p $(BUILD)/crossings
	for corner in $(CROSS_CORNERS); do for bench in $(CROSS_BENCHES); do \
	    echo $$bench $$corner; done; done | \
	xargs -P 2 -n 2 sh -c 'signoff sim char/crossings.toml $$0 --corner $$1 --schematic \
	    --out $(BUILD)/crossings/$$0_$$1 > $(BUILD)/crossings/$$0_$$1.log 2>&1; \
	    echo "$$0 $$1 exit $$?"'
	grep -H '^row\|no figure\|failed' $(BUILD)/crossings/*.log

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

tcltest:
	$(TCLSH) tests/all.tcl

# every configuration runs, so that each shows its rows, before any failure counts
signoff:
	@status=0; for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    signoff run $$config || status=1; \
	done; exit $$status

test: setup
	$(MAKE) all
	$(MAKE) tcltest
	$(MAKE) signoff

# ------------------------------------------------------------------------------
# Main job: the channel wakes and amplifies at the typical corner
# ------------------------------------------------------------------------------

# Both benches run even when the first misses a row, and make then fails;
# the rows still missed are listed in signoff/pending.
main: setup
	$(MAKE) all
	status=0; \
	signoff sim signoff/ecg_channel.toml wake --corner typ --schematic --out $(BUILD)/main/wake || status=1; \
	signoff sim signoff/ecg_channel.toml channel --corner typ --schematic --out $(BUILD)/main/channel || status=1; \
	exit $$status

clean:
	rm -rf $(BUILD)
