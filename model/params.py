"""Parameters of the byte model at one corner, from the block benches: python3 model/params.py --corner tt

Writes build/model/params_CORNER.txt, or with --case the small file tests/cases/model_params_CORNER.txt
that the logic bench reads. Every line is `name index value`, followed by the bench run it came from.
"""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from escarp import cascade, crossed, spice, waveform  # noqa: E402

BENCHES = ["rx_summer", "rx_preamp", "rx_vref", "rx_slicer", "dfe_loop", "rx_strobe", "rx_clkdiv", "driver"]
UI_PS = 125.0
PULSE_STEP_PS = 5.0
PULSE_UI_BEFORE = 2          # UI of the pulse kept ahead of its rise
PULSE_UI_LENGTH = 14
COARSE, FINE = 10, 32
PHASES = ("even", "odd")

# Assumptions of the model, not bench figures; a rate or margin from the model states them.
ASSUMED = [
    ("noise_mv", 0, 0.5, "assumed: random noise at each slicer input, rms, referred to the pad"),
    ("jitter_ps", 0, 0.5, "assumed: random jitter of each sampling edge, rms"),
    ("threshold_gain_sigma", 0, 0.03, "assumed: gain error of each threshold DAC, one sigma"),
]


class ParameterError(RuntimeError):
    pass


def figure(figures, name, source):
    if name not in figures:
        raise ParameterError(f"{source} printed no {name}")
    value = figures[name]
    if not np.isfinite(value):
        raise ParameterError(f"{source} printed {name} = {value}")
    return float(value)


def strobe_table(text):
    """Each phase's delay (ps) by code from the rx_strobe bench's 'code COARSE FINE EVEN ODD' lines:
    fine 0 and 31 at every coarse code, and the fine curve of coarse 5 as a fraction of its span."""
    measured = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != "code":
            continue
        if len(words) != 5:
            raise ParameterError(f"garbled strobe line {line!r}")
        try:
            coarse, fine = int(words[1]), int(words[2])
            delays = float(words[3]), float(words[4])
        except ValueError as error:
            raise ParameterError(f"garbled strobe line {line!r}") from error
        if not (0 <= coarse <= COARSE and 0 <= fine < FINE) or not all(np.isfinite(delays)):
            raise ParameterError(f"strobe line out of range {line!r}")
        measured[(coarse, fine)] = delays
    table = {}
    for side, phase in enumerate(PHASES):
        try:
            low = [measured[(coarse, 0)][side] for coarse in range(COARSE + 1)]
            high = [measured[(coarse, FINE - 1)][side] for coarse in range(COARSE + 1)]
            sweep = [measured[(5, fine)][side] for fine in range(FINE)]
        except KeyError as error:
            raise ParameterError(f"the rx_strobe bench printed no delay at code {error.args[0]}") from None
        if sweep[-1] <= sweep[0]:
            raise ParameterError(f"the {phase} fine sweep at coarse 5 does not grow")
        shape = [(value - sweep[0]) / (sweep[-1] - sweep[0]) for value in sweep]
        table[phase] = (low, high, shape)
    return table


def pulse_window(time, pulse, step=PULSE_STEP_PS * 1e-12):
    """The pulse on a grid of `step` from two UI before it first reaches 1 % of its peak, for
    PULSE_UI_LENGTH UI: (start in s, values)."""
    time = np.asarray(time, dtype=float)
    pulse = np.asarray(pulse, dtype=float)
    peak = np.max(pulse)
    if not peak > 0:
        raise ParameterError("the pulse response has no positive peak")
    first = time[np.nonzero(pulse > 0.01 * peak)[0][0]]
    start = max(time[0], first - PULSE_UI_BEFORE * UI_PS * 1e-12)
    grid = start + step * np.arange(int(round(PULSE_UI_LENGTH * UI_PS * 1e-12 / step)))
    if grid[-1] > time[-1]:
        raise ParameterError("the step record ends before the pulse window")
    return float(start), np.interp(grid, time, pulse)


def crossing_time(time, value, level):
    """First time that value rises through level, by linear interpolation."""
    above = np.nonzero(np.asarray(value) >= level)[0]
    if above.size == 0 or above[0] == 0:
        raise ParameterError("the step never crosses its midpoint inside the record")
    index = above[0]
    return float(np.interp(level, value[index - 1:index + 1], time[index - 1:index + 1]))


def shown_path(path):
    try:
        return Path(path).relative_to(ROOT)
    except ValueError:
        return path


