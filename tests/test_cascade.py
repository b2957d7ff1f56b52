import numpy as np
import pytest

from escarp import cascade, ladder, sparams, spice

ROOT = cascade.ROOT
UI = 125e-12
TIME = np.arange(3000) * 1e-12


def triangle(centre, height, half_base):
    return height * np.clip(1 - np.abs(TIME - centre) / half_base, 0, None)


# pulse from a step
def test_pulse_from_single_pole_step():
    tau = 40e-12
    start = 200e-12
    step = np.where(TIME >= start, 1 - np.exp(-(TIME - start) / tau), 0.0)
    time, pulse = cascade.pulse_from_step(TIME, step, start)
    assert time[0] == 0
    assert pulse[np.argmin(abs(time - UI))] == pytest.approx(1 - np.exp(-UI / tau), rel=1e-6)
    assert np.argmax(pulse) == round(UI / 1e-12)
    assert pulse[np.argmin(abs(time - 2 * UI))] == pytest.approx(np.exp(-UI / tau) - np.exp(-2 * UI / tau), rel=1e-6)
    _, falling = cascade.pulse_from_step(TIME, -step, start)
    assert falling.min() == pytest.approx(-pulse.max())


@pytest.mark.parametrize("time, start", [
    (np.concatenate([TIME[:10], TIME[11:]]), 200e-12),
    (TIME, -5e-12),
    (TIME, 2.9e-9),
])
def test_pulse_from_bad_step_fails(time, start):
    with pytest.raises(cascade.CascadeError):
        cascade.pulse_from_step(time, np.ones_like(time), start)


# cursors and the PRBS7 eye
def test_cursors_of_a_triangle():
    pulse = triangle(500e-12, 1.0, UI) + triangle(625e-12, 0.4, UI)
    values, main = cascade.cursors(TIME, pulse, 500e-12)
    assert values[main] == pytest.approx(1.0)
    assert values[main + 1] == pytest.approx(0.4)
    assert values[main - 1] == pytest.approx(0.0)
    assert main == 4


@pytest.mark.parametrize("values, main, first_tap, eye", [
    ([1.0], 0, True, 1.0),
    ([1.0, 0.5, 0.1], 0, True, 0.7),
    ([1.0, 0.5, -0.1], 0, True, 0.7),
    ([1.0, 0.5, 0.1], 0, False, -0.8),
    ([0.05, 1.0], 1, True, 0.85),
    ([0.05, 1.0, 0.3], 1, False, -0.05),
    ([2.0, 0.5, 0.1], 0, True, 1.7),
])
def test_prbs7_eye_known_answers(values, main, first_tap, eye):
    assert cascade.prbs7_eye(values, main, first_tap) == pytest.approx(eye, abs=1e-12)


@pytest.mark.parametrize("values, main", [([], 0), ([1.0, 0.2], 2), ([1.0, np.nan], 0)])
def test_prbs7_eye_bad_cursors_fail(values, main):
    with pytest.raises(cascade.CascadeError):
        cascade.prbs7_eye(values, main)


def test_prbs7_pattern_covers_every_level():
    levels = cascade.prbs7_levels()
    assert len(levels) == 127
    assert sorted(set(levels)) == [0, 1, 2, 3]


@pytest.mark.parametrize("centre", [300e-12, 420e-12])
def test_best_instant_of_a_triangle_is_its_peak(centre):
    # a tail one UI after the peak is taken out by the tap; one before it is not
    pulse = triangle(centre, 1.0, UI) + triangle(centre + UI, 0.3, UI)
    instant, eye = cascade.best_instant(TIME, pulse)
    assert instant == pytest.approx(centre, abs=1.5e-12)
    assert eye == pytest.approx(1.0, abs=0.01)


def test_best_instant_between_unequal_instants():
    # a precursor at one UI before a flat top moves the best instant late, mirrored moves it early
    early = triangle(400e-12, 1.0, UI) + triangle(275e-12, 0.2, UI)
    instant, eye = cascade.best_instant(TIME, early)
    assert instant == pytest.approx(400e-12, abs=1.5e-12)
    assert eye == pytest.approx(1 - 3 * 0.2, abs=0.01)


def test_eye_width_of_a_triangle():
    # at offset t the main cursor is 1 - |t|/UI and one neighbour |t|/UI: the eye closes at UI/4
    pulse = triangle(500e-12, 1.0, UI)
    assert cascade.eye_width(TIME, pulse, 500e-12) == pytest.approx(0.5, abs=0.02)
    assert cascade.eye_width(TIME, 0.5 * pulse, 500e-12) == pytest.approx(0.5, abs=0.02)


