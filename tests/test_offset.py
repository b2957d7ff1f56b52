import re
from pathlib import Path
import shutil
import subprocess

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
    return {cell: ([], one + four) for cell in ("rx_vref", "rx_preamp", "rx_summer", "rx_slicer")}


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
    assert len(instances) == 4 + 4 + 8 + 8 + 1
    assert {"xvref_err", "xpre_err", "xsoe", "xkoe", "xse0", "xke0", "xvcal"} <= instances
    assert len(first) == 25 * 6000


def test_the_calibration_reference_draws_last_and_leaves_the_other_draws(monkeypatch):
    cells = many_devices()
    with_it = offset.mismatch(3, cells)
    placed = offset.instances()
    assert placed[-1] == ("xvcal", "rx_vref")
    monkeypatch.setattr(offset, "instances", lambda: placed[:-1])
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


def test_windows_read_each_pass_code_with_the_trim_the_byte_applies(monkeypatch):
    # the byte applies a pass's own trim at its code
    assert [offset.MEASURED[name] for name in offset.PRODUCT] == [(name, name) for name in offset.PASSES]
    trims = {summer: {"zero": index - 4, "plus": 2, "minus": -3} for index, summer in enumerate(offset.SUMMERS)}
    assert offset.window_codes("plus", OUTER, trims)["e1"] == (64, 2)
    assert offset.window_codes("minus", OUTER, trims)["oe"] == (-128, -3)
    assert offset.window_codes("plus", OUTER, trims)["ee"] == (128, 2)
    assert offset.window_codes("zero", OUTER, trims)["e0"] == (0, -4)
    monkeypatch.setitem(offset.MEASURED, "minus_zero_trim", ("minus", "zero"))
    assert offset.window_codes("minus_zero_trim", OUTER, trims)["e2"] == (-64, -2)


def test_window_levels_set_every_threshold_and_trim_bit():
    levels = offset.window_levels({"e0": (-32, -3), "o2": (5, 6)}, VDD)
    assert len(levels) == 2 * (9 + 5)
    assert [levels[f"vthr_e0_t{index}"] for index in range(8)] == [0, 0, 0, 0, 0, VDD, 0, 0]
    assert levels["vthr_e0_ts"] == VDD and levels["vthr_o2_ts"] == 0
    assert [levels[f"vtrim_e0_{bit}"] for bit in "0123s"] == [VDD, VDD, 0, 0, VDD]
    assert [levels[f"vtrim_o2_{bit}"] for bit in "0123s"] == [0, VDD, VDD, 0, 0]
    assert [levels[f"vthr_o2_t{index}"] for index in range(3)] == [VDD, 0, VDD]


def test_a_pass_votes_after_its_start_and_ends_within_its_clocks():
    votes = offset.vote_periods()
    assert votes[0][0] == offset.START_CLOCK + 1 + offset.SETTLE + 1
    assert [vote[0] for vote in votes] == [votes[0][0] + step * offset.STEP_CLOCKS for step in range(5)]
    assert votes[-1][-1] <= offset.pass_end() < offset.PASS_END
    assert offset.pass_stop_time() > offset.logic_edge(offset.pass_end()) + 150e-12


def test_schedule_holds_each_window_after_its_switch_and_bisects_every_code():
    plan = offset.schedule()
    switch = offset.MEASURE_START
    assert plan["zero"]["held"][0] == 1
    for name in offset.MEASURED:
        entry = plan[name]
        assert entry["switch"] == switch
        assert entry["held"][0] == switch + 2 and len(entry["held"]) == offset.HOLD[name] >= 2
        if name in offset.BISECTED:
            assert entry["even"][0] == entry["held"][-1] + 1 and entry["odd"][0] == entry["even"][-1] + 1
            assert len(entry["even"]) == len(entry["odd"]) == offset.STEPS[name]
        switch = entry["last"]
    assert offset.stop_time() > offset.edge(switch, "odd")
    stops = offset.events()
    assert [stop[0] for stop in stops] == sorted(stop[0] for stop in stops)
    # a window's codes change at its switch clock, after the last read and the pads of the window before
    for instant, action, name, _, period in stops:
        if action == "codes":
            assert instant == pytest.approx(offset.logic_edge(plan[name]["switch"]))
            earlier = [stop for stop in stops if stop[0] < instant]
            assert earlier[-1][1] == "pads" and earlier[-1][2] == name
            assert max(stop[0] for stop in stops if stop[1] == "read" and stop[4] <= period) < instant
            assert instant < offset.edge(plan[name]["held"][0])
    assert sum(1 for stop in stops if stop[1] == "codes") == len(offset.MEASURED) - 1


PASS_BENCH = """`timescale 1ps/1ps
module pass_bench;
  logic clk = 0, rst_n = 1, start = 0;
  logic [7:0] decision = 0;
  logic [10:0] status;
  logic [26:0] first, second;
  logic [17:0] third;
  logic [7:0] sign;
  logic [31:0] magnitude;
  offset_cal_bench bench (.bench_in({clk, rst_n, start, decision}), .bench_status(status),
                          .bench_threshold_0(first), .bench_threshold_1(second), .bench_threshold_2(third),
                          .bench_sign(sign), .bench_magnitude(magnitude));
  initial begin
    #1 rst_n = 0;
    #9 rst_n = 1;
    for (int clock = 0; clock < @CLOCKS@; clock++) begin
      // slicer k decides high only on the clock @VOTE@ + k - 1, so slicer 1 reads high at the sign vote
      for (int k = 0; k < 8; k++)
        decision[k] = (k < 3) && (clock == @VOTE@ + k - 1);
      start = (clock == @START@);
      #100 clk = 1;
      #50 $display("clock %0d status %b threshold %b sign %b magnitude %h", clock, status, {third, second, first}, sign,
                   magnitude);
      #50 clk = 0;
    end
    $finish;
  end
endmodule
"""


