import numpy as np
import pytest

from escarp import lane
from escarp.pattern import prbs7, segment_streams
from escarp.write_eye import ROWS, cell, fit_samples, gate_gap, stream_timing, table

UI = 125e-12
WRITE, _, AGGRESSORS = lane.patterns()
INDEX = np.arange(lane.WARMUP, lane.WARMUP + lane.COMPARED)


def known_samples(own_edge=0.002, next_edge=0.001, crosstalk=0.0015):
    sent = np.array(WRITE)
    msb, lsb = (np.array(stream) for stream in segment_streams(WRITE))
    switched = lambda n: 2.0 * (msb[n] != msb[n - 1]) + (lsb[n] != lsb[n - 1])
    means = np.array([0.41, 0.49, 0.565, 0.64])
    values = means[sent[INDEX]] + 0.003 * (sent[INDEX + 1] - 1.5) + 0.017 * (sent[INDEX - 1] - 1.5)
    values += 0.007 * (sent[INDEX - 2] - 1.5) + 0.005 * (sent[INDEX - 3] - 1.5)
    values += own_edge * switched(INDEX) + next_edge * switched(INDEX + 1)
    values += crosstalk * (np.array(AGGRESSORS[0])[INDEX + 2] - 1.5) - crosstalk * (np.array(AGGRESSORS[1])[INDEX - 1] - 1.5)
    return values


# fit of the sampled eye
def test_fit_recovers_known_parts():
    parts = fit_samples(known_samples(), WRITE, AGGRESSORS, INDEX)
    assert [parts[f"level{k}"] for k in range(4)] == pytest.approx([0.41, 0.49, 0.565, 0.64], abs=1e-9)
    assert parts["h1"] == pytest.approx(0.017, abs=1e-9)
    assert parts["h-1"] == pytest.approx(0.003, abs=1e-9)
    assert parts["h2"] == pytest.approx(0.007, abs=1e-9) and parts["h4"] == pytest.approx(0.0, abs=1e-9)
    assert parts["own_edge"] == pytest.approx(0.002, abs=1e-9)
    assert parts["next_edge"] == pytest.approx(0.001, abs=1e-9)
    assert parts["a1_-2"] == pytest.approx(0.0015, abs=1e-9) and parts["a2_1"] == pytest.approx(-0.0015, abs=1e-9)
    assert parts["residual_rms"] < 1e-9
    assert parts["crosstalk_swing"] == pytest.approx(0.0045, abs=1e-9)


def test_fit_keeps_the_sign_of_the_edge_part():
    parts = fit_samples(known_samples(own_edge=-0.003, next_edge=0.0), WRITE, AGGRESSORS, INDEX)
    assert parts["own_edge"] == pytest.approx(-0.003, abs=1e-9)
    assert parts["edges_swing"] == pytest.approx(0.0045, abs=1e-9)


def test_fit_of_garbled_input_raises():
    samples = known_samples()
    broken = samples.copy()
    broken[5] = np.nan
    with pytest.raises(ValueError):
        fit_samples(broken, WRITE, AGGRESSORS, INDEX)
    with pytest.raises(ValueError):
        fit_samples(samples, WRITE, AGGRESSORS, INDEX - 14)
    with pytest.raises(ValueError):
        fit_samples(samples, WRITE, [AGGRESSORS[0][:-1], AGGRESSORS[1]], INDEX)
    with pytest.raises(ValueError):
        fit_samples(samples[:-1], WRITE, AGGRESSORS, INDEX)


# serialiser and gate timing
def stream(bits, rise_at, fall_at, shift=None, edge=10e-12):
    """A 0.7 V stream whose edges cross 0.35 V at n UI + rise_at (rising) or + fall_at (falling),
    with shift[k] added at boundaries of index k mod 4."""
    t = np.arange(0, (len(bits) + 2) * UI, 0.25e-12)
    v = np.full(t.size, 0.7 * bits[0])
    for n in range(1, len(bits)):
        if bits[n] == bits[n - 1]:
            continue
        centre = n * UI + (rise_at if bits[n] else fall_at) + (shift[n % 4] if shift else 0.0)
        ramp = np.clip((t - centre) / edge + 0.5, 0, 1)
        late = t >= centre - edge / 2
        v[late] = 0.7 * (ramp[late] if bits[n] else 1 - ramp[late])
    return t, v


BITS = prbs7(200)


@pytest.mark.parametrize("rise_at, fall_at", [(2e-12, 14e-12), (14e-12, 2e-12)])
def test_falling_lag_of_a_known_stream(rise_at, fall_at):
    t, v = stream(BITS, rise_at, fall_at)
    lag, spread = stream_timing(t, v, 0.35, UI)
    assert lag == pytest.approx(fall_at - rise_at, abs=0.2e-12)
    assert spread == pytest.approx(0.0, abs=0.2e-12)


@pytest.mark.parametrize("slot", [1, 3])
def test_slot_width_spread_of_a_known_stream(slot):
    shift = [0.0] * 4
    shift[slot] = 3e-12
    t, v = stream(BITS, 5e-12, 5e-12, shift)
    _, spread = stream_timing(t, v, 0.35, UI)
    assert spread == pytest.approx(6e-12, abs=0.3e-12)


def test_stream_without_edges_raises():
    t = np.arange(0, 10e-9, 1e-12)
    with pytest.raises(ValueError):
        stream_timing(t, np.zeros(t.size), 0.35, UI)


@pytest.mark.parametrize("delay", [6e-12, -4e-12])
def test_gate_gap_of_known_edges(delay):
    t, first = stream(BITS, 20e-12, 20e-12)
    _, second = stream(BITS, 20e-12 + delay, 20e-12 + delay)
    assert gate_gap(t, first, second, 0.35, "rise", "rise", 40e-12) == pytest.approx(delay, abs=0.2e-12)


def test_gate_gap_without_pairs_raises():
    t, first = stream(BITS, 20e-12, 20e-12)
    with pytest.raises(ValueError):
        gate_gap(t, first, np.zeros(t.size), 0.35, "rise", "rise", 40e-12)


# table
def test_table_puts_each_corner_in_its_own_column():
    names = {key for _, keys, _, _ in ROWS for key in (keys if isinstance(keys, tuple) else (keys,))}
    typical = {name: 1.0 for name in names}
    slow = {name: 2.0 for name in names}
    text = table({"tt": typical, "ss": slow})
    header = text.split("\n")[1]
    assert header.index("tt") < header.index("ss")
    row = next(line for line in text.split("\n") if line.startswith("| Symbol errors"))
    assert row.index("1 of 1") < row.index("2 of 2")
    assert cell({"a": 1.25, "b": 3.5}, ("a", "b"), "ps") == "1.2 / 3.5"
    with pytest.raises(KeyError):
        table({"tt": {}})
