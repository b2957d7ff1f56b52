import numpy as np
import pytest

from escarp.eye import eye_height, eye_height_width
from escarp.pattern import gray_levels, prbs7

UI = 125e-12
VALUES = np.array([-0.3, -0.1, 0.1, 0.3])


def pam4_waveform(levels):
    """Straight lines from each symbol's value at its centre to the mean of neighbours at the boundary."""
    values = VALUES[np.array(levels)]
    centres = UI * np.arange(len(values))
    t = np.sort(np.concatenate([centres, centres[:-1] + UI / 2]))
    v = np.empty(t.size)
    v[0::2] = values
    v[1::2] = (values[:-1] + values[1:]) / 2
    return t, v


LEVELS = gray_levels(prbs7(2 * 131))
T, V = pam4_waveform(LEVELS)
INSIDE = np.arange(1, len(LEVELS) - 1)
INSTANTS = UI * INSIDE
CLASS = {rank: np.array(LEVELS)[INSIDE] > rank for rank in range(3)}


# eye_height
@pytest.mark.parametrize("values, above", [
    ([0.30, 0.12, -0.05, -0.20], [True, True, False, False]),
    ([-0.20, -0.05, 0.12, 0.30], [False, False, True, True]),
    ([0.12, -0.05, 0.30, -0.20], [True, False, True, False]),
])
def test_eye_height_least_above_less_greatest_below(values, above):
    assert eye_height(values, above) == pytest.approx(0.17)


def test_closed_eye_is_negative():
    assert eye_height([0.10, 0.05, 0.08, 0.20], [True, True, False, True]) == pytest.approx(-0.03)


@pytest.mark.parametrize("values, above", [
    ([0.1, 0.2], [True, True]), ([0.1, 0.2], [False, False]), ([0.1, 0.2], [True]),
    ([0.1, np.nan], [True, False]), ([0.1, 0.2], [1, 0]), ([], [])])
def test_eye_height_garbled_raises(values, above):
    with pytest.raises(ValueError):
        eye_height(values, above)


# eye_height_width
@pytest.mark.parametrize("rank", [0, 1, 2])
def test_pam4_eye_height_and_width(rank):
    height, width = eye_height_width(T, V, INSTANTS, CLASS[rank], UI, UI / 30)
    assert height == pytest.approx(0.2)
    assert width == pytest.approx(0.5)


@pytest.mark.parametrize("shift", [0.2, -0.2])
def test_eye_sampled_off_centre(shift):
    height, width = eye_height_width(T, V, INSTANTS + shift * UI, CLASS[1], UI, UI / 64)
    assert height == pytest.approx(0.2 - 0.8 * 0.2)
    assert width == pytest.approx(0.5)


@pytest.mark.parametrize("shift", [0.25, -0.25])
def test_eye_open_to_the_end_of_the_search(shift):
    above = CLASS[1]
    values = np.where(above, 0.1, -0.1)
    t = np.sort(np.concatenate([INSTANTS, INSTANTS[:-1] + UI / 2]))
    v = np.empty(t.size)
    v[0::2] = values
    v[1::2] = (values[:-1] + values[1:]) / 2
    height, width = eye_height_width(t, v, INSTANTS[1:-1] + shift * UI, above[1:-1], UI, UI / 20)
    assert height == pytest.approx(0.1)
    assert width == pytest.approx(0.75)


def test_eye_closed_at_the_instant_has_no_width():
    height, width = eye_height_width(T, V, INSTANTS + 0.4 * UI, CLASS[1], UI, UI / 64)
    assert height == pytest.approx(0.2 - 0.8 * 0.4)
    assert width == 0.0


@pytest.mark.parametrize("ui, step", [(UI, 0.0), (UI, UI), (0.0, UI / 10), (UI, -UI / 10)])
def test_bad_search_raises(ui, step):
    with pytest.raises(ValueError):
        eye_height_width(T, V, INSTANTS, CLASS[1], ui, step)


def test_search_outside_the_record_raises():
    with pytest.raises(ValueError):
        eye_height_width(T, V, UI * np.arange(len(LEVELS)), np.array(LEVELS) > 1, UI, UI / 10)
