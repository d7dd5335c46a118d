import math
import shutil
from pathlib import Path

import pytest

from benches import sizing

CASES = "tests/cases/sizing"


def rows_of(name="limits.toml"):
    return sizing.points_and_rows(sizing.read_limits(f"{CASES}/{name}"), "test_cell")


def figures(tpd=10.0, static=500.0, cap=1.0):
    return {"tpd_ns": tpd, "static_power_pw": static, "cap_a_ff": cap}


def results_for(size, typ, slow, slow_vdd_max):
    return {(size, "typ"): typ, (size, "slow"): slow, (size, "slow@vdd=1.32"): slow_vdd_max}


def verdict(typ, slow, slow_vdd_max=None):
    _, rows = rows_of()
    results = results_for("s", typ, slow, slow_vdd_max or figures())
    return sizing.summarise(["s"], rows, results)[0]


def test_points_follow_the_rows_and_their_vdd():
    points, rows = rows_of()
    assert [p.name for p in points] == ["typ", "slow", "slow@vdd=1.32"]
    assert points[2].vdd == 1.32 and points[2].vddl == 0.36 and points[2].temp == 125
    assert [row.name for row in rows] == ["test_cell_delay", "test_cell_delay_vdd_max", "test_cell_static",
                                          "test_cell_cap", "test_cell_delay_goal"]
    assert rows[4].stretch and not rows[0].stretch


def test_a_size_within_every_row_meets_them():
    result = verdict(figures(tpd=4.0), figures(tpd=25.0))
    assert result.missed == [] and result.goals_missed == []


@pytest.mark.parametrize("row, typ, slow", [
    ("test_cell_delay", figures(tpd=4.0), figures(tpd=25.001)),
    ("test_cell_static", figures(tpd=4.0, static=1000.01), figures()),
    ("test_cell_cap", figures(tpd=4.0), figures(cap=0.499)),
])
def test_just_past_a_limit_misses_that_row_alone(row, typ, slow):
    assert verdict(typ, slow).missed == [row]


def test_just_past_a_goal_misses_the_goal_and_no_row():
    result = verdict(figures(tpd=5.001), figures())
    assert result.missed == [] and result.goals_missed == ["test_cell_delay_goal"]


def test_the_vdd_point_is_judged_by_its_own_row():
    result = verdict(figures(tpd=4.0), figures(), figures(tpd=25.01))
    assert result.missed == ["test_cell_delay_vdd_max"]


@pytest.mark.parametrize("typ, slow, worst", [(7.0, 9.0, (9.0, "slow")), (9.0, 7.0, (9.0, "typ"))])
def test_the_worst_of_a_max_row_is_the_greatest_in_either_order(typ, slow, worst):
    assert verdict(figures(tpd=typ), figures(tpd=slow)).worst["test_cell_delay"] == worst


@pytest.mark.parametrize("typ, slow, worst", [(0.7, 0.9, (0.7, "typ")), (0.9, 0.7, (0.7, "slow"))])
def test_the_worst_of_a_min_row_is_the_least_in_either_order(typ, slow, worst):
    assert verdict(figures(cap=typ), figures(cap=slow)).worst["test_cell_cap"] == worst


def test_a_point_that_does_not_convert_misses_its_rows():
    result = verdict(figures(), "miss: does not convert at the corner")
    assert result.missed == ["test_cell_delay", "test_cell_cap"]
    value, point = result.worst["test_cell_delay"]
    assert math.isnan(value) and point == "slow"


def test_a_missing_run_fails():
    _, rows = rows_of()
    results = results_for("s", figures(), figures(), figures())
    del results["s", "slow"]
    with pytest.raises(sizing.SizingError, match="s: no run at slow"):
        sizing.summarise(["s"], rows, results)


