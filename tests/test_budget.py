import importlib.util
from pathlib import Path

import numpy as np
import pytest

PATH = Path(__file__).resolve().parent.parent / "model" / "budget.py"
SPEC = importlib.util.spec_from_file_location("budget", PATH)
budget = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(budget)

UI = 125e-12
TIME = np.arange(3000) * 1e-12


def triangle(centre, height, half_base):
    return height * np.clip(1 - np.abs(TIME - centre) / half_base, 0, None)


# pulse from a step
def test_pulse_from_single_pole_step():
    tau = 40e-12
    start = 200e-12
    step = np.where(TIME >= start, 1 - np.exp(-(TIME - start) / tau), 0.0)
    time, pulse = budget.pulse_from_step(TIME, step, start)
    assert time[0] == 0
    assert pulse[np.argmin(abs(time - UI))] == pytest.approx(1 - np.exp(-UI / tau), rel=1e-6)
    assert np.argmax(pulse) == round(UI / 1e-12)
    assert pulse[np.argmin(abs(time - 2 * UI))] == pytest.approx(np.exp(-UI / tau) - np.exp(-2 * UI / tau), rel=1e-6)
    _, falling = budget.pulse_from_step(TIME, -step, start)
    assert falling.min() == pytest.approx(-pulse.max())


@pytest.mark.parametrize("time, start", [
    (np.concatenate([TIME[:10], TIME[11:]]), 200e-12),
    (TIME, -5e-12),
    (TIME, 2.9e-9),
])
def test_pulse_from_bad_step_fails(time, start):
    with pytest.raises(budget.BudgetError):
        budget.pulse_from_step(time, np.ones_like(time), start)


# cursors and the PRBS7 eye
def test_cursors_of_a_triangle():
    pulse = triangle(500e-12, 1.0, UI) + triangle(625e-12, 0.4, UI)
    values, main = budget.cursors(TIME, pulse, 500e-12)
    assert values[main] == pytest.approx(1.0)
    assert values[main + 1] == pytest.approx(0.4)
    assert values[main - 1] == pytest.approx(0.0)
    assert main == 4


@pytest.mark.parametrize("values, main, first_tap, eye", [
    ([1.0], 0, True, 1.0),
    ([1.0, 0.5, 0.1], 0, True, 0.7),
    ([1.0, 0.5, -0.1], 0, True, 0.7),
    ([1.0, 0.5, 0.1], 0, False, -0.8),
    ([0.05, 1.0], 1, True, 0.85),
    ([0.05, 1.0, 0.3], 1, False, -0.05),
    ([2.0, 0.5, 0.1], 0, True, 1.7),
])
def test_prbs7_eye_known_answers(values, main, first_tap, eye):
    assert budget.prbs7_eye(values, main, first_tap) == pytest.approx(eye, abs=1e-12)


@pytest.mark.parametrize("values, main", [([], 0), ([1.0, 0.2], 2), ([1.0, np.nan], 0)])
def test_prbs7_eye_bad_cursors_fail(values, main):
    with pytest.raises(budget.BudgetError):
        budget.prbs7_eye(values, main)


def test_prbs7_pattern_covers_every_level():
    levels = budget.prbs7_levels()
    assert len(levels) == 127
    assert sorted(set(levels)) == [0, 1, 2, 3]


@pytest.mark.parametrize("centre", [300e-12, 420e-12])
def test_best_instant_of_a_triangle_is_its_peak(centre):
    # a tail one UI after the peak is taken out by the tap; one before it is not
    pulse = triangle(centre, 1.0, UI) + triangle(centre + UI, 0.3, UI)
    instant, eye = budget.best_instant(TIME, pulse)
    assert instant == pytest.approx(centre, abs=1.5e-12)
    assert eye == pytest.approx(1.0, abs=0.01)


