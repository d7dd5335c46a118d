"""Row template: the kit's CoreSite row with a VDDL island, derived from the rule table.

Every value is in nm and is computed from a rule of the SG13G2 Layout Rules or
from the kit neighbour envelope; doc/template.rst lists them with their rules.
"""

from dataclasses import dataclass
from math import ceil

from . import envelope as kit_envelope
from .rules import RuleTable


@dataclass(frozen=True)
class Row:
    name: str
    kind: str
    y0: int
    y1: int
    pad_tracks: tuple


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
    vddl_stripe_half = 100
    foot_top = 200
    foot_left_offset = 120
    foot_right_offset = 360

    def __init__(self, rules=None, envelope=None):
        self.rules = rules or RuleTable()
        self.envelope = envelope or kit_envelope.compute()
        r = self.rules

        # island from NW.b1 to the row above and to a neighbour's worst overhang
        self.row_above_nwell = 2 * self.height - self.nwell_top
        self.island_top = self.row_above_nwell - r.nm("NW.b1")
        self.island_bottom_floor = self.tap_half + r.nm("NW.f")
        self.island_left_min = self.envelope.nwell_overhang + r.nm("NW.b1")
        self.island_pmos = (self.island_bottom + r.nm("NW.c"), self.island_top - r.nm("NW.c"))
        self.foot_reach = r.nm("NW.b1") // 2 + 10

        # routing pitches and pads
        self.cont = r.nm("Cnt.a")
        self.via = r.nm("V1.a")
        self.m1_trunk_half = r.nm("M1.a") // 2
        self.m1_end = self.via // 2 + r.nm("V1.c1")
        self.via_pad_half = self.via // 2 + r.nm("V1.c")
        self.m2_half = self.vddl_stripe_half
        self.m2_end = self.via // 2 + r.nm("Mn.c1") + 5
        self.poly_pad_half = self.cont // 2 + r.nm("Cnt.d")
        self.finger_pitch = self.cont + 2 * r.nm("Cnt.f")

        # gate pads hold a via pad and reach M1.d on their own
        self.m1_pad_half_x = self.m1_end
        self.m1_pad_half_y = ceil(r.area("M1.d") / (2 * self.m1_pad_half_x) / 10) * 5

        # rows, and the tracks where their gates take a contact
        def below(track):
            return track * self.track_y - self.cont // 2 - r.nm("Cnt.e")

        def above(track):
            return track * self.track_y + self.cont // 2 + r.nm("Cnt.e")

        nmos_bottom = self.tap_psd_half + r.nm("pSD.j")
        lower_top = min(below(4), self.nwell_bottom - r.nm("NW.d"))
        upper_bottom = max(self.island_top + r.nm("NW.d"), above(4))
        self.rows = {
            "lower_left": Row("lower_left", "nmos", nmos_bottom, lower_top, (4,)),
            "island": Row("island", "pmos", *self.island_pmos, (4,)),
            "lower_right": Row("lower_right", "nmos", nmos_bottom, lower_top, (4,)),
            "upper": Row("upper", "nmos", upper_bottom, below(7), (4, 7)),
            "vddh": Row("vddh", "pmos", max(self.nwell_bottom + r.nm("NW.c"), above(5)),
                        self.pmos_psd[1] - r.nm("pSD.i"), (5,)),
        }

    def column_x(self, column):
        return column * self.site

    def track_y_of(self, track):
        return track * self.track_y

    def usable_tracks(self):
        """Tracks where a Metal1 via pad keeps M1.b from both rails."""
        r = self.rules
        low = self.rail_half + r.nm("M1.b") + self.m1_end
        high = self.height - self.rail_half - r.nm("M1.b") - self.m1_end
        return tuple(t for t in range(1, 9) if low <= t * self.track_y <= high)
