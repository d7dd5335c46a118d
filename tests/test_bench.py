"""The shifter bench against model cells whose figures follow by hand."""

import math
import os
import shutil
import subprocess
from pathlib import Path

import pytest

from benches import shifter
from char import ngspice

CASES = Path("tests/cases/bench").resolve()


def corner(tmp_path, netlist, vdd=1.2, vddl=0.4, freq_hz=1e7):
    return shifter.Corner(vdd=vdd, vddl=vddl, freq_hz=freq_hz, header=str(CASES / "header.spice"),
                          netlist=str(netlist), folder=tmp_path / "run")


def from_template(tmp_path, template, **values):
    text = (CASES / template).read_text()
    for key, value in values.items():
        text = text.replace(key, str(value))
    path = tmp_path / template.replace(".template", ".spice")
    path.write_text(text)
    return path


@pytest.mark.parametrize("model, rise_ns, fall_ns", [("delay_and", 5.0, 2.0), ("delay_or", 2.0, 5.0)])
def test_delays_are_the_models_and_the_larger_edge_wins(tmp_path, model, rise_ns, fall_ns):
    netlist = CASES / f"{model}.spice"
    figures = shifter.measure(shifter.read_cell(netlist), corner(tmp_path, netlist))
    assert figures["tpd_lh_ns"] == pytest.approx(rise_ns, rel=0.01)
    assert figures["tpd_hl_ns"] == pytest.approx(fall_ns, rel=0.01)
    assert figures["tpd_ns"] == pytest.approx(5.0, rel=0.01)


def test_delay_of_an_rc_edge_is_taken_at_half_of_vdd(tmp_path):
    # The switches flip as A crosses half of VDDL, and X charges the 0.1 pF load through 10k, so
    # X crosses VDD/2 at RC ln 2 on both edges, where VDD/4 would give RC ln 4/3.
    netlist = CASES / "switch.spice"
    figures = shifter.measure(shifter.read_cell(netlist), corner(tmp_path, netlist))
    assert figures["tpd_lh_ns"] == pytest.approx(math.log(2), rel=0.02)
    assert figures["tpd_hl_ns"] == pytest.approx(math.log(2), rel=0.02)


def test_a_delay_outside_half_a_period_gives_no_figures(tmp_path):
    # X switches as A passes 0.05 V, a quarter ns into its 2 ns rise and so before A's half swing.
    early = from_template(tmp_path, "threshold.template", VT=0.05)
    # X holds high through A's rise and glitches 54 ns after it.
    late = CASES / "glitch.spice"
    for netlist, delay_ns in ((early, -0.75), (late, 54.0)):
        with pytest.raises(shifter.BenchError, match="tpd_lh = .* s lies outside half a period") as refused:
            shifter.measure(shifter.read_cell(netlist), corner(tmp_path, netlist))
        found = float(str(refused.value).split(" = ")[1].split()[0])
        assert found * 1e9 == pytest.approx(delay_ns, abs=0.05)


def test_static_power_energy_and_capacitance_follow_by_hand(tmp_path):
    netlist = CASES / "switch.spice"
    figures = shifter.measure(shifter.read_cell(netlist), corner(tmp_path, netlist))

    # Static power, V^2 / R for the divider on VDDL and the resistor on VDD
    static_pw = (0.4 ** 2 / 2e9 + 1.2 ** 2 / 1e9) * 1e12
    assert figures["static_power_low_pw"] == pytest.approx(static_pw, rel=0.01)
    assert figures["static_power_high_pw"] == pytest.approx(static_pw, rel=0.01)

    # Energy per transition, C V^2 / 2 for the load and the internal capacitor, and the static part
    load_fj = 100e-15 * 1.2 ** 2 / 2 * 1e15
    internal_fj = 10e-15 * 1.2 ** 2 / 2 * 1e15
    static_fj = static_pw * 1e-12 * 50e-9 * 1e15
    assert figures["energy_fj"] == pytest.approx(load_fj + internal_fj + static_fj, rel=0.01)
    # The internal figure is a difference, so the total's 1 % becomes some 7 % of it.
    assert figures["energy_internal_fj"] == pytest.approx(internal_fj, rel=0.1)

    # Charge over swing of the 5 fF input capacitor
    assert figures["cap_a_ff"] == pytest.approx(5.0, rel=0.01)


def test_power_up_level_is_the_dividers(tmp_path):
    netlist = CASES / "divider.spice"
    figures = shifter.power_up(shifter.read_cell(netlist), corner(tmp_path, netlist))
    assert figures["x_end"] * 1e3 == pytest.approx(900.0, rel=0.001)


def test_vddl_min_finds_a_known_threshold(tmp_path):
    netlist = from_template(tmp_path, "threshold.template", VT=0.25)
    found = shifter.vddl_min(shifter.read_cell(netlist), corner(tmp_path, netlist))
    step = 1.2 / 2 ** shifter.bisection_steps(1.2)
    assert step <= shifter.RESOLUTION_V
    assert 0.25 < found <= 0.25 + step


