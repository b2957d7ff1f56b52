"""Training on the model at a corner: block benches, the model's parameters, the byte trained with the
real logic, and the lane slice's eye at its summer outputs from the summers' DC transfer at the
trained codes. The model bench and the lane bench both run it."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from escarp import crossed, logic, params, sparams, spice
from escarp.codes import DATA_SUMMERS, LANE_SLICE, SUMMERS, bench_codes_text, codes_text, trained_codes

ROOT = spice.ROOT

MINUTES = 20
FULL_MINUTES = 120           # the strobe bench as it stands ran past 20 CPU minutes at tt beside other runs

MARGIN = re.compile(r"^smallest data slicer margin = ([-0-9.]+) mV at the pad \(model estimate", re.M)
SLICE_MARGIN = re.compile(r"^code slice (\d+) margin ([eo][012]) ([-0-9.]+) mV at the pad, eye ([-0-9.]+) mV at the "
                          r"pad over (\d+) symbols of its phase\s*$", re.M)
SAMPLE = re.compile(r"^sample (\d) (\S+) (\S+) (\S+) ([0-3]) ([01])$")
EYE_SYMBOLS = 128            # the lane's eye: 128 symbols of each phase at its sampling instant
STATUS = re.compile(r"^training: done ([01]) failed ([01]) status ([0-9a-f]{2}),", re.M)


class ModelError(RuntimeError):
    pass


def single(pattern, text, what):
    found = pattern.findall(text)
    if len(found) != 1:
        raise ModelError(f"the byte bench printed {len(found)} {what} lines, expected one")
    return found[0]


# block benches

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text):
    match = re.fullmatch(r"(?i)([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.strip())
    if not match:
        raise ModelError(f"not a number: {text!r}")
    return float(match.group(1)) * SUFFIX.get((match.group(2) or "").lower(), 1.0)


# What the model reads from the summer and preamp benches

# The model reads three figures of the rx_summer bench and four of the rx_preamp bench, which the
# benches take from 19 and 27 pad sweeps and a long transient each. The model's decks take them from
# a few sweeps under each bench's own netlist, so in the bench's conditions (rx_bias, rx_vref, the
# real preamp, the latch output stages on the summer's DFE inputs, the slicers as loads) and at the
# bench's codes, which the deck checks in the bench's control block. A sweep's first operating point
# costs over a CPU second and each further point about 7 ms, so each condition gets one sweep, codes
# 0 and 1 of the threshold DAC share one as a second sweep of bit 0's register, and each mismatched
# device sweeps only a few millivolts about the unshifted crossing. Crossings and slopes come from a
# cubic through the four points around them. Source stepping alone (params.SOLVER) finds each
# operating point in a sixth of the CPU time of ngspice's gmin stepping, within 0.01 % here.
SUMMER_STEP = 0.8e-3         # four times the bench's step
# Where the bench sweeps 80 mV either side of the reference, the deck sweeps about each crossing:
# codes 0 and 1 cross within 0.3 mV of the reference, code 255 34 to 53 mV above it, and the
# operating codes 8 to 11 mV above it at tt, ss and ff. Each sweep keeps the bench's grid about the
# reference, so it reads the same crossing, and a crossing outside it fails.
SUMMER_SWEEPS = {"low": (-0.008, 0.008), "full": (-0.008, 0.072), "operating": (-0.008, 0.032)}
PREAMP_WINDOW = 0.06         # the bench's gain sweep either side of the middle threshold
PREAMP_STEP = 1e-3
WEIGHT_WINDOW = 6e-3         # either side of the middle threshold, for weights 0 and 1
WEIGHT_STEP = 0.2e-3
# Each device's shift moves the even summer's crossing by at most 1.12 mV, and trims -15 and 15 put
# it 7.7 to 9.3 mV and 43.6 to 58.9 mV above the middle reference at tt, ss and ff, where the bench
# sweeps 80 mV either side. The sweeps keep the grid of their step about the unshifted crossing or
# the reference, so a narrower sweep reads the same crossing, and a crossing outside it fails.
OFFSET_WINDOW = 4e-3         # either side of the unshifted crossing, for each device's shift
OFFSET_STEP = 0.5e-3
TRIM_FROM, TRIM_TO = -0.005, 0.075   # about the middle reference, for trim 15 and -15
TRIM_STEP = 1e-3
# lines of each bench's control block that set the conditions these decks copy
SUMMER_ANCHORS = [
    "alterparam vcode=$code_mid\nalterparam thr=0\nalterparam weight=0\nalterparam dzero=0\nalterparam done=1\n"
    "alterparam dtwo=0\n",
    "let thr_step_zero = $x_thr1 - $x_zero\n", "let thr_full_scale = $x_thr255 - $x_zero\n",
    "alterparam thr=2\nalterparam weight=21\nalterparam dzero=0\nalterparam done=1\nalterparam dtwo=1\nreset\n",
    "let x = v(vref) - 0.08\n", "let vin = v(inp) - v(inn)\n", "meas dc pad_step when vo=0\n",
    "ac dec 20 1e8 1e11\n", "let gac = mag((v(outp) - v(outn))/(v(inp) - v(inn)))\n",
    "meas ac bw when gac=g3 fall=1\n", "let tau = 1/(2*pi*bw)\n"]
PREAMP_ANCHORS = [
    ".param vcode=128 thr=2 weight=21 trim=0\n", "foreach side -1 1 0\n", "  let x = target - 0.06\n",
    "  let pre = v(outp) - v(outn)\n", "  let even = v(evenp) - v(evenn)\n", "  let odd = v(oddp) - v(oddn)\n",
    "  let gs = product/gp\n", "foreach code 0 1 31\n", "  let x = (xeven - xodd)/3\n",
    "let x = $h1_1 - $h1_0\nset dfe_h1_step = $&x\n", "alterparam trim = 0\nalterparam weight = 21\nreset\n",
    "let x = $vq*0.75 - 0.08\n", "foreach code 15 -15\n", "  let x = abs(x - $base)\n"]
PREAMP_CODE = re.compile(r"(?m)^\s*let code = (floor\(\(target/\$vq - [0-9.]+\)\*256/[0-9.]+ \+ 0\.5\))\s*$")
PREAMP_SLICER = re.compile(r"(?m)^let x = sqrt\(\$sum \+ \(([0-9.]+)/\$product_mid\)\^2\)\s*$")
PREAMP_SHIFT = re.compile(r"(?m)^alter (@n\.[\w.]+\[delvtrand\]) = ([0-9.eE+-]+)\s*$")
DFE_PAIRS = 3                # (xeven - xodd)/3 in the bench: all three pairs high against all three low
PURPOSE_DECKS = ("rx_summer", "rx_preamp")


def bench_parts(bench, header, netlist, anchors):
    """A bench's deck at the corner cut at its control block: (netlist ahead of it, its control text,
    the rest). A bench without one control block, or without each anchor in it (in its netlist for
    an anchor that starts with a dot), fails."""
    deck = sparams.bench_deck(ROOT / "benches" / f"{bench}.sp", header)
    if netlist:
        deck = use_netlist(deck, netlist)
    blocks = list(re.finditer(r"(?ims)^\.control[ \t]*\n(.*?)^\.endc[ \t]*$", deck))
    if len(blocks) != 1:
        raise ModelError(f"the {bench} bench has {len(blocks)} control blocks, not one")
    control = blocks[0].group(1)
    for anchor in anchors:
        if anchor not in (deck if anchor.startswith(".") else control):
            raise ModelError(f"the {bench} bench has changed: no {anchor.splitlines()[0].strip()!r}")
    return deck[:blocks[0].start()], control, deck[blocks[0].end():]


def control_prefix(control, stop, bench):
    """The control block's lines ahead of the first line that starts with stop and the comments over
    it: the bench's own setup."""
    match = re.search(rf"(?m)^\s*{re.escape(stop)}", control)
    if not match:
        raise ModelError(f"the {bench} bench has changed: no {stop!r} line")
    lines = control[:match.start()].split("\n")
    while lines and (not lines[-1].strip() or lines[-1].lstrip().startswith("*")):
        lines.pop()
    return "\n".join(lines)


