import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import ROOT

NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"
STYLES = ("fl", "ss", "static")
FUNCTIONS = ("or", "compare", "latch")


class RecordError(Exception):
    pass


@dataclass
class Device:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    w: float
    l: float

    @property
    def bulk(self):
        return "VDD" if self.model == PMOS else "VSS"


def read_record(path):
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"record {path} is missing")
    try:
        record = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as err:
        raise RecordError(f"record {path} is not TOML: {err}") from None
    for key in ("name", "function", "inputs", "style", "ports", "devices"):
        if key not in record:
            raise RecordError(f"record {path} has no '{key}'")
    return record


def size(record, key):
    try:
        entry = record["devices"][key]
        w, l = float(entry["w"]), float(entry["l"])
    except (KeyError, TypeError, ValueError):
        raise RecordError(f"{record['name']}: device {key} needs w and l") from None
    if not w > 0 or not l > 0:
        raise RecordError(f"{record['name']}: device {key} has w={w} l={l}")
    return w, l


def box(record):
    """The sizing box: for each device key of the record, the w range and, where the loop varies it, the l range."""
    table = record.get("box")
    if not isinstance(table, dict):
        raise RecordError(f"{record['name']}: no [box] table")
    out = {}
    for key in record["devices"]:
        entry = table.get(key)
        if not isinstance(entry, dict):
            raise RecordError(f"{record['name']}: [box] has no range for {key}")
        ranges = {}
        for dimension in ("w", "l"):
            if dimension not in entry:
                continue
            value = entry[dimension]
            try:
                if not isinstance(value, list) or len(value) != 2 or \
                        any(isinstance(v, bool) or not isinstance(v, (int, float)) for v in value):
                    raise TypeError
                low, high = (float(v) for v in value)
                if not (math.isfinite(low) and math.isfinite(high)):
                    raise ValueError
            except (TypeError, ValueError):
                raise RecordError(f"{record['name']}: [box] {key}.{dimension} is not a pair of numbers") from None
            if not 0 < low <= high:
                raise RecordError(f"{record['name']}: [box] {key}.{dimension} runs from {low} to {high}")
            ranges[dimension] = (low, high)
        if "w" not in ranges:
            raise RecordError(f"{record['name']}: [box] {key} has no w range")
        if not str(entry.get("reason", "")).strip():
            raise RecordError(f"{record['name']}: [box] {key} gives no reason")
        out[key] = ranges
    extra = sorted(set(table) - set(record["devices"]))
    if extra:
        raise RecordError(f"{record['name']}: [box] names {', '.join(extra)}, which the record has no size for")
    return out


def key(record, name):
    """The record's size entry that a device takes: its own name, or its name without the bit or input index."""
    return name if name in record["devices"] else re.sub(r"\d+", "", name)


def inputs_of(record):
    inputs = record["inputs"]
    if isinstance(inputs, bool) or not isinstance(inputs, int) or inputs < 1:
        raise RecordError(f"{record['name']}: inputs {inputs!r} is not a whole number of at least 1")
    return inputs


def devices(record):
    style, function = record["style"], record["function"]
    if style not in STYLES or function not in FUNCTIONS or (function == "compare" and style != "ss") \
            or ((function == "latch") != (style == "static")):
        raise RecordError(f"{record['name']}: no topology for {function} in style {style}")
    inputs = inputs_of(record)
    if function == "latch":
        return latch(record)
    leg_source = "VSS" if style == "fl" else "FOOT"
    out = [
        Device("MPRE", PMOS, "DYN", "CLK", "VDD", *size(record, "MPRE")),
        Device("MK", PMOS, "DYN", "Z", "VDD", *size(record, "MK")),
    ]
    for i in range(inputs):
        if function == "or":
            out.append(Device(f"MA{i}", NMOS, "DYN", f"A{i}", leg_source, *size(record, "MA")))
            continue
        # XOR legs, A and BN on one, AN and B on the other, with the complements made here
        out += [
            Device(f"MX{i}A", NMOS, "DYN", f"A{i}", f"MIDX{i}", *size(record, "MXA")),
            Device(f"MX{i}B", NMOS, f"MIDX{i}", f"BN{i}", "FOOT", *size(record, "MXB")),
            Device(f"MY{i}A", NMOS, "DYN", f"AN{i}", f"MIDY{i}", *size(record, "MYA")),
            Device(f"MY{i}B", NMOS, f"MIDY{i}", f"B{i}", "FOOT", *size(record, "MYB")),
            Device(f"MCA{i}P", PMOS, f"AN{i}", f"A{i}", "VDD", *size(record, "MCAP")),
            Device(f"MCA{i}N", NMOS, f"AN{i}", f"A{i}", "VSS", *size(record, "MCAN")),
            Device(f"MCB{i}P", PMOS, f"BN{i}", f"B{i}", "VDD", *size(record, "MCBP")),
            Device(f"MCB{i}N", NMOS, f"BN{i}", f"B{i}", "VSS", *size(record, "MCBN")),
        ]
    if style == "ss":
        out += [
            Device("M1", NMOS, "FOOT", "CLK", "VSS", *size(record, "M1")),
            Device("MN", NMOS, "DYN", "FOOT", "STK", *size(record, "MN")),
            Device("MP", PMOS, "FOOT", "DYN", "STK", *size(record, "MP")),
        ]
    out += [
        Device("MIP", PMOS, "Z", "DYN", "VDD", *size(record, "MIP")),
        Device("MIN", NMOS, "Z", "DYN", "VSS", *size(record, "MIN")),
    ]
    return out


