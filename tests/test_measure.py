"""char.measure against hand calculations on model cells of ideal elements."""

import math
import re
from pathlib import Path

import pytest

from char import measure, ngspice

CASES = Path(__file__).resolve().parent / "cases" / "char"
CORNER = measure.Corner("typ_1p20V_25C", "tt", 1.2, 0.4, 25, 1e7)
PORTS = ["A", "X", "VDDL", "VDD", "VSS"]

# Hand values of tests/cases/char/switch_rc.spice into 0.1 pF: RC is 1 ns up and 0.5 ns down.
LOAD_PF = 0.1
RISE_RC_NS, FALL_RC_NS = 1.0, 0.5
INTERNAL_PJ = 10e-15 * 1.2 ** 2 * 1e12
LEAKAGE_W = 0.4 ** 2 / 2e9 + 1.2 ** 2 / 1e9
INPUT_PF = 0.005


def model(inverting):
    name = "chb_model_rc_inverting" if inverting else "chb_model_rc"
    path = CASES / ("switch_rc_inverting.spice" if inverting else "switch_rc.spice")
    return measure.Cell(name, PORTS, str(path), inverting=inverting)


# Schedule and commands

def test_schedule_by_hand():
    # 0.6 ns from 20 to 80 % is a 1 ns ramp, and the window is two 100 ns periods and two ramps.
    ramp, window, up, stop = measure.schedule(0.6e-9, CORNER)
    assert (ramp, window, up, stop) == pytest.approx((1e-9, 202e-9, 1e-9, 204e-9))


def numbers(text):
    return [float(value) for value in text.split()]


@pytest.mark.parametrize("inverting", [False, True])
@pytest.mark.parametrize("rising", [True, False])
def test_a_half_ramps_from_the_held_input_and_measures_by_the_kits_thresholds(inverting, rising):
    commands, describe = measure.half_commands(model(inverting), CORNER, 0.6e-9, 0.1e-12, rising, [])
    text = "\n".join(commands)
    ramp = numbers(re.search(r"alter @VA\[pwl\] = \[(.*)\]", text).group(1))
    low, high = (0, 0.4) if rising else (0.4, 0)
    assert ramp == pytest.approx([0, low, 1e-9, low, 2e-9, high, 406e-9, high])
    assert describe == f"{model(inverting).name} at typ_1p20V_25C, slew 0.6 ns and load 0.1 pF"
    edge = "rise" if rising else "fall"
    assert f"meas tran a_half when v(a)=0.2 {edge}=1" in text
    output = "rise" if rising != inverting else "fall"
    assert f"meas tran x_half when v(x)=0.6 {output}=1" in text
    first, last = (0.24, 0.96) if output == "rise" else (0.96, 0.24)
    for name, level in (("x_first", first), ("x_last", last)):
        found = float(re.search(rf"meas tran {name} when v\(x\)=(\S+) {output}=1", text).group(1))
        assert found == pytest.approx(level)
    charge = re.search(r"charge integ i\(VA\) from=(\S+) to=(\S+)", text).groups()
    assert [float(value) for value in charge] == pytest.approx([1e-9, 2e-9])


# One point of each model cell

@pytest.mark.parametrize("inverting", [False, True])
@pytest.mark.parametrize("slew_ns", [0.0186, 2.5074])
def test_point_by_hand(tmp_path, inverting, slew_ns):
    figures = measure.point(model(inverting), CORNER, slew_ns, LOAD_PF, tmp_path, LEAKAGE_W)
    assert figures["cell_rise"] == pytest.approx(RISE_RC_NS * math.log(2), rel=0.005)
    assert figures["cell_fall"] == pytest.approx(FALL_RC_NS * math.log(2), rel=0.005)
    assert figures["rise_transition"] == pytest.approx(RISE_RC_NS * math.log(4), rel=0.005)
    assert figures["fall_transition"] == pytest.approx(FALL_RC_NS * math.log(4), rel=0.005)

    # The load's C V^2 and the leakage come off, which leaves the internal 10 fF on the rising edge.
    assert figures["rise_power"] == pytest.approx(INTERNAL_PJ, rel=0.01)
    assert abs(figures["fall_power"]) < 0.01 * INTERNAL_PJ
    assert figures["rise_capacitance"] == pytest.approx(INPUT_PF, rel=0.01)
    assert figures["fall_capacitance"] == pytest.approx(INPUT_PF, rel=0.01)


