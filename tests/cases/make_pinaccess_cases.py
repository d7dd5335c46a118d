"""Generates the pin-access test layouts for tests/test_pinaccess.py into a folder given on the command line."""

import sys
from pathlib import Path

import klayout.db as db

LAYERS = {"Metal1": (8, 0), "Metal1.text": (8, 25), "Via1": (19, 0), "Metal2": (10, 0), "Metal2.text": (10, 25),
          "prBoundary": (189, 4)}

HEIGHT = 3780
SITE = 480

# Metal1 bar 0.21 um high on y = 1.68, from x = 0.335 to 1.70.
BAR = (335, 1575, 1700, 1785)


def write(folder, name, sites, metal1=(), metal2=(), vias=(), labels=(), rails=True, boundary=True,
          metal2_labels=(), extra_width=0, shift=0):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    index = {key: layout.layer(*value) for key, value in LAYERS.items()}
    width = sites * SITE + extra_width

    if boundary:
        cell.shapes(index["prBoundary"]).insert(db.Box(0, 0, width, HEIGHT))
    if rails:
        metal1 = [(0, -220, width, 220), (0, HEIGHT - 220, width, HEIGHT + 220), *metal1]
        labels = [("VSS", width // 2, 0), ("VDD", width // 2, HEIGHT), *labels]
    for layer, boxes in (("Metal1", metal1), ("Metal2", metal2), ("Via1", vias)):
        for box in boxes:
            cell.shapes(index[layer]).insert(db.Box(*box))
    for layer, texts in (("Metal1.text", labels), ("Metal2.text", metal2_labels)):
        for text, x, y in texts:
            cell.shapes(index[layer]).insert(db.Text(text, db.Trans(x, y)))

    # A shifted cell moves as a whole, its boundary included.
    if shift:
        cell.transform(db.Trans(0, shift))

    # Without time stamps the same script writes the same bytes.
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    options.gds2_write_timestamps = False
    layout.write(str(folder / f"{name}.gds"), options)


def main(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    short = (BAR[0] + 5, *BAR[1:])
    across = (335, 1155, 1700, 1365)
    upright = (855, 1950, 1065, 3050)

    # hand-counted pins
    write(folder, "pinaccess_bar", 4, metal1=[BAR], labels=[("A", 960, 1680)])
    write(folder, "pinaccess_bar_short", 4, metal1=[short], labels=[("A", 960, 1680)])
    write(folder, "pinaccess_two_pins", 4, metal1=[across, upright], labels=[("A", 960, 1260), ("B", 960, 2520)])
    write(folder, "pinaccess_two_pins_swapped", 4, metal1=[across, upright],
          labels=[("B", 960, 1260), ("A", 960, 2520)])
    write(folder, "pinaccess_misses", 4, metal1=[(815, 1575, 1105, 1785), (335, 2440, 1700, 2600)],
          labels=[("A", 960, 1680), ("B", 960, 2520)])
    write(folder, "pinaccess_one_point", 4, metal1=[(815, 1575, 1105, 1785)], labels=[("A", 960, 1680)])

    # other nets at the limits, right of the pad and via at x = 1.44
    write(folder, "pinaccess_metal2_inside", 5, metal1=[BAR], metal2=[(1745, 1400, 1945, 1960)],
          labels=[("A", 960, 1680)])
    write(folder, "pinaccess_metal2_outside", 5, metal1=[BAR], metal2=[(1750, 1400, 1950, 1960)],
          labels=[("A", 960, 1680)])
    write(folder, "pinaccess_via1_inside", 5, metal1=[BAR], vias=[(1750, 1585, 1940, 1775)],
          labels=[("A", 960, 1680)])
    write(folder, "pinaccess_via1_outside", 5, metal1=[BAR], vias=[(1755, 1585, 1945, 1775)],
          labels=[("A", 960, 1680)])

    # checks that cannot run
    write(folder, "pinaccess_no_labels", 4, metal1=[BAR], rails=False)
    write(folder, "pinaccess_power_only", 4, metal1=[BAR])
    write(folder, "pinaccess_label_off_metal1", 4, metal1=[BAR], labels=[("A", 960, 2520)])
    write(folder, "pinaccess_no_boundary", 4, metal1=[BAR], labels=[("A", 960, 1680)], boundary=False)
    write(folder, "pinaccess_odd_width", 4, metal1=[BAR], labels=[("A", 960, 1680)], extra_width=100)
    write(folder, "pinaccess_signal_on_metal2", 4, metal1=[BAR], metal2=[(860, 1580, 1060, 1780)],
          metal2_labels=[("A", 960, 1680)])

    # the bar with its boundary starting below y = 0
    write(folder, "pinaccess_bar_moved_down", 4, metal1=[BAR], labels=[("A", 960, 1680)], shift=-1890)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else Path(__file__).resolve().parent)
