# flat-fold: every view of every cell (make), tests and sign-off (make test).
PYTHON  ?= python3
SIGNOFF ?= signoff
XSCHEM  ?= xschem
export FLATFOLD_JOBS ?= 2
export PDK_ROOT ?= /opt/pdk

CASES := $(wildcard tests/cases/good/*.py)
CELLS := $(basename $(notdir $(CASES)))
LIB   := $(wildcard flatfold/*.py flatfold/primitives/*.py)
STAMP := build/.installed
GDS   := $(CELLS:%=build/gds/%.gds) $(CELLS:%=build/gds/%_abut.gds)
NET   := $(CELLS:%=build/netlist/%.spice) $(CELLS:%=build/netlist/%_abut.spice)
BLOCKS     := $(foreach block,$(notdir $(wildcard cells/*)),$(if $(wildcard cells/$(block)/$(block).sch),$(block)))
BLOCK_NET  := $(BLOCKS:%=build/netlist/%.spice)
SCHEMATICS := $(wildcard cells/*/*.sch cells/*/*.sym)

.PHONY: all gds netlist extract area analysis check-layout lef sym va datasheet signoff test clean
all: gds netlist extract

gds: $(GDS)
netlist: $(NET) $(BLOCK_NET)

# Python packages
$(STAMP): pyproject.toml
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e .
	@mkdir -p $(@D)
	touch $@

# One spec file makes the primitive and its abutment composite, GDS and netlist together.
build/gds/%.gds build/netlist/%.spice build/gds/%_abut.gds build/netlist/%_abut.spice &: tests/cases/good/%.py $(LIB) | $(STAMP)
	$(PYTHON) -m flatfold build $< --out build

# Block netlists from xschem (build/netlist/BLOCK.spice from cells/BLOCK/BLOCK.sch and .sym). xschem can exit 0
# after skipping a line it cannot read, so the netlist is kept only when xschem, its load check and the
# .subckt line all pass. Without -r xschem closes stdout and stderr when they are not a terminal.
.SECONDEXPANSION:
$(BLOCK_NET): build/netlist/%.spice: cells/$$*/$$*.sch cells/$$*/$$*.sym $(SCHEMATICS) xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	$(XSCHEM) -n -s -q -x -r --rcfile xschemrc -o $(@D) -N $(@F).tmp --command check_records $< \
	  && grep -q '^\.subckt $* ' $@.tmp && mv $@.tmp $@ || { rm -f $@.tmp $@; exit 1; }

# Extracted netlists, as signoff's checks simulate them (build/extracted/CELL.spice).
extract: gds netlist
	$(SIGNOFF) extract signoff/primitives.toml

# Centroid, dummy, ring and electromigration checks on the GDS of each case and its composite, one line a cell
# and check.
check-layout: gds
	$(PYTHON) -m flatfold check-layout $(CASES) --out build

# Area of each case against the kit generator's own device with its ring (doc/area.md, committed).
area: gds
	$(PYTHON) -m flatfold area $(CASES) --out build > build/area.md
	mv build/area.md doc/area.md

# Hand analysis of the OTA from device sweeps of the kit's models (doc/hand-analysis.md, committed).
analysis: | $(STAMP)
	$(PYTHON) -m flatfold analysis --out build > build/hand-analysis.md
	mv build/hand-analysis.md doc/hand-analysis.md

lef sym va datasheet:
	@echo "make $@: not built yet; see signoff/pending (flatfold:view:...)"; exit 1

signoff: gds netlist
	$(SIGNOFF) run -v signoff/primitives.toml
	$(SIGNOFF) run -v signoff/ota.toml

# The committed hand analysis must be the one that this tree writes; only its run line may differ.
test: check-layout netlist analysis
	git diff --exit-code -I '^Run: ' -- doc/hand-analysis.md
	$(PYTHON) -m pytest -q tests
	$(SIGNOFF) run -v signoff/primitives.toml
	$(SIGNOFF) run -v signoff/ota.toml

clean:
	rm -rf build
