"""chb_lsup_lk_1's input thresholds at half the shifter bench's triangle rate.

At each corner of signoff/chb.toml the bench's triangle runs at TRIANGLE_PERIODS and at twice as
many periods a slope, on the cell's folded schematic with the wiring of its sizing file, since
the cell is not drawn yet. Neither threshold may move by more than 1 mV, so that the bench's
rate stands for a static threshold. Both runs take 2000 steps a slope, so a threshold reads to a
two-thousandth of VDDL, 0.18 mV at the slow corners, where a flip inside one step lands it on a
step.
"""

from pathlib import Path

import pytest

from benches import shifter, sizing
from char.__main__ import read_config

ROOT = Path(__file__).resolve().parent.parent
CELL = "chb_lsup_lk_1"
MOVE_MV = 1.0


def corners():
    found, _cells = read_config(ROOT / "signoff/chb.toml")
    return [pytest.param(corner, id=corner.name) for corner, _library in found]


@pytest.mark.parametrize("corner", corners())
def test_half_the_rate_moves_neither_threshold_by_more_than_a_millivolt(tmp_path, corner):
    point = sizing.Point(corner.name, corner.process, corner.temp, corner.vdd, corner.vddl, corner.freq_hz)
    netlist = sizing.folded(CELL, {}, sizing.read_sizing(CELL)["wiring_ff"])
    bench = sizing.bench_corner("chosen", point, netlist, tmp_path)
    cell = shifter.read_cell(bench.netlist)
    rise, fall = shifter.thresholds(cell, bench)
    slower_rise, slower_fall = shifter.thresholds(cell, bench, periods=2 * shifter.TRIANGLE_PERIODS)
    print(f"{corner.name}: rise {rise * 1e3:.3f} and {slower_rise * 1e3:.3f} mV, "
          f"fall {fall * 1e3:.3f} and {slower_fall * 1e3:.3f} mV")
    assert abs(slower_rise - rise) * 1e3 <= MOVE_MV
    assert abs(slower_fall - fall) * 1e3 <= MOVE_MV
