import numpy as np
import pytest

from escarp import margins, spice

UI_PS = 125.0
PEAK = 100.0                 # mV of the one-level pulse at its peak


def triangle_table(peak_ps, aperture_ps=5.0):
    """A parameter table whose pulse is a triangle a UI either side of its peak, so the eye at d from
    the peak is PEAK*(1 - |d|/UI) less three times each neighbouring cursor, PEAK*|d|/UI; and a delay
    of 100 + 20 c + 30 f/31 ps at code c/f."""
    step = 0.5
    time = np.arange(0.0, 1000.0, step)
    pulse = np.clip(PEAK * (1 - np.abs(time - peak_ps) / UI_PS), 0, None)
    table = {"pulse_mv": dict(enumerate(pulse)), "pulse_start_ps": {0: 0.0}, "pulse_step_ps": {0: step},
             "strobe_pad_delay_ps": {0: 0.0}, "aperture_ps": {0: aperture_ps}}
    for phase in ("even", "odd"):
        table[f"strobe_{phase}_low_ps"] = {c: 100.0 + 20 * c for c in range(11)}
        table[f"strobe_{phase}_high_ps"] = {c: 130.0 + 20 * c for c in range(11)}
        table[f"strobe_{phase}_shape"] = {f: f / 31 for f in range(32)}
        table[f"strobe_{phase}_slice_ps"] = {0: 0.0}
    return table


def instant_ps(coarse, fine, aperture_ps=5.0):
    return UI_PS / 2 + 100.0 + 20 * coarse + 30 * fine / 31 + aperture_ps


def test_delay_of_a_code_follows_its_coarse_cell_and_fine_shape():
    table = triangle_table(200.0)
    table["strobe_odd_slice_ps"] = {0: 4.0}
    assert margins.delay_ps(table, "even", 3, 31) == pytest.approx(190.0)
    assert margins.delay_ps(table, "odd", 3, 0) == pytest.approx(164.0)


def test_bathtub_peaks_where_the_decision_instant_meets_the_pulse_peak():
    # the trained code 2/0 decides at 62.5 + 140 + 5 ps, on the peak: the eye is the whole pulse there
    # and falls by four times the offset on either side, the DFE weight being zero
    table = triangle_table(instant_ps(2, 0))
    rows = {(coarse, fine): eye for coarse, fine, _, eye in margins.bathtub(table, "even", (2, 0))}
    assert rows[(2, 0)] == pytest.approx(PEAK, abs=1.0)
    offset = instant_ps(2, 31) - instant_ps(2, 0)
    assert rows[(2, 31)] == pytest.approx(PEAK * (1 - 4 * offset / UI_PS), abs=1.0)
    offset = instant_ps(1, 31) - instant_ps(2, 0)
    assert rows[(1, 31)] == pytest.approx(PEAK * (1 - 4 * abs(offset) / UI_PS), abs=1.0)
    # without the aperture the trained code decides 5 ps early, where the weight takes out the
    # post-cursor and the main cursor is 4 mV down; with it twice, 5 ps late, with a pre-cursor of 4 mV
    # that no weight takes out
    early = {(c, f): eye for c, f, _, eye in margins.bathtub(triangle_table(instant_ps(2, 0), 0.0), "even", (2, 0))}
    assert early[(2, 0)] == pytest.approx(PEAK * (1 - 5.0 / UI_PS), abs=1.0)
    late = {(c, f): eye for c, f, _, eye in margins.bathtub(triangle_table(instant_ps(2, 0), 10.0), "even", (2, 0))}
    assert late[(2, 0)] == pytest.approx(PEAK * (1 - 4 * 5.0 / UI_PS), abs=1.0)


def test_bathtub_holds_the_weight_trained_at_its_code():
    # trained 20 ps ahead of the peak, the weight cancels a post-cursor of 16 mV; on the peak the
    # post-cursor is gone and the held weight costs three times 16 mV
    peak = instant_ps(2, 0) + 20.0
    rows = {(c, f): eye for c, f, _, eye in margins.bathtub(triangle_table(peak), "even", (2, 0))}
    assert rows[(2, 0)] == pytest.approx(PEAK * (1 - 20 / UI_PS), abs=1.0)
    at_peak = [eye for (c, f), eye in rows.items() if abs(instant_ps(c, f) - peak) < 0.5]
    assert at_peak and at_peak[0] == pytest.approx(PEAK * (1 - 3 * 20 / UI_PS), abs=1.5)


def test_bathtub_without_a_pulse_fails():
    table = triangle_table(200.0)
    table["pulse_mv"] = {0: 1.0}
    with pytest.raises(margins.MarginError, match="no pulse"):
        margins.bathtub(table, "even", (2, 0))
    with pytest.raises(KeyError):
        margins.bathtub(triangle_table(200.0) | {"aperture_ps": {}}, "even", (2, 0))