def summer_deck(header, netlist):
    """The summer deck: the rx_summer bench's netlist, its threshold DAC at codes 0, 1 and 255, and its
    time constant at the operating codes from the pad at the crossing."""
    before, control, after = bench_parts("rx_summer", header, netlist, SUMMER_ANCHORS)
    windows = []
    for name, (low, high) in SUMMER_SWEEPS.items():
        windows += [f"let x = v(vref) + {low:g}", f"set from_{name} = $&x", f"let x = v(vref) + {high:g}",
                    f"set to_{name} = $&x"]

    def sweep(name):
        return f"dc vpad $from_{name} $to_{name} {SUMMER_STEP:g}"

    lines = [control_prefix(control, "alterparam", "rx_summer"), "set wr_singlescale", "set wr_vecnames",
             "", "* threshold DAC at codes 0 and 1, bit 0 as a second sweep, at the middle reference",
             "alterparam vcode=$code_mid", "alterparam thr=0", "alterparam weight=0", "alterparam trim=0",
             "alterparam dzero=0", "alterparam done=1", "alterparam dtwo=0", "reset", "op", *windows,
             "let x = v(vdd)", "set high = $&x", f"{sweep('low')} v.xt0.vlevel 0 $high $high",
             "let vo = v(outp) - v(outn)", "let vin = v(inp) - v(inn)", "wrdata threshold_low.txt vo vin",
             "", "* threshold DAC at code 255", "alterparam thr=255", "reset", sweep("full"),
             "let vo = v(outp) - v(outn)", "let vin = v(inp) - v(inn)", "wrdata threshold_full.txt vo vin",
             "", "* time constant at the operating codes, pad at the crossing", "alterparam thr=2",
             "alterparam weight=21", "alterparam done=1", "alterparam dtwo=1", "reset", sweep("operating"),
             "let vo = v(outp) - v(outn)", "let pad_step = -1", "meas dc pad_step when vo=0",
             "set pad_step = $&pad_step", "alter vpad dc = $pad_step", "op", "ac dec 20 1e8 1e11",
             "let gac = mag((v(outp) - v(outn))/(v(inp) - v(inn)))", "let g3 = gac[0]/sqrt(2)", "let bw = -1",
             "meas ac bw when gac=g3 fall=1", "let tau = 1/(2*pi*bw)", 'echo "summer_pad_crossing_v = $pad_step"',
             'echo "summer_bw_hz = $&bw"', 'echo "summer_tau_s = $&tau"', "echo escarp deck done"]
    return before + params.SOLVER + "\n.control\n" + "\n".join(lines) + "\n.endc" + after


def preamp_deck(header, netlist):
    """The preamp deck: the rx_preamp bench's netlist at the middle threshold's reference code, its two
    summers' crossings and gains at the operating codes, each device's mismatch shift, the DFE weights
    0 and 1 and the trim at 15 and -15; and the bench's mismatched devices and slicer offset."""
    before, control, after = bench_parts("rx_preamp", header, netlist, PREAMP_ANCHORS)
    code = PREAMP_CODE.findall(control)
    slicer = PREAMP_SLICER.findall(control)
    shifts = [(device, value) for device, value in PREAMP_SHIFT.findall(control) if float(value) != 0]
    if len(code) != 1 or len(slicer) != 1 or not shifts:
        raise ModelError("the rx_preamp bench has changed: no single reference code, slicer offset or shifted device")
    if any(control.count(f"alter {device} = 0\n") != 1 for device, _ in shifts):
        raise ModelError("the rx_preamp bench has changed: a shifted device is not set back")
    lines = [control_prefix(control, "foreach side", "rx_preamp"), "set wr_singlescale", "set wr_vecnames", "",
             "* middle threshold at the operating codes", "let target = $centre", f"let code = {code[0]}",
             "set code = $&code", "alterparam vcode = $code", "alterparam weight = 21", "alterparam trim = 0", "reset",
             f"let x = $centre - {PREAMP_WINDOW:g}", "set from = $&x", f"let x = $centre + {PREAMP_WINDOW:g}",
             "set to = $&x", f"dc vpad $from $to {PREAMP_STEP:g}", "let pre = v(outp) - v(outn)",
             "let even = v(evenp) - v(evenn)", "let odd = v(oddp) - v(oddn)", "wrdata middle.txt pre even odd",
             "let base = -1", "meas dc base when even=0", "set base = $&base", "let odd_base = -1",
             "meas dc odd_base when odd=0", "let x = (base + odd_base)/2", "set middle = $&x",
             "", "* each device's shift about the even summer's crossing",
             f"let x = $base - {OFFSET_WINDOW:g}", "set from = $&x", f"let x = $base + {OFFSET_WINDOW:g}",
             "set to = $&x"]
    for index, (device, value) in enumerate(shifts):
        lines += [f"alter {device} = {value}", f"dc vpad $from $to {OFFSET_STEP:g}", "let even = v(evenp) - v(evenn)",
                  f"wrdata offset{index}.txt even", f"alter {device} = 0"]
    lines += ["", "* DFE weights 0 and 1 about the middle threshold",
              f"let x = $middle - {WEIGHT_WINDOW:g}", "set from = $&x", f"let x = $middle + {WEIGHT_WINDOW:g}",
              "set to = $&x"]
    for weight in (0, 1):
        lines += [f"alterparam weight = {weight}", "reset", f"dc vpad $from $to {WEIGHT_STEP:g}",
                  "let even = v(evenp) - v(evenn)", "let odd = v(oddp) - v(oddn)", f"wrdata weight{weight}.txt even odd"]
    lines += ["", "* trim at both ends", "alterparam weight = 21", f"let x = $vq*0.75 + {TRIM_FROM:g}", "set from = $&x",
              f"let x = $vq*0.75 + {TRIM_TO:g}", "set to = $&x"]
    for trim, name in ((15, "up"), (-15, "down")):
        lines += [f"alterparam trim = {trim}", "reset", f"dc vpad $from $to {TRIM_STEP:g}",
                  "let even = v(evenp) - v(evenn)", f"wrdata trim_{name}.txt even"]
    lines.append("echo escarp deck done")
    deck = before + params.SOLVER + "\n.control\n" + "\n".join(lines) + "\n.endc" + after
    return deck, [device for device, _ in shifts], float(slicer[0])


