# ----------------------------------------------------------------------------
# Makefile  Netlists, co-simulation library and sign-off runs
# ----------------------------------------------------------------------------

PDK_ROOT  ?= /opt/pdk
KIT       := $(PDK_ROOT)/ihp-sg13g2
XSCHEMRC  := $(KIT)/libs.tech/xschem/xschemrc
CONFIG    := signoff/bomlix.toml
CORNER    ?= tt

LEAF_CELLS := rx_core rx_comparator rx_dac rx_bias
SUB_CELLS  := rx_tia rx_postamp rx_offset
TOP_CELL   := bomlix_rx
NETLISTS   := $(addprefix build/netlist/,$(addsuffix .spice,$(LEAF_CELLS) $(SUB_CELLS) $(TOP_CELL)))
COSIM_LIB  := build/rx_sequencer.so

SCHEMATICS := $(wildcard xschem/*.sch) $(wildcard xschem/*.sym)

.PHONY: all netlists cosim main test unit rtl-check sequencer-bench sequencer-reset signoff pending sim blocks flow clean

all: main

netlists: $(NETLISTS)

cosim: $(COSIM_LIB)

# ----------------------------------------------------------------------------
# Netlists from xschem
# ----------------------------------------------------------------------------

# xschem exits 1 without a netlist when $HOME/.xschem is missing
build/netlist/%.spice: xschem/%.sch $(SCHEMATICS) scripts/netlist.tcl
	@mkdir -p build/netlist/raw $(HOME)/.xschem
	cd xschem && PDK=ihp-sg13g2 PDK_ROOT=$(PDK_ROOT) xschem -n -s -q -x \
	    --tcl 'set undo_type memory; set top_is_subckt 1' \
	    --rcfile $(XSCHEMRC) -o $(CURDIR)/build/netlist/raw -r $*.sch \
	    > $(CURDIR)/build/netlist/raw/$*.log 2>&1
	tclsh scripts/netlist.tcl $* build/netlist/raw/$*.spice build/netlist/raw/$*.log $@ \
	    $(if $(filter $*,$(TOP_CELL)),top,leaf)

# ----------------------------------------------------------------------------
# Sequencer for d_cosim
# ----------------------------------------------------------------------------

# vlnggen names its output after the first *.v argument, so it gets a copy
build/cosim/rx_sequencer_cosim.v: rtl/rx_sequencer.sv rtl/rx_sequencer_cosim.sv
	@mkdir -p build/cosim
	cat rtl/rx_sequencer.sv rtl/rx_sequencer_cosim.sv > $@

$(COSIM_LIB): build/cosim/rx_sequencer_cosim.v
	cd build/cosim && rm -rf rx_sequencer_cosim_obj_dir && \
	    ngspice -b vlnggen -- --top-module rx_sequencer_cosim -Wno-fatal rx_sequencer_cosim.v \
	    > vlnggen.log 2>&1 || (cat vlnggen.log; exit 1)
	test -f build/cosim/rx_sequencer_cosim.so || (cat build/cosim/vlnggen.log; exit 1)
	cp build/cosim/rx_sequencer_cosim.so $@

# ----------------------------------------------------------------------------
# Layout of rx_core
# ----------------------------------------------------------------------------

CORE_GDS       := build/gds/rx_core.gds
CORE_EXTRACTED := build/extracted/rx_core_merged.spice

.PHONY: layout

layout: $(CORE_GDS) $(CORE_EXTRACTED)

# Magic writes rppd without EXTBlock, so KLayout adds it afterwards
$(CORE_GDS): layout/rx_core.tcl layout/extblock.py
	@mkdir -p build/gds
	rm -f $@
	magic -dnull -noconsole -rcfile $(KIT)/libs.tech/magic/ihp-sg13g2.magicrc \
	    layout/rx_core.tcl < /dev/null > build/gds/rx_core.log 2>&1
	test -f $@ || (tail -20 build/gds/rx_core.log; exit 1)
	klayout -b -r layout/extblock.py -rd gds=$@

# Magic extracts every finger as a device; the whole-macro benches simulate
# the fingers merged, which keeps their run time near the schematic's
$(CORE_EXTRACTED): $(CORE_GDS) build/netlist/rx_core.spice scripts/merge_fingers.tcl
	signoff extract signoff/rx_core.toml rx_core > build/gds/extract.log 2>&1 || (tail -20 build/gds/extract.log; exit 1)
	tclsh scripts/merge_fingers.tcl build/extracted/rx_core.spice $@

doc/rx_core_layout.png: $(CORE_GDS) layout/picture.py
	klayout -zz -r layout/picture.py -rd gds=$< -rd png=$@ \
	    -rd lyp=$(KIT)/libs.tech/klayout/tech/sg13g2.lyp

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

main: netlists cosim $(CORE_EXTRACTED)
	signoff sim $(CONFIG) function --corner $(CORNER)

sim: netlists cosim $(CORE_EXTRACTED)
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# block benches, each in its own folder with the kit's start-up file
BLOCK_BENCHES := $(wildcard benches/block/*_tb.sp)

blocks: netlists $(CORE_EXTRACTED)
	@for deck in $(BLOCK_BENCHES); do \
	    name=$$(basename $$deck .sp); mkdir -p build/blocks/$$name; \
	    cp $(KIT)/libs.tech/ngspice/.spiceinit build/blocks/$$name/; \
	    echo "---- $$name ----"; \
	    (cd build/blocks/$$name && PDK=ihp-sg13g2 ngspice -b $(CURDIR)/$$deck > run.log 2>&1) \
	        || { echo "$$name failed, see build/blocks/$$name/run.log"; exit 1; }; \
	    grep -E '^[a-z_0-9]+ *= ' build/blocks/$$name/run.log || true; \
	done

flow:
	tclsh flow/sequencer_flow.tcl

rtl-check:
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -o build/rtl/rx_sequencer.vvp rtl/rx_sequencer.sv

# ----------------------------------------------------------------------------
# Sequencer in Icarus
# ----------------------------------------------------------------------------

# Both compile on every call, so a patched copy of the RTL never runs stale.
sequencer-bench:
	@mkdir -p build/tb
	iverilog -g2012 -Wall -o build/tb/rx_sequencer_tb.vvp \
	    rtl/rx_sequencer.sv rtl/rx_model.sv tb/rx_sequencer_tb.sv
	vvp -n build/tb/rx_sequencer_tb.vvp

sequencer-reset:
	@mkdir -p build/tb
	iverilog -g2012 -Wall -o build/tb/rx_sequencer_reset_tb.vvp \
	    rtl/rx_sequencer.sv tb/rx_sequencer_reset_tb.sv
	vvp -n build/tb/rx_sequencer_reset_tb.vvp

unit: netlists
	tclsh tests/run.tcl

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# every configuration, whole; the verdict is the last line of each run
signoff: netlists cosim pending
	@for config in $(CONFIGS); do \
	    echo "---- signoff run $$config ----"; \
	    signoff run $$config || exit 1; \
	done

pending:
	@echo "---- signoff/pending ----"
	@cat signoff/pending

test: netlists cosim rtl-check unit layout signoff

clean:
	rm -rf build

# ----------------------------------------------------------------------------
# Crossed corners, outside CI (make -j4 crossed)
# ----------------------------------------------------------------------------

CROSSED_CONFIG  := benches/crossed/crossed.toml
CROSSED_CORNERS := ss_cold_bcs ss_hot_bcs ff_cold_wcs ff_hot_low ff_hot_low_wcs ss_cold_high
CROSSED_BENCHES := chain_ac tia_loop offset_loop startup threshold_codes function
CROSSED_LOGS    := $(foreach b,$(CROSSED_BENCHES),$(foreach c,$(CROSSED_CORNERS),build/crossed/$(b).$(c).log))

.PHONY: crossed

crossed: $(CROSSED_LOGS)
	@cat $(CROSSED_LOGS) | grep -E '^[a-z_]+ [a-z_0-9]+:|^row ' > build/crossed/summary.txt || true
	@cat build/crossed/summary.txt

build/crossed/%.log: netlists cosim $(CORE_EXTRACTED)
	@mkdir -p build/crossed
	-signoff sim $(CROSSED_CONFIG) $(basename $*) --corner $(subst .,,$(suffix $*)) -j 1 \
	    --out build/crossed/$* > $@ 2>&1

# ----------------------------------------------------------------------------
# Datasheet figures outside CI
# ----------------------------------------------------------------------------

DATASHEET_CONFIG := benches/datasheet/datasheet.toml

.PHONY: block-current plots

# supply current by block at every corner
block-current: netlists $(CORE_EXTRACTED)
	@for corner in tt ss_cold ss_hot ff_cold ff_hot; do \
	    signoff sim $(DATASHEET_CONFIG) block_current --corner $$corner -j 1 \
	        --out build/datasheet/block_current_$$corner | grep '^block_current'; \
	done

# datasheet curves from the last complete sign-off run
plots:
	tclsh scripts/datasheet_plots.tcl build/signoff/bomlix doc

# ----------------------------------------------------------------------------
# Model over a fine amplitude sweep, outside CI
# ----------------------------------------------------------------------------

MODEL_OUT     := build/model
empty         :=
space         := $(empty) $(empty)
comma         := ,
MODEL_RUN     := $(MODEL_OUT)/spec/model
MODEL_CORNERS := tt ss_cold ss_hot ff_cold ff_hot

.PHONY: model-corners model-sweep

# The sign-off run needs the model bench at tt only, where its row is judged.
# This target fits the parameters at all five corners (about 3 minutes a
# corner, most of it the transistor walk, one corner a core).
model-corners: $(CORE_EXTRACTED) | netlists cosim
	signoff sim $(CONFIG) model --corner $(subst $(space),$(comma),$(MODEL_CORNERS)) -j 5 --out $(MODEL_OUT)

# The sweep reads the fitted parameters of each corner and takes a minute a
# corner.
model-sweep:
	@for corner in $(MODEL_CORNERS); do \
	    test -f $(MODEL_RUN)/$$corner/model/model_parameters.svh || \
	        { echo "model-sweep: no fitted parameters at $$corner; run make model-corners first"; exit 1; }; \
	    tclsh benches/model/fine_sweep.tcl $(MODEL_RUN)/$$corner/model 241 doc/model_sweep_$$corner.rst || exit 1; \
	done
