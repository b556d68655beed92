import sys
import tempfile
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from isobleed import ROOT
from isobleed.circuit import read_record, spice
from isobleed.domino import Generator
from isobleed.ngspice import corner_text, run

# FOOT carries the discharge of every leg to the bleeder, so each NMOS contact of FOOT must reach the bleeder
# on Metal1; in isb_dcmp4_ss_1 the strap stops at each complement inverter and a GatPoly bridge joins the pieces
CELLS = ["isb_dor8_ss_1", "isb_dcmp4_ss_1"]
RECIPES = {"or": "stack_scheme", "compare": "compare"}


def um(value):
    return round(value * 1000)


def foot_pieces(cell):
    """Metal1 pieces of FOOT that hold the FOOT contacts of the NMOS band."""
    generator = Generator(read_record(ROOT / "cells" / f"{cell}.toml"))
    getattr(generator, RECIPES[generator.function])()
    metal, contacts = db.Region(), db.Region()
    top = generator.frame.nmos[1]
    for shape in generator.board.shapes:
        if shape.net != "FOOT":
            continue
        box = db.Box(um(shape.x0), um(shape.y0), um(shape.x1), um(shape.y1))
        if shape.layer == "Metal1":
            metal.insert(box)
        elif shape.layer == "Cont" and shape.y1 <= top:
            contacts.insert(box)
    return [piece for piece in metal.merged().each() if not contacts.interacting(db.Region(piece)).is_empty()]


def test_foot_of_every_leg_reaches_the_bleeder_on_metal1():
    for cell in CELLS:
        pieces = foot_pieces(cell)
        assert len(pieces) == 1, f"{cell}: FOOT of the NMOS band is {len(pieces)} Metal1 pieces"


# schematic of isb_dcmp4_ss_1 with bit 0's legs taking FOOT through a resistor, for the delay it costs
DECK = """clk to z of isb_dcmp4_ss_1 with a mismatch on bit 0
{corner}.param rfoot={rfoot}
{cell}
vdd vdd 0 {{vdd}}
vss vss 0 0
va0 a0 0 {{vdd}}
vlow low 0 0
vclk clk 0 pulse(0 {{vdd}} 2n 20p 20p 2n 4n)
xdut a0 low low low low low low low clk z vdd vss isb_dcmp4_ss_1
cz z 0 5f
.tran 1p 4n
.control
set num_threads=1
run
meas tran delay trig v(clk) val={half} rise=1 targ v(z) val={half} rise=1
.endc
.end
"""
# four bridges of 19.7, 19.7, 19.7 and 9.2 squares at 7 ohm (the kit's rsil), and eight poly contacts at 15 ohm
BRIDGES = 598


def delay(rfoot, corner="tt"):
    lines = []
    for line in spice(read_record(ROOT / "cells" / "isb_dcmp4_ss_1.toml")).splitlines():
        words = line.split()
        if words and words[0] in ("XMX0B", "XMY0B"):
            words[3] = "FOOT0"
            line = " ".join(words)
        if line == ".ENDS":
            lines.append("RF FOOT0 FOOT {rfoot}")
        lines.append(line)
    half = {"tt": 0.6, "ss": 0.54}[corner]
    with tempfile.TemporaryDirectory() as folder:
        deck = Path(folder) / "foot_bridge.sp"
        deck.write_text(DECK.format(corner=corner_text(corner), rfoot=rfoot, cell="\n".join(lines), half=half))
        return run(deck, figures=["delay"], folder=Path(folder) / "run")["delay"]


if __name__ == "__main__":
    split = 0
    for cell in CELLS:
        pieces = foot_pieces(cell)
        split += len(pieces) != 1
        spans = ", ".join(f"{p.bbox().left / 1000:.3f}..{p.bbox().right / 1000:.3f}" for p in pieces)
        print(f"{cell}: FOOT of the NMOS band in {len(pieces)} Metal1 pieces ({spans})")
    if "--simulate" in sys.argv:
        for corner in ("tt", "ss"):
            short, bridged = delay("1m", corner), delay(BRIDGES, corner)
            print(f"{corner}: clk to z {short * 1e12:.1f} ps with FOOT on metal, "
                  f"{bridged * 1e12:.1f} ps through {BRIDGES} ohm")
    sys.exit(1 if split else 0)