def read_path(corner, folder, header=None):
    """Pad levels, gain and pulse response of channel, termination, preamp and summer (the read path
    step bench of escarp/cascade.py), referred to the pad. The channel's own pulse bench, which
    escarp.cascade runs beside it, gives nothing here and is left out."""
    header = header or spice.corner_header(corner)
    vddq = float(spice.parameters(header).get("vddq", "0.7"))
    read_folder = Path(folder) / "read_path"
    read_folder.mkdir(parents=True, exist_ok=True)
    log = spice.run(cascade.read_path_deck(header, vddq), read_folder, "read_path", 60, spice.init_folder(read_folder))
    read = spice.values(log)
    source = f"read path step bench at {corner} (escarp.cascade, {shown_path(read_folder)})"
    pads = [figure(read, f"pad_level{k}", source) for k in range(4)]
    outs = [figure(read, f"summer_level{k}", source) for k in range(4)]
    gain = (outs[2] - outs[1]) / (pads[2] - pads[1])
    record = waveform.read_wrdata(read_folder / "read_step.txt", ["v(pad)", "vsum"])
    time, pulse = cascade.pulse_from_step(record["time"], record["vsum"], cascade.STEP_START)
    start, values = pulse_window(time, pulse / gain)
    pad = record["v(pad)"]
    after = record["time"] >= cascade.STEP_START
    middle = (pad[after][0] + pad[-1]) / 2
    pad_delay = crossing_time(record["time"][after], pad[after], middle) - cascade.STEP_START
    return pads, gain, start, values, pad_delay, source


def bench_runs(corner, folder, reuse):
    """Figures and log of each block bench at the corner, run now or read from an earlier run."""
    results = {}
    for bench in BENCHES:
        if reuse and (Path(reuse) / bench / corner / "run.log").is_file():
            run_folder = Path(reuse) / bench / corner
            figures, error = crossed.reread(bench, corner, run_folder)
            how = "python3 -m escarp.crossed"
        else:
            run_folder = Path(folder) / bench
            figures, error = crossed.run(bench, corner, run_folder)
            how = "python3 model/params.py"
        if error:
            raise ParameterError(f"{bench} bench at {corner}: {error}")
        text = (run_folder / "run.log").read_text()
        shown = shown_path(run_folder)
        results[bench] = (figures, text, f"{bench} bench at {corner} ({how}, {shown})")
    return results


