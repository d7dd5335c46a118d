import json
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest
import z3

from cellgen import build, cdl, model
from cellgen.template import Template

CASES = "tests/cases"
ROOT = Path(__file__).resolve().parent.parent

# Each case, its committed width, and the width of the kit cell with the same devices.
KIT_CASES = [("inverter", 3), ("nand2", 4), ("inverter4", 6)]


@pytest.fixture(scope="module")
def template():
    return Template()


def case(name, width=None, rlimit=None):
    config = tomllib.load(open(f"{CASES}/{name}.toml", "rb"))
    if width is not None:
        config["width_sites"] = width
    if rlimit is not None:
        config["rlimit"] = rlimit
    return cdl.read(f"{CASES}/{name}.cdl"), config


@pytest.mark.parametrize("name, kit_sites", KIT_CASES)
def test_committed_width_solves(template, name, kit_sites):
    circuit, config = case(name)
    answer = model.solve(model.CellModel(circuit, config, template))
    assert answer.result == "sat"
    assert answer.rlimit_used <= config["rlimit"]
    assert all(len(points) >= 1 for points in answer.access.values())
    assert config["width_sites"] <= kit_sites + 1


@pytest.mark.parametrize("name, kit_sites", KIT_CASES)
def test_one_site_narrower_fails_with_the_question(template, name, kit_sites):
    circuit, config = case(name)
    narrower = config["width_sites"] - 1
    circuit, config = case(name, width=narrower)
    with pytest.raises(model.ModelError, match=rf"{circuit.name}: does it fit in {narrower} sites\?"):
        model.solve(model.CellModel(circuit, config, template))


def test_rlimit_used_is_the_solves_own_whatever_ran_before(template):
    # z3's count is for the whole process, and a repeated solve need not use exactly as much,
    # so the second inverter is held to twice the first, well under the NAND that ran between.
    circuit, config = case("inverter")
    first = model.solve(model.CellModel(circuit, config, template)).rlimit_used
    between = model.solve(model.CellModel(*case("nand2"), template)).rlimit_used
    again = model.solve(model.CellModel(circuit, config, template)).rlimit_used
    assert first < between
    assert 0 < again < 2 * first


def test_exhausted_rlimit_fails(template):
    circuit, config = case("inverter", rlimit=2000)
    with pytest.raises(model.ModelError, match="answered unknown .* with rlimit 2000"):
        model.solve(model.CellModel(circuit, config, template))


def test_staged_query_lists_pins_with_one_access_point(template):
    circuit, config = case("inverter")
    answer = model.solve(model.CellModel(circuit, config, template))
    assert answer.misses == [pin for pin in config["pins"] if len(answer.access[pin]) < 2]


def test_device_without_row_fails(template):
    circuit, config = case("inverter")
    config["rows"] = {"lower": ["MN"]}
    with pytest.raises(model.ModelError, match="gives no row for MP"):
        model.CellModel(circuit, config, template)


def test_device_in_a_row_of_the_other_kind_fails(template):
    circuit, config = case("inverter")
    config["rows"] = {"lower": ["MN", "MP"]}
    with pytest.raises(model.ModelError, match="MP: a pmos in the nmos row"):
        model.CellModel(circuit, config, template)


def test_row_past_its_limit_fails_before_solving(template):
    circuit, config = case("inverter4", width=3)
    with pytest.raises(model.ModelError, match=r"test_inv4: does it fit in 3 sites\? the placement answers no: row vddh"):
        model.CellModel(circuit, config, template)


def test_wide_device_folds_into_equal_fingers_at_the_contacted_pitch(template):
    device = cdl.Device("MN1", "NB", "A", "VSS", "VSS", "sg13_lv_nmos", 3600, 130)
    fingers = model.fold(device, template.rows["lower"], template)
    assert [f.w for f in fingers] == [900] * 4
    # Cnt.a plus Cnt.f on each side of a 0.13 um gate: sg13g2_inv_4 has 0.51 um
    assert all(f.span == 510 for f in fingers)


def test_finger_count_from_the_generator_input(template):
    device = cdl.Device("MN2", "N", "AN", "VSS", "VSS", "sg13_lv_nmos", 4500, 130)
    assert [f.w for f in model.fold(device, template.rows["upper"], template)] == [1125] * 4
    assert [f.w for f in model.fold(device, template.rows["upper"], template, 5)] == [900] * 5
    with pytest.raises(model.ModelError, match="MN2: W = 4500 nm does not fold into 7 equal fingers"):
        model.fold(device, template.rows["upper"], template, 7)


