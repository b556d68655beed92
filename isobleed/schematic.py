import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

from . import ROOT
from .circuit import RecordError, check_ports, read_record, spice

KIT = "ihp-sg13g2"
NGSPICE = "ngspice"
SPICEINIT = "libs.tech/ngspice/.spiceinit"
RUNS = ROOT / "build" / "schematic"
# a figure line is "name = value", and a measure may add "at=", "targ=" or "trig=" fields
FIGURE = re.compile(r"\s*([A-Za-z_]\w*)\s*=\s*(\S+)(\s+\w+=\s*\S+)*\s*")
FAILED = re.compile(r"^\s*\.?meas\w*\s.*failed!", re.IGNORECASE | re.MULTILINE)
ERROR = re.compile(r"^\s*error\b.*$", re.IGNORECASE | re.MULTILINE)


class SimulationError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    models: str
    supply: float
    temperature: float


CORNERS = {
    "tt": Corner("mos_tt", 1.2, 25),
    "ss": Corner("mos_ss", 1.08, 125),
    "ff": Corner("mos_ff", 1.32, -40),
    "fs": Corner("mos_fs", 1.08, 125),
    "sf": Corner("mos_sf", 1.08, 125),
}


def corner_text(name):
    if name not in CORNERS:
        raise SimulationError(f"unknown corner '{name}', known: {', '.join(CORNERS)}")
    corner = CORNERS[name]
    return (
        f"* corner {name}\n"
        f".lib cornerMOSlv.lib {corner.models}\n"
        f".temp {corner.temperature}\n"
        f".param vdd={corner.supply}\n"
    )


def cell_text(record):
    # benches that serve every cell instantiate the wrapper "dut", so their
    # internal nodes are xdut.xcell.NAME whatever the cell is called
    ports = " ".join(check_ports(record))
    return (
        spice(record)
        + f"\n.SUBCKT dut {ports}\n"
        + f"xcell {ports} {record['name']}\n"
        + ".ENDS\n"
    )


def parse(text, names=None):
    failed = FAILED.search(text)
    if failed:
        raise SimulationError(f"a measurement failed: {failed.group(0).strip()!r}")
    # ngspice goes on after an error in a control block, so any error line voids the run
    error = ERROR.search(text)
    if error:
        raise SimulationError(f"ngspice reported an error: {error.group(0).strip()!r}")

    wanted = None if names is None else [name.lower() for name in names]
    found = {}
    for line in text.splitlines():
        match = FIGURE.fullmatch(line)
        if not match:
            continue
        name, value = match.group(1).lower(), match.group(2)
        if wanted is not None and name not in wanted:
            continue
        if name in found:
            raise SimulationError(f"figure '{name}' is printed more than once")
        try:
            number = float(value)
        except ValueError:
            number = math.nan
        if not math.isfinite(number):
            raise SimulationError(f"figure '{name}' is not a number: {line.strip()!r}")
        found[name] = number

    missing = [name for name in wanted or () if name not in found]
    if missing:
        raise SimulationError(f"figures missing from the ngspice output: {', '.join(missing)}")
    return found


def summary(output):
    lines = [line.strip() for line in output.splitlines() if line.strip()]
    errors = [line for line in lines if line.lower().startswith("error")]
    return "\n".join(errors[:5] or lines[-6:])


def supplied(text):
    """The deck with the corner and cell files included after its title line.

    A signoff bench names neither, because signoff supplies the models and cells, so the
    runner includes them in the same way. A deck that includes cell.spice itself is left alone.
    """
    if re.search(r"^\s*\.include\s+cell\.spice\s*$", text, re.IGNORECASE | re.MULTILINE):
        return text
    title, _, body = text.partition("\n")
    return f"{title}\n.include corner.spice\n.include cell.spice\n{body}"


def run_folder(deck, cell, corner):
    RUNS.mkdir(parents=True, exist_ok=True)
    return Path(tempfile.mkdtemp(prefix=f"{Path(deck).stem}-{cell}-{corner}-", dir=RUNS))


def run(deck, cell, corner="tt", figures=None, folder=None):
    deck = Path(deck)
    if not deck.is_file():
        raise SimulationError(f"deck {deck} is missing")
    corner_lines = corner_text(corner)
    try:
        record = read_record(ROOT / "cells" / f"{cell}.toml")
        cell_lines = cell_text(record)
    except RecordError as err:
        raise SimulationError(str(err)) from None

    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SimulationError("PDK_ROOT is not set")
    spiceinit = Path(pdk_root) / KIT / SPICEINIT
    if not spiceinit.is_file():
        raise SimulationError(f"{spiceinit} is missing")
    executable = shutil.which(NGSPICE)
    if executable is None:
        raise SimulationError(f"{NGSPICE} is not on the PATH")

    folder = Path(folder) if folder else run_folder(deck, cell, corner)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(spiceinit, folder / ".spiceinit")
    (folder / deck.name).write_text(supplied(deck.read_text()))
    (folder / "cell.spice").write_text(cell_lines)
    (folder / "corner.spice").write_text(corner_lines)

    env = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")
    result = subprocess.run(
        [executable, "-b", deck.name], cwd=folder, env=env, capture_output=True, text=True
    )
    output = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(output)
    if result.returncode != 0:
        raise SimulationError(
            f"ngspice exited with {result.returncode} on {deck.name} ({cell}, {corner}), "
            f"see {folder / 'ngspice.log'}\n{summary(output)}"
        )
    try:
        return parse(output, figures)
    except SimulationError as err:
        raise SimulationError(f"{err} ({deck.name}, {cell}, {corner}, see {folder / 'ngspice.log'})") from None


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) < 3:
        print("usage: python -m isobleed.schematic DECK CELL CORNER [FIGURE ...]", file=sys.stderr)
        return 2
    deck, cell, corner, *names = argv
    try:
        values = run(deck, cell, corner, names or None)
    except SimulationError as err:
        print(f"error: {err}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
