PYTHON ?= python3
CELLS := isb_dor8_fl_1 isb_dor8_ss_1
export PDK_ROOT ?= /opt/pdk

CDL := $(CELLS:%=build/cdl/%.cdl)
GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef)
STAMP := build/.installed

.PHONY: all setup cells extract views signoff test clean

all: cells signoff

$(STAMP): pyproject.toml
	$(PYTHON) -m pip install --quiet -e '.[test]'
	@mkdir -p build && touch $@

setup: $(STAMP)

cells: $(CDL) $(GDS) $(LEF)

build/cdl/%.cdl: cells/%.toml isobleed/circuit.py $(STAMP)
	$(PYTHON) -m isobleed.circuit --out build/cdl $*

build/gds/%.gds: layout/%.py cells/%.toml isobleed/draw.py isobleed/template.py tech/template.toml $(STAMP)
	$(PYTHON) layout/$*.py

build/lef/%.lef: build/gds/%.gds isobleed/lef.py
	$(PYTHON) -m isobleed.lef --out build/lef $*

# flat netlists with parasitics in build/extracted, the ones every simulation uses
extract: cells
	signoff extract signoff/isobleed.toml $(CELLS)

# committed views, written from the build
views: cells
	cp $(CDL) cells/
	cp $(LEF) lef/

signoff: cells
	signoff run signoff/isobleed.toml

test: $(STAMP)
	$(PYTHON) -m pytest -q

clean:
	rm -rf build
