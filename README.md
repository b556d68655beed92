# isobleed

Wide fan-in domino cells for IHP SG13G2. Each cell is described by a record (`cells/CELL.toml`), from which the schematic (`cells/CELL.cdl`), the layout (`layout/CELL.py`, drawn with klayout.db) and the LEF abstract (`lef/CELL.lef`) are generated. The cells sit in the rows of sg13g2_stdcell and abut its cells in any order and flip.

## Set-up

    make all      # install the package, build every cell from source and run signoff
    make test     # install the package and run the unit tests

`make all` installs the Python package with pip (`pip install -e .[test]`), then writes `build/cdl`, `build/gds` and `build/lef` and runs `signoff run signoff/isobleed.toml`. `make extract` writes the extracted netlists to `build/extracted`, and `make views` copies the rebuilt CDL and LEF over the committed ones.

## Tools

| tool | used for |
|---|---|
| `signoff` | the project's sign-off: DRC and LVS with the kit's decks, extraction, LEF, abutment and model checks. Only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failure is listed in `signoff/pending`. |
| IHP SG13G2 kit in `$PDK_ROOT` | rule table, models, reference cells |
| Python 3.11 with klayout | layout, LEF |
| ngspice | schematic benches |
| pytest | unit tests |

## Cells

| cell | function | style | size | area |
|---|---|---|---|---|
| isb_dor8_fl_1 | Z = CLK & (A0 \| ... \| A7) | footless domino with keeper | 13 sites | 23.59 um2 |
| isb_dor8_ss_1 | Z = CLK & (A0 \| ... \| A7) | stack-scheme clocked bleeder | 16 sites | 29.03 um2 |

The kit's static OR8 (two sg13g2_nor4_1 and one sg13g2_nand2_1) takes 29.0 um2. The inputs of the footless cell must be low while CLK is low. Device sizes are still the schematic estimates of the records, before the sizing loop.

## Repository

| path | holds |
|---|---|
| isobleed/ | the Python package: rule table, row template, drawing primitives, circuit and LEF writers |
| tech/template.toml | the project's row choices, each with the kit rules it rests on |
| cells/ | records and generated schematics |
| layout/ | one layout script a cell |
| lef/ | committed LEF abstracts, held equal to the rebuilt ones by signoff |
| benches/ | ngspice decks |
| signoff/ | signoff configuration, the locked limits and the pending list |
| doc/ | reference manual and the design review table |
| tests/ | pytest; `tests/cases` for inputs written here, `tests/faults` for planted faults |
