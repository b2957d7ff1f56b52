"""Read path in cascade: a one-level step through channel, termination, preamp and summer, and the
pulse response, cursors, PRBS7 eye and crosstalk taken from it."""

import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from escarp import spice, sparams, waveform
from escarp.eye import eye_height
from escarp.pattern import gray_levels, prbs7

ROOT = spice.ROOT
UI = 125e-12
EDGE = 25e-12
STEP_START = 0.3e-9
STOP = 4.3e-9
PULSE_SOURCE = 0.1          # open-circuit height of channel_pulse's one-UI pulse
ASSUMED_DFE_ERROR = 0.003   # settling error at the summer output, from the DFE loop budget


class CascadeError(RuntimeError):
    pass


# pulse response and eye
def pulse_from_step(time, value, start, ui=UI):
    """One-UI pulse response p(t) = s(t) - s(t - ui) from a step that starts at start, on the uniform
    time base of the record, with t = 0 at the start of the step."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 3:
        raise CascadeError("step record is empty or its arrays differ")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise CascadeError("step record holds a value that is not finite")
    step = time[1] - time[0]
    if step <= 0 or not np.allclose(np.diff(time), step, rtol=1e-4, atol=0):
        raise CascadeError("step record is not on a uniform time base")
    first = int(round((start - time[0]) / step))
    shift = int(round(ui / step))
    if first < 1 or first + 2 * shift >= time.size:
        raise CascadeError("the step does not start inside the record with two UI after it")
    rise = value[first:] - value[first]
    delayed = np.concatenate([np.zeros(shift), rise[:-shift]])
    return np.arange(rise.size) * step, rise - delayed


def cursors(time, pulse, instant, ui=UI):
    """Samples of a pulse response at instant + k ui for every k inside the record, with the index of
    the main cursor (k = 0)."""
    time = np.asarray(time, dtype=float)
    first = -int(np.floor((instant - time[0]) / ui + 1e-9))
    last = int(np.floor((time[-1] - instant) / ui + 1e-9))
    if not (time[0] <= instant <= time[-1]):
        raise CascadeError(f"instant {instant!r} is outside the pulse record")
    offsets = np.arange(first, last + 1)
    return np.interp(instant + offsets * ui, time, pulse), -first


def prbs7_levels():
    """The 127 Gray-coded PAM4 symbols that cover the PRBS7 pattern, bits taken in pairs."""
    return np.array(gray_levels(prbs7(254)))


def prbs7_eye(values, main, first_tap=True):
    """Smallest of the three PRBS7 eyes for cursors of a one-level pulse (main at index main), the
    pattern repeating, the first post-cursor taken out by an ideal tap if first_tap."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or not 0 <= main < values.size or not np.all(np.isfinite(values)):
        raise CascadeError("cursor list is empty, not finite or has no main cursor")
    values = values.copy()
    if first_tap and main + 1 < values.size:
        values[main + 1] = 0.0
    levels = prbs7_levels()
    count = levels.size
    sampled = np.zeros(count)
    for k, weight in enumerate(values):
        sampled += weight * np.roll(levels, k - main)
    return min(eye_height(sampled, levels > rank) for rank in range(3))


def best_instant(time, pulse, ui=UI, step=1e-12):
    """(instant, eye) of the largest PRBS7 eye with an ideal first tap over one UI around the peak."""
    time = np.asarray(time, dtype=float)
    pulse = np.asarray(pulse, dtype=float)
    peak = time[int(np.argmax(pulse))]
    best = None
    for instant in np.arange(peak - ui / 2, peak + ui / 2 + step / 2, step):
        if not time[0] <= instant <= time[-1] - ui:
            continue
        values, main = cursors(time, pulse, instant, ui)
        eye = prbs7_eye(values, main)
        if best is None or eye > best[1]:
            best = (float(instant), eye)
    if best is None:
        raise CascadeError("no sampling instant inside the pulse record")
    return best


