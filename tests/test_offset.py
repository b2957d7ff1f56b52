import re
import shutil
import subprocess
import sys

import numpy as np
import pytest

from escarp import offset

VDD = 0.7
OUTER = {"data": 64, "error": 128}
# a pass's codes with the data summers at one code and the error summers at another
ERROR_SUMMERS = ("ee", "oe")


def pass_codes(data, error):
    return {summer: error if summer in ERROR_SUMMERS else data for summer in offset.SUMMERS}
CASES = offset.ROOT / "tests" / "cases"


# netlist and mismatch

def test_subcircuits_reads_ports_and_fins_with_multipliers():
    cells = offset.subcircuits((CASES / "offset_cells.sp").read_text())
    ports, devices = cells["offset_pair"]
    assert ports == ["inp", "inn", "out", "vdd", "vss"]
    assert devices == [("nin", 12), ("nref", 12), ("ntail", 32), ("nload", 2)]
    assert cells["offset_empty"] == (["a", "b"], [])


def test_subcircuits_refuses_a_device_without_fins():
    with pytest.raises(offset.OffsetError):
        offset.subcircuits(".subckt bad a b\nNone a b b b nmos_lvt l=20n\n.ends\n")
    with pytest.raises(offset.OffsetError):
        offset.subcircuits(".subckt bad a b\nNzero a b b b nmos_lvt l=20n nfin=0\n.ends\n")


def many_devices():
    one = [(f"none{index}", 1) for index in range(3000)]
    four = [(f"nfour{index}", 4) for index in range(3000)]
    return {cell: ([], one + four) for cell in ("rx_vref", "rx_preamp", "rx_summer", "rx_slicer", "rx_bias")}


def test_mismatch_sigma_falls_with_the_root_of_the_fins():
    shifts = offset.mismatch(1, many_devices())
    one = np.array([value for device, value in shifts.items() if device.startswith("n.xvref_low.none")])
    four = np.array([value for device, value in shifts.items() if device.startswith("n.xvref_low.nfour")])
    assert np.std(one) == pytest.approx(10e-3, rel=0.06)
    assert np.std(four) == pytest.approx(5e-3, rel=0.06)


def test_mismatch_covers_every_block_and_repeats_for_a_seed():
    cells = many_devices()
    first, again, other = offset.mismatch(3, cells), offset.mismatch(3, cells), offset.mismatch(4, cells)
    assert first == again
    assert first != other
    instances = {device.split(".")[1] for device in first}
    assert len(instances) == 4 + 4 + 8 + 8 + 1 + 1
    assert {"xvref_err", "xpre_err", "xsoe", "xkoe", "xse0", "xke0", "xvcal", "xbias"} <= instances
    assert len(first) == 26 * 6000
    # the slicers' shifts go to their own transient, every other block's to the front end
    own, others = offset.slicer_shifts(first)
    assert {device.split(".")[1] for device in own} == {f"xk{summer}" for summer in offset.SUMMERS}
    assert len(own) + len(others) == len(first) and not set(own) & set(others)


def test_the_calibration_reference_and_bias_draw_last_and_leave_the_other_draws(monkeypatch):
    cells = many_devices()
    with_it = offset.mismatch(3, cells)
    placed = offset.instances()
    assert placed[-2:] == [("xvcal", "rx_vref"), ("xbias", "rx_bias")]
    monkeypatch.setattr(offset, "instances", lambda: placed[:-2])
    without = offset.mismatch(3, cells)
    assert list(with_it.items())[:len(without)] == list(without.items())


def test_mismatch_refuses_a_missing_block():
    cells = many_devices()
    del cells["rx_slicer"]
    with pytest.raises(offset.OffsetError):
        offset.mismatch(1, cells)
    cells = many_devices()
    cells["rx_preamp"] = ([], [])
    with pytest.raises(offset.OffsetError):
        offset.mismatch(1, cells)


# the byte's passes

def test_outer_codes_come_from_the_byte(tmp_path):
    assert offset.outer_codes() == OUTER
    other = tmp_path / "byte.sv"
    other.write_text("module b #(\n  parameter logic [7:0] DATA_OUTER_CODE = 8'd40,\n"
                     "  parameter logic [7:0] ERROR_OUTER_CODE = 8'd96,\n) ();\nendmodule\n")
    assert offset.outer_codes(other) == {"data": 40, "error": 96}
    other.write_text("module b #(parameter logic [7:0] DATA_OUTER_CODE = 8'd40) ();\nendmodule\n")
    with pytest.raises(offset.OffsetError, match="ERROR_OUTER_CODE"):
        offset.outer_codes(other)
    with pytest.raises(offset.OffsetError):
        offset.outer_codes(tmp_path / "absent.sv")


