import math
import os
import re
import resource
import shutil
import subprocess
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

from . import ROOT
from .circuit import RecordError, check_ports, devices, read_record, spice

KIT = "ihp-sg13g2"
NGSPICE = "ngspice"
SPICEINIT = "libs.tech/ngspice/.spiceinit"
CELLS = ROOT / "cells"
CASES = ROOT / "benches" / "cases"
RUNS = ROOT / "build" / "ngspice"
USAGE = (
    "usage: python3 -m isobleed.ngspice [--size DEVICE=WIDTH ...] DECK CELL CORNER [FIGURE ...]\n"
    "       python3 -m isobleed.ngspice --cases [--size DEVICE=WIDTH ...] [DECK ...]"
)

# figure lines are lower case, as ngspice prints measure names, and a measure may add
# "at=", "targ=", "trig=", "from=" or "to=" fields; capitalised lines such as
# "Stack = 0 bytes." are ngspice's own
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE_LINE = re.compile(r"\s*([a-z_][a-z0-9_]*)\s*=(.*)")
FIGURE_VALUE = re.compile(rf"\s*({NUMBER})(?:\s+[a-z]+=\s*{NUMBER})*\s*")
TROUBLE = re.compile(r"\berror\b|failed|singular|not found|no such|too small|aborted", re.IGNORECASE)
INCLUDE = re.compile(r"^\s*\.inc(?:lude)?\s+[\"']?([^\s\"']+)", re.IGNORECASE | re.MULTILINE)
# case decks print the steps of their loops as m_* and only the results as figures
STEP = "m_"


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


def internal_nets(record):
    # in order of first use down the device list, so that a deck can rely on the order
    ports = set(record["ports"])
    nets = []
    for device in devices(record):
        for net in (device.drain, device.gate, device.source, device.bulk):
            if net not in ports and net not in nets:
                nets.append(net)
    return nets


def probe_netlist(record):
    # the same devices, with every internal net added to the ports so that a
    # deck can probe and strike it
    name = record["name"]
    head = f".SUBCKT {name} "
    first, _, rest = spice(record).partition("\n")
    if not first.startswith(head):
        raise SimulationError(f"no subcircuit line for {name}")
    extra = " ".join(internal_nets(record))
    return f".SUBCKT {name}_nodes {first[len(head):]} {extra}\n{rest}"


def sized(records, sizes):
    # a size applies to every cell of the run that has the device
    for device, width in sizes.items():
        holders = [record for record in records if device in record["devices"]]
        if not holders:
            names = ", ".join(record["name"] for record in records) or "none"
            raise SimulationError(f"--size {device}: no cell of the run has it (cells: {names})")
        for record in holders:
            record["devices"][device] = dict(record["devices"][device], w=width)
    return records


def included(text):
    return INCLUDE.findall(text)


def supplied(text):
    """The deck with the corner and cell files included after its title line.

    A signoff bench names neither, because signoff supplies the models and cells, so the
    runner includes them in the same way. A deck that names either file is left alone.
    """
    if {"corner.spice", "cell.spice"} & {name.lower() for name in included(text)}:
        return text
    title, _, body = text.partition("\n")
    return f"{title}\n.include corner.spice\n.include cell.spice\n{body}"


def cell_files(names):
    # CELL.sp and CELL_nodes.sp are written for every record that an include names
    found = {}
    for name in names:
        stem = name.removesuffix(".sp")
        if stem == name or "/" in name:
            continue
        probe = stem.endswith("_nodes")
        cell = stem.removesuffix("_nodes")
        if (CELLS / f"{cell}.toml").is_file():
            found[name] = (cell, probe)
    return found


def parse(text, names=None):
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.fullmatch(line)
        if not match:
            continue
        name, rest = match.groups()
        value = FIGURE_VALUE.fullmatch(rest)
        if not value or not math.isfinite(float(value.group(1))):
            raise SimulationError(f"figure '{name}' is not a number: {line.strip()!r}")
        if name.startswith(STEP):
            continue
        if name in found:
            raise SimulationError(f"figure '{name}' is printed more than once")
        found[name] = float(value.group(1))

    if not found:
        raise SimulationError("no figures in the ngspice output")
    broken = [f"{name} = {value:g}" for name, value in found.items() if name.endswith("_ok") and value != 1]
    if broken:
        raise SimulationError(f"{', '.join(broken)}, not 1")
    if names is None:
        return found
    wanted = [name.lower() for name in names]
    missing = [name for name in wanted if name not in found]
    if missing:
        raise SimulationError(f"figures missing from the ngspice output: {', '.join(missing)}")
    return {name: found[name] for name in wanted}


def check(output, returncode, names=None):
    if returncode != 0:
        raise SimulationError(f"ngspice exited with {returncode}")
    # ngspice goes on after an error in a control block, so any such line voids the run
    for line in output.splitlines():
        if TROUBLE.search(line):
            raise SimulationError(f"ngspice reported {line.strip()!r}")
    return parse(output, names)


def summary(output):
    lines = [line.strip() for line in output.splitlines() if line.strip()]
    trouble = [line for line in lines if TROUBLE.search(line)]
    return "\n".join(trouble[:5] or lines[-6:])


def run_folder(deck, cell, corner, sizes):
    label = "".join(f"-{part}" for part in (deck.stem, cell, corner) if part)
    label += "".join(f"-{device}{width:g}" for device, width in sorted(sizes.items()))
    RUNS.mkdir(parents=True, exist_ok=True)
    return Path(tempfile.mkdtemp(prefix=label[1:] + "-", dir=RUNS))