def eye_width(time, pulse, instant, ui=UI, step=1e-12):
    """Width in UI over which the PRBS7 eye stays open, the first tap fixed at its weight at instant
    (a trained DFE does not follow the sampling instant)."""
    values, main = cursors(time, pulse, instant, ui)
    weight = values[main + 1]

    def height(offset):
        shifted, index = cursors(time, pulse, instant + offset, ui)
        shifted = shifted.copy()
        shifted[index + 1] -= weight
        return prbs7_eye(shifted, index, first_tap=False)

    if height(0.0) <= 0:
        return 0.0
    edges = []
    for sign in (1, -1):
        previous, offset = height(0.0), 0.0
        while offset < ui / 2:
            current = height(sign * (offset + step))
            if current <= 0:
                offset += step * previous / (previous - current)
                break
            previous, offset = current, offset + step
        edges.append(min(offset, ui / 2))
    return float(sum(edges) / ui)


def crosstalk(time, pulses, ui=UI, swing=1.5):
    """Largest one-sided crosstalk at a sampling instant: for each aggressor's one-level pulse response
    at the victim pad, the sum of its cursors' magnitudes at its worst phase, times the largest level
    offset from the mean (1.5 level steps); summed over the aggressors."""
    time = np.asarray(time, dtype=float)
    if not pulses:
        raise CascadeError("no aggressor pulse responses")
    total = 0.0
    for pulse in pulses:
        pulse = np.asarray(pulse, dtype=float)
        if pulse.shape != time.shape or not np.all(np.isfinite(pulse)):
            raise CascadeError("an aggressor pulse does not match its time base")
        worst = 0.0
        for phase in np.arange(time[0], time[0] + ui, time[1] - time[0]):
            values, _ = cursors(time, pulse, phase, ui)
            worst = max(worst, float(np.sum(np.abs(values))))
        total += swing * worst
    return total


# the read-path bench
def subckt_ports(path):
    """Name and ports of the one subcircuit of a circuit file, parameters left out."""
    path = Path(path)
    if not path.is_file():
        raise CascadeError(f"no circuit {path}")
    text = re.sub(r"\n\+", " ", path.read_text())
    found = re.findall(r"(?im)^\s*\.subckt\s+(\S+)\s+([^\n]*)", text)
    if len(found) != 1:
        raise CascadeError(f"{path} holds {len(found)} subcircuits, expected one")
    name, rest = found[0]
    rest = re.split(r"(?i)\bparams:", rest.split("$")[0])[0]
    return name, [word for word in rest.split() if "=" not in word]


def instance(label, path, nets):
    """An instance line of the circuit in path; nets maps each port name, or is a function of it."""
    name, ports = subckt_ports(path)
    connected = []
    for port in ports:
        net = nets(port) if callable(nets) else nets.get(port)
        if net is None:
            raise CascadeError(f"no net for port {port} of {name}")
        connected.append(net)
    return f"X{label} {' '.join(connected)} {name}"


def summer_nets(inp, inn, outp, outn):
    """Summer ports: threshold, trim and DFE codes at zero, DFE data static."""
    fixed = {"inp": inp, "inn": inn, "outp": outp, "outn": outn, "nbias": "nbias", "vdd": "vdd_sum",
             "vss": "0"}

    def net(port):
        if port in fixed:
            return fixed[port]
        if re.fullmatch(r"d\db", port):
            return "hi"
        if re.fullmatch(r"[trw]\d|ts|rs|d\d", port):
            return "lo"
        return None
    return net


