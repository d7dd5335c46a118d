"""Rule values for the pin-access check, from the kit's DRC rule JSON."""

import json
import math
import os
from pathlib import Path

RULE_FILE = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"

# Values that the JSON lacks, with the SG13G2 Layout Rules section that gives each.
FALLBACK = {
    "Mn.c1": (0.05, "5.17"),
}

NEEDED = ("V1.a", "V1.b", "V1.c", "V1.c1", "Mn.b", "Mn.c", "Mn.c1")


class CheckError(Exception):
    """A check that cannot run. The message is one line."""


def default_path():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise CheckError("PDK_ROOT is not set, so the kit's rule JSON cannot be found")
    return Path(pdk_root) / "ihp-sg13g2" / RULE_FILE


class Rules:
    def __init__(self, path=None):
        self.path = Path(path) if path else default_path()
        if not self.path.is_file():
            raise CheckError(f"{self.path}: rule file not found")
        try:
            table = json.loads(self.path.read_text())["drc_rules"]
        except (ValueError, KeyError, TypeError) as error:
            raise CheckError(f"{self.path}: not a DRC rule file ({error})") from None
        if not isinstance(table, dict):
            raise CheckError(f"{self.path}: drc_rules is not a table")
        self.table = table
        for name in NEEDED:
            self.um(name)

    def source(self, name):
        if name.replace(".", "_") in self.table:
            return self.path.name
        if name in FALLBACK:
            return f"SG13G2 Layout Rules, section {FALLBACK[name][1]}"
        raise CheckError(f"{self.path}: rule {name} is missing")

    def um(self, name):
        key = name.replace(".", "_")
        if key in self.table:
            value = self.table[key]
        elif name in FALLBACK:
            value = FALLBACK[name][0]
        else:
            raise CheckError(f"{self.path}: rule {name} is missing")
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise CheckError(f"{self.path}: rule {name} has no numeric value ({value!r})")
        return float(value)

    def dbu(self, name, dbu):
        """A length rule in database units, which it must fill exactly."""
        value = self.um(name) / dbu
        if abs(value - round(value)) > 1e-6:
            raise CheckError(f"rule {name} = {self.um(name)} um is not a whole number of database units ({dbu} um)")
        return round(value)
