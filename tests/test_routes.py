"""The committed track assignment: its reader, the build's question with it fixed, and the search that writes it."""

import copy
import tomllib

import pytest

from cellgen import cdl, model, routes
from cellgen.template import Template

CASES = "tests/cases"


@pytest.fixture(scope="module")
def template():
    return Template()


@pytest.fixture(scope="module")
def searched(template):
    """The inverter case's routes, as the design-time search writes them."""
    circuit = cdl.read(f"{CASES}/inverter.cdl")
    config = tomllib.load(open(f"{CASES}/inverter.toml", "rb"))
    cell = model.CellModel(circuit, model.free_config(config), template)
    answer = model.solve(cell)
    text = routes.dump(routes.from_answer(cell, answer), "for the test")
    return circuit, config, tomllib.loads(text)["routes"], answer


def committed(searched, change=None):
    circuit, config, table, _ = searched
    table = copy.deepcopy(table)
    if change:
        change(table)
    return circuit, dict(config, routes=table)


def test_the_searched_routes_build_with_far_less_rlimit(searched, template):
    circuit, config = committed(searched)
    answer = model.solve(model.CellModel(circuit, config, template))
    assert answer.result == "sat"
    assert answer.access == {pin: sorted(config["routes"][pin]["access"]) for pin in config["pins"]}
    assert answer.rlimit_used < searched[3].rlimit_used / 2


def test_the_written_routes_name_every_terminal(searched):
    _, _, table, _ = searched
    assert table["VSS"]["reach"] == {"MN.s": "strip rail"}
    assert set(table["Y"]["reach"]) == {"MN.d", "MP.d"}
    assert "track" in table["A"]["trunks"][0] and "track" in table["Y"]["trunks"][0]


def fails(searched, template, change, message):
    circuit, config = committed(searched, change)
    with pytest.raises(model.ModelError, match=message):
        model.CellModel(circuit, config, template)


def test_a_terminal_on_a_missing_trunk_fails_with_its_name(searched, template):
    count = len(searched[2]["Y"]["trunks"])

    def change(table):
        table["Y"]["reach"]["MN.d"] = f"strip {count}"
    fails(searched, template, change, rf"routes.Y.reach.MN.d: trunk {count} is past net Y's {count} trunks")


def test_the_last_pin_track_stands_and_one_beyond_the_row_fails(searched, template):
    last = template.pin_tracks()[-1]

    def on(track):
        def change(table):
            table["A"]["trunks"][0]["track"] = track
        return change
    circuit, config = committed(searched, on(last))
    assert model.CellModel(circuit, config, template).fixed
    fails(searched, template, on(last + 1), rf"routes.A.trunks\[0\]: track {last + 1} is beyond the row")


def test_a_link_to_a_trunk_that_is_not_earlier_fails(searched, template):
    # The search may give A one trunk or two, so the test writes the second itself.
    def change(table):
        table["A"]["trunks"][1:] = [{"wide": False, "jog": 1}]
    fails(searched, template, change, r"routes.A.trunks\[1\]: trunk 1 is not an earlier trunk of net A")


def test_an_access_column_past_the_cell_fails(searched, template):
    columns = searched[1]["width_sites"]

    def inside(table):
        table["Y"]["access"] = [columns - 1]
    circuit, config = committed(searched, inside)
    assert model.CellModel(circuit, config, template).fixed

    def outside(table):
        table["Y"]["access"] = [columns]
    fails(searched, template, outside, rf"routes.Y.access: column {columns} is not a site column")


def test_a_pin_with_one_access_point_is_a_listed_miss(searched, template):
    def change(table):
        table["A"]["access"] = table["A"]["access"][:1]
        table["Y"]["access"] = table["Y"]["access"][:1]
    circuit, config = committed(searched, change)
    answer = model.solve(model.CellModel(circuit, config, template))
    assert answer.misses == ["A", "Y"]


@pytest.mark.parametrize("change, message", [
    (lambda table: table.pop("Y"), "the routes give no entry for net Y"),
    (lambda table: table["Y"]["reach"].pop("MN.d"), "no entry for terminal MN.d"),
    (lambda table: table["Y"]["reach"].update({"MX.d": "strip 0"}), "net Y has no terminal MX.d"),
    (lambda table: table["Y"]["reach"].update({"MN.d": "sideways 0"}), "'sideways 0' is not"),
    (lambda table: table["Y"].update({"trunks": "track 5"}), "routes.Y.trunks: not a list"),
    (lambda table: table["Y"].update({"access": ["4"]}), "routes.Y.access: not a list of site columns"),
    (lambda table: table["Y"].pop("access"), "pin Y commits no access point"),
    (lambda table: table["VSS"]["reach"].update({"MN.s": "drop foot"}), "net VSS has no foot"),
    (lambda table: table.update({"Q": table["Y"]}), "net Q, which has no trunk"),
    (lambda table: table["Y"]["trunks"][0].update({"wide": "yes"}), "wide is true or false"),
    (lambda table: table["Y"]["trunks"][1].update({"metal2": "yes"}), "metal2 is true or false"),
    (lambda table: table["Y"]["trunks"][1].update({"metal2": True, "wide": True}),
     "a trunk on Metal2 lies on no track and is not wide"),
    (lambda table: table["Y"]["trunks"][1].update({"metal2": True, "wide": False}),
     "net Y is not among the generator input's metal2_trunks"),
])
def test_a_missing_or_garbled_assignment_fails(searched, template, change, message):
    fails(searched, template, change, message)


