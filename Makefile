# lipipe build

PYTHON := .venv/bin/python
CONFIG := signoff/lipipe.toml
JOBS ?= $(shell nproc)

.PHONY: all gds lef verilog extract views test clean

all: gds lef verilog extract

# virtual environment
$(PYTHON):
	python3 -m venv .venv

.venv/installed: pyproject.toml | $(PYTHON)
	$(PYTHON) -m pip install --quiet --editable '.[test]'
	touch $@

# views
gds: .venv/installed
	$(PYTHON) -m lipipe gds build/gds

lef: gds
	$(PYTHON) -m lipipe lef build/gds build/lef

verilog: .venv/installed
	$(PYTHON) -m lipipe verilog build/verilog

extract: gds
	signoff extract -j $(JOBS) $(CONFIG)

# The committed LEF and Verilog are refreshed only here, so that the sign-off
# can compare lef/ with what a clean build writes to build/lef.
views: lef verilog
	cp build/lef/*.lef lef/
	cp build/verilog/*.v verilog/

# checks
# each half prints its wall time for the CI log
test: gds lef verilog extract
	@start=$$(date +%s); $(PYTHON) -m pytest -q && echo "pytest: $$(( $$(date +%s) - start )) s"
	@start=$$(date +%s); signoff run -j $(JOBS) $(CONFIG) && echo "signoff run: $$(( $$(date +%s) - start )) s"

clean:
	rm -rf build
