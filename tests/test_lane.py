import numpy as np
import pytest

from escarp import cascade, lane
from escarp import codes as slice_codes
from escarp.waveform import WaveformError

# a codes file that the model bench wrote at tt
CODES = lane.ROOT / "tests" / "cases" / "lane_codes_tt.toml"

VDD = 0.7


def test_code_bits_are_lsb_first_with_a_sign_last():
    assert lane.bits(6, 5) == [0, 1, 1, 0, 0]
    assert lane.bits(-5, 8, signed=True) == [1, 0, 1, 0, 0, 0, 0, 0, 1]
    assert lane.bits(5, 8, signed=True)[-1] == 0
    with pytest.raises(SystemExit):
        lane.bits(32, 5)
    with pytest.raises(SystemExit):
        lane.bits(-1, 5)


def test_code_ports_follow_the_port_order_of_rx_slice():
    codes = slice_codes.load_codes(CODES)
    ports = lane.code_ports(codes)
    assert len(ports) == 5 * 8 + 2 * (10 + 5) + 8 * (9 + 5 + 5)
    assert ports[:8] == [(f"v{index}", bit) for index, bit in enumerate(lane.bits(codes["vref"], 8))]
    assert ports[8:16] == [(f"vl{index}", bit) for index, bit in enumerate(lane.bits(codes["vref_low"], 8))]
    # the calibration reference after the four references, on the middle code 128 (vc7 alone)
    assert ports[32:40] == [(f"vc{index}", int(index == 7)) for index in range(8)]
    summer = codes["summer"]["e0"]
    first = ports.index(("e0_t0", lane.bits(summer["threshold"], 8, signed=True)[0]))
    assert [port for port, _ in ports[first:first + 19]] == \
        [f"e0_t{k}" for k in range(8)] + ["e0_ts"] + [f"e0_r{k}" for k in range(4)] + ["e0_rs"] + [f"e0_w{k}" for k in range(5)]


def test_coarse_delay_code_is_a_thermometer():
    codes = slice_codes.load_codes(CODES)
    codes["strobe_even"] = {"coarse": 3, "fine": 6}
    ports = dict(lane.code_ports(codes))
    assert [ports[f"even_coarse{index}"] for index in range(1, 11)] == [1, 1, 1] + [0] * 7
    assert [ports[f"even_fine{index}"] for index in range(5)] == [0, 1, 1, 0, 0]


def test_load_codes_refuses_a_delay_without_its_fine_code(tmp_path):
    text = CODES.read_text().replace("[strobe_odd]\ncoarse", "[strobe_odd]\nwidth")
    path = tmp_path / "codes.toml"
    path.write_text(text)
    with pytest.raises(slice_codes.CodesError):
        slice_codes.load_codes(path)


def test_every_code_port_has_its_own_register_output():
    nets, cards = lane.held_ports([("v0", 1), ("v1", 0)])
    assert nets == ["c_v0", "c_v1"]
    resistors = [card.split() for card in cards if card.startswith("R")]
    assert [(r[1], r[2]) for r in resistors] == [("c_v0", "code_high"), ("c_v1", "code_low")]
    assert all(float(r[3]) >= 1e3 for r in resistors)


def test_stepped_source_changes_only_at_transitions():
    points = lane.stepped([0, 0, 1, 1, 0], 1e-9, 125e-12, 25e-12, 0.0, VDD)
    expected = [(0.0, 0.0), (1.25e-9, 0.0), (1.275e-9, VDD), (1.5e-9, VDD), (1.525e-9, 0.0)]
    assert np.array(points) == pytest.approx(np.array(expected), abs=1e-15)


def synthetic_words(levels_even, levels_odd, words):
    """A 1 GHz clock rising at 3.5 ns + k ns and deserialiser outputs holding each word for 1 ns."""
    t = np.arange(0, 3.4e-9 + words * 1e-9, 5e-12)
    running = (t >= 3.4e-9) & (((t - 3.5e-9) % 1e-9) < 0.5e-9)
    wave = {"time": t, "v(clk1g)": np.where(running, VDD, 0.0)}
    for phase, levels in (("e", levels_even), ("o", levels_odd)):
        for k in range(3):
            for index in range(4):
                values = np.zeros_like(t)
                for word in range(words):
                    level = levels[4 * word + index]
                    held = (t >= 3.5e-9 + word * 1e-9) & (t < 4.5e-9 + word * 1e-9)
                    values[held] = VDD * (level > k)
                wave[f"v({phase}{k}_q{index})"] = values
    return wave


