"""Write-path decisions as a DRAM receiver with a one-tap DFE makes them."""

import math
from typing import NamedTuple

import numpy as np

from escarp.compare import align
from escarp.eye import eye_height
from escarp.waveform import sample


class Cursors(NamedTuple):
    time: float
    h0: float
    h1: float
    h_minus_1: float


class Training(NamedTuple):
    offset: float
    h0: float
    h1: float
    references: list
    eye: float


def cursors(t, v, ui, launch, baseline):
    """Main cursor time and h0, h1, h-1 from the far-end response to a one-UI pulse of one level step.

    The main cursor is the greatest sample after the launch; h1 and h-1 are read one UI after and
    before it, each less the baseline.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if not (ui > 0 and math.isfinite(baseline)):
        raise ValueError(f"ui {ui!r} or baseline {baseline!r} is not usable")
    sample(t, v, [launch])
    after = np.nonzero(t >= launch)[0]
    peak = after[np.argmax(v[after])]
    if peak == t.size - 1:
        raise ValueError("the pulse response still rises at the end of the record")
    h0 = v[peak] - baseline
    if h0 <= 0:
        raise ValueError(f"no pulse above the baseline after {launch!r} s (h0 = {h0:.4g} V)")
    h1, h_minus_1 = sample(t, v, [t[peak] + ui, t[peak] - ui]) - baseline
    return Cursors(float(t[peak]), float(h0), float(h1), float(h_minus_1))


def references(samples, levels, h1):
    """Three per-eye references, each midway between the neighbouring levels' sample clusters once the
    first post-cursor of the sent previous symbol is taken out, as a PAM4 DRAM trains its references
    on a known pattern. samples[i] is the sample of levels[i]; the first sample has no previous one.
    """
    samples = np.asarray(samples, dtype=float)
    levels = np.asarray(levels)
    if samples.ndim != 1 or samples.shape != levels.shape or samples.size < 2 or not np.all(np.isfinite(samples)):
        raise ValueError("training samples and levels differ in shape, are too few or not finite")
    if not math.isfinite(h1) or not set(levels.tolist()) <= {0, 1, 2, 3}:
        raise ValueError(f"h1 {h1!r} is not finite or a level is not 0..3")
    corrected = samples[1:] - h1 * (levels[:-1] - 1.5)
    sent = levels[1:]
    found = []
    for rank in range(3):
        below, above = corrected[sent == rank], corrected[sent == rank + 1]
        if below.size == 0 or above.size == 0:
            raise ValueError(f"the training pattern has no symbol of level {rank if below.size == 0 else rank + 1}")
        found.append(0.5 * (below.max() + above.min()))
    return found


def decide(samples, centre, h0, h1, first_previous=None, trained=None):
    """Level index of each sample.

    Each sample is sliced at centre + h1 (P - 1.5) + h0 {-1, 0, +1}, P being the previous decision,
    or at trained[k] + h1 (P - 1.5) when three trained references are given; the first sample takes
    P = 1.5 unless first_previous gives its level.
    """
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size == 0 or not np.all(np.isfinite(samples)):
        raise ValueError("samples are empty or not finite")
    if not (math.isfinite(centre) and math.isfinite(h1) and h0 > 0 and math.isfinite(h0)):
        raise ValueError(f"centre {centre!r}, h0 {h0!r} or h1 {h1!r} is not usable")
    if trained is None:
        thresholds = [centre + h0 * step for step in (-1, 0, 1)]
    elif len(trained) == 3 and all(math.isfinite(value) for value in trained) and list(trained) == sorted(trained):
        thresholds = list(trained)
    else:
        raise ValueError(f"trained references {trained!r} are not three rising values")
    if first_previous is None:
        previous = 1.5
    elif first_previous in (0, 1, 2, 3) and not isinstance(first_previous, bool):
        previous = first_previous
    else:
        raise ValueError(f"first previous level {first_previous!r} is not 0..3")
    levels = []
    for value in samples:
        shift = h1 * (previous - 1.5)
        previous = sum(int(value > threshold + shift) for threshold in thresholds)
        levels.append(previous)
    return levels


def fit_tap(samples, levels):
    """Least-squares first post-cursor and the mean sample of each level, from samples[i] of levels[i];
    the first sample only gives the previous level of the second."""
    samples = np.asarray(samples, dtype=float)
    levels = np.asarray(levels)
    if samples.ndim != 1 or samples.shape != levels.shape or not np.all(np.isfinite(samples)):
        raise ValueError("training samples and levels differ in shape or are not finite")
    if not set(levels.tolist()) <= {0, 1, 2, 3}:
        raise ValueError("a training level is not 0..3")
    sent, previous = levels[1:], levels[:-1]
    if any(np.count_nonzero(sent == level) < 2 for level in range(4)) or np.ptp(previous) == 0:
        raise ValueError("the training pattern does not hold every level twice")
    columns = [(sent == level) * 1.0 for level in range(4)] + [previous - 1.5]
    solution, _, rank, _ = np.linalg.lstsq(np.array(columns).T, samples[1:], rcond=None)
    if rank < 5:
        raise ValueError("the training pattern cannot separate the tap from the levels")
    return float(solution[4]), [float(value) for value in solution[:4]]


def eye_after_tap(samples, levels, h1):
    """Smallest of the three eyes once h1 times the previous sent level is taken out."""
    samples = np.asarray(samples, dtype=float)
    levels = np.asarray(levels)
    corrected = samples[1:] - h1 * (levels[:-1] - 1.5)
    sent = levels[1:]
    return min(float(corrected[sent > rank].min() - corrected[sent <= rank].max()) for rank in range(3))


def train(t, v, levels, first, ui, offsets):
    """The DRAM bench receiver's training on a known burst, levels[i] being sent at first + i ui.

    At each sampling offset the first tap is fitted by least squares and the references are set
    midway between the levels. The receiver then samples at the centre of the run of offsets around
    the best one whose smallest eye is at least half the best, as a DRAM centres its phase between
    the edges of the eye rather than on its tallest point.
    """
    levels = np.asarray(levels)
    offsets = np.sort(np.asarray(offsets, dtype=float))
    if not (ui > 0 and math.isfinite(first)) or offsets.ndim != 1 or offsets.size == 0:
        raise ValueError(f"ui {ui!r}, first instant {first!r} or offsets are not usable")
    found = []
    for offset in offsets:
        samples = sample(t, v, first + offset + ui * np.arange(levels.size))
        h1, means = fit_tap(samples, levels)
        found.append((samples, h1, means, eye_after_tap(samples, levels, h1)))
    eyes = np.array([eye for *_, eye in found])
    best = int(np.argmax(eyes))
    low = high = best
    if eyes[best] > 0:
        while low > 0 and eyes[low - 1] >= 0.5 * eyes[best]:
            low -= 1
        while high < eyes.size - 1 and eyes[high + 1] >= 0.5 * eyes[best]:
            high += 1
    chosen = int(np.argmin(np.abs(offsets - 0.5 * (offsets[low] + offsets[high]))))
    samples, h1, means, eye = found[chosen]
    return Training(float(offsets[chosen]), (means[3] - means[0]) / 3, h1, references(samples, levels, h1), float(eye))


def write_figures(t, v, sent, origin, training, first, count, ui):
    """Figures of a PRBS run decided by the trained receiver, and the sampling instants.

    Symbol n of sent is sampled at origin + n ui, and symbols first to first + count - 1 are compared.
    The symbol before them is decided too, only to give the tap its previous level.
    """
    if first < 1 or count < 1 or len(sent) < first + count:
        raise ValueError(f"{len(sent)} sent symbols hold no {count} symbols from {first}")
    instants = origin + ui * np.arange(first - 1, first + count)
    samples = sample(t, v, instants)
    decided = decide(samples, training.references[1], training.h0, training.h1, trained=training.references)[1:]
    latency, errors, compared = align(sent[first:first + count + 8], decided, 4)
    levels = np.array(sent[first - 1:first + count])
    corrected = samples[1:] - training.h1 * (levels[:-1] - 1.5)
    eyes = [eye_height(corrected, levels[1:] > rank) for rank in range(3)]
    figures = {"write_eye_mv": 1e3 * min(eyes)}
    for rank in range(3):
        figures[f"write_reference{rank}_mv"] = 1e3 * training.references[rank]
    figures.update(write_errors=errors, write_symbols=compared, write_latency=latency,
                   write_h0_mv=1e3 * training.h0, write_h1_mv=1e3 * training.h1,
                   write_offset_ps=1e12 * training.offset)
    return figures, instants[1:]
