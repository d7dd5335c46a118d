"""The comparison of the router's pin access with pinaccess's."""

import json
import subprocess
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


def block_inputs(tmp_path, cells):
    """The pin-access test layouts and a router dump of the given cells, in tmp_path."""
    subprocess.run([sys.executable, "tests/cases/make_pinaccess_cases.py", str(tmp_path)], check=True)
    router = tmp_path / "dump.json"
    router.write_text(json.dumps({"cells": cells}))
    return str(router), ["--gds", f"{tmp_path}/{{cell}}.gds", "--out", str(tmp_path / "report" / "block.md")]


@pytest.mark.parametrize("order", ["router first", "options first"])
def test_main_writes_the_comparison(capsys, tmp_path, order):
    # The bar's A has 3 points at y = 1.68 as drawn and 3 at y = 2.10 mirrored.
    points = [[0.48, 1.68, "Metal1"], [0.96, 1.68, "Metal1"], [1.44, 1.68, "Metal1"], [0.96, 2.1, "Metal1"],
              [9.6, 1.435, "Metal1"]]
    router, options = block_inputs(tmp_path, {"pinaccess_bar": {"pins": {"A": points}, "orientations": ["MX", "R0"]}})
    out = tmp_path / "report" / "block.md"

    assert compare.main([router, *options] if order == "router first" else [*options, router]) == 0
    assert capsys.readouterr().out == f"compare_pin_access: wrote {out}\n"
    text = out.read_text()
    assert f"access points in `{router}`, from OpenROAD" in text
    lines = text.splitlines()
    assert "| pinaccess_bar (MX, R0) | A | 3 | 6 | 5 | 3 |" in lines
    assert lines[lines.index("## Differences") + 2:] == [
        "- pinaccess_bar A at (9.6, 1.435) um: off the y = 0.42k tracks, which pinaccess does not search.",
        "- pinaccess_bar A at (0.48, 2.1) um: the router keeps no access point there.",
        "- pinaccess_bar A at (1.44, 2.1) um: the router keeps no access point there.",
    ]


def test_the_differences_list_each_point_with_its_reason():
    differences = [((0.48, 1.68), "the router keeps no access point there"),
                   ((9.6, 1.435), "off the y = 0.42k tracks, which pinaccess does not search")]
    results = [("chb_x", ["R0"], [("A", 2, 2, 1, differences), ("B", 1, 1, 1, [])])]
    lines = compare.markdown(results, "dump.json").splitlines()
    assert "| chb_x (R0) | A | 2 | 2 | 1 | 2 |" in lines
    assert lines[lines.index("## Differences") + 2:] == [
        "- chb_x A at (0.48, 1.68) um: the router keeps no access point there.",
        "- chb_x A at (9.6, 1.435) um: off the y = 0.42k tracks, which pinaccess does not search.",
    ]


def test_main_says_when_the_two_agree(tmp_path):
    points = [[0.96, 1.68, "Metal1"], [1.44, 1.68, "Metal1"]]
    router, options = block_inputs(tmp_path, {"pinaccess_bar_short": {"pins": {"A": points}, "orientations": ["R0"]}})
    assert compare.main([router, *options]) == 0
    lines = (tmp_path / "report" / "block.md").read_text().splitlines()
    assert "| pinaccess_bar_short (R0) | A | 2 | 2 | 2 | 0 |" in lines
    assert lines[-1] == "The two agree point for point."


def test_main_fails_with_one_line_on_a_missing_gds(capsys, tmp_path):
    router, options = block_inputs(tmp_path, {"chb_x": {"pins": {"A": []}, "orientations": ["R0"]}})
    assert compare.main([*options, router]) == 1
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and "chb_x.gds: no such GDS file" in error
    assert not (tmp_path / "report" / "block.md").exists()
