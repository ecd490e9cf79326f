# ======================================================================
# Makefile                  KISMA library build
# ======================================================================

SHELL    := /bin/bash
.SHELLFLAGS := -o pipefail -c
# Independent steps run side by side, one per core; each ngspice run has
# one thread and a run folder of its own.
MAKEFLAGS += --jobs=$(shell nproc) --output-sync=target
ifndef PDK_ROOT
$(error PDK_ROOT is not set; it must name the folder that holds sky130A)
endif
export PDK_ROOT
ifndef FLOW_HOME
$(error FLOW_HOME is not set; it must name the OpenROAD-flow-scripts flow folder)
endif
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC    := magic -dnull -noconsole -rcfile $(MAGICRC)
SIGNOFF  ?= signoff
PYTHON   ?= $(or $(PYTHON_EXE),python3)
CONFIG   := signoff/kisma.toml

CELLS := kisma__tap_1 kisma__tie_1 kisma__fill_1 kisma__fill_2 kisma__fill_4 kisma__fill_8 \
         kisma__inv_1 kisma__nand3_1 kisma__nor3_1 kisma__stinv_1 kisma__dfrlc_1

# Cells of the Liberty: all of them. A flop is characterised in sessions
# of its own, one per arc and corner (char/flop.tcl).
LIB_CELLS := $(CELLS)
FLOPS     := kisma__dfrlc_1
FLOP_SESSIONS := clkq resetq setup hold recovery removal pulse leakage

# Liberty corners; the typical one gives the Verilog delays
CORNERS := tt_025C_0v40 ss_n40C_0v40 ff_125C_0v40
TYPICAL := tt_025C_0v40

TEMPLATE := layout/template.tcl layout/rules.tcl layout/build.tcl
GDS      := $(CELLS:%=build/gds/%.gds)
BUILT_LEF := $(CELLS:%=build/lef/%.lef)
LEF      := $(foreach cell,$(CELLS),cells/$(cell)/$(cell).lef)

.PHONY: all layout lef views extract lib verilog block compare mismatch test unit tapspace clean

all: views block

# ------------------------------------------------------------ layout and LEF
# One Magic session writes a cell's GDS and LEF together. A generator that
# fails leaves neither file behind, so make stops.
.SECONDEXPANSION:
build/gds/%.gds build/lef/%.lef: cells/$$*/$$*.tcl $(TEMPLATE)
	@mkdir -p build/log build/gds build/lef
	@rm -f build/gds/$*.gds build/lef/$*.lef
	KISMA_CELL=$< KISMA_OUT=build $(MAGIC) layout/build.tcl </dev/null \
	    >build/log/$*.magic.log 2>&1 || { tail -5 build/log/$*.magic.log; exit 1; }
	@test -s build/gds/$*.gds && test -s build/lef/$*.lef

layout: $(GDS)

lef: $(BUILT_LEF)

# ------------------------------------------------------------ committed views
define copy_view
cells/$(1)/$(1).lef: build/lef/$(1).lef
	cp $$< $$@

cells/$(1)/$(1).v: build/verilog/$(1).v
	cp $$< $$@
endef
$(foreach cell,$(CELLS),$(eval $(call copy_view,$(cell))))

views: $(LEF) $(CORNERS:%=lib/kisma__%.lib) $(foreach cell,$(CELLS),cells/$(cell)/$(cell).v)

# ------------------------------------------------------------ extraction
EXTRACTED := $(CELLS:%=build/extracted/%.spice)
SCHEMATICS := $(foreach cell,$(CELLS),cells/$(cell)/$(cell).spice)

# One signoff extract writes every cell's netlist
build/extracted/.stamp: $(GDS) $(SCHEMATICS) $(CONFIG)
	@mkdir -p build/extracted
	$(SIGNOFF) extract $(CONFIG) >build/log/extract.log 2>&1 || { tail -5 build/log/extract.log; exit 1; }
	@for file in $(EXTRACTED); do test -s $$file || { echo "no $$file"; exit 1; }; done
	@touch $@

extract: build/extracted/.stamp