def test_read_decisions_interleave_odd_before_even(monkeypatch):
    monkeypatch.setattr(lane, "READ_START", 0.0)
    monkeypatch.setattr(lane, "WARMUP", 0)
    monkeypatch.setattr(lane, "RESET_RELEASE", 0.0)
    even = [0, 1, 2, 3, 3, 2, 1, 0, 2, 2, 0, 1]
    odd = [3, 3, 0, 1, 1, 0, 2, 2, 0, 3, 1, 2]
    received, first = lane.read_decisions(synthetic_words(even, odd, 3), VDD)
    assert first == pytest.approx(3.5e-9, abs=5e-12)
    expected = [level for word in range(3) for index in range(4)
                for level in (odd[4 * word + index], even[4 * word + index])]
    assert received == expected


def test_read_decisions_without_a_divider_clock_fail(monkeypatch):
    monkeypatch.setattr(lane, "READ_START", 0.0)
    wave = synthetic_words([0] * 8, [0] * 8, 2)
    wave["v(clk1g)"] = np.zeros_like(wave["time"])
    with pytest.raises(ValueError):
        lane.read_decisions(wave, VDD)


def test_load_codes_refuses_a_missing_summer(tmp_path):
    path = tmp_path / "codes.toml"
    path.write_text("vref = 128\nstrobe_even = 9\nstrobe_odd = 9\n[summer.e0]\nthreshold = 1\ntrim = 0\nweight = 3\n")
    with pytest.raises(slice_codes.CodesError):
        slice_codes.load_codes(path)


def test_code_ports_are_the_ports_of_rx_slice():
    _, ports = cascade.subckt_ports(lane.ROOT / "circuits" / "rx_slice.sp")
    names = [port for port, _ in lane.code_ports(slice_codes.load_codes(CODES))]
    first = ports.index(names[0])
    assert ports[first:first + len(names)] == names


# main run and its fallback step
def fake_runs(monkeypatch, outcomes):
    """spice.run stand-in: each call takes the next outcome, None for a finished run."""
    calls = []

    def run(text, folder, name, minutes=30, env=None):
        calls.append((text, minutes))
        (folder / f"{name}.log").write_text("log")
        outcome = outcomes[len(calls) - 1]
        if outcome:
            raise lane.SimulationError(outcome)
        return "escarp deck done"
    monkeypatch.setattr(lane.spice, "run", run)
    return calls


def test_main_run_at_the_first_step(tmp_path, monkeypatch):
    calls = fake_runs(monkeypatch, [None])
    assert lane.main_run(["* deck"], ["v(a)"], 1e-9, [], tmp_path, "write", steps=(4e-12, 2e-12), minutes=(1, 2)) == 4e-12
    assert len(calls) == 1 and ".tran 4e-12 1e-09 uic" in calls[0][0] and calls[0][1] == 1
    assert "wrdata write.txt v(a)" in calls[0][0]


def test_main_run_falls_back_after_a_solver_stop(tmp_path, monkeypatch):
    calls = fake_runs(monkeypatch, ["lane.sp failed: doAnalyses: TRAN:  Timestep too small; time = 2.3e-08", None])
    assert lane.main_run(["* deck"], ["v(a)"], 1e-9, [], tmp_path, "read0", steps=(4e-12, 2e-12), minutes=(1, 2)) == 2e-12
    assert ".tran 2e-12 1e-09 uic" in calls[1][0] and calls[1][1] == 2
    assert (tmp_path / "read0_4ps.log").is_file()


def test_main_run_raises_other_failures_at_once(tmp_path, monkeypatch):
    calls = fake_runs(monkeypatch, ["lane.sp failed: no such vector v(wfar)", None])
    with pytest.raises(lane.SimulationError, match="no such vector"):
        lane.main_run(["* deck"], ["v(a)"], 1e-9, [], tmp_path, "read1", steps=(4e-12, 2e-12), minutes=(1, 2))
    assert len(calls) == 1