def read(cell):
    try:
        return read_record(CELLS / f"{cell}.toml")
    except RecordError as err:
        raise SimulationError(str(err)) from None


def prepare(deck, cell, corner, sizes, folder):
    text = deck.read_text()
    includes = sorted(deck.parent.glob("*.inc"))
    names = included(text)
    for path in includes:
        names += included(path.read_text())
    wanted = cell_files(names)
    cells = sorted({owner for owner, _ in wanted.values()} | ({cell} if cell else set()))
    records = {name: read(name) for name in cells}
    sized(list(records.values()), sizes)

    files = {}
    try:
        if cell:
            files["corner.spice"] = corner_text(corner)
            files["cell.spice"] = cell_text(records[cell])
            text = supplied(text)
        for name, (owner, probe) in wanted.items():
            files[name] = probe_netlist(records[owner]) if probe else spice(records[owner])
    except RecordError as err:
        raise SimulationError(str(err)) from None

    spiceinit = kit_spiceinit()
    folder = Path(folder) if folder else run_folder(deck, cell, corner, sizes)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(spiceinit, folder)
    for path in includes:
        shutil.copyfile(path, folder / path.name)
    for name, content in files.items():
        (folder / name).write_text(content)
    (folder / deck.name).write_text(text)
    return folder


def kit_spiceinit():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SimulationError("PDK_ROOT is not set")
    spiceinit = Path(pdk_root) / KIT / SPICEINIT
    if not spiceinit.is_file():
        raise SimulationError(f"{spiceinit} is missing")
    return spiceinit


def write_spiceinit(spiceinit, folder):
    # ngspice runs two OpenMP threads unless told otherwise, and ignores OMP_NUM_THREADS
    text = Path(spiceinit).read_text()
    Path(folder, ".spiceinit").write_text(text.rstrip("\n") + "\nset num_threads=1\n")


def run(deck, cell=None, corner=None, figures=None, sizes=None, folder=None):
    """Figures of one deck.

    With a cell and a corner the runner writes corner.spice and cell.spice and includes
    them in a deck that names neither. Without them the deck names its own models, as the
    case decks do. Either way CELL.sp and CELL_nodes.sp are written for each include that
    names a record.
    """
    deck = Path(deck)
    try:
        if (cell is None) != (corner is None):
            raise SimulationError("a cell needs a corner and a corner needs a cell")
        if corner is not None:
            corner_text(corner)
        steps = [name for name in figures or () if name.lower().startswith(STEP)]
        if steps:
            raise SimulationError(f"{', '.join(steps)}: m_* lines are loop steps, never figures")
        if not deck.is_file():
            raise SimulationError(f"deck {deck} is missing")
        executable = shutil.which(NGSPICE)
        if executable is None:
            raise SimulationError(f"{NGSPICE} is not on the PATH")
        folder = prepare(deck, cell, corner, sizes or {}, folder)
    except SimulationError as err:
        raise SimulationError(f"{deck.name}: {err}") from None

    env = dict(os.environ, PDK=KIT)
    result = subprocess.run(
        [executable, "-b", deck.name], cwd=folder, env=env, capture_output=True, text=True
    )
    output = result.stdout + result.stderr
    log = folder / "ngspice.log"
    log.write_text(output)
    try:
        return check(output, result.returncode, figures)
    except SimulationError as err:
        message = f"{deck.name}: {err}, see {log}"
        if result.returncode != 0:
            message += "\n" + summary(output)
        raise SimulationError(message) from None


def arguments(words):
    # --size MK=0.6 sets a width in um for this run only
    cases, sizes, rest = False, {}, []
    words = list(words)
    while words:
        word = words.pop(0)
        if word == "--cases":
            cases = True
        elif word == "--size":
            if not words or "=" not in words[0]:
                raise SimulationError("--size needs DEVICE=WIDTH")
            device, width = words.pop(0).split("=", 1)
            if device in sizes:
                raise SimulationError(f"--size {device} is given twice")
            if not re.fullmatch(NUMBER, width) or float(width) <= 0:
                raise SimulationError(f"--size {device}={width} is not a width in um")
            sizes[device] = float(width)
        elif word.startswith("-"):
            raise SimulationError(f"unknown option {word}")
        else:
            rest.append(word)
    return cases, sizes, rest


def child_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        cases, sizes, rest = arguments(argv)
    except SimulationError as err:
        print(f"error: {err}\n{USAGE}", file=sys.stderr)
        return 2
    if cases:
        decks = [Path(deck) for deck in rest] or sorted(CASES.glob("*.sp"))
        jobs = [(deck, None, None, None) for deck in decks]
    elif len(rest) >= 3:
        deck, cell, corner, *names = rest
        jobs = [(Path(deck), cell, corner, names or None)]
    else:
        print(USAGE, file=sys.stderr)
        return 2

    status = 0
    for deck, cell, corner, names in jobs:
        before = child_seconds()
        try:
            found = run(deck, cell, corner, names, sizes)
        except SimulationError as err:
            print(f"error: {err}", file=sys.stderr)
            status = 1
            continue
        print(deck.name)
        for name, value in found.items():
            print(f"  {name} = {value:.6g}")
        print(f"  cpu_s = {child_seconds() - before:.1f}")
    return status


if __name__ == "__main__":
    sys.exit(main())
