import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from isobleed import ROOT
from isobleed.circuit import read_record, spice

CELLS = ("isb_dor8_fl_1", "isb_dor8_ss_1")
INTERNAL = {"fl": ["DYN"], "ss": ["DYN", "FOOT", "STK"]}
FIGURE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*([-+]?[0-9][0-9.]*(?:[eE][-+]?[0-9]+)?)(?:\s|$)")


class CaseError(Exception):
    pass


def probe_netlist(record):
    # same devices, with the internal nets appended to the port list so a
    # deck can inject on them
    text = spice(record)
    name = record["name"]
    extra = " ".join(INTERNAL[record["style"]])
    head = f".SUBCKT {name} "
    if head not in text:
        raise CaseError(f"no subcircuit line for {name}")
    return text.replace(head, f".SUBCKT {name}_nodes ", 1).replace(
        "\n", f" {extra}\n", 1)


def prepare(deck, build):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise CaseError("PDK_ROOT is not set")
    spiceinit = Path(pdk_root) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    if not spiceinit.is_file():
        raise CaseError(f"{spiceinit} is missing")

    folder = build / deck.stem
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(spiceinit, folder / ".spiceinit")
    for include in deck.parent.glob("*.inc"):
        shutil.copy(include, folder / include.name)
    for cell in CELLS:
        record = read_record(ROOT / "cells" / f"{cell}.toml")
        (folder / f"{cell}.sp").write_text(spice(record))
        (folder / f"{cell}_nodes.sp").write_text(probe_netlist(record))
    shutil.copy(deck, folder / deck.name)
    return folder


def figures(text):
    # step measurements inside a deck's loops are named m_*, only the
    # results are kept
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and not match.group(1).startswith("m_"):
            found[match.group(1)] = float(match.group(2))
    return found


def run(deck, build):
    if shutil.which("ngspice") is None:
        raise CaseError("ngspice is not on PATH")
    folder = prepare(deck, build)
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=env,
                            capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / "run.out").write_text(output)
    if result.returncode != 0:
        raise CaseError(f"{deck.name}: ngspice exited with {result.returncode}")
    bad = [line for line in output.splitlines()
           if re.search(r"\berror\b|failed|not found|singular", line, re.IGNORECASE)]
    if bad:
        raise CaseError(f"{deck.name}: {bad[0].strip()}")
    found = figures(output)
    if not found:
        raise CaseError(f"{deck.name}: no figures printed")
    broken = [name for name, value in found.items() if name.endswith("_ok") and value != 1]
    if broken:
        raise CaseError(f"{deck.name}: {', '.join(broken)} not 1")
    return found


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    decks = [Path(a) for a in argv] or sorted((ROOT / "benches/cases").glob("*.sp"))
    build = ROOT / "build/cases"
    status = 0
    for deck in decks:
        try:
            found = run(deck.resolve(), build)
        except CaseError as err:
            print(f"FAIL {err}")
            status = 1
            continue
        print(deck.name)
        for name, value in found.items():
            print(f"  {name} = {value:.6g}")
    return status


if __name__ == "__main__":
    sys.exit(main())