def test_main_run_raises_a_stop_at_the_last_step(tmp_path, monkeypatch):
    fake_runs(monkeypatch, ["Timestep too small", "Timestep too small"])
    with pytest.raises(lane.SimulationError, match="Timestep too small"):
        lane.main_run(["* deck"], ["v(a)"], 1e-9, [], tmp_path, "read1", steps=(4e-12, 2e-12), minutes=(1, 2))


def test_model_error_against_the_transistor_eye():
    # 60 mV against 50 mV is 20 % of the transistors' eye, and 40 against 50 as well; a factor of
    # two in either eye shows
    assert lane.model_error_pct(60.0, 50.0) == pytest.approx(20.0)
    assert lane.model_error_pct(40.0, 50.0) == pytest.approx(20.0)
    assert lane.model_error_pct(50.0, 60.0) == pytest.approx(16.6667, rel=1e-4)
    assert lane.model_error_pct(100.0, 50.0) == pytest.approx(100.0)
    # a shut transistor eye can't agree with any model eye
    assert lane.model_error_pct(50.0, 0.0) == float("inf")
    assert lane.model_error_pct(50.0, -3.0) == float("inf")


def test_lane_without_codes_needs_a_corner(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=0.7\n.param vddq=0.7\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join(f".subckt {cell} a\n.ends\n" for cell in lane.LEAF_CELLS))
    with pytest.raises(SystemExit, match="no corner"):
        lane.run(header, netlist, tmp_path / "run")


def test_margin_share_picks_the_least_centred_slicer():
    # 20 mV of margin in a 100 mV eye is 0.2 of it; 30 in 60 is the centre, 0.5
    assert lane.margin_share([(20.0, 100.0), (30.0, 60.0)]) == pytest.approx(0.2)
    assert lane.margin_share([(30.0, 60.0), (20.0, 100.0)]) == pytest.approx(0.2)
    assert lane.margin_share([(-5.0, 40.0), (20.0, 40.0)]) == pytest.approx(-0.125)
    assert lane.margin_share([(10.0, 0.0), (20.0, 40.0)]) == -float("inf")
    with pytest.raises(ValueError):
        lane.margin_share([])


def test_write_side_preamps_connect_every_port_with_the_short_on_their_own_reference():
    _, ports = cascade.subckt_ports(lane.ROOT / "circuits" / "rx_preamp.sp")
    cards = [card for card in lane.write_path([0, 1, 2, 3], 0.7, 0.7, []) if card.startswith("xwpre")]
    assert len(cards) == len(lane.REFERENCES)
    for card in cards:
        nets = dict(zip(ports, card.split()[1:-1]))
        assert len(card.split()) == len(ports) + 2 and card.split()[-1] == "rx_preamp"
        assert nets["pad"] == "wpad" and nets["vref"] == nets["vcal"] == "wvref"


# the eye at the slicer's decision instant
SLOPE = 1e9                  # 1 mV a ps
OPEN = 10e-3                 # the eye's half height at the clock's crossing


def decision_record(edges, above, ui=lane.UI):
    """A summer difference that opens as SLOPE from each clock crossing: each symbol is sign*(OPEN +
    SLOPE*(t - edge)) within a UI of its crossing, so the eye at offset d from the crossing is
    2*(OPEN + SLOPE*d) high."""
    t = np.arange(edges[0] - ui, edges[-1] + ui, 0.5e-12)
    v = np.zeros_like(t)
    for edge, up in zip(edges, above):
        near = np.abs(t - edge) < ui
        v[near] = (1 if up else -1) * (OPEN + SLOPE * (t[near] - edge))
    return t, v


