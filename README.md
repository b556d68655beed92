# isobleed

Wide fan-in domino cells for IHP SG13G2. Each cell is described by a record (`cells/CELL.toml`), from which the schematic (`cells/CELL.cdl`), the layout (drawn by the generator `isobleed.domino` with klayout.db, `layout/CELL.py` naming the record) and the LEF abstract (`lef/CELL.lef`) are generated. The cells sit in the rows of sg13g2_stdcell and abut its cells in any order and flip. Every record holds a sizing box, the range of sizes that the generator must draw, and a fixed list of box points is drawn and judged on every landing.

## Set-up

    make all      # install the package, build every cell from source and run signoff
    make test     # install the package and run the unit tests (after make verilog and make kitref-signoff)

`make all` installs the Python package with pip (`pip install -e .[test]`), then writes `build/cdl`, `build/gds` and `build/lef`, characterises the timed cells and runs `signoff run signoff/isobleed.toml`. `make lib` writes the Liberty files `build/lib/isobleed_typ_1p20V_25C.lib` and `build/lib/isobleed_slow_1p08V_125C.lib` from ngspice runs on the extracted netlists (`python3 -m isobleed.characterise`), and `make verilog` the Verilog models in `build/verilog`. `make kitref-signoff` characterises the kit's sg13g2_or4_1 and sg13g2_dlhq_1 the same way for `signoff run signoff/kitref.toml`, which holds them against the kit's own tables, and `make kitref` adds sg13g2_nor4_1, sg13g2_nand2_1 and sg13g2_xor2_1 in `build/kitref/compare` for the comparisons. `python3 -m isobleed.delays --compare --latch isb_dlat_1 --latch sg13g2_dlhq_1` runs the delay bench of the domino cells, the compare cell beside four sg13g2_xor2_1 into an sg13g2_or4_1, and the latches. `make extract` writes the extracted netlists to `build/extracted`, and `make views` copies the rebuilt CDL, LEF, Liberty and Verilog over the committed ones. `make boxpoints` draws the box points of every cell into `build/box` and runs `signoff run signoff/box.toml --only drc,lvs` on them; `make box-config` writes that configuration from the records. `python3 -m isobleed.ngspice DECK CELL CORNER` runs a bench on a record's schematic, and `python3 -m isobleed.ngspice --cases` runs the case decks in `benches/cases`.

## Tools

| tool | used for |
|---|---|
| `signoff` | the project's sign-off: DRC and LVS with the kit's decks, extraction, LEF, abutment and model checks. Only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failure is listed in `signoff/pending`. |
| IHP SG13G2 kit in `$PDK_ROOT` | rule table, models, reference cells |
| Python 3.11 with klayout | layout, LEF |
| liberty-parser (PyPI) | reading the kit's Liberty and the library's own |
| ngspice | characterisation and benches, one thread a run |
| pytest | unit tests |

## Cells

| cell | function | style | size | area |
|---|---|---|---|---|
| isb_dor8_fl_1 | Z = CLK & (A0 \| ... \| A7) | footless domino with keeper | 16 sites | 29.03 um2 |
| isb_dor8_ss_1 | Z = CLK & (A0 \| ... \| A7) | stack-scheme clocked bleeder | 19 sites | 34.47 um2 |
| isb_dcmp4_ss_1 | Z = CLK & ((A0 ^ B0) \| ... \| (A3 ^ B3)) | stack-scheme, eight XOR legs, complements inside | 55 sites | 99.79 um2 |
| isb_dlat_1 | Q follows D while CLK is high | static latch, clock inverter inside, Q driven from the storage loop through two inverters | 15 sites | 27.22 um2 |

The cells are characterised and verified at tt (1.2 V, 25 C) and ss (1.08 V, 125 C) only, not over the -40 C to 125 C of sg13g2_stdcell's libraries, and at sf, 1.08 V, -40 C isb_dcmp4_ss_1 fails to evaluate a single mismatched bit.

Every cell has Liberty at tt and ss and a Verilog model (the page Characterisation). The A and B inputs of the compare cell must not move from their setup before the CLK rise until the end of their window after the CLK fall; its Verilog model reports an edge inside that window itself and sets Z to x. The kit's sg13g2_dlhq_1 takes 17 sites and 30.84 um2. The kit's static OR8 (two sg13g2_nor4_1 and one sg13g2_nand2_1) takes 16 sites and 29.0 um2. Four sg13g2_xor2_1 and one sg13g2_or4_1 take 40 sites and 72.6 um2, 18.1 um2 a compared bit against 24.9 um2 for isb_dcmp4_ss_1. The inputs of the footless cell must be low while CLK is low. Z of a domino cell holds with CLK high only for a limited time after the inputs fall, because DYN then floats low and the off precharge PMOS outleaks the off legs; Z of isb_dor8_fl_1 and isb_dor8_ss_1 is seen to fall at ff, 1.2 V, 25 C, so CLK must not be held high indefinitely. Device sizes are still the schematic estimates of the records, before the sizing loop. The areas are those of `signoff run signoff/isobleed.toml` at this landing.

## Repository

| path | holds |
|---|---|
| isobleed/ | the Python package: rule and layer tables, row template, layout generator (domino cells, and the latch in `latch.py`), circuit and LEF writers, box points, ngspice runner, characteriser (latches in `latch_char.py`), Verilog writer, the setup, hold, pulse, window and cross-check benches, and the latch's setup, hold and pulse benches |
| tech/template.toml | the project's row choices, each with the kit rules it rests on |
| cells/ | records and generated schematics |
| layout/ | one layout script a cell, naming its record for the generator |
| lef/ | committed LEF abstracts, held equal to the rebuilt ones by signoff |
| lib/, verilog/ | committed Liberty files and Verilog models, written by `isobleed.characterise` and `isobleed.verilog` and held equal to the rebuilt ones |
| benches/ | ngspice decks |
| signoff/ | signoff configurations (the library, the kit reference, and the box points written by `isobleed.boxpoints`), the locked limits and the pending list |
| doc/ | reference manual and the design review table |
| tests/ | pytest; `tests/cases` for inputs written here, `tests/faults` for planted faults |
