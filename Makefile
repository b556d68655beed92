PYTHON ?= python3
CELLS := isb_dor8_fl_1 isb_dor8_ss_1 isb_dcmp4_ss_1 isb_dlat_1
export PDK_ROOT ?= /opt/pdk

# cells with Liberty and Verilog so far; the kit reference cells are characterised alike
TIMED := isb_dor8_fl_1 isb_dor8_ss_1 isb_dcmp4_ss_1 isb_dlat_1
# the kit's cells that signoff/kitref.toml judges
KITREF := sg13g2_or4_1 sg13g2_dlhq_1
# the kit's static OR8 and compare partition, which python3 -m isobleed.delays runs beside the domino cells
STATIC := sg13g2_nor4_1 sg13g2_nand2_1 sg13g2_xor2_1
CORNERS := typ_1p20V_25C slow_1p08V_125C

CDL := $(CELLS:%=build/cdl/%.cdl)
GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef)
STAMP := build/.installed

# what every layout is drawn from besides its record and script
RULE_TABLE := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json
LAYER_TABLE := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp
GENERATOR := isobleed/domino.py isobleed/latch.py isobleed/draw.py isobleed/template.py isobleed/rules.py isobleed/circuit.py \
	tech/template.toml $(RULE_TABLE) $(LAYER_TABLE)

.PHONY: all setup cells extract lib verilog kitref kitref-signoff views boxpoints box-config signoff test clean

all: cells signoff

$(STAMP): pyproject.toml
	$(PYTHON) -m pip install --quiet -e '.[test]'
	@mkdir -p build && touch $@

setup: $(STAMP)

cells: $(CDL) $(GDS) $(LEF)

build/cdl/%.cdl: cells/%.toml isobleed/circuit.py $(STAMP)
	$(PYTHON) -m isobleed.circuit --out build/cdl $*

build/gds/%.gds: layout/%.py cells/%.toml $(GENERATOR) $(STAMP)
	$(PYTHON) layout/$*.py

# the record gives the LEF its ports
build/lef/%.lef: build/gds/%.gds cells/%.toml isobleed/lef.py
	$(PYTHON) -m isobleed.lef --out build/lef $*

# flat netlists with parasitics in build/extracted, the ones every simulation uses
extract: cells
	signoff extract signoff/isobleed.toml $(CELLS)

# Liberty at tt and ss from ngspice on the extracted netlists, one folder a session under build/char
lib: extract
	$(PYTHON) -m isobleed.characterise $(TIMED)

verilog: lib
	$(PYTHON) -m isobleed.verilog --lib build/lib/isobleed_typ_1p20V_25C.lib --out build/verilog $(TIMED)

# the kit's own cells on their extracted layouts, for signoff/kitref.toml
kitref-signoff: $(STAMP)
	signoff extract signoff/kitref.toml $(KITREF) $(STATIC)
	$(PYTHON) -m isobleed.characterise --kit --name kitref --out build/kitref $(KITREF)

# and the static cells that the comparisons set beside the domino cells, in a library of their own
kitref: kitref-signoff
	$(PYTHON) -m isobleed.characterise --kit --name kitcompare --out build/kitref/compare $(STATIC)

# committed views, written from the build
views: cells verilog
	cp $(CDL) cells/
	cp $(LEF) lef/
	cp $(CORNERS:%=build/lib/isobleed_%.lib) lib/
	cp $(TIMED:%=build/verilog/%.v) verilog/

# the fixed box points of every cell, drawn and judged by drc and lvs
boxpoints: $(STAMP)
	$(PYTHON) -m isobleed.boxpoints
	signoff run signoff/box.toml --only drc,lvs

# the box points' configuration, written from the records
box-config: $(STAMP)
	$(PYTHON) -m isobleed.boxpoints --config

signoff: cells verilog
	signoff run signoff/isobleed.toml

test: $(STAMP)
	$(PYTHON) -m pytest -q

clean:
	rm -rf build
