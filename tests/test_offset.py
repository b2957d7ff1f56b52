import re
import shutil
import subprocess

import numpy as np
import pytest

from escarp import offset

VDD = 0.7
OUTER = 32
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
    assert len(instances) == 4 + 4 + 8 + 8
    assert {"xvref_err", "xpre_err", "xsoe", "xkoe", "xse0", "xke0"} <= instances
    assert len(first) == 24 * 6000


def test_mismatch_refuses_a_missing_block():
    cells = many_devices()
    del cells["rx_slicer"]
    with pytest.raises(offset.OffsetError):
        offset.mismatch(1, cells)


# the byte's passes

def test_outer_code_comes_from_the_byte(tmp_path):
    assert offset.outer_code() == OUTER
    other = tmp_path / "byte.sv"
    other.write_text("module b #(parameter logic [7:0] OUTER_CODE = 8'd40) ();\nendmodule\n")
    assert offset.outer_code(other) == 40
    other.write_text("module b #(parameter int SLICES = 8) ();\nendmodule\n")
    with pytest.raises(offset.OffsetError):
        offset.outer_code(other)
    with pytest.raises(offset.OffsetError):
        offset.outer_code(tmp_path / "absent.sv")


def test_reference_codes_come_from_the_training_start(tmp_path):
    assert offset.reference_codes() == {"vref_low": 56, "vref": 128, "vref_high": 200, "vref_err": 24}
    other = tmp_path / "lms.sv"
    other.write_text("parameter logic [31:0] LEVEL_START = {8'd230, 8'd170, 8'd89, 8'd25}\n")
    assert offset.reference_codes(other) == {"vref_low": 57, "vref": 130, "vref_high": 200, "vref_err": 25}
    other.write_text("parameter logic [31:0] LEVEL_BEGIN = 0\n")
    with pytest.raises(offset.OffsetError):
        offset.reference_codes(other)


def test_windows_read_each_pass_code_with_the_trim_the_byte_applies(monkeypatch):
    # the byte applies a pass's own trim at its code
    assert [offset.MEASURED[name] for name in offset.PRODUCT] == [(name, name) for name in offset.PASSES]
    monkeypatch.setitem(offset.MEASURED, "minus_zero_trim", ("minus", "zero"))
    assert offset.pass_code("plus", OUTER) == OUTER and offset.pass_code("minus", OUTER) == -OUTER
    assert offset.select_levels("zero", VDD) == {"vselect_2": 0, "vselect_1": 0, "vselect_0": 0}
    assert offset.select_levels("plus", VDD) == {"vselect_2": 0, "vselect_1": 0, "vselect_0": VDD}
    assert offset.select_levels("minus", VDD) == {"vselect_2": 0, "vselect_1": VDD, "vselect_0": 0}
    assert offset.select_levels("minus_zero_trim", VDD) == {"vselect_2": VDD, "vselect_1": VDD, "vselect_0": 0}


def test_schedule_holds_each_window_after_its_switch_and_bisects_the_zero_code():
    plan = offset.schedule()
    switch = offset.CAL_END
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
    # a window's select changes between the logic clock before its switch and the switch
    for instant, action, name, _, period in stops:
        if action == "select":
            assert offset.logic_edge(plan[name]["switch"] - 1) < instant < offset.logic_edge(plan[name]["switch"])