@pytest.mark.parametrize("garbled", [
    "error: ngspice exited with 1",
    {"tpd_ns": "12 ns", "static_power_pw": 500.0, "cap_a_ff": 1.0},
    {"static_power_pw": 500.0, "cap_a_ff": 1.0},
    figures(tpd=math.nan),
    None,
])
def test_a_failed_or_garbled_run_fails(garbled):
    with pytest.raises(sizing.SizingError):
        verdict(figures(), garbled)


@pytest.mark.parametrize("name, message", [
    ("limits_at_temp.toml", "can move VDD only"),
    ("limits_garbled.toml", "limits_garbled.toml"),
    ("limits_no_vddl.toml", "corner typ: cannot read 'vddl'"),
    ("missing.toml", "No such file"),
])
def test_a_specification_that_cannot_serve_fails(name, message):
    with pytest.raises(sizing.SizingError, match=message):
        rows_of(name)


def test_a_cell_without_rows_fails():
    with pytest.raises(sizing.SizingError, match="no row for nokit_cell"):
        sizing.points_and_rows(sizing.read_limits(f"{CASES}/limits.toml"), "nokit_cell")


@pytest.mark.parametrize("text", ["MN1", "MN1=", "MN1=3.6q", "MN1=3.6u/0.3u:two"])
def test_a_garbled_size_fails(text):
    with pytest.raises(sizing.SizingError):
        sizing.parse_overrides(text)


def test_sizes_read_with_length_and_fingers():
    assert sizing.parse_overrides("MN1=3.6u/300n MN2=4.5u:5 MP1=/1u") == {
        "MN1": (3600, 300, None), "MN2": (4500, None, 5), "MP1": (None, 1000, None)}


def test_the_folded_netlist_has_the_generators_fingers():
    text = sizing.folded("chb_lsup_dcvs_1", sizing.parse_overrides("MN1=1.8u/300n"), {"N": 2.5})
    lines = {line.split()[0]: line for line in text.splitlines() if line.startswith("X")}
    assert "w=900n l=300n m=2" in lines["XMN1"]
    assert "CWN N VSS 2.5f" in text.splitlines()


def test_wiring_on_a_net_that_the_cell_lacks_fails():
    with pytest.raises(sizing.SizingError, match="wiring on NOPE"):
        sizing.folded("chb_lsup_dcvs_1", {}, {"NOPE": 1.0})


def test_a_size_for_a_device_that_the_cell_lacks_fails():
    with pytest.raises(sizing.SizingError, match="no device MX9"):
        sizing.folded("chb_lsup_dcvs_1", sizing.parse_overrides("MX9=1u"), {})


def test_wiring_adds_every_capacitor_on_a_signal_net():
    text = "\n".join([".subckt cell A X VDD VSS", "X0 X A VSS VSS sg13_lv_nmos w=1u l=0.13u",
                      "Cw0 A VSS 1e-15", "Cw1 A x 0.5e-15", "Cw2 VDD VSS 3e-15", ".ends"])
    assert sizing.wiring_of(text) == pytest.approx({"A": 1.5, "X": 0.5}, abs=1e-9)


@pytest.mark.parametrize("line", ["Cw0 A VSS", "Cw0 A VSS 1fF"])
def test_a_garbled_capacitor_fails(line):
    with pytest.raises(sizing.SizingError, match="capacitor line"):
        sizing.wiring_of(line)


# Rows to fold into, from the generator input or, before the cell is drawn, from the sizing file

def placement_root(tmp_path, generator_input=None, sizing_file=""):
    folder = tmp_path / "cells" / "test_cell"
    (folder / "sizing").mkdir(parents=True)
    if generator_input is not None:
        (folder / "test_cell.toml").write_text(generator_input)
    (folder / "sizing" / "sizing.toml").write_text(sizing_file)
    return tmp_path


def test_the_generator_inputs_rows_come_first(tmp_path):
    root = placement_root(tmp_path, '[rows]\nlower = ["MN"]\n', '[placement.rows]\nlower = ["MX"]\n')
    assert sizing.placement("test_cell", root)["rows"] == {"lower": ["MN"]}


