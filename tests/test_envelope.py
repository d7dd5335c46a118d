import re

from cellgen import envelope


def documented():
    text = open("doc/template.rst").read()
    rows = {}
    for label in ("CoreSite cells", "NWell overhang past a side", "lowest NWell edge", "pSD overhang past a side"):
        match = re.search(rf"^{re.escape(label)}\s+([\d.]+)(?: um)?\s*(.*)$", text, re.M)
        assert match, f"doc/template.rst has no row '{label}'"
        rows[label] = (float(match.group(1)), tuple(c.strip() for c in match.group(2).split(",") if c.strip()))
    return rows


def test_computed_envelope_equals_the_template_document():
    kit = envelope.compute()
    doc = documented()
    assert kit.cells == doc["CoreSite cells"][0]
    assert (kit.nwell_overhang / 1000, kit.nwell_overhang_cells) == doc["NWell overhang past a side"]
    assert (kit.nwell_bottom / 1000, kit.nwell_bottom_cells) == doc["lowest NWell edge"]
    assert (kit.psd_overhang / 1000, kit.psd_overhang_cells) == doc["pSD overhang past a side"]


def test_lef_without_coresite_yields_no_cell():
    assert envelope.coresite_cells("MACRO x\n  SIZE 1 BY 2 ;\n  SITE Other ;\nEND x\n") == {}


def test_worst_and_least_pick_in_both_orders():
    assert envelope._worst({"a": 1, "b": 2}) == (2, ("b",))
    assert envelope._worst({"a": 2, "b": 1}) == (2, ("a",))
    assert envelope._least({"a": 1, "b": 2}) == (1, ("a",))
    assert envelope._least({"a": 2, "b": 1}) == (1, ("b",))