def test_narrow_long_device_leaves_room_for_its_contact_landing(template):
    device = cdl.Device("MP1", "NB", "N", "VDD", "VDD", "sg13_lv_pmos", 150, 2000)
    (finger,) = model.fold(device, template.rows["vddh"], template)
    # L plus, on each side, half a contact landing (0.15 um) and Gat.d (0.07 um)
    assert finger.span == 2000 + 2 * (150 + 70)


def nand_with_lines(width=4):
    """The NAND case with a gate line for each input and one contact a column in the PMOS row."""
    circuit, config = case("nand2", width=width)
    config["gate_lines"] = [["MNA", "MPA"], ["MNB", "MPB"]]
    config["contacts"] = {"vddh": 1}
    return circuit, config


# The rows' own edges leave each PMOS finger 5 nm right of its NMOS finger, and an offset of 100 nm
# leaves 105 nm, so that the two overlap in part inside the bar.
@pytest.mark.parametrize("offset", [0, 100])
def test_gate_lines_run_each_input_through_both_rows(template, tmp_path, offset):
    from cellgen import drc

    circuit, config = nand_with_lines()
    config["offsets"] = {"vddh": offset}
    cell = model.CellModel(circuit, config, template)
    answer = model.solve(cell)
    assert sorted(term.label for term in cell.terminals if term.kind == "gate") == ["MNA+MPA.g", "MNB+MPB.g"]

    # two poly networks, each from below the NMOS fingers to above the PMOS fingers
    drawing = build.draw(cell, answer)
    nmos = [f for f in cell.fingers if f.row == "lower"]
    pmos = [f for f in cell.fingers if f.row == "vddh"]
    above = {f.gate: f.gx for f in pmos}
    assert all(0 < above[f.gate] - f.gx < f.l for f in nmos)
    polys = list(drawing.regions["GatPoly"].each())
    assert len(polys) == 2
    for poly in polys:
        box = poly.bbox()
        assert box.bottom < min(f.y0 for f in nmos) and box.top > max(f.y1 for f in pmos)

    # The kit's deck finds nothing in the drawn cell.
    path = tmp_path / "test_nand2.gds"
    build.write_gds("test_nand2", drawing, build.pin_shapes(cell, drawing), build.label_points(cell, answer), path)
    assert drc.run("test_nand2", path, tmp_path / "drc") == []


def test_nand_with_gate_lines_fits_the_kits_four_sites_and_not_three(template):
    circuit, config = nand_with_lines()
    answer = model.solve(model.CellModel(circuit, config, template))
    assert answer.result == "sat" and not answer.misses
    circuit, config = nand_with_lines(width=3)
    with pytest.raises(model.ModelError, match=r"does it fit in 3 sites\?"):
        model.solve(model.CellModel(circuit, config, template))


def line_bar_at(template, edge, depth):
    """The NAND with input A's bar held depth nm inside the lowest or highest height that its band allows."""
    circuit, config = nand_with_lines()
    cell = model.CellModel(circuit, config, template)
    keep = template.poly_bar_half + template.rules.nm("Gat.d")
    if edge == "low":
        bar = max(f.y1 for f in cell.fingers if f.row == "lower") + keep + depth
    else:
        bar = min(f.y0 for f in cell.fingers if f.row == "vddh") - keep - depth
    cell.add(model.GRID * z3.Int("bar_y_MNA+MPA") == bar)
    cell.solver.set("rlimit", config["rlimit"])
    return cell.solver.check()


@pytest.mark.parametrize("edge", ["low", "high"])
def test_gate_line_bar_keeps_gat_d_from_the_fingers_it_passes(template, edge):
    assert line_bar_at(template, edge, 0) == z3.sat
    assert line_bar_at(template, edge, -model.GRID) == z3.unsat


@pytest.mark.parametrize("lines, side, message", [
    ([["MNA", "MPB"]], {}, "have the gates A, B, and a gate line joins one net"),
    ([["MNA", "MPA"], ["MPA", "MNB"]], {}, "MPA stands in two gate lines"),
    ([["MNA", "MPX"]], {}, "the CDL has no device MPX"),
    ([["MNA"]], {}, "a gate line names two devices or more"),
    ([["MNA", "MPA"]], {"MNA": "above"}, "a line of two rows runs between them, so it takes no gate_side"),
])
def test_a_gate_line_that_cannot_be_drawn_fails_before_solving(template, lines, side, message):
    circuit, config = case("nand2")
    config["gate_lines"] = lines
    config["gate_side"] = side
    with pytest.raises(model.ModelError, match=message):
        model.CellModel(circuit, config, template)