def split_sweeps(text, names, count):
    """A wrdata record of a sweep nested count times (its scale and then names) as count dicts of
    arrays, each with its scale under 'sweep'; a record that is garbled or not count equal sweeps of
    a rising scale fails."""
    lines = text.splitlines()
    columns = ["v-sweep"] + list(names)
    if not lines or [word.lower() for word in lines[0].split()] != [name.lower() for name in columns]:
        raise ModelError(f"the record's columns are not {' '.join(columns)}")
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise ModelError("the record holds a value that is not a number") from None
    if data.ndim != 2 or data.shape[1] != len(columns) or not np.all(np.isfinite(data)):
        raise ModelError("the record is garbled")
    length = data.shape[0] // count
    scale = data[:length, 0]
    if length < 4 or data.shape[0] != count * length or not np.all(np.diff(scale) > 0) or not all(
            np.allclose(data[k * length:(k + 1) * length, 0], scale) for k in range(count)):
        raise ModelError(f"the record's {data.shape[0]} points are not {count} sweeps of a rising scale")
    return [{"sweep": scale, **{name: data[k * length:(k + 1) * length, index + 1] for index, name in enumerate(names)}}
            for k in range(count)]


def crossing(record, name, at=()):
    """Where record[name] rises through zero: the sweep's value there, the slope of name against the
    sweep, and the value and slope of each column in at. An output that does not rise through zero
    once inside the sweep fails."""
    # offset imports the lane, which imports this module
    from escarp.offset import OffsetError, zero_crossing
    try:
        where, slope = zero_crossing(record["sweep"], record[name])
        found = {}
        for other in at:
            level = float(np.interp(where, record["sweep"], record[other]))
            found[other] = (level, zero_crossing(record["sweep"], record[other] - level)[1])
    except OffsetError as error:
        raise ModelError(f"{name}: {error}") from None
    return where, slope, found


def read_sweeps(folder, name, names, count=1):
    try:
        return split_sweeps((Path(folder) / f"{name}.txt").read_text(), names, count)
    except OSError as error:
        raise ModelError(f"no record {name}: {error}") from None


def summer_figures(folder, text):
    """The figures that the model reads from the summer deck's records and log."""
    zero, one = read_sweeps(folder, "threshold_low", ["vo", "vin"], 2)
    full, = read_sweeps(folder, "threshold_full", ["vo", "vin"])
    inputs = [crossing(record, "vo", ["vin"])[2]["vin"][0] for record in (zero, one, full)]
    tau = spice.values(text).get("summer_tau_s", -1.0)
    if not 0 < tau < 1e-9:
        raise ModelError(f"the summer deck's time constant is {tau:g} s")
    return {"thr_step_zero_v": inputs[1] - inputs[0], "thr_full_scale_v": inputs[2] - inputs[0], "summer_tau_s": tau}


def preamp_figures(folder, count, slicer):
    """The figures that the model reads from the preamp deck's records: the preamp's gain at the
    crossing of the summer with the lower gain, the DFE step at the pad, the trim range at the pad and
    the offset sigma at the pad from count devices' shifts and the slicer's own offset."""
    middle, = read_sweeps(folder, "middle", ["pre", "even", "odd"])
    crossings = {name: crossing(middle, name, ["pre"]) for name in ("even", "odd")}
    lower = min(crossings, key=lambda name: crossings[name][1])
    product = crossings[lower][1]
    gain = crossings[lower][2]["pre"][1]
    base = crossings["even"][0]
    steps = []
    for weight in (0, 1):
        record, = read_sweeps(folder, f"weight{weight}", ["even", "odd"])
        steps.append((crossing(record, "even")[0] - crossing(record, "odd")[0]) / DFE_PAIRS)
    shifts = [crossing(read_sweeps(folder, f"offset{index}", ["even"])[0], "even")[0] - base for index in range(count)]
    trims = [abs(crossing(read_sweeps(folder, f"trim_{name}", ["even"])[0], "even")[0] - base) for name in ("up", "down")]
    if not product > 0 or not gain > 0:
        raise ModelError(f"the preamp deck's gains are {gain:g} and {product:g} at its crossing")
    sigma = float(np.sqrt(np.sum(np.square(shifts)) + (slicer / product) ** 2))
    return {"gain_thr_mid": gain, "product_gain_thr_mid": product, "dfe_h1_step_pad_v": steps[1] - steps[0],
            "trim_range_pad_v": min(trims), "offset_sigma_pad_v": sigma}


def run_purpose(bench, header, netlist, folder):
    """Figures, log text and source of the model's deck in place of the summer or preamp bench."""
    folder = Path(folder) / bench
    folder.mkdir(parents=True, exist_ok=True)
    if bench == "rx_summer":
        deck = summer_deck(header, netlist)
    else:
        deck, devices, slicer = preamp_deck(header, netlist)
    try:
        text = spice.run(deck, folder, "run", MINUTES, spice.init_folder(folder))
    except spice.SimulationError as error:
        raise ModelError(f"the model's {bench} deck failed: {error}") from None
    figures = summer_figures(folder, text) if bench == "rx_summer" else preamp_figures(folder, len(devices), slicer)
    return figures, text, f"{bench} deck of the model (python3 -m escarp.model, the bench's netlist, {folder.name})"


# The strobe bench's scan plan cut to the codes that the model reads: fine 0 and 31 at every coarse
# code and the fine codes params.SHAPE_FINES at coarse params.SHAPE_COARSE. The two phases' delay
# lines are copies of one cell on one strobe receiver, and their delays differ by the same amount at
# every code (odd less even -0.30 +- 0.05 ps at tt and -0.39 +- 0.06 ps at ss over the 29 codes of
# the earlier cut). So after the bench's window 0, which holds the middle code on both phases through
# wake and the pause, each window sets one code on the even phase and the next code on the odd
# phase, and params.strobe_table fills each phase's other codes from the other phase less that
# difference at window 0. The windows climb from the middle code to the top, go back to window 0's
# delay and climb down to the bottom, each phase's codes a fine range or a coarse step apart, as the
# bench needs for its search. The cut runs in the bench's own control block once its plan is built;
# the odd phase's code waveforms and the table lines then follow the odd plan. The transient ends
# earlier by the windows left out. The bench's fine-step, monotonicity and duty figures are not valid
# in this plan, and the model reads none of them. Each window is 1.5 ns long where the bench's is 1.75
# ns, and its pair of edges enters three strobe periods after the change where the bench's enters
# four: the edge that passes a leg as it switches carries part of its move into the next two edges
# only, and the delays moved by 0.06 ps at most at tt (the cut at both window lengths).


def strobe_windows():
    """[(even code, odd code)] of each window after window 0, and the index of the window that goes
    back to window 0's delay."""
    coarse, fine = params.REFERENCE_CODE
    ends = (0, params.FINE - 1)
    up = [(coarse, value) for value in params.SHAPE_FINES if value > fine]
    up += [(level, value) for level in range(coarse + 1, params.COARSE + 1) for value in ends]
    down = [(coarse, value) for value in reversed(params.SHAPE_FINES) if value < fine]
    down += [(level, value) for level in range(coarse - 1, -1, -1) for value in reversed(ends)]
    pairs = []
    for run in (up, down):
        run = run + run[-1:] * (len(run) % 2)
        pairs += list(zip(run[0::2], run[1::2]))
    return pairs, 1 + (len(up) + 1) // 2


STROBE_PAIRS, STROBE_BACK = strobe_windows()
STROBE_KEPT = 1 + len(STROBE_PAIRS)


