import json
import os
import re
from pathlib import Path

KIT = "ihp-sg13g2"
TABLE = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
LAYER_TABLE = "libs.tech/klayout/tech/sg13g2.lyp"

# the project's layer names, each the kit's layer and purpose in its KLayout layer table
PURPOSES = {
    "Activ": "Activ.drawing",
    "GatPoly": "GatPoly.drawing",
    "Cont": "Cont.drawing",
    "Metal1": "Metal1.drawing",
    "Metal1.pin": "Metal1.pin",
    "Metal1.text": "Metal1.text",
    "pSD": "pSD.drawing",
    "NWell": "NWell.drawing",
    "prBoundary": "prBoundary.boundary",
}
# layers above Metal1 that a cell must leave to the router
UPPER = ("Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5",
         "TopVia1", "TopMetal1", "TopVia2", "TopMetal2")


class RuleError(Exception):
    pass


def table_path(kit=KIT, pdk_root=None, table=TABLE):
    if kit != KIT:
        raise RuleError(f"no rule table for kit '{kit}', only {KIT}")
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise RuleError("PDK_ROOT is not set")
    return Path(root) / kit / table


def layer_table(kit=KIT, pdk_root=None, path=None):
    """Every layer of the kit's KLayout layer table, by name and purpose (Metal1.pin), as (layer, datatype)."""
    path = Path(path) if path else table_path(kit, pdk_root, LAYER_TABLE)
    if not path.is_file():
        raise RuleError(f"layer table {path} is missing")
    found = {}
    for name, source in re.findall(r"<name>([^<]+)</name>\s*<source>([^<]+)</source>", path.read_text()):
        match = re.fullmatch(r"(\d+)/(\d+)(@\d+)?", source.strip())
        if match:
            found[name.strip()] = (int(match.group(1)), int(match.group(2)))
    if not found:
        raise RuleError(f"layer table {path} names no layer")
    return found


def layers(kit=KIT, pdk_root=None, path=None):
    table = layer_table(kit, pdk_root, path)
    missing = [purpose for purpose in PURPOSES.values() if purpose not in table]
    if missing:
        raise RuleError(f"layer table lacks {', '.join(missing)}")
    return {name: table[purpose] for name, purpose in PURPOSES.items()}


def upper_layers(kit=KIT, pdk_root=None, path=None):
    """Layer numbers of every via and metal above Metal1, any purpose."""
    table = layer_table(kit, pdk_root, path)
    numbers = {number for name, (number, _) in table.items() if name.split(".")[0] in UPPER}
    if len(numbers) < len(UPPER):
        raise RuleError("layer table lacks some vias or metals above Metal1")
    return numbers


class Rules:
    """Kit rule values in um, looked up by the kit's rule name (Cnt.a or Cnt_a)."""

    def __init__(self, values, source):
        self.values = values
        self.source = source

    def __getitem__(self, name):
        key = name.replace(".", "_")
        if key not in self.values:
            raise RuleError(f"rule {name} is not in {self.source}")
        value = self.values[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise RuleError(f"rule {name} in {self.source} has no number: {value!r}")
        return float(value)

    def __contains__(self, name):
        return name.replace(".", "_") in self.values


def load(kit=KIT, pdk_root=None, path=None):
    path = Path(path) if path else table_path(kit, pdk_root)
    if not path.is_file():
        raise RuleError(f"rule table {path} is missing")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as err:
        raise RuleError(f"rule table {path} is not JSON: {err}") from None
    rules = data.get("drc_rules") if isinstance(data, dict) else None
    if not isinstance(rules, dict) or not rules:
        raise RuleError(f"rule table {path} has no drc_rules")
    # the kit lists some rules without a value (LBE.h), so a value is judged when it is used
    return Rules(dict(rules), path)
