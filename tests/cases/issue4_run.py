import os
import re
import resource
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
TROUBLE = re.compile(r"\berror\b|failed|not found|singular|no such", re.IGNORECASE)


class CaseError(Exception):
    pass


def probe_netlist(record):
    # same devices, with the internal nets appended to the port list so a
    # deck can strike them
    text = spice(record)
    name = record["name"]
    head = f".SUBCKT {name} "
    if not text.startswith(head):
        raise CaseError(f"no subcircuit line for {name}")
    first, rest = text.split("\n", 1)
    extra = " ".join(INTERNAL[record["style"]])
    return first.replace(head, f".SUBCKT {name}_nodes ", 1) + f" {extra}\n" + rest


def records(sizes):
    # --size applies to every cell that has the device
    found = [read_record(ROOT / "cells" / f"{cell}.toml") for cell in CELLS]
    for device, width in sizes.items():
        holders = [r for r in found if device in r["devices"]]
        if not holders:
            raise CaseError(f"no cell has device {device}")
        for record in holders:
            record["devices"][device] = dict(record["devices"][device], w=width)
    return found


def prepare(deck, build, sizes):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise CaseError("PDK_ROOT is not set")
    spiceinit = Path(pdk_root) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    if not spiceinit.is_file():
        raise CaseError(f"{spiceinit} is missing")
    if not deck.is_file():
        raise CaseError(f"{deck} is missing")
    cells = records(sizes)

    label = "".join(f"-{device}{width:g}" for device, width in sorted(sizes.items()))
    folder = build / (deck.stem + label)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(spiceinit, folder / ".spiceinit")
    for include in deck.parent.glob("*.inc"):
        shutil.copy(include, folder / include.name)
    for record in cells:
        (folder / f"{record['name']}.sp").write_text(spice(record))
        (folder / f"{record['name']}_nodes.sp").write_text(probe_netlist(record))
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


def evaluate(name, output, returncode):
    if returncode != 0:
        raise CaseError(f"{name}: ngspice exited with {returncode}")
    trouble = [line.strip() for line in output.splitlines() if TROUBLE.search(line)]
    if trouble:
        raise CaseError(f"{name}: {trouble[0]}")
    found = figures(output)
    if not found:
        raise CaseError(f"{name}: no figures printed")
    broken = [key for key, value in found.items() if key.endswith("_ok") and value != 1]
    if broken:
        raise CaseError(f"{name}: {', '.join(broken)} not 1")
    return found


def run(deck, build, sizes=None):
    if shutil.which("ngspice") is None:
        raise CaseError("ngspice is not on PATH")
    folder = prepare(deck, build, sizes or {})
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=env,
                            capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / "run.out").write_text(output)
    return evaluate(deck.name, output, result.returncode)


def parse_arguments(words):
    # --size MK=0.6 sets a width in um for this run only
    sizes, decks = {}, []
    words = list(words)
    while words:
        word = words.pop(0)
        if word == "--size":
            if not words or "=" not in words[0]:
                raise CaseError("--size needs DEVICE=WIDTH")
            device, width = words.pop(0).split("=", 1)
            try:
                sizes[device] = float(width)
            except ValueError:
                raise CaseError(f"--size {device}={width} is not a number") from None
            if sizes[device] <= 0:
                raise CaseError(f"--size {device}={width} is not a width")
        elif word.startswith("-"):
            raise CaseError(f"unknown option {word}")
        else:
            decks.append(Path(word))
    return sizes, decks


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        sizes, decks = parse_arguments(argv)
    except CaseError as err:
        print(f"FAIL {err}")
        return 2
    decks = decks or sorted((ROOT / "benches/cases").glob("*.sp"))
    build = ROOT / "build/cases"
    status = 0
    for deck in decks:
        before = child_seconds()
        try:
            found = run(deck.resolve(), build, sizes)
        except CaseError as err:
            print(f"FAIL {err}")
            status = 1
            continue
        print(deck.name)
        for name, value in found.items():
            print(f"  {name} = {value:.6g}")
        print(f"  cpu_s = {child_seconds() - before:.1f}")
    return status


def child_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


if __name__ == "__main__":
    sys.exit(main())
