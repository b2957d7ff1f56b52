"""The logic bench's reading of its cases and of the reset test, and the model's parameter generator."""

import subprocess
from pathlib import Path

import numpy as np
import pytest

from escarp import logic, params

ROOT = Path(__file__).resolve().parent.parent

CASE = """case typical: parameters tests/cases/model_params_tt.txt
training: done 1 failed 0 status e0 after 12.346 us
training_us = 12.346
case typical: checks = 200 failures = 0
bench done: checks = 200 failures = 0
"""


def test_case_figures():
    assert logic.parse_case(CASE) == (200, 0, 12.346)


def test_case_failures_are_counted_and_listed():
    text = CASE.replace("failures = 0", "failures = 2") + "FAIL one\nFAIL two\n"
    assert logic.parse_case(text)[1] == 2


def test_case_failures_must_match_the_listed_lines():
    with pytest.raises(logic.LogicError):
        logic.parse_case(CASE.replace("failures = 0", "failures = 1"))


def test_case_that_must_fail_has_no_training_time():
    text = "case offset_beyond_trim: checks = 4 failures = 0\nbench done: checks = 4 failures = 0\n"
    assert logic.parse_case(text) == (4, 0, None)


@pytest.mark.parametrize("text", ["", "bench done: checks = 0 failures = 0\n", CASE.replace("bench done", "bench"),
                                  CASE + "bench done: checks = 1 failures = 0\n",
                                  CASE.replace("training_us = 12.346", "training_us = 12.3\ntraining_us = 4")])
def test_garbled_or_missing_case_output_fails(text):
    with pytest.raises(logic.LogicError):
        logic.parse_case(text)


def test_reset_figure():
    assert logic.parse_reset("reset_unknown_outputs = 3\nbench done: checks = 2 failures = 1\n") == 3


@pytest.mark.parametrize("text", ["", "reset_unknown_outputs = 0\n", "bench done: checks = 2 failures = 0\n",
                                  "reset_unknown_outputs = x\nbench done: checks = 2 failures = 0\n"])
def test_garbled_or_missing_reset_output_fails(text):
    with pytest.raises(logic.LogicError):
        logic.parse_reset(text)


def test_cases_include_a_calibration_failure_and_each_parameter_file_exists():
    names = [name for name, _ in logic.CASES]
    assert len(names) >= 6 and "offset_beyond_trim" in names and "strobe_half_ui" in names
    assert ("slow_doubled", "model_params_ss_doubled.txt") in logic.CASES and "lanes_most_of_ui" in names
    for _, parameters in logic.CASES:
        assert (logic.CASES_FOLDER / parameters).is_file()


# model parameters
def strobe_log(skip=None, extra=""):
    """A bench log with a known table: even = 100 + 20 c + f, odd = 110 + 20 c + 2 f."""
    lines = ["rx_strobe bench", "even_range_ps = 1"]
    codes = [(c, f) for c in range(11) for f in ((0, 31) if c not in (0, 5, 10) else range(32))]
    for c, f in codes:
        if (c, f) != skip:
            lines.append(f"code {c} {f} {100 + 20 * c + f} {110 + 20 * c + 2 * f}")
    return "\n".join(lines) + "\n" + extra


def test_strobe_table():
    table = params.strobe_table(strobe_log())
    low, high, shape = table["even"]
    assert low[3] == 160 and high[3] == 191
    assert shape[0] == 0 and shape[-1] == 1 and shape[16] == pytest.approx(16 / 31)
    low, high, _ = table["odd"]
    assert low[10] == 310 and high[0] == 172


@pytest.mark.parametrize("skip, extra", [((4, 31), ""), ((5, 7), ""), (None, "code 3 1 x 2\n"),
                                         (None, "code 11 0 1 2\n"), (None, "code 3 1 2\n")])
def test_strobe_table_missing_or_garbled_fails(skip, extra):
    with pytest.raises(params.ParameterError):
        params.strobe_table(strobe_log(skip, extra))


def split_log(shared=((5, 16),)):
    """A cut's lines with the odd phase 0.3 ps early: each code on one phase but the shared ones."""
    lines = []
    codes = [(coarse, fine) for coarse in range(11) for fine in (0, 31)] + [(5, fine) for fine in (7, 24)]
    for index, (coarse, fine) in enumerate(codes + list(shared)):
        delay = 140 + 25 * coarse + fine
        if (coarse, fine) in shared:
            lines += [f"even code {coarse} {fine} {delay}", f"odd code {coarse} {fine} {delay - 0.3}"]
        else:
            lines.append(f"{'even' if index % 2 else 'odd'} code {coarse} {fine} {delay - 0.3 * (index % 2 == 0)}")
    return "\n".join(lines) + "\n"


