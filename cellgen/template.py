"""Row template: the kit's CoreSite row with a VDDL island, derived from the rule table.

Every value is in nm and comes from a rule of the SG13G2 Layout Rules or from
the kit neighbour envelope. doc/template.rst lists them with their rules.
"""

from dataclasses import dataclass
from math import ceil, sqrt

from . import envelope as kit_envelope
from .rules import RuleTable


@dataclass(frozen=True)
class Row:
    name: str
    kind: str
    y0: int
    y1: int
    align: str
    island: bool


class Template:
    site = 480
    height = 3780
    track_y = 420
    rail_half = 220
    tap_half = 150
    tap_psd_half = 180
    psd_side = 70
    nwell_bottom = 1750
    nwell_top = 4170
    nwell_side = 240
    pmos_psd = (1760, 3600)
    vddh_tap = (3630, 3930)
    island_bottom = 400
    vddl_stripe_tracks = (5, 6)
    vddl_stripe_top = 3460
    foot_top = 200
    foot_left_offset = 120
    foot_right_offset = 360

    # The kit's PMOS pSD band, which is where a neighbour's pSD may reach past its side.
    neighbour_psd = (1760, 3600)

    def __init__(self, rules=None, envelope=None):
        self.rules = rules or RuleTable()
        self.envelope = envelope or kit_envelope.compute()
        r = self.rules

        # island from NW.b1 to the row above and to a neighbour's worst overhang
        self.row_above_nwell = 2 * self.height - self.nwell_top
        self.island_top = self.row_above_nwell - r.nm("NW.b1")
        self.island_left_min = self.envelope.nwell_overhang + r.nm("NW.b1")
        self.island_pmos = (self.island_bottom + r.nm("NW.c"), self.island_top - r.nm("NW.c"))
        self.foot_reach = r.nm("NW.b1") // 2 + 10

        # contacts, vias and the wires around them
        self.cont = r.nm("Cnt.a")
        self.cont_pitch = self.cont + r.nm("Cnt.b")
        self.cont_land = self.cont // 2 + r.nm("Cnt.c")
        self.via = r.nm("V1.a")
        self.m1_half = r.nm("M1.a") // 2
        self.m1_cap = self.cont // 2 + r.nm("M1.c1")
        self.trunk_half = self.via // 2 + r.nm("V1.c")
        self.via_m1_half = (self.via // 2 + r.nm("V1.c"), self.via // 2 + r.nm("V1.c1"))
        self.via_m2_half = (r.nm("Mn.a") // 2, self.via // 2 + r.nm("Mn.c1"))
        self.via_space = self.via + r.nm("V1.b")
        self.m1_length_min = ceil(r.area("M1.d") / (2 * self.trunk_half) / 5) * 5
        self.strip_length_min = ceil(r.area("M1.d") / r.nm("M1.a") / 5) * 5
        self.m2_length_min = ceil(r.area("Mn.d") / r.nm("Mn.a") / 5) * 5
        self.m2_edge = r.nm("Mn.b")
        self.poly_pad_half = self.cont // 2 + r.nm("Cnt.d")
        self.poly_bar_half = r.nm("Gat.a") // 2

        # The rails are wide metal, so M1.e and not M1.b keeps other nets off them.
        self.trunk_low = self.rail_half + r.nm("M1.e") + self.trunk_half
        self.trunk_high = self.height - self.trunk_low

        # device rows
        nmos_bottom = self.tap_psd_half + r.nm("pSD.j")
        lower_top = self.nwell_bottom - r.nm("NW.d")
        upper_bottom = self.island_top + r.nm("NW.d")
        upper_top = self.row_above_nwell - r.nm("NW.d")
        pmos_bottom = self.nwell_bottom + r.nm("NW.c")
        pmos_top = self.pmos_psd[1] - r.nm("pSD.i")
        self.rows = {
            "lower": Row("lower", "nmos", nmos_bottom, lower_top, "bottom", False),
            "lower_left": Row("lower_left", "nmos", nmos_bottom, lower_top, "bottom", True),
            "lower_right": Row("lower_right", "nmos", nmos_bottom, lower_top, "bottom", True),
            "island": Row("island", "pmos", *self.island_pmos, "bottom", True),
            "upper": Row("upper", "nmos", upper_bottom, upper_top, "bottom", True),
            "vddh": Row("vddh", "pmos", pmos_bottom, pmos_top, "top", False),
            "vddh_low": Row("vddh_low", "pmos", pmos_bottom, pmos_top, "bottom", False),
        }

    def track_y_of(self, track):
        return track * self.track_y

    def pin_tracks(self):
        """Tracks where a trunk keeps M1.e from both rails."""
        return tuple(k for k in range(1, 9) if self.trunk_low <= k * self.track_y <= self.trunk_high)

    def nmos_side(self, y0, y1):
        """Least distance from a cell side to an NMOS active from y0 to y1.

        A neighbour may put NWell 0.30 um past its side from y = 1.595 um and
        pSD 0.30 um past it in the PMOS band, and the deck measures NW.d and
        pSD.d in every direction, so a row that stays below them needs less.
        """
        r = self.rules
        side = r.nm("Act.b") // 2
        reach = self.envelope.nwell_overhang
        for space, bottom, top in ((r.nm("NW.d"), self.envelope.nwell_bottom, 10 ** 6),
                                   (r.nm("pSD.d"), *self.neighbour_psd)):
            gap = max(bottom - y1, y0 - top, 0)
            if gap < space:
                side = max(side, reach + ceil(sqrt(space * space - gap * gap)))
        return -(-side // 5) * 5