def strobe_cut_text():
    coarse, fine = params.REFERENCE_CODE
    lines = ["* model bench: the model's codes, each phase on codes of its own after window 0",
             "if k <> windows", '  echo "error: the rx_strobe scan plan has $&k windows, not $&windows"', "  quit", "end",
             f"if plan_coarse[0] <> {coarse} | plan_fine[0] <> {fine}",
             f'  echo "error: the rx_strobe bench\'s window 0 is not at coarse {coarse}, fine {fine}"', "  quit", "end",
             f"let windows = {STROBE_KEPT}"]
    for name in ("plan_coarse", "plan_fine", "plan_odd_coarse", "plan_odd_fine"):
        lines.append(f"let {name} = vector(windows)*0")
    lines += ["let plan_reference = vector(windows)*0 - 1", f"let plan_reference[{STROBE_BACK}] = 0"]
    for index, codes in enumerate([(params.REFERENCE_CODE, params.REFERENCE_CODE)] + STROBE_PAIRS):
        for phase, (level, value) in zip(("", "odd_"), codes):
            lines += [f"let plan_{phase}coarse[{index}] = {level}", f"let plan_{phase}fine[{index}] = {value}"]
    lines.append('echo "model_strobe_windows = $&windows"')
    return "\n".join(lines) + "\n"


STROBE_CUT = strobe_cut_text()
STROBE_WINDOW = 1.5e-9
STROBE_ENTRY = ("  let t_start = t_window + 900p\n", "  let t_start = t_window + 650p\n")
# the odd phase's code waveforms and the table lines on the odd plan
ODD_WAVEFORMS = ("      let level = plan_coarse[j] >= bit\n    else\n"
                 "      let level = floor(plan_fine[j]/2^(bit - 11)) - 2*floor(plan_fine[j]/2^(bit - 10))\n")
TABLE_LINE = ('  let shown_coarse = plan_coarse[j]\n  let shown_fine = plan_fine[j]\n'
              '  echo "code $&shown_coarse $&shown_fine $&shown_even $&shown_odd"\n')
SPLIT_TABLE_LINES = ('  let shown_coarse = plan_coarse[j]\n  let shown_fine = plan_fine[j]\n'
                     '  echo "even code $&shown_coarse $&shown_fine $&shown_even"\n'
                     '  let shown_coarse = plan_odd_coarse[j]\n  let shown_fine = plan_odd_fine[j]\n'
                     '  echo "odd code $&shown_coarse $&shown_fine $&shown_odd"\n')
WINDOWS_LINE = re.compile(r"(?m)^let windows = (\d+)[ \t]*$")
WINDOW_LINE = re.compile(r"(?m)^let window = (\S+)[ \t]*$")
TRAN_LINE = re.compile(r"(?im)^(\.tran\s+\S+\s+)(\S+)(.*)$")
PLAN_LINE = re.compile(r"(?m)^\s*let plan_(coarse|fine|reference)\b")


# Transients at a larger step than the bench's: the model reads only times of crossings from them,
# which interpolate within the step (the DFE loop time, the slicer's delay, the divider's delay and
# start count), each within a fraction of a picosecond of the bench's own step at tt (--proof):
# the loop time 0.08 ps longer, the slicer delay 0.01 ps and the divider delay 0.3 ps.
STEP_CUT = {"dfe_loop": [("tran 0.25p 1100p\n", "tran 4p 1100p\n")],
            "rx_slicer": [("tran 0.2p 1600p\n", "tran 1p 1600p\n")],
            "rx_clkdiv": [(".tran 1p 8n\n", ".tran 4p 8n\n")]}
# The driver bench up to its four held levels only, which are all that the model reads: its transient
# stops at 4.05 ns of 12.3 and its control block after the levels, whose values do not move. The
# slicer bench up to its third decision, which ends 32, 43 and 26 ps after its clock at 857.5 ps at
# tt, ss and ff: its transient stops at 1 ns of 1.6 and its control block after its delays, ahead of
# the kickback and energy over the fourth decision. A transient that stops before a measured edge
# fails on that measure.
END_CUT = {"driver": [("tran 0.5p 12.3n 0 1p\n", "tran 0.5p 4.05n 0 1p\n")],
           "rx_slicer": [("tran 1p 1600p\n", "tran 1p 1000p\n")]}
END_MARK = {"driver": ("* driver supply current at each level\n", "print level0 level1 level2 level3\n"),
            "rx_slicer": ("* kickback: differential error at the slicer pins over cycles 2 to 4\n",
                          'echo "slicer_delay_20mv = $&slicer_delay_20mv"\n')}
END_NOTE = {"driver": "up to its held levels", "rx_slicer": "up to its third decision"}
# The reference ladder at codes 0 and 255 only: the model takes its least and greatest voltage and
# steps evenly between them. The bench's step and failure figures are not valid in this cut.
CODE_CUT = {"rx_vref": [("  let code = code + 1\n", "  let code = code + 255\n")]}
# The strobe bench's largest time step in the model's cut, for its time: at 5 ps the delays read 1.3
# to 2.6 ps later than at the bench's 2 ps, which itself reads 0.2 to 0.5 ps later than 1 ps, and the
# lane, at 3 ps, 0.4 to 0.8 ps later than 2 ps (short scans of seven codes at tt, and --proof).
STROBE_STEP = "5p"


def cut_text(deck, cuts, bench):
    for old, new in cuts:
        if deck.count(old) != 1:
            raise ModelError(f"the {bench} bench has changed: no single {old.splitlines()[0]!r}")
        deck = deck.replace(old, new)
    return deck


def end_control(deck, mark, last, bench):
    """The deck with its control block ended at the single line mark, by last."""
    start, end = deck.find(mark), deck.find("\n.endc")
    if deck.count(mark) != 1 or not 0 <= start < end:
        raise ModelError(f"the {bench} bench has changed: no single {mark.strip()!r} in its control block")
    return deck[:start] + last + deck[end + 1:]


def cut_strobe_plan(deck):
    """The strobe bench with the model's scan plan (STROBE_CUT) put in once the plan is built, ahead
    of its window timing, the odd phase's waveforms and the table lines on the odd plan, its windows
    STROBE_WINDOW long with their edges entering earlier (STROBE_ENTRY), and its transient shorter by
    the windows left out and the shorter ones. The plan's size, the window length and the transient
    are read from the bench; a bench without a single one of each, or whose plan is still being built
    after its window timing, fails."""
    windows, window, tran = WINDOWS_LINE.findall(deck), WINDOW_LINE.findall(deck), TRAN_LINE.findall(deck)
    if len(windows) != 1 or len(window) != 1 or len(tran) != 1:
        raise ModelError("the rx_strobe bench has no single 'let windows', 'let window' and .tran line")
    timing = WINDOW_LINE.search(deck).start()
    if timing < WINDOWS_LINE.search(deck).start() or PLAN_LINE.search(deck, timing):
        raise ModelError("the rx_strobe bench builds its scan plan after its window timing")
    if int(windows[0]) <= STROBE_KEPT:
        raise ModelError(f"the rx_strobe bench scans {windows[0]} windows, no more than the model's {STROBE_KEPT}")
    # the bench's time ahead of its windows and after its last, then the model's windows
    stop = spice_number(tran[0][1])
    shorter = stop - (int(windows[0]) - 1) * spice_number(window[0]) + (STROBE_KEPT - 1) * STROBE_WINDOW
    if not stop - (int(windows[0]) - 1) * spice_number(window[0]) > 0:
        raise ModelError("the rx_strobe bench's transient is shorter than its windows")
    if deck.count(STROBE_ENTRY[0]) != 1:
        raise ModelError(f"the rx_strobe bench has changed: no single {STROBE_ENTRY[0].strip()!r}")
    deck = WINDOW_LINE.sub(f"let window = {1e9 * STROBE_WINDOW:g}n", deck.replace(*STROBE_ENTRY), count=1)
    timing = WINDOW_LINE.search(deck).start()
    odd = deck.find("foreach port odd_coarse1 ")
    if odd < 0 or deck.count(ODD_WAVEFORMS) != 2 or deck.find(ODD_WAVEFORMS, odd) < 0 or deck.count(TABLE_LINE) != 1:
        raise ModelError("the rx_strobe bench has changed: no single odd code waveform loop or table line")
    place = deck.find(ODD_WAVEFORMS, odd)
    deck = (deck[:place] + ODD_WAVEFORMS.replace("plan_", "plan_odd_") + deck[place + len(ODD_WAVEFORMS):]).replace(
        TABLE_LINE, SPLIT_TABLE_LINES)
    deck = deck[:timing] + STROBE_CUT + deck[timing:]
    rest = tran[0][2].split()
    if len(rest) > 2 or (rest and spice_number(rest[0]) != 0):
        raise ModelError(f"the rx_strobe bench's transient has fields {rest} after its stop, not a start of 0 and a step")
    return TRAN_LINE.sub(lambda match: f"{match.group(1)}{1e9 * shorter:.6g}n 0 {STROBE_STEP}", deck, count=1)


