import tomllib

import pytest

from cellgen import cdl, model
from cellgen.template import Template

CASES = "tests/cases"


@pytest.fixture(scope="module")
def template():
    return Template()


def inverter(width=None, rlimit=None):
    config = tomllib.load(open(f"{CASES}/inverter.toml", "rb"))
    if width is not None:
        config["width_sites"] = width
    if rlimit is not None:
        config["rlimit"] = rlimit
    return cdl.read(f"{CASES}/inverter.cdl"), config


def test_committed_width_solves(template):
    circuit, config = inverter()
    answer = model.solve(model.CellModel(circuit, config, template))
    assert answer.result == "sat"
    assert answer.rlimit_used <= config["rlimit"]
    assert all(len(points) >= 1 for points in answer.access.values())


def test_one_site_narrower_fails_with_the_question(template):
    circuit, config = inverter()
    narrower = config["width_sites"] - 1
    circuit, config = inverter(width=narrower)
    with pytest.raises(model.ModelError, match=rf"test_inv: does it fit in {narrower} sites\? z3 answered unsat"):
        model.solve(model.CellModel(circuit, config, template))


def test_exhausted_rlimit_fails(template):
    circuit, config = inverter(rlimit=2000)
    with pytest.raises(model.ModelError, match="answered unknown .* with rlimit 2000"):
        model.solve(model.CellModel(circuit, config, template))


def test_device_without_row_fails(template):
    circuit, config = inverter()
    config["rows"] = {"lower_right": ["MN"]}
    with pytest.raises(model.ModelError, match="gives no row for MP"):
        model.CellModel(circuit, config, template)


def test_device_in_a_row_of_the_other_kind_fails(template):
    circuit, config = inverter()
    config["rows"] = {"lower_right": ["MN", "MP"]}
    with pytest.raises(model.ModelError, match="MP: a pmos in the nmos row"):
        model.CellModel(circuit, config, template)


def test_wide_device_folds_into_equal_fingers(template):
    device = cdl.Device("MN1", "NB", "A", "VSS", "VSS", "sg13_lv_nmos", 3600, 130)
    fingers = model.fold(device, template.rows["lower_right"], template)
    assert [f.w for f in fingers] == [900] * 4
    assert all(f.span == 2 for f in fingers)


def test_narrow_long_device_leaves_room_for_its_contact_landing(template):
    device = cdl.Device("MP1", "NB", "N", "VDD", "VDD", "sg13_lv_pmos", 150, 2000)
    (finger,) = model.fold(device, template.rows["vddh"], template)
    # L plus, on each side, half a contact landing (0.15 um) and Gat.d (0.07 um), on 0.48 um columns
    assert finger.span * 480 >= 2000 + 2 * (150 + 70)
    assert (finger.span - 1) * 480 < 2000 + 2 * (150 + 70)
