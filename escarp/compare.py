"""Symbol comparison of a received stream with the sent one."""

import numpy as np

SEARCH = 127


def _symbols(values, what):
    values = np.asarray(values)
    if values.ndim != 1 or values.size == 0:
        raise ValueError(f"{what} symbols are empty or not a list")
    if not np.issubdtype(values.dtype, np.integer):
        raise ValueError(f"{what} symbols are not whole numbers ({values.dtype})")
    return values


def align(sent, received, max_latency):
    """(latency, errors, compared), with received[i] compared to sent[i - latency].

    The latency is the shift in 0..max_latency with the fewest mismatches over the same first
    window of up to 127 received symbols for every shift, the smallest shift winning a tie; then
    every received symbol from the latency on that has a sent symbol is compared.
    """
    sent = _symbols(sent, "sent")
    received = _symbols(received, "received")
    if isinstance(max_latency, bool) or not isinstance(max_latency, (int, np.integer)) or max_latency < 0:
        raise ValueError(f"max_latency {max_latency!r} is not a whole number")
    window = min(SEARCH, sent.size, received.size - max_latency)
    if window < 1:
        raise ValueError(f"{received.size} received symbols leave nothing to compare at latency {max_latency}")
    mismatches = [np.count_nonzero(received[shift:shift + window] != sent[:window])
                  for shift in range(max_latency + 1)]
    latency = int(np.argmin(mismatches))
    compared = min(received.size - latency, sent.size)
    errors = int(np.count_nonzero(received[latency:latency + compared] != sent[:compared]))
    return latency, errors, int(compared)
