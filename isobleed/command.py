import math
from dataclasses import dataclass
from pathlib import Path

# what signoff sets for a bench command, once a corner
VARIABLES = ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")


@dataclass(frozen=True)
class Corner:
    name: str
    vdd: float
    temperature: float
    folder: Path
    header: Path
    netlist: Path


def finite(text, what, error):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise error(f"{what} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise error(f"{what} is not a number: {text!r}")
    return value


def corner_from(environment, known, error):
    """The corner of a bench command; error is the exception its caller raises."""
    missing = [name for name in VARIABLES if not environment.get(name)]
    if missing:
        raise error(f"{', '.join(missing)} not set; signoff sets them for a bench command")
    name = environment["SIGNOFF_CORNER"]
    if name not in known:
        raise error(f"corner '{name}' has no Liberty file (known: {', '.join(known)})")
    vdd = finite(environment["SIGNOFF_VDD"], "SIGNOFF_VDD", error)
    if vdd <= 0:
        raise error(f"SIGNOFF_VDD is {vdd}, not a supply")
    temperature = finite(environment["SIGNOFF_TEMP"], "SIGNOFF_TEMP", error)
    header = Path(environment["SIGNOFF_HEADER"])
    netlist = Path(environment["SIGNOFF_NETLIST"])
    for label, path in (("header", header), ("netlist", netlist)):
        if not path.is_file():
            raise error(f"the {label} {path} is missing")
    return Corner(name, vdd, temperature, Path(environment["SIGNOFF_DIR"]), header.resolve(), netlist.resolve())
