import difflib
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
SOURCE = "isobleed/domino.py"

KEEPER = (
    "Deliberate test bug, planted by signoff faults: the keeper drain is cut from DYN.\n"
    "The drain island that MK shares with MPRE is drawn without its wire to the DYN bus, which lvs must report.\n"
    "Written by tests/faults/make_patches.py from isobleed/domino.py.\n",
    [(
        '''        x = self.settle(chain, extra, start,
                        {"VDD"''',
        '''        # deliberate test bug: the drain island that MK shares with MPRE gets no wire to DYN
        chain.islands[pre_count].route = "none"
        x = self.settle(chain, extra, start,
                        {"VDD"''',
    )],
)

BLEEDER = (
    "Deliberate test bug, planted by signoff faults: the gate of the bleeder M1 is moved to a data input.\n"
    "The bleeder fingers take the last leg's input (A7 in isb_dor8_ss_1) through a GatPoly bar at the comb level,\n"
    "and no longer reach the CLK bar, which lvs must report.\n"
    "Written by tests/faults/make_patches.py from isobleed/domino.py.\n",
    [(
        '''        items = self.folded("M1", "CLK", "FOOT", "VSS", {"FOOT": "in", "VSS": "out"})''',
        '''        # deliberate test bug: the bleeder's gates take the last data input, joined low at the comb level
        data = self.risers[-2]["net"]
        items = self.folded("M1", data, "FOOT", "VSS", {"FOOT": "in", "VSS": "out"})''',
    ), (
        '''        chain = Chain(self, "n", items).build()
        top = self.centre("top")
        half = r["Gat.a"] / 2
        extra = [self.poly_line(f.x, self.frame.nmos[1], top + half, "CLK", f.l) for f in chain.fingers]''',
        '''        chain = Chain(self, "n", items).build()
        top = self.centre("comb")
        half = r["Gat.a"] / 2
        extra = [self.poly_line(f.x, self.frame.nmos[1], top + half, data, f.l) for f in chain.fingers]''',
    ), (
        '''        wires = [Shape("GatPoly", clock_x - half, top - half, last.x + last.l / 2, top + half, "CLK")]''',
        '''        wires = [Shape("GatPoly", self.risers[-2]["x"] - half, top - half, last.x + last.l / 2, top + half, data)]''',
    )],
)

PATCHES = {"keeper_drain_cut.patch": KEEPER, "bleeder_gate_on_data.patch": BLEEDER}


class PatchError(Exception):
    pass


def patch_text(source, header, edits):
    changed = source
    for old, new in edits:
        if changed.count(old) != 1:
            raise PatchError(f"the text to change is not once in {SOURCE}: {old.strip().splitlines()[0]}")
        changed = changed.replace(old, new)
    diff = difflib.unified_diff(source.splitlines(True), changed.splitlines(True), f"a/{SOURCE}", f"b/{SOURCE}")
    return header + "\n" + "".join(diff)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    source = (ROOT / SOURCE).read_text()
    for name, (header, edits) in PATCHES.items():
        try:
            text = patch_text(source, header, edits)
        except PatchError as err:
            print(f"make_patches: {name}: {err}", file=sys.stderr)
            return 1
        if argv[:1] == ["--check"]:
            if (Path(__file__).parent / name).read_text() != text:
                print(f"make_patches: {name} differs from the one written from {SOURCE}", file=sys.stderr)
                return 1
            continue
        (Path(__file__).parent / name).write_text(text)
        print(f"wrote tests/faults/{name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
