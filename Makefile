# tyrmatchcells build

PDK_ROOT ?= /opt/pdk
export PDK_ROOT

# Cells and benches
CELLS := sense_amp
EXTRACTED := sense_amp
BENCHES := $(basename $(notdir $(wildcard benches/*.sch)))

# Signoff configuration of each extracted cell, where it is not signoff/CELL.toml
config = $(or $(CONFIG_$(1)),signoff/$(1).toml)

# Tools
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
XSCHEM := xschem -n -s -q -x --rcfile $(XSCHEMRC)
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)

LIBRARY := $(wildcard tyrmatchcells/*.tcl)
SCHEMATICS := $(wildcard cells/*/*.sch cells/*/*.sym)

CELL_NETLISTS := $(CELLS:%=build/netlist/%.spice)
BENCH_DECKS := $(BENCHES:%=build/benches/%.spice)
LAYOUTS := $(CELLS:%=build/layout/%.mag) $(CELLS:%=build/gds/%.gds)
EXTRACTIONS := $(EXTRACTED:%=build/extracted/%.spice)

.DEFAULT_GOAL := all
.DELETE_ON_ERROR:
.SECONDEXPANSION:
.PHONY: all netlists layouts extract test clean

all: netlists layouts

netlists: $(CELL_NETLISTS) $(BENCH_DECKS)

layouts: $(LAYOUTS)

extract: $(EXTRACTIONS)

test: all
	tclsh tests/run.tcl

clean:
	rm -rf build

# Check a netlist for symbols that xschem could not find
# xschem can exit with 0 after writing such an instance as a comment.
# Symbols are found from the repository root (cells/NAME/NAME.sym).
check_symbols = ! grep -H 'IS MISSING' $@

# Cell netlists
# top_is_subckt writes the top level as a .subckt and keeps the diffusion
# areas, so that runs on the schematic see the junction capacitance.
build/netlist/%.spice: cells/%/$$*.sch $(SCHEMATICS)
	@mkdir -p $(@D)
	$(XSCHEM) --tcl 'set undo_type memory; set top_is_subckt 1' -o $(@D) -N $(@F) $<
	@$(check_symbols)

# Testbench decks
build/benches/%.spice: benches/%.sch $(SCHEMATICS)
	@mkdir -p $(@D)
	$(XSCHEM) --tcl 'set undo_type memory' -o $(@D) -N $(@F) $<
	@$(check_symbols)

# Layouts
# cells/NAME/layout.tcl runs from the repository root and must save
# build/layout/NAME.mag and write build/gds/NAME.gds. Save with
# "cellname filepath NAME build/layout" and a bare "save", because
# "save build/layout/NAME" renames the cell to the whole path.
# Magic returns 0 when a script given on its command line fails, so the
# script is sourced under catch and a failure exits with status 1.
# The cell search path is cut down to build/layout, because the kit's SRAM
# macros hold a cell named sense_amp that load would otherwise open.
build/layout/%.mag build/gds/%.gds: cells/%/layout.tcl $$(wildcard cells/$$*/*.tcl) $(LIBRARY)
	@mkdir -p build/layout build/gds build/log
	@rm -f build/layout/$*.mag build/gds/$*.gds
	printf '%s\n' 'path search build/layout' \
	    'if {[catch {source $<}]} {puts stderr $$::errorInfo; exit 1}' 'quit -noprompt' \
	    | TCLLIBPATH=$(CURDIR) $(MAGIC) > build/log/layout_$*.log 2>&1 \
	    || { tail -n 30 build/log/layout_$*.log; exit 1; }
	@test -s build/layout/$*.mag || { echo "$< did not save build/layout/$*.mag"; exit 1; }
	@test -s build/gds/$*.gds || { echo "$< did not write build/gds/$*.gds"; exit 1; }

# Extracted netlists
# Extraction is left out of all, so that a layout that does not yet match
# its schematic stops only the own checks that read the extracted netlist
# and signoff still gives its verdict.
build/extracted/%.spice: build/gds/%.gds build/layout/%.mag build/netlist/%.spice $$(call config,$$*)
	@rm -f $@
	signoff extract $(call config,$*) $*
	@test -s $@ || { echo "signoff extract wrote no $@"; exit 1; }

# Missing sources
cells/%.sch:
	@echo "$@ is missing"; exit 1

cells/%/layout.tcl:
	@echo "$@ is missing"; exit 1

signoff/%.toml:
	@echo "$@ is missing"; exit 1