def parameters(corner, folder, reuse=None, runs=None, header=None):
    """(name, index, value, source) of every model parameter at the corner. runs, the block benches'
    results as bench_runs gives them, and header, the corner's, may come from the caller."""
    runs = runs if runs is not None else bench_runs(corner, Path(folder), reuse)
    if header is None:
        vddq = float(spice.corners()[corner]["params"]["vddq"])
        vddq_source = f"corner {corner} of signoff/escarp.limits.toml"
    else:
        vddq = float(spice.parameters(header)["vddq"])
        vddq_source = f"the header of corner {corner}"
    rows = [("vddq", 0, vddq, vddq_source)]

    pads, gain, start, pulse, pad_delay, read_source = read_path(corner, Path(folder) / "read_path", header)
    rows += [("level_mv", k, 1e3 * value, read_source + ", settled pad level") for k, value in enumerate(pads)]
    rows.append(("gain", 0, gain, read_source + ", summer output over pad between levels 1 and 2"))
    rows.append(("pad_delay_ps", 0, 1e12 * pad_delay, read_source + ", bench source to pad midpoint"))
    rows.append(("pulse_start_ps", 0, 1e12 * start, read_source + ", one-level pulse from the source edge"))
    rows.append(("pulse_step_ps", 0, PULSE_STEP_PS, "grid of the pulse response"))
    rows += [("pulse_mv", k, 1e3 * value, read_source + ", summer output over gain")
             for k, value in enumerate(pulse)]

    figures, _, source = runs["rx_vref"]
    low, high = figure(figures, "vref_min", source), figure(figures, "vref_max", source)
    rows.append(("vref_min_mv", 0, 1e3 * low, source + ", vref_min"))
    rows.append(("vref_step_mv", 0, 1e3 * (high - low) / 255, source + ", (vref_max - vref_min)/255"))

    preamp, _, preamp_source = runs["rx_preamp"]
    summer, _, summer_source = runs["rx_summer"]
    preamp_gain = figure(preamp, "gain_thr_mid", preamp_source)
    rows.append(("threshold_step_mv", 0, 1e3 * figure(summer, "thr_step_zero_v", summer_source) / preamp_gain,
                 summer_source + ", thr_step_zero_v over the preamp's gain_thr_mid"))
    rows.append(("threshold_full_mv", 0, 1e3 * figure(summer, "thr_full_scale_v", summer_source) / preamp_gain,
                 summer_source + ", thr_full_scale_v over the preamp's gain_thr_mid"))
    rows.append(("trim_step_mv", 0, 1e3 * figure(preamp, "trim_range_pad_v", preamp_source) / 15,
                 preamp_source + ", trim_range_pad_v over 15 codes"))
    rows.append(("dfe_step_mv", 0, 1e3 * figure(preamp, "dfe_h1_step_pad_v", preamp_source),
                 preamp_source + ", dfe_h1_step_pad_v: h1 a level step that one weight code cancels"))
    rows.append(("offset_sigma_mv", 0, 1e3 * figure(preamp, "offset_sigma_pad_v", preamp_source),
                 preamp_source + ", offset_sigma_pad_v"))
    tau = figure(summer, "summer_tau_s", summer_source)
    rows.append(("summer_tau_ps", 0, 1e12 * tau, summer_source + ", summer_tau_s"))

    loop, _, loop_source = runs["dfe_loop"]
    rows.append(("dfe_start_ps", 0, 1e12 * (figure(loop, "dfe_loop_time", loop_source) - np.log(10) * tau),
                 loop_source + ", dfe_loop_time less 2.3 summer time constants"))
    slicer, _, slicer_source = runs["rx_slicer"]
    rows.append(("slicer_delay_ps", 0, 1e12 * figure(slicer, "slicer_delay_20mv", slicer_source),
                 slicer_source + ", slicer_delay_20mv"))

    strobe, strobe_text, strobe_source = runs["rx_strobe"]
    for phase, (low_codes, high_codes, shape) in strobe_table(strobe_text).items():
        rows += [(f"strobe_{phase}_low_ps", c, value, strobe_source + ", pad crossing to clock, fine 0")
                 for c, value in enumerate(low_codes)]
        rows += [(f"strobe_{phase}_high_ps", c, value, strobe_source + ", fine 31")
                 for c, value in enumerate(high_codes)]
        rows += [(f"strobe_{phase}_shape", f, value, strobe_source + ", fine curve at coarse 5")
                 for f, value in enumerate(shape)]
    rows.append(("wake_ps", 0, 1e12 * figure(strobe, "wake_time", strobe_source), strobe_source + ", wake_time"))

    divider, _, divider_source = runs["rx_clkdiv"]
    rows.append(("divider_delay_ps", 0, 1e12 * figure(divider, "clkdiv_delay", divider_source),
                 divider_source + ", clkdiv_delay"))
    rows.append(("divider_start", 0, figure(divider, "clkdiv_start_a", divider_source),
                 divider_source + ", clkdiv_start_a: rising edges from reset to the first clk1g"))

    driver, _, driver_source = runs["driver"]
    rows += [("driver_level_mv", k, 1e3 * figure(driver, f"level{k}", driver_source), driver_source + f", level{k}")
             for k in range(4)]
    rows += [(name, index, value, source) for name, index, value, source in ASSUMED]
    return rows


def write(rows, path, corner, command):
    lines = [f"# Model parameters at {corner}: generated by {command}; do not edit.",
             "# name index value, each group under the bench run that gave it. Levels and voltages are referred",
             "# to the pad."]
    previous = None
    for name, index, value, source in rows:
        if source != previous:
            lines.append(f"# {source}")
            previous = source
        lines.append(f"{name} {index} {value:.6g}")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def read(path):
    """Rows of a parameter file as {name: {index: value}}; a garbled line fails."""
    table = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        words = text.split()
        if len(words) != 3 or not re.fullmatch(r"[a-z_]+", words[0]):
            raise ParameterError(f"{path}:{number}: garbled line {line!r}")
        try:
            index, value = int(words[1]), float(words[2])
        except ValueError:
            raise ParameterError(f"{path}:{number}: garbled line {line!r}") from None
        table.setdefault(words[0], {})[index] = value
    return table


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 model/params.py")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default=None)
    parser.add_argument("--case", action="store_true", help="write tests/cases/model_params_CORNER.txt")
    parser.add_argument("--reuse", default=None, metavar="FOLDER",
                        help="read bench logs from FOLDER/BENCH/CORNER/run.log where they exist")
    arguments = parser.parse_args(argv)
    corner = arguments.corner
    folder = ROOT / "build" / "model" / corner
    command = f"python3 model/params.py --corner {corner}" + (" --case" if arguments.case else "")
    if arguments.reuse:
        command += f" --reuse {arguments.reuse}"
    try:
        rows = parameters(corner, folder, arguments.reuse)
    except (ParameterError, cascade.CascadeError, spice.SimulationError, waveform.WaveformError, OSError) as error:
        raise SystemExit(f"params: {error}")
    if arguments.case:
        path = ROOT / "tests" / "cases" / f"model_params_{corner}.txt"
    else:
        path = Path(arguments.out) if arguments.out else ROOT / "build" / "model" / f"params_{corner}.txt"
    write(rows, path, corner, command)
    print(f"params: {len(rows)} parameters at {corner} written to {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
