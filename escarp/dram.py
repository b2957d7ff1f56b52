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


def decide(samples, centre, h0, h1, first_previous=None):
    """Level index of each sample.

    Each sample is sliced at centre + h1 (P - 1.5) + h0 {-1, 0, +1}, P being the previous decision;
    the first sample takes P = 1.5 unless first_previous gives its level.
    """
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size == 0 or not np.all(np.isfinite(samples)):
        raise ValueError("samples are empty or not finite")
    if not (math.isfinite(centre) and math.isfinite(h1) and h0 > 0 and math.isfinite(h0)):
        raise ValueError(f"centre {centre!r}, h0 {h0!r} or h1 {h1!r} is not usable")
    if first_previous is None:
        previous = 1.5
    elif first_previous in (0, 1, 2, 3) and not isinstance(first_previous, bool):
        previous = first_previous
    else:
        raise ValueError(f"first previous level {first_previous!r} is not 0..3")
    levels = []
    for value in samples:
        middle = centre + h1 * (previous - 1.5)
        previous = sum(int(value > middle + h0 * step) for step in (-1, 0, 1))
        levels.append(previous)
    return levels