def test_vddl_min_just_under_vdd_and_just_over_it(tmp_path):
    netlist = from_template(tmp_path, "threshold.template", VT=1.19)
    found = shifter.vddl_min(shifter.read_cell(netlist), corner(tmp_path, netlist))
    assert 1.19 < found <= 1.2

    netlist = from_template(tmp_path, "threshold.template", VT=1.201)
    with pytest.raises(shifter.BenchError, match="does not convert"):
        shifter.vddl_min(shifter.read_cell(netlist), corner(tmp_path, netlist))


@pytest.mark.parametrize("share, converts", [(0.895, False), (0.905, True)])
def test_conversion_asks_for_ninety_percent_of_vdd(tmp_path, share, converts):
    top = 10e3 / share - 10e3 - 1
    netlist = from_template(tmp_path, "weak_high.template", RTOP=f"{top:.1f}")
    cell = shifter.read_cell(netlist)
    figures = shifter.transient(cell, corner(tmp_path, netlist), 0.4, "cycle")
    assert figures["x_high"] == pytest.approx(share * 1.2, rel=0.002)
    assert figures["converts"] is converts


def test_a_cell_that_does_not_convert_at_the_corner_gives_no_figures(tmp_path):
    netlist = from_template(tmp_path, "threshold.template", VT=0.45)
    with pytest.raises(shifter.BenchError, match="does not convert at the corner"):
        shifter.measure(shifter.read_cell(netlist), corner(tmp_path, netlist))


def test_kit_ports_take_their_roles():
    cell = shifter.Cell("sg13g2_dlhq_1", ["Q", "D", "GATE", "VDD", "VSS"])
    assert not cell.shifts
    assert cell.instance() == "XDUT x a vdd vdd 0 sg13g2_dlhq_1"


def test_unknown_port_missing_netlist_and_missing_corner_fail(tmp_path):
    odd = tmp_path / "odd.spice"
    odd.write_text(".subckt odd A X EN VDD VSS\n.ends\n")
    with pytest.raises(shifter.BenchError, match="no role for port EN"):
        shifter.read_cell(odd)
    with pytest.raises(shifter.BenchError, match="no netlist"):
        shifter.read_cell(tmp_path / "absent.spice")
    with pytest.raises(shifter.BenchError, match="SIGNOFF_VDDL is not set"):
        shifter.Corner.from_environment({"SIGNOFF_VDD": "1.2"})


@pytest.mark.parametrize("text, found", [
    ("* no subcircuit\nR1 A X 1k\n", 0),
    (".subckt one A X VDD VSS\n.ends\n.SUBCKT two A X VDD VSS\n.ENDS\n", 2),
])
def test_a_netlist_without_exactly_one_subcircuit_fails(tmp_path, text, found):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(text)
    with pytest.raises(shifter.BenchError, match=f"expected one .subckt line, found {found}"):
        shifter.read_cell(netlist)


def test_a_deck_that_ngspice_refuses_fails(tmp_path):
    broken = tmp_path / "broken.spice"
    broken.write_text(".subckt chb_model_broken A X VDDL VDD VSS\nXN X A VSS no_such_cell\n.ends\n")
    with pytest.raises(ngspice.SimulationError):
        shifter.transient(shifter.read_cell(broken), corner(tmp_path, broken), 0.4, "cycle")


def independent(tmp_path, deck):
    """RESULT lines of one of the first sizing's decks, run as it ran then."""
    folder = tmp_path / "independent"
    folder.mkdir(exist_ok=True)
    shutil.copyfile(ngspice.spiceinit(), folder / ".spiceinit")
    shutil.copyfile(f"{CASES}/dcvs_first_sizing.spice", folder / "dut.spi")
    shutil.copyfile(f"{CASES}/independent_{deck}.sp", folder / f"{deck}.sp")
    (folder / "corner.inc").write_text(".lib cornerMOSlv.lib mos_tt\n.temp 25\n.param vdd = 1.2\n"
                                       ".param vddl = 0.4\n.param period = 1e-07\n")
    done = subprocess.run(["ngspice", "-b", f"{deck}.sp"], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, OMP_NUM_THREADS="1", PDK=ngspice.KIT))
    found = dict(line.split()[1:3] for line in done.stdout.splitlines() if line.startswith("RESULT "))
    return {name: float(value) for name, value in found.items()}


