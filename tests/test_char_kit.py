"""char.measure on the kit's sg13g2_inv_1 against the kit's own typical Liberty.

Magic extracts the cell from the kit's GDS at test time, with the coupling capacitances and no
resistance, and the devices get pre_layout=0 as in the netlists that signoff extracts. Nine points
of the kit's grid, slew and load indices 1, 4 and 7, are compared table by table.
"""

import os
import re
import shutil
import statistics
import subprocess
from pathlib import Path

import pytest

from char import measure, ngspice, specify, tables

CASES = Path(__file__).resolve().parent / "cases" / "char"
CORNER = measure.Corner("typ_1p20V_25C", "tt", 1.2, 0.4, 25, 1e7)
INDICES = (0, 3, 6)
POINTS = [(slew, load) for slew in INDICES for load in INDICES]
QUANTITIES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")

# The aim is a median error of 5 % and a worst of 15 % for each quantity.
MEDIAN_AIM = 0.05
WORST_AIM = 0.15

# Listed misses, each with its figure on signoff/pending.
MISSES = {
    ("fall_transition", (3, 3)): "17 % under the kit's",
    ("fall_transition", (6, 6)): "18 % under the kit's",
    ("median", "cell_fall"): "median 6.9 %",
    ("median", "fall_transition"): "median 6.6 %",
    ("median", "rise_capacitance"): "8.7 % under the kit's",
    ("median", "fall_capacitance"): "6.4 % under the kit's",
}


def kit():
    return ngspice.spiceinit().parents[2]


def extract(folder):
    magic = shutil.which("magic")
    assert magic, "Magic is needed to extract the kit's cell"
    environment = dict(os.environ, CELL="sg13g2_inv_1", OUT=str(folder))
    rcfile = kit() / "libs.tech/magic/ihp-sg13g2.magicrc"
    subprocess.run([magic, "-dnull", "-noconsole", "-rcfile", str(rcfile), str(CASES / "extract_kit_cell.tcl")],
                   cwd=folder, env=environment, capture_output=True, text=True, check=True)
    path = folder / "sg13g2_inv_1.spice"
    text = path.read_text()
    devices = re.findall(r"^X\S+ .* sg13_lv_[np]mos .*$", text, re.M)
    assert len(devices) == 2, "the kit's inverter extracts to two devices"
    path.write_text(re.sub(r"^(X\S+ .* sg13_lv_[np]mos .*)$", r"\1 pre_layout=0", text, flags=re.M))
    ports = re.search(r"^\.subckt sg13g2_inv_1 (.*)$", text, re.M).group(1).split()
    return path, ports


@pytest.fixture(scope="module")
def compared(tmp_path_factory):
    folder = tmp_path_factory.mktemp("kit_inv_1")
    netlist, ports = extract(folder)
    cell = measure.Cell("sg13g2_inv_1", ports, str(netlist), output="Y", inverting=True)
    leakage = measure.leakage(cell, CORNER, folder / "run")
    ours = {(i, j): measure.point(cell, CORNER, tables.KIT_SLEWS[i], tables.KIT_LOADS[j], folder / "run",
                                  max(leakage.values()))
            for i, j in POINTS}

    library = (kit() / "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib").read_text()
    group = specify.block(library, "cell (sg13g2_inv_1)")
    theirs = {name: specify.read_table(group, name)[2] for name in QUANTITIES}
    pin = specify.block(group, "pin (A)")
    for name in ("rise_capacitance", "fall_capacitance"):
        theirs[name] = float(re.search(rf"\b{name} : ([0-9.e-]+);", pin).group(1))

    errors = {name: {(i, j): ours[(i, j)][name] / theirs[name][i][j] - 1 for i, j in POINTS}
              for name in QUANTITIES}
    # The kit gives one capacitance per edge, so the nine points' mean stands against it.
    for name in ("rise_capacitance", "fall_capacitance"):
        errors[name] = {"mean": statistics.mean(ours[point][name] for point in POINTS) / theirs[name] - 1}
    return errors


def marked(key, *values):
    reason = MISSES.get(key)
    marks = [pytest.mark.xfail(strict=True, reason=f"listed miss: {reason}")] if reason else []
    return pytest.param(*values, marks=marks, id="-".join(str(part) for part in values))


@pytest.mark.parametrize("name, point", [marked((name, point), name, point)
                                         for name in QUANTITIES for point in POINTS])
def test_each_point_within_the_worst_aim(compared, name, point):
    assert abs(compared[name][point]) <= WORST_AIM


@pytest.mark.parametrize("name", [marked(("median", name), name)
                                  for name in QUANTITIES + ("rise_capacitance", "fall_capacitance")])
def test_the_median_within_its_aim(compared, name):
    assert statistics.median(abs(error) for error in compared[name].values()) <= MEDIAN_AIM


@pytest.mark.parametrize("name", ["rise_capacitance", "fall_capacitance"])
def test_the_input_capacitance_within_the_worst_aim(compared, name):
    assert abs(compared[name]["mean"]) <= WORST_AIM

