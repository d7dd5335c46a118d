"""The comparison of the router's pin access with pinaccess's."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path("block").resolve()))

import compare_pin_access as compare  # noqa: E402


def test_mx_mirrors_about_the_rows_middle():
    assert compare.frame([(3.84, 2.52)], "MX") == {(3.84, 1.26)}
    assert compare.frame([(3.84, 2.52)], "R0") == {(3.84, 2.52)}
    with pytest.raises(compare.CompareError, match="R90"):
        compare.frame([(3.84, 2.52)], "R90")


@pytest.mark.parametrize("x, y, reason", [
    (9.6, 1.435, "off the y = 0.42k tracks"),
    (9.6, 1.26 + 1e-5, "off the y = 0.42k tracks"),
    (9.605, 1.26, "off the x = 0.48k tracks"),
    (9.6, 1.26, "on a track crossing"),
])
def test_each_point_that_only_the_router_has_gets_the_reason_of_its_place(x, y, reason):
    assert compare.router_only_reason(x, y).startswith(reason)


def test_points_only_one_side_has_are_listed_whichever_side_has_more():
    ours = {"X": [(12.0, 1.26), (12.48, 1.26)]}
    router = {"X": [[12.0, 1.26, "Metal1"], [12.48, 1.26, "Metal1"], [9.6, 1.435, "Metal1"]]}
    (pin, single, mine, theirs, differences), = compare.compare(router, ours, ["R0"])
    assert (pin, single, mine, theirs) == ("X", 2, 2, 3)
    assert differences == [((9.6, 1.435), compare.router_only_reason(9.6, 1.435))]

    router = {"X": [[12.0, 1.26, "Metal1"]]}
    (_, _, mine, theirs, differences), = compare.compare(router, ours, ["R0"])
    assert (mine, theirs) == (2, 1)
    assert differences == [((12.48, 1.26), "the router keeps no access point there")]


def test_both_orientations_count_twice():
    ours = {"A": [(3.84, 2.52)]}
    router = {"A": [[3.84, 2.52, "Metal1"], [3.84, 1.26, "Metal1"]]}
    (_, single, mine, theirs, differences), = compare.compare(router, ours, ["MX", "R0"])
    assert (single, mine, theirs, differences) == (1, 2, 2, [])


@pytest.mark.parametrize("text", ['{"cells": {"chb_x": {"pins": {"A": [[1.0]]}, "orientations": ["R0"]}}}',
                                  '{"cells": {"chb_x": {"pins": {"A": []}}}}', "not json"])
def test_a_garbled_or_short_dump_fails(tmp_path, text):
    path = tmp_path / "dump.json"
    path.write_text(text)
    with pytest.raises(compare.CompareError):
        compare.read_router(path)


def test_a_missing_dump_fails(tmp_path):
    with pytest.raises(compare.CompareError):
        compare.read_router(tmp_path / "absent.json")