PASS_BENCH = """`timescale 1ps/1ps
module pass_bench;
  logic clk = 0, rst_n = 1, start = 0;
  logic [2:0] select = 0;
  logic [7:0] decision = 0;
  logic [11:0] status;
  logic [8:0] threshold;
  logic [7:0] sign;
  logic [31:0] magnitude;
  offset_cal_bench bench (.bench_in({clk, rst_n, start, select, decision}), .bench_status(status),
                          .bench_threshold(threshold), .bench_sign(sign), .bench_magnitude(magnitude));
  int votes [3] = '{@VOTE0@, @VOTE1@, @VOTE2@};
  initial begin
    #1 rst_n = 0;
    #9 rst_n = 1;
    for (int clock = 0; clock < @CLOCKS@; clock++) begin
      // slicer k of pass p decides high only on the clock votes[p] + k - 1, so its sign shows the vote
      for (int k = 0; k < 8; k++)
        decision[k] = (k < 3) && ((clock == votes[0] + k - 1) || (clock == votes[1] + k - 1) || (clock == votes[2] + k - 1));
      start = (clock == @START@);
      select = (clock >= @SELECT_FROM@) ? 3'b@SELECT@ : 3'd0;
      #100 clk = 1;
      #50 $display("clock %0d status %b threshold %b sign %b magnitude %h", clock, status, threshold, sign, magnitude);
      #50 clk = 0;
    end
    $finish;
  end
endmodule
"""


