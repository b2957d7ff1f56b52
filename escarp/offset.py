"""Slicer offsets after trim with mismatch: python3 -m escarp.offset, or --corner NAME for a hand run."""

import argparse
import os
import re
import select
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from escarp import lane, spice
from escarp.waveform import WaveformError, read_wrdata, sample

ROOT = spice.ROOT
RTL = ROOT / "rtl" / "offset_cal.sv"
BYTE_RTL = ROOT / "rtl" / "escarp_byte.sv"
LMS_RTL = ROOT / "rtl" / "lms.sv"
LOOP = ROOT / "tb" / "offset_loop.sv"
CELLS = ["rx_vref", "rx_bias", "rx_preamp", "rx_summer", "rx_slicer", "rx_strobe"]
SEEDS = (1, 2, 3, 4, 5, 6, 7, 8)
SIGMA_ONE_FIN = 10e-3
SUMMERS = lane.SUMMERS
DATA_SUMMERS = lane.DATA_SUMMERS
CODE_OHMS = lane.CODE_OHMS
TRIM_CODES = 15           # trim magnitude full scale

# The trained DFE weights that the closing window turns on: the lane's codes trained on the model at
# tt. No codes trained at ss or ff are kept, so those corners run on the tt weights too.
WEIGHT_CODES = ROOT / "tests" / "cases" / "lane_codes_tt.toml"

# The byte's three calibration passes, at threshold code zero and at each summer kind's outer code of
# either sign: DATA_OUTER_CODE for the data summers, ERROR_OUTER_CODE for the error summers. Under
# calibration every preamp's pad-side gate sits on the calibration reference: on CAL_CODE with every
# reference for the zero pass, and on CAL_PLUS_CODE or CAL_MINUS_CODE for the outer passes, with the
# data references CAL_DIFFERENCE steps from it against the pass's sign and the error reference twice as
# far. A summer at the zero code gets the first pass's trim and vernier, and one at an outer code those
# of the pass at its sign.
PASSES = ("zero", "plus", "minus")
PASS_SIGN = {"zero": 0, "plus": 1, "minus": -1}

# threshold: its reference code and node, its preamp, and its two summers
THRESHOLDS = {
    "low": ("vref_low", "pre_low", ("e0", "o0")),
    "mid": ("vref", "pre", ("e1", "o1")),
    "high": ("vref_high", "pre_high", ("e2", "o2")),
    "err": ("vref_err", "pre_err", ("ee", "oe")),
}
THRESHOLD_OF = {summer: name for name, (_, _, pair) in THRESHOLDS.items() for summer in pair}
CALIBRATION = "vcal"      # node of the calibration reference, as in rx_slice
REFERENCE_NODES = [reference for reference, _, _ in THRESHOLDS.values()] + [CALIBRATION]
# calibration differences that each reference's outer code stands for
DIFFERENCES = {"vref_low": 1, "vref": 1, "vref_high": 1, "vref_err": 2, CALIBRATION: 1}

# Where the byte operates each summer (rtl/lms.sv): the middle data summers at zero, the low ones at
# minus and the high ones at plus the data outer code, the error summers at minus the error outer code
# for level 0, plus for level 3 and zero for levels 1 and 2. Each window reads every summer, and the
# product figures take each summer's operating windows.
OPERATING = {"e0": ("minus",), "e1": ("zero",), "e2": ("plus",), "ee": ("zero", "plus", "minus"),
             "o0": ("minus",), "o1": ("zero",), "o2": ("plus",), "oe": ("zero", "plus", "minus")}
# the level that the error reference sits on in each window: level 1 at the zero code, 3 at plus, 0 at minus
ERROR_LEVEL = {"zero": 1, "plus": 3, "minus": 0}

# The other phase's previous symbol on the DFE pairs: the decisions of its low, middle and high data
# slicers. Levels 1 and 2 steer the weight's three shares in opposite senses, so their ideal DFE terms
# cancel in the mean.
DFE_LEVELS = {1: (1, 0, 0), 2: (1, 1, 0)}
# the closing window's states: the weights on, with the other phase at each level
STATES = tuple(DFE_LEVELS)

# The StrongARMs' own offsets come from one transient a seed: every slicer from its own source through
# the summer's 6 kohm load, its clock through the slice's clock driver with four slicers and four
# deserialiser pins on it, bisected at two input common modes in turn. A phase's slicers take their
# next candidate READ_LAG after their clock's source edge, once a slow decision has latched, and the
# candidate settles for most of a period before the next decision.
PERIOD = 250e-12
FIRST_EDGE = 200e-12
EDGE = 25e-12
READ_LAG = 130e-12
SLICER_WINDOW = 24e-3     # each side of zero at the slicer input, five times the StrongARM's sigma
SLICER_STEPS = 8          # a bracket of 0.19 mV
SLICER_SETTLE = 1         # periods at a new common mode before its first counted decision
COMMON_MODE_MARGIN = 10e-3
DESERIALISER_PIN = 0.7e-15    # each deserialiser's d and clk4g pin at tt
DFE_GATES = 4             # DFE pair gates on each data slicer output, one a summer of the other phase

# The largest time step of the slicer transient at each process corner; one that stops with
# 'timestep too small' runs again at the next.
STEPS_TRIED = {"tt": (5e-12, 2e-12), "ss": (5e-12, 2e-12), "ff": (5e-12, 2e-12)}

# The residual is read on a DC sweep of every pad across its target at the final codes. At level 1 or 2
# the DFE term puts the crossing 8 to 12 mV from the target at tt. A cubic through samples 8 mV apart
# found every crossing of a tt seed within 2 uV of one through samples 4 mV apart.
SWEEP = (-24e-3, 24e-3, 8e-3)
LOOP_CLOCKS = 4000        # clocks that a pass may take before it counts as hung
PIPE_SECONDS = 300        # longest wait for one answer of ngspice or the logic


class OffsetError(RuntimeError):
    pass


def rtl_match(path, pattern, what):
    """The first match of pattern in an RTL file; a missing file or match names what was sought."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise OffsetError(f"{path}: {error}")
    found = re.search(pattern, text)
    if not found:
        raise OffsetError(f"{path} gives no {what}")
    return found


def byte_parameter(name, path=BYTE_RTL):
    """A whole-number parameter of the byte, from its RTL."""
    pattern = rf"parameter\s+(?:logic\s*\[7:0\]|int)\s*{name}\s*=\s*(?:8'd)?(\d+)\s*[,)\n]"
    return int(rtl_match(path, pattern, name).group(1))


def outer_codes(path=BYTE_RTL):
    """The byte's outer calibration code of each summer kind, from its RTL."""
    return {"data": byte_parameter("DATA_OUTER_CODE", path), "error": byte_parameter("ERROR_OUTER_CODE", path)}


def kind_of(summer):
    return "error" if THRESHOLD_OF[summer] == "err" else "data"


def calibration_codes(path=BYTE_RTL):
    """The byte's calibration code, the difference in reference steps that the outer codes stand for,
    and the threshold codes that the search moves by."""
    return byte_parameter("CAL_CODE", path), byte_parameter("CAL_DIFFERENCE", path), byte_parameter("CAL_NUDGE", path)


def pass_centres(path=BYTE_RTL):
    """The calibration reference's code in each pass, from the byte's RTL."""
    return {"zero": byte_parameter("CAL_CODE", path), "plus": byte_parameter("CAL_PLUS_CODE", path),
            "minus": byte_parameter("CAL_MINUS_CODE", path)}