def trunks_stacked(template, gap):
    """The inverter with a free, via-wide Y trunk held gap nm above the A pin trunk, overlapping it in x."""
    circuit, config = case("inverter", width=4)
    cell = model.CellModel(circuit, config, template)
    pin, free = cell.trunks["A"][0], cell.trunks["Y"][1]
    overlap = 2 * template.m1_half
    cell.add(free["used"], free["wide"], free["y"] - pin["y"] == 2 * template.trunk_half + gap,
             free["lo"] + overlap < pin["hi"], pin["lo"] + overlap < free["hi"])
    cell.solver.set("rlimit", config["rlimit"])
    return cell.solver.check()


def test_metal1_spacing_holds_where_a_trunk_may_move(template):
    space = template.rules.nm("M1.b")
    assert trunks_stacked(template, space) == z3.sat
    assert trunks_stacked(template, space - model.GRID) == z3.unsat


def merged_trunks(template, rise):
    """The inverter with two via-wide Y trunks, the second rise nm above the first, side by side in x."""
    circuit, config = case("inverter", width=4)
    cell = model.CellModel(circuit, config, template)
    first, second = cell.trunks["Y"][0], cell.trunks["Y"][1]
    overlap = 4 * template.m1_half
    cell.add(second["used"], first["wide"], second["wide"], second["y"] - first["y"] == rise,
             second["lo"] + overlap < first["hi"], first["lo"] + overlap < second["hi"])
    cell.solver.set("rlimit", config["rlimit"])
    return cell.solver.check()


def test_trunks_of_one_net_merge_no_wider_than_m1e_w(template):
    # Two 0.21 um trunks make a line of 0.21 um plus the rise.
    widest = template.rules.nm("M1.e.w") - 2 * template.trunk_half
    assert merged_trunks(template, widest) == z3.sat
    assert merged_trunks(template, widest + model.GRID) == z3.unsat


@pytest.mark.parametrize("limit, answer", [(0, z3.sat), (model.GRID, z3.unsat)])
def test_no_strip_reaches_past_the_rails(template, limit, answer):
    circuit, config = case("inverter")
    cell = model.CellModel(circuit, config, template)
    term = next(term for term in cell.terminals if term.net == "VSS" and term.kind == "sd")
    cell.add(term.bottom == -template.rail_half - limit)
    cell.solver.set("rlimit", config["rlimit"])
    assert cell.solver.check() == answer


def solve_in_a_fresh_process(cell, width):
    """The model of a committed cell at another width, with its routes free, asked in a new interpreter.

    A committed assignment names access columns that a narrower cell may lack, so the question
    of one site less is asked as the search asks it. z3's search depends on what the process
    solved before, so the question gets a process of its own.
    """
    code = "\n".join([
        "import json, tomllib",
        "from cellgen import cdl, model",
        "from cellgen.template import Template",
        f"config = model.free_config(tomllib.load(open('cells/{cell}/{cell}.toml', 'rb')))",
        f"config['width_sites'] = {width}",
        "try:",
        f"    answer = model.solve(model.CellModel(cdl.read('cells/{cell}/{cell}.cdl'), config, Template()))",
        "    print(json.dumps(['sat', answer.rlimit_used, config['rlimit']]))",
        "except model.ModelError as error:",
        "    print(json.dumps(['error', str(error), config['rlimit']]))",
    ])
    done = subprocess.run([sys.executable, "-c", code], cwd=ROOT, capture_output=True, text=True, check=True)
    return json.loads(done.stdout.splitlines()[-1])


LIBRARY_CELLS = sorted(path.parent.name for path in ROOT.glob("cells/*/*.toml") if path.stem == path.parent.name)

# The build's question of a library cell, with its routes committed, stays under this count.
BUILD_RLIMIT = 20_000_000


@pytest.mark.parametrize("cell", LIBRARY_CELLS)
def test_library_cell_was_built_at_its_committed_width_and_not_one_site_less(cell):
    # The build's record stands for the committed width, so that CI asks that question once.
    config = tomllib.load(open(ROOT / f"cells/{cell}/{cell}.toml", "rb"))
    build.read_record(ROOT / "build" / "cells" / f"{cell}.json", config)
    width = config["width_sites"]
    result, message, _ = solve_in_a_fresh_process(cell, width - 1)
    assert result == "error" and f"{cell}: does it fit in {width - 1} sites?" in message


@pytest.mark.parametrize("cell", LIBRARY_CELLS)
def test_library_cell_builds_from_committed_routes_under_its_count(cell):
    config = tomllib.load(open(ROOT / f"cells/{cell}/{cell}.toml", "rb"))
    record = build.read_record(ROOT / "build" / "cells" / f"{cell}.json", config)
    assert record["routes"] == "committed"
    assert config["rlimit"] <= BUILD_RLIMIT
    assert record["rlimit_used"] <= config["rlimit"]
