"""Run set-up shared by the command benches."""

import pytest

from escarp import spice


def test_hand_folder_writes_the_corner_header_the_cells_and_an_init_file(tmp_path):
    circuits = tmp_path / "circuits"
    circuits.mkdir()
    (circuits / "first.sp").write_text(".subckt first a b\n.ends\n")
    (circuits / "second.sp").write_text(".subckt second a b\n.ends\n")
    header, netlist = spice.hand_folder(tmp_path / "run", "ss", ["second", "first"], circuits)
    assert header.read_text() == spice.corner_header("ss")
    assert ".temp" in header.read_text()
    # cells in the order given
    text = netlist.read_text()
    assert text.index(".subckt second") < text.index(".subckt first")
    assert "num_threads=1" in (tmp_path / "run" / ".spiceinit").read_text()


def test_hand_folder_fails_on_an_unknown_corner_or_a_missing_cell(tmp_path):
    (tmp_path / "first.sp").write_text(".subckt first a b\n.ends\n")
    with pytest.raises(spice.SimulationError):
        spice.hand_folder(tmp_path / "run", "nokit", ["first"], tmp_path)
    with pytest.raises(FileNotFoundError):
        spice.hand_folder(tmp_path / "run", "tt", ["first", "absent"], tmp_path)


def test_signoff_inputs_reads_the_tool_variables_and_names_a_missing_one(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "h"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "n"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "ff")
    assert spice.signoff_inputs("bench") == (tmp_path / "h", tmp_path / "n", tmp_path)
    assert spice.signoff_inputs("bench", "SIGNOFF_CORNER")[3] == "ff"
    monkeypatch.delenv("SIGNOFF_CORNER")
    with pytest.raises(SystemExit, match="bench: SIGNOFF_CORNER is not set"):
        spice.signoff_inputs("bench", "SIGNOFF_CORNER")
    monkeypatch.delenv("SIGNOFF_NETLIST")
    with pytest.raises(SystemExit, match="SIGNOFF_NETLIST"):
        spice.signoff_inputs("bench")
