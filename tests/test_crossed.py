import pytest

from escarp import crossed, spice


def test_crossing_settings_follow_the_locked_header():
    lines = crossed.header("ff hot, low supply").strip().split("\n")
    assert "7nm_FF.pm" in lines[0]
    assert ".temp 105" in lines and ".temp 0" not in lines
    assert ".param vdd=0.665" in lines and ".param vddq=0.665" in lines and ".param vdd=0.735" not in lines
    assert ".param rfactor=0.8" in lines and len(lines) == 2 + 5


def test_passive_crossing_keeps_the_locked_models():
    lines = crossed.header("ss, fast passives").strip().split("\n")
    assert "7nm_SS.pm" in lines[0]
    assert ".param rfactor=0.8" in lines and ".param cfactor=0.8" in lines and ".param rfactor=1.2" not in lines
    assert ".temp 105" in lines and ".param vdd=0.665" in lines


def test_verdict_on_both_bounds():
    assert crossed.verdict(0.91, 0.90, None) == ""
    assert crossed.verdict(0.89, 0.90, None) == "miss"
    assert crossed.verdict(13.0, None, 12) == "miss"
    assert crossed.verdict(11.0, None, 12) == ""
    assert crossed.verdict(None, None, 12) == "no figure"


def test_table_marks_a_missing_run_and_a_miss(monkeypatch):
    monkeypatch.setattr(crossed, "BUDGETS", {"rx_bias": [("settle_time", 1e9, "ns", None, 20)]})
    results = {("rx_bias", corner): ({"settle_time": 5e-9}, "") for corner in crossed.CORNERS}
    results[("rx_bias", "ss cold")] = ({}, "ngspice exit 1")
    results[("rx_bias", "ff")] = ({"settle_time": 25e-9}, "")
    text, misses = crossed.table(results)
    assert sorted(misses) == ["rx_bias settle_time at ff: miss", "rx_bias settle_time at ss cold: no figure (ngspice exit 1)"]
    assert "25 (miss)" in text and "5\n" in text


def test_a_crossing_of_an_unknown_setting_fails():
    with pytest.raises(spice.SimulationError):
        spice.corner_header("tt", {"wirefactor": 2})


def write_training(folder, line):
    case = folder / "logic" / "training"
    case.mkdir(parents=True)
    (case / "run.log").write_text(f"case typical: parameters p.txt\n{line}\nslice 0: references 1 2 3 4\n")


def test_training_at_a_crossing_read_back_from_its_log(tmp_path):
    write_training(tmp_path, "training: done 1 failed 0 status e0, 10.8 us from the release of reset")
    (tmp_path / "model.log").write_text("exit 0\nmodel_eye_height_mv = 41.5\nmodel_lane_margin_mv = 12.25\n")
    figures, trained, error = crossed.retrain("ss cold", tmp_path)
    assert figures["model_eye_height_mv"] == 41.5 and figures["model_lane_margin_mv"] == 12.25
    assert trained.startswith("training: done 1 failed 0") and error == ""


def test_failed_training_and_a_failed_bench_are_failures(tmp_path):
    passed, failed, crashed = (tmp_path / name for name in ("passed", "failed", "crashed"))
    write_training(passed, "training: done 1 failed 0 status e0, 10.8 us")
    write_training(failed, "training: done 1 failed 1 status c4, 12.0 us")
    (passed / "model.log").write_text("exit 0\nmodel_eye_height_mv = 40\nmodel_lane_margin_mv = 12\n")
    (failed / "model.log").write_text("exit 1\nmodel_eye_height_mv = 9\nmodel: parameters in p; training on the model failed\n")
    crashed.mkdir()
    (crashed / "model.log").write_text("exit 1\nmodel: the strobe deck's clocks move by more than 3 ps over its last edges\n")
    results = {"ss cold": crossed.retrain("ss cold", passed), "ff hot, low supply": crossed.retrain("x", failed),
               "ss, fast passives": crossed.retrain("x", crashed)}
    lines, failures = crossed.training_table(results)
    assert len(failures) == 2
    assert any("ff hot, low supply" in failure and "status c4" in failure for failure in failures)
    assert any("ss, fast passives" in failure and "3 ps" in failure for failure in failures)
    text = "\n".join(lines)
    assert "     - 40" in text and "     - 9" in text and "no training line; the bench failed" in text


def test_a_missing_or_garbled_model_log_fails(tmp_path):
    assert crossed.retrain("ss cold", tmp_path)[2] == "no model bench log"
    (tmp_path / "model.log").write_text("model_eye_height_mv = 40\n")
    assert "no exit code" in crossed.retrain("ss cold", tmp_path)[2]


def test_model_bench_takes_a_crossing_of_its_own_corner():
    from escarp import model
    assert model.crossing_settings("ss", "ss cold") == {"temp": 0}
    assert model.crossing_settings("ss", None) is None
    with pytest.raises(SystemExit):
        model.crossing_settings("tt", "ss cold")
    with pytest.raises(SystemExit):
        model.crossing_settings("ss", "nokit cold")