def test_a_cell_not_yet_drawn_takes_the_sizing_files_rows(tmp_path):
    root = placement_root(tmp_path, None, '[placement]\nrows = {lower = ["MX"]}\nfingers = {MX = 2}\n')
    config = sizing.placement("test_cell", root)
    assert config["rows"] == {"lower": ["MX"]} and config["fingers"] == {"MX": 2}


def test_no_rows_anywhere_fails(tmp_path):
    root = placement_root(tmp_path, None, 'limits = "x"\n')
    with pytest.raises(sizing.SizingError, match="no rows"):
        sizing.placement("test_cell", root)


# The modes of the command line, on a six-device model shifter in a root of its own

MODEL_ROOT = Path(__file__).resolve().parent / "cases" / "sizing" / "model_root"
MODEL = "chb_model_shift"


@pytest.fixture
def model_root(monkeypatch, tmp_path):
    monkeypatch.setattr(sizing, "ROOT", MODEL_ROOT)
    monkeypatch.setenv("JOBS", "2")
    monkeypatch.setenv("OUT", str(tmp_path / "runs"))
    return MODEL_ROOT


def copied_root(monkeypatch, tmp_path):
    root = tmp_path / "root"
    shutil.copytree(MODEL_ROOT, root)
    monkeypatch.setattr(sizing, "ROOT", root)
    return root


def test_the_sweep_mode_judges_the_model_cell(capsys, model_root):
    assert sizing.main([MODEL, "sweep"]) == 0
    out = capsys.readouterr().out
    assert "chosen: meets every row" in out
    assert "chb_model_shift_delay" in out


def test_the_power_up_mode_runs_at_the_five_mos_corners(capsys, model_root):
    assert sizing.main([MODEL, "power_up"]) == 0
    lines = [line for line in capsys.readouterr().out.splitlines() if ": X = " in line]
    assert [line.split(":")[0] for line in lines] == list(sizing.POWER_UP_PROCESSES)


def test_the_extracted_mode_sets_the_drawn_cell_beside_its_schematic(capsys, model_root, monkeypatch, tmp_path):
    # The extracted netlist goes where make puts it, in the root's build folder, which git ignores.
    root = copied_root(monkeypatch, tmp_path)
    (root / "build" / "extracted").mkdir(parents=True)
    shutil.copyfile(MODEL_ROOT.parent / f"{MODEL}_extracted.spice", root / "build" / "extracted" / f"{MODEL}.spice")
    assert sizing.main([MODEL, "extracted"]) == 0
    out = capsys.readouterr().out
    assert "wiring on NB: 1.00 fF in the sizing file, 2.00 fF extracted" in out
    assert "wiring on AN: 0.00 fF in the sizing file, 1.00 fF extracted" in out
    assert "tpd_ns: extracted / schematic = " in out


def test_a_sweep_with_a_failed_run_returns_an_error_status(capsys, model_root, monkeypatch, tmp_path):
    # The kit's model library has no section for the corner's process, so ngspice fails the run.
    root = copied_root(monkeypatch, tmp_path)
    limits = root / "limits.toml"
    limits.write_text(limits.read_text().replace('process = "tt"', 'process = "nokit"'))
    assert sizing.main([MODEL, "sweep"]) == 1
    captured = capsys.readouterr()
    assert "run failed: chosen at typ: error:" in captured.out
    assert "sizing: 1 of 1 sizes have a failed run" in captured.err


def test_a_sizing_file_without_its_wiring_fails_with_a_message(capsys, model_root, monkeypatch, tmp_path):
    root = copied_root(monkeypatch, tmp_path)
    path = root / "cells" / MODEL / "sizing" / "sizing.toml"
    path.write_text(path.read_text().replace("[wiring_ff]\nNB = 1.0\n", ""))
    assert sizing.main([MODEL, "sweep"]) == 1
    assert capsys.readouterr().err == f"sizing: {path}: no wiring_ff\n"