def run_pass_bench(tmp_path, select_word, select_from):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog is not installed")
    text = PASS_BENCH
    votes = [offset.vote_periods(index)[0][0] for index in range(3)]
    for key, value in {"VOTE0": votes[0], "VOTE1": votes[1], "VOTE2": votes[2], "START": offset.START_CLOCK,
                       "CLOCKS": offset.CAL_END + 6, "SELECT_FROM": select_from, "SELECT": f"{select_word:03b}"}.items():
        text = text.replace(f"@{key}@", str(value))
    (tmp_path / "pass_bench.sv").write_text(text)
    (tmp_path / "offset_cal_bench.sv").write_text(offset.wrapper(OUTER))
    built = subprocess.run(["iverilog", "-g2012", "-o", "pass.vvp", "pass_bench.sv", "offset_cal_bench.sv", str(offset.RTL)],
                           cwd=tmp_path, capture_output=True, text=True)
    assert built.returncode == 0, built.stderr
    ran = subprocess.run(["vvp", "pass.vvp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    found = {int(clock): fields for clock, *fields in
             re.findall(r"clock (\d+) status ([01]{12}) threshold ([01]{9}) sign ([01]{8}) magnitude ([0-9a-fx]{8})", ran.stdout)}
    assert len(found) == offset.CAL_END + 6, ran.stdout
    return found


def code_of(bits):
    return -int(bits[1:], 2) if bits[0] == "1" else int(bits[1:], 2)


def test_the_passes_vote_run_and_store_where_the_bench_reads_them(tmp_path):
    found = run_pass_bench(tmp_path, 0b101, offset.CAL_END + 1)
    high = str(offset.HIGH_SIGN)
    low = str(1 - offset.HIGH_SIGN)
    for index, name in enumerate(offset.PASSES):
        # the code of each pass from its start to the next
        for clock in range(offset.pass_start(index), offset.pass_start(index + 1)):
            assert code_of(found[clock][1]) == offset.pass_code(name, OUTER), clock
            assert found[clock][0][0] == "1" and found[clock][0][3] == "1"       # busy, short closed
        # only slicer 1 decided high on the sign vote; its final trim shows at the pass's end
        assert found[offset.pass_end(index)][2] == low * 6 + high + low
    ended = found[offset.CAL_END]
    assert ended[0][0] == "0" and ended[0][1] == "1" and ended[0][3] == "0"      # done, short open
    assert code_of(ended[1]) == 0
    # select 101 reads the plus code with the zero pass's trim, a clock after it is set
    after = found[offset.CAL_END + 1]
    assert code_of(after[1]) == OUTER
    assert after[2] == found[offset.pass_end(0)][2] and after[3] == found[offset.pass_end(0)][3]


def test_the_window_applies_its_own_pass_trim(tmp_path):
    found = run_pass_bench(tmp_path, 0b010, offset.CAL_END + 1)
    after = found[offset.CAL_END + 1]
    assert code_of(after[1]) == -OUTER
    assert after[2] == found[offset.pass_end(2)][2] and after[3] == found[offset.pass_end(2)][3]


def test_wrapper_ports_fit_the_cosimulation():
    text = offset.wrapper(OUTER)
    inputs = [int(high) + 1 for high in re.findall(r"input logic \[(\d+):0\] bench_", text)]
    widths = [int(high) + 1 for high in re.findall(r"output logic \[(\d+):0\] bench_", text)]
    assert inputs == [len(offset.logic_inputs())] == [14]
    assert widths == [12, 9, 8, 32]
    assert sum(widths) == len(offset.logic_outputs())
    outputs = offset.logic_outputs()
    assert outputs[:4] == ["level_busy", "level_done", "level_failed", "level_cal"]
    assert outputs[4] == "level_failed_oe" and outputs[11] == "level_failed_e0"
    assert outputs[12] == "thr_ts" and outputs[13] == "thr_t7" and outputs[20] == "thr_t0"
    assert outputs[21] == "trim_oe_s" and outputs[28] == "trim_e0_s"
    assert outputs[29:33] == ["trim_oe_3", "trim_oe_2", "trim_oe_1", "trim_oe_0"]
    assert outputs[-1] == "trim_e0_0"
    assert offset.logic_inputs()[-1] == "e0_q" and offset.logic_inputs()[6] == "oe_q"


def test_wrapper_compiles_with_offset_cal(tmp_path):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not installed")
    assert offset.compile_logic(tmp_path, offset.RTL, OUTER).is_file()
    with pytest.raises(offset.OffsetError):
        offset.compile_logic(tmp_path, tmp_path / "absent.sv", OUTER)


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
    shifts = {("e0", "zero"): 0.0, ("e0", "plus"): 0.03, ("e0", "minus"): -0.035}
    margins = offset.trim_margins(trim, shifts)
    assert margins[("e0", "zero")] == pytest.approx(0.10)
    assert margins[("e0", "plus")] == pytest.approx(0.10 - 0.03)
    assert margins[("e0", "minus")] == pytest.approx(0.12 - 0.035)


def rows(values):
    base = {"untrimmed_zero_mv": 0.0, "untrimmed_plus_mv": 30.0, "untrimmed_minus_mv": -30.0, "search_failed": False,
            "trim_zero": 0, "trim_plus": -4, "trim_minus": 4, "step_ps": 4.0, "zero_marginal": 0}
    for name in list(offset.MEASURED) + ["plus_zero_trim"]:
        base.update({f"{name}_mv": 0.0, f"{name}_pad_mv": 0.0, f"{name}_own_mv": 0.0, f"{name}_reference_mv": 0.0,
                     f"{name}_drift_mv": 0.1, f"{name}_gain": 6.0, f"{name}_held_mv": 0.0,
                     f"{name}_resolution_mv": 0.2, f"{name}_scatter_mv": 0.1})
    for name in offset.PRODUCT:
        base[f"{name}_balance_mv"] = 0.0
    return {f"s{index}": dict(base, **value) for index, value in enumerate(values)}


TRIM = {f"s{index}": (0.12, -0.11) for index in range(3)}
SHIFTS = {(f"s{index}", name): {"zero": 0.0, "plus": 0.03, "minus": -0.03}[name] for index in range(3) for name in offset.PASSES}


@pytest.mark.parametrize("order", [1, -1])
def test_summary_takes_the_worst_magnitude_in_either_order(order, monkeypatch):
    monkeypatch.setitem(offset.MEASURED, "plus_zero_trim", ("plus", "zero"))
    values = [{"zero_mv": 3.0, "zero_pad_mv": 0.5, "untrimmed_zero_mv": 10.0},
              {"minus_mv": -7.5, "minus_pad_mv": -1.5, "untrimmed_zero_mv": -10.0, "plus_zero_trim_mv": 20.0},
              {"plus_mv": 2.0, "untrimmed_zero_mv": 20.0, "zero_own_mv": -4.0}][::order]
    figures = offset.summary({1: rows(values)}, TRIM, SHIFTS)
    assert figures["offset_mv"] == pytest.approx(7.5)
    assert figures["offset_zero_mv"] == pytest.approx(3.0)
    assert figures["offset_outer_mv"] == pytest.approx(7.5)
    assert figures["offset_pad_mv"] == pytest.approx(1.5)
    assert figures["offset_own_zero_mv"] == pytest.approx(4.0)
    # the outer codes with the zero-code trim are printed but never enter the row
    assert figures["offset_outer_zero_trim_mv"] == pytest.approx(20.0)
    sigma = np.std([10.0, -10.0, 20.0], ddof=1)
    assert figures["untrimmed_sigma_mv"] == pytest.approx(sigma)
    assert figures["trim_range_zero_mv"] == pytest.approx(110.0)
    assert figures["trim_range_outer_mv"] == pytest.approx(80.0)
    assert figures["trim_range_sigma"] == pytest.approx(80.0 / sigma)
    assert figures["trim_step_mv"] == pytest.approx(230.0 / 30)


def test_summary_refuses_no_offsets():
    with pytest.raises(offset.OffsetError):
        offset.summary({}, TRIM, SHIFTS)


def test_table_lines_are_never_read_as_figures():
    lines = offset.table({1: rows([{"zero_mv": 1.234, "trim_zero": -3}])})
    assert not any(" = " in line for line in lines)
    assert "-3" in lines[-1] and "+1.23" in lines[-1]


# the whole measurement on a made-up run with known offsets

class Nominal:
    vdd = VDD
    outer = OUTER
    references = {"vref_low": 0.4435, "vref": 0.5252, "vref_high": 0.6069, "vref_err": 0.6473}
    offsets = {"zero": 10e-6, "plus": 5.7e-3, "minus": -5.8e-3}
    gains = {"zero": 6.0, "plus": 5.0, "minus": 5.2}

    def __init__(self):
        self.thresholds = {(summer, name): (self.offsets[name], self.gains[name])
                           for summer in offset.SUMMERS for name in offset.PASSES}
        self.pads = {name: {threshold: self.references[reference] + self.offsets[name]
                            for threshold, (reference, _, _) in offset.THRESHOLDS.items()} for name in offset.PASSES}


class Planted:
    """A slicer of the made-up run: its own offset, its summer output under the short at each pass's
    sign vote, its trims, its output at the zero code with the pad on the centre and its gain there,
    and its output in each other window."""

    def __init__(self, own, untrimmed, trims, zero, gain, held):
        self.own, self.untrimmed, self.trims, self.zero, self.gain, self.held = own, untrimmed, trims, zero, gain, held


def level_of(t, start, stop=np.inf):
    return np.where((t >= start) & (t < stop), VDD, 0.0)


def made_up_run(folder, planted, invert=(), reference_shift=0.0, wrong_trim=None, moving=None):
    """A waveform file and log of a run with known offsets. The slicer decides high when its summer
    output plus its own offset is above zero; the summers in invert decide the other way."""
    nominal = Nominal()
    plan = offset.schedule()
    t = np.arange(0.0, offset.stop_time() + 20e-12, 1e-12)
    columns = {}

    def clock(phase):
        v = np.zeros_like(t)
        for period in range(int(offset.stop_time() / offset.PERIOD) + 2):
            rise = offset.edge(period, phase) + 20e-12
            v += VDD * np.clip((t - rise) / 10e-12, 0, 1) * np.clip((rise + 115e-12 - t) / 10e-12, 0, 1)
        return v

    def window(period, phase):
        begin = offset.edge(period, phase) - 100e-12
        return (t >= begin) & (t < begin + offset.PERIOD)

    def edge_at(clock):
        return offset.logic_edge(clock) + 10e-12

    columns["v(clk_even)"], columns["v(clk_odd)"] = clock("even"), clock("odd")
    busy = level_of(t, edge_at(offset.pass_start(0)), edge_at(offset.CAL_END))
    columns["v(level_busy)"] = columns["v(level_cal)"] = columns["v(c_cal)"] = busy
    columns["v(level_done)"] = level_of(t, edge_at(offset.CAL_END))
    columns["v(level_failed)"] = np.zeros_like(t)

    # threshold code of each pass, then of each window
    code = np.zeros_like(t)
    spans = [(edge_at(offset.pass_start(index)), offset.pass_code(name, OUTER)) for index, name in enumerate(offset.PASSES)]
    spans += [(edge_at(plan[name]["switch"]), offset.pass_code(offset.MEASURED[name][0], OUTER)) for name in offset.MEASURED]
    for start, value in spans:
        code[t >= start] = value
    bits = np.abs(code).astype(int)
    for index in range(8):
        columns[f"v(thr_t{index})"] = VDD * ((bits >> index) & 1)
    columns["v(thr_ts)"] = np.where(code < 0, VDD, 0.0)

    for name, (reference, _, _) in offset.THRESHOLDS.items():
        columns[f"v({reference})"] = np.full_like(t, nominal.references[reference] + (reference_shift if name == "low" else 0))
        pad = np.full_like(t, nominal.pads["zero"][name])
        for window_name in list(offset.MEASURED)[1:]:
            pad[t > offset.edge(plan[window_name]["switch"], "odd") + offset.READ_LAG] = nominal.pads[offset.MEASURED[window_name][0]][name]
        columns[f"v(pad_{name})"] = pad

    lines = []
    for summer in offset.SUMMERS:
        slicer = planted[summer]
        phase, name = offset.phase_of(summer), offset.THRESHOLD_OF[summer]
        output = np.full_like(t, slicer.untrimmed["zero"])
        q = np.zeros_like(t)
        trim = np.zeros_like(t)

        def decide(period, value):
            start = offset.edge(period, phase) + 80e-12
            high = (value + slicer.own > 0) != (summer in invert)
            q[(t >= start) & (t < start + offset.PERIOD)] = VDD if high else 0.0
            return high

        # the passes: the sign vote under the short, then the trim found
        for index, pass_name in enumerate(offset.PASSES):
            vote = offset.vote_periods(index)[0][0]
            output[window(vote, phase)] = slicer.untrimmed[pass_name]
            found = slicer.trims[pass_name]
            trim[t >= edge_at(offset.pass_end(index))] = found
            trim[t >= edge_at(offset.pass_start(index + 1) + 1)] = 0
        for window_name, (_, trim_name) in offset.MEASURED.items():
            applied = slicer.trims[trim_name]
            if wrong_trim == (summer, window_name):
                applied += 1
            trim[t >= edge_at(plan[window_name]["switch"])] = applied
            for period in plan[window_name]["held"]:
                output[window(period, phase)] = slicer.zero if window_name == "zero" else slicer.held[window_name]
            if moving == (summer, window_name):
                output[window(plan[window_name]["held"][-1], phase)] += 2 * offset.SETTLED + 0.2 * abs(slicer.held[window_name])

        # bisection in each bisected window, around its nominal threshold
        for window_name in offset.BISECTED:
            centre = nominal.pads[offset.MEASURED[window_name][0]][name]
            start = slicer.zero if window_name == "zero" else slicer.held[window_name]
            half = offset.WINDOWS[window_name]
            low, high, candidate = centre - half, centre + half, centre
            for period in plan[window_name][phase]:
                value = start + slicer.gain * (candidate - centre)
                output[window(period, phase)] = value
                columns[f"v(pad_{name})"][window(period, phase)] = candidate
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
        columns[f"v(level_failed_{summer})"] = np.zeros_like(t)
        magnitude = np.abs(trim).astype(int)
        columns[f"v(trim_{summer}_s)"] = np.where(trim < 0, VDD, 0.0)
        for bit in range(4):
            columns[f"v(trim_{summer}_{bit})"] = VDD * ((magnitude >> bit) & 1)
    names = offset.saved_vectors()
    data = np.column_stack([t] + [columns[name] for name in names])
    np.savetxt(folder / "offset.txt", data, header=" ".join(["time"] + names), comments="", fmt="%.10e")
    return "\n".join(lines) + "\n", nominal


def planted():
    found = {}
    for index, summer in enumerate(offset.SUMMERS):
        own = (index - 3.5) * 1e-3
        found[summer] = Planted(own=own, untrimmed={"zero": 8e-3 * (index - 4), "plus": 30e-3 + index * 1e-3,
                                                    "minus": -31e-3 - index * 1e-3},
                                trims={"zero": index - 4, "plus": -4 - index % 3, "minus": 3 + index % 2},
                                zero=(2.5 - index) * 1e-3, gain=5.5 + 0.2 * index,
                                held={"plus": 20e-3 - 3e-3 * index, "minus": -15e-3 + 2e-3 * index,
                                      "plus_zero_trim": 1e-3 * index, "minus_zero_trim": -2e-3 * index})
    return found


PLANTED = planted()


@pytest.fixture(scope="module")
def made_up(tmp_path_factory):
    folder = tmp_path_factory.mktemp("made_up")
    text, nominal = made_up_run(folder, PLANTED)
    return folder, text, nominal


def test_measure_returns_the_planted_offsets(made_up):
    folder, text, nominal = made_up
    results = offset.measure(folder, text, nominal)
    for summer, slicer in PLANTED.items():
        row = results[summer]
        step = 1e3 * slicer.gain * offset.WINDOWS["zero"] / 2 ** offset.STEPS["zero"] + 1e-6
        assert [row[f"trim_{name}"] for name in offset.PASSES] == [slicer.trims[name] for name in offset.PASSES]
        assert row["zero_gain"] == pytest.approx(slicer.gain, rel=1e-6)
        assert row["zero_resolution_mv"] <= step
        # offsets with the sign of a threshold shift: an output that reads high lowers the threshold
        assert row["zero_mv"] == pytest.approx(-1e3 * (slicer.zero + slicer.own), abs=step)
        assert row["zero_pad_mv"] == pytest.approx(-1e3 * (slicer.zero + slicer.own) / slicer.gain, abs=step / slicer.gain)
        assert row["zero_held_mv"] == pytest.approx(row["zero_mv"], abs=step)
        for name in ("plus", "minus"):
            step = 1e3 * slicer.gain * offset.WINDOWS[name] / 2 ** offset.STEPS[name] + 1e-6
            assert row[f"{name}_resolution_mv"] <= step
            assert row[f"{name}_mv"] == pytest.approx(-1e3 * (slicer.held[name] + slicer.own), abs=step)
            assert row[f"{name}_pad_mv"] == pytest.approx(row[f"{name}_mv"] / slicer.gain, rel=1e-6)
            # the summer output held on the nominal threshold gives the same offset
            assert row[f"{name}_held_mv"] == pytest.approx(row[f"{name}_mv"], abs=2 * step)
        # a pass's own code added back: the balance it searched for under the short
        assert row["plus_balance_mv"] == pytest.approx(row["plus_mv"] + 1e3 * slicer.gain * 5.7e-3, abs=1e-6)
        for name in offset.PASSES:
            assert row[f"untrimmed_{name}_mv"] == pytest.approx(-1e3 * (slicer.untrimmed[name] + slicer.own), abs=step)


def test_measure_counts_the_reference_shift_in_the_own_offset_only(made_up, tmp_path):
    folder, text, nominal = made_up
    plain = offset.measure(folder, text, nominal)
    text, _ = made_up_run(tmp_path, PLANTED, reference_shift=1e-3)
    shifted = offset.measure(tmp_path, text, nominal)
    assert shifted["e0"]["zero_reference_mv"] == pytest.approx(1.0, abs=1e-6)
    assert shifted["e0"]["zero_mv"] == pytest.approx(plain["e0"]["zero_mv"], abs=1e-9)
    assert plain["e0"]["zero_own_mv"] - shifted["e0"]["zero_own_mv"] == pytest.approx(shifted["e0"]["zero_gain"], abs=1e-6)
    assert shifted["e1"]["zero_own_mv"] == pytest.approx(plain["e1"]["zero_own_mv"], abs=1e-9)


def test_measure_refuses_a_log_that_differs_from_the_decisions(made_up):
    folder, text, nominal = made_up
    with pytest.raises(offset.OffsetError):
        offset.measure(folder, text.replace("bisection_low_zero_o1_uv = ", "bisection_low_zero_o1_uv = 1"), nominal)
    with pytest.raises(offset.OffsetError):
        offset.measure(folder, text.replace("bisection_high_zero_e0", "bisection_top_zero_e0"), nominal)


def test_measure_counts_a_decision_still_resolving_at_its_read(made_up, tmp_path):
    folder, text, nominal = made_up
    lines = (folder / "offset.txt").read_text().split("\n")
    names = lines[0].split()
    column = names.index("v(o1_q)")
    instant = offset.edge(offset.schedule()["zero"]["odd"][2], "odd") + offset.READ_LAG
    rows = []
    for line in lines[1:]:
        values = line.split()
        if values and abs(float(values[0]) - instant) < 3e-12:
            high = float(values[column]) > VDD / 2
            values[column] = f"{VDD / 2 + (0.02 if high else -0.02):.10e}"
        rows.append(" ".join(values))
    (tmp_path / "offset.txt").write_text("\n".join([lines[0]] + rows))
    marked = offset.measure(tmp_path, text, nominal)
    plain = offset.measure(folder, text, nominal)
    assert marked["o1"]["zero_marginal"] == 1 and plain["o1"]["zero_marginal"] == 0
    assert marked["o1"]["zero_mv"] == pytest.approx(plain["o1"]["zero_mv"], abs=1e-9)


def test_measure_refuses_a_swapped_decision_sense(tmp_path):
    text, nominal = made_up_run(tmp_path, PLANTED, invert=("e2",))
    with pytest.raises(offset.OffsetError):
        offset.measure(tmp_path, text, nominal)


def test_measure_refuses_a_window_with_another_pass_trim(tmp_path):
    text, nominal = made_up_run(tmp_path, PLANTED, wrong_trim=("o2", "plus"))
    with pytest.raises(offset.OffsetError, match="applies trim"):
        offset.measure(tmp_path, text, nominal)


def test_measure_refuses_an_output_still_moving(tmp_path):
    text, nominal = made_up_run(tmp_path, PLANTED, moving=("e1", "minus"))
    with pytest.raises(offset.OffsetError, match="still moves"):
        offset.measure(tmp_path, text, nominal)


def test_measure_refuses_a_missing_or_garbled_waveform(made_up, tmp_path):
    folder, text, nominal = made_up
    with pytest.raises(offset.OffsetError):
        offset.measure(tmp_path, text, nominal)
    lines = (folder / "offset.txt").read_text().split("\n")
    lines[5] = lines[5].replace("e", "x", 3)
    (tmp_path / "offset.txt").write_text("\n".join(lines))
    with pytest.raises(offset.OffsetError):
        offset.measure(tmp_path, text, nominal)


def test_a_seed_stopped_by_the_time_step_runs_once_more_with_the_smaller_step(monkeypatch, tmp_path):
    from escarp import spice
    bench = object.__new__(offset.Bench)
    bench.folder, bench.rtl, bench.header, bench.netlist, bench.cells, bench.codes, bench.vdd, bench.pads = \
        tmp_path, offset.RTL, "h", "n", {}, {}, VDD, {}
    bench.outer = OUTER
    bench.steps = offset.STEPS_TRIED["tt"]
    steps, names = [], []
    monkeypatch.setattr(offset, "mismatch", lambda seed, cells: {})
    monkeypatch.setattr(offset, "compile_logic", lambda folder, rtl, outer: folder / "x.vvp")
    monkeypatch.setattr(offset, "calibration_deck", lambda *arguments: arguments[-1])
    monkeypatch.setattr(offset, "measure", lambda folder, text, bench: {"e0": {"text": text}})

    def run(deck, folder, name, minutes=30):
        steps.append(deck)
        names.append(name)
        if len(steps) == 1:
            raise spice.SimulationError("deck failed: doAnalyses: TRAN:  Timestep too small; time = 4.9e-09")
        return "ran"

    monkeypatch.setattr(bench, "run", run)
    rows = bench.seed(2)
    assert steps == list(bench.steps[:2]) and names == ["calibration", "calibration_1"]
    assert rows["e0"]["step_ps"] == pytest.approx(1e12 * bench.steps[1])

    def stalled(deck, folder, name, minutes=30):
        steps.append(deck)
        raise spice.SimulationError("deck failed: doAnalyses: TRAN:  Timestep too small; time = 4.9e-09")

    steps.clear()
    monkeypatch.setattr(bench, "run", stalled)
    with pytest.raises(spice.SimulationError):
        bench.seed(3)
    assert steps == list(bench.steps)

    def broken(deck, folder, name, minutes=30):
        steps.append(deck)
        raise spice.SimulationError("deck failed: Error: unknown model")

    steps.clear()
    monkeypatch.setattr(bench, "run", broken)
    with pytest.raises(spice.SimulationError):
        bench.seed(4)
    assert steps == [bench.steps[0]]


def test_process_of_a_header_and_its_steps():
    assert offset.process_of(".include /opt/pdk/asap7/models/ngspice/7nm_FF.pm\n.temp 0\n") == "ff"
    assert offset.process_of(".include /kit/7nm_TT.pm\n") == "tt"
    with pytest.raises(offset.OffsetError):
        offset.process_of(".include /kit/other.pm\n")
    for steps in offset.STEPS_TRIED.values():
        assert list(steps) == sorted(steps, reverse=True)


# decks

def test_calibration_deck_holds_every_code_and_mismatches_every_device(tmp_path):
    cells = offset.subcircuits("\n".join((offset.ROOT / "circuits" / f"{cell}.sp").read_text() for cell in offset.CELLS))
    shifts = offset.mismatch(2, cells)
    pads = {name: {threshold: 0.5 for threshold in offset.THRESHOLDS} for name in offset.PASSES}
    deck = offset.calibration_deck("header.spice", "cells.spice", cells, offset.reference_codes(), tmp_path / "x.vvp", VDD,
                                   pads, shifts)
    for device in shifts:
        assert f"alter @{device}[delvtrand]" in deck
    for summer in offset.SUMMERS:
        for port in offset.THRESHOLD_PORTS + offset.TRIM_PORTS + [f"w{index}" for index in range(5)]:
            assert f"Rc_{summer}_{port} c_{summer}_{port} " in deck
        assert f" trim_{summer}_s {offset.CODE_OHMS:g}" in deck
        assert f"Rc_{summer}_ts c_{summer}_ts thr_ts {offset.CODE_OHMS:g}" in deck
    assert f"Rc_cal c_cal level_cal {offset.CODE_OHMS:g}" in deck
    assert "set xtrtol=7" in deck
    stops = [float(line.split(">")[1]) for line in deck.split("\n") if line.startswith("stop when time")]
    assert stops == sorted(stops) and stops[-1] < offset.stop_time()
    assert deck.count("resume") == len(stops)
    assert deck.count("alter vselect_2") == len(offset.MEASURED) - 1


def test_nominal_deck_sweeps_each_pass_code(tmp_path):
    cells = offset.subcircuits("\n".join((offset.ROOT / "circuits" / f"{cell}.sp").read_text() for cell in offset.CELLS))
    references = {reference: 0.5 for reference, _, _ in offset.THRESHOLDS.values()}
    deck = offset.nominal_deck("header.spice", "cells.spice", cells, offset.reference_codes(), references, VDD, OUTER)
    for name in offset.PASSES:
        assert f"wrdata nominal_{name}.txt" in deck
        assert f"short_{name}_e0_mv" in deck
    # +32 sets t5 alone, -32 sets t5 and the sign
    assert "alter vthr_t5 dc = 0.7" in deck and "alter vthr_ts dc = 0.7" in deck
    span = offset.sweeps(OUTER)["plus"]
    assert span[0] < 5.7e-3 < span[1]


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