def clocked_wave(edges, high=VDD):
    """The even and odd clocks rising through vdd/2 at the given even edges and half a period later,
    high for a quarter of the period so a falling edge lands elsewhere, and three data slicers each."""
    t = np.arange(0.0, edges[-1] + 300e-12, 0.5e-12)
    wave = {"time": t}
    for name, shift in (("v(xrx.clk_even)", 0.0), ("v(xrx.clk_odd)", lane.UI)):
        clock = np.zeros_like(t)
        for edge in edges:
            clock += high * np.clip((t - (edge + shift) + 5e-12) / 10e-12, 0, 1)
            clock -= high * np.clip((t - (edge + shift + lane.UI / 2) + 5e-12) / 10e-12, 0, 1)
        wave[name] = clock
    for phase in "eo":
        for k in range(3):
            wave[f"v(xrx.{phase}{k}_q)"] = np.full_like(t, VDD * (k == 0))
    return wave


def test_slicer_eye_is_read_at_the_crossing_plus_the_aperture():
    edges = 2e-9 + 2 * lane.UI * np.arange(12)
    above = np.array([True, False] * 6)
    t, v = decision_record(edges, above)
    aperture = 8e-12
    height, width, margin = lane.slicer_eye(t, v, edges, above, aperture)
    # 36 mV at the decision instant; 20 mV at the crossing, 4 mV before it and 52 mV at twice the delay
    assert height == pytest.approx(2 * (OPEN + SLOPE * aperture), abs=0.2e-3)
    assert margin == pytest.approx(OPEN + SLOPE * aperture, abs=0.1e-3)
    assert lane.slicer_eye(t, v, edges, above, 0.0)[0] == pytest.approx(2 * OPEN, abs=0.2e-3)
    # open from 10 ps before the crossing to the search's end half a UI after the instant
    assert width == pytest.approx((OPEN / SLOPE + aperture + lane.UI / 2) / lane.UI, abs=0.01)


def test_decision_instants_follow_the_rising_clock_at_half_vdd():
    edges = 2e-9 + 2 * lane.UI * np.arange(12)
    wave = clocked_wave(edges)
    found = lane.slicer_decisions(wave, VDD)
    even = np.array([edge for edge, phase, _ in found if phase == "e"])
    odd = np.array([edge for edge, phase, _ in found if phase == "o"])
    # each phase's rising crossing, neither the falling one a quarter period later nor the other phase's
    assert even[:10] == pytest.approx(edges[:10], abs=0.2e-12)
    assert odd[:10] == pytest.approx(edges[:10] + lane.UI, abs=0.2e-12)
    assert all(level == 1 for _, _, level in found)
    above = np.array([True, False] * 6)
    t, v = decision_record(edges, above)
    height, _, _ = lane.slicer_eye(t, v, even[:12], above, 6e-12)
    assert height == pytest.approx(2 * (OPEN + SLOPE * 6e-12), abs=0.3e-3)


def test_worst_eye_takes_each_figure_from_its_own_slicer_in_either_order():
    figures = {}
    for index, name in enumerate(lane.DATA_SUMMERS):
        figures[f"eye_{name}_mv"] = 100.0 + index
        figures[f"eye_{name}_ui"] = 0.50 - 0.01 * index
    figures["eye_e1_mv"] = 60.0
    figures["eye_o0_ui"] = 0.31
    assert lane.worst_eye(figures) == (60.0, pytest.approx(0.31))
    figures["eye_o2_mv"], figures["eye_e1_mv"] = 55.0, 120.0
    figures["eye_o0_ui"], figures["eye_e0_ui"] = 0.52, 0.30
    assert lane.worst_eye(figures) == (55.0, pytest.approx(0.30))
    figures.update({f"eye_{name}_crossing_mv": 80.0 for name in lane.DATA_SUMMERS})
    figures.update({f"eye_{name}_crossing_ui": 0.4 for name in lane.DATA_SUMMERS})
    assert lane.worst_eye(figures, "_crossing") == (80.0, 0.4)
    del figures["eye_o1_mv"]
    with pytest.raises(KeyError):
        lane.worst_eye(figures)


