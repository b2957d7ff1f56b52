"""S21 of a channel from an ngspice .ac run, and its pulse response by inverse FFT."""

import re
from pathlib import Path

import numpy as np


class DataError(ValueError):
    pass


def bench_deck(bench, header=""):
    """A bench's text with its relative includes made absolute and a corner header put last, so the
    header's parameters win over the bench's defaults; for escarp.spice.run in another folder."""
    bench = Path(bench)
    if not bench.is_file():
        raise DataError(f"no bench {bench}")
    lines = bench.read_text().split("\n")
    body = []
    for line in lines[1:]:
        match = re.match(r"""(?i)^\s*\.include\s+['"]?([^'"\s]+)""", line)
        if match and not match.group(1).startswith("/"):
            line = f".include {(bench.parent / match.group(1)).resolve()}"
        if line.strip().lower() != ".end":
            body.append(line)
    return "\n".join([lines[0]] + body + [header.rstrip("\n"), ".end"]) + "\n"


def read_wrdata(path, vectors, complex_values=False):
    """Columns of an ngspice wrdata file: for each vector its scale, then its value (real and imaginary
    parts if complex_values). Returns the scale and one array per vector."""
    path = Path(path)
    if not path.is_file():
        raise DataError(f"no data file {path}")
    width = 3 if complex_values else 2
    rows = []
    for number, line in enumerate(path.read_text().split("\n"), 1):
        if not line.strip():
            continue
        try:
            row = [float(field) for field in line.split()]
        except ValueError as error:
            raise DataError(f"{path}:{number}: not a row of numbers") from error
        if len(row) != width * vectors:
            raise DataError(f"{path}:{number}: {len(row)} columns, expected {width * vectors}")
        rows.append(row)
    if len(rows) < 2:
        raise DataError(f"{path}: fewer than two rows")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise DataError(f"{path}: a value is not finite")
    scale = table[:, 0]
    out = []
    for k in range(vectors):
        if not np.allclose(table[:, width * k], scale, rtol=1e-9, atol=0):
            raise DataError(f"{path}: vector {k + 1} has another scale")
        column = table[:, width * k + 1]
        out.append(column + 1j * table[:, width * k + 2] if complex_values else column)
    return scale, out


def s21(path):
    """Frequency and S21 from a wrdata file of the far-end voltage and the source voltage of an ac run
    between 48 ohm ports (source behind 48 ohm, far end loaded by 48 ohm)."""
    frequency, (far, source) = read_wrdata(path, 2, complex_values=True)
    if np.any(source == 0):
        raise DataError(f"{path}: source voltage is zero")
    return frequency, 2 * far / source


def trapezoid(time, amplitude, width, edge, start=0.0):
    """A pulse of the given height, width at half height and linear edges, starting to rise at start."""
    time = np.asarray(time, dtype=float)
    if width <= edge or edge <= 0:
        raise DataError("a pulse needs 0 < edge < width")
    rise = np.clip((time - start) / edge, 0, 1)
    fall = np.clip((time - start - width) / edge, 0, 1)
    return amplitude * (rise - fall)


def pulse_response(frequency, transfer, time, amplitude=0.1, width=125e-12, edge=25e-12, window=20e-9):
    """Far-end voltage for a trapezoid pulse of open-circuit amplitude behind the source port, at the
    uniform times given (from 0). The far end is S21/2 of the open-circuit source."""
    frequency = np.asarray(frequency, dtype=float)
    transfer = np.asarray(transfer, dtype=complex)
    time = np.asarray(time, dtype=float)
    if frequency.ndim != 1 or frequency.shape != transfer.shape or len(frequency) < 2:
        raise DataError("frequency and S21 must be equal one-dimensional arrays")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(transfer))):
        raise DataError("S21 or frequency is not finite")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise DataError("frequencies must be positive and increasing")
    if len(time) < 2 or abs(time[0]) > 1e-15:
        raise DataError("times must start at 0")
    step = time[1] - time[0]
    if step <= 0 or not np.allclose(np.diff(time), step, rtol=1e-6, atol=0):
        raise DataError("times must be uniform")
    points = int(round(max(window, time[-1] * 2) / step))
    grid = np.fft.rfftfreq(points, step)
    pulse = trapezoid(np.arange(points) * step, amplitude, width, edge)
    # below the sweep S21 runs to its real low-frequency value; above it the pulse has no energy left
    known = np.concatenate(([0.0], frequency))
    values = np.concatenate(([abs(transfer[0])], transfer))
    response = np.interp(grid, known, values.real, right=0) + 1j * np.interp(grid, known, values.imag, right=0)
    far = np.fft.irfft(np.fft.rfft(pulse) * response / 2, points)
    return far[: len(time)]