def netlist_cells(netlist):
    return set(re.findall(r"(?im)^\s*\.subckt\s+(\S+)", Path(netlist).read_text()))


def use_netlist(deck, netlist):
    """The deck with each .include of a circuit that the netlist holds replaced by the netlist, once."""
    cells = {cell.lower() for cell in netlist_cells(netlist)}
    lines, included = [], False
    for line in deck.split("\n"):
        match = re.match(r"(?i)^\s*\.include\s+\S*/circuits/(\w+)\.sp\s*$", line)
        if match and match.group(1).lower() in cells:
            if not included:
                lines.append(f".include {netlist}")
                included = True
            continue
        lines.append(line)
    return "\n".join(lines)


def run_bench(bench, header, netlist, folder, full=False):
    """Figures, log text and source of one block bench at the corner, with its cuts unless full, or of
    the model's own deck in its place. A bench as it stands may run for FULL_MINUTES."""
    if bench in PURPOSE_DECKS and not full:
        return run_purpose(bench, header, netlist, folder)
    folder = Path(folder) / bench
    folder.mkdir(parents=True, exist_ok=True)
    deck = sparams.bench_deck(ROOT / "benches" / f"{bench}.sp", header)
    if netlist:
        deck = use_netlist(deck, netlist)
    cut = ""
    if full:
        cut = ", the bench as it stands"
    if bench == "rx_strobe" and not full:
        deck = cut_strobe_plan(deck)
        cut = f", {STROBE_KEPT} scan windows at {STROBE_STEP} steps"
    if bench in STEP_CUT and not full:
        deck = cut_text(deck, STEP_CUT[bench], bench)
        cut = f", transient at {STEP_CUT[bench][0][1].split()[1]} steps"
    if bench in CODE_CUT and not full:
        deck = cut_text(deck, CODE_CUT[bench], bench)
        cut = ", codes 0 and 255 only"
    if bench in END_CUT and not full:
        deck = end_control(cut_text(deck, END_CUT[bench], bench), *END_MARK[bench], bench)
        cut += f", {END_NOTE[bench]}"
    (folder / "run.sp").write_text(deck)
    # each bench runs in its own folder below the bench's, so it gets its own .spiceinit there
    environment = dict(os.environ, OPENBLAS_NUM_THREADS="1", **spice.init_folder(folder))
    limit = FULL_MINUTES if full else MINUTES
    try:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment, capture_output=True, text=True,
                              timeout=60 * limit)
    except FileNotFoundError:
        raise ModelError("ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise ModelError(f"the {bench} bench ran past {limit} minutes") from None
    text = done.stdout + done.stderr
    (folder / "run.log").write_text(text)
    return bench_result(bench, folder, text, done.returncode, f"{bench} bench (python3 -m escarp.model{cut})")


def bench_result(bench, folder, text, code, source):
    """Figures, log text and source of a block bench's run in folder from its log and exit code; a
    fatal line, an exit code other than 0 or a failed post script fails."""
    faults = [line.strip() for line in text.split("\n") if crossed.FATAL.search(line)]
    if code != 0 or faults:
        raise ModelError(f"the {bench} bench failed: {faults[0] if faults else f'exit {code}'} "
                         f"(log {folder / 'run.log'})")
    figures = spice.values(text)
    if bench in crossed.POST:
        post = subprocess.run(crossed.POST[bench] + [str(folder / "run.log")], cwd=ROOT, capture_output=True, text=True)
        if post.returncode != 0:
            raise ModelError(f"the {bench} bench's post script failed: {(post.stdout + post.stderr).strip()[-200:]}")
        figures.update(spice.values(post.stdout))
    return figures, text, source


# The cuts against the benches as they stand: python3 -m escarp.model --proof --corner tt

CUT_BENCHES = sorted(set(PURPOSE_DECKS) | set(STEP_CUT) | set(CODE_CUT) | set(END_CUT) | {"rx_strobe"})


def compare_cut(bench, full, cut):
    """[(figure, full value, cut value, difference)] of what the model reads from the bench, the
    difference relative for a figure and in ps for the strobe's delays (the largest over its codes,
    as they stand and from the middle code, whose delay the strobe deck in the slice replaces);
    a figure or code that either run lacks fails."""
    rows = []
    for name in params.MODEL_FIGURES[bench]:
        if name not in full[0] or name not in cut[0]:
            raise ModelError(f"the {bench} bench printed no {name} in one of the runs")
        rows.append((name, full[0][name], cut[0][name], (cut[0][name] - full[0][name]) / abs(full[0][name])))
    if bench == "rx_strobe":
        tables = [params.strobe_table(full[1]), params.strobe_table(cut[1], params.SHAPE_FINES)]
        coarse, fine = params.REFERENCE_CODE
        for phase in params.PHASES:
            (full_low, full_high, full_shape), (cut_low, cut_high, cut_shape) = (table[phase] for table in tables)
            full_delays = np.concatenate([full_low, full_high])
            cut_delays = np.concatenate([cut_low, cut_high])
            worst = int(np.argmax(np.abs(cut_delays - full_delays)))
            rows.append((f"{phase}_delay_ps", full_delays[worst], cut_delays[worst], cut_delays[worst] - full_delays[worst]))
            middle = [low[coarse] + shape[fine] * (high[coarse] - low[coarse])
                      for low, high, shape in ((full_low, full_high, full_shape), (cut_low, cut_high, cut_shape))]
            moved = (cut_delays - middle[1]) - (full_delays - middle[0])
            worst = int(np.argmax(np.abs(moved)))
            rows.append((f"{phase}_delay_from_middle_ps", full_delays[worst] - middle[0], cut_delays[worst] - middle[1],
                         float(moved[worst])))
            span = full_high[params.SHAPE_COARSE] - full_low[params.SHAPE_COARSE]
            shape = np.abs(np.array(cut_shape) - np.array(full_shape)) * span
            rows.append((f"{phase}_fine_curve_ps", 0.0, float(shape.max()), float(shape.max())))
    return rows


def read_bench(bench, folder):
    """A block bench's figures, log and source from an earlier run's log in folder/bench."""
    log = Path(folder) / bench / "run.log"
    try:
        text = log.read_text()
    except OSError as error:
        raise ModelError(f"no log of the {bench} bench: {error}") from None
    return bench_result(bench, log.parent, text, 0, f"{bench} bench as it stands ({log})")


# The model's read-path decks as it runs them against the decks as first built, by what the model
# reads from each: (name, unit, scale, figure from the result)
READ_FIGURES = {
    "read_path": [("pad_level_mv", "mV", 1e3, lambda result: np.array(result[0])), ("gain", "relative", 1, lambda result: result[1]),
                  ("pulse_start_ps", "ps", 1e12, lambda result: result[2]), ("pulse_mv", "mV", 1e3, lambda result: result[3]),
                  ("crosstalk_mv", "mV", 1e3, lambda result: result[4]), ("pad_delay_ps", "ps", 1e12, lambda result: result[5])],
    "strobe_slice": [("strobe_pad_delay_ps", "ps", 1e12, lambda result: result[0]),
                     ("strobe_even_ps", "ps", 1e12, lambda result: result[1]["even"]),
                     ("strobe_odd_ps", "ps", 1e12, lambda result: result[1]["odd"]),
                     ("clock_rise_ps", "ps", 1e12, lambda result: result[2])],
    "aperture": [("aperture_ps", "ps", 1e12, lambda result: result[0]), ("summer_delay_ps", "ps", 1e12, lambda result: result[1]),
                 ("aperture_clock_rise_ps", "ps", 1e12, lambda result: result[2])],
}


def compare_read(deck, full, cut):
    """[(figure, full value, cut value, difference, unit)] of a read-path deck, the largest difference
    over an array's points, relative for the gain."""
    rows = []
    for name, unit, scale, pick in READ_FIGURES[deck]:
        whole, part = np.atleast_1d(scale * np.asarray(pick(full), dtype=float)), np.atleast_1d(scale * np.asarray(pick(cut), dtype=float))
        if whole.shape != part.shape:
            raise ModelError(f"the {deck} deck's {name} has {whole.size} points as built and {part.size} as cut")
        worst = int(np.argmax(np.abs(part - whole)))
        difference = part[worst] - whole[worst]
        rows.append((name, whole[worst], part[worst], difference / abs(whole[worst]) if unit == "relative" else difference, unit))
    return rows


def read_decks(corner, header, folder, full):
    """The model's read-path decks at the corner as it runs them, or as first built if full."""
    folder = Path(folder) / ("full" if full else "cut")
    step = params.READ_STEP_FULL if full else params.READ_STEP
    symbols, kept = params.STROBE_FULL if full else (params.STROBE_SYMBOLS, params.STROBE_KEPT)
    results = {"read_path": params.read_path(corner, folder, header, step)}
    results["strobe_slice"] = params.strobe_in_slice(corner, folder, header, symbols, kept)
    results["aperture"] = params.aperture(corner, folder, header,
                                          params.APERTURE_STEP_FULL if full else params.APERTURE_STEP)
    return results


def proof(corner, folder, jobs=2, reuse=None):
    """Each cut bench and the bench as it stands at the corner, and the model's read-path decks cut
    and as first built, side by side, jobs at a time; with reuse, the benches as they stand are read
    from that earlier proof's folder where it holds their logs."""
    from concurrent.futures import ThreadPoolExecutor
    header = spice.corner_header(corner)
    folder = Path(folder)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        runs = {}
        for bench in CUT_BENCHES:
            if reuse and (Path(reuse) / "full" / bench / "run.log").is_file():
                runs[(bench, True)] = pool.submit(read_bench, bench, Path(reuse) / "full")
            else:
                runs[(bench, True)] = pool.submit(run_bench, bench, header, None, folder / "full", True)
            runs[(bench, False)] = pool.submit(run_bench, bench, header, None, folder / "cut", False)
        decks = {full: pool.submit(read_decks, corner, header, folder / "read", full) for full in (True, False)}
        results = {key: future.result() for key, future in runs.items()}
        decks = {key: future.result() for key, future in decks.items()}
    lines = []
    for bench in CUT_BENCHES:
        for name, whole, cut, difference in compare_cut(bench, results[(bench, True)], results[(bench, False)]):
            unit = "ps" if name.endswith("_ps") else "relative"
            lines.append(f"proof {corner} {bench} {name}: bench {whole:.6g}, cut {cut:.6g}, difference {difference:+.4g} {unit}")
    for deck in READ_FIGURES:
        for name, whole, cut, difference, unit in compare_read(deck, decks[True][deck], decks[False][deck]):
            lines.append(f"proof {corner} {deck} {name}: as built {whole:.6g}, cut {cut:.6g}, difference {difference:+.4g} {unit}")
    return lines


# the eye at the summer outputs

# Each data summer's DC transfer from the pad to its output, at the trained codes of its preamp's
# reference and of its own threshold, trim and weight, with its DFE pairs held at each level 0 to 3
# of the other phase: the compression that the model applies at each slicer to the pad-referred sum
# of pulses. Since each transfer rises, a summer's eye and margin are set by its sample nearest its
# threshold on either side at each DFE level, so the sweep spans those samples' inputs with
# TRANSFER_MARGIN beyond them, at TRANSFER_STEP, over which the transfer is straight to about 0.1 mV
# at the output where it is steepest. The slicers are left out: at DC their inputs draw no current.
# Nor do a preamp's and a summer's inputs, so each preamp has a deck of its own, swept over its own
# summers' samples (about 100 mV at the pad where the three span 250 mV), and each of its summers is
# there four times, once at each DFE level, its three DFE inputs held as a thermometer by register
# outputs like its codes; all four copies hang on the one preamp's outputs.
TRANSFER_STEP = 2e-3
TRANSFER_MARGIN = 4e-3
PREAMPS = {"vref_low": ("e0", "o0"), "vref": ("e1", "o1"), "vref_high": ("e2", "o2")}
LEVELS = 4
CODE_OHMS = 5e3              # a register output holding a static code, as in the lane


def code_bits(value, count):
    """Sign and magnitude bits of a code, LSB first: (magnitude bits, sign bit)."""
    magnitude = abs(int(value))
    if magnitude >= 2 ** count:
        raise ModelError(f"code {value} does not fit {count} bits")
    return [(magnitude >> index) & 1 for index in range(count)], int(value < 0)


def transfer_columns(reference):
    """The columns of a preamp's transfer record: each of its summers at each DFE level."""
    return [f"{name}_l{level}_out" for name in PREAMPS[reference] for level in range(LEVELS)]


def transfer_deck(header, codes, reference, low_mv, high_mv):
    """One DC sweep of the pad into the data preamp of reference, at its code, and into a copy of each
    of its two summers at their codes for each DFE level 0 to 3, whose other-phase decisions d0 to d2
    are on for levels above 0, 1 and 2; transfer.txt holds the eight differential outputs. The
    operating points take ngspice's own sequence: source stepping alone (params.SOLVER) failed at ss
    and 0 C after about 480 seconds of wall time on a loaded machine in the earlier deck of all six
    summers, where the own sequence took 14.6 CPU seconds, and 13.3 against 10.0 at ss with fast
    passives (hand runs of that deck, schematic)."""
    circuits = ROOT / "circuits"
    lines = [f"ESCARP model: DC transfer from the pad to the outputs of the data summers on {reference} at their "
             "trained codes and each DFE level",
             *[f".include {circuits / name}.sp" for name in ("rx_bias", "rx_vref", "rx_preamp", "rx_summer")],
             "Vdd vdd 0 {vdd}", "Vq vddq 0 {vddq}", "Vhigh code_high 0 {vdd}", "Vlow code_low 0 0",
             "Vpad pad 0 dc 0.5", "Ven en 0 {vdd}", "Vcal cal 0 0", "Xbias en nbias vdd 0 rx_bias"]

    def held(net, bit):
        return f"R{net} {net} {'code_high' if bit else 'code_low'} {CODE_OHMS:g}"

    magnitude, _ = code_bits(codes[reference], 8)
    nets = [f"{reference}_c{index}" for index in range(8)]
    lines += [held(net, bit) for net, bit in zip(nets, magnitude)]
    lines.append(f"X{reference} {' '.join(nets)} {reference} vddq 0 rx_vref")
    lines.append(f"Xpre pad {reference} {reference} cal pre_p pre_n nbias vdd 0 rx_preamp")
    lines.append("* the other phase's decisions d0 to d2 at each DFE level")
    for level in range(LEVELS):
        for k in range(3):
            lines += [held(f"l{level}_d{k}", level > k), held(f"l{level}_d{k}b", level <= k)]
    for name in PREAMPS[reference]:
        summer = codes["summer"][name]
        threshold, threshold_sign = code_bits(summer["threshold"], 8)
        trim, trim_sign = code_bits(summer["trim"], 4)
        weight, _ = code_bits(summer["weight"], 5)
        ports = ([(f"{name}_t{k}", bit) for k, bit in enumerate(threshold)] + [(f"{name}_ts", threshold_sign)]
                 + [(f"{name}_r{k}", bit) for k, bit in enumerate(trim)] + [(f"{name}_rs", trim_sign)]
                 + [(f"{name}_w{k}", bit) for k, bit in enumerate(weight)])
        lines += [held(net, bit) for net, bit in ports]
        for level in range(LEVELS):
            decisions = " ".join(f"l{level}_d{k} l{level}_d{k}b" for k in range(3))
            lines.append(f"X{name}_l{level} pre_p pre_n {name}_l{level}_p {name}_l{level}_n "
                         f"{' '.join(net for net, _ in ports)} {decisions} nbias vdd 0 rx_summer")
    columns = transfer_columns(reference)
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              f"dc vpad {low_mv / 1e3:.6g} {high_mv / 1e3:.6g} {TRANSFER_STEP:g}",
              *[f"let {column} = v({column[:-4]}_p) - v({column[:-4]}_n)" for column in columns],
              f"wrdata transfer.txt {' '.join(columns)}", "echo escarp deck done", ".endc", "", header.rstrip("\n"), ".end"]
    return "\n".join(lines) + "\n"