def test_strobe_table_of_a_split_scan_fills_each_phase_from_the_other():
    even, odd = (params.strobe_delays(split_log())[phase] for phase in params.PHASES)
    assert set(even) == set(odd) and len(even) == 25
    assert even[(3, 0)] == pytest.approx(215) and odd[(3, 0)] == pytest.approx(214.7)
    assert even[(3, 31)] == pytest.approx(246) and odd[(3, 31)] == pytest.approx(245.7)
    low, high, shape = params.strobe_table(split_log(), params.SHAPE_FINES)["odd"]
    assert low[2] == pytest.approx(189.7) and high[2] == pytest.approx(220.7) and shape[10] == pytest.approx(10 / 31)


def test_a_split_scan_without_a_shared_code_fails():
    with pytest.raises(params.ParameterError):
        params.strobe_delays(split_log(shared=()))
    with pytest.raises(params.ParameterError):
        params.strobe_delays(split_log() + "odd code 3 1\n")


def test_pulse_window():
    time = np.arange(0, 4e-9, 1e-12)
    pulse = np.interp(time, [0, 300e-12, 400e-12, 500e-12, 4e-9], [0, 0, 0.1, 0, 0])
    start, values = params.pulse_window(time, pulse)
    # 1 % of the peak is reached 1 ps after 300 ps, and the window starts two UI earlier
    assert start == pytest.approx(301e-12 - 250e-12, abs=1e-12)
    assert len(values) == 350
    assert values[int(round((400e-12 - start) / 5e-12))] == pytest.approx(0.1, rel=2e-2)


def test_pulse_window_needs_a_peak():
    with pytest.raises(params.ParameterError):
        params.pulse_window(np.arange(0, 1e-9, 1e-12), -np.ones(1000))


def test_crossing_time():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    assert params.crossing_time(time, np.array([0.0, 0.2, 0.6, 1.0]), 0.5) == pytest.approx(1.75)
    with pytest.raises(params.ParameterError):
        params.crossing_time(time, np.array([0.0, 0.1, 0.2, 0.3]), 0.5)


def test_write_and_read(tmp_path):
    path = params.write([("gain", 0, 5.78, "a bench"), ("level_mv", 2, 583.4, "another")], tmp_path / "p.txt",
                        "tt", "python3 -m escarp.params --corner tt")
    assert path.read_text().startswith("# Model parameters at tt: generated by python3 -m escarp.params")
    assert params.read(path) == {"gain": {0: 5.78}, "level_mv": {2: 583.4}}


@pytest.mark.parametrize("line", ["gain 0", "gain x 1", "gain 0 1 2", "Gain 0 1"])
def test_read_garbled_fails(tmp_path, line):
    path = tmp_path / "p.txt"
    path.write_text(f"# header\n{line}\n")
    with pytest.raises(params.ParameterError):
        params.read(path)


@pytest.mark.parametrize("corner, view", [("tt", ""), ("ss", ""),
                                          ("ss", " with the block benches at doubled wire loads")])
def test_case_files(corner, view):
    """The committed parameter sets name their generator and hold every figure the model reads."""
    path = ROOT / "tests" / "cases" / f"model_params_{corner}{'_doubled' if view else ''}.txt"
    assert path.read_text().startswith(f"# Model parameters at {corner}{view}: generated by python3 -m escarp.params")
    table = params.read(path)
    for name in ("vddq", "gain", "pad_delay_ps", "vref_min_mv", "vref_step_mv", "threshold_step_mv", "trim_step_mv",
                 "dfe_step_mv", "dfe_start_ps", "summer_tau_ps", "offset_sigma_mv", "divider_start", "noise_mv"):
        assert list(table[name]) == [0], name
    assert sorted(table["level_mv"]) == [0, 1, 2, 3]
    assert sorted(table["strobe_odd_shape"]) == list(range(32))
    assert sorted(table["pulse_mv"]) == list(range(len(table["pulse_mv"])))
    levels = [table["level_mv"][k] for k in range(4)]
    assert all(np.diff(levels) > 50)


# the model's own reading of a parameter file and its block equations, in Verilator