def latch(record):
    """D and clock inverters, the transfer gate into S, the storage loop through SB, open while CLK is high, and Q from SB."""
    if inputs_of(record) != 1:
        raise RecordError(f"{record['name']}: a latch has one data input, not {record['inputs']}")
    return [
        Device("MCP", PMOS, "CLKN", "CLK", "VDD", *size(record, "MCP")),
        Device("MCN", NMOS, "CLKN", "CLK", "VSS", *size(record, "MCN")),
        Device("MDP", PMOS, "DN", "D", "VDD", *size(record, "MDP")),
        Device("MDN", NMOS, "DN", "D", "VSS", *size(record, "MDN")),
        Device("MTP", PMOS, "S", "CLKN", "DN", *size(record, "MTP")),
        Device("MTN", NMOS, "S", "CLK", "DN", *size(record, "MTN")),
        Device("MFP1", PMOS, "XP", "SB", "VDD", *size(record, "MFP1")),
        Device("MFP2", PMOS, "S", "CLK", "XP", *size(record, "MFP2")),
        Device("MFN2", NMOS, "S", "CLKN", "XN", *size(record, "MFN2")),
        Device("MFN1", NMOS, "XN", "SB", "VSS", *size(record, "MFN1")),
        Device("MSP", PMOS, "SB", "S", "VDD", *size(record, "MSP")),
        Device("MSN", NMOS, "SB", "S", "VSS", *size(record, "MSN")),
        Device("MBP", PMOS, "QN", "SB", "VDD", *size(record, "MBP")),
        Device("MBN", NMOS, "QN", "SB", "VSS", *size(record, "MBN")),
        Device("MQP", PMOS, "Q", "QN", "VDD", *size(record, "MQP")),
        Device("MQN", NMOS, "Q", "QN", "VSS", *size(record, "MQN")),
    ]


def check_ports(record):
    inputs = inputs_of(record)
    if record["function"] == "latch":
        expected = ["D", "CLK", "Q", "VDD", "VSS"]
        if list(record["ports"]) != expected:
            raise RecordError(f"{record['name']}: ports {record['ports']} are not {expected}")
        return expected
    if record["function"] == "compare":
        data = [f"A{i}" for i in range(inputs)] + [f"B{i}" for i in range(inputs)]
    else:
        data = [f"A{i}" for i in range(inputs)]
    expected = data + ["CLK", "Z", "VDD", "VSS"]
    if list(record["ports"]) != expected:
        raise RecordError(f"{record['name']}: ports {record['ports']} are not {expected}")
    return expected


def _um(value):
    return f"{value * 1000:.2f}n" if value < 1 else f"{value:.3f}u"


def subckt(record, prefix="M"):
    ports = check_ports(record)
    direction = {"CLK": "I", "Z": "O", "Q": "O", "VDD": "B", "VSS": "B"}
    pininfo = " ".join(f"{p}:{direction.get(p, 'I')}" for p in ports)
    lines = [f".SUBCKT {record['name']} {' '.join(ports)}", f"*.PININFO {pininfo}"]
    for d in devices(record):
        # every device name starts with M, which a CDL instance needs
        instance = d.name if prefix == "M" else prefix + d.name
        lines.append(
            f"{instance} {d.drain} {d.gate} {d.source} {d.bulk} {d.model} "
            f"m=1 w={_um(d.w)} l={_um(d.l)} ng=1"
        )
    lines.append(".ENDS")
    return "\n".join(lines) + "\n"


def cdl(record):
    return f"* {record['name']}, written by isobleed.circuit from cells/{record['name']}.toml\n" + subckt(record)


def spice(record):
    # the kit's ngspice models are subcircuits, so instances start with X
    return subckt(record, prefix="X")


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    usage = "usage: python -m isobleed.circuit [--out FOLDER] CELL [CELL ...]"
    folder = ROOT / "cells"
    if argv[:1] == ["--out"]:
        if len(argv) < 2:
            print(usage, file=sys.stderr)
            return 2
        folder, argv = ROOT / argv[1], argv[2:]
    if not argv:
        print(usage, file=sys.stderr)
        return 2
    for name in argv:
        try:
            record = read_record(ROOT / "cells" / f"{name}.toml")
            text = cdl(record)
        except RecordError as err:
            print(f"isobleed.circuit: {err}", file=sys.stderr)
            return 1
        folder.mkdir(parents=True, exist_ok=True)
        out = folder / f"{name}.cdl"
        out.write_text(text)
        print(f"wrote {out.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
