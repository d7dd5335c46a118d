import klayout.db as db
import pytest

from cellgen import cdl, lef

CASES = "tests/cases"


def region(*boxes):
    found = db.Region()
    for box in boxes:
        found.insert(db.Box(*box))
    return found.merged()


def inverter_views():
    circuit = cdl.read(f"{CASES}/inverter.cdl")
    pins = {
        "A": ("M1", region((335, 1575, 1280, 1785))),
        "Y": ("M1", region((685, 550, 845, 3380), (515, 860, 1685, 1070))),
        "VSS": ("M1", region((0, -220, 1440, 220))),
        "VDD": ("M1", region((0, 3560, 1440, 4000))),
    }
    obstructions = {"M1": region((175, 220, 335, 1150)), "M2": db.Region()}
    return circuit, pins, obstructions


def test_macro_has_the_size_site_and_pins_in_port_order():
    circuit, pins, obstructions = inverter_views()
    text = lef.macro_text("test_inv", circuit, 1440, 3780, pins, obstructions, "generated for a test")
    assert "SIZE 1.44 BY 3.78 ;" in text
    assert "SITE CoreSite ;" in text and "SYMMETRY X Y ;" in text
    order = [line.split()[1] for line in text.splitlines() if line.startswith("  PIN ")]
    assert order == circuit.ports
    assert "DIRECTION INPUT ;" in text.split("PIN Y")[0]
    assert "RECT 0.335 1.575 1.28 1.785 ;" in text
    assert "RECT 0 -0.22 1.44 0.22 ;" in text
    assert "LAYER Metal2" not in text
    assert "RECT 0.175 0.22 0.335 1.15 ;" in text.split("  OBS")[1]


def test_merged_pin_is_written_as_rectangles_that_cover_it():
    circuit, pins, obstructions = inverter_views()
    text = lef.macro_text("test_inv", circuit, 1440, 3780, pins, obstructions, "generated for a test")
    block = text.split("PIN Y")[1].split("END Y")[0]
    boxes = [tuple(round(float(v) * 1000) for v in line.split()[1:5]) for line in block.splitlines()
             if line.strip().startswith("RECT")]
    assert region(*boxes).area() == pins["Y"][1].area()


def test_a_port_without_a_drawn_pin_fails():
    circuit, pins, obstructions = inverter_views()
    del pins["A"]
    with pytest.raises(ValueError, match="port A has no drawn pin"):
        lef.macro_text("test_inv", circuit, 1440, 3780, pins, obstructions, "generated for a test")


def test_lengths_print_in_um_without_trailing_zeros():
    assert lef.um(1920) == "1.92"
    assert lef.um(-220) == "-0.22"
    assert lef.um(0) == "0"
    assert lef.um(335) == "0.335"
