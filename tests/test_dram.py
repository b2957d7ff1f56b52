import numpy as np
import pytest

from escarp.dram import Training, cursors, decide, eye_after_tap, fit_tap, references, train, write_figures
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


# training on a burst
OFFSETS = 1e-12 * np.arange(-50, 51)


def burst(taps, levels=LEVELS):
    bumps = lambda t, launch: STEP * sum(weight * np.where(abs((t - launch - DELAY) / UI - k) < 1,
                                                           0.5 * (1 + np.cos(np.pi * ((t - launch - DELAY) / UI - k))), 0.0)
                                         for k, weight in taps.items())
    return BASELINE + sum(level * bumps(T, LAUNCH + n * UI) for n, level in enumerate(levels))


def test_training_finds_tap_instant_and_references_of_a_known_burst():
    found = train(T, DATA, LEVELS, LAUNCH + DELAY, UI, OFFSETS)
    # the pre-cursor and h2 make the eye a little lopsided, so its centre is not the peak
    assert found.offset == pytest.approx(0.0, abs=3e-12)
    assert found.h1 == pytest.approx(0.5 * STEP, rel=0.05)
    assert found.h0 == pytest.approx(STEP, rel=0.03)
    means = [BASELINE + STEP * (level + 1.5 * (TAPS[-1] + TAPS[1] + TAPS[2])) for level in range(4)]
    assert found.references == pytest.approx([(means[k] + means[k + 1]) / 2 for k in range(3)], abs=0.1 * STEP)
    assert found.eye > 0.5 * STEP
    samples = np.interp(LAUNCH + DELAY + found.offset + UI * np.arange(len(LEVELS)), T, DATA)
    assert decide(samples, 0.5, found.h0, found.h1, trained=found.references)[1:] == LEVELS[1:]


def test_training_keeps_the_sign_of_the_tap():
    found = train(T, burst({0: 1.0, 1: -0.3}), LEVELS, LAUNCH + DELAY, UI, OFFSETS)
    assert found.h1 == pytest.approx(-0.3 * STEP, rel=0.05)


@pytest.mark.parametrize("early", [12e-12, -12e-12])
def test_training_moves_the_instant_to_the_eye_centre(early):
    centred = train(T, DATA, LEVELS, LAUNCH + DELAY, UI, OFFSETS).offset
    found = train(T, DATA, LEVELS, LAUNCH + DELAY - early, UI, OFFSETS)
    assert found.offset - centred == pytest.approx(early, abs=1.5e-12)


def test_training_centres_between_the_half_height_edges():
    # one raised-cosine cursor: the tap takes out the tail of the symbol before, not the rise of the
    # next one, so the eye reaches further on the early side and its centre is early of the peak
    eyes = {}
    for offset in (-40e-12, 0.0, 40e-12):
        samples = np.interp(LAUNCH + DELAY + offset + UI * np.arange(len(LEVELS)), T, burst({0: 1.0}))
        eyes[offset] = eye_after_tap(samples, np.array(LEVELS), fit_tap(samples, np.array(LEVELS))[0])
    assert eyes[-40e-12] > 0.5 * eyes[0.0] > eyes[40e-12]
    assert train(T, burst({0: 1.0}), LEVELS, LAUNCH + DELAY, UI, OFFSETS).offset < -5e-12


@pytest.mark.parametrize("worst", [0, 1, 2])
def test_smallest_eye_is_taken_whichever_eye_it_is(worst):
    levels = np.array([0, 1, 2, 3, 0, 2, 1, 3, 3, 0])
    values = 0.1 * levels.astype(float)
    # close the chosen eye to 10 mV by lifting its lower level
    values[levels == worst] += 0.09
    assert eye_after_tap(values, levels, 0.0) == pytest.approx(0.01, abs=1e-9)


def test_fitted_tap_of_a_plain_linear_burst():
    levels = np.array(gray_levels(prbs7(254)))
    samples = 0.4 + 0.08 * levels + 0.02 * (np.concatenate([[1.5], levels[:-1]]) - 1.5)
    h1, means = fit_tap(samples, levels)
    assert h1 == pytest.approx(0.02, abs=1e-9)
    assert means == pytest.approx([0.4 + 0.08 * k for k in range(4)], abs=1e-9)


@pytest.mark.parametrize("levels, samples", [
    ([0, 1, 2, 1, 0, 1, 2, 0], [0.4] * 8),
    ([0, 1, 2, 3, 0, 1, 2, 3], [0.4] * 7),
    ([0, 1, 2, 3, 0, 1, 2, 3, 0], [0.4, 0.5, np.nan, 0.7, 0.4, 0.5, 0.6, 0.7, 0.4]),
    ([0, 1, 2, 3, 0, 1, 2, 4, 0], [0.4] * 9)])
def test_fit_of_a_garbled_burst_raises(levels, samples):
    with pytest.raises(ValueError):
        fit_tap(samples, levels)


@pytest.mark.parametrize("ui, offsets", [(0.0, OFFSETS), (UI, np.array([])), (UI, np.array([1e-6]))])
def test_training_with_unusable_settings_raises(ui, offsets):
    with pytest.raises(ValueError):
        train(T, DATA, LEVELS, LAUNCH + DELAY, ui, offsets)


# write-path figures
def test_write_figures_of_a_known_burst():
    found = train(T, DATA, LEVELS, LAUNCH + DELAY, UI, OFFSETS)
    origin = LAUNCH + DELAY + found.offset
    figures, instants = write_figures(T, DATA, LEVELS, origin, found, 16, 200, UI)
    assert figures["write_errors"] == 0 and figures["write_symbols"] == 200 and figures["write_latency"] == 0
    assert figures["write_eye_mv"] == pytest.approx(1e3 * found.eye, rel=0.2)
    assert figures["write_h1_mv"] == pytest.approx(30.0, rel=0.03)
    assert instants[0] == pytest.approx(origin + 16 * UI, abs=1e-15) and instants.size == 200


def test_write_figures_count_the_errors_of_a_wrong_tap():
    found = train(T, DATA, LEVELS, LAUNCH + DELAY, UI, OFFSETS)
    wrong = found._replace(h1=-found.h1)
    figures, _ = write_figures(T, DATA, LEVELS, LAUNCH + DELAY + found.offset, wrong, 16, 200, UI)
    assert figures["write_errors"] > 10 and figures["write_eye_mv"] < 0


def test_write_figures_need_enough_sent_symbols():
    found = Training(0.0, STEP, 0.5 * STEP, [0.4, 0.5, 0.6], STEP)
    with pytest.raises(ValueError):
        write_figures(T, DATA, LEVELS[:100], LAUNCH + DELAY, found, 16, 200, UI)
    with pytest.raises(ValueError):
        write_figures(T, DATA, LEVELS, LAUNCH + DELAY, found, 0, 200, UI)
