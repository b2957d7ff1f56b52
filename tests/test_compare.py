import numpy as np
import pytest

from escarp.compare import align
from escarp.pattern import gray_levels, prbs7

SENT = gray_levels(prbs7(2 * 300))


def delayed(latency, errors=()):
    received = [3 - level for level in SENT[:latency]] + list(SENT)
    for index in errors:
        received[index] = (received[index] + 1) % 4
    return received


@pytest.mark.parametrize("latency", [0, 5, 20])
def test_latency_at_either_end_of_the_search(latency):
    assert align(SENT, delayed(latency), 20) == (latency, 0, len(SENT))


def test_latency_found_with_injected_errors():
    errors = [7, 8, 30, 100, 290]
    latency, count, compared = align(SENT, delayed(7, errors)[:280], 12)
    assert latency == 7
    assert count == 4
    assert compared == 280 - 7


def test_every_symbol_after_the_window_is_counted():
    latency, count, compared = align(SENT, delayed(3, [250, 251, 299]), 10)
    assert (latency, count, compared) == (3, 3, 300)


def test_period_tie_takes_the_smaller_latency():
    assert align(SENT, delayed(4), 140)[0] == 4


def test_bubble_counts_as_error():
    received = delayed(2)
    received[50] = -1
    assert align(SENT, received, 4) == (2, 1, 300)


@pytest.mark.parametrize("sent, received, latency", [
    ([], [0, 1], 0), ([0, 1], [], 0), ([0, 1], [0, 1], 2), ([0, 1], [0, 1], -1),
    ([0.0, 1.0], [0, 1], 0), ([0, 1], [0, None], 0), ([0, 1], [0, 1], 1.0)])
def test_nothing_to_compare_or_garbled_raises(sent, received, latency):
    with pytest.raises(ValueError):
        align(sent, received, latency)


def test_numpy_symbols():
    assert align(np.array(SENT), np.array(delayed(1)), 3) == (1, 0, 300)
