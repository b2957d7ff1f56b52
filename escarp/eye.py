"""Eye height and width of one slicer from sampled symbols."""

import numpy as np

from escarp.waveform import sample


def eye_height(values, above):
    """Least value of the symbols above the threshold minus the greatest of those below."""
    values = np.asarray(values, dtype=float)
    above = np.asarray(above)
    if values.ndim != 1 or above.shape != values.shape:
        raise ValueError(f"values and classes differ in shape: {values.shape}, {above.shape}")
    if above.dtype != bool:
        raise ValueError(f"classes are not booleans ({above.dtype})")
    if not np.all(np.isfinite(values)):
        raise ValueError("a sampled value is not finite")
    if above.all() or not above.any():
        raise ValueError("one class of symbols is empty")
    return float(values[above].min() - values[~above].max())


def _edge(offsets, heights):
    """Offset at which the height, positive at offsets[0], first falls to zero or below."""
    for index in range(1, len(offsets)):
        if heights[index] <= 0:
            fraction = heights[index - 1] / (heights[index - 1] - heights[index])
            return offsets[index - 1] + fraction * (offsets[index] - offsets[index - 1])
    return offsets[-1]


def eye_height_width(t, v, instants, above, ui, step):
    """(height at the instants, width in UI of the open run of offsets around them).

    Offsets are searched over +-ui/2 in step increments; an eye still open at the end of the
    search is counted to ui/2 on that side.
    """
    if not (ui > 0 and 0 < step <= ui / 2):
        raise ValueError(f"step {step!r} does not divide half of ui {ui!r}")
    instants = np.asarray(instants, dtype=float)
    count = int(np.floor(ui / 2 / step + 1e-9))
    right = np.append(step * np.arange(count + 1), ui / 2)
    right = right[np.concatenate([[True], np.diff(right) > step * 1e-6])]
    heights = {}
    for offset in np.concatenate([right, -right]):
        heights[offset] = eye_height(sample(t, v, instants + offset), above)
    height = heights[0.0]
    if height <= 0:
        return height, 0.0
    late = _edge(right, [heights[offset] for offset in right])
    early = _edge(-right, [heights[-offset] for offset in right])
    return height, float((late - early) / ui)