def read_path_deck(header, vddq):
    circuits = ROOT / "circuits"
    level = vddq / 3
    lines = [
        "ESCARP read path in cascade: one-level step through channel, termination, preamp and summer",
        f".include {ROOT / 'benches' / 'channel.sp'}",
        *[f".include {circuits / name}.sp" for name in ("rx_term", "rx_bias", "rx_preamp", "rx_summer",
                                                       "rx_slicer")],
        ".param vdd=0.7 vddq=0.7 rfactor=1 cfactor=1",
        "",
        "* supplies, one for each block measured",
        "Vdd_bias vdd_bias 0 {vdd}",
        "Vdd_pre vdd_pre 0 {vdd}",
        "Vdd_sum vdd_sum 0 {vdd}",
        "Vdd_slc vdd_slc 0 {vdd}",
        "Vddq_term vddq_term 0 {vddq}",
        "Vq vq 0 {vddq}",
        "Vhi hi 0 {vdd}",
        "Vhiq hiq 0 {vddq}",
        "Vlo lo 0 0",
        "",
        "* bench POD driver, open-circuit vddq*L/3 behind 48 ohm: level 1 then level 2",
        f"Vdrv drv 0 pwl(0 {{vddq/3}} {STEP_START:g} {{vddq/3}} {STEP_START + EDGE:g} {{2*vddq/3}})",
        "Vlevel drvlevel drv dc 0",
        "Rdrv drvlevel near 48",
        "Cnear near 0 200f",
        "Xch near pad agg1near agg1far agg2near agg2far 0 channel",
        "Cpad pad 0 200f",
        "* quiet aggressors, terminated to vddq with their pads",
        *[f"Cagg{k} {node} 0 200f\nRagg{k} {node} vq 48"
          for k, node in enumerate(("agg1near", "agg1far", "agg2near", "agg2far"))],
        "",
        "* reference through a ladder-like 30 kohm, trained below to the centre of levels 1 and 2",
        "Vref vrefsrc 0 dc {0.75*vddq}",
        "Rref vrefsrc vref 30k",
        "Cref vref 0 1p",
        "",
        "* receiver",
        instance("term", circuits / "rx_term.sp", {"pad": "pad", "en": "hiq", "vddq": "vddq_term", "vss": "0"}),
        instance("bias", circuits / "rx_bias.sp", {"en": "hi", "nbias": "nbias", "vdd": "vdd_bias", "vss": "0"}),
        # the calibration short is open; its reference side sits on vref, where the calibration reference rests
        instance("pre", circuits / "rx_preamp.sp", {"pad": "pad", "vref": "vref", "vcal": "vref", "cal": "lo", "outp": "pre_p",
                                                    "outn": "pre_n", "nbias": "nbias", "vdd": "vdd_pre",
                                                    "vss": "0"}),
        "* routes from the middle threshold's preamp to its two summers, as estimated for the slice",
        "Cr_pre_p pre_p 0 {2f*cfactor}",
        "Cr_pre_n pre_n 0 {2f*cfactor}",
        instance("sum", circuits / "rx_summer.sp", summer_nets("pre_p", "pre_n", "sum_p", "sum_n")),
        "* the slicer's clock is held low: its input load is the one it shows while tracking, and no",
        "* kickback enters the pulse response",
        instance("slc", circuits / "rx_slicer.sp", {"inp": "sum_p", "inn": "sum_n", "clk": "lo", "q": "slc_q",
                                                    "qb": "slc_qb", "vdd": "vdd_slc", "vss": "0"}),
        "* the other phase's summer loads the preamp",
        instance("load", circuits / "rx_summer.sp", summer_nets("pre_p", "pre_n", "load_p", "load_n")),
        "",
        ".control",
        "* four settled levels: the series source moves the driver by whole levels. The stop is a",
        "* little past level 3 so that rounding drops no point.",
        f"dc vlevel {-level:.6g} {2.001 * level:.6g} {level:.6g}",
        "let centre = (v(pad)[1] + v(pad)[2])/2",
        "echo \"reference = $&centre\"",
        "alter vref dc = $&centre",
        f"dc vlevel {-level:.6g} {2.001 * level:.6g} {level:.6g}",
        "let points = length(v(pad))",
        "echo \"dc_points = $&points\"",
        "foreach k 0 1 2 3",
        "  let x = v(pad)[$k]",
        "  echo \"pad_level$k = $&x\"",
        "  let x = v(pre_p)[$k] - v(pre_n)[$k]",
        "  echo \"preamp_level$k = $&x\"",
        "  let x = v(sum_p)[$k] - v(sum_n)[$k]",
        "  echo \"summer_level$k = $&x\"",
        "  let x = -i(vddq_term)[$k]",
        "  echo \"term_current$k = $&x\"",
        "  let x = -i(vdd_pre)[$k]",
        "  echo \"preamp_current$k = $&x\"",
        "  let x = -i(vdd_sum)[$k]",
        "  echo \"summer_current$k = $&x\"",
        "  let x = -i(vdd_bias)[$k]",
        "  echo \"bias_current$k = $&x\"",
        "end",
        f"tran 1p {STOP:g} 0 1p",
        "let vpre = v(pre_p) - v(pre_n)",
        "let vsum = v(sum_p) - v(sum_n)",
        "linearize v(pad) vpre vsum",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata read_step.txt v(pad) vpre vsum",
        "echo escarp deck done",
        ".endc",
        "",
        header.rstrip("\n"),
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run_benches(header, folder):
    """Run the read-path step bench and the channel's pulse bench side by side."""
    folder = Path(folder)
    vddq = float(spice.parameters(header).get("vddq", "0.7"))
    read_folder, channel_folder = folder / "read_path", folder / "channel_pulse"
    read_folder.mkdir(parents=True, exist_ok=True)
    environment = spice.init_folder(read_folder)
    with ThreadPoolExecutor(max_workers=2) as pool:
        read = pool.submit(spice.run, read_path_deck(header, vddq), read_folder, "read_path", 60, environment)
        channel = pool.submit(spice.run, sparams.bench_deck(ROOT / "benches" / "channel_pulse.sp"),
                              channel_folder, "channel_pulse")
        read_log, channel_log = read.result(), channel.result()
    return vddq, read_folder, spice.values(read_log), channel_folder, spice.values(channel_log)


def figure(values, name):
    if name not in values:
        raise CascadeError(f"the bench printed no {name}")
    return values[name]


def read_eye(header, folder, dfe_error=ASSUMED_DFE_ERROR):
    """Levels, gains, pulse cursors and the smallest PRBS7 eye of the read path at the summer output,
    with the supply currents of the blocks at the four settled levels."""
    vddq, read_folder, read, channel_folder, channel = run_benches(header, folder)
    vdd = float(spice.parameters(header).get("vdd", "0.7"))
    if figure(read, "dc_points") != 4:
        raise CascadeError(f"the level sweep gave {figure(read, 'dc_points'):g} points, not 4")
    pad_levels = np.array([figure(read, f"pad_level{k}") for k in range(4)])
    out_levels = np.array([figure(read, f"summer_level{k}") for k in range(4)])
    spacing = np.diff(pad_levels)
    # each threshold has its own reference and preamp, so every summer works around its own zero with
    # the gain that the middle one shows between levels 1 and 2
    gains = np.full(3, (out_levels[2] - out_levels[1]) / spacing[1])

    record = waveform.read_wrdata(read_folder / "read_step.txt", ["v(pad)", "vpre", "vsum"])
    pulses = {name: pulse_from_step(record["time"], record[column], STEP_START)
              for name, column in (("pad", "v(pad)"), ("preamp", "vpre"), ("summer", "vsum"))}
    rows = {}
    for name, (time, pulse) in pulses.items():
        instant, eye = best_instant(time, pulse)
        values, main = cursors(time, pulse, instant)
        rows[name] = dict(instant=instant, eye=eye, h0=values[main], h1=values[main + 1],
                          hm1=values[main - 1], width=eye_width(time, pulse, instant),
                          rest=float(np.sum(np.abs(values)) - abs(values[main]) - abs(values[main + 1])))
    centre_gain = gains[1]

    aggressors = waveform.read_wrdata(channel_folder / "channel_pulse.txt", ["v(af)", "v(bf)"])
    scale = (vddq / 3) / PULSE_SOURCE
    one_side = crosstalk(aggressors["time"], [scale * aggressors["v(af)"], scale * aggressors["v(bf)"]])

    summer_eye = rows["summer"]["eye"] * min(gains) / centre_gain
    final_eye = summer_eye - 2 * one_side * centre_gain - dfe_error

    current = {name: np.mean([figure(read, f"{name}_current{k}") for k in range(4)])
               for name in ("term", "preamp", "summer", "bias")}
    figures = {
        "level_spacing": float(np.mean(spacing)),
        "pad_h0": rows["pad"]["h0"] / spacing[1], "pad_h1": rows["pad"]["h1"] / spacing[1],
        "pad_rest": rows["pad"]["rest"] / spacing[1],
        "summer_h0": rows["summer"]["h0"] / (spacing[1] * centre_gain),
        "summer_h1": rows["summer"]["h1"] / (spacing[1] * centre_gain),
        "summer_rest": rows["summer"]["rest"] / (spacing[1] * centre_gain),
        "pad_eye": rows["pad"]["eye"], "preamp_eye": rows["preamp"]["eye"], "summer_eye_linear": rows["summer"]["eye"],
        "pad_referred_eye": summer_eye / centre_gain, "crosstalk": -2 * one_side,
        "gain_low": gains[0], "gain_centre": gains[1], "gain_high": gains[2], "dfe_error": -dfe_error,
        "summer_eye": final_eye, "summer_eye_width_ui": rows["summer"]["width"],
        "pad_eye_width_ui": rows["pad"]["width"],
    }
    return figures, rows, current, vdd, vddq