def test_best_instant_between_unequal_instants():
    # a precursor at one UI before a flat top moves the best instant late, mirrored moves it early
    early = triangle(400e-12, 1.0, UI) + triangle(275e-12, 0.2, UI)
    instant, eye = budget.best_instant(TIME, early)
    assert instant == pytest.approx(400e-12, abs=1.5e-12)
    assert eye == pytest.approx(1 - 3 * 0.2, abs=0.01)


def test_eye_width_of_a_triangle():
    # at offset t the main cursor is 1 - |t|/UI and one neighbour |t|/UI: the eye closes at UI/4
    pulse = triangle(500e-12, 1.0, UI)
    assert budget.eye_width(TIME, pulse, 500e-12) == pytest.approx(0.5, abs=0.02)
    assert budget.eye_width(TIME, 0.5 * pulse, 500e-12) == pytest.approx(0.5, abs=0.02)


# crosstalk
def test_crosstalk_of_a_bipolar_aggressor():
    pulse = triangle(300e-12, 0.01, UI) - triangle(425e-12, 0.005, UI)
    assert budget.crosstalk(TIME, [pulse]) == pytest.approx(1.5 * 0.015, rel=1e-6)


def test_crosstalk_sums_aggressors_in_either_order():
    small = triangle(300e-12, 0.01, UI)
    large = triangle(300e-12, 0.02, UI)
    assert budget.crosstalk(TIME, [small, large]) == pytest.approx(1.5 * 0.03, rel=1e-6)
    assert budget.crosstalk(TIME, [large, small]) == pytest.approx(1.5 * 0.03, rel=1e-6)


def test_crosstalk_takes_the_worst_phase():
    narrow = triangle(300e-12, 0.01, UI / 4)
    assert budget.crosstalk(TIME, [narrow]) == pytest.approx(1.5 * 0.01, rel=1e-6)
    assert budget.crosstalk(TIME, [-narrow]) == pytest.approx(1.5 * 0.01, rel=1e-6)


def test_crosstalk_bad_input_fails():
    with pytest.raises(budget.BudgetError):
        budget.crosstalk(TIME, [])
    with pytest.raises(budget.BudgetError):
        budget.crosstalk(TIME, [np.ones(10)])


# power
def test_energy_per_bit():
    assert budget.energy_per_bit({"a": 8.0, "b": 8.0}) == pytest.approx(1e-12)
    with pytest.raises(budget.BudgetError):
        budget.energy_per_bit({})
    with pytest.raises(budget.BudgetError):
        budget.energy_per_bit({"a": -1.0})


def test_parse_power():
    assert budget.parse_power(["driver=2.5"]) == {"driver": 2.5}
    for item in ("driver", "driver=fast", "nokit=1"):
        with pytest.raises(budget.BudgetError):
            budget.parse_power([item])


# circuit ports
def test_subckt_ports(tmp_path):
    path = tmp_path / "block.sp"
    path.write_text("* block: test\n.subckt block a b\n+ c vdd vss W=2 $ comment\nR1 a b 1\n.ends\n")
    assert budget.subckt_ports(path) == ("block", ["a", "b", "c", "vdd", "vss"])
    assert budget.instance("one", path, {"a": "x", "b": "y", "c": "z", "vdd": "p", "vss": "0"}) == "Xone x y z p 0 block"
    with pytest.raises(budget.BudgetError):
        budget.instance("one", path, {"a": "x"})
    with pytest.raises(budget.BudgetError):
        budget.subckt_ports(tmp_path / "none.sp")
    path.write_text(".subckt one a\n.ends\n.subckt two b\n.ends\n")
    with pytest.raises(budget.BudgetError):
        budget.subckt_ports(path)


def test_summer_codes_are_static():
    net = budget.summer_nets("pp", "pn", "op", "on")
    assert [net(port) for port in ("inp", "t3", "ts", "r0", "w4", "d1", "d1b", "nbias")] == \
        ["pp", "lo", "lo", "lo", "lo", "lo", "hi", "nbias"]
    assert net("unknown") is None
