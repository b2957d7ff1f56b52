import numpy as np
import pytest

from escarp.waveform import WaveformError, crossings, read_wrdata, sample

HEADER = " time            v(xrx.outp)     i(vdd)         \n"
ROWS = [" 0.00000000e+00  1.00000000e-01 -2.00000000e-03 \n",
        " 1.00000000e-12  2.00000000e-01 -3.00000000e-03 \n",
        " 2.00000000e-12  4.00000000e-01 -5.00000000e-03 \n"]


def write(tmp_path, header=HEADER, rows=ROWS):
    path = tmp_path / "wave.txt"
    path.write_text(header + "".join(rows))
    return path


# read_wrdata
def test_read_columns_without_regard_to_case(tmp_path):
    data = read_wrdata(write(tmp_path), ["I(VDD)", "v(xrx.outp)"])
    assert np.allclose(data["time"], [0, 1e-12, 2e-12])
    assert np.allclose(data["v(xrx.outp)"], [0.1, 0.2, 0.4])
    assert np.allclose(data["I(VDD)"], [-2e-3, -3e-3, -5e-3])


def test_missing_file_raises(tmp_path):
    with pytest.raises(OSError):
        read_wrdata(tmp_path / "none.txt", ["v(a)"])


def test_missing_name_raises(tmp_path):
    with pytest.raises(WaveformError):
        read_wrdata(write(tmp_path), ["v(xrx.outn)"])


@pytest.mark.parametrize("rows", [
    ROWS[:2] + [" 2.0e-12 4.0e-01\n"],
    ROWS[:2] + [" 2.0e-12 4.0e-01 -5.0e-03 1.0\n"],
    ROWS[:2] + [" 2.0e-12 abc -5.0e-03\n"],
    ROWS[:2] + [" 2.0e-12 nan -5.0e-03\n"],
    ROWS[:2] + [" 1.0e-12 4.0e-01 -5.0e-03\n"],
    ROWS[:1] + ROWS[2:] + ROWS[1:2],
    ROWS[:1],
    [],
])
def test_garbled_rows_raise(tmp_path, rows):
    with pytest.raises(WaveformError):
        read_wrdata(write(tmp_path, rows=rows), ["v(xrx.outp)"])


@pytest.mark.parametrize("header", ["", " 0.0 1.0 2.0\n", " time v(xrx.outp) time\n"])
def test_garbled_header_raises(tmp_path, header):
    with pytest.raises(WaveformError):
        read_wrdata(write(tmp_path, header=header), ["v(xrx.outp)"])


# sample
def test_sample_interpolates():
    t = np.array([0.0, 1.0, 3.0])
    v = np.array([0.0, 2.0, 0.0])
    assert np.allclose(sample(t, v, [0.5, 1.0, 2.5, 3.0]), [1.0, 2.0, 0.5, 0.0])


@pytest.mark.parametrize("instants", [[-0.01], [3.01], [1.0, np.nan]])
def test_sample_outside_record_raises(instants):
    with pytest.raises(WaveformError):
        sample([0.0, 1.0, 3.0], [0.0, 2.0, 0.0], instants)


@pytest.mark.parametrize("t, v", [([0.0, 1.0], [0.0]), ([0.0, 0.0], [1.0, 2.0]),
                                  ([1.0, 0.0], [1.0, 2.0]), ([0.0, 1.0], [np.nan, 1.0])])
def test_sample_garbled_record_raises(t, v):
    with pytest.raises(WaveformError):
        sample(t, v, [0.5])


# crossings
def test_crossings_by_edge():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert np.allclose(crossings(t, v, 0.25, "rise"), [0.25, 2.25])
    assert np.allclose(crossings(t, v, 0.25, "fall"), [1.75, 3.75])


def test_crossings_bad_edge_raises():
    with pytest.raises(ValueError):
        crossings([0.0, 1.0], [0.0, 1.0], 0.5, "both")
