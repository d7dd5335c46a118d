"""The characteriser's grids, bends, Liberty writer, specify block and ngspice reader."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from char import liberty, measure, ngspice, specify, tables

LIB = Path("lib/chb_ref_typ_1p20V_25C.lib")


# ngspice output

def test_figures_are_read_and_the_last_line_of_a_name_wins():
    text = "Circuit: x\ncell_rise = 1.5e-09\nnoise line\ncell_rise = 2.5E-09\n"
    assert ngspice.parse(text, ["cell_rise"]) == {"cell_rise": 2.5e-09}


@pytest.mark.parametrize("text, message", [
    ("other = 1\n", "no line 'cell_rise = number'"),
    ("cell_rise = \n", "no line 'cell_rise = number'"),
    ("cell_rise = 1.2.3\n", "is no number"),
    ("cell_rise = nan\n", "is not finite"),
    ("cell_rise = 1e-9\nmeas tran x when v(x)=0.6 rise=1 failed!\n", "failed"),
    ("Error: &cell_rise: no such variable.\ncell_rise = 1\n", "Error"),
    ("doAnalyses: TRAN:  Timestep too small\ncell_rise = 1\n", "Timestep too small"),
])
def test_missing_or_garbled_output_fails(text, message):
    with pytest.raises(ngspice.SimulationError, match=message):
        ngspice.parse(text, ["cell_rise"])


def test_a_deck_that_ngspice_cannot_run_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        ngspice.run("* broken\nXA a 0 no_such_cell\n.end\n", tmp_path, ["x"])


def test_a_session_reads_each_blocks_figures_and_fails_on_a_missing_one(tmp_path):
    with ngspice.Session("* divider\nV1 a 0 1\nR1 a b 1k\nR2 b 0 3k\n.end\n", tmp_path) as session:
        assert session.run(["op", 'echo "vb = $&v(b)"'], ["vb"]) == {"vb": 0.75}
        with pytest.raises(ngspice.SimulationError, match="block 3: no line 'vc = number'"):
            session.run(["op", 'echo "vb = $&v(b)"'], ["vc"])


def test_a_session_whose_ngspice_exits_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="ngspice exited before the block ended"):
        with ngspice.Session("* broken\n.include no_such_file.spice\n.end\n", tmp_path) as session:
            session.run(["quit"], ["x"])


# Index grids and bends

@pytest.mark.parametrize("first, second", [(0.021, 0.019), (0.019, 0.021)])
def test_capacitance_gives_mean_least_and_greatest_in_either_order(first, second):
    from char.__main__ import capacitance
    points = {(1, 1): {"rise_capacitance": first}, (1, 2): {"rise_capacitance": second}}
    assert capacitance(points, "rise_capacitance") == pytest.approx((0.02, 0.019, 0.021))


def test_vddl_index_reaches_past_the_driver():
    slews = tables.vddl_slews(10.0)
    assert len(slews) == len(tables.KIT_SLEWS)
    assert slews[0] == tables.KIT_SLEWS[0]
    assert slews[-1] == pytest.approx(tables.DRIVER_REACH * 10.0, rel=1e-3)
    assert slews[0] < 10.0 < slews[-1]
    assert list(slews) == sorted(slews)


@pytest.mark.parametrize("driver", [0.0, -1.0, tables.KIT_SLEWS[0] / tables.DRIVER_REACH])
def test_a_driver_slew_that_is_no_slew_fails(driver):
    with pytest.raises(tables.TableError):
        tables.vddl_slews(driver)


def flat(value):
    return {name: [value, value] for name in tables.TIMING}


# The miss is taken against the simulated midpoint: 5 % of it is first passed at 1 / 0.95 = 1.0526.
@pytest.mark.parametrize("share, bends", [(1.0525, False), (1.0528, True)])
def test_a_bend_is_a_midpoint_off_the_line_by_more_than_five_percent(share, bends):
    index = (1.0, 4.0)
    middle = flat(10.0 * share)
    assert tables.bends(index, flat(10.0), {name: [values[0]] for name, values in middle.items()}) == (
        [tables.midpoint(1.0, 4.0)] if bends else [])


def test_a_small_miss_under_the_two_picosecond_floor_is_no_bend():
    index = (1.0, 4.0)
    values = flat(0.01)
    assert tables.bends(index, values, {name: [0.0119] for name in tables.TIMING}) == []


def test_one_bending_table_is_enough_in_either_order():
    index = (1.0, 4.0)
    values = flat(10.0)
    for bent in ("cell_rise", "fall_transition"):
        middles = {name: [10.0] for name in tables.TIMING}
        middles[bent] = [12.0]
        assert tables.bends(index, values, middles) == [2.0]


def test_a_table_short_of_a_value_fails():
    with pytest.raises(tables.TableError, match="no value"):
        tables.bends((1.0, 4.0), {name: [1.0] for name in tables.TIMING}, flat(1.0))


def kit_library():
    return ngspice.spiceinit().parents[2] / "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"


def test_the_index_grid_is_the_kits():
    text = kit_library().read_text()
    template = re.search(r"lu_table_template \(TIMING_DELAY_7x7ds1\) \{(.*?)\}", text, re.S).group(1)
    slews, loads = (tuple(float(value) for value in re.search(rf'index_{k} \("([^"]*)"', template).group(1).split(","))
                    for k in (1, 2))
    assert tables.KIT_SLEWS == slews
    assert tables.KIT_LOADS == loads


def test_a_table_that_is_not_flat_bends_only_where_it_leaves_its_line():
    # A rising line bends nowhere. Lift its second midpoint by a fifth and only that interval bends.
    index = (1.0, 2.0, 8.0)
    values = {name: list(index) for name in tables.TIMING}
    middles = {name: [tables.midpoint(1.0, 2.0), tables.midpoint(2.0, 8.0)] for name in tables.TIMING}
    assert tables.bends(index, values, middles) == []
    middles["cell_fall"][1] *= 1.2
    assert tables.bends(index, values, middles) == [tables.midpoint(2.0, 8.0)]


def test_added_points_are_merged_in_order():
    assert tables.merged((1.0, 4.0, 16.0), [8.0, 2.0, 2.0]) == (1.0, 2.0, 4.0, 8.0, 16.0)


# Liberty writer

def small_library():
    arc = liberty.Arc((0.0186, 1.0), (0.001, 0.3),
                      {name: [[1.0, 2.0], [1.5, 2.5]] for name in
                       tables.TIMING + ("rise_power", "fall_power")})
    cell = liberty.CellData("chb_test_1", 10.0, True, "A", "X", 100.0, 120.0,
                            (0.02, 0.019, 0.021), (0.02, 0.019, 0.022), arc, "chb_test_1_vddl_2x2")
    library = liberty.Library("chb_test_typ", "tt", 1.2, 0.4, 25, "tests")
    library.cells.append(cell)
    return liberty.write(library)


def test_the_writer_gives_the_level_shifter_attributes():
    text = small_library()
    for line in ("voltage_map (VDDH, 1.2);", "voltage_map (VDDL, 0.4);", "voltage_map (VSS, 0);",
                 "voltage_name : VDDH;", "related_power_pin : VDDL;", "input_signal_level : VDDL;",
                 "level_shifter_data_pin : true;", "is_level_shifter : true;", "level_shifter_type : LH;",
                 "cell_leakage_power : 110;", "generated by tests"):
        assert line in text


def test_opensta_reads_the_writers_library_without_a_warning(tmp_path):
    assert shutil.which("sta"), "OpenSTA is needed to test the Liberty writer"
    path = tmp_path / "chb_test_typ.lib"
    path.write_text(small_library())
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit"], input=f"read_liberty {path}\n",
                            capture_output=True, text=True)
    assert result.returncode == 0
    assert not re.search(r"warning|error", result.stdout + result.stderr, re.IGNORECASE)


# Specify block

def test_lookup_interpolates_between_points_as_a_timer_does():
    rows = [[1.0, 3.0], [5.0, 7.0]]
    assert specify.lookup((0.0, 1.0), (0.0, 1.0), rows, 0.25, 0.5) == pytest.approx(3.0)
    assert specify.lookup((0.0, 1.0), (0.0, 1.0), rows, 1.0, 1.0) == pytest.approx(7.0)


def test_lookup_past_the_table_fails():
    with pytest.raises(specify.SpecifyError):
        specify.lookup((0.0, 1.0), (0.0, 1.0), [[1.0, 3.0], [5.0, 7.0]], 1.5, 0.5)


def test_the_committed_specify_block_is_the_typical_librarys():
    slew, rise, fall = specify.delays(LIB.read_text(), "chb_lsup_dcvs_1", "A", "X")
    verilog = Path("cells/chb_lsup_dcvs_1/chb_lsup_dcvs_1.v").read_text()
    assert f"(A => X) = ({rise:.3f}, {fall:.3f});" in verilog
    assert specify.BEGIN in verilog and specify.END in verilog


def test_a_table_with_a_row_short_fails():
    text = small_library().replace('"1.5, 2.5"', '"1.5"', 1)
    with pytest.raises(specify.SpecifyError, match="rows"):
        specify.delays(text, "chb_test_1", "A", "X")


def test_an_arc_from_another_pin_fails():
    with pytest.raises(specify.SpecifyError, match="not from B"):
        specify.delays(small_library(), "chb_test_1", "B", "X")


# The measured VDDL driver lies inside the committed index (design review R6)

def test_the_vddl_driver_slew_lies_inside_the_committed_index(tmp_path):
    text = LIB.read_text()
    index = [float(value) for value in
             re.search(r'lu_table_template \(delay_chb_lsup_dcvs_1_vddl\w*\) \{.*?index_1 \("([^"]*)"',
                       text, re.S).group(1).split(",")]
    capacitance = float(re.search(r"pin \(A\) \{.*?\n\s*capacitance : ([0-9.e-]+);", text, re.S).group(1))

    # The kit's inverters drive a capacitor equal to the input's, at the typical corner.
    stand_in = tmp_path / "stand_in.spice"
    stand_in.write_text(f".subckt chb_stand_in A X VDDL VDD VSS\nCA A VSS {capacitance}p\n"
                        "RX X VSS 1k\n.ends\n")
    corner = measure.Corner("typ_1p20V_25C", "tt", 1.2, 0.4, 25, 1e7)
    cell = measure.Cell("chb_stand_in", ["A", "X", "VDDL", "VDD", "VSS"], str(stand_in))
    kit = ngspice.spiceinit().parents[2] / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    driver = measure.driver_slew(cell, corner, tmp_path / "run", kit, tables.KIT_SLEWS[-1])
    assert index[0] < min(driver.values()) <= max(driver.values()) < index[-1]


# Datasheet input

def test_signoff_sim_lines_give_figures_or_the_reason_none_came():
    from char import datasheet
    text = ("chb_x typ_1p20V_25C: tpd_ns=1.5, cap_a_ff=2e-3\n"
            "chb_x slow_1p08V_125C vdd=1.32: the command of bench chb_x exited with 1: shifter bench: "
            "does not convert; see build/x.log\n"
            "row chb_x_delay, met: 1.5 ns (at most 25) at typ_1p20V_25C\n"
            "Not a sign-off. Extracted netlists\n")
    runs = datasheet.parse_sim(text)
    assert runs[("chb_x", "typ_1p20V_25C", None)] == {"tpd_ns": 1.5, "cap_a_ff": 2e-3}
    assert runs[("chb_x", "slow_1p08V_125C", 1.32)].endswith("does not convert")


@pytest.mark.parametrize("line", ["chb_x typ_1p20V_25C: tpd_ns=fast", "something else entirely"])
def test_a_garbled_signoff_sim_line_fails(line):
    from char import datasheet
    with pytest.raises(datasheet.DatasheetError, match="unparsed"):
        datasheet.parse_sim(line + "\n")


@pytest.mark.parametrize("level_mv, low", [(107.9, True), (108.1, False)])
def test_supply_order_asks_for_x_under_ten_percent_of_vdd_at_every_corner(level_mv, low):
    from char import datasheet
    for first, second in [(0.0, level_mv), (level_mv, 0.0)]:
        runs = {("c", "slow_1p08V_125C", None): {"power_up_mv": first},
                ("c", "slow_1p08V_m40C", None): {"power_up_mv": second}}
        sentence = datasheet.supply_order(runs, "c", ["slow_1p08V_125C", "slow_1p08V_m40C"])
        assert sentence.startswith("X stays low") is low


def test_a_corner_that_names_no_vdd_fails():
    from char import datasheet
    with pytest.raises(datasheet.DatasheetError, match="does not name its VDD"):
        datasheet.corner_vdd("nokit_corner")


def test_a_figure_that_a_bench_does_not_print_reads_not_measured():
    from char import datasheet
    assert datasheet.value({"tpd_ns": 1.5}, "hysteresis_mv", 1) == "not measured"
    assert datasheet.value({"hysteresis_mv": 41.26}, "hysteresis_mv", 1) == "41.3"


def test_a_stopped_simulation_is_named_before_the_measures_that_it_left_failing():
    text = ("meas tran x when v(x)=0.6 rise=1 failed!\n"
            "doAnalyses: TRAN:  Timestep too small; time = 0.28, timestep = 3.2e-16\n")
    with pytest.raises(ngspice.SimulationError, match="Timestep too small"):
        ngspice.parse(text, ["x"])
