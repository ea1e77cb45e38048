# lipipe build

PYTHON := .venv/bin/python
CONFIG := signoff/lipipe.toml
JOBS ?= $(shell nproc)

SOURCES := $(shell find lipipe -name '*.py') pyproject.toml
SCHEMATICS := $(wildcard cells/*.cdl)

# Each step leaves a stamp, so that make test and make block after make find
# the views up to date and do not characterise or route again.
GDS := build/gds/.done
LEF := build/lef/.done
EXTRACTED := build/extracted/.done
LIB := build/lib/.done
VERILOG := build/verilog/.done

.PHONY: all gds lef lib verilog extract compare views block sweep test clean

all: gds lef extract lib verilog compare block

# virtual environment
$(PYTHON):
	python3 -m venv .venv

.venv/installed: pyproject.toml | $(PYTHON)
	$(PYTHON) -m pip install --quiet --editable '.[test]'
	touch $@

# views
gds: $(GDS)
lef: $(LEF)
extract: $(EXTRACTED)
lib: $(LIB)
verilog: $(VERILOG)

$(GDS): .venv/installed $(SOURCES)
	$(PYTHON) -m lipipe gds build/gds
	touch $@

$(LEF): $(GDS) $(SCHEMATICS)
	$(PYTHON) -m lipipe lef build/gds build/lef
	touch $@

$(EXTRACTED): $(GDS) $(SCHEMATICS) $(CONFIG)
	signoff extract -j $(JOBS) $(CONFIG)
	touch $@

# characterisation prints its own time for the CI log
$(LIB): $(LEF) $(EXTRACTED) signoff/lipipe.limits.toml
	@start=$$(date +%s); $(PYTHON) -m lipipe lib build/lib -j $(JOBS) && echo "characterisation: $$(( $$(date +%s) - start )) s"
	touch $@

$(VERILOG): $(LIB)
	$(PYTHON) -m lipipe verilog build/verilog --lib build/lib
	touch $@

# comparison with the kit's NOR4 and OR4
# The kit cells are extracted and characterised beside our cells by the same code. The committed
# tables in doc/results come from a named run; CI writes its own under build/results.
REFERENCE := build/reference/.done
COMPARISON := build/results/.done
REFERENCE_BENCHES := benches/energy_nor4.sp benches/energy_or4.sp

compare: $(COMPARISON)

$(REFERENCE): $(EXTRACTED) $(LIB) $(REFERENCE_BENCHES)
	signoff extract -j $(JOBS) --out build/reference/signoff --to build/reference/extracted $(CONFIG) \
		lipipe_bias lipipe_cdly lipipe_doenor4_1 lipipe_domor4_1 sg13g2_nor4_1 sg13g2_or4_1
	$(PYTHON) -m lipipe.characterise.reference -j $(JOBS)
	touch $@

# one document a pair, build/results/NAME_comparison.rst
$(COMPARISON): $(REFERENCE)
	$(PYTHON) -m lipipe.compare --lib build/lib --out build/results
	touch $@

# The committed views are refreshed only here, so that the sign-off can
# compare them with what a clean build writes under build/.
views: $(LEF) $(LIB) $(VERILOG)
	cp build/lef/*.lef lef/
	cp build/lib/*.lib lib/
	cp build/verilog/*.v verilog/

# placed and routed block
# ORFS writes the results to build/block/results/ihp-sg13g2/pin_access/base.
BLOCK_CONFIG := block/config.mk
BLOCK := build/block/.done

block: $(BLOCK)

# The flow starts from an empty work area, because ORFS keeps files such as the
# KLayout technology with the list of LEFs from its first run, and a cell added
# later then lands in the final GDS with the wrong transform.
$(BLOCK): $(GDS) $(wildcard block/*) $(wildcard lef/*.lef) $(wildcard lib/*.lib)
	@test -n "$(FLOW_HOME)" || { echo "FLOW_HOME must point to OpenROAD-flow-scripts' flow folder"; exit 1; }
	rm -rf build/block
	@start=$$(date +%s); $(MAKE) --file=$(FLOW_HOME)/Makefile DESIGN_CONFIG=$(BLOCK_CONFIG) NUM_CORES=$(JOBS) finish \
		&& echo "place and route: $$(( $$(date +%s) - start )) s"
	touch $@

# ΔCLK margin at the cross corners sf and fs, which signoff does not run
# The command writes the report in doc/results and fails on a negative margin.
sweep: $(EXTRACTED)
	$(PYTHON) -m lipipe.crosscorner -j $(JOBS) --out doc/results/dclk_cross_corners.rst

# checks
# each half prints its wall time for the CI log
test: $(GDS) $(LEF) $(EXTRACTED) $(LIB) $(VERILOG) $(COMPARISON) $(BLOCK)
	@start=$$(date +%s); $(PYTHON) -m pytest -q && echo "pytest: $$(( $$(date +%s) - start )) s"
	@start=$$(date +%s); signoff run -j $(JOBS) $(CONFIG) && echo "signoff run: $$(( $$(date +%s) - start )) s"

clean:
	rm -rf build