def test_lane_rows_are_checked_against_both_bounds():
    rows = [("eye_height_mv", 40, None, "mV"), ("read_errors", None, 0, "symbols")]
    found = {name: good for name, _, _, _, _, good in margins.met({"eye_height_mv": 41.0, "read_errors": 0}, rows)}
    assert found == {"eye_height_mv": True, "read_errors": True}
    found = {name: good for name, _, _, _, _, good in margins.met({"eye_height_mv": 39.0, "read_errors": 1}, rows)}
    assert found == {"eye_height_mv": False, "read_errors": False}
    # a figure that the run did not give is not met
    assert [good for *_, good in margins.met({"read_errors": 0}, rows)] == [False, True]


def test_lane_rows_at_ss_are_the_locked_ones():
    names = [name for name, *_ in margins.lane_rows("ss")]
    for name in ("read_errors", "write_errors", "eye_height_mv", "eye_width_ui"):
        assert name in names
    assert dict((name, least) for name, least, _, _ in margins.lane_rows("ss"))["eye_height_mv"] == 40
    assert "energy_pj_per_bit" not in names


def test_largest_move_in_either_order():
    rows = [("Decision margin, slicer e0", "mV", 30.0, 28.0), ("Eye height, summer o2", "mV", 120.0, 110.0),
            ("Summer output time constant (rx_summer bench)", "ps", 8.0, 30.0)]
    assert margins.moved_most(rows)[0] == "Eye height, summer o2"
    assert margins.moved_most(list(reversed(rows)))[0] == "Eye height, summer o2"
    rows[0] = ("Decision margin, slicer e0", "mV", 30.0, 15.0)
    assert margins.moved_most(rows)[0] == "Decision margin, slicer e0"
    assert margins.moved_most(list(reversed(rows)))[0] == "Decision margin, slicer e0"
    with pytest.raises(margins.MarginError):
        margins.moved_most(rows[2:])


def test_view_header_sets_the_wire_factor_after_the_corner():
    text = margins.view_header("ss", 1)
    assert text.startswith(spice.corner_header("ss"))
    assert spice.parameters(text)["wire_factor"] == "1"


def test_missing_lane_run_fails(tmp_path):
    with pytest.raises(margins.MarginError, match="no lane run"):
        margins.lane_figures(tmp_path, "ss", "estimated", 8e-12)
    folder = tmp_path / "ss_estimated"
    folder.mkdir()
    (folder / "lane.out").write_text("read_errors = 0\nwrite_errors = 0\nread_symbols = 256\n")
    with pytest.raises(margins.MarginError, match="write_symbols"):
        margins.lane_figures(tmp_path, "ss", "estimated", 8e-12)


def test_document_without_its_marker_is_not_overwritten(tmp_path):
    path = tmp_path / "margins.rst"
    path.write_text("Margins\n=======\n\nWritten text.\n")
    with pytest.raises(margins.MarginError, match="no line"):
        margins.write_document("table", path)
    path.write_text("Margins\n=======\n\nWritten text.\n\n" + margins.MARKER + "\nold table\n")
    margins.write_document(margins.MARKER + "\nnew table\n", path)
    assert path.read_text() == "Margins\n=======\n\nWritten text.\n\n" + margins.MARKER + "\nnew table\n"


def test_view_deck_scales_blocks_and_routes():
    deck = "\n".join(["title", "Xk a b clk q qb vdd 0 rx_slicer", "Xs a b c d nbias vdd 0 rx_summer ",
                      "Xd q clk c q0 q1 q2 q3 vdd 0 rx_deser4", "Cr_q q 0 {1f*cfactor*wire_factor}", "Cpad pad 0 200f"])
    lines = margins.view_deck(deck, 1).split("\n")
    assert lines[1].endswith("rx_slicer wire_factor=1") and lines[2].endswith("rx_summer wire_factor=1")
    assert lines[3].endswith("rx_deser4") and lines[4] == "Cr_q q 0 {1f*cfactor*1}" and lines[5] == "Cpad pad 0 200f"
    with pytest.raises(margins.MarginError, match="no summer or slicer"):
        margins.view_deck("title\nCr_q q 0 {1f*cfactor}\n", 2)


def test_aperture_of_an_earlier_run(tmp_path):
    with pytest.raises(margins.MarginError, match="no aperture"):
        margins.reread_aperture(tmp_path)
    (tmp_path / "aperture.out").write_text("aperture_s = 9.5e-12\nrise_s = 2.3e-11\n")
    assert margins.reread_aperture(tmp_path) == (pytest.approx(9.5e-12), pytest.approx(2.3e-11))
    (tmp_path / "aperture.out").write_text("aperture_s = 9.5e-12\n")
    with pytest.raises(margins.MarginError):
        margins.reread_aperture(tmp_path)


def test_codes_of_a_failed_training_need_its_log(tmp_path):
    (tmp_path / "ss_doubled" / "model").mkdir(parents=True)
    with pytest.raises(OSError):
        margins.untrained_codes("ss", tmp_path)
    log = tmp_path / "ss_doubled" / "model" / "logic" / "training" / "run.log"
    log.parent.mkdir(parents=True)
    log.write_text("training: done 0 failed 1 status c4\n")
    with pytest.raises(margins.slice_codes.CodesError):
        margins.untrained_codes("ss", tmp_path)
