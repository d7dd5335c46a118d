from types import SimpleNamespace

import klayout.db as db
import pytest

from cellgen import build
from cellgen.template import Template


@pytest.fixture(scope="module")
def template():
    return Template()


def frame(template, vddh_left, width=12000):
    stand_in = SimpleNamespace(template=template, rules=template.rules, width=width, vddh_left=vddh_left,
                               vddh_tap_left=lambda: 8880)
    drawing = build.Drawing(width, template.height)
    build.draw_frame(drawing, stand_in)
    return drawing.regions["NWell"].merged()


def test_an_island_cell_carries_its_well_across_the_width_above_the_mirrored_rows_edge(template):
    nwell = frame(template, 8450)
    band = db.Region(db.Box(-template.nwell_side, 3390, 12000 + template.nwell_side, template.nwell_top))
    assert (band - nwell).is_empty()
    assert template.row_above_nwell == 3390


def test_the_zone_left_of_the_vddh_well_stays_free_of_well_below_the_band(template):
    nwell = frame(template, 8450)
    assert (nwell & db.Region(db.Box(-template.nwell_side, 0, 8449, 3389))).is_empty()
    assert not (nwell & db.Region(db.Box(8450, template.nwell_bottom, 8455, 3389))).is_empty()


def test_the_band_keeps_nw_b1_from_the_island(template):
    assert template.row_above_nwell - template.island_top >= template.rules.nm("NW.b1")


def test_a_cell_without_island_has_the_kits_well(template):
    nwell = frame(template, None, width=1440)
    assert nwell.bbox() == db.Box(-template.nwell_side, template.nwell_bottom, 1440 + template.nwell_side,
                                  template.nwell_top)
