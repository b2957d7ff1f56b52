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
