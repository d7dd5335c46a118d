"""Read a built cell: its boundary, its nets on Metal1, Via1 and Metal2, and its pin labels.

Nets come from connectivity alone. Metal1 and Metal2 are merged, each Via1
joins the Metal1 and Metal2 shapes that it overlaps, and a net takes its name
from the text labels that sit on it. The pin-purpose shapes (8/2, 10/2) are
not read, since the labels and the drawn metal already give each pin.
"""

import hashlib
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from .rules import CheckError

LAYERS = {
    "Metal1": (8, 0),
    "Metal1.text": (8, 25),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Metal2.text": (10, 25),
    "prBoundary": (189, 4),
}

POWER = ("VDD", "VSS", "VDDL")

# CoreSite row of the kit, as in doc/template.rst.
SITE_UM = 0.48
ROW_UM = 3.78


@dataclass
class Cell:
    path: Path
    digest: str
    name: str
    dbu: float
    boundary: db.Box
    metal1: list
    metal2: list
    vias: list
    nets: dict = field(default_factory=dict)
    labels: dict = field(default_factory=dict)

    @property
    def signal_pins(self):
        return sorted(name for name in self.labels if name not in POWER)

    def metal1_of(self, pin):
        roots = self.labels[pin]
        return db.Region([p for i, p in enumerate(self.metal1) if self.nets[("Metal1", i)] in roots])

    def other_metal2(self, pin):
        roots = self.labels[pin]
        return [p for i, p in enumerate(self.metal2) if self.nets[("Metal2", i)] not in roots]

    def other_vias(self, pin):
        roots = self.labels[pin]
        return [p for i, p in enumerate(self.vias) if self.nets[("Via1", i)] not in roots]

    def um(self, value):
        return round(value * self.dbu, 6)


class UnionFind:
    def __init__(self, keys):
        self.parent = {key: key for key in keys}

    def find(self, key):
        while self.parent[key] != key:
            self.parent[key] = self.parent[self.parent[key]]
            key = self.parent[key]
        return key

    def join(self, a, b):
        self.parent[self.find(a)] = self.find(b)


def to_dbu(um, dbu, what):
    value = um / dbu
    if abs(value - round(value)) > 1e-6:
        raise CheckError(f"{what} of {um} um is not a whole number of database units ({dbu} um)")
    return round(value)


def merged_polygons(layout, cell, layer):
    index = layout.find_layer(*LAYERS[layer])
    if index is None:
        return []
    return list(db.Region(cell.begin_shapes_rec(index)).merged().each())


def texts(layout, cell, layer):
    index = layout.find_layer(*LAYERS[layer])
    found = []
    if index is None:
        return found
    shapes = cell.begin_shapes_rec(index)
    while not shapes.at_end():
        shape = shapes.shape()
        if shape.is_text():
            text = shape.text.transformed(shapes.trans())
            found.append((text.string, db.Point(text.x, text.y)))
        shapes.next()
    return found


def overlap(a, b):
    if not a.bbox().overlaps(b.bbox()):
        return False
    return not (db.Region(a) & db.Region(b)).is_empty()


def read(path):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        reason = str(error).splitlines()[0] if str(error) else "unknown reason"
        raise CheckError(f"{path}: not a readable GDS ({reason})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise CheckError(f"{path}: holds {len(tops)} top cells, expected one")
    top = tops[0]
    dbu = layout.dbu

    # boundary and row
    boundaries = merged_polygons(layout, top, "prBoundary")
    if not boundaries:
        raise CheckError(f"{path}: cell {top.name} has no prBoundary (189/4), so its width is unknown")
    if len(boundaries) != 1 or not boundaries[0].is_box():
        raise CheckError(f"{path}: cell {top.name} has a prBoundary (189/4) that is not one rectangle")
    boundary = boundaries[0].bbox()
    site = to_dbu(SITE_UM, dbu, "the site width")
    if boundary.height() != to_dbu(ROW_UM, dbu, "the row height") or boundary.width() % site:
        raise CheckError(f"{path}: cell {top.name} boundary {boundary.width() * dbu:g} by "
                         f"{boundary.height() * dbu:g} um is not a whole number of CoreSite sites")

    cell = Cell(path, hashlib.sha256(path.read_bytes()).hexdigest(), top.name, dbu, boundary,
                merged_polygons(layout, top, "Metal1"), merged_polygons(layout, top, "Metal2"),
                merged_polygons(layout, top, "Via1"))

    # connectivity
    keys = ([("Metal1", i) for i in range(len(cell.metal1))] + [("Metal2", i) for i in range(len(cell.metal2))]
            + [("Via1", i) for i in range(len(cell.vias))])
    nets = UnionFind(keys)
    for v, via in enumerate(cell.vias):
        for layer in ("Metal1", "Metal2"):
            for i, polygon in enumerate(getattr(cell, layer.lower())):
                if overlap(via, polygon):
                    nets.join(("Via1", v), (layer, i))
    cell.nets = {key: nets.find(key) for key in keys}

    # labels
    named = {}
    for layer in ("Metal1", "Metal2"):
        for name, point in texts(layout, top, f"{layer}.text"):
            where = f"label '{name}' at ({cell.um(point.x):g}, {cell.um(point.y):g}) um"
            if layer == "Metal2" and name not in POWER:
                raise CheckError(f"{path}: {where} is a signal label on Metal2 (10/25), but signal pins are read on Metal1")
            under = [i for i, polygon in enumerate(getattr(cell, layer.lower())) if polygon.inside(point)]
            if not under:
                raise CheckError(f"{path}: {where} sits on no {layer} shape")
            for i in under:
                root = cell.nets[(layer, i)]
                if named.setdefault(root, name) != name:
                    raise CheckError(f"{path}: labels '{named[root]}' and '{name}' sit on one net")
                cell.labels.setdefault(name, set()).add(root)
    if not cell.labels:
        raise CheckError(f"{path}: cell {top.name} has no pin labels on Metal1 (8/25) or Metal2 (10/25)")
    if not cell.signal_pins:
        raise CheckError(f"{path}: cell {top.name} has no signal pin labels, only {', '.join(sorted(cell.labels))}")
    return cell
