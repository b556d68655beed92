import json
import os
from pathlib import Path

KIT = "ihp-sg13g2"
TABLE = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"


class RuleError(Exception):
    pass


def table_path(kit=KIT, pdk_root=None):
    if kit != KIT:
        raise RuleError(f"no rule table for kit '{kit}', only {KIT}")
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise RuleError("PDK_ROOT is not set")
    return Path(root) / kit / TABLE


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