def test_aperture_comes_from_the_model_parameter_file(tmp_path):
    # the committed ss set's 8.80 ps, in seconds
    assert lane.aperture_from(lane.ROOT / "tests" / "cases" / "model_params_ss.txt") == pytest.approx(8.79671e-12)
    with pytest.raises(ValueError, match="no model parameter file"):
        lane.aperture_from(tmp_path / "absent.txt")
    for text, reason in (("slicer_delay_ps 0 22\n", "no single aperture_ps"),
                         ("aperture_ps 0 8.8\naperture_ps 1 8.8\n", "no single aperture_ps"),
                         ("aperture_ps 0 8.8e-12\n", "outside"),
                         ("aperture_ps 0 40\n", "outside"),
                         ("aperture_ps zero 8.8\n", "garbled")):
        path = tmp_path / "params.txt"
        path.write_text(text)
        with pytest.raises(ValueError, match=reason):
            lane.aperture_from(path)


def test_codes_file_names_its_parameter_file(tmp_path):
    assert lane.parameters_beside(CODES) == CODES.parent / "params_tt.txt"
    path = tmp_path / "codes.toml"
    path.write_text("\n".join(line for line in CODES.read_text().splitlines() if "beside it" not in line))
    with pytest.raises(ValueError, match="names no model parameter file"):
        lane.parameters_beside(path)


def test_measure_without_an_aperture_fails(tmp_path):
    for aperture in (None, 0.0, 8e-24, -5e-12, 40e-12):
        with pytest.raises(ValueError, match="no slicer aperture"):
            lane.measure(tmp_path, ({"time": np.arange(3.0)}, []), [], [], None, VDD, VDD, aperture)


def test_read_path_passes_the_wire_factor_to_the_slice_alone():
    codes = slice_codes.load_codes(CODES)
    levels = [0, 1, 2, 3]
    plain = lane.read_path(levels, VDD, codes, [], None)
    estimated = lane.read_path(levels, VDD, codes, [], 1)
    assert "+ rx_slice" in plain and not any("wire_factor" in card for card in plain)
    assert "+ rx_slice wire_factor=1" in estimated
    assert [card for card in plain if card != "+ rx_slice"] == [card for card in estimated
                                                                 if card != "+ rx_slice wire_factor=1"]


def test_slicer_errors_compare_each_slicer_with_itself():
    model = {"e0": 100.0, "e1": 150.0, "e2": 120.0, "o0": 100.0, "o1": 150.0, "o2": 120.0}
    lane_eyes = dict(model, e2=100.0, o0=200.0)
    errors, worst = lane.slicer_errors_pct(model, lane_eyes)
    assert errors["e2"] == pytest.approx(20.0) and errors["o0"] == pytest.approx(50.0) and errors["e1"] == 0
    assert worst == ("o0", pytest.approx(50.0))
    # both smallest eyes are 100 mV here, which the slicer figure must not hide
    swapped = dict(lane_eyes, e2=200.0, o0=100.0)
    assert lane.slicer_errors_pct(model, swapped)[1] == ("e2", pytest.approx(40.0))


def test_slicer_errors_need_every_slicer():
    model = {"e0": 100.0, "e1": 150.0, "e2": 120.0, "o0": 100.0, "o1": 150.0, "o2": 120.0}
    with pytest.raises(ValueError):
        lane.slicer_errors_pct(model, {name: 1.0 for name in ("e0", "e1", "e2", "o0", "o1")})
    assert lane.slicer_errors_pct(model, dict(model, o2=0.0))[1] == ("o2", float("inf"))


# the decks of the two paths
def deck_nodes(cards):
    """Every net that a card of a deck touches, and the nets that a voltage source holds."""
    nodes, held = set(), set()
    text = "\n".join(cards).replace("\n+ ", " ")
    for card in text.split("\n"):
        fields = card.split()
        if not fields or fields[0][0] in "*.+" or fields[0].startswith("PWL"):
            continue
        kind = fields[0][0].upper()
        if kind in "RCV":
            nodes.update(fields[1:3])
            if kind == "V":
                held.add(fields[1])
        elif kind == "X":
            nodes.update(field for field in fields[1:-1] if "=" not in field and field != "rx_slice")
    return nodes, held


