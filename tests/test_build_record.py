import json

import pytest
import z3

from cellgen import build

CONFIG = {"width_sites": 25, "seed": 1, "rlimit": 500}


def record(tmp_path, **changes):
    fields = {"cell": "test_cell", "width_sites": 25, "seed": 1, "rlimit": 500, "routes": "free", "result": "sat",
              "rlimit_used": 200, "seconds": 1.0, "z3": z3.get_version_string(), **changes}
    path = tmp_path / "test_cell.json"
    path.write_text(json.dumps(fields))
    return path


def test_the_build_writes_a_record_that_reads_back(tmp_path):
    answer = type("Answer", (), {"result": "sat", "rlimit_used": 321})()
    path = tmp_path / "cells" / "test_cell.json"
    build.write_record("test_cell", CONFIG, answer, 2.5, path)
    assert build.read_record(path, CONFIG)["rlimit_used"] == 321


@pytest.mark.parametrize("used", [1, 500])
def test_rlimit_used_up_to_the_limit_stands(tmp_path, used):
    assert build.read_record(record(tmp_path, rlimit_used=used), CONFIG)["rlimit_used"] == used


@pytest.mark.parametrize("changes, message", [
    ({"width_sites": 26}, "width_sites is 26"),
    ({"width_sites": 24}, "width_sites is 24"),
    ({"seed": 2}, "seed is 2"),
    ({"rlimit": 501}, "rlimit is 501"),
    ({"result": "unknown"}, "result is 'unknown'"),
    ({"routes": "committed"}, "routes is 'committed'"),
    ({"z3": "nokit"}, "z3 is 'nokit'"),
    ({"rlimit_used": 501}, "rlimit_used 501"),
    ({"rlimit_used": 0}, "rlimit_used 0"),
    ({"rlimit_used": "200"}, "rlimit_used '200'"),
    ({"rlimit_used": True}, "rlimit_used True"),
])
def test_a_record_that_differs_from_the_generator_input_fails(tmp_path, changes, message):
    with pytest.raises(build.RecordError, match=message):
        build.read_record(record(tmp_path, **changes), CONFIG)


def test_a_missing_record_fails(tmp_path):
    with pytest.raises(build.RecordError, match="no build record"):
        build.read_record(tmp_path / "none.json", CONFIG)


@pytest.mark.parametrize("text", ['{"width_sites": 25,', "[25, 1, 500]"])
def test_a_garbled_record_fails(tmp_path, text):
    path = tmp_path / "test_cell.json"
    path.write_text(text)
    with pytest.raises(build.RecordError):
        build.read_record(path, CONFIG)


def test_a_generator_input_without_a_seed_line_reads_the_default_seed_of_one(tmp_path):
    unseeded = {key: value for key, value in CONFIG.items() if key != "seed"}
    answer = type("Answer", (), {"result": "sat", "rlimit_used": 200})()
    path = tmp_path / "cells" / "test_cell.json"
    build.write_record("test_cell", unseeded, answer, 1.0, path)
    assert build.read_record(path, unseeded)["seed"] == 1
    assert build.read_record(record(tmp_path, seed=1), unseeded)["seed"] == 1


def test_the_solve_time_keeps_its_milliseconds(tmp_path):
    answer = type("Answer", (), {"result": "sat", "rlimit_used": 200})()
    path = tmp_path / "cells" / "test_cell.json"
    build.write_record("test_cell", CONFIG, answer, 2.4567, path)
    assert build.read_record(path, CONFIG)["seconds"] == 2.457