def test_an_assignment_that_cannot_be_drawn_names_an_input_it_rests_on(searched, template):
    # A and Y on one track, each with its only access point in one column: their pads would overlap.
    def change(table):
        table["A"]["trunks"][0]["track"] = table["Y"]["trunks"][0]["track"]
        table["A"]["access"] = table["Y"]["access"][:1]
    circuit, config = committed(searched, change)
    with pytest.raises(model.ModelError, match=r"with its committed routes\? z3 answered unsat .* rests on routes\.[AY]\."):
        model.solve(model.CellModel(circuit, config, template))


def test_the_search_replaces_only_the_routes_that_it_wrote():
    head = "# Generator input\nwidth_sites = 3\n"
    first = routes.replace(head, routes.dump({"A": {"trunks": [{"track": 4}], "reach": {"MN.g": "strip 0"},
                                                    "access": [1, 2]}}, "first"))
    second = routes.replace(first, routes.dump({"A": {"trunks": [{"track": 5}], "reach": {"MN.g": "strip 0"},
                                                      "access": [2]}}, "second"))
    assert second.startswith(head) and second.count(routes.MARKER) == 1
    assert tomllib.loads(second)["routes"]["A"]["trunks"] == [{"track": 5}]
    with pytest.raises(routes.RouteError, match="did not write"):
        routes.replace(head + "[routes.A]\naccess = [1]\n", "")


# Trunks on Metal2

def test_a_rail_net_may_have_no_trunk_on_metal2(template):
    circuit = cdl.read(f"{CASES}/inverter.cdl")
    config = dict(tomllib.load(open(f"{CASES}/inverter.toml", "rb")), metal2_trunks=["VSS"])
    with pytest.raises(model.ModelError, match="net VSS may have no trunk on Metal2"):
        model.CellModel(circuit, config, template)


def test_a_trunk_on_metal2_is_drawn_clean_and_its_drop_meets_it_without_a_via(template, tmp_path):
    from cellgen import build, drc

    # The inverter case one site wider, with Y's second trunk held on Metal2.
    circuit = cdl.read(f"{CASES}/inverter.cdl")
    config = dict(model.free_config(tomllib.load(open(f"{CASES}/inverter.toml", "rb"))), width_sites=4,
                  metal2_trunks=["Y"], rlimit=100000000)
    free = model.CellModel(circuit, config, template)
    trunk = free.trunks["Y"][1]
    pad = next(term for term in free.nets["Y"] if term.label == "MP.d")
    free.add(trunk["used"], trunk["metal2"], pad.choice == 1, pad.drop)
    answer = model.solve(free)
    table = tomllib.loads(routes.dump(routes.from_answer(free, answer), "for the test"))["routes"]
    assert table["Y"]["trunks"][1]["metal2"] is True
    assert table["Y"]["reach"]["MP.d"] == "drop 1"

    # The committed routes draw it again, with a Via1 at each pad on Metal1 and none on the Metal2 trunk.
    fixed = model.CellModel(circuit, dict(config, routes=table), template)
    answer = model.solve(fixed)
    shapes, _contacts = fixed.realise(answer.model)
    trunks = [shape for shape in shapes if shape[0] == "M2" and shape[1] == "Y" and shape[6].startswith("trunk2_")]
    assert len(trunks) == 1
    _, _, x0, y0, x1, y1, _ = trunks[0]
    vias = [shape for shape in shapes if shape[0] == "Via1" and shape[1] == "Y"]
    assert vias and not [via for via in vias if via[3] < y1 and via[5] > y0]

    # The kit's deck finds nothing in the drawn cell.
    drawing = build.draw(fixed, answer)
    path = tmp_path / "test_inv.gds"
    build.write_gds("test_inv", drawing, build.pin_shapes(fixed, drawing), build.label_points(fixed, answer), path)
    assert drc.run("test_inv", path, tmp_path / "drc") == []
