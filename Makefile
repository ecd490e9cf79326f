# ======================================================================
# Makefile                  KISMA library build
# ======================================================================

SHELL    := /bin/bash
.SHELLFLAGS := -o pipefail -c
ifndef PDK_ROOT
$(error PDK_ROOT is not set; it must name the folder that holds sky130A)
endif
export PDK_ROOT
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC    := magic -dnull -noconsole -rcfile $(MAGICRC)
SIGNOFF  ?= signoff
PYTHON   ?= $(or $(PYTHON_EXE),python3)
CONFIG   := signoff/kisma.toml

CELLS := kisma__tap_1 kisma__tie_1 kisma__fill_1 kisma__fill_2 kisma__fill_4 kisma__fill_8 kisma__inv_1

TEMPLATE := layout/template.tcl layout/rules.tcl layout/build.tcl
GDS      := $(CELLS:%=build/gds/%.gds)
BUILT_LEF := $(CELLS:%=build/lef/%.lef)
LEF      := $(foreach cell,$(CELLS),cells/$(cell)/$(cell).lef)

.PHONY: all layout lef views extract test unit tapspace clean

all: views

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
endef
$(foreach cell,$(CELLS),$(eval $(call copy_view,$(cell))))

views: $(LEF)

# ------------------------------------------------------------ extraction
extract: layout
	$(SIGNOFF) extract $(CONFIG)

# ------------------------------------------------------------ tests
# Both suites run, so both counts reach the CI summary
unit: layout
	tclsh tests/run.tcl; tcl=$$?; \
	$(PYTHON) -m pytest -q -p no:cacheprovider tests; py=$$?; \
	test $$tcl -eq 0 -a $$py -eq 0

# Latch-up reach of the drawn cells at the block's tapcell distance
TAP_DISTANCE := 14
tapspace: layout
	$(PYTHON) layout/tapspace.py --tap build/gds/kisma__tap_1.gds \
	    --distance $(TAP_DISTANCE) $(filter-out build/gds/kisma__tap_1.gds,$(GDS)) \
	    | tee build/tapspace.txt

test: views unit tapspace
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
