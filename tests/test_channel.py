import numpy as np
import pytest

from escarp import ladder, sparams, spice, waveform

BENCHES = ladder.ROOT / "benches"
UI = 125e-12
EDGE = 25e-12


@pytest.fixture(scope="module")
def ac_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("channel_ac")
    text = spice.run(sparams.bench_deck(BENCHES / "channel_ac.sp"), folder, "channel_ac")
    return folder, spice.values(text)


@pytest.fixture(scope="module")
def pulse_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("channel_pulse")
    text = spice.run(sparams.bench_deck(BENCHES / "channel_pulse.sp"), folder, "channel_pulse")
    return folder, spice.values(text)


# generated channel
def test_channel_file_is_generated_from_ladder():
    assert (BENCHES / "channel.sp").read_text() == ladder.channel_text()


def test_channel_has_no_corner_factors():
    text = (BENCHES / "channel.sp").read_text().lower()
    elements = [line for line in text.split("\n") if line and not line.startswith("*")]
    assert not [line for line in elements if "factor" in line or "{" in line]
    assert ".subckt channel near far near_a1 far_a1 near_a2 far_a2 ref" in text
    assert ".subckt line near far ref" in text


def test_sections_are_short(ac_run):
    _, figures = ac_run
    assert figures["delay_s"] / ladder.SECTIONS <= 10e-12


# channel figures
def test_loss_at_4ghz(ac_run):
    _, figures = ac_run
    assert figures["loss_4g_db"] == pytest.approx(7.0, abs=0.2)
    assert figures["loss_8g_db"] > figures["loss_4g_db"] + 3


def test_impedance_delay_and_coupling(ac_run):
    _, figures = ac_run
    assert figures["z0_ohm"] == pytest.approx(48, rel=0.05)
    assert figures["delay_s"] == pytest.approx(270e-12, rel=0.05)
    assert -45 < figures["next_4g_db"] < -25
    assert figures["next_4g_db"] == pytest.approx(figures["next2_4g_db"], abs=0.01)
    assert figures["fext_4g_db"] == pytest.approx(figures["fext2_4g_db"], abs=0.01)


def test_loss_keeps_its_value_at_the_slow_corner(tmp_path, ac_run):
    _, typical = ac_run
    deck = sparams.bench_deck(BENCHES / "channel_ac.sp", ".param rfactor=1.2 cfactor=1.2\n.temp 105\n")
    figures = spice.values(spice.run(deck, tmp_path, "channel_ac_ss"))
    assert figures["loss_4g_db"] == pytest.approx(typical["loss_4g_db"], abs=1e-6)


def test_pad_s21_matches_the_deck(ac_run):
    folder, figures = ac_run
    frequency, transfer = sparams.s21(folder / "channel_ac.txt")
    loss = -20 * np.log10(np.interp(4e9, frequency, np.abs(transfer)))
    assert loss == pytest.approx(figures["pad_loss_4g_db"], abs=0.01)
    assert loss > figures["loss_4g_db"]


def test_pulse_response_matches_fft(ac_run, pulse_run):
    ac_folder, _ = ac_run
    folder, figures = pulse_run
    frequency, transfer = sparams.s21(ac_folder / "channel_ac.txt")
    record = waveform.read_wrdata(folder / "channel_pulse.txt", ["v(vf)"])
    time, victim = record["time"], record["v(vf)"]
    fft = sparams.pulse_response(frequency, transfer, time, amplitude=0.1, width=UI, edge=EDGE)
    peak = victim.max()
    assert peak == pytest.approx(figures["pulse_peak"], rel=1e-3)
    assert fft.max() == pytest.approx(peak, rel=0.02)
    assert np.sqrt(np.mean((fft - victim) ** 2)) < 0.02 * peak
    assert time[np.argmax(fft)] == pytest.approx(figures["pulse_peak_time"], abs=3e-12)


def test_aggressors_are_symmetric(pulse_run):
    folder, figures = pulse_run
    record = waveform.read_wrdata(folder / "channel_pulse.txt", ["v(af)", "v(bf)"])
    first, second = record["v(af)"], record["v(bf)"]
    assert figures["xtalk_peak"] == pytest.approx(figures["xtalk2_peak"], rel=1e-3)
    assert np.max(np.abs(first - second)) < 1e-3 * figures["xtalk_peak"]
    assert 0 < figures["xtalk_peak"] < 0.1 * figures["pulse_peak"]
    assert 0 < figures["h1_ratio"] < 1


# sparams on an RC network with a closed form
TAU = 32e-12        # 1 pF against 96 ohm parallel 48 ohm
GAIN = 1 / 3        # 48 ohm load over 48 + 48 + 48


def rc_s21(frequency):
    """Source 48 ohm, series 48 ohm, far end 1 pF parallel 48 ohm: S21 = 2 Zp / (96 + Zp)."""
    parallel = 48 / (1 + 2j * np.pi * frequency * 48 * 1e-12)
    return 2 * parallel / (96 + parallel)


def rc_pulse(time, amplitude, width, edge):
    """Single pole of gain GAIN and time constant TAU driven by the trapezoid."""
    def ramp(t):
        t = np.maximum(t, 0)
        return t - TAU * (1 - np.exp(-t / TAU))
    shape = ramp(time) - ramp(time - edge) - ramp(time - width) + ramp(time - width - edge)
    return GAIN * amplitude / edge * shape


