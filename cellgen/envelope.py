"""Envelope of the kit's CoreSite cells at their sides.

Our cells must stay clean beside every kit cell, not only beside the usual
ones, so the template is derived from the worst NWell and pSD overhang and the
lowest NWell edge over all CoreSite cells of sg13g2_stdcell.
"""

import re
from dataclasses import dataclass

import klayout.db as db

from .rules import RuleError, kit_root

LAYERS = {"NWell": (31, 0), "pSD": (14, 0)}


@dataclass(frozen=True)
class Envelope:
    cells: int
    nwell_overhang: int
    nwell_overhang_cells: tuple
    nwell_bottom: int
    nwell_bottom_cells: tuple
    psd_overhang: int
    psd_overhang_cells: tuple


def coresite_cells(lef_text):
    cells = {}
    for match in re.finditer(r"^MACRO\s+(\S+)(.*?)^END\s+\1", lef_text, re.S | re.M):
        body = match.group(2)
        if re.search(r"^\s*SITE\s+CoreSite\s*;", body, re.M):
            size = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", body)
            if not size:
                raise RuleError(f"macro {match.group(1)} has no SIZE")
            cells[match.group(1)] = (round(float(size.group(1)) * 1000), round(float(size.group(2)) * 1000))
    return cells


def _worst(values):
    top = max(values.values())
    return top, tuple(sorted(name for name, value in values.items() if value == top))


def _least(values):
    low = min(values.values())
    return low, tuple(sorted(name for name, value in values.items() if value == low))


def compute(gds=None, lef=None, kit="ihp-sg13g2"):
    root = kit_root(kit) / "libs.ref/sg13g2_stdcell"
    gds = gds or root / "gds/sg13g2_stdcell.gds"
    lef = lef or root / "lef/sg13g2_stdcell.lef"
    for path in (gds, lef):
        if not path.is_file():
            raise RuleError(f"{path}: kit file not found")
    sizes = coresite_cells(lef.read_text())
    if not sizes:
        raise RuleError(f"{lef}: no CoreSite macro")
    layout = db.Layout()
    layout.read(str(gds))
    indexes = {name: layout.layer(*ld) for name, ld in LAYERS.items()}
    nwell_over, nwell_bottom, psd_over = {}, {}, {}
    for name, (width, _height) in sizes.items():
        cell = layout.cell(name)
        if cell is None:
            raise RuleError(f"{gds}: cell {name} of the LEF is missing")
        for layer, table in (("NWell", nwell_over), ("pSD", psd_over)):
            region = db.Region(cell.begin_shapes_rec(indexes[layer])).merged()
            if region.is_empty():
                continue
            box = region.bbox()
            table[name] = max(-box.left, box.right - width)
            if layer == "NWell":
                nwell_bottom[name] = min(polygon.bbox().bottom for polygon in region.each())
    return Envelope(len(sizes), *_worst(nwell_over), *_least(nwell_bottom), *_worst(psd_over))


if __name__ == "__main__":
    print(compute())