def test_write_and_read_decks_share_only_ground_and_held_supplies():
    codes = slice_codes.load_codes(CODES)
    write, read, aggressors = lane.patterns()
    write_cards = lane.supplies(lane.WRITE_NODES) + lane.write_path(write, VDD, VDD, aggressors)
    read_levels, read_aggressors = lane.read_deck_patterns(read, aggressors, 1, 2)
    read_cards = lane.supplies(lane.READ_NODES) + lane.read_path(read_levels, VDD, codes, read_aggressors)
    (write_nodes, write_held), (read_nodes, read_held) = deck_nodes(write_cards), deck_nodes(read_cards)
    shared = (write_nodes & read_nodes) - {"0"}
    assert shared == {"vdd_rx", "vddq_rx", "vddq_tx", "vbench", "code_high", "code_low"}
    assert shared <= write_held and shared <= read_held
    # the read deck has no transmitter supply or DRAM load, and the write deck no receiver slice
    assert "vdd_tx" not in read_nodes and "vdram" not in read_nodes and "rpad" not in write_nodes


def test_read_decks_take_the_compared_symbols_in_turn_after_their_own_warm_up():
    read = list(range(lane.WARMUP + lane.COMPARED + 40))
    aggressor = [-value for value in read]
    first, (first_aggressor,) = lane.read_deck_patterns(read, [aggressor], 0, 2)
    second, (second_aggressor,) = lane.read_deck_patterns(read, [aggressor], 1, 2)
    half = lane.COMPARED // 2
    assert first[lane.WARMUP:lane.WARMUP + half] == list(range(lane.WARMUP, lane.WARMUP + half))
    assert second[lane.WARMUP:lane.WARMUP + half] == list(range(lane.WARMUP + half, lane.WARMUP + lane.COMPARED))
    # the warm-up of the second deck is the symbols sent just before its share, on an even symbol
    assert second[:lane.WARMUP] == list(range(half, half + lane.WARMUP)) and half % 2 == 0
    assert second_aggressor == [-value for value in second] and first_aggressor == [-value for value in first]
    # one deck is the whole lane as it was
    whole, _ = lane.read_deck_patterns(read, [], 0, 1)
    assert whole == read and lane.read_stop(1) == pytest.approx(lane.READ_START + 288 * lane.UI + 2e-9)
    assert lane.read_stop(2) == pytest.approx(lane.READ_START + 160 * lane.UI + 2e-9)
    for index, decks in ((2, 2), (-1, 2), (0, 3), (0, 0)):
        with pytest.raises(ValueError):
            lane.read_deck_patterns(read, [], index, decks)
    with pytest.raises(ValueError):
        lane.read_deck_patterns(read[:-1], [], 1, 2)


def test_joined_records_lie_end_to_end_and_pool_their_eyes():
    first = np.arange(0.0, 4e-9, 1e-12)
    second = np.arange(0.0, 6e-9, 1e-12)
    # upper symbols at +50 and +30 mV, lower at -10 and -40 mV: the pooled eye is 40 mV, less than
    # either deck's own 60 and 70 mV
    values = [np.where(np.abs(first - 1e-9) < 0.2e-9, 50e-3, -10e-3),
              np.where(np.abs(second - 1e-9) < 0.2e-9, 30e-3, -40e-3)]
    record, shifts = lane.joined([{"time": first, "v(d)": values[0]}, {"time": second, "v(d)": values[1]}])
    assert shifts[0] == 0.0 and shifts[1] == pytest.approx(first[-1] + 1e-9)
    assert np.all(np.diff(record["time"]) > 0) and record["time"].size == record["v(d)"].size == first.size + second.size
    edges = np.array([1e-9, 2e-9])
    instants = np.concatenate([edges + shift for shift in shifts])
    above = np.array([True, False, True, False])
    height, _, margin = lane.slicer_eye(record["time"], record["v(d)"], instants, above, 0.0)
    assert height == pytest.approx(40e-3) and margin == pytest.approx(10e-3)
    assert lane.slicer_eye(first, values[0], edges, above[:2], 0.0)[0] == pytest.approx(60e-3)
    with pytest.raises(KeyError):
        lane.joined([{"time": first, "v(d)": values[0]}, {"time": second}])