RC_DECK = """RC network between 48 ohm ports
Vin src 0 dc 0 ac 1
Rs src near 48
Rseries near far 48
Cload far 0 1p
Rload far 0 48
.control
ac lin 4000 50meg 200g
wrdata rc.txt v(far) v(src)
echo escarp deck done
.endc
.end
"""


@pytest.fixture(scope="module")
def rc_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rc")
    spice.run(RC_DECK, folder, "rc")
    return sparams.s21(folder / "rc.txt")


def test_rc_s21_closed_form(rc_run):
    frequency, transfer = rc_run
    expected = rc_s21(frequency)
    assert np.allclose(transfer, expected, rtol=1e-4, atol=1e-6)
    corner = 1 / (2 * np.pi * TAU)
    at_corner = transfer[np.argmin(abs(frequency - corner))]
    assert abs(at_corner) == pytest.approx(2 * GAIN / np.sqrt(2), rel=0.01)
    assert np.angle(at_corner) == pytest.approx(-np.pi / 4, abs=0.01)


def test_rc_pulse_response_closed_form(rc_run):
    frequency, transfer = rc_run
    time = np.arange(2000) * 1e-12
    fft = sparams.pulse_response(frequency, transfer, time, amplitude=0.1, width=UI, edge=EDGE)
    exact = rc_pulse(time, 0.1, UI, EDGE)
    assert np.max(np.abs(fft - exact)) < 0.01 * exact.max()
    assert exact.max() == pytest.approx(0.1 * GAIN * (1 - np.exp(-(UI - EDGE / 2) / TAU)), rel=0.05)


def test_pulse_response_of_closed_form_s21():
    frequency = np.linspace(10e6, 200e9, 20000)
    time = np.arange(1500) * 1e-12
    exact = rc_pulse(time, 0.1, UI, EDGE)
    fft = sparams.pulse_response(frequency, rc_s21(frequency), time, amplitude=0.1, width=UI, edge=EDGE)
    assert np.max(np.abs(fft - exact)) < 0.01 * exact.max()
    # a conjugated S21 runs backwards in time and misses
    wrong = sparams.pulse_response(frequency, np.conj(rc_s21(frequency)), time, amplitude=0.1, width=UI, edge=EDGE)
    assert np.max(np.abs(wrong - exact)) > 0.2 * exact.max()


def test_trapezoid_area_and_edges():
    time = np.arange(400) * 1e-12
    pulse = sparams.trapezoid(time, 0.1, UI, EDGE, start=50e-12)
    assert np.sum(pulse) * 1e-12 == pytest.approx(0.1 * UI, rel=1e-3)
    assert pulse[50] == 0 and pulse[75] == pytest.approx(0.1) and pulse[62] == pytest.approx(0.048)
    with pytest.raises(sparams.DataError):
        sparams.trapezoid(time, 0.1, 20e-12, EDGE)


# missing or garbled input
def test_missing_data_file_fails(tmp_path):
    with pytest.raises(sparams.DataError):
        sparams.s21(tmp_path / "none.txt")
    with pytest.raises(sparams.DataError):
        sparams.bench_deck(tmp_path / "none.sp")


@pytest.mark.parametrize("text", [
    "",
    "1e7 0.5 0.0 1e7 1.0 0.0\n",
    "1e7 0.5 0.0 1e7 1.0 0.0\n2e7 0.5 oops 2e7 1.0 0.0\n",
    "1e7 0.5 0.0 1e7 1.0 0.0\n2e7 0.5 0.0 2e7 1.0\n",
    "1e7 0.5 0.0 1e7 1.0 0.0\n2e7 0.5 0.0 3e7 1.0 0.0\n",
    "1e7 0.5 0.0 1e7 1.0 0.0\n2e7 nan 0.0 2e7 1.0 0.0\n",
    "1e7 0.5 0.0 1e7 0.0 0.0\n2e7 0.5 0.0 2e7 0.0 0.0\n",
])
def test_garbled_data_file_fails(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(sparams.DataError):
        sparams.s21(path)


@pytest.mark.parametrize("frequency, time", [
    (np.array([2e9, 1e9, 3e9]), np.arange(10) * 1e-12),
    (np.array([0.0, 1e9, 2e9]), np.arange(10) * 1e-12),
    (np.array([1e9, 2e9, 3e9]), np.array([0, 1e-12, 3e-12])),
    (np.array([1e9, 2e9, 3e9]), np.arange(1, 10) * 1e-12),
    (np.array([1e9, 2e9]), np.arange(10) * 1e-12),
])
def test_bad_sweep_or_times_fail(frequency, time):
    transfer = np.ones(3, dtype=complex)
    with pytest.raises(sparams.DataError):
        sparams.pulse_response(frequency, transfer, time)


def test_deck_with_missing_channel_fails(tmp_path):
    bench = tmp_path / "broken.sp"
    bench.write_text((BENCHES / "channel_ac.sp").read_text().replace("channel.sp", "nochannel.sp"))
    with pytest.raises(spice.SimulationError):
        spice.run(sparams.bench_deck(bench), tmp_path / "run", "broken")
