"""Write-path decisions as a DRAM receiver with a one-tap DFE makes them."""

import math
from typing import NamedTuple

import numpy as np

from escarp.waveform import sample


class Cursors(NamedTuple):
    time: float
    h0: float
    h1: float
    h_minus_1: float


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