def test_leakage_by_hand(tmp_path):
    figures = measure.leakage(model(False), CORNER, tmp_path)
    assert figures["low"] == pytest.approx(LEAKAGE_W, rel=1e-3)
    assert figures["high"] == pytest.approx(LEAKAGE_W, rel=1e-3)


def test_an_inverting_cell_taken_as_non_inverting_fails(tmp_path):
    cell = model(True)
    cell.inverting = False
    with pytest.raises(ngspice.SimulationError, match="does not follow"):
        measure.leakage(cell, CORNER, tmp_path)


# Time points on the edges

def edge(points, first=1e-7, span=50e-12):
    return measure.Edge("rising output", first, first + span, points)


def test_an_edge_of_fifty_points_is_resolved_and_one_of_forty_nine_is_not():
    assert measure.short([edge(50), edge(49)]) == [edge(49)]


def test_ticks_cut_each_region_no_coarser_than_its_step():
    times = measure.ticks([measure.Region(1e-9, 2e-9, 0.3e-9)])
    assert times == pytest.approx([1e-9, 1.25e-9, 1.5e-9, 1.75e-9, 2e-9])
    # A tick a rounding error from a corner of the input's PWL is left out.
    assert measure.ticks([measure.Region(1e-9, 2e-9, 0.3e-9)], corners=(2e-9 + 1e-20,))[-1] == pytest.approx(1.75e-9)


def test_a_fine_region_covers_the_edge_and_steps_finer_than_it_asks():
    found = edge(10, first=10e-9, span=1e-9)
    region = measure.edge_region(found)
    assert region.start <= found.first - found.span / 2 and region.stop >= found.last + found.span / 2
    assert region.step < found.span / measure.EDGE_STEPS
    sparse = measure.edge_region(found, measure.SPARSE_TICKS)
    assert (sparse.start, sparse.stop) == (region.start, region.stop)
    assert sparse.step == pytest.approx(found.span / measure.SPARSE_TICKS)


def test_more_ticks_than_an_alter_line_holds_fail():
    region = measure.Region(0.0, 1e-9, 1e-9 / measure.MOST_TICKS)
    assert len(measure.ticks([region])) == measure.MOST_TICKS
    assert measure.tick_pwl([region], (), "chb_x").startswith("[ 0 0 ")
    with pytest.raises(ngspice.SimulationError, match="chb_x: a fine run asks for"):
        measure.tick_pwl([measure.Region(0.0, 1e-9, 1e-9 / (measure.MOST_TICKS + 1))], (), "chb_x")


def test_a_point_still_short_of_points_after_its_fine_runs_fails_with_its_name():
    runs = []

    def run(regions, trtol):
        runs.append((regions, trtol))
        return {"points": 49}
    with pytest.raises(ngspice.SimulationError, match=r"chb_x at typ, slew 1 ns: the rising output edge .* 49 time points"):
        measure.resolved("chb_x at typ, slew 1 ns", run, lambda figures: [edge(figures["points"])],
                         measure.edge_region)
    # The coarse run, the sparse fine run, and FINE_RUNS dense ones
    assert len(runs) == measure.FINE_RUNS + 2
    assert runs[0] == ([], measure.COARSE_TRTOL)
    assert all(trtol == measure.TRTOL and len(regions) == 1 for regions, trtol in runs[1:])
    assert runs[1][0][0].step == pytest.approx(50e-12 / measure.SPARSE_TICKS)
    assert runs[2][0][0].step == pytest.approx(50e-12 / measure.DENSE_TICKS)


