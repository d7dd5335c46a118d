import tomllib
import xml.etree.ElementTree as ElementTree

import pytest

from cellgen import cdl, drc, widths
from cellgen.template import Template

CASES = "tests/cases"


def test_markers_name_the_rule_and_place():
    found = drc.markers(f"{CASES}/drc_two_markers.lyrdb")
    assert found == [("M1.b", "edge-pair: (0.5,1.2;0.5,1.4)/(0.67,1.2;0.67,1.4)"),
                     ("Gat.d", "edge-pair: (0.4,0.6;0.4,0.9)/(0.45,0.6;0.45,0.9)")]


def test_a_report_cut_short_fails():
    with pytest.raises(ElementTree.ParseError):
        drc.markers(f"{CASES}/drc_cut_short.lyrdb")


def test_a_missing_layout_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="no layout"):
        drc.run("test_inv", tmp_path / "test_inv.gds", tmp_path / "run")


def test_width_search_stops_at_the_first_width_that_is_not_sat():
    circuit = cdl.read(f"{CASES}/inverter.cdl")
    config = tomllib.load(open(f"{CASES}/inverter.toml", "rb"))
    lines = []
    narrowest, answers = widths.search(circuit, config, Template(), report=lines.append)
    assert narrowest == config["width_sites"]
    assert [width for width, *_ in answers] == [config["width_sites"], config["width_sites"] - 1]
    assert answers[-1][1].startswith(f"test_inv: does it fit in {config['width_sites'] - 1} sites?")
    assert len(lines) == 2
