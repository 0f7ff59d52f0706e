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

.PHONY: all setup netlist sizing cosim flow layout nodeset crossings plots test tcltest signoff main clean

all: netlist sizing cosim layout model flow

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
# Sequencer through the OpenROAD flow
# ------------------------------------------------------------------------------

FLOW_WORK    := $(BUILD)/flow
FLOW_RESULTS := $(FLOW_WORK)/results/ihp-sg13g2/wake_seq/base
FLOW_INPUTS  := rtl/wake_seq.sv $(wildcard flow/*) scripts/flow_run.tcl scripts/flow_timing.tcl
KIT_CELLS    := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

flow: $(FLOW_WORK)/wake_seq.spice

# The flow starts afresh each time and leaves its slack reports in timing/
$(FLOW_WORK)/timing/fast_hold.rpt: $(FLOW_INPUTS)
	$(TCLSH) scripts/flow_run.tcl

# Routed netlist as kit cells, for the leakage in the pd bench
$(FLOW_WORK)/wake_seq.spice: $(FLOW_WORK)/timing/fast_hold.rpt scripts/flow_spice.tcl
	$(TCLSH) scripts/flow_spice.tcl $(FLOW_RESULTS)/6_final.v $(KIT_CELLS) > $@.tmp
	mv $@.tmp $@

# ------------------------------------------------------------------------------
# Verilog-A model of the channel
# ------------------------------------------------------------------------------

OPENVAF    ?= openvaf

.PHONY: model model-swing model-ecg

model: $(BUILD)/model/ecg_channel.osdi

$(BUILD)/model/ecg_channel.osdi: model/ecg_channel.va
	@mkdir -p $(@D)
	$(OPENVAF) $< -o $@
	@test -s $@

# Long records on the model, outside CI. Each takes its parameters from the
# same block runs as the model bench, at typ, and prints its figures; the
# results, failures too, go into the design notes.
RECORD_DIR   := $(BUILD)/model_records
RECORD_CELLS := $(foreach cell,$(CELLS),\"$(cell)\",)

define record_config
	@mkdir -p $(RECORD_DIR)
	printf 'include = "signoff/ecg_channel.toml"\n[[bench]]\nname = "$(1)"\ncommand = "tclsh scripts/model_record.tcl $(1)"\ncell = [$(RECORD_CELLS)]\nminutes = 60\n' \
	    > $(RECORD_DIR)/$(1).toml
endef

model-swing: all
	$(call record_config,swing)
	signoff sim $(RECORD_DIR)/swing.toml swing --corner typ --out $(RECORD_DIR)/swing

model-ecg: all
	$(call record_config,ecg)
	signoff sim $(RECORD_DIR)/ecg.toml ecg --corner typ --out $(RECORD_DIR)/ecg

# ------------------------------------------------------------------------------
# Starting values for the awake operating point
# ------------------------------------------------------------------------------

# Rewrites the committed .nodeset files at typ, slow_cold and fast_hot, two
# runs at a time; run it after a change that moves the awake state far. Each
# file holds one block a corner, picked by .if on the vdd parameter (1.08 V
# slow_cold, 1.32 V fast_hot, else typ), whose last definition, the corner's,
# is the one that ngspice uses. The settled state of a woken channel
# (char/settle_dump.sp) gives the starting values from which
# char/awake_op.sp finds the awake DC point of the whole channel; the channel
# and stab nodesets come from that point, fast-settle drivers included. The
# ac bench's chain and switch replicas, which sit at vcm, start from the
# settled state of the chain and switch they copy. Each block is checked:
# a generator that fails or writes nothing stops the target.
NODESET_CORNERS := slow_cold fast_hot typ
NODESET_DIR     := $(BUILD)/nodeset
SETTLE_RAW       = $(NODESET_DIR)/settle_$(1)/spec/settle/$(1)/settle_dump.raw
AWAKE_RAW        = $(NODESET_DIR)/awake_$(1)/spec/awake/$(1)/awake_op.raw
NODESET_HEAD    := * Generated by make nodeset (scripts/gen_nodeset.tcl) from the channel at\n* each corner (char/settle_dump.sp, char/awake_op.sp); do not edit by hand.\n* Starting values only; the supply picks the block of its corner.

define nodeset_file
	( set -e -o pipefail; \
	  printf '$(NODESET_HEAD)\n.if (vdd < 1.14)\n'; $(call $(1),slow_cold); \
	  printf '.elseif (vdd > 1.26)\n'; $(call $(1),fast_hot); \
	  printf '.else\n'; $(call $(1),typ); printf '.endif\n' ) > $(2).tmp
	mv $(2).tmp $(2)
endef

nodeset_settle = $(TCLSH) scripts/gen_nodeset.tcl $(call SETTLE_RAW,$(1)) | grep -v '^\*'
nodeset_channel = $(TCLSH) scripts/gen_nodeset.tcl $(call AWAKE_RAW,$(1)) | grep -v '^\*'
nodeset_stab = $(TCLSH) scripts/gen_nodeset.tcl $(call AWAKE_RAW,$(1)) xdut.pd_a=pd xdut.pdb_a=pdb xdut.xamp.= xdut.= \
	    out=out,ox vcm=vcm elp=elp eln=eln | grep -v '^\*'
nodeset_replicas = for copy in xzerohigh xzerolow; do \
	    $(TCLSH) scripts/gen_nodeset.tcl $(call SETTLE_RAW,$(1)) xdut.xamp.xresp.=$$copy. || exit 1; done \
	    | grep -v '^\*\|\.\(fsoff\|fson\|ng1\)'; \
	  for copy in xswhigh xswlow; do \
	    $(TCLSH) scripts/gen_nodeset.tcl $(call SETTLE_RAW,$(1)) xdut.xamp.xfast.=$$copy. || exit 1; done \
	    | grep -v '^\*\|\.\(fsoff\|fson\|ng1\)'

nodeset: all
	@mkdir -p $(NODESET_DIR)
	printf 'include = "signoff/ecg_channel.toml"\n[[bench]]\nname = "settle"\ndeck = "char/settle_dump.sp"\n[[bench]]\nname = "awake"\ndeck = "char/awake_op.sp"\n' \
	    > $(NODESET_DIR)/config.toml
	for corner in $(NODESET_CORNERS); do echo $$corner; done | \
	xargs -P 2 -I {} signoff sim $(NODESET_DIR)/config.toml settle --corner {} --out $(NODESET_DIR)/settle_{}
	$(call nodeset_file,nodeset_settle,$(NODESET_DIR)/settle.nodeset)
	for corner in $(NODESET_CORNERS); do echo $$corner; done | \
	xargs -P 2 -I {} signoff sim $(NODESET_DIR)/config.toml awake --corner {} --out $(NODESET_DIR)/awake_{}
	$(call nodeset_file,nodeset_channel,benches/channel.nodeset)
	$(call nodeset_file,nodeset_stab,benches/stab.nodeset)
	$(call nodeset_file,nodeset_replicas,benches/ac_replicas.nodeset)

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
# Datasheet curves, outside CI
# ------------------------------------------------------------------------------

# Each bench runs as in sign-off (the drawn core extracted), two at a time,
# and writes its curve beside its log. A bench that misses a row still exits
# non-zero, so the runs' status is not checked here: the drawing stops on
# any curve file that is missing or short.
PLOT_DIR   := $(BUILD)/plots
PLOT_RUNS  := wake:typ ac:typ ac:slow_cold ac:fast_hot noise:typ
PLOT_LABEL  = make plots at $(shell git describe --always --dirty)
PYTHON_EXE ?= python3

plots: all
	bash scripts/setup.sh plots
	rm -rf $(PLOT_DIR)
	@mkdir -p $(PLOT_DIR) doc/plots
	for run in $(PLOT_RUNS); do echo $${run/:/ }; done | \
	xargs -P 2 -n 2 sh -c 'signoff sim -j 1 signoff/ecg_channel.toml $$0 --corner $$1 \
	    --out $(PLOT_DIR)/$$0_$$1 > $(PLOT_DIR)/$$0_$$1.log 2>&1; echo "$$0 $$1 exit $$?"'
	signoff sim -j 1 signoff/ecg_channel.toml iref --corner typ --at temp=0,27,70 --samples 0 \
	    --out $(PLOT_DIR)/iref_typ > $(PLOT_DIR)/iref_typ.log 2>&1 || true
	$(PYTHON_EXE) scripts/layout_png.py $(BUILD)/gds/sbcs.gds \
	    $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp $(PLOT_DIR)/core_layout.png
	$(TCLSH) scripts/plots.tcl $(PLOT_DIR) doc/plots "$(PLOT_LABEL)"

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
