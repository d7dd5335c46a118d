"""Access points of a cell's signal pins on the Metal2 track crossings.

A crossing of a vertical track (x = 0.48k inside the cell) and a horizontal
track (y = 0.42k) is an access point of a pin when a Via1 there sits wholly on
the pin's Metal1 with its enclosure, keeps V1.b from other nets' Via1, and has
a Metal2 pad that keeps Mn.b from other nets' Metal2 and from the cell's sides
and half of Mn.b from the rails' centre lines. The Metal1 enclosure and the
Metal2 pad may each lie either way, as in the kit's Via1_XX, _XY, _YX and _YY.
"""

from dataclasses import dataclass

import klayout.db as db

from .layout import SITE_UM, to_dbu
from .rules import CheckError

TRACK_Y_UM = 0.42


@dataclass(frozen=True)
class Sizes:
    """Half widths of Via1 and of its enclosures (across, along), and the spacings, in database units."""

    via: int
    landing: tuple
    pad: tuple
    via_space: int
    metal2_space: int


def sizes(rules, dbu):
    via = rules.dbu("V1.a", dbu)
    if via % 2:
        raise CheckError(f"V1.a = {rules.um('V1.a')} um cannot be centred on the database grid ({dbu} um)")
    half = via // 2
    return Sizes(
        via=half,
        landing=(half + rules.dbu("V1.c", dbu), half + rules.dbu("V1.c1", dbu)),
        pad=(half + rules.dbu("Mn.c", dbu), half + rules.dbu("Mn.c1", dbu)),
        via_space=rules.dbu("V1.b", dbu),
        metal2_space=rules.dbu("Mn.b", dbu),
    )


def both_ways(x, y, across, along):
    return (db.Box(x - along, y - across, x + along, y + across),
            db.Box(x - across, y - along, x + across, y + along))


def segment_distance2(p, a, b):
    ax, ay, bx, by = a.x, a.y, b.x, b.y
    dx, dy = bx - ax, by - ay
    length2 = dx * dx + dy * dy
    t = 0.0 if length2 == 0 else max(0.0, min(1.0, ((p.x - ax) * dx + (p.y - ay) * dy) / length2))
    ex, ey = ax + t * dx - p.x, ay + t * dy - p.y
    return ex * ex + ey * ey


def distance2(box, polygon):
    """Squared Euclidean distance from a box to a polygon that does not touch it."""
    corners = [box.p1, db.Point(box.right, box.bottom), box.p2, db.Point(box.left, box.top)]
    sides = list(zip(corners, corners[1:] + corners[:1]))
    best = None
    for edge in polygon.each_edge():
        for a, b in sides:
            for d in (segment_distance2(edge.p1, a, b), segment_distance2(edge.p2, a, b),
                      segment_distance2(a, edge.p1, edge.p2), segment_distance2(b, edge.p1, edge.p2)):
                best = d if best is None else min(best, d)
    return best


def too_close(box, polygons, space):
    """True when a polygon comes nearer to the box than space, measured Euclidean as the deck does."""
    for polygon in polygons:
        near = polygon.bbox()
        if (near.left >= box.right + space or box.left >= near.right + space
                or near.bottom >= box.top + space or box.bottom >= near.top + space):
            continue
        if polygon.touches(box) or distance2(box, polygon) < space * space - 1e-6:
            return True
    return False


def pad_fits(pad, cell, others, s):
    frame = cell.boundary
    if pad.left - frame.left < s.metal2_space or frame.right - pad.right < s.metal2_space:
        return False
    for rail in (frame.bottom, frame.top):
        if max(0, pad.bottom - rail, rail - pad.top) * 2 < s.metal2_space:
            return False
    return not too_close(pad, others, s.metal2_space)


def pin_points(cell, pin, s):
    metal1 = cell.metal1_of(pin)
    metal2 = cell.other_metal2(pin)
    vias = cell.other_vias(pin)
    frame = cell.boundary
    site = to_dbu(SITE_UM, cell.dbu, "the site width")
    pitch = to_dbu(TRACK_Y_UM, cell.dbu, "the track pitch")
    reach = metal1.bbox()
    rows = range(max(0, -(-(reach.bottom - frame.bottom) // pitch)),
                 min(frame.height() // pitch, (reach.top - frame.bottom) // pitch) + 1)
    points = []
    for column in range(1, frame.width() // site):
        x = frame.left + column * site
        for row in rows:
            y = frame.bottom + row * pitch

            # Via1 on the pin's Metal1
            if not any((db.Region(box) - metal1).is_empty() for box in both_ways(x, y, *s.landing)):
                continue
            if too_close(db.Box(x - s.via, y - s.via, x + s.via, y + s.via), vias, s.via_space):
                continue

            # Metal2 pad
            if any(pad_fits(pad, cell, metal2, s) for pad in both_ways(x, y, *s.pad)):
                points.append((x, y))
    return points


def find(cell, rules):
    s = sizes(rules, cell.dbu)
    return {pin: pin_points(cell, pin, s) for pin in cell.signal_pins}