def nearest(samples):
    """For each data summer and DFE level, the samples nearest its threshold on either side: {summer:
    {level: (least input above or None, greatest input below or None)}}."""
    found = {}
    for name in DATA_SUMMERS:
        sample = samples[name]
        found[name] = {}
        for level in range(LEVELS):
            chosen = sample["level"] == level
            above = sample["input"][chosen & sample["above"]]
            below = sample["input"][chosen & ~sample["above"]]
            found[name][level] = (above.min() if above.size else None, below.max() if below.size else None)
    return found


def transfer_window(levels):
    """The sweep (mV at the pad) over the inputs of a preamp's samples nearest its summers'
    thresholds, TRANSFER_MARGIN beyond them, on the grid of TRANSFER_STEP; none of them fails."""
    inputs = [value for found in levels for pair in found.values() for value in pair if value is not None]
    if not inputs:
        raise ModelError("no sample near a threshold to sweep the transfer over")
    step = 1e3 * TRANSFER_STEP
    return (step * np.floor((min(inputs) - 1e3 * TRANSFER_MARGIN) / step),
            step * np.ceil((max(inputs) + 1e3 * TRANSFER_MARGIN) / step))


def summer_transfers(header, netlist, codes, samples, folder):
    """{summer: [(pad mV, output mV) for DFE levels 0 to 3]} at the slice's codes, over the inputs of
    the samples nearest each threshold, from one deck for each preamp."""
    found = nearest(samples)
    tables = {}
    for reference, pair in PREAMPS.items():
        deck_folder = Path(folder) / "transfer" / reference
        deck_folder.mkdir(parents=True, exist_ok=True)
        deck = transfer_deck(header, codes, reference, *transfer_window([found[name] for name in pair]))
        if netlist:
            deck = use_netlist(deck, netlist)
        try:
            spice.run(deck, deck_folder, "transfer", 20, spice.init_folder(deck_folder))
            text = (deck_folder / "transfer.txt").read_text()
        except (spice.SimulationError, OSError) as error:
            raise ModelError(f"the transfer deck of {reference} failed: {error}") from None
        tables.update(split_transfers(text, reference))
    return tables


