# flat-fold: every view of every cell (make), tests and sign-off (make test).
PYTHON  ?= python3
SIGNOFF ?= signoff
export FLATFOLD_JOBS ?= 2

CASES := $(wildcard tests/cases/good/*.py)
CELLS := $(basename $(notdir $(CASES)))
LIB   := $(wildcard flatfold/*.py flatfold/primitives/*.py)
GDS   := $(CELLS:%=build/gds/%.gds) $(CELLS:%=build/gds/%_abut.gds)
NET   := $(CELLS:%=build/netlist/%.spice) $(CELLS:%=build/netlist/%_abut.spice)

.PHONY: all gds netlist extract lef sym va datasheet signoff test clean
all: gds netlist extract

gds: $(GDS)
netlist: $(NET)

# One spec file makes the primitive and its abutment composite, GDS and netlist together.
build/gds/%.gds build/netlist/%.spice build/gds/%_abut.gds build/netlist/%_abut.spice &: tests/cases/good/%.py $(LIB)
	$(PYTHON) -m flatfold build $< --out build

# Extracted netlists, as signoff's checks simulate them (build/extracted/CELL.spice).
extract: gds netlist
	$(SIGNOFF) extract signoff/primitives.toml

lef sym va datasheet:
	@echo "make $@: not built yet; see signoff/pending (flatfold:view:...)"; exit 1

signoff: gds netlist
	$(SIGNOFF) run -v signoff/primitives.toml
	$(SIGNOFF) run -v signoff/ota.toml

test: gds netlist
	$(PYTHON) -m pytest -q tests
	$(SIGNOFF) run -v signoff/primitives.toml
	$(SIGNOFF) run -v signoff/ota.toml

clean:
	rm -rf build