def constant_record(stop, currents):
    t = np.linspace(0.0, stop, 2001)
    return {"time": t, **{f"i({name})": np.full_like(t, -amps) for name, amps in currents.items()}}


def test_energy_sums_each_rail_over_the_decks_that_draw_from_it():
    # 2 mA from vddq_tx and 1 mA into the DRAM load at 0.7 V on the write deck; the read decks 3 and
    # 5 mA from vdd_rx and 0.1 mA of leakage into the held-off driver; the write pin's receiver gives
    # 0.01 mA back
    write = constant_record(lane.WRITE_STOP, {"vvdd_tx": 0.0, "vvddq_tx": 2e-3, "vdram": 1e-3, "vvdd_rx": 0.0,
                                              "vvddq_rx": -1e-5})
    reads = [constant_record(lane.read_stop(2), {"vvdd_rx": amps, "vvddq_rx": 0.0, "vvddq_tx": 1e-4})
             for amps in (3e-3, 5e-3)]
    figures = lane.energy_figures(write, reads, VDD, VDD)
    per_bit = VDD * lane.UI / 2 * 1e12          # pJ a bit for each ampere
    assert figures["energy_tx_pj_per_bit"] == pytest.approx(per_bit * (3e-3 + 1e-4))
    assert figures["energy_rx_pj_per_bit"] == pytest.approx(per_bit * (4e-3 - 1e-5))
    assert figures["energy_pj_per_bit"] == pytest.approx(per_bit * (7e-3 + 1e-4 - 1e-5))
    # the read decks in the other order give the same, and a rail missing from a record fails
    assert lane.energy_figures(write, reads[::-1], VDD, VDD) == pytest.approx(figures)
    del reads[1]["i(vvddq_tx)"]
    with pytest.raises(KeyError):
        lane.energy_figures(write, reads, VDD, VDD)
    # a record that ends inside the window fails
    short = constant_record(lane.energy_window(lane.COMPARED)[1] - lane.UI, {name: 1e-3 for name in lane.RAIL_LEVELS})
    with pytest.raises(ValueError):
        lane.energy_figures(short, [short, short], VDD, VDD)


def spin(seconds):
    """Work that takes about seconds of CPU and returns them."""
    import time
    started = time.process_time()
    while time.process_time() - started < seconds:
        pass
    return seconds


def test_a_child_decks_cpu_counts_once_it_is_joined():
    decks = lane.Decks("spinning", spin, 0.4)
    assert decks.results.poll(60)
    before = lane.children_seconds()
    assert decks.join() == 0.4
    assert 0.35 < lane.children_seconds() - before < 1.5


def failing(reason):
    raise lane.SimulationError(reason)


def test_a_child_decks_failure_reaches_the_lane():
    with pytest.raises(lane.SimulationError, match="timestep too small"):
        lane.Decks("failing", failing, "timestep too small").join()
    with pytest.raises(lane.SimulationError, match="ended without a result"):
        lane.Decks("ending", lane.os._exit, 3).join()


def write_record(path, names, offset):
    rows = [" ".join(["time", *names])] + [" ".join(f"{value:g}" for value in [1e-12 * k] + [offset + k] * len(names))
                                            for k in range(3)]
    path.write_text("\n".join(rows) + "\n")


def test_records_take_every_read_deck_in_order_and_no_gap(tmp_path):
    write_record(tmp_path / "write.txt", lane.write_vectors(), 0)
    with pytest.raises(ValueError, match="no read decks"):
        lane.records(tmp_path)
    for number in (0, 1):
        write_record(tmp_path / f"read{number}.txt", lane.read_vectors(), 10 * (number + 1))
    (tmp_path / "read0_3ps.log").write_text("log")
    write, reads = lane.records(tmp_path)
    assert write["v(wfar)"][0] == 0 and [wave["v(clk1g)"][0] for wave in reads] == [10, 20]
    (tmp_path / "read1.txt").rename(tmp_path / "read2.txt")
    with pytest.raises(ValueError, match="numbered from read0"):
        lane.records(tmp_path)
    write_record(tmp_path / "read1.txt", lane.read_vectors()[1:], 0)
    with pytest.raises(WaveformError, match="no column"):
        lane.records(tmp_path)