def test_a_point_that_a_fine_run_resolves_passes():
    counts = iter([3, 12, 60])

    def run(regions, trtol):
        return {"points": next(counts), "regions": regions}
    figures, regions = measure.resolved("chb_x", run, lambda figures: [edge(figures["points"], span=1e-9)],
                                        measure.edge_region)
    assert figures["points"] == 60 and regions == figures["regions"]
    assert regions[0].step < 1e-9 / measure.EDGE_STEPS


def test_regions_given_at_the_start_take_the_place_of_the_coarse_run():
    runs = []

    def run(regions, trtol):
        runs.append(trtol)
        return {"points": 50}
    given = [measure.Region(0.0, 1e-9, 1e-11)]
    figures, regions = measure.resolved("chb_x", run, lambda figures: [edge(figures["points"])],
                                        measure.edge_region, given)
    assert runs == [measure.TRTOL] and regions == given


# The output edge drawn from the loads before

def seen(*edges):
    return [(load, measure.Edge("output", first, last, 0)) for load, first, last in edges]


def test_an_edge_is_drawn_on_the_line_through_the_two_loads_before():
    drawn = measure.predicted(seen((1.0, 9e-9, 10e-9), (2.0, 10e-9, 12e-9)), 3.0)
    assert (drawn.first, drawn.last) == pytest.approx((11e-9, 14e-9))
    # The line goes through the last two, whatever came before them.
    drawn = measure.predicted(seen((0.5, 0.0, 1e-9), (1.0, 9e-9, 10e-9), (2.0, 10e-9, 12e-9)), 3.0)
    assert (drawn.first, drawn.last) == pytest.approx((11e-9, 14e-9))


def test_no_edge_is_drawn_from_one_load_or_past_the_reach():
    assert measure.predicted(seen((1.0, 9e-9, 10e-9)), 2.0) is None
    step = 1.0
    reach = measure.PREDICT_REACH * step
    two = seen((1.0, 9e-9, 10e-9), (2.0, 10e-9, 12e-9))
    assert measure.predicted(two, 2.0 + reach) is not None
    assert measure.predicted(two, 2.0 + reach * 1.001) is None


def test_no_edge_is_drawn_from_loads_out_of_order_or_an_edge_that_turns_over():
    assert measure.predicted(seen((2.0, 10e-9, 12e-9), (1.0, 9e-9, 10e-9)), 3.0) is None
    assert measure.predicted(seen((1.0, 9e-9, 10e-9), (2.0, 10e-9, 12e-9)), 1.5) is None
    # The 80 % crossing closes on the 20 % one, and the line crosses them before the load.
    assert measure.predicted(seen((1.0, 0.0, 4e-9), (2.0, 2e-9, 4e-9)), 4.0) is None


# Workers and a run without an edge

def test_workers_follow_the_cores_that_the_process_may_use(monkeypatch):
    from char import __main__ as characteriser
    monkeypatch.setattr(characteriser.os, "sched_getaffinity", lambda pid: {3})
    assert characteriser.cores() == 1
    monkeypatch.setattr(characteriser.os, "sched_getaffinity", lambda pid: set(range(16)))
    assert characteriser.cores() == 16


def test_more_workers_than_sessions_run_every_session_once(tmp_path):
    from char import __main__ as characteriser
    runner = characteriser.Runner(tmp_path, 4)
    try:
        found = runner.map([("leakage", model(False), CORNER, ())])
    finally:
        runner.close()
    assert found[("leakage", "chb_model_rc", CORNER.name, ())]["low"] == pytest.approx(LEAKAGE_W, rel=1e-3)
    assert runner.count == 1


def test_a_point_whose_output_never_moves_fails(tmp_path):
    # X sits at three quarters of VDD whatever A does, so no edge of X lies in the run.
    divider = Path(__file__).resolve().parent / "cases" / "bench" / "divider.spice"
    cell = measure.Cell("chb_model_divider", PORTS, str(divider))
    with pytest.raises(ngspice.SimulationError, match="x_half"):
        measure.point(cell, CORNER, 0.0186, LOAD_PF, tmp_path, 0.0)
