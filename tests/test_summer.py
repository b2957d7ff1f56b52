import numpy as np
import pytest

from escarp import offset, summer


# codes

def test_code_levels_are_sign_and_magnitude():
    levels = summer.code_levels("threshold", -5)
    assert [levels[f"t{index}"] for index in range(8)] == [1, 0, 1, 0, 0, 0, 0, 0]
    assert levels["ts"] == 1
    assert summer.code_levels("trim", 15) == {"r0": 1, "r1": 1, "r2": 1, "r3": 1, "rs": 0}
    with pytest.raises(summer.SummerError):
        summer.code_levels("weight", -1)
    with pytest.raises(summer.SummerError):
        summer.code_levels("trim", 16)


def test_dfe_levels_are_a_thermometer_of_the_previous_symbol():
    assert summer.dfe_levels(0) == {"d0": 0, "d0b": 1, "d1": 0, "d1b": 1, "d2": 0, "d2b": 1}
    assert summer.dfe_levels(2) == {"d0": 1, "d0b": 0, "d1": 1, "d1b": 0, "d2": 0, "d2b": 1}
    assert set(summer.dfe_levels(None).values()) == {1}


def test_sweep_covers_every_code_once():
    points = summer.sweep_points()
    assert len(points) == len(set(points)) == 511 + 31 + 4 * 32
    assert ("threshold", -255, None) in points and ("weight", 31, 3) in points


# measurements

def test_steps_of_a_known_curve():
    codes = np.arange(-3, 4)
    figures = summer.step_figures(codes, 2.0 * codes)
    assert figures == {"step_max": 2.0, "step_min": 2.0, "backward": 0}
    # a falling DAC steps in its own direction, so its steps read positive too
    assert summer.step_figures(codes, -0.5 * codes) == {"step_max": 0.5, "step_min": 0.5, "backward": 0}


def test_a_backward_step_is_counted_in_either_direction():
    codes = np.arange(5)
    rising = np.array([0.0, 1.0, 3.0, 2.5, 4.0])
    figures = summer.step_figures(codes, rising)
    assert figures["step_max"] == pytest.approx(2.0)
    assert figures["step_min"] == pytest.approx(-0.5)
    assert figures["backward"] == 1
    falling = summer.step_figures(codes, -rising)
    assert falling == figures


def test_a_curve_without_span_or_with_a_gap_fails():
    with pytest.raises(summer.SummerError):
        summer.steps(np.arange(3), np.zeros(3))
    with pytest.raises(summer.SummerError):
        summer.steps(np.array([0, 1, 3]), np.array([0.0, 1.0, 2.0]))
    with pytest.raises(summer.SummerError):
        summer.steps(np.arange(3), np.array([0.0, np.nan, 2.0]))


def test_worst_takes_each_figure_from_its_own_run_in_either_order():
    first = {"step_max": 3.0, "step_min": 0.5, "backward": 1, "sum_node": 160.0}
    second = {"step_max": 2.0, "step_min": -0.2, "backward": 2, "sum_node": 140.0}
    expected = {"step_max": 3.0, "step_min": -0.2, "backward": 3, "sum_node": 140.0}
    assert summer.worst([first, second]) == expected
    assert summer.worst([second, first]) == expected
    with pytest.raises(summer.SummerError):
        summer.worst([])


# reading a run

PROBES = summer.PROBES


def run_text(points, output=lambda dac, code, level: 0.5 * code, finished=True):
    nodes = " ".join(["200"] * len(PROBES))
    lines = [f"gain_point {side} {0.5 + 1e-3 * side} {2 * side} {3 * side} {nodes} 0.5 0.45 0.6" for side in (-1, 1, 0)]
    lines += [f"point {dac} {code} {'b' if level is None else level} 0.0 {output(dac, code, level)} {nodes}"
              for dac, code, level in points]
    return "\n".join(lines + (["escarp deck done"] if finished else [])) + "\n"


def test_read_run_gives_the_gain_and_every_curve():
    points = summer.sweep_points()
    gain, operating, found = summer.read_run(run_text(points), PROBES, points)
    assert gain == pytest.approx(1.5)
    assert operating["pad_v"] == pytest.approx(0.5)
    result = summer.curves(gain, operating, found, PROBES)
    codes, output = result["threshold"]
    assert codes[0] == -255 and codes[-1] == 255
    assert np.allclose(output, 0.5 * codes)
    codes, output = result["weight"]
    assert output.shape == (4, 32)
    assert result["trim_sum_nodes_mv"] == {"trimsum": 200.0, "ptrim": 200.0}


def test_read_run_fails_on_a_missing_or_garbled_output():
    points = summer.sweep_points()
    with pytest.raises(summer.SummerError):
        summer.read_run(run_text(points, finished=False), PROBES, points)
    with pytest.raises(summer.SummerError):
        summer.read_run(run_text(points[:-1]), PROBES, points)
    with pytest.raises(summer.SummerError):
        summer.read_run(run_text(points, output=lambda dac, code, level: "nan"), PROBES, points)
    garbled = run_text(points).replace("point trim 3 b 0.0 1.5", "point trim 3 b 0.0 1.5e")
    with pytest.raises(summer.SummerError):
        summer.read_run(garbled, PROBES, points)
    with pytest.raises(summer.SummerError):
        summer.read_run(run_text(points).replace("gain_point 1", "gain_point 2"), PROBES, points)
    with pytest.raises(summer.SummerError):
        summer.read_run("", PROBES, points)