def reference_codes(path=LMS_RTL):
    """Operating reference codes of each window, from the LMS's starting level estimates: each data
    reference midway between its two levels, rounded up, and the error reference on the window's
    level (ERROR_LEVEL)."""
    found = rtl_match(path, r"LEVEL_START\s*=\s*\{\s*8'd(\d+)\s*,\s*8'd(\d+)\s*,\s*8'd(\d+)\s*,\s*8'd(\d+)\s*\}", "LEVEL_START")
    levels = [int(value) for value in reversed(found.groups())]
    data = {"vref_low": (levels[0] + levels[1] + 1) // 2, "vref": (levels[1] + levels[2] + 1) // 2,
            "vref_high": (levels[2] + levels[3] + 1) // 2}
    return {name: dict(data, vref_err=levels[level]) for name, level in ERROR_LEVEL.items()}


def process_of(header_text):
    """The process corner of a header, from its model file."""
    found = re.search(r"7nm_(TT|SS|FF)\.pm", header_text, re.IGNORECASE)
    if not found:
        raise OffsetError("the header names no 7nm_TT, 7nm_SS or 7nm_FF model file")
    return found.group(1).lower()


def logic_parameters(byte=BYTE_RTL, rtl=RTL):
    """offset_cal's parameters as the byte instantiates it: votes, settling clocks and nudge from the
    byte, and the sign given to a slicer that reads high from offset_cal's own default."""
    found = rtl_match(byte, r"offset_cal\s*#\s*\((.*?)\)\s*calibration\s*\(", "offset_cal instance")
    settings = dict(re.findall(r"\.(\w+)\s*\(\s*(\w+)\s*\)", found.group(1)))
    values = {}
    for name in ("VOTES", "SETTLE", "NUDGE"):
        if name not in settings:
            raise OffsetError(f"{byte} sets no {name} of offset_cal")
        setting = settings[name]
        values[name] = int(setting) if setting.isdigit() else byte_parameter(setting, byte)
    values["HIGH_SIGN"] = int(rtl_match(rtl, r"parameter\s+logic\s+HIGH_SIGN\s*=\s*1'b([01])", "HIGH_SIGN").group(1))
    return values


def trained_weights(path=WEIGHT_CODES):
    """Each summer's trained DFE weight from a codes file."""
    try:
        with open(path, "rb") as handle:
            codes = tomllib.load(handle)
        weights = {summer: codes["summer"][summer]["weight"] for summer in SUMMERS}
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise OffsetError(f"no weight of every summer in {path}: {error}")
    if not all(isinstance(weight, int) and 0 <= weight <= 31 for weight in weights.values()):
        raise OffsetError(f"a weight in {path} lies outside 0 to 31: {weights}")
    return weights


def pass_code(name, summer, outer):
    """Signed threshold code of a summer in a calibration pass or window."""
    return PASS_SIGN[name] * outer[kind_of(summer)]


def pass_references(name, calibration, centres):
    """Reference codes under a pass: the calibration reference on the pass's code (centres), the data
    references the difference from it against the pass's sign, and the error reference twice as far."""
    _, difference, _ = calibration
    centre, sign = centres[name], PASS_SIGN[name]
    found = {reference: centre - sign * difference * DIFFERENCES[reference] for reference, _, _ in THRESHOLDS.values()}
    found[CALIBRATION] = centre
    if not all(0 <= code <= 255 for code in found.values()):
        raise OffsetError(f"the {name} pass puts a reference out of range: {found}")
    return found


def target_steps(difference):
    """Reference steps that each reference's outer code stands for."""
    return {reference: multiple * difference for reference, multiple in DIFFERENCES.items()}


def operating_references(codes, calibration):
    """Reference codes while the offsets are read: each on its operating code, and the calibration
    reference on the calibration code, where the byte holds it outside calibration."""
    return dict(codes, **{CALIBRATION: calibration[0]})


def subcircuits(text):
    """Each subcircuit of a netlist: its ports and its devices as (name, fins)."""
    text = re.sub(r"\n\+", " ", text)
    found = {}
    for match in re.finditer(r"(?ims)^\s*\.subckt\s+(\S+)([^\n]*)\n(.*?)^\s*\.ends\b", text):
        name, ports, body = match.group(1).lower(), match.group(2).split("$")[0], match.group(3)
        ports = re.split(r"(?i)\bparams:", ports)[0]
        devices = []
        for line in body.split("\n"):
            line = line.split("$")[0].strip()
            if not line or line[0].lower() != "n":
                continue
            fields = {key.lower(): value for key, value in re.findall(r"(\w+)\s*=\s*([^\s]+)", line)}
            try:
                fins = int(fields["nfin"]) * int(fields.get("m", "1"))
            except (KeyError, ValueError):
                raise OffsetError(f"device without a whole nfin in {name}: {line}")
            if fins < 1:
                raise OffsetError(f"device with {fins} fins in {name}: {line}")
            devices.append((line.split()[0].lower(), fins))
        found[name] = ([word for word in ports.split() if "=" not in word], devices)
    return found


def instances():
    """Every mismatched block of the bench as (instance, cell), in a fixed order; the calibration
    reference and the bias last, so that the other blocks draw what they drew before those were
    mismatched."""
    placed = [(f"x{reference}", "rx_vref") for reference, _, _ in THRESHOLDS.values()]
    placed += [(f"x{preamp}", "rx_preamp") for _, preamp, _ in THRESHOLDS.values()]
    placed += [(f"xs{name}", "rx_summer") for name in SUMMERS]
    placed += [(f"xk{name}", "rx_slicer") for name in SUMMERS]
    return placed + [(f"x{CALIBRATION}", "rx_vref"), ("xbias", "rx_bias")]


def mismatch(seed, cells):
    """Threshold shift of every device of the mismatched blocks: sigma 10 mV over the root of its fins,
    drawn in a fixed order from a generator seeded with the sample's own seed."""
    generator = np.random.default_rng(seed)
    shifts = {}
    for instance, cell in instances():
        if cell not in cells:
            raise OffsetError(f"the netlist has no {cell}")
        if not cells[cell][1]:
            raise OffsetError(f"{cell} has no devices to mismatch")
        for device, fins in cells[cell][1]:
            shifts[f"n.{instance}.{device}"] = float(generator.normal(0.0, SIGMA_ONE_FIN / np.sqrt(fins)))
    return shifts


def slicer_shifts(shifts):
    """The shifts of the slicers' devices, and those of every other block."""
    own = {device: value for device, value in shifts.items() if device.split(".")[1].startswith("xk")}
    return own, {device: value for device, value in shifts.items() if device not in own}


def alters(shifts):
    return [f"alter @{device}[delvtrand] = {value:.6e}" for device, value in shifts.items()]


# decks

def register(port, source):
    """A code port held by its own register output: a resistor from a driven level."""
    net = f"c_{port}"
    return net, [f"Rc_{port} {net} {source} {CODE_OHMS:g}", f"Cc_{port} {net} 0 1f"]


def instance_line(label, cell, cells, nets):
    ports = cells[cell][0]
    missing = [port for port in ports if port not in nets]
    if missing:
        raise OffsetError(f"no net for port {', '.join(missing)} of {cell}")
    return f"{label} {' '.join(nets[port] for port in ports)} {cell}"


THRESHOLD_PORTS = [f"t{index}" for index in range(8)] + ["ts"]
TRIM_PORTS = [f"r{index}" for index in range(4)] + ["rs"]
WEIGHT_PORTS = [f"w{index}" for index in range(5)]



def head(title, header, netlist):
    return [title, f'.include "{header}"', f'.include "{netlist}"']


def supplies():
    return ["Vvdd vdd 0 {vdd}", "Vvddq vddq 0 {vddq}", "Vcode_high code_high 0 {vdd}", "Vcode_low code_low 0 0"]


def phase_of(summer):
    return "even" if summer[0] == "e" else "odd"


# the StrongARMs' own offsets

def edge(period, phase="even"):
    """Clock source edge of a phase in a period."""
    return FIRST_EDGE + period * PERIOD + (PERIOD / 2 if phase == "odd" else 0.0)


def slicer_periods(common):
    """The periods whose decisions bisect at the common mode of index common."""
    first = common * (SLICER_SETTLE + SLICER_STEPS) + SLICER_SETTLE
    return list(range(first, first + SLICER_STEPS))


def slicer_events():
    """(instant, phase, common mode, step) of every read of the slicer transient, in time order."""
    found = [(edge(period, phase) + READ_LAG, phase, common, step)
             for common in (0, 1) for phase in ("even", "odd") for step, period in enumerate(slicer_periods(common))]
    return sorted(found)


def slicer_stop():
    return slicer_events()[-1][0] + 20e-12


def transient_options(stepped_sources=True):
    """Trapezoidal integration; the operating point with the latches undecided tries source stepping
    first, and a run whose operating point fails that way runs again with ngspice's own sequence."""
    return [".options method=trap rshunt=1e10 reltol=1e-3 klu" + (" gminsteps=0" if stepped_sources else "")]


def slicer_deck(header, netlist, cells, commons, shifts, vdd, step, stepped_sources=True):
    """The eight slicers with their mismatch (shifts), each from its own pair of sources through the
    summer's 6 kohm loads, clocked through the slice's clock driver (rx_strobe_driver); each slicer's threshold
    bisected at the two common modes (V) in turn."""
    cards = head("* ESCARP offset bench: the StrongARMs' own offsets at two input common modes", header, netlist)
    cards += ["Vvdd vdd 0 {vdd}"]
    for phase in ("even", "odd"):
        cards += [f"Vclk_{phase} clock_source_{phase} 0 PULSE(0 {{vdd}} {edge(0, phase):.6g} {EDGE:g} {EDGE:g}"
                  f" {PERIOD / 2 - EDGE:.6g} {PERIOD:.6g})",
                  f"Rclk_{phase} clock_source_{phase} clock_in_{phase} 50",
                  instance_line(f"xclock_{phase}", "rx_strobe_driver", cells,
                                {"in": f"clock_in_{phase}", "clk": f"clk_{phase}", "vdd": "vdd", "vss": "0"}),
                  f"Cr_clk_{phase} clk_{phase} 0 {{3f*cfactor}}", f"Cd_clk_{phase} clk_{phase} 0 {4 * DESERIALISER_PIN:g}"]
    for summer in SUMMERS:
        cards += [f"Vin_{summer}_{side} source_{summer}_{side} 0 dc {commons[0]:.9g}" for side in ("p", "n")]
        # the summer's output: its load to vdd, with the pair's current in the source's level
        cards += [f"Rsummer_{summer}_{side} source_{summer}_{side} {summer}_{side} {{6k*rfactor}}" for side in ("p", "n")]
        cards += [f"Cw_{summer}_{side} {summer}_{side} 0 {{0.15f*cfactor}}" for side in ("p", "n")]
        cards.append(instance_line(f"xk{summer}", "rx_slicer", cells, {
            "inp": f"{summer}_p", "inn": f"{summer}_n", "clk": f"clk_{phase_of(summer)}", "q": f"{summer}_q",
            "qb": f"{summer}_qb", "vdd": "vdd", "vss": "0"}))
        cards.append(f"Cd_{summer} {summer}_q 0 {DESERIALISER_PIN:g}")
        if summer in DATA_SUMMERS:
            # the route across the phases and the DFE pair gates of the other phase's four summers
            for side in ("q", "qb"):
                cards.append(f"Cr_{summer}_{side} {summer}_{side} 0 {{1f*cfactor}}")
                cards += [f"Ngate_{summer}_{side}{index} 0 {summer}_{side} 0 0 nmos_lvt l=20n nfin=1"
                          for index in range(DFE_GATES)]
    cards += transient_options(stepped_sources)
    cards += slicer_control(commons, shifts, vdd, step)
    return "\n".join(cards) + "\n"


def slicer_control(commons, shifts, vdd, step):
    """The transient with every slicer's bisection run inside it: at each read of a phase its
    slicers' bounds move and their sources take the next candidate, or after the last step at a
    common mode the next common mode's first candidate."""
    lines = [".control", "set wr_singlescale", "set wr_vecnames",
             "save v(clk_even) v(clk_odd) " + " ".join(f"v({summer}_{side})" for summer in SUMMERS for side in ("p", "n", "q"))]
    lines += alters(shifts)
    for summer in SUMMERS:
        lines += [f"let low_{summer} = {-SLICER_WINDOW:.9g}", f"let high_{summer} = {SLICER_WINDOW:.9g}",
                  f"let candidate_{summer} = 0"]
    stops = slicer_events()
    lines += [f"stop when time > {stops[0][0]:.6g}", f"tran {step:g} {slicer_stop():.6g}"]
    for index, (_, phase, common, step_index) in enumerate(stops):
        lines.append("let last = length(time) - 1")
        for summer in [summer for summer in SUMMERS if phase_of(summer) == phase]:
            # a decision high puts the threshold below the candidate
            lines += [f"let decided = v({summer}_q)[last] gt {vdd / 2:.6g}",
                      f"let high_{summer} = decided * candidate_{summer} + (1 - decided) * high_{summer}",
                      f"let low_{summer} = decided * low_{summer} + (1 - decided) * candidate_{summer}",
                      f"let candidate_{summer} = (low_{summer} + high_{summer}) / 2"]
            level = commons[common]
            if step_index == SLICER_STEPS - 1:
                # bounds printed in microvolts, since echo keeps six digits
                for key in ("low", "high"):
                    lines += [f"let x = 1e6 * {key}_{summer}", f"echo \"slicer_{key}_{common}_{summer}_uv = $&x\""]
                lines += [f"let low_{summer} = {-SLICER_WINDOW:.9g}", f"let high_{summer} = {SLICER_WINDOW:.9g}",
                          f"let candidate_{summer} = 0"]
                level = commons[min(common + 1, 1)]
            lines += [f"let x = {level:.9g} + candidate_{summer} / 2", f"alter vin_{summer}_p dc = $&x",
                      f"let x = {level:.9g} - candidate_{summer} / 2", f"alter vin_{summer}_n dc = $&x"]
        if index == len(stops) - 1:
            lines += ["delete all", "resume"]
            break
        lines += ["delete all", f"stop when time > {stops[index + 1][0]:.6g}", "resume"]
    lines += ["wrdata slicers.txt v(clk_even) v(clk_odd) " + " ".join(f"v({summer}_{side})" for summer in SUMMERS
                                                                     for side in ("p", "n", "q")),
              "echo escarp deck done", ".endc", ".end"]
    return lines


def bisect_record(decisions, window):
    """Candidates and final bracket of a bisection from its decisions, starting from the middle of
    window (low, high). A decision high puts the threshold below its candidate."""
    low, high = window
    if len(decisions) < 2:
        raise OffsetError("a bisection needs two or more decisions")
    candidates = []
    for decided in decisions:
        candidates.append((low + high) / 2)
        if decided:
            high = candidates[-1]
        else:
            low = candidates[-1]
    if low <= window[0] or high >= window[1]:
        raise OffsetError(f"the threshold lies outside {1e3 * window[0]:+.1f} to {1e3 * window[1]:+.1f} mV")
    return candidates, low, high


def read_slicers(record, printed, commons, vdd):
    """Each slicer's threshold (V at its input, differential) at each common mode from the slicer
    transient's record and printed bounds, and the count of decisions still resolving at their read.
    The record's decisions must give the bounds the deck printed, and the sources must have followed
    the candidates."""
    t = record["time"]
    found, marginal = {}, 0
    for summer in SUMMERS:
        phase = phase_of(summer)
        rows = []
        for common in (0, 1):
            periods = slicer_periods(common)
            levels = sample(t, record[f"v({summer}_q)"], [edge(period, phase) + READ_LAG for period in periods])
            marginal += int(np.sum(np.abs(levels - vdd / 2) < 0.3 * vdd))
            decisions = [bool(level > vdd / 2) for level in levels]
            try:
                candidates, low, high = bisect_record(decisions, (-SLICER_WINDOW, SLICER_WINDOW))
            except OffsetError as error:
                raise OffsetError(f"slicer {summer} at {1e3 * commons[common]:.1f} mV common mode: {error}")
            # the input ahead of each decision, once its source settled from the last candidate
            instants = [edge(period, phase) - 5e-12 for period in periods]
            inputs = (sample(t, record[f"v({summer}_p)"], instants) - sample(t, record[f"v({summer}_n)"], instants))
            if np.max(np.abs(inputs - np.array(candidates))) > 0.2e-3:
                raise OffsetError(f"the input of slicer {summer} did not follow its bisection")
            for key, bound in (("low", low), ("high", high)):
                tag = f"slicer_{key}_{common}_{summer}_uv"
                if tag not in printed:
                    raise OffsetError(f"the slicer deck printed no {key} bound for {summer}")
                if abs(printed[tag] - 1e6 * bound) > 0.01:
                    raise OffsetError(f"the {key} bound of slicer {summer} in the deck differs from its decisions")
            rows.append((commons[common], (low + high) / 2))
        found[summer] = rows
    return found, marginal


def slicer_threshold(rows, common):
    """A slicer's threshold at a common mode, on the line through its two measured ones."""
    (first, low), (second, high) = rows
    if second == first:
        raise OffsetError("the two slicer common modes are the same")
    return low + (high - low) * (common - first) / (second - first)


# references

def code_sources(codes, vdd):
    """A DC source behind each reference code bit, for decks that alter the codes between analyses."""
    return [f"Vcode_{reference}_{index} code_{reference}_{index} 0 dc {vdd * bit:g}"
            for reference in REFERENCE_NODES for index, bit in enumerate(lane.bits(codes[reference], 8))]


def code_alters(codes, vdd):
    return [f"alter vcode_{reference}_{index} dc = {vdd * bit:g}"
            for reference in REFERENCE_NODES for index, bit in enumerate(lane.bits(codes[reference], 8))]


def altered_codes(reference, index):
    return f"code_{reference}_{index}"


def offset_codes(codes, differences, sign):
    """Every reference's code moved by its difference {reference: steps}."""
    return {reference: code + sign * differences[reference] for reference, code in codes.items()}


def reference_deck(header, netlist, cells, codes, differences, vdd):
    """Operating point of the references and the bias without mismatch, at the operating codes and
    each reference's difference {reference: steps} above and below them."""
    cards = head("* ESCARP offset bench: reference operating points", header, netlist) + supplies()
    cards += code_sources(codes, vdd)
    enable, held = register("en", "code_high")
    cards += held + [instance_line("xbias", "rx_bias", cells, {"en": enable, "nbias": "nbias", "vdd": "vdd", "vss": "0"})]
    for reference in REFERENCE_NODES:
        nets = {"vref": reference, "vddq": "vddq", "vss": "0"}
        for index in range(8):
            nets[f"c{index}"], held = register(f"{reference}{index}", altered_codes(reference, index))
            cards += held
        cards.append(instance_line(f"x{reference}", "rx_vref", cells, nets))
    cards += [".options noopiter", ".control"]
    for tag, sign in (("nominal", 0), ("above", 1), ("below", -1)):
        cards += code_alters(offset_codes(codes, differences, sign), vdd) + ["op"]
        cards += [line for reference in REFERENCE_NODES
                  for line in (f"let x = v({reference})", f"echo \"{tag}_{reference} = $&x\"")]
    cards += ["echo escarp deck done", ".endc", ".end"]
    return "\n".join(cards) + "\n"


def references_of(text):
    """Each reference at its operating code, and its nominal step to the difference above and below."""
    values = spice.values(text)
    tags = [f"{tag}_{reference}" for tag in ("nominal", "above", "below") for reference in REFERENCE_NODES]
    missing = [tag for tag in tags if tag not in values]
    if missing:
        raise OffsetError(f"the reference operating points printed no {', '.join(missing)}")
    references = {reference: values[f"nominal_{reference}"] for reference in REFERENCE_NODES}
    differences = {reference: (values[f"above_{reference}"] - references[reference],
                               references[reference] - values[f"below_{reference}"]) for reference in REFERENCE_NODES}
    for reference, (up, down) in differences.items():
        if not (up > 0 and down > 0):
            raise OffsetError(f"{reference} does not rise with its code ({up:.3g} V above, {down:.3g} V below)")
    return references, differences


# the front end at DC

def code_levels(code, vdd):
    """Level of each threshold port for a signed code."""
    return dict(zip(THRESHOLD_PORTS, (vdd * bit for bit in lane.bits(code, 8, signed=True))))


def reference_levels(codes, vdd):
    """Level of every reference code source for {reference: code}."""
    return {f"vcode_{reference}_{index}": vdd * bit
            for reference in REFERENCE_NODES for index, bit in enumerate(lane.bits(codes[reference], 8))}


def summer_levels(summer, threshold, trim, weight, vdd):
    """Level of each code source of a summer: its signed threshold code, its trim as (sign, magnitude)
    and its weight."""
    sign, magnitude = trim
    levels = {f"vthr_{summer}_{port}": level for port, level in code_levels(threshold, vdd).items()}
    levels.update({f"vtrim_{summer}_r{index}": vdd * bit for index, bit in enumerate(lane.bits(magnitude, 4))})
    levels[f"vtrim_{summer}_rs"] = vdd * int(sign)
    levels.update({f"vweight_{summer}_w{index}": vdd * bit for index, bit in enumerate(lane.bits(weight, 5))})
    return levels


def dfe_levels(level, vdd):
    """The data slicers' outputs of both phases on the DFE pairs, each phase's on a previous symbol
    of level 1 or 2."""
    levels = {}
    for summer in DATA_SUMMERS:
        bit = DFE_LEVELS[level][int(summer[1])]
        levels[f"vdfe_{summer}_q"], levels[f"vdfe_{summer}_qb"] = vdd * bit, vdd * (1 - bit)
    return levels


def front_end_deck(header, netlist, cells, pads):
    """References, calibration reference, preamps and summers wired as in rx_slice, at DC, every code
    port, the short and the other phase's slicer outputs held by a register-like output from a source
    that the loop alters; each preamp's pad from its own source over the sweep source (pads {threshold:
    V}). The slicers' gates draw no current at DC and are left out."""
    cards = head("* ESCARP offset bench: the front end at DC under the offset_cal loop", header, netlist)
    cards += supplies() + ["Vsweep sweep 0 dc 0", "Vcal_level cal_level 0 dc 0"]
    cards += [f"Vcode_{reference}_{index} code_{reference}_{index} 0 dc 0"
              for reference in REFERENCE_NODES for index in range(8)]
    enable, held = register("en", "code_high")
    cards += held + [instance_line("xbias", "rx_bias", cells, {"en": enable, "nbias": "nbias", "vdd": "vdd", "vss": "0"})]
    cal, held = register("cal", "cal_level")
    cards += held
    for reference in REFERENCE_NODES:
        nets = {"vref": reference, "vddq": "vddq", "vss": "0"}
        for index in range(8):
            nets[f"c{index}"], held = register(f"{reference}{index}", f"code_{reference}_{index}")
            cards += held
        cards.append(instance_line(f"x{reference}", "rx_vref", cells, nets))
    for name, (reference, preamp, _) in THRESHOLDS.items():
        cards += [f"Vpad_{name} pad_source_{name} sweep dc {pads[name]:.9g}",
                  f"Rpad_{name} pad_source_{name} pad_{name} 48", f"Cpad_{name} pad_{name} 0 200f"]
        cards.append(instance_line(f"x{preamp}", "rx_preamp", cells, {
            "pad": f"pad_{name}", "vref": reference, "vcal": CALIBRATION, "cal": cal, "outp": f"{preamp}_p",
            "outn": f"{preamp}_n", "nbias": "nbias", "vdd": "vdd", "vss": "0"}))
        cards += [f"Cr_{preamp}_p {preamp}_p 0 {{2f*cfactor}}", f"Cr_{preamp}_n {preamp}_n 0 {{2f*cfactor}}"]

    # the other phase's data slicer outputs on the DFE pairs
    for summer in DATA_SUMMERS:
        for side in ("q", "qb"):
            cards += [f"Vdfe_{summer}_{side} dfe_{summer}_{side} 0 dc 0",
                      f"Rq_{summer}_{side} {summer}_{side} dfe_{summer}_{side} {CODE_OHMS:g}",
                      f"Cr_{summer}_{side} {summer}_{side} 0 {{1f*cfactor}}"]
    for summer in SUMMERS:
        other = "o" if summer[0] == "e" else "e"
        preamp = THRESHOLDS[THRESHOLD_OF[summer]][1]
        nets = {"inp": f"{preamp}_p", "inn": f"{preamp}_n", "outp": f"{summer}_p", "outn": f"{summer}_n",
                "nbias": "nbias", "vdd": "vdd", "vss": "0"}
        for kind, ports in (("thr", THRESHOLD_PORTS), ("trim", TRIM_PORTS), ("weight", WEIGHT_PORTS)):
            for port in ports:
                cards.append(f"V{kind}_{summer}_{port} {kind}_{summer}_{port} 0 dc 0")
                nets[port], held = register(f"{summer}_{port}", f"{kind}_{summer}_{port}")
                cards += held
        for index in range(3):
            nets[f"d{index}"], nets[f"d{index}b"] = f"{other}{index}_q", f"{other}{index}_qb"
        cards.append(instance_line(f"xs{summer}", "rx_summer", cells, nets))
    # source stepping alone, which took half the CPU time of ngspice's gmin stepping at each point
    cards += [".options noopiter gminsteps=0", ".end"]
    return "\n".join(cards) + "\n"


class Pipe:
    """A program on pipes: lines in, its output read up to a line that the caller names."""

    def __init__(self, command, folder, env, what, log=None):
        self.what, self.buffer = what, b""
        self.log = open(log, "w") if log else None
        try:
            self.process = subprocess.Popen(command, cwd=folder, env=env, stdin=subprocess.PIPE,
                                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        except FileNotFoundError as error:
            raise OffsetError(f"{command[0]} is not installed") from error

    def send(self, text):
        if self.log:
            self.log.write(text)
        try:
            self.process.stdin.write(text.encode())
            self.process.stdin.flush()
        except (BrokenPipeError, OSError) as error:
            raise spice.SimulationError(f"{self.what} stopped taking input: {error}")

    def line(self, seconds=PIPE_SECONDS):
        """The next whole line of output."""
        deadline = time.monotonic() + seconds
        descriptor = self.process.stdout.fileno()
        while b"\n" not in self.buffer:
            left = deadline - time.monotonic()
            if left <= 0:
                raise spice.SimulationError(f"{self.what} gave no answer in {seconds} s")
            ready, _, _ = select.select([descriptor], [], [], left)
            if ready:
                chunk = os.read(descriptor, 1 << 16)
                if not chunk:
                    raise spice.SimulationError(f"{self.what} ended (exit code {self.process.wait()})")
                self.buffer += chunk
        text, self.buffer = self.buffer.split(b"\n", 1)
        text = text.decode(errors="replace").rstrip("\r")
        if self.log:
            self.log.write(text + "\n")
        return text

    def until(self, marker, seconds=PIPE_SECONDS):
        """Output lines up to the marker line."""
        deadline = time.monotonic() + seconds
        lines = []
        while True:
            text = self.line(max(deadline - time.monotonic(), 1e-3))
            if text.strip() == marker:
                return lines
            lines.append(text)

    def close(self, command=None):
        try:
            if command and self.process.poll() is None:
                self.send(command)
            self.process.stdin.close()
        except (spice.SimulationError, OSError):
            pass
        try:
            self.process.wait(timeout=30)
        except subprocess.TimeoutExpired:
            self.process.kill()
            self.process.wait()
        if self.log:
            self.log.close()


class FrontEnd:
    """The front end in ngspice on pipes: each seed's mismatch altered in once, then operating points
    and pad sweeps at the levels that the loop gives."""

    def __init__(self, deck, folder, env, shifts):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / "front_end.sp").write_text(deck)
        self.pipe = Pipe(["ngspice", "-p", "front_end.sp"], self.folder, env, f"ngspice in {self.folder}",
                         self.folder / "front_end.log")
        self.levels, self.count, self.points = {}, 0, 0
        self.command(["set wr_singlescale", "set wr_vecnames"] + alters(shifts))

    def command(self, lines):
        """Run control lines and return their output; a fatal line fails."""
        self.count += 1
        marker = f"escarp step {self.count} done"
        self.pipe.send("\n".join(lines + [f"echo {marker}"]) + "\n")
        output = self.pipe.until(marker)
        faults = [line.strip() for line in output if spice.FATAL.search(line)]
        if faults:
            raise spice.SimulationError(f"ngspice in {self.folder} failed: {faults[0]}")
        return output

    def changes(self, levels):
        """alter lines for the sources whose level changes."""
        lines = []
        for source, level in levels.items():
            if self.levels.get(source) != level:
                lines.append(f"alter {source} dc = {level:.9g}")
                self.levels[source] = level
        return lines

    def operating_point(self, levels):
        """Each summer's output difference and common mode (V), and each reference (V), at levels."""
        lines = self.changes(levels) + ["destroy all", "op"]
        for summer in SUMMERS:
            lines += [f"let x = 1e3 * (v({summer}_p) - v({summer}_n))", f"echo \"difference_{summer}_mv = $&x\"",
                      f"let x = 500 * (v({summer}_p) + v({summer}_n))", f"echo \"common_{summer}_mv = $&x\""]
        for reference in REFERENCE_NODES:
            lines += [f"let x = 1e3 * v({reference})", f"echo \"reference_{reference}_mv = $&x\""]
        self.points += 1
        return operating_values(self.command(lines))

    def sweep(self, levels, name, span=SWEEP):
        """A DC sweep of every pad across its centre at levels; its record, written to name.txt."""
        lines = self.changes(levels) + ["destroy all", "dc vsweep {:g} {:g} {:g}".format(*span)]
        lines += [f"let difference_{summer} = v({summer}_p) - v({summer}_n)" for summer in SUMMERS]
        lines += [f"let common_{summer} = (v({summer}_p) + v({summer}_n)) / 2" for summer in SUMMERS]
        lines += [f"wrdata {name}.txt v(sweep) " + " ".join(sweep_vectors())]
        self.points += int(round((span[1] - span[0]) / span[2])) + 1
        self.command(lines)
        try:
            return read_wrdata(self.folder / f"{name}.txt", sweep_vectors(), scale="v-sweep")
        except (OSError, WaveformError) as error:
            raise OffsetError(f"sweep {name} in {self.folder}: {error}")

    def close(self):
        self.pipe.close("quit\n")


def sweep_vectors():
    return ([f"difference_{summer}" for summer in SUMMERS] + [f"common_{summer}" for summer in SUMMERS]
            + [f"v({reference})" for reference in REFERENCE_NODES])


def operating_values(output):
    """An operating point's printed values in V, every one required."""
    values = spice.values("\n".join(output))
    tags = ([f"difference_{summer}_mv" for summer in SUMMERS] + [f"common_{summer}_mv" for summer in SUMMERS]
            + [f"reference_{reference}_mv" for reference in REFERENCE_NODES])
    missing = [tag for tag in tags if tag not in values]
    if missing:
        raise OffsetError(f"the operating point printed no {', '.join(missing[:3])}")
    return {"difference": {summer: 1e-3 * values[f"difference_{summer}_mv"] for summer in SUMMERS},
            "common": {summer: 1e-3 * values[f"common_{summer}_mv"] for summer in SUMMERS},
            "reference": {reference: 1e-3 * values[f"reference_{reference}_mv"] for reference in REFERENCE_NODES}}


# offset_cal in the loop

def compile_logic(folder, rtl, settings):
    """offset_cal under the loop harness, with the byte's settings; the compiled program."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for path in (rtl, LOOP):
        if not Path(path).is_file():
            raise OffsetError(f"{path} is missing")
    command = ["iverilog", "-g2012", "-s", "offset_loop", "-o", "offset_loop.vvp"]
    command += [f"-Poffset_loop.{name}={value}" for name, value in sorted(settings.items())]
    try:
        done = subprocess.run(command + [str(LOOP), str(rtl)], cwd=folder, capture_output=True, text=True, timeout=120)
    except FileNotFoundError as error:
        raise OffsetError("iverilog is not installed") from error
    if done.returncode != 0 or not (folder / "offset_loop.vvp").is_file():
        raise OffsetError(f"iverilog failed on {rtl}: {(done.stdout + done.stderr).strip()[:400]}")
    return folder / "offset_loop.vvp"


def sign_magnitude(value, bits):
    """Signed value of a sign-and-magnitude word, the sign above bits of magnitude."""
    magnitude = value & ((1 << bits) - 1)
    return -magnitude if (value >> bits) & 1 else magnitude


def code_word(codes):
    """The pass's threshold codes packed as offset_cal takes them, summer 0 in the lowest nine bits."""
    word = 0
    for index, summer in enumerate(SUMMERS):
        value = codes[summer]
        if abs(value) > 255:
            raise OffsetError(f"code {value} of {summer} does not fit nine bits")
        word |= ((int(value < 0) << 8) | abs(value)) << (9 * index)
    return word


def logic_state(text):
    """offset_cal's outputs from one harness line: busy, done, failed, and each summer's flag, trim
    (sign, magnitude), threshold code and vernier."""
    fields = text.split()
    if len(fields) != 9 or fields[0] != "clock":
        raise OffsetError(f"garbled line from the logic: {text!r}")
    try:
        busy, done, failed, flagged, signs, magnitudes, thresholds, verniers = (int(field, 16) for field in fields[1:])
    except ValueError:
        raise OffsetError(f"unknown or garbled bits from the logic: {text!r}") from None
    state = {"busy": bool(busy), "done": bool(done), "failed": bool(failed), "summers": {}}
    for index, summer in enumerate(SUMMERS):
        state["summers"][summer] = {
            "failed": bool((flagged >> index) & 1),
            "trim": ((signs >> index) & 1, (magnitudes >> (4 * index)) & 0xF),
            "threshold": sign_magnitude(thresholds >> (9 * index), 8),
            "vernier": sign_magnitude(verniers >> (7 * index), 6)}
    return state


def trim_value(trim):
    """A trim's signed value, (sign, magnitude) as the trim ports take it."""
    sign, magnitude = trim
    return -magnitude if sign else magnitude


class Logic:
    """offset_cal on pipes, one clock a line."""

    def __init__(self, program, folder):
        self.pipe = Pipe(["vvp", "-n", str(program)], folder, None, f"offset_cal in {folder}")
        self.clocks = 0

    def clock(self, reset, start, fine_only, decisions, codes):
        word = sum(int(bool(decisions[summer])) << index for index, summer in enumerate(SUMMERS))
        self.pipe.send(f"{int(not reset)} {int(start)} {int(fine_only)} {word:x} {code_word(codes):x}\n")
        self.clocks += 1
        return logic_state(self.pipe.line())

    def close(self):
        self.pipe.close()


def decide(values, slicers):
    """Each slicer's decision and its margin (V at the summer output): the summer output difference
    less the slicer's own threshold at the summer's common mode."""
    margins = {summer: values["difference"][summer] - slicer_threshold(slicers[summer], values["common"][summer])
               for summer in SUMMERS}
    return {summer: margin > 0 for summer, margin in margins.items()}, margins


def applied_threshold(code, vernier):
    """A summer's threshold code with its vernier, held within the DAC as offset_cal holds it."""
    return max(-255, min(255, code + vernier))


def run_pass(logic, front, slicers, name, levels, outer, weights, vdd, mode="whole", held=None, codes=None):
    """One pass of offset_cal with its decisions from the front end's operating points at levels
    (references, short, pads, DFE pairs): started at the pass's codes, each clock decides at the codes
    that offset_cal drives then, one operating point for each new set of codes. A whole pass searches
    the trims and then the verniers. A pass of the verniers searches them alone (fine_only) with the
    summers on the trims of held {summer: (sign, magnitude)}, as the byte applies a stored pass's
    trims. codes, where given, replace the pass's own threshold codes. Each summer's outcome, and the
    clocks taken."""
    if mode not in ("whole", "verniers"):
        raise OffsetError(f"no pass of kind {mode}")
    fine_only = mode == "verniers"
    codes = codes or {summer: pass_code(name, summer, outer) for summer in SUMMERS}
    state = logic.clock(False, True, fine_only, {summer: False for summer in SUMMERS}, codes)
    if not state["busy"]:
        raise OffsetError(f"offset_cal does not start the {name} pass")
    for summer, outputs in state["summers"].items():
        if outputs["threshold"] != codes[summer] or outputs["vernier"] != 0 or (not fine_only and outputs["trim"][1] != 0):
            raise OffsetError(f"offset_cal starts {summer} of the {name} pass at code {outputs['threshold']}, "
                              f"vernier {outputs['vernier']} and trim {outputs['trim']}")
    cache, first, clocks = {}, None, 0
    while not state["done"] or state["busy"]:
        clocks += 1
        if clocks > LOOP_CLOCKS:
            raise OffsetError(f"the {name} pass did not end within {LOOP_CLOCKS} clocks")
        applied = {summer: (outputs["threshold"], held[summer] if fine_only else outputs["trim"])
                   for summer, outputs in state["summers"].items()}
        key = tuple(applied[summer] for summer in SUMMERS)
        if key not in cache:
            point = dict(levels)
            for summer, (threshold, trim) in applied.items():
                point.update(summer_levels(summer, threshold, trim, weights[summer], vdd))
            cache[key] = decide(front.operating_point(point), slicers)
        decisions, margins = cache[key]
        if first is None:
            first = margins
        state = logic.clock(False, False, fine_only, decisions, codes)
    outcome = {summer: {"trim": held[summer] if fine_only else outputs["trim"], "vernier": outputs["vernier"],
                        "failed": outputs["failed"], "margin": first[summer]}
               for summer, outputs in state["summers"].items()}
    return outcome, clocks


def residuals(record, slicers, centres, targets):
    """Each summer's residual from a window's pad sweep: where its output difference less its
    slicer's threshold crosses zero, found on a cubic through the nearest samples, against its target
    (V at the pad), and the gain from pad to summer output there. The pads sit on centres {threshold:
    V} plus the sweep; each target is {threshold: (reference node, the reference's step)}, the
    reference as the sweep read it."""
    pad = record["v-sweep"]
    found = {}
    for summer in SUMMERS:
        threshold = THRESHOLD_OF[summer]
        margin = record[f"difference_{summer}"] - np.array([slicer_threshold(slicers[summer], common)
                                                            for common in record[f"common_{summer}"]])
        try:
            crossing, gain = zero_crossing(pad, margin)
        except OffsetError as error:
            raise OffsetError(f"{summer}: {error}")
        node, step = targets[threshold]
        target = float(np.interp(0.0, pad, record[f"v({node})"])) + step
        offset = centres[threshold] + crossing - target
        found[summer] = {"pad_mv": 1e3 * offset, "mv": 1e3 * gain * offset, "gain": gain}
    return found


def zero_crossing(x, y):
    """Where y rises through zero, from a cubic through the four samples around the one crossing, and
    the slope there."""
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or x.size < 4 or not np.all(np.diff(x) > 0):
        raise OffsetError("a crossing needs four or more samples in increasing order")
    rising = np.nonzero((y[:-1] < 0) & (y[1:] >= 0))[0]
    falling = np.nonzero((y[:-1] >= 0) & (y[1:] < 0))[0]
    if len(rising) != 1 or len(falling):
        raise OffsetError(f"the output crosses zero {len(rising)} times rising and {len(falling)} times falling")
    index = int(rising[0])
    first = min(max(index - 1, 0), x.size - 4)
    window = slice(first, first + 4)
    polynomial = np.polynomial.Polynomial.fit(x[window], y[window], 3)
    roots = [root.real for root in polynomial.roots() if abs(root.imag) < 1e-12 and x[index] <= root.real <= x[index + 1]]
    if len(roots) != 1:
        fraction = -y[index] / (y[index + 1] - y[index])
        crossing = x[index] + fraction * (x[index + 1] - x[index])
    else:
        crossing = roots[0]
    return float(crossing), float(polynomial.deriv()(crossing))


def dfe_shift(weight, eighths):
    """The threshold code that a weights-on search starts from, as the byte sets it: half the DFE step
    of the weight, at eighths of a threshold code a weight code, rounded and held within the DAC."""
    return min(255, (weight * eighths + 8) >> 4)


def mean_vernier(first, second):
    """The mean of two verniers, rounded down as the byte halves a signed sum."""
    return (first + second) >> 1


def trim_margins(trim, shifts):
    """Untrimmed offset that each pass can still take out, the worse side, for each summer and pass
    (V at the summer output): the full-scale trims less the output that the pass's own calibration
    leaves beyond the zero pass's."""
    margins = {}
    for summer, (up, down) in trim.items():
        for name in PASSES:
            shift = shifts[(summer, name)]
            margins[(summer, name)] = min(max(up, down) + shift, -min(up, down) - shift)
    return margins


# runs

class Bench:
    def __init__(self, header, netlist, folder, rtl=RTL, hand=False, dfe_vernier=None, byte=BYTE_RTL):
        self.header, self.netlist = Path(header), Path(netlist)
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.hand = hand
        try:
            text = self.header.read_text()
            self.vdd = float(spice.parameters(text)["vdd"])
        except (OSError, KeyError, ValueError):
            raise OffsetError(f"header {header} gives no vdd")
        self.steps = STEPS_TRIED[process_of(text)]
        try:
            self.cells = subcircuits(self.netlist.read_text())
        except OSError as error:
            raise OffsetError(f"netlist {netlist}: {error}")
        absent = [cell for cell in CELLS if cell not in self.cells]
        if absent:
            raise OffsetError(f"the netlist lacks {', '.join(absent)}")
        self.codes = reference_codes()
        self.rtl = Path(rtl)
        self.outer = outer_codes(byte)
        self.calibration = calibration_codes(byte)
        self.centres = pass_centres(byte)
        self.settings = logic_parameters(byte, self.rtl)
        # the byte's weights-on step runs where the byte has one, or where it is asked for
        if dfe_vernier is None:
            dfe_vernier = "DFE_SHIFT_EIGHTHS" in Path(byte).read_text()
        self.dfe_vernier = dfe_vernier
        self.shift_eighths = byte_parameter("DFE_SHIFT_EIGHTHS", byte) if dfe_vernier else None
        self.weights = trained_weights()
        self.program = compile_logic(self.folder / "logic", self.rtl, self.settings)

    def environment(self, folder):
        return spice.init_folder(Path(folder)) if self.hand else None

    def run(self, deck, folder, name, minutes=30):
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        return spice.run(deck, folder, name, minutes=minutes, env=self.environment(folder))

    def front_end(self, folder, shifts):
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        env = dict(os.environ, OPENBLAS_NUM_THREADS="1", **(self.environment(folder) or {}))
        return FrontEnd(front_end_deck(self.header, self.netlist, self.cells, self.pads["zero"]), folder, env, shifts)

    def pass_levels(self, name, level=1):
        """References, short and DFE pairs under a pass."""
        levels = reference_levels(pass_references(name, self.calibration, self.centres), self.vdd)
        return dict(levels, vcal_level=self.vdd, **dfe_levels(level, self.vdd))

    def window_levels(self, name, level, trims, verniers, weights):
        """Every source in a window: the references on its operating codes, the short open, the pads on
        their centres, each summer at the window's code with its vernier, trim and weight."""
        levels = reference_levels(operating_references(self.codes[name], self.calibration), self.vdd)
        levels.update(vcal_level=0.0, **dfe_levels(level, self.vdd))
        levels.update({f"vpad_{threshold}": centre for threshold, centre in self.pads[name].items()})
        for summer in SUMMERS:
            threshold = applied_threshold(pass_code(name, summer, self.outer), verniers[summer])
            levels.update(summer_levels(summer, threshold, trims[summer], weights[summer], self.vdd))
        return levels

    def nominal(self):
        """References and their steps, and from the receiver without mismatch under each pass's short
        the trim range, the outputs that the outer passes leave, and the summers' common modes."""
        folder = self.folder / "nominal"
        self.references, self.differences = {}, {}
        for name in PASSES:
            self.references[name], self.differences[name] = references_of(self.run(reference_deck(
                self.header, self.netlist, self.cells, operating_references(self.codes[name], self.calibration),
                target_steps(self.calibration[1]), self.vdd), folder, f"references_{name}"))
        # each pad centred on its target: its reference, and at an outer code the steps that code stands for
        self.targets = {name: {threshold: (reference, {"zero": 0.0, "plus": self.differences[name][reference][0],
                                                       "minus": -self.differences[name][reference][1]}[name])
                               for threshold, (reference, _, _) in THRESHOLDS.items()} for name in PASSES}
        self.pads = {name: {threshold: self.references[name][reference] + step
                            for threshold, (reference, step) in self.targets[name].items()} for name in PASSES}
        front = self.front_end(folder / "front_end", {})
        points = {}
        try:
            for name in PASSES:
                for tag, trim in (("none", (0, 0)), ("up", (0, TRIM_CODES)), ("down", (1, TRIM_CODES))):
                    levels = self.pass_levels(name)
                    for summer in SUMMERS:
                        levels.update(summer_levels(summer, pass_code(name, summer, self.outer), trim, 0, self.vdd))
                    points[(name, tag)] = front.operating_point(levels)
        finally:
            front.close()
        difference = {key: point["difference"] for key, point in points.items()}
        self.shifts = {(summer, name): difference[(name, "none")][summer] - difference[("zero", "none")][summer]
                       for summer in SUMMERS for name in PASSES}
        self.trim = {summer: (difference[("zero", "up")][summer] - difference[("zero", "none")][summer],
                              difference[("zero", "down")][summer] - difference[("zero", "none")][summer])
                     for summer in SUMMERS}
        commons = [common for point in points.values() for common in point["common"].values()]
        self.commons = (min(commons) - COMMON_MODE_MARGIN, max(commons) + COMMON_MODE_MARGIN)

    def slicers(self, folder, shifts):
        """The StrongARMs' own thresholds at the two common modes, from one transient at the corner's
        largest step, run again at the next one if it stops with 'timestep too small' and once more
        with ngspice's own operating point sequence if it fails otherwise."""
        tried = 0
        for step in self.steps:
            for stepped_sources in (True, False):
                label = "slicers" if tried == 0 else f"slicers_{tried}"
                tried += 1
                try:
                    text = self.run(slicer_deck(self.header, self.netlist, self.cells, self.commons, shifts, self.vdd,
                                                step, stepped_sources), folder, label)
                except spice.SimulationError as error:
                    if "timestep too small" in str(error).lower():
                        if step == self.steps[-1]:
                            raise
                        break
                    if not stepped_sources:
                        raise
                    continue
                try:
                    record = read_wrdata(Path(folder) / "slicers.txt", slicer_vectors())
                except (OSError, WaveformError) as error:
                    raise OffsetError(f"slicer record of {folder}: {error}")
                found, marginal = read_slicers(record, spice.values(text), self.commons, self.vdd)
                return found, marginal, step
        raise OffsetError("no time step to try")

    def seed(self, seed):
        """Offsets of one mismatch sample; seed 0 runs the receiver without mismatch."""
        folder = self.folder / (f"seed_{seed}" if seed else "no_mismatch")
        folder.mkdir(parents=True, exist_ok=True)
        own, others = slicer_shifts(mismatch(seed, self.cells) if seed else {})
        slicers, marginal, step = self.slicers(folder, own)
        zero = {summer: 0 for summer in SUMMERS}
        front = self.front_end(folder, others)
        logic = Logic(self.program, folder)
        try:
            logic.clock(True, False, False, {summer: False for summer in SUMMERS}, zero)
            passes, dfe, clocks, points = {}, {}, 0, 0
            for name in PASSES:
                passes[name], taken = run_pass(logic, front, slicers, name, self.pass_levels(name), self.outer, zero,
                                               self.vdd)
                clocks += taken
            trims = {name: {summer: passes[name][summer]["trim"] for summer in SUMMERS} for name in PASSES}
            verniers = {name: {summer: passes[name][summer]["vernier"] for summer in SUMMERS} for name in PASSES}
            if self.dfe_vernier:
                # the byte's weights-on step: under the zero pass's short with the zero-code trims, each
                # vernier searched with the other phase on level 1 and on level 2, from half the trained
                # weight's DFE step against that level's term; the mean less the zero-code vernier is a
                # change that every code takes
                for level in DFE_LEVELS:
                    codes = {summer: dfe_shift(self.weights[summer], self.shift_eighths) * (1 if level == 1 else -1)
                             for summer in SUMMERS}
                    dfe[level], taken = run_pass(logic, front, slicers, "zero", self.pass_levels("zero", level),
                                                 self.outer, self.weights, self.vdd, "verniers", trims["zero"], codes)
                    clocks += taken
                change = {summer: mean_vernier(dfe[1][summer]["vernier"], dfe[2][summer]["vernier"])
                          - verniers["zero"][summer] for summer in SUMMERS}
                verniers = {name: {summer: verniers[name][summer] + change[summer] for summer in SUMMERS}
                            for name in PASSES}
            windows = {}
            for name in PASSES:
                for level in STATES:
                    levels = self.window_levels(name, level, trims[name], verniers[name], self.weights)
                    record = front.sweep(levels, f"window_{name}_{level}")
                    windows[(name, level)] = residuals(record, slicers, self.pads[name], self.targets[name])
            points = front.points
        finally:
            front.close()
            logic.close()
        results = {}
        for summer in SUMMERS:
            row = {"search_failed": any(outcome[summer]["failed"] for outcome in list(passes.values()) + list(dfe.values())),
                   "untrimmed_mv": -1e3 * passes["zero"][summer]["margin"],
                   "slicer_mv": 1e3 * slicers[summer][0][1], "slicer_high_mv": 1e3 * slicers[summer][1][1],
                   "marginal": marginal, "step_ps": 1e12 * step, "clocks": clocks, "points": points}
            for level in dfe:
                row[f"vernier_level_{level}"] = dfe[level][summer]["vernier"]
            for name in PASSES:
                row[f"trim_{name}"] = trim_value(trims[name][summer])
                row[f"vernier_{name}"] = verniers[name][summer]
                for state in STATES:
                    for key, value in windows[(name, state)][summer].items():
                        row[f"{name}_{state}_{key}"] = value
                for key in ("mv", "pad_mv", "gain"):
                    row[f"{name}_{key}"] = (row[f"{name}_1_{key}"] + row[f"{name}_2_{key}"]) / 2
            results[summer] = row
        return results


def slicer_vectors():
    return ["v(clk_even)", "v(clk_odd)"] + [f"v({summer}_{side})" for summer in SUMMERS for side in ("p", "n", "q")]


COLUMNS = [("trim_zero", "trim 0", "{:+d}"), ("trim_plus", "trim +", "{:+d}"), ("trim_minus", "trim -", "{:+d}"),
           ("vernier_zero", "vern 0", "{:+d}"), ("vernier_plus", "vern +", "{:+d}"),
           ("vernier_minus", "vern -", "{:+d}"), ("untrimmed_mv", "untrimmed", "{:+.2f}"),
           ("slicer_mv", "strongarm", "{:+.2f}"),
           ("zero_1_mv", "zero L1", "{:+.2f}"), ("zero_2_mv", "zero L2", "{:+.2f}"), ("zero_mv", "zero code", "{:+.2f}"),
           ("plus_mv", "+outer", "{:+.2f}"), ("minus_mv", "-outer", "{:+.2f}"), ("zero_pad_mv", "zero pad", "{:+.3f}"),
           ("plus_pad_mv", "+outer pad", "{:+.3f}"), ("minus_pad_mv", "-outer pad", "{:+.3f}"), ("zero_gain", "gain", "{:.2f}")]


DFE_COLUMNS = [(f"vernier_level_{level}", f"vern L{level}") for level in DFE_LEVELS]


def table(results):
    """Each seed's offsets, one line a slicer, never 'name = value'."""
    lines = ["offsets in mV with the sign of a threshold shift, at the summer output unless marked pad, from the",
             "slicer's own reference at the zero code and from that reference moved by the calibration",
             "difference (twice it for the error slicers) at the outer codes (+-64 data, +-128 error), all at",
             "the final codes with the trained DFE weights on, L1 and L2 with the other phase's previous symbol",
             "at level 1 or 2 and the figures their mean; 'strongarm' the slicer's",
             "own threshold at the lower common mode; verniers those applied, with the change of the",
             "weights-on step where it ran ('vern L1', 'vern L2' its searches)",
             "seed  slicer " + " ".join(f"{title:>10s}" for _, title, _ in COLUMNS)
             + "".join(f" {title:>10s}" for key, title in DFE_COLUMNS
                       if any(key in row for rows in results.values() for row in rows.values()))]
    for seed, rows in results.items():
        for summer, row in rows.items():
            cells = [form.format(int(row[key]) if form == "{:+d}" else float(row[key])) for key, _, form in COLUMNS]
            # the verniers of each level where they were searched again with the weights on
            cells += [f"{row[key]:+d}" for key, _ in DFE_COLUMNS if key in row]
            lines.append(f"{seed:>4}  {summer:6s} " + " ".join(f"{cell:>10s}" for cell in cells))
    return lines


def summary(results, trim, shifts):
    """The bench's figures from the offsets of every seed and the nominal trim range."""
    rows = [row for rows in results.values() for row in rows.values()]
    if not rows:
        raise OffsetError("no seed gave offsets")
    figures = {}

    def worst(key, zero=True, outer=True, used=True, kinds=("data", "error")):
        """The worst |key| over the windows where each summer operates (or, used False, where it
        does not), at the zero code, the outer codes or both."""
        found = [abs(row[key.format(name)]) for rows_of_seed in results.values() for summer, row in rows_of_seed.items()
                 for name in PASSES if (name in OPERATING[summer]) == used and kind_of(summer) in kinds
                 and ((name == "zero" and zero) or (name != "zero" and outer))]
        return max(found) if found else float("nan")

    figures["offset_mv"] = worst("{}_mv")
    figures["offset_zero_mv"] = worst("{}_mv", outer=False)
    figures["offset_outer_mv"] = worst("{}_mv", zero=False)
    figures["offset_pad_mv"] = worst("{}_pad_mv")
    figures["offset_zero_pad_mv"] = worst("{}_pad_mv", outer=False)
    figures["offset_outer_pad_mv"] = worst("{}_pad_mv", zero=False)
    figures["offset_data_outer_mv"] = worst("{}_mv", zero=False, kinds=("data",))
    figures["offset_error_outer_mv"] = worst("{}_mv", zero=False, kinds=("error",))
    figures["offset_unused_mv"] = worst("{}_mv", used=False)
    figures["offset_level_1_mv"] = worst("{}_1_mv")
    figures["offset_level_2_mv"] = worst("{}_2_mv")
    gains = [row[f"{name}_gain"] for rows_of_seed in results.values() for summer, row in rows_of_seed.items()
             for name in OPERATING[summer]]
    figures["gain_min"], figures["gain_max"] = min(gains), max(gains)
    untrimmed = np.array([row["untrimmed_mv"] for row in rows])
    figures["untrimmed_sigma_mv"] = float(np.std(untrimmed, ddof=1)) if untrimmed.size > 1 else float("nan")
    figures["untrimmed_mean_mv"] = float(np.mean(untrimmed))
    strongarm = np.array([row["slicer_mv"] for row in rows])
    figures["strongarm_sigma_mv"] = float(np.std(strongarm, ddof=1)) if strongarm.size > 1 else float("nan")
    figures["strongarm_common_mode_shift_mv"] = max(abs(row["slicer_high_mv"] - row["slicer_mv"]) for row in rows)
    margins = trim_margins(trim, shifts)
    figures["trim_range_zero_mv"] = 1e3 * min(margin for (_, name), margin in margins.items() if name == "zero")
    figures["trim_range_outer_mv"] = 1e3 * min(margin for (_, name), margin in margins.items() if name != "zero")
    figures["trim_range_zero_sigma"] = figures["trim_range_zero_mv"] / figures["untrimmed_sigma_mv"]
    figures["trim_range_outer_sigma"] = figures["trim_range_outer_mv"] / figures["untrimmed_sigma_mv"]
    figures["trim_range_sigma"] = min(figures["trim_range_zero_sigma"], figures["trim_range_outer_sigma"])
    figures["trim_step_mv"] = float(np.mean([1e3 * (abs(up) + abs(down)) / (2 * TRIM_CODES) for up, down in trim.values()]))
    figures["outer_shift_mv"] = 1e3 * max(abs(shift) for (_, name), shift in shifts.items() if name != "zero")
    figures["vernier_largest_codes"] = max(abs(value) for row in rows for key, value in row.items()
                                           if key.startswith("vernier_"))
    figures["search_failures"] = sum(int(row["search_failed"]) for row in rows)
    figures["marginal_decisions"] = sum(rows_of_seed[SUMMERS[0]]["marginal"] for rows_of_seed in results.values())
    figures["operating_points_per_seed"] = max(row["points"] for row in rows)
    figures["logic_clocks_per_seed"] = max(row["clocks"] for row in rows)
    figures["slicer_step_ps"] = max(row["step_ps"] for row in rows)
    figures["seeds"] = len(results)
    figures["sigma_one_fin_mv"] = 1e3 * SIGMA_ONE_FIN
    return figures


# figures that the sign-off rows read; each must be a finite number
REQUIRED = ("offset_mv", "seeds", "sigma_one_fin_mv", "trim_range_sigma")


def bench_run(header, netlist, folder, rtl, seeds, jobs, hand=False, reference_run=False, dfe_vernier=None,
              byte=BYTE_RTL):
    started = spice.cpu_seconds()
    bench = Bench(header, netlist, folder, rtl, hand, dfe_vernier, byte)
    bench.nominal()
    results, failures = {}, []
    runs = ([0] if reference_run else []) + list(seeds)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {seed: pool.submit(bench.seed, seed) for seed in runs}
        for seed, future in futures.items():
            try:
                results[seed] = future.result()
            except (spice.SimulationError, OffsetError, WaveformError, ValueError) as error:
                failures.append(f"seed {seed}: {error}")
    cpu = spice.cpu_seconds() - started
    mismatched = {seed: rows for seed, rows in results.items() if seed}
    figures = summary(mismatched, bench.trim, bench.shifts) if mismatched else {}
    figures["seeds"] = len(mismatched)
    figures["sigma_one_fin_mv"] = 1e3 * SIGMA_ONE_FIN
    if 0 in results:
        figures["no_mismatch_offset_mv"] = max(abs(row[f"{name}_mv"]) for summer, row in results[0].items()
                                               for name in OPERATING[summer])
    figures.update({"calibration_code": bench.calibration[0], "calibration_difference": bench.calibration[1],
                    "calibration_nudge": bench.calibration[2], "calibration_plus_code": bench.centres["plus"],
                    "calibration_minus_code": bench.centres["minus"], "votes": bench.settings["VOTES"],
                    "settle_clocks": bench.settings["SETTLE"], "weight_min": min(bench.weights.values()),
                    "weight_max": max(bench.weights.values()), "common_mode_low_mv": 1e3 * bench.commons[0],
                    "common_mode_high_mv": 1e3 * bench.commons[1], "weights_on_step": int(bench.dfe_vernier)})
    figures["failures"] = len(failures)
    figures["cpu_seconds"] = cpu
    figures["cpu_seconds_per_seed"] = cpu / max(len(runs), 1)
    return figures, table(results), failures


PLANE = ["offset_mv is each slicer's residual at the summer output (the slicer input), at the codes where",
         "the byte operates it, with the trained DFE weights on; offset_pad_mv is the same at the pad, the",
         "summer-output figure divided by the measured preamp x summer gain (gain_min to gain_max)"]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m escarp.offset")
    parser.add_argument("--corner", help="hand run at a locked corner, without the sign-off tool")
    parser.add_argument("--out", default=None)
    parser.add_argument("--rtl", default=str(RTL), help="offset_cal source")
    parser.add_argument("--seeds", type=int, default=len(SEEDS), help="how many of the fixed seeds to run")
    parser.add_argument("--jobs", type=int, default=2, help="seeds run at a time")
    parser.add_argument("--no-mismatch", action="store_true", help="also run the receiver without mismatch")
    parser.add_argument("--byte", default=str(BYTE_RTL), help="the byte's source, for its calibration settings")
    parser.add_argument("--dfe-vernier", action="store_true", default=None,
                        help="the byte's weights-on step, the verniers searched with the trained weights on at levels 1 "
                             "and 2 and the change of their mean applied, which runs by default where the byte has it")
    parser.add_argument("--no-dfe-vernier", dest="dfe_vernier", action="store_false", help="leave the weights-on step out")
    arguments = parser.parse_args(argv)
    if not 1 <= arguments.seeds <= len(SEEDS):
        raise SystemExit(f"offset: --seeds must lie between 1 and {len(SEEDS)}")
    if not 1 <= arguments.jobs <= 2:
        raise SystemExit("offset: --jobs must be 1 or 2")
    hand = bool(arguments.corner)
    if hand:
        folder = Path(arguments.out or ROOT / "build" / "offset" / arguments.corner).resolve()
        header, netlist = spice.hand_folder(folder, arguments.corner, CELLS)
    else:
        header, netlist, folder = spice.signoff_inputs("offset")
    try:
        figures, lines, failures = bench_run(header, netlist, folder, arguments.rtl, SEEDS[:arguments.seeds],
                                             arguments.jobs, hand, arguments.no_mismatch, arguments.dfe_vernier,
                                             arguments.byte)
    except (spice.SimulationError, OffsetError, WaveformError, ValueError, SystemExit) as error:
        raise SystemExit(f"offset: {error}")
    print("\n".join(lines + PLANE))
    for name, number in figures.items():
        print(f"{name} = {number:.6g}")
    if failures:
        raise SystemExit("offset: " + "; ".join(failures))
    unread = [name for name in REQUIRED if name not in figures or not np.isfinite(figures[name])]
    if unread:
        raise SystemExit(f"offset: no finite figure for {', '.join(unread)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
