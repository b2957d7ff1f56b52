import pytest

from escarp.pattern import (gray_levels, level_bits, levels_from_thermometer, prbs7, prbs11,
                            segment_streams, thermometer)


def runs(bits):
    """Run lengths of a periodic sequence, starting at a change."""
    start = next(i for i in range(len(bits)) if bits[i] != bits[i - 1])
    rotated = bits[start:] + bits[:start]
    lengths, count = [], 1
    for before, after in zip(rotated, rotated[1:]):
        if after == before:
            count += 1
        else:
            lengths.append((before, count))
            count = 1
    lengths.append((rotated[-1], count))
    return lengths


# prbs7
def test_prbs7_first_bits_follow_the_recurrence():
    bits = prbs7(200)
    assert bits[:8] == [0, 0, 0, 0, 0, 0, 1, 0]
    history = [1] * 7 + bits
    for n in range(7, len(history)):
        assert history[n] == history[n - 7] ^ history[n - 6]


def test_prbs7_period_and_windows():
    bits = prbs7(254)
    assert bits[:127] == bits[127:]
    windows = {tuple((bits + bits)[i:i + 7]) for i in range(127)}
    assert len(windows) == 127 and (0,) * 7 not in windows
    assert sum(bits[:127]) == 64


def test_prbs7_run_lengths():
    lengths = runs(prbs7(127))
    assert len(lengths) == 64
    assert max(n for bit, n in lengths if bit == 1) == 7
    assert max(n for bit, n in lengths if bit == 0) == 6
    assert sum(1 for bit, n in lengths if n == 1) == 32


def test_prbs7_seed_is_a_rotation():
    reference = prbs7(254)
    other = prbs7(127, seed=0x15)
    assert other != reference[:127]
    assert any(other == reference[k:k + 127] for k in range(127))


@pytest.mark.parametrize("seed", [0, 128, -1, 1.0])
def test_prbs7_bad_seed_raises(seed):
    with pytest.raises(ValueError):
        prbs7(10, seed=seed)



# prbs11
def test_prbs11_first_bits_follow_the_recurrence():
    bits = prbs11(300)
    assert bits[:12] == [0] * 9 + [1, 1, 0]
    history = [1] * 11 + bits
    for n in range(11, len(history)):
        assert history[n] == history[n - 11] ^ history[n - 9]


def test_prbs11_period_and_weight():
    bits = prbs11(2 * 2047)
    assert bits[:2047] == bits[2047:]
    assert sum(bits[:2047]) == 1024
    assert max(n for bit, n in runs(bits[:2047]) if bit == 1) == 11
    # not periodic at 127, so it is no rotation of a PRBS7
    assert bits[:127] != bits[127:254]


def test_prbs11_is_no_shift_of_the_prbs7():
    victim = prbs7(2 * 127)
    aggressor = prbs11(256, seed=0x35)
    agreements = [sum(a == v for a, v in zip(aggressor[:254], victim[k:] + victim[:k])) for k in range(127)]
    assert max(agreements) < 0.7 * 254


@pytest.mark.parametrize("seed", [0, 2048, -1, 1.0, True])
def test_prbs11_bad_seed_raises(seed):
    with pytest.raises(ValueError):
        prbs11(10, seed=seed)


def test_prbs7_bad_count_raises():
    with pytest.raises(ValueError):
        prbs7(-1)


# Gray symbols
def test_gray_table():
    assert gray_levels([0, 0, 0, 1, 1, 1, 1, 0]) == [0, 1, 2, 3]
    assert level_bits([3, 2, 1, 0]) == [1, 0, 1, 1, 0, 1, 0, 0]


def test_gray_round_trip_over_prbs7():
    bits = prbs7(254)
    levels = gray_levels(bits)
    assert len(levels) == 127 and set(levels) == {0, 1, 2, 3}
    assert level_bits(levels) == bits


@pytest.mark.parametrize("bits", [[0, 1, 1], [0, 2], [0, "1"], [0, None]])
def test_gray_bad_bits_raise(bits):
    with pytest.raises(ValueError):
        gray_levels(bits)


@pytest.mark.parametrize("levels", [[4], [-1], [1.5], ["2"]])
def test_bad_levels_raise(levels):
    for function in (level_bits, segment_streams, thermometer):
        with pytest.raises(ValueError):
            function(levels)


# segments and slicers
def test_segment_streams():
    msb, lsb = segment_streams([0, 1, 2, 3])
    assert msb == [0, 0, 1, 1]
    assert lsb == [0, 1, 0, 1]
    levels = gray_levels(prbs7(254))
    msb, lsb = segment_streams(levels)
    assert [2 * m + l for m, l in zip(msb, lsb)] == levels


def test_thermometer_round_trip():
    assert thermometer([0, 1, 2, 3]) == ([0, 1, 1, 1], [0, 0, 1, 1], [0, 0, 0, 1])
    levels = gray_levels(prbs7(254))
    assert levels_from_thermometer(*thermometer(levels)) == levels


def test_thermometer_bubble_is_no_level():
    assert levels_from_thermometer([1, 0, 1], [0, 1, 1], [0, 0, 0]) == [1, -1, 2]


@pytest.mark.parametrize("streams", [([1, 0], [0], [0, 0]), ([2], [0], [0]), ([1], [0], [None])])
def test_thermometer_garbled_raises(streams):
    with pytest.raises(ValueError):
        levels_from_thermometer(*streams)