def split_transfers(text, reference):
    """A preamp's transfer record (v-sweep and its summers' outputs at each DFE level) as {summer:
    [(pad mV, output mV) for each level]}; a record that is garbled or not one sweep of a rising pad
    voltage fails."""
    try:
        record, = split_sweeps(text, transfer_columns(reference), 1)
    except ModelError as error:
        raise ModelError(f"the transfer {error}") from None
    return {name: [(1e3 * record["sweep"], 1e3 * record[f"{name}_l{level}_out"]) for level in range(LEVELS)]
            for name in PREAMPS[reference]}


def read_samples(text):
    """The code slice's data slicer samples from the byte bench's sample file, {summer: arrays}."""
    found = {name: [] for name in DATA_SUMMERS}
    for number, line in enumerate(text.splitlines(), 1):
        match = SAMPLE.match(line.strip())
        if not match:
            raise ModelError(f"garbled sample line {number}: {line!r}")
        summer = int(match.group(1))
        if summer % 4 == 3:
            raise ModelError(f"sample line {number} is of the error slicer")
        name = SUMMERS[summer]
        try:
            values = [float(match.group(k)) for k in (2, 3, 4)]
        except ValueError:
            raise ModelError(f"garbled sample line {number}: {line!r}") from None
        found[name].append((*values, int(match.group(5)), int(match.group(6))))
    samples = {}
    for name, rows in found.items():
        if len(rows) != EYE_SYMBOLS:
            raise ModelError(f"summer {name} has {len(rows)} samples, not {EYE_SYMBOLS}")
        array = np.array(rows)
        samples[name] = {"time": array[:, 0], "input": array[:, 1], "threshold": array[:, 2],
                         "level": array[:, 3].astype(int), "above": array[:, 4].astype(bool)}
    return samples


