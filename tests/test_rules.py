import json

import pytest

from cellgen.rules import RuleError, RuleTable, default_json, kit_root


def test_value_matches_the_deck_json():
    table = RuleTable()
    raw = json.loads(default_json().read_text())["drc_rules"]
    assert table.nm("NW.b1") == round(raw["NW_b1"] * 1000) == 1800
    assert table.nm("M1.b") == 180


def test_document_only_value_is_named():
    assert RuleTable().nm("Mn.c1") == 50


def test_missing_file_fails(tmp_path):
    with pytest.raises(RuleError, match="not found"):
        RuleTable(tmp_path / "absent.json")


def test_garbled_value_fails(tmp_path):
    path = tmp_path / "rules.json"
    path.write_text(json.dumps({"drc_rules": {"grid": 0.005, "M1_b": "0.18um"}}))
    with pytest.raises(RuleError, match="M1.b has no numeric value"):
        RuleTable(path).nm("M1.b")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "rules.json"
    path.write_text("{ drc_rules: ")
    with pytest.raises(RuleError, match="not a DRC rule file"):
        RuleTable(path)


def test_value_off_the_grid_fails(tmp_path):
    path = tmp_path / "rules.json"
    path.write_text(json.dumps({"drc_rules": {"grid": 0.005, "M1_b": 0.1805}}))
    with pytest.raises(RuleError, match="whole number of nm"):
        RuleTable(path).nm("M1.b")


def test_wrong_kit_name_fails():
    with pytest.raises(RuleError, match="unknown kit 'nokit'"):
        kit_root("nokit")