def test_a_run_sweeps_only_the_dacs_named():
    points = summer.sweep_points(("trim",))
    assert len(points) == 31 and {dac for dac, _, _ in points} == {"trim"}
    assert len(summer.sweep_points(("weight",))) == 4 * 32
    with pytest.raises(summer.SummerError):
        summer.dac_curves("", "/nonexistent", "/tmp", dacs=("vernier",))


# bit sources' drain-source voltages

def lane_bits(magnitude):
    return [(magnitude >> bit) & 1 for bit in range(8)]


def vds_text(codes, value=lambda code, group, bit: 100.0 + 10 * bit + (5 if group == "copy" else 0)):
    lines = [f"vds {code} " + " ".join(str(value(code, group, bit)) for group in summer.BIT_SOURCES for bit in range(8))
             for code in codes]
    return "\n".join(lines) + "\n"


def test_least_source_vds_counts_only_the_bits_that_are_on():
    codes = range(-255, 256)
    # an off source reads 1 mV (its switch open), which must not count
    def value(code, group, bit):
        if not lane_bits(abs(code))[bit]:
            return 1.0
        return 100.0 + 10 * bit + (5 if group == "copy" else 0)
    least = summer.source_vds_min(summer.read_vds(vds_text(codes, value), codes))
    assert least == {"threshold": 100.0, "copy": 105.0}
    # with bit 0 never on, the least is bit 1's
    even = range(-254, 255, 2)
    least = summer.source_vds_min(summer.read_vds(vds_text(even, value), even))
    assert least == {"threshold": 110.0, "copy": 115.0}



def test_least_source_vds_keeps_the_threshold_and_copy_apart():
    # the copy's low source at bit 7 and the threshold's at bit 3, at different codes
    def value(code, group, bit):
        if group == "copy" and bit == 7 and code == 200:
            return 60.0
        if group == "threshold" and bit == 3 and code == -9:
            return 80.0
        return 150.0
    codes = [200, -9, 0]
    least = summer.source_vds_min(summer.read_vds(vds_text(codes, value), codes))
    assert least == {"threshold": 80.0, "copy": 60.0}


def test_least_source_vds_over_runs_in_either_order():
    first = {"threshold_source_vds_mv": {"threshold": 140.0, "copy": 170.0}}
    second = {"threshold_source_vds_mv": {"threshold": 160.0, "copy": 150.0}}
    expected = {"threshold": 140.0, "copy": 150.0}
    assert summer.least_source_vds([first, second]) == expected
    assert summer.least_source_vds([second, first]) == expected
    with pytest.raises(summer.SummerError):
        summer.least_source_vds([])


def test_source_vds_fails_on_a_missing_repeated_or_garbled_line():
    codes = [-3, 0, 3]
    with pytest.raises(summer.SummerError):
        summer.read_vds(vds_text(codes[:-1]), codes)
    with pytest.raises(summer.SummerError):
        summer.read_vds(vds_text(codes + [3]), codes)
    with pytest.raises(summer.SummerError):
        summer.read_vds(vds_text(codes).replace("vds 3 100.0", "vds 3 1o0.0"), codes)
    with pytest.raises(summer.SummerError):
        summer.read_vds(vds_text(codes, lambda code, group, bit: "nan"), codes)
    short = "\n".join(line.rsplit(" ", 1)[0] for line in vds_text(codes).splitlines())
    with pytest.raises(summer.SummerError):
        summer.read_vds(short, codes)
    with pytest.raises(summer.SummerError):
        summer.read_vds("", codes)
    # code zero alone turns no source on
    with pytest.raises(summer.SummerError):
        summer.source_vds_min(summer.read_vds(vds_text([0]), [0]))


def test_the_threshold_deck_records_each_source_across_its_own_resistor():
    record, fields = summer.vds_lines()
    assert "let vds_threshold0 = 1e3*(v(xsummer.thrbit0) - v(xsummer.thrfoot0))" in record
    assert "let vds_copy7 = 1e3*(v(xsummer.replicabit7) - v(xsummer.replicafoot7))" in record
    assert fields.split()[0] == "$&vds_threshold0" and fields.split()[-1] == "$&vds_copy7"



def test_every_operating_point_is_solved_at_the_tight_tolerance():
    text = "\n".join((summer.ROOT / "circuits" / f"{cell}.sp").read_text() for cell in summer.CELLS)
    cells = {name: ([port for port in ports if port.lower() != "params:"], devices)
             for name, (ports, devices) in offset.subcircuits(text).items()}
    levels = summer.point_levels("threshold", 0, None, summer.held_codes(None))
    cards = summer.circuit(".param vdd=0.7\n", "cells.spice", cells, levels, 0.5)
    assert "reltol=1e-4" in summer.SOLVER
    assert cards.index(summer.SOLVER) < cards.index('.include "cells.spice"')