def test_lms_operates_the_outer_codes_that_the_byte_calibrates():
    # the outer data summers at half the reach and the error summers at the reach
    text = offset.LMS_RTL.read_text()
    reach = int(re.search(r"parameter logic \[7:0\] REACH = 8'd(\d+)", text).group(1))
    assert OUTER == {"data": reach // 2, "error": reach}
    assert "threshold[4 * phase] <= {1'b1, REACH >> 1};" in text
    assert "threshold[4 * phase + 2] <= {1'b0, REACH >> 1};" in text
    assert "threshold[4 * phase + 1] <= '0;" in text


def test_calibration_codes_come_from_the_byte(tmp_path):
    assert offset.calibration_codes() == (128, 10, 4)
    other = tmp_path / "byte.sv"
    other.write_text("module b #(\n  parameter logic [7:0] CAL_CODE = 8'd120,\n  parameter logic [7:0] CAL_DIFFERENCE = 8'd7,\n"
                     "  parameter int CAL_NUDGE = 3\n) ();\nendmodule\n")
    assert offset.calibration_codes(other) == (120, 7, 3)
    other.write_text("module b #(\n  parameter logic [7:0] CAL_CODE = 8'd120,\n  parameter int CAL_NUDGE = 3\n) ();\nendmodule\n")
    with pytest.raises(offset.OffsetError, match="CAL_DIFFERENCE"):
        offset.calibration_codes(other)


def test_reference_codes_come_from_the_training_start(tmp_path):
    data = {"vref_low": 56, "vref": 128, "vref_high": 200}
    assert offset.reference_codes() == {"zero": dict(data, vref_err=88), "plus": dict(data, vref_err=232),
                                        "minus": dict(data, vref_err=24)}
    other = tmp_path / "lms.sv"
    other.write_text("parameter logic [31:0] LEVEL_START = {8'd230, 8'd170, 8'd89, 8'd25}\n")
    data = {"vref_low": 57, "vref": 130, "vref_high": 200}
    assert offset.reference_codes(other) == {"zero": dict(data, vref_err=89), "plus": dict(data, vref_err=230),
                                             "minus": dict(data, vref_err=25)}
    other.write_text("parameter logic [31:0] LEVEL_BEGIN = 0\n")
    with pytest.raises(offset.OffsetError):
        offset.reference_codes(other)


def test_pass_centres_come_from_the_byte(tmp_path):
    assert offset.pass_centres() == {"zero": 128, "plus": 236, "minus": 20}
    other = tmp_path / "byte.sv"
    other.write_text("module b #(\n  parameter logic [7:0] CAL_CODE = 8'd120,\n  parameter logic [7:0] CAL_PLUS_CODE = 8'd200,\n"
                     "  parameter logic [7:0] CAL_MINUS_CODE = 8'd30,\n) ();\nendmodule\n")
    assert offset.pass_centres(other) == {"zero": 120, "plus": 200, "minus": 30}
    other.write_text("module b #(\n  parameter logic [7:0] CAL_CODE = 8'd120,\n  parameter logic [7:0] CAL_PLUS_CODE = 8'd200\n) ();\nendmodule\n")
    with pytest.raises(offset.OffsetError, match="CAL_MINUS_CODE"):
        offset.pass_centres(other)


def test_each_pass_puts_the_calibration_reference_on_its_code_and_the_references_its_difference_away():
    calibration = (128, 5, 4)
    centres = {"zero": 128, "plus": 230, "minus": 20}
    for name, moved, data, error in (("zero", 128, 128, 128), ("plus", 230, 225, 220), ("minus", 20, 25, 30)):
        codes = offset.pass_references(name, calibration, centres)
        assert codes == {"vref_low": data, "vref": data, "vref_high": data, "vref_err": error, "vcal": moved}
    # a reference beyond the ladder is refused
    with pytest.raises(offset.OffsetError, match="minus"):
        offset.pass_references("minus", calibration, dict(centres, minus=250))
    with pytest.raises(offset.OffsetError, match="plus"):
        offset.pass_references("plus", calibration, dict(centres, plus=8))
    operating = offset.operating_references(offset.reference_codes()["minus"], calibration)
    assert operating == {"vref_low": 56, "vref": 128, "vref_high": 200, "vref_err": 24, "vcal": 128}
    assert offset.pass_code("plus", "e0", OUTER) == 64 and offset.pass_code("minus", "o1", OUTER) == -64
    assert offset.pass_code("plus", "oe", OUTER) == 128 and offset.pass_code("minus", "ee", OUTER) == -128
    assert offset.pass_code("zero", "ee", OUTER) == 0 and offset.pass_code("zero", "e2", OUTER) == 0
    # the error preamp sees twice the difference: its outer code stands for twice the steps
    assert offset.target_steps(10) == {"vref_low": 10, "vref": 10, "vref_high": 10, "vref_err": 20, "vcal": 10}


def test_every_summer_is_read_where_the_byte_operates_it():
    assert offset.OPERATING["e0"] == offset.OPERATING["o0"] == ("minus",)
    assert offset.OPERATING["e1"] == offset.OPERATING["o1"] == ("zero",)
    assert offset.OPERATING["e2"] == offset.OPERATING["o2"] == ("plus",)
    assert set(offset.OPERATING["ee"]) == set(offset.OPERATING["oe"]) == {"zero", "plus", "minus"}
    assert set(offset.OPERATING) == set(offset.SUMMERS)


def test_zero_crossing_of_a_known_line_and_curve():
    x = np.linspace(-2e-3, 2e-3, 9)
    crossing, slope = offset.zero_crossing(x, 6.5 * (x - 0.37e-3))
    assert crossing == pytest.approx(0.37e-3, abs=1e-9)
    assert slope == pytest.approx(6.5, rel=1e-6)
    x = np.linspace(10e-3, 60e-3, 21)
    crossing, slope = offset.zero_crossing(x, 5.0 * (x - 31.3e-3) - 40.0 * (x - 31.3e-3) ** 2)
    assert crossing == pytest.approx(31.3e-3, abs=2e-6)
    assert slope == pytest.approx(5.0, rel=1e-3)


def test_zero_crossing_refuses_no_crossing_two_crossings_or_disorder():
    x = np.linspace(-2e-3, 2e-3, 9)
    with pytest.raises(offset.OffsetError):
        offset.zero_crossing(x, x + 5e-3)
    with pytest.raises(offset.OffsetError):
        offset.zero_crossing(x, (x - 1e-3) * (x + 1e-3))
    with pytest.raises(offset.OffsetError):
        offset.zero_crossing(x[::-1], x)
    with pytest.raises(offset.OffsetError):
        offset.zero_crossing(x[:3], x[:3])


def test_trim_margins_take_the_worse_side_less_the_pass_code():
    trim = {"e0": (0.12, -0.10)}
    shifts = {("e0", "zero"): 0.0, ("e0", "plus"): 0.003, ("e0", "minus"): -0.0035}
    margins = offset.trim_margins(trim, shifts)
    assert margins[("e0", "zero")] == pytest.approx(0.10)
    assert margins[("e0", "plus")] == pytest.approx(0.10 - 0.003)
    assert margins[("e0", "minus")] == pytest.approx(0.10 + 0.0035)


def test_process_of_a_header_and_its_steps():
    assert offset.process_of(".include /opt/pdk/asap7/models/ngspice/7nm_FF.pm\n.temp 0\n") == "ff"
    assert offset.process_of(".include /kit/7nm_TT.pm\n") == "tt"
    with pytest.raises(offset.OffsetError):
        offset.process_of(".include /kit/other.pm\n")
    for steps in offset.STEPS_TRIED.values():
        assert list(steps) == sorted(steps, reverse=True)


# the byte's settings and the trained weights

def test_logic_parameters_come_from_the_byte_and_offset_cal(tmp_path):
    assert offset.logic_parameters() == {"VOTES": 3, "SETTLE": 12, "NUDGE": 4, "HIGH_SIGN": 0}
    byte = tmp_path / "byte.sv"
    byte.write_text("module b #(parameter int WAIT = 7, parameter int CAL_NUDGE = 2) ();\n"
                    "  offset_cal #(.SLICERS(8), .VOTES(5), .SETTLE(WAIT), .NUDGE(CAL_NUDGE)) calibration (.clk(clk));\n"
                    "endmodule\n")
    assert offset.logic_parameters(byte) == {"VOTES": 5, "SETTLE": 7, "NUDGE": 2, "HIGH_SIGN": 0}
    byte.write_text("module b ();\n  offset_cal #(.SLICERS(8), .SETTLE(3), .NUDGE(1)) calibration (.clk(clk));\nendmodule\n")
    with pytest.raises(offset.OffsetError, match="VOTES"):
        offset.logic_parameters(byte)
    byte.write_text("module b ();\nendmodule\n")
    with pytest.raises(offset.OffsetError):
        offset.logic_parameters(byte)


def test_trained_weights_come_from_the_lane_codes(tmp_path):
    weights = offset.trained_weights()
    assert set(weights) == set(offset.SUMMERS)
    assert weights["e0"] == 23 and weights["o0"] == 22
    codes = tmp_path / "codes.toml"
    codes.write_text("\n".join(f"[summer.{summer}]\nweight = 9\n" for summer in offset.SUMMERS[:-1]))
    with pytest.raises(offset.OffsetError, match="weight"):
        offset.trained_weights(codes)
    codes.write_text("\n".join(f"[summer.{summer}]\nweight = 32\n" for summer in offset.SUMMERS))
    with pytest.raises(offset.OffsetError, match="0 to 31"):
        offset.trained_weights(codes)
    codes.write_text("[summer.e0\n")
    with pytest.raises(offset.OffsetError):
        offset.trained_weights(codes)
    with pytest.raises(offset.OffsetError):
        offset.trained_weights(tmp_path / "absent.toml")


# levels of the code sources

def test_summer_levels_set_every_threshold_trim_and_weight_bit():
    levels = offset.summer_levels("e0", -37, (1, 6), 23, VDD)
    assert len(levels) == 9 + 5 + 5
    assert [levels[f"vthr_e0_t{index}"] for index in range(8)] == [VDD, 0, VDD, 0, 0, VDD, 0, 0]
    assert levels["vthr_e0_ts"] == VDD
    assert [levels[f"vtrim_e0_r{index}"] for index in range(4)] == [0, VDD, VDD, 0] and levels["vtrim_e0_rs"] == VDD
    assert [levels[f"vweight_e0_w{index}"] for index in range(5)] == [VDD, VDD, VDD, 0, VDD]
    assert offset.summer_levels("o2", 5, (0, 0), 0, VDD)["vthr_o2_ts"] == 0


def test_references_and_dfe_levels():
    levels = offset.reference_levels({"vref_low": 56, "vref": 128, "vref_high": 200, "vref_err": 24, "vcal": 1}, VDD)
    assert len(levels) == 5 * 8
    assert [levels[f"vcode_vref_low_{index}"] for index in range(8)] == [0, 0, 0, VDD, VDD, VDD, 0, 0]
    assert levels["vcode_vcal_0"] == VDD and levels["vcode_vref_7"] == VDD
    # level 1: only the low slicers decide high; level 2 the low and middle ones
    one, two = offset.dfe_levels(1, VDD), offset.dfe_levels(2, VDD)
    for phase in "eo":
        assert [one[f"vdfe_{phase}{index}_q"] for index in range(3)] == [VDD, 0, 0]
        assert [two[f"vdfe_{phase}{index}_q"] for index in range(3)] == [VDD, VDD, 0]
        assert all(one[f"vdfe_{phase}{index}_qb"] == VDD - one[f"vdfe_{phase}{index}_q"] for index in range(3))
    assert len(one) == 12


# decks

def bench_cells():
    return offset.subcircuits("\n".join((offset.ROOT / "circuits" / f"{cell}.sp").read_text() for cell in offset.CELLS))


def elements(deck):
    return [line for line in deck.split(".control")[0].split("\n") if line and line[0] not in "*.+"]


def test_front_end_deck_has_a_source_for_every_level_the_loop_sets():
    cells = bench_cells()
    pads = {name: 0.5 + 0.01 * index for index, name in enumerate(offset.THRESHOLDS)}
    deck = offset.front_end_deck("header.spice", "cells.spice", cells, pads)
    sources = {line.split()[0].lower() for line in elements(deck) if line[0] in "Vv"}
    levels = {}
    for summer in offset.SUMMERS:
        levels.update(offset.summer_levels(summer, 3, (1, 2), 4, VDD))
    levels.update(offset.reference_levels(dict.fromkeys(offset.REFERENCE_NODES, 100), VDD))
    levels.update(offset.dfe_levels(1, VDD))
    levels.update({"vcal_level": VDD}, **{f"vpad_{name}": 0.5 for name in offset.THRESHOLDS})
    assert set(levels) <= sources
    assert {"vsweep", "vvdd", "vvddq"} <= sources
    # every code port, the short and the slicer outputs through a register-like output
    for summer in offset.SUMMERS:
        assert f"Rc_{summer}_t7 c_{summer}_t7 thr_{summer}_t7 5000" in deck
        assert f"Rc_{summer}_rs c_{summer}_rs trim_{summer}_rs 5000" in deck
        assert f"Rc_{summer}_w4 c_{summer}_w4 weight_{summer}_w4 5000" in deck
    assert "Rq_o1_qb o1_qb dfe_o1_qb 5000" in deck and "Rc_cal c_cal cal_level 5000" in deck
    assert "Vpad_mid pad_source_mid sweep dc 0.51" in deck
    # the even summers take the odd slicers' outputs, each preamp feeds its two summers
    line = next(line for line in elements(deck) if line.startswith("xse1 "))
    assert line.split()[1:5] == ["pre_p", "pre_n", "e1_p", "e1_n"] and "o0_q" in line and "e0_q" not in line
    # no dependent or behavioural source anywhere
    assert not [line for line in elements(deck) if line[0].upper() in "BEFGH"]
    assert "gminsteps=0" in deck and deck.rstrip().endswith(".end")


def test_slicer_deck_mismatches_only_the_slicers_behind_the_summer_load_and_clock_buffer():
    cells = bench_cells()
    shifts = {"n.xke0.ninp": 1e-3, "n.xkoe.ntail": -2e-3}
    deck = offset.slicer_deck("header.spice", "cells.spice", cells, (0.41, 0.5), shifts, VDD, 5e-12)
    assert "alter @n.xke0.ninp[delvtrand] = 1.000000e-03" in deck
    assert "alter @n.xkoe.ntail[delvtrand] = -2.000000e-03" in deck
    for summer in offset.SUMMERS:
        assert f"Rsummer_{summer}_p source_{summer}_p {summer}_p {{6k*rfactor}}" in deck
        assert f"Vin_{summer}_n source_{summer}_n 0 dc 0.41" in deck
    # each phase's clock through the buffer, with four slicers on it
    assert "xclock_even clock_in_even clk_even vdd 0 rx_strobe_driver" in deck
    assert sum(1 for line in elements(deck) if line.startswith("xk") and line.split()[3] == "clk_odd") == 4
    assert sum(1 for line in elements(deck) if line.split()[0][:-1] == "Ngate_e1_q") == offset.DFE_GATES
    assert not [line for line in elements(deck) if line[0].upper() in "BEFGH"]
    # the deck reads every slicer at every step and prints both bounds at each common mode
    stops = offset.slicer_events()
    assert [stop[0] for stop in stops] == sorted(stop[0] for stop in stops)
    assert len(stops) == 2 * 2 * offset.SLICER_STEPS
    assert deck.count("echo \"slicer_low_") == deck.count("echo \"slicer_high_") == 2 * len(offset.SUMMERS)
    assert offset.slicer_stop() > stops[-1][0]


def test_slicer_periods_follow_each_other_with_a_settling_period():
    first, second = offset.slicer_periods(0), offset.slicer_periods(1)
    assert first[0] == offset.SLICER_SETTLE and len(first) == len(second) == offset.SLICER_STEPS
    assert second[0] == first[-1] + 1 + offset.SLICER_SETTLE


# the StrongARMs' thresholds

def bisection(trip, steps=offset.SLICER_STEPS, window=offset.SLICER_WINDOW, invert=False):
    """Candidates and decisions of a bisection towards a known threshold."""
    low, high, candidate = -window, window, 0.0
    candidates, decisions = [], []
    for _ in range(steps):
        decided = (candidate > trip) != invert
        candidates.append(candidate)
        decisions.append(decided)
        low, high = (low, candidate) if decided else (candidate, high)
        candidate = (low + high) / 2
    return candidates, decisions, low, high


@pytest.mark.parametrize("trip", [3.1e-3, -7.77e-3, 0.05e-3, -0.05e-3, 20e-3])
def test_bisect_record_brackets_a_known_threshold(trip):
    candidates, decisions, low, high = bisection(trip)
    found, found_low, found_high = offset.bisect_record(decisions, (-offset.SLICER_WINDOW, offset.SLICER_WINDOW))
    assert found == pytest.approx(candidates, abs=1e-12)
    assert found_low < trip < found_high
    assert found_high - found_low == pytest.approx(2 * offset.SLICER_WINDOW / 2 ** offset.SLICER_STEPS)


def test_bisect_record_refuses_a_threshold_outside_the_window_or_too_few_decisions():
    window = (-offset.SLICER_WINDOW, offset.SLICER_WINDOW)
    for trip in (1.01 * offset.SLICER_WINDOW, -1.01 * offset.SLICER_WINDOW):
        with pytest.raises(offset.OffsetError):
            offset.bisect_record(bisection(trip)[1], window)
    with pytest.raises(offset.OffsetError):
        offset.bisect_record([True], window)


COMMONS = (0.41, 0.50)
TRIPS = {summer: ((index - 3.5) * 1.3e-3, (index - 3.5) * 1.3e-3 + 0.4e-3) for index, summer in enumerate(offset.SUMMERS)}


def slicer_record(trips=TRIPS, lag=0.0):
    """A made-up slicer transient: each slicer's sources follow its bisection towards its known
    thresholds at each common mode, and its output shows each decision from its read until the next
    clock edge of its phase."""
    t = np.arange(0.0, offset.slicer_stop() + 50e-12, 1e-12)
    record = {"time": t, "v(clk_even)": np.zeros_like(t), "v(clk_odd)": np.zeros_like(t)}
    printed = {}
    for summer in offset.SUMMERS:
        phase = offset.phase_of(summer)
        q, difference = np.zeros_like(t), np.zeros_like(t)
        for common in (0, 1):
            candidates, decisions, low, high = bisection(trips[summer][common])
            for period, candidate, decided in zip(offset.slicer_periods(common), candidates, decisions):
                start = offset.edge(period, phase)
                before = (t >= start - 100e-12) & (t < start + lag)
                difference[before] = candidate
                q[(t >= start + 20e-12) & (t < start + offset.PERIOD)] = VDD * decided
            printed[f"slicer_low_{common}_{summer}_uv"] = 1e6 * low
            printed[f"slicer_high_{common}_{summer}_uv"] = 1e6 * high
        record[f"v({summer}_p)"] = 0.45 + difference / 2
        record[f"v({summer}_n)"] = 0.45 - difference / 2
        record[f"v({summer}_q)"] = q
    return record, printed


def test_read_slicers_finds_the_known_thresholds_at_each_common_mode():
    record, printed = slicer_record()
    found, marginal = offset.read_slicers(record, printed, COMMONS, VDD)
    assert marginal == 0
    resolution = offset.SLICER_WINDOW / 2 ** offset.SLICER_STEPS
    for summer, (first, second) in TRIPS.items():
        assert [row[0] for row in found[summer]] == list(COMMONS)
        assert found[summer][0][1] == pytest.approx(first, abs=resolution)
        assert found[summer][1][1] == pytest.approx(second, abs=resolution)


def test_read_slicers_refuses_printed_bounds_that_differ_or_are_missing():
    record, printed = slicer_record()
    printed["slicer_high_1_o2_uv"] += 50.0
    with pytest.raises(offset.OffsetError, match="o2"):
        offset.read_slicers(record, printed, COMMONS, VDD)
    record, printed = slicer_record()
    del printed["slicer_low_0_e1_uv"]
    with pytest.raises(offset.OffsetError, match="e1"):
        offset.read_slicers(record, printed, COMMONS, VDD)


def test_read_slicers_refuses_an_input_that_did_not_follow_its_bisection():
    record, printed = slicer_record()
    record["v(ee_p)"] = record["v(ee_p)"] + 1e-3
    with pytest.raises(offset.OffsetError, match="ee"):
        offset.read_slicers(record, printed, COMMONS, VDD)


def test_slicer_threshold_lies_on_the_line_through_its_two_common_modes():
    rows = [(0.40, -2e-3), (0.50, 1e-3)]
    assert offset.slicer_threshold(rows, 0.40) == pytest.approx(-2e-3)
    assert offset.slicer_threshold(rows, 0.45) == pytest.approx(-0.5e-3)
    assert offset.slicer_threshold(rows, 0.52) == pytest.approx(1.6e-3)
    with pytest.raises(offset.OffsetError):
        offset.slicer_threshold([(0.4, 0.0), (0.4, 1e-3)], 0.4)


def test_decide_takes_each_slicer_threshold_at_its_summer_common_mode():
    slicers = {summer: [(0.40, 1e-3), (0.50, 3e-3)] for summer in offset.SUMMERS}
    values = {"difference": dict.fromkeys(offset.SUMMERS, 2.5e-3), "common": dict.fromkeys(offset.SUMMERS, 0.45)}
    values["common"]["o1"] = 0.48                   # threshold 2.6 mV there
    values["difference"]["e2"] = 1.5e-3
    decisions, margins = offset.decide(values, slicers)
    assert decisions["e0"] and decisions["ee"] and not decisions["o1"] and not decisions["e2"]
    assert margins["e0"] == pytest.approx(0.5e-3) and margins["o1"] == pytest.approx(-0.1e-3)


# offset_cal in the loop

def test_code_word_and_logic_state_round_the_packing():
    codes = dict(zip(offset.SUMMERS, [0, 64, -64, 128, -128, 5, -255, 255]))
    word = offset.code_word(codes)
    for index, summer in enumerate(offset.SUMMERS):
        assert offset.sign_magnitude(word >> (9 * index), 8) == codes[summer]
    with pytest.raises(offset.OffsetError):
        offset.code_word(dict(codes, e0=256))
    # summer 1 flagged; summer 0 trim -3 and vernier -33, summer 7 trim +15 and vernier +5, its code -2
    line = "clock 0 1 1 02 01 f0000003 {:018x} {:014x}".format((0x102 << 63), (0x61 << 0) | (0x05 << 49))
    state = offset.logic_state(line)
    assert state["done"] and state["failed"] and not state["busy"]
    assert state["summers"]["e1"]["failed"] and not state["summers"]["e0"]["failed"]
    assert state["summers"]["e0"]["trim"] == (1, 3) and offset.trim_value((1, 3)) == -3
    assert state["summers"]["oe"]["trim"] == (0, 15)
    assert state["summers"]["e0"]["vernier"] == -33 and state["summers"]["oe"]["vernier"] == 5
    assert state["summers"]["oe"]["threshold"] == -2 and state["summers"]["e0"]["threshold"] == 0


@pytest.mark.parametrize("line", ["clock 0 1 0 00 00 00000000 0", "clock 0 1 0 00 00 0000000x 0 0",
                                  "", "ticks 0 1 0 00 00 00000000 0 0", "clock 0 1 0 00 00 00000000 0 0 1"])
def test_logic_state_refuses_a_garbled_line(line):
    with pytest.raises(offset.OffsetError):
        offset.logic_state(line)


def test_dfe_shift_is_half_the_weight_s_step_in_threshold_codes():
    # 40 eighths a weight code: 2.5 codes a weight code for half a step, rounded
    assert offset.dfe_shift(23, 40) == 58 and offset.dfe_shift(22, 40) == 55 and offset.dfe_shift(0, 40) == 0
    assert offset.dfe_shift(31, 40) == 78 and offset.dfe_shift(1, 40) == 3
    assert offset.dfe_shift(31, 200) == 255


def test_mean_vernier_and_applied_threshold():
    assert offset.mean_vernier(7, 4) == 5 and offset.mean_vernier(-7, -4) == -6 and offset.mean_vernier(-63, 63) == 0
    assert offset.applied_threshold(-128, -5) == -133 and offset.applied_threshold(250, 20) == 255
    assert offset.applied_threshold(-250, -20) == -255


def code_of(levels, summer, kind, ports, sign):
    magnitude = sum(int(levels[f"v{kind}_{summer}_{port}"] > VDD / 2) << index for index, port in enumerate(ports))
    return -magnitude if levels[f"v{kind}_{summer}_{sign}"] > VDD / 2 else magnitude


class Loop:
    """A made-up front end: each summer's output falls by TRIM_STEP a trim code and CODE_STEP a
    threshold code from its own offset, as rx_summer's do, at one common mode."""
    TRIM_STEP, CODE_STEP = 6.5e-3, 0.9e-3

    def __init__(self, offsets, dfe=0.0):
        self.offsets, self.dfe, self.levels, self.points = offsets, dfe, {}, 0

    def operating_point(self, levels):
        self.levels.update(levels)
        self.points += 1
        found = {"difference": {}, "common": dict.fromkeys(offset.SUMMERS, 0.45)}
        level = 1 if self.levels["vdfe_e1_q"] < VDD / 2 else 2
        for summer in offset.SUMMERS:
            trim = code_of(self.levels, summer, "trim", ["r0", "r1", "r2", "r3"], "rs")
            code = code_of(self.levels, summer, "thr", [f"t{index}" for index in range(8)], "ts")
            weight = sum(int(self.levels[f"vweight_{summer}_w{index}"] > VDD / 2) << index for index in range(5))
            # a previous symbol at level 1 raises the output, as the circuit's DFE does
            dfe = self.dfe * weight * (1 if level == 1 else -1)
            found["difference"][summer] = self.offsets[summer] + dfe - self.TRIM_STEP * trim - self.CODE_STEP * code
        return found


def loop_logic(tmp_path):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog is not installed")
    program = offset.compile_logic(tmp_path, offset.RTL, offset.logic_parameters())
    logic = offset.Logic(program, tmp_path)
    logic.clock(True, False, False, dict.fromkeys(offset.SUMMERS, False), dict.fromkeys(offset.SUMMERS, 0))
    return logic


SLICERS = {summer: [(0.40, 1e-3), (0.50, 1e-3)] for summer in offset.SUMMERS}
OFFSETS = dict(zip(offset.SUMMERS, [30e-3, -41.3e-3, 2.2e-3, -0.4e-3, 77.7e-3, -12e-3, 51.05e-3, -85e-3]))


def test_the_loop_trims_and_then_verniers_every_summer_to_within_a_code(tmp_path):
    logic = loop_logic(tmp_path)
    front = Loop(OFFSETS)
    levels = offset.dfe_levels(1, VDD)
    zero = dict.fromkeys(offset.SUMMERS, 0)
    try:
        found, clocks = offset.run_pass(logic, front, SLICERS, "zero", levels, OUTER, zero, VDD)
        trims = {summer: outcome["trim"] for summer, outcome in found.items()}
        tuned, _ = offset.run_pass(logic, front, SLICERS, "zero", levels, OUTER, zero, VDD, "verniers", trims)
    finally:
        logic.close()
    assert 0 < clocks < offset.LOOP_CLOCKS
    # the untrimmed margin is the offset less the slicer's own threshold
    assert found["e0"]["margin"] == pytest.approx(29e-3)
    for summer, seen in OFFSETS.items():
        trim = offset.trim_value(trims[summer])
        residual = seen - 1e-3 - Loop.TRIM_STEP * trim - Loop.CODE_STEP * found[summer]["vernier"]
        assert abs(residual) <= Loop.CODE_STEP, summer
        assert abs(seen - 1e-3 - Loop.TRIM_STEP * trim) <= Loop.TRIM_STEP, summer
        assert not found[summer]["failed"] and not tuned[summer]["failed"], summer
        # the vernier alone at the trims held finds the whole pass's vernier again
        assert tuned[summer]["trim"] == trims[summer] and tuned[summer]["vernier"] == found[summer]["vernier"], summer
    with pytest.raises(offset.OffsetError):
        offset.run_pass(None, front, SLICERS, "zero", levels, OUTER, zero, VDD, "coarse")


def test_the_loop_flags_a_summer_beyond_its_trim_range(tmp_path):
    logic = loop_logic(tmp_path)
    try:
        found, _ = offset.run_pass(logic, Loop(dict(OFFSETS, o1=0.2)), SLICERS, "zero", offset.dfe_levels(1, VDD), OUTER,
                                   dict.fromkeys(offset.SUMMERS, 0), VDD)
    finally:
        logic.close()
    assert found["o1"]["failed"] and found["o1"]["trim"] == (0, 15)
    assert not any(found[summer]["failed"] for summer in offset.SUMMERS if summer != "o1")


def test_the_mean_of_the_dfe_levels_takes_out_the_dfe_term(tmp_path):
    # each level's search starts from the code that half the weight's step stands for, as the byte's does
    logic = loop_logic(tmp_path)
    front = Loop(OFFSETS, dfe=2.5e-3)
    weights = dict.fromkeys(offset.SUMMERS, 20)
    zero = dict.fromkeys(offset.SUMMERS, 0)
    shift = round(2.5e-3 * 20 / Loop.CODE_STEP)
    try:
        found, _ = offset.run_pass(logic, front, SLICERS, "zero", offset.dfe_levels(1, VDD), OUTER, zero, VDD)
        trims = {summer: outcome["trim"] for summer, outcome in found.items()}
        tuned = [offset.run_pass(logic, front, SLICERS, "zero", offset.dfe_levels(level, VDD), OUTER, weights, VDD,
                                 "verniers", trims, dict.fromkeys(offset.SUMMERS, sign * shift))[0]
                 for level, sign in ((1, 1), (2, -1))]
    finally:
        logic.close()
    for summer, seen in OFFSETS.items():
        first, second = (outcome[summer]["vernier"] for outcome in tuned)
        assert not tuned[0][summer]["failed"] and not tuned[1][summer]["failed"], summer
        mean = offset.mean_vernier(first, second)
        residual = seen - 1e-3 - Loop.TRIM_STEP * offset.trim_value(trims[summer]) - Loop.CODE_STEP * mean
        assert abs(residual) <= 1.5 * Loop.CODE_STEP, summer
        # the levels' terms, 50 mV each way, lie in the codes the searches started from
        assert abs(second - first) <= 2, summer


def test_compile_logic_refuses_a_missing_source(tmp_path):
    with pytest.raises(offset.OffsetError):
        offset.compile_logic(tmp_path, tmp_path / "absent.sv", offset.logic_parameters())


# the residual from a pad sweep

def window_record(crossings, gains, references, slicer=1e-3, sweep=offset.SWEEP):
    """A made-up pad sweep: each summer's output rises through its slicer's threshold with a little
    curvature where the pad passes its crossing (V from the pad's centre)."""
    pad = np.arange(sweep[0], sweep[1] + sweep[2] / 2, sweep[2])
    record = {"v-sweep": pad}
    for summer in offset.SUMMERS:
        x = pad - crossings[summer]
        record[f"difference_{summer}"] = slicer + gains[summer] * x - 2.0 * x ** 2
        record[f"common_{summer}"] = np.full_like(pad, 0.45)
    for node, value in references.items():
        record[f"v({node})"] = np.full_like(pad, value)
    return record


CROSSINGS = dict(zip(offset.SUMMERS, [1.5e-3, -2.25e-3, 0.3e-3, 9.1e-3, -10.7e-3, 0.0, 4.4e-3, -0.8e-3]))
GAINS = dict(zip(offset.SUMMERS, [5.0, 5.5, 6.0, 4.8, 5.2, 5.9, 6.1, 4.9]))
REFERENCES = {"vref_low": 0.4431, "vref": 0.5252, "vref_high": 0.6072, "vref_err": 0.6271, "vcal": 0.5}


def test_residuals_read_each_summer_against_its_target_at_the_summer_output():
    centres = {"low": 0.4331, "mid": 0.5250, "high": 0.6172, "err": 0.6471}
    # the targets: the reference as swept, moved by the steps the window's code stands for
    targets = {"low": ("vref_low", -10.1e-3), "mid": ("vref", 0.0), "high": ("vref_high", 9.8e-3), "err": ("vref_err", 19.6e-3)}
    slicers = {summer: [(0.40, 1e-3), (0.50, 1e-3)] for summer in offset.SUMMERS}
    found = offset.residuals(window_record(CROSSINGS, GAINS, REFERENCES), slicers, centres, targets)
    for summer in offset.SUMMERS:
        threshold = offset.THRESHOLD_OF[summer]
        node, step = targets[threshold]
        pad = centres[threshold] + CROSSINGS[summer] - (REFERENCES[node] + step)
        assert found[summer]["pad_mv"] == pytest.approx(1e3 * pad, abs=1e-4), summer
        assert found[summer]["gain"] == pytest.approx(GAINS[summer], rel=1e-3), summer
        assert found[summer]["mv"] == pytest.approx(1e3 * pad * GAINS[summer], abs=1e-3), summer
    # a known pair: e0 crosses 1.5 mV above its centre, which sits 0.1 mV above its target
    assert found["e0"]["pad_mv"] == pytest.approx(1.6, abs=1e-4)
    assert found["e0"]["mv"] == pytest.approx(8.0, abs=1e-3)


def test_residuals_refuse_a_crossing_outside_the_sweep_or_a_falling_output():
    centres = dict.fromkeys(offset.THRESHOLDS, 0.5)
    targets = {name: (reference, 0.0) for name, (reference, _, _) in offset.THRESHOLDS.items()}
    slicers = {summer: [(0.40, 1e-3), (0.50, 1e-3)] for summer in offset.SUMMERS}
    with pytest.raises(offset.OffsetError, match="o1"):
        offset.residuals(window_record(dict(CROSSINGS, o1=30e-3), GAINS, REFERENCES), slicers, centres, targets)
    falling = window_record(CROSSINGS, dict(GAINS, e2=-6.0), REFERENCES)
    with pytest.raises(offset.OffsetError, match="e2"):
        offset.residuals(falling, slicers, centres, targets)


def test_operating_values_need_every_summer_and_reference():
    lines = [f"difference_{summer}_mv = 1.5" for summer in offset.SUMMERS]
    lines += [f"common_{summer}_mv = 450" for summer in offset.SUMMERS]
    lines += [f"reference_{reference}_mv = 500" for reference in offset.REFERENCE_NODES]
    values = offset.operating_values(lines)
    assert values["difference"]["oe"] == pytest.approx(1.5e-3) and values["common"]["e0"] == pytest.approx(0.45)
    with pytest.raises(offset.OffsetError, match="difference_e2"):
        offset.operating_values([line for line in lines if "difference_e2" not in line])
    with pytest.raises(offset.OffsetError):
        offset.operating_values([line.replace("1.5", "nan?") for line in lines])


# the pipes

def test_a_pipe_reads_up_to_its_marker_and_fails_on_a_silent_or_ended_program(tmp_path):
    pipe = offset.Pipe(["sh"], tmp_path, None, "sh")
    pipe.send("echo one\necho two\necho marker\n")
    assert pipe.until("marker") == ["one", "two"]
    with pytest.raises(offset.spice.SimulationError, match="no answer"):
        pipe.line(0.5)
    pipe.send("exit 3\n")
    with pytest.raises(offset.spice.SimulationError, match="ended"):
        pipe.line(5)
    pipe.close()


def test_the_front_end_fails_on_a_fatal_line(tmp_path):
    # sh stands in for ngspice: it runs the echo lines and refuses the analyses
    front = object.__new__(offset.FrontEnd)
    front.folder, front.count, front.levels, front.points = tmp_path, 0, {}, 0
    front.pipe = offset.Pipe(["sh"], tmp_path, None, "sh")
    try:
        assert front.command(["echo difference_e0_mv = 2"]) == ["difference_e0_mv = 2"]
        with pytest.raises(offset.spice.SimulationError, match="failed"):
            front.command(["echo 'Error: no convergence in op'"])
        with pytest.raises(offset.spice.SimulationError):
            front.command(["echo 'doAnalyses: op simulation(s) aborted'"])
        # an operating point whose values never print fails
        with pytest.raises((offset.OffsetError, offset.spice.SimulationError)):
            front.operating_point({"vsweep": 0.0})
    finally:
        front.pipe.close()
    assert front.changes({"vsweep": 0.0, "vcal_level": 0.7}) == ["alter vcal_level dc = 0.7"]


# figures

def seed_rows(values, names):
    base = {"search_failed": False, "untrimmed_mv": 0.0, "slicer_mv": 1.0, "slicer_high_mv": 1.5, "marginal": 0,
            "step_ps": 5.0, "clocks": 800, "points": 120}
    for name in offset.PASSES:
        base.update({f"trim_{name}": 0, f"vernier_{name}": 0, "vernier_level_1": -40, "vernier_level_2": 40})
        for key in ("mv", "pad_mv", "gain"):
            base.update({f"{name}_{key}": 5.5 if key == "gain" else 0.0})
            base.update({f"{name}_{level}_{key}": 5.5 if key == "gain" else 0.0 for level in offset.STATES})
    return {summer: dict(base, **value) for summer, value in zip(names, values)}


TRIM = {summer: (-0.1, 0.11) for summer in offset.SUMMERS}
SHIFTS = {(summer, name): {"zero": 0.0, "plus": 0.003, "minus": -0.003}[name] for summer in offset.SUMMERS
          for name in offset.PASSES}


@pytest.mark.parametrize("order", [1, -1])
def test_summary_takes_the_worst_magnitude_in_either_order(order):
    # each summer's largest figure where the byte does not operate it, which never enters the row
    values = {"e1": {"zero_mv": 3.0, "zero_pad_mv": 0.5, "untrimmed_mv": 10.0, "plus_mv": 40.0, "zero_gain": 6.0},
              "e0": {"minus_mv": -7.5, "minus_pad_mv": -1.5, "untrimmed_mv": -10.0, "zero_mv": 30.0,
                     "minus_1_mv": -60.0, "minus_gain": 5.0, "vernier_level_2": 63},
              "o2": {"plus_mv": 2.0, "plus_pad_mv": 0.9, "untrimmed_mv": 20.0, "minus_mv": -35.0, "search_failed": True,
                     "plus_2_mv": 61.0, "slicer_mv": -3.0, "slicer_high_mv": -1.0},
              "oe": {"zero_pad_mv": -0.7, "plus_mv": 6.5, "minus_mv": -2.0, "zero_mv": 2.5, "plus_gain": 4.5}}
    names = list(values)[::order]
    figures = offset.summary({1: seed_rows([values[name] for name in names], names)}, TRIM, SHIFTS)
    assert figures["offset_mv"] == pytest.approx(7.5)
    assert figures["offset_zero_mv"] == pytest.approx(3.0)
    assert figures["offset_outer_mv"] == pytest.approx(7.5)
    assert figures["offset_data_outer_mv"] == pytest.approx(7.5)
    assert figures["offset_error_outer_mv"] == pytest.approx(6.5)
    assert figures["offset_pad_mv"] == pytest.approx(1.5)
    assert figures["offset_zero_pad_mv"] == pytest.approx(0.7)
    assert figures["offset_outer_pad_mv"] == pytest.approx(1.5)
    assert figures["offset_unused_mv"] == pytest.approx(40.0)
    assert figures["offset_level_1_mv"] == pytest.approx(60.0) and figures["offset_level_2_mv"] == pytest.approx(61.0)
    assert figures["gain_min"] == pytest.approx(4.5) and figures["gain_max"] == pytest.approx(6.0)
    sigma = np.std([10.0, -10.0, 20.0, 0.0], ddof=1)
    assert figures["untrimmed_sigma_mv"] == pytest.approx(sigma)
    assert figures["strongarm_sigma_mv"] == pytest.approx(np.std([1.0, 1.0, -3.0, 1.0], ddof=1))
    assert figures["strongarm_common_mode_shift_mv"] == pytest.approx(2.0)
    # the worse side of each full-scale trim, less what the outer passes leave
    assert figures["trim_range_zero_mv"] == pytest.approx(100.0)
    assert figures["trim_range_outer_mv"] == pytest.approx(97.0)
    assert figures["trim_range_sigma"] == pytest.approx(97.0 / sigma)
    assert figures["trim_step_mv"] == pytest.approx(210.0 / 30)
    assert figures["vernier_largest_codes"] == 63 and figures["search_failures"] == 1


def test_summary_refuses_no_offsets():
    with pytest.raises(offset.OffsetError):
        offset.summary({}, TRIM, SHIFTS)


def test_table_lines_are_never_read_as_figures():
    lines = offset.table({1: seed_rows([{"zero_mv": 1.234, "trim_zero": -3, "plus_pad_mv": 0.25}], ["e0"])})
    assert not any(" = " in line for line in lines)
    assert "-3" in lines[-1] and "+1.23" in lines[-1] and "+0.250" in lines[-1]
    # each level's vernier shows only where the verniers were searched again with the weights on
    assert "vern L1" in lines[-2] and lines[-1].split()[-2:] == ["-40", "+40"]
    plain = {key: value for key, value in seed_rows([{}], ["e0"])["e0"].items() if not key.startswith("vernier_level")}
    lines = offset.table({1: {"e0": plain}})
    assert "vern L1" not in lines[-2] and len(lines[-1].split()) == len(offset.COLUMNS) + 2


# running it

def test_main_refuses_a_run_without_the_sign_off_settings_or_with_a_bad_seed_count(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(SystemExit) as stopped:
        offset.main([])
    assert "SIGNOFF_HEADER" in str(stopped.value)
    with pytest.raises(SystemExit):
        offset.main(["--seeds", "0"])
    with pytest.raises(SystemExit):
        offset.main(["--seeds", "9"])
    with pytest.raises(SystemExit):
        offset.main(["--jobs", "3"])


@pytest.mark.parametrize("figures", [{"offset_mv": 5.0, "seeds": 8, "sigma_one_fin_mv": 10.0},
                                     {"offset_mv": 5.0, "seeds": 8, "sigma_one_fin_mv": 10.0, "trim_range_sigma": float("nan")}])
def test_main_fails_on_a_missing_or_unfinished_figure(monkeypatch, tmp_path, figures):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "h"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "n"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(offset, "bench_run", lambda *arguments: (figures, [], []))
    with pytest.raises(SystemExit):
        offset.main([])


def test_main_fails_when_a_seed_failed(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "h"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "n"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    figures = {"offset_mv": 5.0, "seeds": 7, "sigma_one_fin_mv": 10.0, "trim_range_sigma": 5.0}
    monkeypatch.setattr(offset, "bench_run", lambda *arguments: (figures, [], ["seed 3: timestep too small"]))
    with pytest.raises(SystemExit):
        offset.main([])


@pytest.mark.parametrize("arguments, expected", [([], None), (["--dfe-vernier"], True), (["--no-dfe-vernier"], False)])
def test_main_runs_the_weights_on_step_where_the_byte_has_it_unless_told(monkeypatch, tmp_path, arguments, expected):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "h"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "n"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    seen = {}
    figures = {"offset_mv": 5.0, "seeds": 8, "sigma_one_fin_mv": 10.0, "trim_range_sigma": 5.0}

    def run(*given):
        seen["step"] = given[8]
        return figures, [], []

    monkeypatch.setattr(offset, "bench_run", run)
    assert offset.main(arguments) == 0
    assert seen["step"] is expected