def output_eyes(samples, tables):
    """Each data summer's eye and margin at its output (mV): the inputs of its samples nearest its
    threshold at each DFE level through its DC transfer at that level. Eye height is the least output
    above the threshold less the greatest below it, and the margin the smaller of the two taken from
    zero. A transfer that does not rise over the sweep, an input outside it, or a summer with one
    side empty fails."""
    figures = {}
    for name, levels in nearest(samples).items():
        above, below = [], []
        for level, (least, greatest) in levels.items():
            pad, value = tables[name][level]
            if not np.all(np.diff(value) > 0):
                raise ModelError(f"summer {name}'s transfer at DFE level {level} does not rise over the sweep")
            for sample, side in ((least, above), (greatest, below)):
                if sample is None:
                    continue
                if not pad[0] <= sample <= pad[-1]:
                    raise ModelError(f"summer {name}: an input of {sample:.1f} mV leaves its transfer at DFE "
                                     f"level {level}")
                side.append(float(np.interp(sample, pad, value)))
        if not above or not below:
            raise ModelError(f"summer {name} has samples on one side of its threshold only")
        figures[name] = (min(above) - max(below), min(min(above), -max(below)))
    return figures


def transfer_crossings(samples, tables):
    """Largest distance (mV at the pad) between the model's pad-referred threshold at a DFE level and
    the input at which the summer's transfer at the slice's codes crosses zero there."""
    worst = 0.0
    for name in DATA_SUMMERS:
        for level in range(4):
            chosen = samples[name]["level"] == level
            if not chosen.any():
                continue
            pad, value = tables[name][level]
            if not value[0] < 0 < value[-1]:
                raise ModelError(f"summer {name}'s transfer at DFE level {level} does not cross zero")
            crossing = float(np.interp(0.0, value, pad))
            worst = max(worst, float(np.max(np.abs(samples[name]["threshold"][chosen] - crossing))))
    return worst


def train(parameter_file, folder, codes=None, lap=None):
    """The byte trained on the model: the byte bench's typical case at these parameters, with the
    lane's slice free of mismatch, and with codes (as escarp.codes.load_codes reads them) put on that
    slice once training has ended. Returns (figures, trained codes, samples, log text). lap, if
    given, is called once the bench is built and once it has run."""
    lap = lap or (lambda name: None)
    Path(folder).mkdir(parents=True, exist_ok=True)
    program = logic.build(folder)
    lap("training_build")
    case = Path(folder) / "training"
    case.mkdir(parents=True, exist_ok=True)
    extra = []
    if codes is not None:
        (case / "codes.txt").write_text(bench_codes_text(codes))
        extra = ["+codes=codes.txt"]
    try:
        done = subprocess.run([str(program), "+case=typical", f"+params={parameter_file}", f"+ideal_slice={LANE_SLICE}",
                               f"+code_slice={LANE_SLICE}", "+samples=samples.txt", *extra], capture_output=True,
                              text=True, cwd=case, timeout=60 * logic.CASE_MINUTES)
    except subprocess.TimeoutExpired:
        raise ModelError(f"training ran past {logic.CASE_MINUTES} minutes") from None
    lap("training_run")
    text = done.stdout + done.stderr
    (case / "run.log").write_text(text)
    if done.returncode != 0:
        raise ModelError(f"the byte bench stopped with exit code {done.returncode} (log {case / 'run.log'})")
    try:
        samples = read_samples((case / "samples.txt").read_text())
    except OSError as error:
        raise ModelError(f"the byte bench wrote no sample file: {error}") from None
    try:
        figures, trained = training_figures(text)
    except TrainingFailed as error:
        if codes is None:
            raise
        # on given codes the eye is still taken; the failure is reported beside it
        figures, trained = dict(error.figures, model_training_failed=1.0), None
        print(f"model: {error}", file=sys.stderr)
    return figures, trained, samples, text


class TrainingFailed(ModelError):
    """Training on the model ended in failed or failed a check; figures holds what the run printed."""

    def __init__(self, message, figures):
        super().__init__(message)
        self.figures = figures


def training_figures(text):
    """Figures and lane codes of a training run. A run that did not end in done, or failed a check,
    raises TrainingFailed, which carries the figures that it printed; a run whose lines are missing or
    garbled raises ModelError."""
    try:
        checks, failures, training_us = logic.parse_case(text)
    except logic.LogicError as error:
        raise ModelError(str(error)) from None
    done, failed, status = single(STATUS, text, "training status")
    figures = {"model_checks": checks, "model_failures": failures,
               "model_margin_pad_mv": float(single(MARGIN, text, "margin"))}
    found = SLICE_MARGIN.findall(text)
    lane_margins = {name: (float(margin), float(eye)) for index, name, margin, eye, symbols in found
                    if int(index) == LANE_SLICE and int(symbols) == EYE_SYMBOLS}
    if sorted(lane_margins) != sorted(DATA_SUMMERS) or len(found) != len(DATA_SUMMERS):
        raise ModelError(f"the byte bench printed no single margin and eye over {EYE_SYMBOLS} symbols of each data "
                         f"slicer of slice {LANE_SLICE}")
    for name in DATA_SUMMERS:
        figures[f"model_margin_pad_{name}_mv"], figures[f"model_eye_pad_{name}_mv"] = lane_margins[name]
    if failed == "1" or done != "1":
        raise TrainingFailed(f"training ended in failed (status {status})", figures)
    if training_us is None:
        raise ModelError("the training run printed no training time")
    if failures:
        raise TrainingFailed(f"the trained byte failed {failures} of {checks} checks", figures)
    return {"training_us": training_us, **figures}, trained_codes(text)


def eye_figures(samples, tables):
    """The lane slice's figures at the summer outputs: each data slicer's eye and margin, the smallest
    eye, the least margin, and the largest distance of the model's thresholds from the transfers'."""
    eyes = output_eyes(samples, tables)
    figures = {}
    for name in DATA_SUMMERS:
        figures[f"model_eye_{name}_mv"], figures[f"model_margin_{name}_mv"] = eyes[name]
    figures["model_eye_height_mv"] = min(eye for eye, _ in eyes.values())
    figures["model_lane_margin_mv"] = min(margin for _, margin in eyes.values())
    figures["model_threshold_error_mv"] = transfer_crossings(samples, tables)
    return figures


def run(corner, header_text, netlist, folder, command, codes=None):
    """Block benches, parameter file, training and codes file at one corner: (figures, CPU seconds of
    each part, parameter file, codes file). The lane bench calls this before its own deck. With codes
    (a lane codes file's contents) the lane slice takes them after training, and the eye figures are
    on those codes; the codes file written is still the trained one."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    started = spice.cpu_seconds()
    seconds = {}
    mark = [started]

    def lap(name):
        now = spice.cpu_seconds()
        seconds[name] = seconds.get(name, 0.0) + now - mark[0]
        mark[0] = now

    runs = {}
    for bench in params.BENCHES:
        runs[bench] = run_bench(bench, header_text, netlist, folder / "benches")
        lap(bench)
    rows = params.parameters(corner, folder / "benches", runs=runs, header=header_text, shape_fines=params.SHAPE_FINES,
                             lap=lap)
    parameter_file = params.write(rows, folder / f"params_{corner}.txt", corner, command)
    figures, trained, samples, _ = train(parameter_file, folder / "logic", codes, lap)
    tables = summer_transfers(header_text, netlist, trained if codes is None else codes, samples, folder / "benches")
    figures.update(eye_figures(samples, tables))
    lap("summer_transfer")
    codes_file = folder / f"lane_codes_{corner}.toml"
    if trained is None:
        codes_file = None
    else:
        codes_file.write_text(codes_text(trained, corner, command, f"Model parameters in {parameter_file.name} beside it."))
    seconds["total"] = spice.cpu_seconds() - started
    return figures, seconds, parameter_file, codes_file
