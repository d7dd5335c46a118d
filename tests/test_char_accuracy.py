"""Each shifter's points against the same points with every step ten times finer.

At each corner the smallest and the largest input slew of the committed table, into the
smallest load, where the output's edges are fastest. Delays and transitions must agree within
1 % and each half's energy within 2 %. The extracted netlists come from make.
"""

import re
from pathlib import Path

import pytest

from char import measure
from char.__main__ import read_config

ROOT = Path(__file__).resolve().parent.parent
CONFIGS = ("signoff/chb_ref.toml", "signoff/chb.toml")
LOAD_PF = 0.001

# Listed misses, each with its figure on signoff/pending.
MISSES = {}


def slew_ends(library, cell):
    text = (ROOT / "lib" / library).read_text()
    index = re.search(rf"lu_table_template \(delay_{cell}_\w+\) \{{.*?index_1 \(\"([^\"]*)\"", text, re.S)
    slews = [float(value) for value in index.group(1).split(",")]
    return slews[0], slews[-1]


def cases():
    found = []
    for config in CONFIGS:
        corners, cells = read_config(ROOT / config)
        for corner, library in corners:
            for name, ports, _lef in cells:
                for slew in slew_ends(library, name):
                    for rising in (True, False):
                        key = (name, corner.name, slew, rising)
                        marks = [pytest.mark.xfail(strict=True, reason=f"listed miss: {MISSES[key]}")] \
                            if key in MISSES else []
                        found.append(pytest.param(name, ports, corner, slew, rising, marks=marks,
                                                  id=f"{name}-{corner.name}-{slew}-{'rise' if rising else 'fall'}"))
    return found


@pytest.mark.parametrize("name, ports, corner, slew, rising", cases())
def test_a_point_agrees_with_ten_times_finer_steps(tmp_path, name, ports, corner, slew, rising):
    netlist = ROOT / "build" / "extracted" / f"{name}.spice"
    assert netlist.is_file(), f"{netlist}: no extracted netlist; make writes it"
    cell = measure.Cell(name, ports, str(netlist))
    ours, finer = measure.reference_half(cell, corner, slew, LOAD_PF, rising, tmp_path)
    assert ours["delay"] == pytest.approx(finer["delay"], rel=0.01)
    assert ours["transition"] == pytest.approx(finer["transition"], rel=0.01)
    assert ours["energy"] == pytest.approx(finer["energy"], rel=0.02)