def run_pass_bench(tmp_path, codes, nudge):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog is not installed")
    text = PASS_BENCH
    for key, value in {"VOTE": offset.vote_periods()[0][0], "START": offset.START_CLOCK,
                       "CLOCKS": offset.PASS_END + 4}.items():
        text = text.replace(f"@{key}@", str(value))
    (tmp_path / "pass_bench.sv").write_text(text)
    (tmp_path / "offset_cal_bench.sv").write_text(offset.wrapper(codes, nudge))
    built = subprocess.run(["iverilog", "-g2012", "-o", "pass.vvp", "pass_bench.sv", "offset_cal_bench.sv", str(offset.RTL)],
                           cwd=tmp_path, capture_output=True, text=True)
    assert built.returncode == 0, built.stderr
    ran = subprocess.run(["vvp", "pass.vvp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    found = {int(clock): fields for clock, *fields in
             re.findall(r"clock (\d+) status ([01]{11}) threshold ([01]{72}) sign ([01]{8}) magnitude ([0-9a-fx]{8})", ran.stdout)}
    assert len(found) == offset.PASS_END + 4, ran.stdout
    return found


def code_of(bits):
    return -int(bits[1:], 2) if bits[0] == "1" else int(bits[1:], 2)


def summer_code(threshold, index):
    """Summer index's 9-bit code from the printed 72 bits, summer 0 in the lowest."""
    return code_of(threshold[72 - 9 * (index + 1):72 - 9 * index])


@pytest.mark.parametrize("data, error", [(0, 0), (64, 128), (-64, -128), (-64, 251)])
def test_a_pass_votes_runs_and_moves_each_code_where_the_bench_reads_it(tmp_path, data, error):
    nudge = 4
    codes = pass_codes(data, error)
    code = [codes[summer] for summer in offset.SUMMERS]
    found = run_pass_bench(tmp_path, codes, nudge)
    high, low = str(offset.HIGH_SIGN), str(1 - offset.HIGH_SIGN)
    votes = offset.vote_periods()
    # the pass's own code up to the clock that decides the sign (printed after each clock), for every summer
    for clock in range(offset.START_CLOCK + 1, votes[0][0]):
        assert [summer_code(found[clock][1], index) for index in range(8)] == code, clock
    assert found[votes[0][0]][0][0] == "1"                               # busy at the sign vote
    # then moved against each trim: slicer 1 read high and gets its code lowered, the others raised
    for clock in range(votes[0][0], offset.pass_end()):
        moved = [summer_code(found[clock][1], index) for index in range(8)]
        expected = [min(255, value + (-nudge if index == 1 else nudge)) for index, value in enumerate(code)]
        assert moved == expected, clock
    # only slicer 1 decided high on the sign vote; its final trim shows at the pass's end
    assert found[offset.pass_end()][2] == low * 6 + high + low
    ended = found[offset.PASS_END]
    assert ended[0][:2] == "01"                                          # done, not busy
    assert [summer_code(ended[1], index) for index in range(8)] == code


def test_wrapper_ports_fit_the_cosimulation():
    text = offset.wrapper(pass_codes(-64, -128), 4)
    inputs = [int(high) + 1 for high in re.findall(r"input logic \[(\d+):0\] bench_", text)]
    widths = [int(high) + 1 for high in re.findall(r"output logic \[(\d+):0\] bench_", text)]
    assert inputs == [len(offset.logic_inputs())] == [11]
    assert widths == [11, 27, 27, 18, 8, 32]
    assert sum(widths) == len(offset.logic_outputs())
    # each summer's code, the last summer's first as a packed array takes it
    assert (".code({{1'b1, 8'd128}, {1'b1, 8'd64}, {1'b1, 8'd64}, {1'b1, 8'd64}, "
            "{1'b1, 8'd128}, {1'b1, 8'd64}, {1'b1, 8'd64}, {1'b1, 8'd64}})") in text and ".NUDGE(4)" in text
    other = offset.wrapper(dict(pass_codes(0, 0), e0=5, oe=-7), 4)
    assert ".code({{1'b1, 8'd7}, {1'b0, 8'd0}, {1'b0, 8'd0}, {1'b0, 8'd0}, {1'b0, 8'd0}, {1'b0, 8'd0}, {1'b0, 8'd0}, {1'b0, 8'd5}})" in other
    outputs = offset.logic_outputs()
    assert outputs[:3] == ["level_busy", "level_done", "level_failed"]
    assert outputs[3] == "level_failed_oe" and outputs[10] == "level_failed_e0"
    # the first port packs summers e2, e1, e0 from its MSB, each sign first
    assert outputs[11:13] == ["thr_e2_ts", "thr_e2_t7"] and outputs[19] == "thr_e2_t0" and outputs[20] == "thr_e1_ts"
    assert outputs[38] == "thr_o1_ts" and outputs[65] == "thr_oe_ts" and outputs[82] == "thr_o2_t0"
    assert outputs[83] == "trim_oe_s" and outputs[90] == "trim_e0_s"
    assert outputs[91:95] == ["trim_oe_3", "trim_oe_2", "trim_oe_1", "trim_oe_0"]
    assert outputs[-1] == "trim_e0_0"
    assert offset.logic_inputs()[-1] == "e0_q" and offset.logic_inputs()[3] == "oe_q"


def test_wrapper_compiles_with_offset_cal(tmp_path):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not installed")
    assert offset.compile_logic(tmp_path, offset.RTL, pass_codes(64, 128), 4).is_file()
    with pytest.raises(offset.OffsetError):
        offset.compile_logic(tmp_path, tmp_path / "absent.sv", pass_codes(64, 128), 4)


# measurement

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


def bisection(trip, centre, window=offset.WINDOWS["zero"], steps=offset.STEPS["zero"], invert=False):
    """Pads and decisions of a bisection towards a known threshold."""
    low, high, candidate = centre - window, centre + window, centre
    pads, decisions = [], []
    for _ in range(steps):
        decided = (candidate > trip) != invert
        pads.append(candidate)
        decisions.append(decided)
        low, high = (low, candidate) if decided else (candidate, high)
        candidate = (low + high) / 2
    return pads, decisions


@pytest.mark.parametrize("trip", [0.5012, 0.4991, 0.50001, 0.49999, 0.5029, 0.4972])
def test_bisect_record_brackets_a_known_threshold(trip):
    window = offset.WINDOWS["zero"]
    pads, decisions = bisection(trip, 0.5)
    candidates, low, high = offset.bisect_record(decisions, (0.5 - window, 0.5 + window))
    assert candidates == pytest.approx(pads, abs=1e-12)
    assert low < trip < high
    assert high - low == pytest.approx(2 * window / 2 ** offset.STEPS["zero"])


def test_bisect_record_refuses_a_threshold_outside_the_window_or_a_swapped_sense():
    half = offset.WINDOWS["zero"]
    window = (0.5 - half, 0.5 + half)
    for trip in (0.5 + 1.01 * half, 0.5 - 1.01 * half):
        with pytest.raises(offset.OffsetError):
            offset.bisect_record(bisection(trip, 0.5)[1], window)
    with pytest.raises(offset.OffsetError):
        offset.bisect_record(bisection(0.5012, 0.5, invert=True)[1], window)
    with pytest.raises(offset.OffsetError):
        offset.bisect_record([True], window)


def test_line_fit_of_a_known_line():
    pads = np.array([0.5, 0.5015, 0.50075, 0.500375])
    gain, intercept, scatter = offset.line_fit(pads, 6.3 * (pads - 0.5002) + 1e-3)
    assert gain == pytest.approx(6.3)
    assert intercept == pytest.approx(1e-3 - 6.3 * 0.5002)
    assert scatter == pytest.approx(0.0, abs=1e-9)
    bent = 6.3 * (pads - 0.5002) + np.array([0.0, 0.0, 2e-4, 0.0])
    assert offset.line_fit(pads, bent)[2] == pytest.approx(1.5e-4, rel=0.1)
    with pytest.raises(offset.OffsetError):
        offset.line_fit(pads, -6.3 * pads)
    with pytest.raises(offset.OffsetError):
        offset.line_fit([0.5, 0.5, 0.5], [0.0, 0.1, 0.2])


def test_signed_code():
    assert offset.signed_code([1, 0, 1, 0, False]) == 5
    assert offset.signed_code([0, 0, 0, 1, True]) == -8
    assert offset.signed_code([0, 0, 0, 0, 0, 1, 0, 0, 1]) == -32


def test_trim_margins_take_the_worse_side_less_the_pass_code():
    trim = {"e0": (0.12, -0.10)}
    shifts = {("e0", "zero"): 0.0, ("e0", "plus"): 0.003, ("e0", "minus"): -0.0035}
    margins = offset.trim_margins(trim, shifts)
    assert margins[("e0", "zero")] == pytest.approx(0.10)
    assert margins[("e0", "plus")] == pytest.approx(0.10 - 0.003)
    assert margins[("e0", "minus")] == pytest.approx(0.10 + 0.0035)


def rows(values, names=None):
    base = {"untrimmed_zero_mv": 0.0, "untrimmed_plus_mv": 3.0, "untrimmed_minus_mv": -3.0, "search_failed": False,
            "trim_zero": 0, "trim_plus": -1, "trim_minus": 1, "step_ps": 4.0, "zero_marginal": 0}
    for name in list(offset.MEASURED) + ["plus_zero_trim"]:
        base.update({f"{name}_mv": 0.0, f"{name}_pad_mv": 0.0, f"{name}_nominal_mv": 0.0, f"{name}_reference_mv": 0.0,
                     f"{name}_drift_mv": 0.1, f"{name}_gain": 6.0, f"{name}_resolution_mv": 0.2,
                     f"{name}_scatter_mv": 0.1})
    names = names or [f"s{index}" for index in range(len(values))]
    return {summer: dict(base, **value) for summer, value in zip(names, values)}


TRIM = {summer: (0.12, -0.11) for summer in offset.SUMMERS}
SHIFTS = {(summer, name): {"zero": 0.0, "plus": 0.003, "minus": -0.003}[name] for summer in offset.SUMMERS
          for name in offset.PASSES}


@pytest.mark.parametrize("order", [1, -1])
def test_summary_takes_the_worst_magnitude_in_either_order(order, monkeypatch):
    monkeypatch.setitem(offset.MEASURED, "plus_zero_trim", ("plus", "zero"))
    # each summer's largest figure where the byte does not operate it, which never enters the row
    values = {"e1": {"zero_mv": 3.0, "zero_pad_mv": 0.5, "untrimmed_zero_mv": 10.0, "plus_mv": 40.0, "minus_pad_mv": 9.0},
              "e0": {"minus_mv": -7.5, "minus_pad_mv": -1.5, "untrimmed_zero_mv": -10.0, "plus_zero_trim_mv": 20.0,
                     "zero_mv": 30.0, "plus_mv": 31.0},
              "o2": {"plus_mv": 2.0, "plus_pad_mv": 0.9, "untrimmed_zero_mv": 20.0, "minus_mv": -35.0,
                     "plus_nominal_mv": -9.0},
              "oe": {"zero_pad_mv": -0.7, "plus_mv": 6.5, "minus_mv": -2.0, "zero_mv": 2.5}}
    names = list(values)[::order]
    figures = offset.summary({1: rows([values[name] for name in names], names)}, TRIM, SHIFTS)
    assert figures["offset_mv"] == pytest.approx(7.5)
    assert figures["offset_zero_mv"] == pytest.approx(3.0)
    assert figures["offset_outer_mv"] == pytest.approx(7.5)
    assert figures["offset_data_outer_mv"] == pytest.approx(7.5)
    assert figures["offset_error_outer_mv"] == pytest.approx(6.5)
    assert figures["offset_pad_mv"] == pytest.approx(1.5)
    assert figures["offset_zero_pad_mv"] == pytest.approx(0.7)
    assert figures["offset_outer_pad_mv"] == pytest.approx(1.5)
    assert figures["offset_nominal_mv"] == pytest.approx(9.0)
    assert figures["offset_unused_mv"] == pytest.approx(40.0)
    # the outer codes with the zero-code trim are printed but never enter the row
    assert figures["offset_outer_zero_trim_mv"] == pytest.approx(20.0)
    sigma = np.std([10.0, -10.0, 20.0, 0.0], ddof=1)
    assert figures["untrimmed_sigma_mv"] == pytest.approx(sigma)
    assert figures["trim_range_zero_mv"] == pytest.approx(110.0)
    assert figures["trim_range_outer_mv"] == pytest.approx(107.0)
    assert figures["trim_range_sigma"] == pytest.approx(107.0 / sigma)
    assert figures["trim_step_mv"] == pytest.approx(230.0 / 30)
    assert figures["residual_zero_steps"] == pytest.approx(30.0 / (230.0 / 30))


def test_summary_refuses_no_offsets():
    with pytest.raises(offset.OffsetError):
        offset.summary({}, TRIM, SHIFTS)


def test_table_lines_are_never_read_as_figures():
    lines = offset.table({1: rows([{"zero_mv": 1.234, "trim_zero": -3, "plus_pad_mv": 0.25}])})
    assert not any(" = " in line for line in lines)
    assert "-3" in lines[-1] and "+1.23" in lines[-1] and "+0.250" in lines[-1]


# the whole measurement on made-up runs with known offsets

class Nominal:
    vdd = VDD
    outer = OUTER
    calibration = (128, 10, 4)
    centres = {"zero": 128, "plus": 236, "minus": 20}
    # the error reference on each window's level; the data references alike in every window
    references = {name: {"vref_low": 0.4435, "vref": 0.5252, "vref_high": 0.6069, "vref_err": error, "vcal": 0.5252}
                  for name, error in (("zero", 0.4858), ("plus", 0.6276), ("minus", 0.4228))}
    # the steps above and below each reference that its outer code stands for, unequal to catch a swap,
    # twice as far for the error reference
    differences = {name: {reference: (9.8e-3, 10.1e-3) if reference != "vref_err" else (19.6e-3, 20.2e-3)
                          for reference in values} for name, values in references.items()}
    # the nominal threshold from the reference at each window's code, each kind on its own
    offsets = {("data", "zero"): 10e-6, ("data", "plus"): 10.3e-3, ("data", "minus"): -10.4e-3,
               ("error", "zero"): -15e-6, ("error", "plus"): 19.3e-3, ("error", "minus"): -20.1e-3}
    gains = {"zero": 6.0, "plus": 5.0, "minus": 5.2}

    def __init__(self):
        self.thresholds = {(summer, name): (self.offsets[(offset.kind_of(summer), name)], self.gains[name])
                           for summer in offset.SUMMERS for name in offset.PASSES}
        # each pad on the mean of its two summers' nominal thresholds, which are alike
        self.pads = {name: {threshold: self.references[name][reference] + self.thresholds[(pair[0], name)][0]
                            for threshold, (reference, _, pair) in offset.THRESHOLDS.items()} for name in offset.PASSES}


class Planted:
    """A slicer of the made-up run: its own offset, its trims, its output at the zero code with the pad
    on the centre and its gain there, and its output in each other window."""

    def __init__(self, own, trims, zero, gain, held):
        self.own, self.trims, self.zero, self.gain, self.held = own, trims, zero, gain, held


def level_of(t, start, stop=np.inf):
    return np.where((t >= start) & (t < stop), VDD, 0.0)


def clock_wave(t, phase, stop):
    v = np.zeros_like(t)
    for period in range(int(stop / offset.PERIOD) + 2):
        rise = offset.edge(period, phase) + 20e-12
        v += VDD * np.clip((t - rise) / 10e-12, 0, 1) * np.clip((rise + 115e-12 - t) / 10e-12, 0, 1)
    return v


def period_window(t, period, phase):
    begin = offset.edge(period, phase) - 100e-12
    return (t >= begin) & (t < begin + offset.PERIOD)


def code_columns(columns, summer, code):
    bits = np.abs(code).astype(int)
    for index in range(8):
        columns[f"v(thr_{summer}_t{index})"] = VDD * ((bits >> index) & 1)
    columns[f"v(thr_{summer}_ts)"] = np.where(code < 0, VDD, 0.0)


def trim_columns(columns, summer, trim):
    magnitude = np.abs(trim).astype(int)
    columns[f"v(trim_{summer}_s)"] = np.where(trim < 0, VDD, 0.0)
    for bit in range(4):
        columns[f"v(trim_{summer}_{bit})"] = VDD * ((magnitude >> bit) & 1)


def made_up_run(folder, planted, invert=(), reference_shift=0.0, wrong_trim=None, moving=None):
    """Waveform files and logs of the measurement runs, one a window each in a folder of its own, with
    known offsets: {window: (folder, log)} and the nominal receiver. The slicer decides high when its
    summer output plus its own offset is above zero; the summers in invert decide the other way."""
    nominal = Nominal()
    windows = {}
    for window_name, (code_name, trim_name) in offset.MEASURED.items():
        where = Path(folder) / f"measure_{window_name}"
        where.mkdir(parents=True, exist_ok=True)
        order = (window_name,)
        plan = offset.schedule(order)
        stop = offset.stop_time(order)
        t = np.arange(0.0, stop + 20e-12, 1e-12)
        columns = {"v(clk_even)": clock_wave(t, "even", stop), "v(clk_odd)": clock_wave(t, "odd", stop),
                   "v(c_cal)": np.zeros_like(t)}
        references = nominal.references[window_name]
        for name, (reference, _, _) in offset.THRESHOLDS.items():
            columns[f"v({reference})"] = np.full_like(t, references[reference] + (reference_shift if name == "low" else 0))
            columns[f"v(pad_{name})"] = np.full_like(t, nominal.pads[window_name][name])
        columns["v(vcal)"] = np.full_like(t, references["vcal"])

        lines = []
        for summer in offset.SUMMERS:
            slicer = planted[summer]
            phase, name = offset.phase_of(summer), offset.THRESHOLD_OF[summer]
            start = slicer.zero if window_name == "zero" else slicer.held[window_name]
            output = np.full_like(t, start)
            q = np.zeros_like(t)
            applied = slicer.trims[trim_name] + (1 if wrong_trim == (summer, window_name) else 0)
            trim = np.full_like(t, applied)
            code = np.full_like(t, offset.pass_code(code_name, summer, OUTER))
            if moving == (summer, window_name):
                output[period_window(t, plan[window_name]["held"][-1], phase)] += 2 * offset.SETTLED + 0.2 * abs(start)

            def decide(period, value):
                begin = offset.edge(period, phase) + 80e-12
                high = (value + slicer.own > 0) != (summer in invert)
                q[(t >= begin) & (t < begin + offset.PERIOD)] = VDD if high else 0.0
                return high

            # bisection around the window's nominal threshold
            centre = nominal.pads[window_name][name]
            half = offset.WINDOWS[window_name]
            low, high, candidate = centre - half, centre + half, centre
            for period in plan[window_name][phase]:
                value = start + slicer.gain * (candidate - centre)
                output[period_window(t, period, phase)] = value
                columns[f"v(pad_{name})"][period_window(t, period, phase)] = candidate
                if decide(period, value):
                    high = candidate
                else:
                    low = candidate
                candidate = (low + high) / 2
            lines += [f"bisection_low_{window_name}_{summer}_uv = {1e6 * (low - centre):.4f}",
                      f"bisection_high_{window_name}_{summer}_uv = {1e6 * (high - centre):.4f}"]
            columns[f"v({summer}_p)"] = 0.5 + output / 2
            columns[f"v({summer}_n)"] = 0.5 - output / 2
            columns[f"v({summer}_q)"] = q
            code_columns(columns, summer, code)
            trim_columns(columns, summer, trim)
        names = offset.saved_vectors()
        data = np.column_stack([t] + [columns[name] for name in names])
        np.savetxt(where / "offset.txt", data, header=" ".join(["time"] + names), comments="", fmt="%.10e")
        windows[window_name] = (where, "\n".join(lines) + "\n")
    return windows, nominal


def planted():
    found = {}
    for index, summer in enumerate(offset.SUMMERS):
        own = (index - 3.5) * 1e-3
        found[summer] = Planted(own=own, trims={"zero": index - 4, "plus": -1 - index % 3, "minus": 1 + index % 2},
                                zero=(2.5 - index) * 1e-3, gain=5.5 + 0.2 * index,
                                held={"plus": 20e-3 - 3e-3 * index, "minus": -15e-3 + 2e-3 * index})
    return found


PLANTED = planted()


def planted_passes():
    """Each pass's outcome for each summer, as measure_pass gives it."""
    return {name: {summer: {"trim": slicer.trims[name], "failed": False, "short": 1e-3 * (index - 4) + sign * 1e-3,
                            "high": index % 2 == 0}
                   for index, (summer, slicer) in enumerate(PLANTED.items())}
            for name, sign in (("zero", 0), ("plus", 1), ("minus", -1))}


@pytest.fixture(scope="module")
def made_up(tmp_path_factory):
    folder = tmp_path_factory.mktemp("made_up")
    windows, nominal = made_up_run(folder, PLANTED)
    return windows, nominal


def test_measure_returns_the_planted_offsets(made_up):
    windows, nominal = made_up
    passes = planted_passes()
    results = offset.measure(windows, nominal, passes)
    for summer, slicer in PLANTED.items():
        row = results[summer]
        kind = offset.kind_of(summer)
        reference = offset.THRESHOLDS[offset.THRESHOLD_OF[summer]][0]
        step = 1e3 * slicer.gain * offset.WINDOWS["zero"] / 2 ** offset.STEPS["zero"] + 1e-6
        assert [row[f"trim_{name}"] for name in offset.PASSES] == [slicer.trims[name] for name in offset.PASSES]
        assert row["zero_gain"] == pytest.approx(slicer.gain, rel=1e-6)
        assert row["zero_resolution_mv"] <= step
        # offsets with the sign of a threshold shift: an output that reads high lowers the threshold;
        # at the zero code from the slicer's own reference
        pad = nominal.offsets[(kind, "zero")] - (slicer.zero + slicer.own) / slicer.gain
        assert row["zero_pad_mv"] == pytest.approx(1e3 * pad, abs=step / slicer.gain)
        assert row["zero_mv"] == pytest.approx(row["zero_pad_mv"] * slicer.gain, rel=1e-6)
        for name in ("plus", "minus"):
            up, down = nominal.differences[name][reference]
            target = up if name == "plus" else -down
            step = 1e3 * slicer.gain * offset.WINDOWS[name] / 2 ** offset.STEPS[name] + 1e-6
            assert row[f"{name}_resolution_mv"] <= step
            # at an outer code from the reference moved by the steps that the code stands for: the
            # calibration difference for a data summer, twice it for an error summer
            pad = nominal.offsets[(kind, name)] - (slicer.held[name] + slicer.own) / slicer.gain - target
            assert row[f"{name}_pad_mv"] == pytest.approx(1e3 * pad, abs=step / slicer.gain)
            assert row[f"{name}_mv"] == pytest.approx(row[f"{name}_pad_mv"] * slicer.gain, rel=1e-6)
            # from the nominal receiver's threshold, the old reading
            assert row[f"{name}_nominal_mv"] == pytest.approx(
                row[f"{name}_mv"] - 1e3 * slicer.gain * (nominal.offsets[(kind, name)] - target), abs=1e-6)
        for name in offset.PASSES:
            short = passes[name][summer]["short"]
            assert row[f"untrimmed_{name}_mv"] == pytest.approx(-1e3 * (short + slicer.own), abs=step)
    # the error summers' targets are twice as far as the data summers': the same planted pad offset reads
    # 10 mV apart at the pad
    assert nominal.differences["plus"]["vref_err"][0] == pytest.approx(2 * nominal.differences["plus"]["vref"][0])


def test_measure_reads_each_window_against_its_own_error_reference(made_up, tmp_path):
    windows, nominal = made_up
    plain = offset.measure(windows, nominal, planted_passes())
    # the plus window's error reference read 1 mV low: its pad offsets read 1 mV high, and the other windows alike
    moved = dict(windows)
    where = tmp_path / "measure_plus"
    where.mkdir()
    lines = (windows["plus"][0] / "offset.txt").read_text().split("\n")
    column = lines[0].split().index("v(vref_err)")
    rows = []
    for line in lines[1:]:
        values = line.split()
        if values:
            values[column] = f"{float(values[column]) - 1e-3:.10e}"
        rows.append(" ".join(values))
    (where / "offset.txt").write_text("\n".join([lines[0]] + rows))
    moved["plus"] = (where, windows["plus"][1])
    shifted = offset.measure(moved, nominal, planted_passes())
    assert shifted["ee"]["plus_reference_mv"] == pytest.approx(-1.0, abs=1e-6)
    assert shifted["ee"]["plus_pad_mv"] - plain["ee"]["plus_pad_mv"] == pytest.approx(1.0, abs=1e-6)
    assert shifted["ee"]["minus_pad_mv"] == pytest.approx(plain["ee"]["minus_pad_mv"], abs=1e-9)
    assert shifted["e2"]["plus_pad_mv"] == pytest.approx(plain["e2"]["plus_pad_mv"], abs=1e-9)


def test_measure_counts_the_reference_shift_against_the_slicer(made_up, tmp_path):
    windows, nominal = made_up
    plain = offset.measure(windows, nominal, planted_passes())
    other, _ = made_up_run(tmp_path, PLANTED, reference_shift=1e-3)
    shifted = offset.measure(other, nominal, planted_passes())
    assert shifted["e0"]["zero_reference_mv"] == pytest.approx(1.0, abs=1e-6)
    # the slicer's threshold stayed where it was, so against its moved reference it lies 1 mV lower
    for name in offset.PASSES:
        assert plain["e0"][f"{name}_pad_mv"] - shifted["e0"][f"{name}_pad_mv"] == pytest.approx(1.0, abs=1e-6)
        assert shifted["e1"][f"{name}_mv"] == pytest.approx(plain["e1"][f"{name}_mv"], abs=1e-9)


def test_measure_refuses_a_log_that_differs_from_the_decisions(made_up):
    windows, nominal = made_up
    folder, text = windows["zero"]
    with pytest.raises(offset.OffsetError):
        offset.measure(dict(windows, zero=(folder, text.replace("bisection_low_zero_o1_uv = ", "bisection_low_zero_o1_uv = 1"))),
                       nominal, planted_passes())
    folder, text = windows["minus"]
    with pytest.raises(offset.OffsetError):
        offset.measure(dict(windows, minus=(folder, text.replace("bisection_high_minus_e0", "bisection_top_minus_e0"))),
                       nominal, planted_passes())


def test_measure_refuses_a_missing_pass_outcome_or_window(made_up):
    windows, nominal = made_up
    passes = planted_passes()
    del passes["minus"]
    with pytest.raises(offset.OffsetError, match="minus"):
        offset.measure(windows, nominal, passes)
    passes = planted_passes()
    del passes["plus"]["o2"]
    with pytest.raises(offset.OffsetError, match="plus"):
        offset.measure(windows, nominal, passes)
    fewer = dict(windows)
    del fewer["plus"]
    with pytest.raises(offset.OffsetError, match="plus window"):
        offset.measure(fewer, nominal, planted_passes())


def test_measure_counts_a_decision_still_resolving_at_its_read(made_up, tmp_path):
    windows, nominal = made_up
    folder, text = windows["zero"]
    lines = (folder / "offset.txt").read_text().split("\n")
    names = lines[0].split()
    column = names.index("v(o1_q)")
    instant = offset.edge(offset.schedule(("zero",))["zero"]["odd"][2], "odd") + offset.READ_LAG
    rows = []
    for line in lines[1:]:
        values = line.split()
        if values and abs(float(values[0]) - instant) < 3e-12:
            high = float(values[column]) > VDD / 2
            values[column] = f"{VDD / 2 + (0.02 if high else -0.02):.10e}"
        rows.append(" ".join(values))
    (tmp_path / "offset.txt").write_text("\n".join([lines[0]] + rows))
    marked = offset.measure(dict(windows, zero=(tmp_path, text)), nominal, planted_passes())
    plain = offset.measure(windows, nominal, planted_passes())
    assert marked["o1"]["zero_marginal"] == 1 and plain["o1"]["zero_marginal"] == 0
    assert marked["o1"]["zero_mv"] == pytest.approx(plain["o1"]["zero_mv"], abs=1e-9)


def test_measure_refuses_a_swapped_decision_sense(tmp_path):
    windows, nominal = made_up_run(tmp_path, PLANTED, invert=("e2",))
    with pytest.raises(offset.OffsetError):
        offset.measure(windows, nominal, planted_passes())


def test_measure_refuses_a_window_with_another_pass_trim(tmp_path):
    windows, nominal = made_up_run(tmp_path, PLANTED, wrong_trim=("o2", "plus"))
    with pytest.raises(offset.OffsetError, match="applies trim"):
        offset.measure(windows, nominal, planted_passes())


def test_measure_refuses_an_output_still_moving(tmp_path):
    windows, nominal = made_up_run(tmp_path, PLANTED, moving=("e1", "minus"))
    with pytest.raises(offset.OffsetError, match="still moves"):
        offset.measure(windows, nominal, planted_passes())


def test_measure_refuses_a_missing_or_garbled_waveform(made_up, tmp_path):
    windows, nominal = made_up
    folder, text = windows["zero"]
    with pytest.raises(offset.OffsetError):
        offset.measure(dict(windows, zero=(tmp_path, text)), nominal, planted_passes())
    lines = (folder / "offset.txt").read_text().split("\n")
    lines[5] = lines[5].replace("e", "x", 3)
    (tmp_path / "offset.txt").write_text("\n".join(lines))
    with pytest.raises(offset.OffsetError):
        offset.measure(dict(windows, zero=(tmp_path, text)), nominal, planted_passes())


# one pass on a made-up run

def made_up_pass(folder, name, trims, shorts, wrong_way=None, unfinished=False, short_open=False):
    """A pass's waveform: every summer at its code of the pass through the sign vote, then moved by the
    nudge against its trim, each slicer reading high at the sign vote when its output is above zero."""
    nominal = Nominal()
    nudge = nominal.calibration[2]
    votes = offset.vote_periods()
    t = np.arange(0.0, offset.pass_stop_time(), 1e-12)
    stop = offset.pass_stop_time()

    def edge_at(clock):
        return offset.logic_edge(clock) + 10e-12

    columns = {"v(clk_even)": clock_wave(t, "even", stop), "v(clk_odd)": clock_wave(t, "odd", stop),
               "v(c_cal)": np.zeros_like(t) if short_open else np.full_like(t, VDD)}
    columns["v(level_busy)"] = level_of(t, edge_at(offset.START_CLOCK + 1), edge_at(offset.pass_end()))
    columns["v(level_done)"] = level_of(t, edge_at(offset.pass_end()) if not unfinished else np.inf)
    columns["v(level_failed)"] = np.zeros_like(t)
    for reference in offset.REFERENCE_NODES:
        columns[f"v({reference})"] = np.full_like(t, nominal.references["zero"]["vref"])
    for summer in offset.SUMMERS:
        code = offset.pass_code(name, summer, OUTER)
        high = shorts[summer] > 0
        moved = code - nudge if high else code + nudge
        if summer == wrong_way:
            moved = code + nudge if high else code - nudge
        values = np.full_like(t, float(code))
        values[(t >= edge_at(votes[0][0])) & (t < edge_at(offset.pass_end()))] = moved
        code_columns(columns, summer, values)
        trim = np.zeros_like(t)
        trim[t >= edge_at(offset.pass_end())] = trims[summer]
        trim_columns(columns, summer, trim)
        output = np.full_like(t, shorts[summer])
        columns[f"v({summer}_p)"] = 0.5 + output / 2
        columns[f"v({summer}_n)"] = 0.5 - output / 2
        columns[f"v({summer}_q)"] = np.full_like(t, VDD if high else 0.0)
        columns[f"v(level_failed_{summer})"] = np.full_like(t, VDD if summer == "o1" else 0.0)
    names = offset.pass_vectors()
    data = np.column_stack([t] + [columns[name] for name in names])
    np.savetxt(folder / "pass.txt", data, header=" ".join(["time"] + names), comments="", fmt="%.10e")
    return nominal


PASS_TRIMS = {summer: index - 4 for index, summer in enumerate(offset.SUMMERS)}
PASS_SHORTS = {summer: 1e-3 * (3.5 - index) for index, summer in enumerate(offset.SUMMERS)}


@pytest.mark.parametrize("name", offset.PASSES)
def test_measure_pass_returns_the_planted_trims(tmp_path, name):
    nominal = made_up_pass(tmp_path, name, PASS_TRIMS, PASS_SHORTS)
    found = offset.measure_pass(tmp_path, name, nominal)
    for summer in offset.SUMMERS:
        assert found[summer]["trim"] == PASS_TRIMS[summer]
        assert found[summer]["short"] == pytest.approx(PASS_SHORTS[summer], abs=1e-9)
        assert found[summer]["high"] == (PASS_SHORTS[summer] > 0)
        assert found[summer]["failed"] == (summer == "o1")


def test_measure_pass_refuses_a_code_moved_the_wrong_way(tmp_path):
    nominal = made_up_pass(tmp_path, "plus", PASS_TRIMS, PASS_SHORTS, wrong_way="e2")
    with pytest.raises(offset.OffsetError, match="e2"):
        offset.measure_pass(tmp_path, "plus", nominal)


def test_measure_pass_refuses_an_unfinished_pass_an_open_short_or_another_code(tmp_path):
    nominal = made_up_pass(tmp_path, "zero", PASS_TRIMS, PASS_SHORTS, unfinished=True)
    with pytest.raises(offset.OffsetError, match="finished"):
        offset.measure_pass(tmp_path, "zero", nominal)
    made_up_pass(tmp_path, "zero", PASS_TRIMS, PASS_SHORTS, short_open=True)
    with pytest.raises(offset.OffsetError, match="short"):
        offset.measure_pass(tmp_path, "zero", nominal)
    made_up_pass(tmp_path, "minus", PASS_TRIMS, PASS_SHORTS)
    with pytest.raises(offset.OffsetError, match="sign"):
        offset.measure_pass(tmp_path, "plus", nominal)
    # the error summers at the data code: refused at the first of them
    made_up_pass(tmp_path, "plus", PASS_TRIMS, PASS_SHORTS)
    nominal.outer = {"data": 64, "error": 64}
    with pytest.raises(offset.OffsetError, match="ee does not vote on its sign at code 64"):
        offset.measure_pass(tmp_path, "plus", nominal)
    with pytest.raises(offset.OffsetError):
        offset.measure_pass(tmp_path / "absent", "plus", nominal)


# runs

def test_a_seed_runs_three_passes_then_the_windows_and_retries_a_stopped_step(monkeypatch, tmp_path):
    from escarp import spice
    bench = object.__new__(offset.Bench)
    bench.folder, bench.rtl, bench.header, bench.netlist, bench.cells, bench.codes, bench.vdd = \
        tmp_path, offset.RTL, "h", "n", {}, offset.reference_codes(), VDD
    bench.pads = {name: {} for name in offset.PASSES}
    bench.outer, bench.calibration, bench.hand = OUTER, (128, 10, 4), False
    bench.centres = {"zero": 128, "plus": 236, "minus": 20}
    bench.steps = offset.STEPS_TRIED["tt"]
    calls, compiled = [], []
    monkeypatch.setattr(offset, "mismatch", lambda seed, cells: {})
    monkeypatch.setattr(offset, "compile_logic", lambda folder, rtl, codes, nudge:
                        compiled.append(((codes["e0"], codes["oe"]), nudge)) or folder / "x.vvp")
    monkeypatch.setattr(offset, "pass_deck", lambda header, netlist, cells, references, *rest:
                        ("pass", references["vcal"], rest[-2], rest[-1], references["vref_err"]))
    monkeypatch.setattr(offset, "measure_deck", lambda header, netlist, cells, references, vdd, pads, shifts, codes, step,
                        sources, order: ("measure", references["vref_err"], step, codes["plus"]["e0"], sources, order))
    monkeypatch.setattr(offset, "measure_pass", lambda folder, name, bench: {summer: {"trim": {"zero": 1, "plus": -2, "minus": 3}[name]}
                                                                              for summer in offset.SUMMERS})
    measured = []
    monkeypatch.setattr(offset, "measure", lambda windows, bench, passes: measured.append(windows) or {"e0": {}})

    def run(deck, folder, name, minutes=30):
        calls.append((deck, Path(folder).name, name))
        if deck[0] == "measure" and len([call for call in calls if call[0][0] == "measure"]) == 1:
            raise spice.SimulationError("deck failed: doAnalyses: TRAN:  Timestep too small; time = 4.9e-09")
        return "ran"

    monkeypatch.setattr(bench, "run", run)
    rows = bench.seed(2)
    assert compiled == [((0, 0), 4), ((64, 128), 4), ((-64, -128), 4)]
    assert [(call[0][:2], call[0][4], call[1]) for call in calls[:3]] == [
        (("pass", 128), 128, "pass_zero"), (("pass", 236), 216, "pass_plus"), (("pass", 20), 40, "pass_minus")]
    assert [call[0][2:4] for call in calls[:3]] == [(bench.steps[0], True)] * 3
    # each window in a run of its own with the error reference on the window's level, every window
    # with the plus window's codes at hand; the first run once more with the next step after a stop,
    # each with the operating point by source stepping
    assert [call[0] for call in calls[3:]] == [("measure", 88, bench.steps[0], (64, -2), True, ("zero",)),
                                               ("measure", 88, bench.steps[1], (64, -2), True, ("zero",)),
                                               ("measure", 232, bench.steps[0], (64, -2), True, ("plus",)),
                                               ("measure", 24, bench.steps[0], (64, -2), True, ("minus",))]
    assert [(call[1], call[2]) for call in calls[3:]] == [("measure_zero", "measure"), ("measure_zero", "measure_1"),
                                                          ("measure_plus", "measure"), ("measure_minus", "measure")]
    assert {name: (Path(folder).name, text) for name, (folder, text) in measured[0].items()} == {
        name: (f"measure_{name}", "ran") for name in offset.MEASURED}
    # the smallest step of the windows
    assert rows["e0"]["step_ps"] == pytest.approx(1e12 * bench.steps[1])
    assert rows["e0"]["pass_step_ps"] == pytest.approx(1e12 * bench.steps[0])

    # another failure runs once more with ngspice's own operating point, and a second one stops the seed
    def broken(deck, folder, name, minutes=30):
        calls.append(deck)
        raise spice.SimulationError("deck failed: Error: unknown model")

    calls.clear()
    monkeypatch.setattr(bench, "run", broken)
    with pytest.raises(spice.SimulationError):
        bench.seed(4)
    assert [deck[2:4] for deck in calls] == [(bench.steps[0], True), (bench.steps[0], False)]

    def source_stepping_fails_once(deck, folder, name, minutes=30):
        calls.append((deck, name))
        if deck[3 if deck[0] == "pass" else 4] is True:
            raise spice.SimulationError("deck failed: Error: source stepping failed")
        return "ran"

    calls.clear()
    monkeypatch.setattr(bench, "run", source_stepping_fails_once)
    bench.seed(6)
    assert [(deck[3], name) for deck, name in calls[:2]] == [(True, "pass"), (False, "pass_1")]
    assert len(calls) == 12

    def stalled(deck, folder, name, minutes=30):
        calls.append(deck)
        raise spice.SimulationError("deck failed: doAnalyses: TRAN:  Timestep too small; time = 4.9e-09")

    calls.clear()
    monkeypatch.setattr(bench, "run", stalled)
    with pytest.raises(spice.SimulationError):
        bench.seed(5)
    assert [deck[2] for deck in calls] == list(bench.steps)


def test_process_of_a_header_and_its_steps():
    assert offset.process_of(".include /opt/pdk/asap7/models/ngspice/7nm_FF.pm\n.temp 0\n") == "ff"
    assert offset.process_of(".include /kit/7nm_TT.pm\n") == "tt"
    with pytest.raises(offset.OffsetError):
        offset.process_of(".include /kit/other.pm\n")
    for steps in offset.STEPS_TRIED.values():
        assert list(steps) == sorted(steps, reverse=True)


# decks

def bench_cells():
    return offset.subcircuits("\n".join((offset.ROOT / "circuits" / f"{cell}.sp").read_text() for cell in offset.CELLS))


def code_bits_of(deck, reference, source):
    """Bits of a reference's code as the deck holds them, from its registers' rails."""
    found = []
    for index in range(8):
        line = next(line for line in deck.split("\n") if line.startswith(f"Rc_{reference}{index} "))
        found.append(int(line.split()[2] == source))
    return sum(bit << index for index, bit in enumerate(found))


def test_pass_deck_holds_the_pass_codes_under_the_short_and_mismatches_every_device(tmp_path):
    cells = bench_cells()
    shifts = offset.mismatch(2, cells)
    references = offset.pass_references("plus", (128, 5, 4), {"zero": 128, "plus": 133, "minus": 123})
    deck = offset.pass_deck("header.spice", "cells.spice", cells, references, tmp_path / "x.vvp", VDD,
                            {threshold: 0.5 for threshold in offset.THRESHOLDS}, shifts)
    for device in shifts:
        assert f"alter @{device}[delvtrand]" in deck
    assert any(device.startswith("n.xvcal.") for device in shifts)
    for reference in offset.REFERENCE_NODES:
        assert code_bits_of(deck, reference, "code_high") == references[reference]
    for summer in offset.SUMMERS:
        assert f"Rc_{summer}_ts c_{summer}_ts thr_{summer}_ts {offset.CODE_OHMS:g}" in deck
        assert f"Rc_{summer}_rs c_{summer}_rs trim_{summer}_s {offset.CODE_OHMS:g}" in deck
    assert f"Rc_cal c_cal code_high {offset.CODE_OHMS:g}" in deck
    # every preamp's pad-side short on the calibration reference
    for _, preamp, _ in offset.THRESHOLDS.values():
        line = next(line for line in deck.split("\n") if line.startswith(f"x{preamp} "))
        assert dict(zip(cells["rx_preamp"][0], line.split()[1:-1]))["vcal"] == "vcal"
    assert "set xtrtol=7" in deck and f"tran 5e-12 {offset.pass_stop_time():.6g}" in deck
    assert "gminsteps=0" in deck
    assert "gminsteps" not in offset.pass_deck("header.spice", "cells.spice", cells, references, tmp_path / "x.vvp", VDD,
                                               {threshold: 0.5 for threshold in offset.THRESHOLDS}, shifts,
                                               stepped_sources=False)


def test_measure_deck_opens_the_short_on_the_operating_codes_and_switches_each_window(tmp_path):
    cells = bench_cells()
    shifts = offset.mismatch(2, cells)
    references = offset.operating_references(offset.reference_codes()["zero"], (128, 10, 4))
    pads = {name: {threshold: 0.5 for threshold in offset.THRESHOLDS} for name in offset.PASSES}
    trims = {summer: {"zero": 3, "plus": -2, "minus": 1} for summer in offset.SUMMERS}
    codes = {name: offset.window_codes(name, OUTER, trims) for name in offset.MEASURED}
    deck = offset.measure_deck("header.spice", "cells.spice", cells, references, VDD, pads, shifts, codes)
    for device in shifts:
        assert f"alter @{device}[delvtrand]" in deck
    for reference in offset.REFERENCE_NODES:
        assert code_bits_of(deck, reference, "code_high") == references[reference]
    assert f"Rc_cal c_cal code_low {offset.CODE_OHMS:g}" in deck
    # the zero window's codes from the operating point, then each other window's: -64 sets t6 and the sign
    assert "Vtrim_e0_0 trim_e0_0 0 dc 0.7" in deck and "Vthr_e0_t6 thr_e0_t6 0 dc 0" in deck
    assert deck.count("alter vthr_e0_t6 dc = 0.7") == 2 and deck.count("alter vthr_e0_ts dc = 0.7") == 1
    assert deck.count("alter vthr_ee_t7 dc = 0.7") == 2 and deck.count("alter vthr_ee_t6 dc = 0.7") == 0
    assert deck.count("alter vtrim_o1_s dc = 0.7") == 1 and deck.count("alter vtrim_o1_1 dc = 0.7") == 1
    stops = [float(line.split(">")[1]) for line in deck.split("\n") if line.startswith("stop when time")]
    assert stops == sorted(stops) and stops[-1] < offset.stop_time()
    assert deck.count("resume") == len(stops)
    assert "d_cosim" not in deck
    # one window alone: its codes from the operating point, no switch, its own pads and bisection
    pads["plus"] = {threshold: 0.61 for threshold in offset.THRESHOLDS}
    alone = offset.measure_deck("header.spice", "cells.spice", cells, references, VDD, pads, shifts, codes,
                                order=("plus",))
    assert "Vthr_ee_t7 thr_ee_t7 0 dc 0.7" in alone and "Vthr_e0_t6 thr_e0_t6 0 dc 0.7" in alone
    assert "Vpad_err pad_source_err 0 dc 0.61" in alone
    assert "alter vthr_" not in alone and "bisection_low_plus_e0_uv" in alone and "bisection_low_zero_e0_uv" not in alone
    stops = [float(line.split(">")[1]) for line in alone.split("\n") if line.startswith("stop when time")]
    assert stops[-1] < offset.stop_time(("plus",)) < offset.stop_time()


def test_nominal_deck_sweeps_each_pass_code_and_shorts_each_pass_on_its_references(tmp_path):
    cells = bench_cells()
    references = {name: {reference: 0.5 for reference in offset.REFERENCE_NODES} for name in offset.PASSES}
    references["plus"]["vref_err"] = 0.6276
    deck = offset.nominal_deck("header.spice", "cells.spice", cells, offset.reference_codes(), references, VDD, OUTER,
                               (128, 10, 4), {"zero": 128, "plus": 236, "minus": 20})
    for name in offset.PASSES:
        assert f"wrdata nominal_{name}.txt" in deck
        assert f"short_{name}_e0_mv" in deck
    # each kind on its own threshold sources: +-64 sets t6 of the data summers, +-128 t7 of the error ones
    assert "Vthr_data_t6 thr_data_t6 0 dc 0" in deck and "Vthr_error_t7 thr_error_t7 0 dc 0" in deck
    assert "alter vthr_data_t6 dc = 0.7" in deck and "alter vthr_error_t7 dc = 0.7" in deck
    assert "alter vthr_data_t7 dc = 0.7" not in deck and "alter vthr_error_t6 dc = 0.7" not in deck
    span = offset.sweeps(OUTER)["plus"]
    assert span[0] < 10.3e-3 and 20.1e-3 < span[1]
    # the sweeps on each window's operating codes (vref_low 56; vref_err 88, 232 and 24), the shorts on
    # each pass's codes: the plus pass with vcal at 236, the data references at 226 and the error one at 216
    assert "Vcode_vref_low_3 code_vref_low_3 0 dc 0.7" in deck and "Vcode_vref_low_0 code_vref_low_0 0 dc 0" in deck
    control = deck[deck.index(".control"):]
    plus_sweep = control[control.index("wrdata nominal_zero.txt"):control.index("wrdata nominal_plus.txt")]
    assert "alter vpad_err dc = 0.6276" in plus_sweep
    assert [f"alter vcode_vref_err_{index} dc = {value:g}" in plus_sweep for index, value in
            enumerate([0, 0, 0, VDD, 0, VDD, VDD, VDD])] == [True] * 8
    first_short = control.index("alter vcal_level dc = 0.7")
    assert "alter vcode_vref_low_7 dc = 0.7" in control[first_short:]
    plus = control.index("echo \"short_zero_oe_mv")
    block = control[plus:control.index("echo \"short_plus_oe_mv")]
    assert [f"alter vcode_vcal_{index} dc = {value:g}" in block for index, value in
            enumerate([0, 0, VDD, VDD, 0, VDD, VDD, VDD])] == [True] * 8
    assert [f"alter vcode_vref_err_{index} dc = {value:g}" in block for index, value in
            enumerate([0, 0, 0, VDD, VDD, 0, VDD, VDD])] == [True] * 8
    assert [f"alter vcode_vref_low_{index} dc = {value:g}" in block for index, value in
            enumerate([0, VDD, 0, 0, 0, VDD, VDD, VDD])] == [True] * 8


def test_references_of_reads_each_reference_and_its_steps():
    lines = []
    for index, reference in enumerate(offset.REFERENCE_NODES):
        lines += [f"nominal_{reference} = {0.4 + 0.05 * index}", f"above_{reference} = {0.4049 + 0.05 * index}",
                  f"below_{reference} = {0.39505 + 0.05 * index}"]
    references, differences = offset.references_of("\n".join(lines) + "\n")
    assert references["vref"] == pytest.approx(0.45)
    assert differences["vcal"] == pytest.approx((4.9e-3, 4.95e-3))
    with pytest.raises(offset.OffsetError, match="rise"):
        offset.references_of("\n".join(lines).replace("above_vref_err = 0.5549", "above_vref_err = 0.55") + "\n")
    with pytest.raises(offset.OffsetError, match="below_vcal"):
        offset.references_of("\n".join(line for line in lines if not line.startswith("below_vcal")) + "\n")


def test_nominal_summary_compares_the_outer_thresholds_with_the_difference():
    nominal = Nominal()
    figures = offset.nominal_summary(nominal)
    # worst of |gain (offset - target)| where each summer operates: data plus 5 x (10.3 - 9.8) = 2.5,
    # data minus 5.2 x 0.3 = 1.56, error plus 5 x 0.3 = 1.5, error minus 5.2 x 0.1 = 0.52
    assert figures["outer_code_error_mv"] == pytest.approx(2.5)
    assert figures["outer_code_error_all_mv"] == pytest.approx(2.5)
    assert figures["nominal_data_outer_pad_min_mv"] == pytest.approx(10.3)
    assert figures["nominal_error_outer_pad_max_mv"] == pytest.approx(20.1)
    assert figures["calibration_difference_pad_mv"] == pytest.approx(9.95)
    assert (figures["calibration_code"], figures["calibration_difference"], figures["calibration_nudge"]) == (128, 10, 4)
    assert (figures["calibration_plus_code"], figures["calibration_minus_code"]) == (236, 20)
    # a middle summer at an outer code, where the byte never operates it, enters only the figure of all
    nominal.thresholds[("e1", "plus")] = (13e-3, 5.0)
    figures = offset.nominal_summary(nominal)
    assert figures["outer_code_error_mv"] == pytest.approx(2.5)
    assert figures["outer_code_error_all_mv"] == pytest.approx(16.0)
    nominal.thresholds[("oe", "minus")] = (-22.2e-3, 5.0)
    assert offset.nominal_summary(nominal)["outer_code_error_mv"] == pytest.approx(10.0)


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
