"""Rule table of the kit, read at run time from the KLayout DRC deck's JSON.

Values are held in database units (1 nm) under the rule names of the SG13G2
Layout Rules (NW.b1, M1.b and so on). Nothing is lowered here; the template
and the model take every spacing from this table.
"""

import json
import math
import os
from pathlib import Path

KITS = {"ihp-sg13g2": "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"}

DBU_PER_UM = 1000

# Values that the deck's JSON lacks, as the SG13G2 Layout Rules give them.
DOCUMENT_ONLY = {
    "Mn.c1": 0.05,  # Metal(n) endcap enclosure of Via(n-1), section 5.17
}


class RuleError(Exception):
    pass


def kit_root(kit="ihp-sg13g2"):
    if kit not in KITS:
        raise RuleError(f"unknown kit '{kit}': this generator knows {', '.join(sorted(KITS))}")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise RuleError("PDK_ROOT is not set")
    return Path(pdk_root) / kit


def default_json(kit="ihp-sg13g2"):
    return kit_root(kit) / KITS[kit]


def rule_name(key):
    """sg13g2_tech_default.json spells M1.b as M1_b and NW.f1.digibnd as NW_f1_digibnd."""
    return key.replace("_", ".")


class RuleTable:
    def __init__(self, path=None, kit="ihp-sg13g2"):
        self.path = Path(path) if path else default_json(kit)
        if not self.path.is_file():
            raise RuleError(f"{self.path}: rule file not found")
        try:
            data = json.loads(self.path.read_text())
            raw = data["drc_rules"]
        except (ValueError, KeyError, TypeError) as error:
            raise RuleError(f"{self.path}: not a DRC rule file ({error})") from None
        if not isinstance(raw, dict):
            raise RuleError(f"{self.path}: drc_rules is not a table")
        self.raw = dict(DOCUMENT_ONLY)
        self.raw.update({rule_name(key): value for key, value in raw.items()})
        self.grid = self.nm("grid")

    def um(self, name):
        if name not in self.raw:
            raise RuleError(f"{self.path}: rule {name} is missing")
        value = self.raw[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise RuleError(f"{self.path}: rule {name} has no numeric value ({value!r})")
        return float(value)

    def nm(self, name):
        """A length rule in nm, which must lie on the 5 nm manufacturing grid."""
        value = round(self.um(name) * DBU_PER_UM)
        if abs(value - self.um(name) * DBU_PER_UM) > 1e-6:
            raise RuleError(f"{self.path}: rule {name} = {self.um(name)} is not a whole number of nm")
        return value

    def area(self, name):
        """An area rule in nm^2."""
        return self.um(name) * DBU_PER_UM * DBU_PER_UM
