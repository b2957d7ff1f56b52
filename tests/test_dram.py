import numpy as np
import pytest

from escarp.dram import cursors, decide, references
from escarp.pattern import gray_levels, prbs7

UI = 125e-12
STEP = 0.06
BASELINE = 0.35
DELAY = 300e-12
# cursor weights at -1, 0, +1 and +2 UI: one-tap DFE territory, the first post-cursor half the main
TAPS = {-1: 0.02, 0: 1.0, 1: 0.5, 2: 0.05}
T = np.arange(0, 40e-9, 1e-12)


def pulse(t, launch):
    """Far-end response to a one-UI step launched at launch: raised-cosine bumps at the taps."""
    x = (t - launch - DELAY) / UI
    return STEP * sum(weight * np.where(abs(x - k) < 1, 0.5 * (1 + np.cos(np.pi * (x - k))), 0.0)
                      for k, weight in TAPS.items())


LAUNCH = 1e-9
LEVELS = gray_levels(prbs7(2 * 254))
DATA = BASELINE + sum(level * pulse(T, LAUNCH + n * UI) for n, level in enumerate(LEVELS))
CENTRE = BASELINE + 1.5 * STEP * sum(TAPS.values())


# cursors
def test_cursors_of_a_known_pulse():
    found = cursors(T, BASELINE + pulse(T, LAUNCH), UI, LAUNCH, BASELINE)
    assert found.time == pytest.approx(LAUNCH + DELAY, abs=1e-15)
    assert found.h0 == pytest.approx(STEP, rel=1e-6)
    assert found.h1 == pytest.approx(0.5 * STEP, rel=1e-6)
    assert found.h_minus_1 == pytest.approx(0.02 * STEP, rel=1e-6)


@pytest.mark.parametrize("v, launch", [
    (BASELINE - pulse(T, LAUNCH), LAUNCH), (np.full(T.size, BASELINE), LAUNCH),
    (BASELINE + pulse(T, LAUNCH), 41e-9), (BASELINE + pulse(T, 39.75e-9), 39.75e-9)])
def test_cursors_garbled_pulse_raises(v, launch):
    with pytest.raises(ValueError):
        cursors(T, v, UI, launch, BASELINE)


# decide
def test_dfe_decides_heavy_isi_without_error():
    found = cursors(T, BASELINE + pulse(T, LAUNCH), UI, LAUNCH, BASELINE)
    samples = np.interp(found.time + UI * np.arange(len(LEVELS)), T, DATA)
    assert decide(samples, CENTRE, found.h0, found.h1, first_previous=0) == LEVELS
    plain = decide(samples, CENTRE, found.h0, 0.0, first_previous=0)
    assert sum(a != b for a, b in zip(plain, LEVELS)) > 10
    inverted = decide(samples, CENTRE, found.h0, -found.h1, first_previous=0)
    assert sum(a != b for a, b in zip(inverted, LEVELS)) > 10


def test_first_previous_moves_the_first_thresholds():
    # level 2 after level 0, then level 3 after level 2: centre 0.5, h0 0.1, h1 0.04
    samples = [0.5 + 0.05 - 0.06, 0.5 + 0.15 + 0.02]
    assert decide(samples, 0.5, 0.1, 0.04, first_previous=0) == [2, 3]
    assert decide(samples, 0.5, 0.1, 0.04) == [1, 3]


@pytest.mark.parametrize("samples, h0, first", [
    ([], 0.1, None), ([0.5, np.nan], 0.1, None), ([0.5], 0.0, None), ([0.5], -0.1, None),
    ([0.5], 0.1, 4), ([0.5], 0.1, 1.5), ([0.5], 0.1, True)])
def test_decide_garbled_raises(samples, h0, first):
    with pytest.raises(ValueError):
        decide(samples, 0.5, h0, 0.04, first)


def compressed_samples(levels, h1, spacing=(0.080, 0.076, 0.072), start=0.40):
    """Sampled values of a burst whose level steps shrink going up, with a first post-cursor."""
    means = np.cumsum([start, *spacing])
    levels = np.asarray(levels)
    previous = np.concatenate([[1.5], levels[:-1]])
    return means[levels] + h1 * (previous - 1.5), means


def test_references_sit_between_compressed_levels():
    levels = gray_levels(prbs7(254))
    samples, means = compressed_samples(levels, 0.015)
    found = references(samples, levels, 0.015)
    assert found == pytest.approx([(means[k] + means[k + 1]) / 2 for k in range(3)], abs=1e-9)


def test_trained_references_remove_the_errors_of_a_fixed_spacing():
    levels = gray_levels(prbs7(254))
    samples, means = compressed_samples(levels, 0.015, spacing=(0.090, 0.050, 0.030))
    trained = references(samples, levels, 0.015)
    centre = (means[0] + means[3]) / 2
    fixed = decide(samples, centre, 0.06, 0.015)
    assert sum(a != b for a, b in zip(fixed[1:], levels[1:])) > 0
    assert decide(samples, centre, 0.06, 0.015, trained=trained)[1:] == list(levels[1:])


def test_references_need_every_level_and_matching_inputs():
    with pytest.raises(ValueError):
        references([0.4, 0.5, 0.6], [0, 1, 1], 0.01)
    with pytest.raises(ValueError):
        references([0.4, 0.5], [0, 1, 2], 0.01)
    with pytest.raises(ValueError):
        references([0.4, float("nan"), 0.6, 0.7, 0.8], [0, 1, 2, 3, 0], 0.01)
    with pytest.raises(ValueError):
        decide([0.5], 0.5, 0.06, 0.01, trained=[0.6, 0.5, 0.7])