# ------------------------------------------------------------ characterisation
# Each corner starts from the FO4 calibration of kisma__inv_1, then runs one
# ngspice session per cell, side by side under make -j.
CHAR     := tclsh char/char.tcl --config $(CONFIG)
CHAR_SRC := $(wildcard char/*.tcl)
LIBS     := $(CORNERS:%=build/lib/kisma__%.lib)

define corner_rules
build/char/$(1)/fo4.tcl: build/extracted/.stamp $(CHAR_SRC)
	$(CHAR) calibrate $(1)

build/char/$(1)/%.tcl: build/char/$(1)/fo4.tcl build/extracted/.stamp $(CHAR_SRC)
	$(CHAR) cell $(1) $$*

build/lib/kisma__$(1).lib: $(LIB_CELLS:%=build/char/$(1)/%.tcl) $(LIB_CELLS:%=build/lef/%.lef)
	$(CHAR) lib $(1) $(LIB_CELLS)

lib/kisma__$(1).lib: build/lib/kisma__$(1).lib
	@mkdir -p lib
	cp $$< $$@
endef
$(foreach corner,$(CORNERS),$(eval $(call corner_rules,$(corner))))

# A flop: a calibration sets the windows, then each arc is a session of
# its own, so that make -j spreads them; the merge gathers their figures.
define flop_rules
build/char/$(1)/$(2).calibrate.tcl: build/char/$(1)/fo4.tcl build/extracted/.stamp $(CHAR_SRC)
	$(CHAR) flop $(1) $(2) calibrate

build/char/$(1)/$(2).%.tcl: build/char/$(1)/$(2).calibrate.tcl build/extracted/.stamp $(CHAR_SRC)
	$(CHAR) flop $(1) $(2) $$*

build/char/$(1)/$(2).tcl: build/char/$(1)/$(2).calibrate.tcl $(FLOP_SESSIONS:%=build/char/$(1)/$(2).%.tcl)
	$(CHAR) flopmerge $(1) $(2)
endef
$(foreach corner,$(CORNERS),$(foreach flop,$(FLOPS),$(eval $(call flop_rules,$(corner),$(flop)))))

lib: $(LIBS)

# ------------------------------------------------------------ Verilog
VERILOG := $(CELLS:%=build/verilog/%.v)

# Ports in the schematic's order, function and delays from the typical
# Liberty. A flop takes its function from char/cells.tcl, which the
# Liberty's ff group must match, and its delays and timing checks from
# the Liberty.
build/verilog/%.v: build/lib/kisma__$(TYPICAL).lib cells/$$*/$$*.spice char/verilog.tcl char/libread.tcl \
                   char/netlist.tcl char/cells.tcl
	tclsh char/verilog.tcl build/lib/kisma__$(TYPICAL).lib $* cells/$*/$*.spice $@

verilog: $(VERILOG)

# ------------------------------------------------------------ test block
# OpenROAD places and routes the block on the LEF and GDS built in this
# run, and KLayout streams it with each cell's own GDS.
PLATFORM_DIR := $(FLOW_HOME)/platforms/sky130hd
KLAYOUT_MAP  := $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.map
BLOCK_SRC    := block/flow.tcl block/rails.tcl

build/block/kisma_block.v: block/netlist.tcl
	@mkdir -p build/block
	tclsh block/netlist.tcl $@

build/block/final.odb build/block/final.def &: build/block/kisma_block.v $(BUILT_LEF) $(BLOCK_SRC)
	@mkdir -p build/log build/block
	@rm -f build/block/final.* build/block/report.txt build/block/wire_length.txt
	BLOCK_NETLIST=$< BLOCK_LEF="$(BUILT_LEF)" BLOCK_OUT=build/block PLATFORM_DIR=$(PLATFORM_DIR) \
	    openroad -exit -no_init -threads 1 block/flow.tcl >build/log/block.log 2>&1 \
	    || { tail -5 build/log/block.log; exit 1; }
	@test -s build/block/final.odb && test -s build/block/final.def

build/block/final.gds: build/block/final.def $(GDS) block/stream.py
	$(PYTHON) block/stream.py --def $< --map $(KLAYOUT_MAP) \
	    --lef $(PLATFORM_DIR)/lef/sky130_fd_sc_hd.tlef $(BUILT_LEF) --gds $(GDS) --out $@

block: build/block/final.gds
	@cat build/block/report.txt

# ------------------------------------------------------------ kit comparison
# Both sides are compared on netlists that signoff extract writes
COMPARE_CELLS := kisma__inv_1 kisma__nand3_1 kisma__nor3_1 kisma__stinv_1
COMPARE_KIT   := sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__nand3_1 sky130_fd_sc_hd__nor3_1

build/extracted/.kit_stamp: $(CONFIG)
	@mkdir -p build/log build/extracted
	$(SIGNOFF) extract $(CONFIG) $(COMPARE_KIT) >build/log/extract_kit.log 2>&1 \
	    || { tail -5 build/log/extract_kit.log; exit 1; }
	@touch $@

compare: build/extracted/.stamp build/extracted/.kit_stamp
	$(PYTHON) compare/kit_compare.py --corner tt_025C_0v40 --corner ss_n40C_0v40 \
	    --jobs 4 --work build/compare $(COMPARE_CELLS)

# ------------------------------------------------------------ mismatch
# Hold and switch counts of the flop and the Schmitt inverter at
# fs_025C_0v40 under the kit's mismatch models, each with its own sample
# count; tests/test_mismatch.py holds them to the limit
MISMATCH_CELLS := kisma__dfrlc_1 kisma__stinv_1

mismatch: build/extracted/.stamp
	@mkdir -p build/mismatch
	for cell in $(MISMATCH_CELLS); do \
	    $(PYTHON) benches/mismatch.py $$cell --jobs $(shell nproc) --work build/mismatch \
	        | tee build/mismatch/$$cell.txt || exit 1; \
	done

# ------------------------------------------------------------ tests
# Both suites run, so both counts reach the CI summary
unit: layout lib verilog block
	tclsh tests/run.tcl; tcl=$$?; \
	$(PYTHON) -m pytest -q -p no:cacheprovider tests; py=$$?; \
	test $$tcl -eq 0 -a $$py -eq 0

# Latch-up reach of the drawn cells at the block's tapcell distance
TAP_DISTANCE := 14
tapspace: layout
	$(PYTHON) layout/tapspace.py --tap build/gds/kisma__tap_1.gds \
	    --distance $(TAP_DISTANCE) $(filter-out build/gds/kisma__tap_1.gds,$(GDS)) \
	    | tee build/tapspace.txt

# The committed views are left as they are, so that rebuilt compares them
# with what this run built
test: layout lib verilog block unit tapspace
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
