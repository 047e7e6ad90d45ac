# tyrmatchcells build

# Kit
# PDK_ROOT comes from the environment, since its place differs from one machine to another.
ifneq ($(filter-out clean,$(or $(MAKECMDGOALS),all)),)
ifeq ($(strip $(PDK_ROOT)),)
$(error PDK_ROOT is not set; point it at the folder that holds sky130A)
endif
ifeq ($(wildcard $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc),)
$(error PDK_ROOT=$(PDK_ROOT) holds no sky130A)
endif
endif
export PDK_ROOT

# Cells, example cells of the library, and benches
CELLS := sense_amp precharge column_mux write_driver bitcell
EXAMPLES := $(notdir $(wildcard examples/example_*))
EXTRACTED := sense_amp
BENCHES := $(basename $(notdir $(wildcard benches/*.sch)))

# Signoff configuration of each extracted cell, where it is not signoff/CELL.toml
config = $(or $(CONFIG_$(1)),signoff/$(1).toml)

# Tools
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM := xschem -n -s -q -x --rcfile $(XSCHEMRC)

# Signoff configurations, in the order that make test runs them
CONFIGS := signoff/library.toml signoff/sense_amp.toml signoff/column.toml

# Cores for the project's tests and for each signoff run
JOBS ?= $(shell nproc)
export JOBS

LIBRARY := $(wildcard tyrmatchcells/*.tcl)
SCHEMATICS := $(wildcard cells/*/*.sch cells/*/*.sym)

CELL_NETLISTS := $(CELLS:%=build/netlist/%.spice)
BENCH_DECKS := $(BENCHES:%=build/benches/%.spice)
LAYOUTS := $(foreach cell,$(CELLS) $(EXAMPLES),build/layout/$(cell).mag build/gds/$(cell).gds)
EXTRACTIONS := $(EXTRACTED:%=build/extracted/%.spice)

.DEFAULT_GOAL := all
.DELETE_ON_ERROR:
.SECONDEXPANSION:
.PHONY: all netlists layouts extract check-layout test clean

all: netlists layouts

netlists: $(CELL_NETLISTS) $(BENCH_DECKS)

layouts: $(LAYOUTS)

extract: $(EXTRACTIONS)

# Run the project's tests, then signoff on each configuration
# A signoff verdict of OPEN exits with 0 and counts as passed here, but only
# SIGNOFF PASS signs a design off.
# The offset agreement check reads the extracted netlist, so make extract runs
# on a line of its own before it. A failed extraction then fails only that
# check, through its netlist test, and make -n test does not start it.
OWN_TALLY := build/log/own_tests.tally
SIGNOFF_TALLY := build/log/signoff.tally

define run_signoff
	@start=$$(date +%s); \
	if signoff run -j $(JOBS) $(1); then result=PASS; else result=FAIL; fi; \
	echo "$$result $(1)" >> $(SIGNOFF_TALLY); \
	echo "signoff run $(1): $$result in $$(( $$(date +%s) - start )) s"

endef

test: all
	@mkdir -p build/log
	@rm -f $(OWN_TALLY) $(SIGNOFF_TALLY)
	@# Extract once before the tests, two of which read the extracted netlist
	@# and would otherwise start the extraction at the same time
	-@$(MAKE) --no-print-directory extract > build/log/extract_before_tests.log 2>&1
	-tclsh tests/run.tcl --tally $(OWN_TALLY)
	@start=$$(date +%s); \
	if tclsh sizing/derive.tcl --check --jobs $(JOBS) > build/log/sizes_derived.log 2>&1; then result=PASS; \
	else result=FAIL; tail -n 30 build/log/sizes_derived.log; fi; \
	echo "$$result sizes_derived" >> $(OWN_TALLY); \
	echo "$$result sizes_derived: sizing/derive.tcl --check in $$(( $$(date +%s) - start )) s"
	@start=$$(date +%s); \
	if ( $(CHECK_LAYOUT) ) > build/log/layout_check_built.log 2>&1; then result=PASS; \
	else result=FAIL; grep -E '^(FAIL |     |layout check [^ ]+: FAIL|check-layout:)' build/log/layout_check_built.log \
	    || tail -n 30 build/log/layout_check_built.log; fi; \
	echo "$$result layout_check_built" >> $(OWN_TALLY); \
	echo "$$result layout_check_built: make check-layout in $$(( $$(date +%s) - start )) s"
	-@$(MAKE) --no-print-directory extract > build/log/offset_agreement.log 2>&1
	@start=$$(date +%s); \
	if tclsh checks/offset_agreement.tcl --jobs $(JOBS) >> build/log/offset_agreement.log 2>&1; then result=PASS; \
	else result=FAIL; tail -n 30 build/log/offset_agreement.log; fi; \
	echo "$$result offset_agreement" >> $(OWN_TALLY); \
	echo "$$result offset_agreement: checks/offset_agreement.tcl in $$(( $$(date +%s) - start )) s"
	-@$(MAKE) --no-print-directory extract > build/log/wiring_budget.log 2>&1
	@start=$$(date +%s); \
	if tclsh checks/wiring.tcl >> build/log/wiring_budget.log 2>&1; then result=PASS; \
	else result=FAIL; grep -E '^(FAIL|wiring check)' build/log/wiring_budget.log || tail -n 30 build/log/wiring_budget.log; fi; \
	echo "$$result wiring_budget" >> $(OWN_TALLY); \
	echo "$$result wiring_budget: checks/wiring.tcl in $$(( $$(date +%s) - start )) s"
	$(foreach config,$(CONFIGS),$(call run_signoff,$(config)))
	@tclsh tests/tally.tcl $(OWN_TALLY) $(SIGNOFF_TALLY)

clean:
	rm -rf build

# Check the matched rows and guard rings of every built cell against its
# structure.tcl. The check reads build/layout as it stands and remakes
# nothing, so that a fault planted there stays in place. Run make first.
# A cell passes only when Magic exits with 0 after the check's PASS line.
# The loop is a variable rather than a recursive make, so that make -n test
# prints it and does not run it.
# The bitcell paints its six devices itself and has no matched row or ring,
# so it is the one built cell without a structure.tcl. Every other built cell
# is checked, and one without a structure.tcl fails.
LAYOUT_CHECK_LINES := ^(ok   |FAIL |     |layout check )
UNCHECKED := bitcell
CHECKED := $(filter-out $(UNCHECKED),$(CELLS) $(EXAMPLES))
CHECK_LAYOUT = mkdir -p build/log; failed=0; \
	for cell in $(CHECKED); do \
	    log=build/log/layout_check_$$cell.log; \
	    LAYOUT_CHECK_CELL=$$cell scripts/magic_batch.sh checks/layout_check.tcl > $$log 2>&1; \
	    status=$$?; \
	    grep -E '$(LAYOUT_CHECK_LINES)' $$log; \
	    if [ $$status -ne 0 ] || ! grep -q "^layout check $$cell: PASS" $$log; then \
	        failed=$$((failed + 1)); \
	        grep -q "^layout check $$cell: FAIL" $$log || { \
	            echo "layout check $$cell: FAIL, Magic ended with status $$status before the check's last line"; \
	            tail -n 20 $$log; }; \
	    fi; \
	done; \
	echo "check-layout: $$failed of $(words $(CHECKED)) cells failed"; \
	test $$failed -eq 0

check-layout:
	@$(CHECK_LAYOUT)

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
# cells/NAME/layout.tcl or examples/NAME/layout.tcl runs from the repository
# root and must save build/layout/NAME.mag and write build/gds/NAME.gds.
# Save with "cellname filepath NAME build/layout" and a bare "save", because
# "save build/layout/NAME" renames the cell to the whole path.
source_dir = $(if $(filter $(1),$(EXAMPLES)),examples/$(1),cells/$(1))

build/layout/%.mag build/gds/%.gds: $$(call source_dir,$$*)/layout.tcl \
        $$(wildcard $$(call source_dir,$$*)/*.tcl) $$(wildcard examples/*.tcl) $(LIBRARY)
	@mkdir -p build/layout build/gds build/log
	@rm -f build/layout/$*.mag build/gds/$*.gds
	scripts/magic_batch.sh $< > build/log/layout_$*.log 2>&1 \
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

# Picture of the sense amplifier's layout
# The picture is committed in doc/layout and is left out of all. Run make
# picture after the sense amplifier's layout changes.
.PHONY: picture
picture: build/gds/sense_amp.gds
	@test -n "$(PYTHON_EXE)" || { echo "PYTHON_EXE is not set; point it at a Python with the klayout module"; exit 1; }
	$(PYTHON_EXE) doc/layout/picture.py $< sense_amp doc/layout/sense_amp.png

# Missing sources
cells/%.sch:
	@echo "$@ is missing"; exit 1

cells/%/layout.tcl:
	@echo "$@ is missing"; exit 1

examples/%/layout.tcl:
	@echo "$@ is missing"; exit 1

signoff/%.toml:
	@echo "$@ is missing"; exit 1