def test_the_bench_agrees_with_an_independent_deck(tmp_path):
    # The first sizing's decks measure the same cell with their own sources, steps and measures.
    netlist = f"{CASES}/dcvs_first_sizing.spice"
    header = tmp_path / "header.spice"
    header.write_text(f".lib {ngspice.kit_models() / 'cornerMOSlv.lib'} mos_tt\n.temp 25\n")
    typical = shifter.Corner(vdd=1.2, vddl=0.4, freq_hz=1e7, header=str(header), netlist=netlist,
                             folder=tmp_path / "run")
    cell = shifter.read_cell(netlist)
    timed = shifter.transient(cell, typical, 0.4, "cycle", timed=True)
    held = shifter.static(cell, typical)
    other = {**independent(tmp_path, "tran"), **independent(tmp_path, "static")}
    assert timed["tpd_lh"] * 1e9 == pytest.approx(other["tpd_lh"] * 1e9, abs=0.01)
    assert timed["tpd_hl"] * 1e9 == pytest.approx(other["tpd_hl"] * 1e9, abs=0.01)
    assert held["p_low"] * 1e12 == pytest.approx(other["static_low"] * 1e12, abs=1)
    assert held["p_high"] * 1e12 == pytest.approx(other["static_high"] * 1e12, abs=1)
    # The first sizing's README gave 4.38 and 13.95 ns for this cell, so the slow edge is the falling one.
    assert other["tpd_hl"] * 1e9 == pytest.approx(13.95, abs=0.01)


# A listed miss: the bench sums the supplies' power over its saved time points, 25 ps apart at
# 10 MHz, and an edge of 11 ps falls between them. The first version of the switch model had such
# edges and read 15 % low (135.6 fJ a cycle against 158.6 fJ); real cells' edges take a
# nanosecond or more.
@pytest.mark.xfail(strict=True, reason="the bench's time step does not resolve an 11 ps edge's current")
def test_energy_of_a_cell_with_picosecond_edges(tmp_path):
    netlist = CASES / "switch_fast.spice"
    cell = shifter.read_cell(netlist)
    figures = shifter.transient(cell, corner(tmp_path, netlist), 0.4, "cycle")
    static_w = 0.4 ** 2 / 2e9 + 1.2 ** 2 / 1e9
    expected_fj = (110e-15 * 1.2 ** 2 + static_w * 100e-9) * 1e15
    assert figures["e_cycle"] * 1e15 == pytest.approx(expected_fj, rel=0.01)


# Input thresholds

@pytest.mark.parametrize("vt, vh", [(0.2, 0.03), (0.25, 0.0)])
def test_thresholds_are_the_models_switching_levels(tmp_path, vt, vh):
    netlist = from_template(tmp_path, "schmitt.template", VT=vt, VH=vh)
    rise, fall = shifter.thresholds(shifter.read_cell(netlist), corner(tmp_path, netlist))
    assert rise == pytest.approx(vt + vh, abs=0.5e-3)
    assert fall == pytest.approx(vt - vh, abs=0.5e-3)


def test_the_bench_prints_thresholds_only_when_asked(tmp_path, monkeypatch, capsys):
    netlist = from_template(tmp_path, "schmitt.template", VT=0.2, VH=0.03)
    for key, value in (("SIGNOFF_VDD", "1.2"), ("SIGNOFF_VDDL", "0.4"), ("SIGNOFF_FREQ_HZ", "1e7"),
                       ("SIGNOFF_HEADER", str(CASES / "header.spice")), ("SIGNOFF_NETLIST", str(netlist)),
                       ("SIGNOFF_DIR", str(tmp_path / "run"))):
        monkeypatch.setenv(key, value)
    assert shifter.main(["--thresholds"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["vth_rise_mv"]) == pytest.approx(230, abs=0.5)
    assert float(printed["vth_fall_mv"]) == pytest.approx(170, abs=0.5)
    assert float(printed["hysteresis_mv"]) == pytest.approx(60, abs=1)
    assert shifter.main([]) == 0
    assert "hysteresis_mv" not in capsys.readouterr().out


def test_a_triangle_run_that_ngspice_stops_runs_again_with_finer_steps(tmp_path, monkeypatch):
    netlist = from_template(tmp_path, "schmitt.template", VT=0.2, VH=0.03)
    cell, bench = shifter.read_cell(netlist), corner(tmp_path, netlist)
    steps = []

    def run(text, folder, name, expect):
        steps.append(text)
        if len(steps) < 3:
            raise ngspice.SimulationError("thresholds.sp: ngspice exited with 1: doAnalyses: TRAN:  Timestep too small")
        return {"vth_rise": 0.23, "vth_fall": 0.17}
    monkeypatch.setattr(shifter.ngspice, "run", run)
    assert shifter.thresholds(cell, bench) == (0.23, 0.17)
    assert len(steps) == len(shifter.TRIANGLE_STEPS)


@pytest.mark.parametrize("message", ["doAnalyses: TRAN:  Timestep too small", "Error: no such vector"])
def test_a_triangle_run_that_fails_every_try_or_for_another_cause_fails(tmp_path, monkeypatch, message):
    netlist = from_template(tmp_path, "schmitt.template", VT=0.2, VH=0.03)
    cell, bench = shifter.read_cell(netlist), corner(tmp_path, netlist)
    calls = []

    def run(text, folder, name, expect):
        calls.append(text)
        raise ngspice.SimulationError(f"thresholds.sp: {message}")
    monkeypatch.setattr(shifter.ngspice, "run", run)
    with pytest.raises(ngspice.SimulationError, match=message.split(":")[0]):
        shifter.thresholds(cell, bench)
    assert len(calls) == (len(shifter.TRIANGLE_STEPS) if "Timestep" in message else 1)