@pytest.fixture(scope="module")
def model_reader(tmp_path_factory):
    import shutil
    import subprocess
    if shutil.which("verilator") is None:
        pytest.fail("verilator is not installed")
    folder = tmp_path_factory.mktemp("model_reader")
    built = subprocess.run(["verilator", "--binary", "--timing", "-j", "1", "-Wno-fatal", "-Wno-lint", "-Wno-style",
                            "--top-module", "tb_model_params", "-Mdir", str(folder), "-o", "reader",
                            "-MAKEFLAGS", "OPT_FAST=-O0 OPT_SLOW=-O0 OPT_GLOBAL=-O0",
                            str(ROOT / "model" / "model_pkg.sv"), str(ROOT / "tb" / "tb_model_params.sv")],
                           capture_output=True, text=True)
    assert built.returncode == 0, built.stderr[-2000:]
    return folder / "reader"


def read_model(reader, path):
    import subprocess
    run = subprocess.run([str(reader), f"+params={path}"], capture_output=True, text=True, timeout=60)
    return run.returncode, {name: float(value) for name, value in
                            (line.split(" = ") for line in run.stdout.splitlines() if " = " in line)}


def test_model_equations_match_the_file(model_reader):
    path = ROOT / "tests" / "cases" / "model_params_tt.txt"
    code, shown = read_model(model_reader, path)
    assert code == 0
    table = params.read(path)
    single = {name: values[0] for name, values in table.items() if list(values) == [0]}
    pulse = np.array([table["pulse_mv"][k] for k in range(len(table["pulse_mv"]))])
    grid = single["pulse_start_ps"] + single["pulse_step_ps"] * np.arange(pulse.size)
    assert shown["load"] == sum(len(values) for values in table.values())
    assert shown["pulse_392"] == pytest.approx(np.interp(392.0, grid, pulse), abs=1e-5)
    assert shown["pulse_before"] == 0
    assert shown["reference_200"] == pytest.approx(single["vref_min_mv"] + 200 * single["vref_step_mv"], rel=1e-6)
    step, full = single["threshold_step_mv"], single["threshold_full_mv"]
    curve = (full - 255 * step) / 255 ** 2
    assert shown["threshold_plus_32"] == pytest.approx(32 * step + curve * 32 ** 2, rel=1e-6)
    assert shown["threshold_minus_255"] == pytest.approx(-full, rel=1e-6)
    assert shown["threshold_gain_error"] == pytest.approx(1.1 * shown["threshold_plus_32"], rel=1e-6)
    assert shown["trim_minus_5"] == pytest.approx(-5 * single["trim_step_mv"], rel=1e-6)
    low, high = table["strobe_odd_low_ps"][3], table["strobe_odd_high_ps"][3]
    assert shown["strobe_odd_3_7"] == pytest.approx(low + table["strobe_odd_shape"][7] * (high - low), rel=1e-6)
    assert shown["dfe_settled_early"] == 0
    assert shown["dfe_settled_tau"] == pytest.approx(1 - np.exp(-1), rel=1e-6)


@pytest.mark.parametrize("change", ["garble", "extra", "unknown", "drop"])
def test_model_reader_rejects_a_garbled_or_incomplete_file(model_reader, tmp_path, change):
    lines = (ROOT / "tests" / "cases" / "model_params_tt.txt").read_text().splitlines()
    if change == "garble":
        lines = [line.replace("gain 0 ", "gain zero ") for line in lines]
    elif change == "extra":
        lines = [line + " 7" if line.startswith("gain 0 ") else line for line in lines]
    elif change == "unknown":
        lines = [line.replace("gain 0 ", "gains 0 ") for line in lines]
    else:
        lines = [line for line in lines if not line.startswith("trim_step_mv ")]
    path = tmp_path / "params.txt"
    path.write_text("\n".join(lines) + "\n")
    code, shown = read_model(model_reader, path)
    assert code != 0 and shown.get("load", -1) < 0


def test_build_flags(monkeypatch, tmp_path):
    seen = []

    def run(command, **options):
        seen.append(command)
        return subprocess.CompletedProcess(command, 1, "", "%Error: stopped here")

    monkeypatch.setattr(logic.subprocess, "run", run)
    with pytest.raises(logic.LogicError):
        logic.build(tmp_path)
    command = seen[0]
    assert not any("march" in word for word in command)
    assert command[command.index("--unroll-count") + 1] == "1" and command[command.index("--unroll-stmts") + 1] == "1"
    assert "OPT_FAST=-Og OPT_SLOW=-O0 OPT_GLOBAL=-O0" in command
    assert command[command.index("--output-split") + 1] == "0" and "--no-decoration" in command