# crosstalk
def test_crosstalk_of_a_bipolar_aggressor():
    pulse = triangle(300e-12, 0.01, UI) - triangle(425e-12, 0.005, UI)
    assert cascade.crosstalk(TIME, [pulse]) == pytest.approx(1.5 * 0.015, rel=1e-6)


def test_crosstalk_sums_aggressors_in_either_order():
    small = triangle(300e-12, 0.01, UI)
    large = triangle(300e-12, 0.02, UI)
    assert cascade.crosstalk(TIME, [small, large]) == pytest.approx(1.5 * 0.03, rel=1e-6)
    assert cascade.crosstalk(TIME, [large, small]) == pytest.approx(1.5 * 0.03, rel=1e-6)


def test_crosstalk_takes_the_worst_phase():
    narrow = triangle(300e-12, 0.01, UI / 4)
    assert cascade.crosstalk(TIME, [narrow]) == pytest.approx(1.5 * 0.01, rel=1e-6)
    assert cascade.crosstalk(TIME, [-narrow]) == pytest.approx(1.5 * 0.01, rel=1e-6)


def test_crosstalk_bad_input_fails():
    with pytest.raises(cascade.CascadeError):
        cascade.crosstalk(TIME, [])
    with pytest.raises(cascade.CascadeError):
        cascade.crosstalk(TIME, [np.ones(10)])

# circuit ports
def test_subckt_ports(tmp_path):
    path = tmp_path / "block.sp"
    path.write_text("* block: test\n.subckt block a b\n+ c vdd vss W=2 $ comment\nR1 a b 1\n.ends\n")
    assert cascade.subckt_ports(path) == ("block", ["a", "b", "c", "vdd", "vss"])
    assert cascade.instance("one", path, {"a": "x", "b": "y", "c": "z", "vdd": "p", "vss": "0"}) == "Xone x y z p 0 block"
    with pytest.raises(cascade.CascadeError):
        cascade.instance("one", path, {"a": "x"})
    with pytest.raises(cascade.CascadeError):
        cascade.subckt_ports(tmp_path / "none.sp")
    path.write_text(".subckt one a\n.ends\n.subckt two b\n.ends\n")
    with pytest.raises(cascade.CascadeError):
        cascade.subckt_ports(path)


def test_summer_codes_are_static():
    net = cascade.summer_nets("pp", "pn", "op", "on")
    assert [net(port) for port in ("inp", "t3", "ts", "r0", "w4", "d1", "d1b", "nbias")] == \
        ["pp", "lo", "lo", "lo", "lo", "lo", "hi", "nbias"]
    assert net("unknown") is None


def test_read_path_deck_connects_every_preamp_port():
    # the preamp's calibration short sits on the reference: the short is open and both its sides on vref
    deck = cascade.read_path_deck("header.spice", 0.7)
    line = next(line for line in deck.split("\n") if line.startswith("Xpre "))
    ports = cascade.subckt_ports(cascade.ROOT / "circuits" / "rx_preamp.sp")[1]
    nets = dict(zip(ports, line.split()[1:-1]))
    assert nets["vref"] == nets["vcal"] == "vref" and nets["cal"] == "lo" and nets["pad"] == "pad"
    assert line.split()[-1] == "rx_preamp" and len(line.split()) == len(ports) + 2


# the second realisation of the channel

def test_second_channel_file_is_generated_from_its_ladder():
    text = (ROOT / "benches" / "channel_second.sp").read_text()
    assert text == ladder.channel_text(ladder.SECOND)
    assert text.startswith("* channel, second realisation") and "python3 -m escarp.ladder --second" in text.splitlines()[1]
    assert ladder.SECOND.sections != ladder.COMMITTED.sections
    assert ladder.SECOND.skin_ohms_at_4g < 0.8 * ladder.COMMITTED.skin_ohms_at_4g
    assert ladder.channel_text() == (ROOT / "benches" / "channel.sp").read_text()


def test_second_channel_has_the_same_loss_impedance_and_delay(tmp_path):
    deck = sparams.bench_deck(ROOT / "benches" / "channel_ac.sp").replace(
        str((ROOT / "benches" / "channel.sp").resolve()), str((ROOT / "benches" / "channel_second.sp").resolve()))
    assert "channel_second.sp" in deck
    figures = spice.values(spice.run(deck, tmp_path, "channel_second_ac"))
    assert figures["loss_4g_db"] == pytest.approx(7.0, abs=0.05)
    assert figures["z0_ohm"] == pytest.approx(48, rel=0.02)
    assert figures["delay_s"] == pytest.approx(270e-12, rel=0.02)
    assert figures["delay_s"] / ladder.SECOND.sections <= 10e-12
