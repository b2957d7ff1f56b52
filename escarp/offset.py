"""Slicer offsets after trim with mismatch: python3 -m escarp.offset, or --corner NAME for a hand run."""

import argparse
import re
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from escarp import lane, spice
from escarp.waveform import WaveformError, crossings, read_wrdata, sample

ROOT = spice.ROOT
RTL = ROOT / "rtl" / "offset_cal.sv"
BYTE_RTL = ROOT / "rtl" / "escarp_byte.sv"
LMS_RTL = ROOT / "rtl" / "lms.sv"
CELLS = ["rx_vref", "rx_bias", "rx_preamp", "rx_summer", "rx_slicer"]
SEEDS = (1, 2, 3, 4, 5, 6, 7, 8)
SIGMA_ONE_FIN = 10e-3
SUMMERS = lane.SUMMERS
CODE_OHMS = lane.CODE_OHMS
HIGH_SIGN = 0             # a slicer that reads high with zero trim gets rs low, which sinks from outp
TRIM_CODES = 15           # trim magnitude full scale

# offset_cal runs as in the byte but for its timing. The bench has no deserialiser or FIFO, so a vote
# is taken two decisions after a trim change, when a change of four trim steps has settled within
# 0.05 mV at ss (one decision after it, 0.7 mV is left). The transient has no noise, so one vote a
# step stands for the byte's three.
VOTES = 1
SETTLE = 2

# The byte's three calibration passes, at threshold code zero and at each summer kind's outer code of
# either sign: DATA_OUTER_CODE for the data summers, ERROR_OUTER_CODE for the error summers. Under
# calibration every preamp's pad-side gate sits on the calibration reference: on CAL_CODE with every
# reference for the zero pass, and on CAL_PLUS_CODE or CAL_MINUS_CODE for the outer passes, with the
# data references CAL_DIFFERENCE steps from it against the pass's sign and the error reference twice as
# far. A summer at the zero code gets the first pass's trim and one at an
# outer code the trim of the pass at its sign.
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

# The deserialisers are left out to save CPU time. Their d and clk4g pins measure 0.7 fF each at tt,
# and that load stands in for them.
DESERIALISER_PIN = 0.7e-15

# Each phase's slicers clock every PERIOD, the odd phase half a period after the even one. The logic
# clock rises LOGIC_LAG after each even clock source edge, after the odd decision has latched and
# before the next even one, so a logic clock sees the decisions of its own period. A code that the
# logic changes at its clock reaches the summers during the next period's even decision, so that
# period is never read.
PERIOD = 250e-12
FIRST_EDGE = 200e-12
EDGE = 25e-12
LOGIC_LAG = 270e-12
START_CLOCK = 1

# Each pass runs in a transient of its own from the operating point with its codes applied. The byte
# holds every pass's references for 256 words (512 ns, 14 time constants of a reference's decoupling)
# before it starts the pass, and the operating point stands for that wait, which the transient could
# not afford (about 2 CPU seconds a period). The windows that read the offsets run after them, each in
# a transient of its own from the operating point with the short open and the references on the
# operating codes of its code's pass: the error reference sits on level 1 for the zero code, on level 3
# for plus and on level 0 for minus, and it would take 36 ns a time constant to move between them.
#
# After the passes each summer is read in these windows, each with the code of a pass and the trim of
# a pass: the byte applies each pass's trim at that pass's code. A window with the
# zero-code trim at an outer code, MEASURED["plus_zero_trim"] = ("plus", "zero"), would show the
# threshold DACs' own mismatch.
MEASURED = {"zero": ("zero", "zero"), "plus": ("plus", "plus"), "minus": ("minus", "minus")}
PRODUCT = ("zero", "plus", "minus")

# Each slicer's pad threshold is found by bisection in each window, with its pad held through a whole
# period before each decision: the decisions of a phase are read READ_LAG after its clock source edge,
# once a slow decision has latched, and the pads take that phase's next candidates then. The two
# slicers of a preamp share its pad, so the even slicers are bisected first and the odd ones after
# them.
READ_LAG = 130e-12
BISECTED = ("zero", "plus", "minus")
WINDOWS = {"zero": 4e-3, "plus": 10e-3, "minus": 10e-3}       # each side of the nominal threshold
STEPS = {"zero": 7, "plus": 8, "minus": 8}
# Periods held in a window before its first reading. The last two are compared, and a summer output
# that moves by more than SETTLED and a twentieth of itself is refused: with the DFE weights at zero
# the other phase's decisions, when they disagree, bridge the summer outputs through the DFE pairs. The
# threshold DACs' half-unit bias lines take about a nanosecond to recover from a code change. The zero
# window starts from the operating point, its codes applied, and is held from the first period.
HOLD = {name: 3 for name in MEASURED}
MEASURE_START = -1
SETTLED = 0.5e-3

# The largest time step of each process corner. A transient that stops with 'timestep too small',
# after singular-matrix warnings at the devices' thermal nodes while a slicer regenerates, runs again
# with the next one. At ff seed 1 stopped at 0.25 ns with 5 ps and at 11.5 ns with 4 ps.
STEPS_TRIED = {"tt": (5e-12, 4e-12, 3e-12), "ss": (5e-12, 4e-12, 3e-12), "ff": (3e-12, 2e-12)}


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


# timing in logic clocks and periods

def edge(period, phase="even"):
    """Clock source edge of a phase in a period."""
    return FIRST_EDGE + period * PERIOD + (PERIOD / 2 if phase == "odd" else 0.0)


def logic_edge(clock):
    return edge(clock) + LOGIC_LAG


def phase_of(summer):
    return "even" if summer[0] == "e" else "odd"


STEP_CLOCKS = SETTLE + VOTES
PASS_CLOCKS = 5 * STEP_CLOCKS + 2      # start, five steps, and the clock that sees done


def vote_periods():
    """Periods whose decisions each step of a pass votes on, sign first; the pass is started at logic
    clock START_CLOCK and offset_cal sees the start a clock later."""
    first = START_CLOCK + 1 + SETTLE + 1
    return [list(range(first + step * STEP_CLOCKS, first + step * STEP_CLOCKS + VOTES)) for step in range(5)]


def pass_end():
    """Logic clock at which a pass's last step is decided."""
    return START_CLOCK + 1 + 5 * STEP_CLOCKS


PASS_END = START_CLOCK + PASS_CLOCKS   # the logic clock at which the sequencer sees a pass's done


def pass_stop_time():
    """The transient ends once the last step's decision, the trims and done are out of the logic."""
    return logic_edge(pass_end()) + 200e-12


def schedule(order=tuple(MEASURED)):
    """Periods of each measurement window of a transient that runs the windows of order: the logic
    clock that applies it, the periods held, and the even and odd bisection periods of a bisected
    window. The first window's codes apply from the operating point, as if switched a clock before the
    first period."""
    plan, switch = {}, MEASURE_START
    for name in order:
        held = list(range(switch + 2, switch + 2 + HOLD[name]))
        even = odd = []
        if name in BISECTED:
            even = list(range(held[-1] + 1, held[-1] + 1 + STEPS[name]))
            odd = list(range(even[-1] + 1, even[-1] + 1 + STEPS[name]))
        last = odd[-1] if odd else held[-1]
        plan[name] = {"switch": switch, "held": held, "even": even, "odd": odd, "last": last}
        switch = last
    return plan


def stop_time(order=tuple(MEASURED)):
    return edge(schedule(order)[list(order)[-1]]["last"], "odd") + READ_LAG + 50e-12


# netlist and mismatch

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
    reference last, so that the other blocks draw what they drew before it was built."""
    placed = [(f"x{reference}", "rx_vref") for reference, _, _ in THRESHOLDS.values()]
    placed += [(f"x{preamp}", "rx_preamp") for _, preamp, _ in THRESHOLDS.values()]
    placed += [(f"xs{name}", "rx_summer") for name in SUMMERS]
    placed += [(f"xk{name}", "rx_slicer") for name in SUMMERS]
    return placed + [(f"x{CALIBRATION}", "rx_vref")]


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

CLOCK_BUFFER = [
    ".subckt offset_clock_buffer in out vdd vss",
    "Nbufferp1 middle in vdd vdd pmos_lvt l=20n nfin=4 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07",
    "Nbuffern1 middle in vss vss nmos_lvt l=20n nfin=4 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07",
    "Nbufferp2 out middle vdd vdd pmos_lvt l=20n nfin=16 asej=1.168e-14 adej=1.168e-14 psej=8.64e-07 pdej=8.64e-07",
    "Nbuffern2 out middle vss vss nmos_lvt l=20n nfin=16 asej=1.168e-14 adej=1.168e-14 psej=8.64e-07 pdej=8.64e-07",
    "Cw_middle middle vss {0.15f*cfactor}",
    ".ends",
]


def static_codes(codes):
    """Code bits held on the rails: the level behind bit index of a reference's code."""
    return lambda reference, index: "code_high" if lane.bits(codes[reference], 8)[index] else "code_low"


def code_sources(codes, vdd):
    """A DC source behind each reference code bit, for decks that alter the codes between analyses."""
    return [f"Vcode_{reference}_{index} code_{reference}_{index} 0 dc {vdd * bit:g}"
            for reference in REFERENCE_NODES for index, bit in enumerate(lane.bits(codes[reference], 8))]


def code_alters(codes, vdd):
    return [f"alter vcode_{reference}_{index} dc = {vdd * bit:g}"
            for reference in REFERENCE_NODES for index, bit in enumerate(lane.bits(codes[reference], 8))]


def altered_codes(reference, index):
    return f"code_{reference}_{index}"


def receiver(cells, code_source, cal_source, threshold_source, trim_source):
    """References, calibration reference, preamps, summers and slicers wired as in rx_slice, each
    preamp's pad input on its own bench source. The sources name the driven level behind each
    reference code bit, the calibration port, and each summer's threshold and trim ports."""
    cards = list(CLOCK_BUFFER)
    enable, held = register("en", "code_high")
    cards += held + [instance_line("xbias", "rx_bias", cells, {"en": enable, "nbias": "nbias", "vdd": "vdd", "vss": "0"})]
    cal, held = register("cal", cal_source)
    cards += held
    for reference in REFERENCE_NODES:
        nets = {"vref": reference, "vddq": "vddq", "vss": "0"}
        for index in range(8):
            nets[f"c{index}"], held = register(f"{reference}{index}", code_source(reference, index))
            cards += held
        cards.append(instance_line(f"x{reference}", "rx_vref", cells, nets))
    for name, (reference, preamp, _) in THRESHOLDS.items():
        cards += [f"Rpad_{name} pad_source_{name} pad_{name} 48", f"Cpad_{name} pad_{name} 0 200f"]
        cards.append(instance_line(f"x{preamp}", "rx_preamp", cells, {
            "pad": f"pad_{name}", "vref": reference, "vcal": CALIBRATION, "cal": cal, "outp": f"{preamp}_p",
            "outn": f"{preamp}_n", "nbias": "nbias", "vdd": "vdd", "vss": "0"}))
        cards += [f"Cr_{preamp}_p {preamp}_p 0 {{2f*cfactor}}", f"Cr_{preamp}_n {preamp}_n 0 {{2f*cfactor}}"]

    for summer in SUMMERS:
        other = "o" if summer[0] == "e" else "e"
        preamp = THRESHOLDS[THRESHOLD_OF[summer]][1]
        nets = {"inp": f"{preamp}_p", "inn": f"{preamp}_n", "outp": f"{summer}_p", "outn": f"{summer}_n",
                "nbias": "nbias", "vdd": "vdd", "vss": "0"}
        for port in THRESHOLD_PORTS:
            nets[port], held = register(f"{summer}_{port}", threshold_source(summer, port))
            cards += held
        for port in TRIM_PORTS:
            nets[port], held = register(f"{summer}_{port}", trim_source(summer, port))
            cards += held
        for index in range(5):
            nets[f"w{index}"], held = register(f"{summer}_w{index}", "code_low")
            cards += held
        for index in range(3):
            nets[f"d{index}"], nets[f"d{index}b"] = f"{other}{index}_q", f"{other}{index}_qb"
        cards.append(instance_line(f"xs{summer}", "rx_summer", cells, nets))
        cards.append(instance_line(f"xk{summer}", "rx_slicer", cells, {
            "inp": f"{summer}_p", "inn": f"{summer}_n", "clk": f"clk_{phase_of(summer)}", "q": f"{summer}_q",
            "qb": f"{summer}_qb", "vdd": "vdd", "vss": "0"}))
        cards.append(f"Cd_{summer} {summer}_q 0 {DESERIALISER_PIN:g}")
    for summer in ("e0", "e1", "e2", "o0", "o1", "o2"):
        cards += [f"Cr_{summer}_q {summer}_q 0 {{1f*cfactor}}", f"Cr_{summer}_qb {summer}_qb 0 {{1f*cfactor}}"]

    # bench clocks through a source resistance and a small buffer, loaded as in rx_slice
    for phase in ("even", "odd"):
        cards += [f"Rclk_{phase} clock_source_{phase} clock_in_{phase} 50",
                  f"xclock_{phase} clock_in_{phase} clk_{phase} vdd 0 offset_clock_buffer",
                  f"Cr_clk_{phase} clk_{phase} 0 {{3f*cfactor}}", f"Cd_clk_{phase} clk_{phase} 0 {4 * DESERIALISER_PIN:g}"]
    return cards


def supplies():
    return ["Vvdd vdd 0 {vdd}", "Vvddq vddq 0 {vddq}", "Vcode_high code_high 0 {vdd}", "Vcode_low code_low 0 0"]


def head(title, header, netlist):
    return [title, f'.include "{header}"', f'.include "{netlist}"']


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


# nominal receiver

def sweeps(outer):
    """A common offset swept on every pad from its reference at each pass's code, around where the
    nominal threshold lies (about 0.17 mV a code at tt) for either kind's outer code; the crossing is
    taken from a cubic through the four nearest points."""
    reach = 0.4e-3 * max(outer.values()) + 1e-3
    return {"zero": (-2e-3, 2e-3, 0.5e-3), "plus": (1e-3, reach, 0.5e-3), "minus": (-reach, -1e-3, 0.5e-3)}


def code_levels(code, vdd):
    """Level of each threshold port for a signed code."""
    return {port: vdd * bit for port, bit in zip(THRESHOLD_PORTS, lane.bits(code, 8, signed=True))}


def threshold_alters(name, outer, vdd):
    """Each summer kind's threshold sources on its code of a pass or window."""
    return [f"alter vthr_{kind}_{port} dc = {level:g}" for kind, summer in (("data", "e1"), ("error", "ee"))
            for port, level in code_levels(pass_code(name, summer, outer), vdd).items()]


def nominal_deck(header, netlist, cells, codes, references, vdd, outer, calibration, centres):
    """The receiver without mismatch at DC: each summer's pad threshold and gain at each window's code
    with the references on the window's operating codes (codes and references {window: {reference:
    ...}}); then under each pass's calibration, with the references on the calibration code and the
    data and error references on the pass's codes (centres), the summer outputs at the pass's
    code, and at the zero code with the trim at full scale."""
    cards = head("* ESCARP offset bench: receiver without mismatch at DC, thresholds and trim range", header, netlist)
    cards += supplies()
    cards += code_sources(operating_references(codes["zero"], calibration), vdd)
    cards += ["Vsweep sweep 0 dc 0", "Vcal_level cal_level 0 dc 0", "Vtrim_level trim_level 0 dc 0",
              "Vtrim_sign trim_sign 0 dc 0"]
    cards += [f"Vthr_{kind}_{port} thr_{kind}_{port} 0 dc 0" for kind in ("data", "error") for port in THRESHOLD_PORTS]
    cards += [f"Vpad_{name} pad_source_{name} sweep dc {references['zero'][reference]:.9g}"
              for name, (reference, _, _) in THRESHOLDS.items()]
    cards += ["Vclk_even clock_source_even 0 0", "Vclk_odd clock_source_odd 0 0"]
    cards += receiver(cells, altered_codes, "cal_level", lambda summer, port: f"thr_{kind_of(summer)}_{port}",
                      lambda summer, port: "trim_sign" if port == "rs" else "trim_level")
    names = [f"s_{summer}" for summer in SUMMERS]
    cards += [".options noopiter", ".control", "set wr_singlescale", "set wr_vecnames"]
    for name, span in sweeps(outer).items():
        cards += code_alters(operating_references(codes[name], calibration), vdd)
        cards += [f"alter vpad_{threshold} dc = {references[name][reference]:.9g}"
                  for threshold, (reference, _, _) in THRESHOLDS.items()]
        cards += threshold_alters(name, outer, vdd)
        cards += ["dc vsweep {:g} {:g} {:g}".format(*span)]
        cards += [f"let s_{summer} = v({summer}_p) - v({summer}_n)" for summer in SUMMERS]
        cards += [f"wrdata nominal_{name}.txt v(sweep) " + " ".join(names)]
    cards += [f"alter vcal_level dc = {vdd:g}"]
    shorted = [(f"short_{name}", name, 0, 0) for name in PASSES] + [("trim_up", "zero", vdd, vdd),
                                                                     ("trim_down", "zero", vdd, 0)]
    for tag, name, level, sign in shorted:
        cards += code_alters(pass_references(name, calibration, centres), vdd)
        cards += threshold_alters(name, outer, vdd)
        cards += [f"alter vtrim_level dc = {level:g}", f"alter vtrim_sign dc = {sign:g}", "op"]
        for summer in SUMMERS:
            cards += [f"let x = 1e3 * (v({summer}_p) - v({summer}_n))", f"echo \"{tag}_{summer}_mv = $&x\""]
    cards += ["echo escarp deck done", ".endc", ".end"]
    return "\n".join(cards) + "\n"


def zero_crossing(x, y):
    """Where y rises through zero, from a cubic through the four samples around the one crossing."""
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


def nominal_figures(folder, text):
    """Pad threshold offset and gain of each summer at each pass's code; under the short, each summer's
    output change from the zero code to each code and from zero trim to either full-scale trim."""
    values = spice.values(text)
    thresholds = {}
    for name in PASSES:
        record = read_wrdata(Path(folder) / f"nominal_{name}.txt", ["v(sweep)"] + [f"s_{summer}" for summer in SUMMERS],
                             scale="v-sweep")
        for summer in SUMMERS:
            try:
                thresholds[(summer, name)] = zero_crossing(record["v(sweep)"], record[f"s_{summer}"])
            except OffsetError as error:
                raise OffsetError(f"nominal {summer} at the {name} code: {error}")
    shifts, trim = {}, {}
    for summer in SUMMERS:
        try:
            short = {name: 1e-3 * values[f"short_{name}_{summer}_mv"] for name in PASSES}
            up, down = (1e-3 * values[f"{tag}_{summer}_mv"] for tag in ("trim_up", "trim_down"))
        except KeyError as error:
            raise OffsetError(f"the nominal deck printed no {error.args[0]}")
        for name in PASSES:
            shifts[(summer, name)] = short[name] - short["zero"]
        trim[summer] = (up - short["zero"], down - short["zero"])
    return thresholds, shifts, trim


# calibration passes

GROUPS = (SUMMERS[0:3], SUMMERS[3:6], SUMMERS[6:8])    # summers whose threshold codes share a port


def wrapper(codes, nudge):
    """Bench wrapper of offset_cal for d_cosim: one pass at each summer's threshold code of the pass
    ({summer: code}), started a clock after the bench's start as the sequencer starts it, with
    offset_cal's own threshold code for each summer.
    Icarus passes at most 32 bits a port, and the ports reach SPICE in declaration order, inputs first,
    each vector MSB first."""
    count = len(SUMMERS)
    word = "{" + ", ".join(f"{{1'b{int(codes[summer] < 0)}, 8'd{abs(codes[summer])}}}" for summer in reversed(SUMMERS)) + "}"
    ports = ", ".join(f"output logic [{9 * len(group) - 1}:0] bench_threshold_{index}" for index, group in enumerate(GROUPS))
    packed = "\n".join(
        f"  assign bench_threshold_{index} = {{" + ", ".join(f"threshold[{SUMMERS.index(summer)}]" for summer in reversed(group)) + "};"
        for index, group in enumerate(GROUPS))
    return f"""`timescale 1ps/1ps
module offset_cal_bench (input logic [{count + 2}:0] bench_in, output logic [{count + 2}:0] bench_status,
                         {ports},
                         output logic [{count - 1}:0] bench_sign, output logic [{4 * count - 1}:0] bench_magnitude);
  logic clk, rst_n, start, offset_start, busy, done, failed;
  logic [{count - 1}:0] decision, flagged;
  logic [{count - 1}:0][8:0] threshold;
  logic [{count - 1}:0][3:0] magnitude;
  assign {{clk, rst_n, start, decision}} = bench_in;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      offset_start <= 1'b0;
    else
      offset_start <= start;

  offset_cal #(.SLICERS({count}), .VOTES({VOTES}), .HIGH_SIGN(1'b{HIGH_SIGN}), .SETTLE({SETTLE}), .NUDGE({nudge})) calibration (
    .clk(clk), .rst_n(rst_n), .start(offset_start), .code({word}), .decision(decision), .threshold(threshold),
    .trim_sign(bench_sign), .trim_magnitude(magnitude), .busy(busy), .done(done), .failed(failed),
    .slicer_failed(flagged));

{packed}
  assign bench_magnitude = magnitude;
  assign bench_status = {{busy, done, failed, flagged}};
endmodule
"""


def logic_inputs():
    """Analog nets ahead of the wrapper's input, in d_cosim's order."""
    return ["logic_source", "reset_source", "start_source"] + [f"{summer}_q" for summer in reversed(SUMMERS)]


def threshold_nets(summer):
    """A summer's threshold code nets, sign first and then the magnitude from its MSB."""
    return [f"thr_{summer}_ts"] + [f"thr_{summer}_t{index}" for index in range(7, -1, -1)]


def logic_outputs():
    """Analog nets behind the wrapper's outputs, in d_cosim's order."""
    reverse = list(reversed(SUMMERS))
    found = ["level_busy", "level_done", "level_failed"] + [f"level_failed_{summer}" for summer in reverse]
    for group in GROUPS:
        found += [net for summer in reversed(group) for net in threshold_nets(summer)]
    return (found + [f"trim_{summer}_s" for summer in reverse]
            + [f"trim_{summer}_{bit}" for summer in reverse for bit in (3, 2, 1, 0)])


def compile_logic(folder, rtl, codes, nudge):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if not Path(rtl).is_file():
        raise OffsetError(f"{rtl} is missing")
    (folder / "offset_cal_bench.sv").write_text(wrapper(codes, nudge))
    try:
        done = subprocess.run(["iverilog", "-g2012", "-o", "offset_cal.vvp", "offset_cal_bench.sv", str(rtl)],
                              cwd=folder, capture_output=True, text=True, timeout=120)
    except FileNotFoundError as error:
        raise OffsetError("iverilog is not installed") from error
    if done.returncode != 0 or not (folder / "offset_cal.vvp").is_file():
        raise OffsetError(f"iverilog failed on {rtl}: {(done.stdout + done.stderr).strip()[:400]}")
    return folder / "offset_cal.vvp"


def summer_vectors():
    return [f"v({summer}_{side})" for summer in SUMMERS for side in ("p", "n", "q")]


def pass_vectors():
    names = ["v(clk_even)", "v(clk_odd)", "v(c_cal)"] + summer_vectors()
    names += [f"v({net})" for net in logic_outputs()]
    return names + [f"v({reference})" for reference in REFERENCE_NODES]


def transient_options(stepped_sources=True):
    """Integration and the operating point ahead of a transient. Gear integration stopped at ff near
    4.7 ns with 4 ps and with 3 ps. Trapezoidal runs there, and at tt it gives gear's trims and pad
    thresholds and its summer outputs within 0.2 mV. With the slicers' latches undecided at DC, gmin
    stepping failed at tt seed 1 and the operating point fell back to source stepping after 17 CPU
    seconds of a pass's 70; source stepping alone took 2.5 s. A run whose operating point fails that
    way runs again with ngspice's own sequence (stepped_sources False)."""
    return [".options method=trap rshunt=1e10 reltol=1e-3 klu" + (" gminsteps=0" if stepped_sources else "")]


def pass_deck(header, netlist, cells, references, vvp, vdd, pads, shifts, step=STEPS_TRIED["tt"][0],
              stepped_sources=True):
    """One pass of one seed: offset_cal's search under the calibration short, with the references on
    the pass's codes from the operating point."""
    cards = head("* ESCARP offset bench: one calibration pass of offset_cal under the short", header, netlist)
    cards += supplies()
    cards += [f"Vpad_{name} pad_source_{name} 0 dc {pads[name]:.9g}" for name in THRESHOLDS]
    for phase in ("even", "odd"):
        cards.append(f"Vclk_{phase} clock_source_{phase} 0 PULSE(0 {{vdd}} {edge(0, phase):.6g} {EDGE:g} {EDGE:g}"
                     f" {PERIOD / 2 - EDGE:.6g} {PERIOD:.6g})")
    cards += receiver(cells, static_codes(references), "code_high", lambda summer, port: f"thr_{summer}_{port}",
                      lambda summer, port: f"trim_{summer}_{port[1]}")

    # offset_cal in Icarus, through bridges
    release = edge(0) + 100e-12
    rise, fall = logic_edge(START_CLOCK - 1) + 60e-12, logic_edge(START_CLOCK) + 60e-12
    digital_in = [f"digital_{net}" for net in logic_inputs()]
    digital_out = [f"digital_{net}" for net in logic_outputs()]
    cards += [
        f"Vlogic logic_source 0 PULSE(0 {{vdd}} {logic_edge(0):.6g} {EDGE:g} {EDGE:g} {PERIOD / 2 - EDGE:.6g} {PERIOD:.6g})",
        f"Vreset reset_source 0 PWL(0 0 {release:.6g} 0 {release + EDGE:.6g} {{vdd}})",
        f"Vstart start_source 0 PWL(0 0 {rise:.6g} 0 {rise + EDGE:.6g} {{vdd}} {fall:.6g} {{vdd}} {fall + EDGE:.6g} 0)",
        "aconvert [" + " ".join(logic_inputs()) + "] [" + " ".join(digital_in) + "] to_logic",
        f".model to_logic adc_bridge in_low={vdd / 2:.6g} in_high={vdd / 2:.6g} rise_delay=1e-12 fall_delay=1e-12",
        "alogic [" + " ".join(digital_in) + "] [" + " ".join(digital_out) + "] calibration_logic",
        f'.model calibration_logic d_cosim simulation="ivlng" sim_args=["{vvp}"] delay=1e-12',
        "aback [" + " ".join(digital_out) + "] [" + " ".join(logic_outputs()) + "] from_logic",
        f".model from_logic dac_bridge out_low=0 out_high={vdd:.6g} out_undef={vdd / 2:.6g} t_rise={EDGE:g} t_fall={EDGE:g}",
    ] + transient_options(stepped_sources)
    # XSPICE would lower trtol to 1 for the whole circuit, which triples the time points
    cards += [".control", "set xtrtol=7", "set wr_singlescale", "set wr_vecnames", "save " + " ".join(pass_vectors())]
    cards += alters(shifts)
    cards += [f"tran {step:g} {pass_stop_time():.6g}", "wrdata pass.txt " + " ".join(pass_vectors()),
              "echo escarp deck done", ".endc", ".end"]
    return "\n".join(cards) + "\n"


def summer_code(level, summer, instant):
    """A summer's signed threshold code from its nets, each read through level(net, instant)."""
    nets = threshold_nets(summer)
    return signed_code([level(net, instant) for net in reversed(nets[1:])] + [level(nets[0], instant)])


def summer_trim(level, summer, instant):
    """A summer's signed trim from its nets."""
    return signed_code([level(f"trim_{summer}_{bit}", instant) for bit in range(4)] + [level(f"trim_{summer}_s", instant)])


def decided(value, vdd):
    if abs(value - vdd / 2) < 0.3 * vdd:
        return None
    return value > vdd / 2


def measure_pass(folder, name, bench):
    """A pass's outcome for each summer: its trim, whether the search flagged it, and its summer output
    under the short with zero trim at the sign vote, after the run's own checks."""
    vdd = bench.vdd
    try:
        wave = read_wrdata(Path(folder) / "pass.txt", pass_vectors())
    except (OSError, WaveformError) as error:
        raise OffsetError(f"waveform of {folder}: {error}")
    t = wave["time"]
    edges = {phase: pin_edges(t, wave[f"v(clk_{phase})"], vdd) for phase in ("even", "odd")}
    nudge = bench.calibration[2]

    def level(net, instant):
        found = decided(float(sample(t, wave[f"v({net})"], [instant])[0]), vdd)
        if found is None:
            raise OffsetError(f"{net} is undecided at {1e9 * instant:.3f} ns in the {name} pass")
        return found

    def before(summer, period):
        instant = pin_edge(edges[phase_of(summer)], period, phase_of(summer)) - 2e-12
        return float(sample(t, wave[f"v({summer}_p)"], [instant])[0] - sample(t, wave[f"v({summer}_n)"], [instant])[0])

    votes = vote_periods()
    sign_vote = edge(votes[0][0])
    ended = logic_edge(pass_end()) + 150e-12
    if not level("c_cal", sign_vote) or not level("level_busy", sign_vote):
        raise OffsetError(f"the {name} pass is not running under the calibration short at its sign vote")
    if not level("level_done", ended) or level("level_busy", ended):
        raise OffsetError(f"the {name} pass has not finished by logic clock {pass_end()}")
    found = {}
    for summer in SUMMERS:
        phase = phase_of(summer)
        vote = edge(votes[0][0], phase)
        code = pass_code(name, summer, bench.outer)
        if summer_code(level, summer, vote) != code or summer_trim(level, summer, vote) != 0:
            raise OffsetError(f"{summer} does not vote on its sign at code {code} with zero trim in the {name} pass")
        # a slicer that read high has its code lowered while its trim is searched, one that read low raised
        high = level(f"{summer}_q", vote + READ_LAG)
        moved = max(-255, min(255, code - nudge if high else code + nudge))
        if summer_code(level, summer, edge(votes[1][0], phase)) != moved:
            raise OffsetError(f"{summer} is not at code {moved} while its trim is searched in the {name} pass")
        found[summer] = {"trim": summer_trim(level, summer, logic_edge(pass_end()) + 150e-12),
                         "failed": level(f"level_failed_{summer}", ended), "short": before(summer, votes[0][0]),
                         "high": high}
    return found


# measurement transient

def saved_vectors():
    names = [f"v(pad_{name})" for name in THRESHOLDS] + ["v(clk_even)", "v(clk_odd)", "v(c_cal)"] + summer_vectors()
    names += [f"v({net})" for summer in SUMMERS for net in threshold_nets(summer)]
    names += [f"v(trim_{summer}_{bit})" for summer in SUMMERS for bit in ("s", 3, 2, 1, 0)]
    return names + [f"v({reference})" for reference in REFERENCE_NODES]


def window_levels(codes, vdd):
    """Level of every summer's threshold and trim source for a window's {summer: (code, trim)}."""
    levels = {}
    for summer, (code, trim) in codes.items():
        levels.update({f"vthr_{summer}_{port}": level for port, level in code_levels(code, vdd).items()})
        bits = lane.bits(trim, 4, signed=True)
        levels.update({f"vtrim_{summer}_{bit}": vdd * value for bit, value in zip(("0", "1", "2", "3", "s"), bits)})
    return levels


def window_codes(name, outer, trims):
    """Each summer's threshold code and trim in a window."""
    code, trim = MEASURED[name]
    return {summer: (pass_code(code, summer, outer), trims[summer][trim]) for summer in SUMMERS}


def measure_deck(header, netlist, cells, references, vdd, pads, shifts, codes, step=STEPS_TRIED["tt"][0],
                 stepped_sources=True, order=tuple(MEASURED)):
    """One seed's offsets after calibration in the windows of order: each slicer's pad threshold by
    bisection at the window's codes, each with the trim that the byte applies there, the references on
    the window's operating codes from the operating point and the short open. codes gives each
    window's codes."""
    cards = head("* ESCARP offset bench: residual offsets of the eight slicers after calibration", header, netlist)
    cards += supplies()
    cards += [f"Vpad_{name} pad_source_{name} 0 dc {pads[order[0]][name]:.9g}" for name in THRESHOLDS]
    for phase in ("even", "odd"):
        cards.append(f"Vclk_{phase} clock_source_{phase} 0 PULSE(0 {{vdd}} {edge(0, phase):.6g} {EDGE:g} {EDGE:g}"
                     f" {PERIOD / 2 - EDGE:.6g} {PERIOD:.6g})")
    first = window_levels(codes[order[0]], vdd)
    cards += [f"V{source[1:]} {source[1:]} 0 dc {level:g}" for source, level in first.items()]
    cards += receiver(cells, static_codes(references), "code_low", lambda summer, port: f"thr_{summer}_{port}",
                      lambda summer, port: f"trim_{summer}_{port[1]}")
    cards += transient_options(stepped_sources)
    cards += control(vdd, pads, shifts, step, codes, order)
    return "\n".join(cards) + "\n"


def events(order=tuple(MEASURED)):
    """(instant, action, window, phase, period) of every stop of the transient, in time order: a
    bisection read of one phase, the pads onto the next window's nominal thresholds after the last odd
    read, or the next window's codes at the logic clock that switches to it."""
    plan, found, order = schedule(order), [], list(order)
    for index, name in enumerate(order):
        entry = plan[name]
        for phase in ("even", "odd"):
            found += [(edge(period, phase) + READ_LAG, "read", name, phase, period) for period in entry[phase]]
        if index + 1 < len(order):
            following = order[index + 1]
            found.append((edge(entry["last"], "odd") + READ_LAG, "pads", following, "odd", entry["last"]))
            found.append((logic_edge(entry["last"]), "codes", following, "even", entry["last"]))
    found.sort(key=lambda event: (event[0], event[1] != "read"))
    return found


def pads_after(name, phase, period, order=tuple(MEASURED)):
    """Whose candidates the pads take after a bisection read: the same phase's until its last step, then
    the odd slicers' first, and none after the odd slicers' last step."""
    periods = schedule(order)[name][phase]
    if period != periods[-1]:
        return phase
    return "odd" if phase == "even" else None


def control(vdd, pads, shifts, step, codes, order=tuple(MEASURED)):
    """The transient with the pad bisection run inside it: at each read the decisions of one phase move
    its slicers' bounds, and each pad takes the next candidate of its slicer in that phase; between
    windows the code sources take the next window's codes."""
    lines = [".control", "set wr_singlescale", "set wr_vecnames", "save " + " ".join(saved_vectors())]
    lines += alters(shifts)
    bisected = [name for name in order if name in BISECTED]
    for name in bisected:
        for summer in SUMMERS:
            centre = pads[name][THRESHOLD_OF[summer]]
            lines += [f"let low_{name}_{summer} = {centre - WINDOWS[name]:.9g}",
                      f"let high_{name}_{summer} = {centre + WINDOWS[name]:.9g}",
                      f"let candidate_{name}_{summer} = {centre:.9g}"]
    stops = events(order)
    # The transient starts from the operating point. Started cold with .ic on the references, the
    # preamps' gates charged each 1 pF reference by about 0.8 mV, which takes 36 ns to leave.
    lines += [f"stop when time > {stops[0][0]:.6g}", f"tran {step:g} {stop_time():.6g}"]
    for index, (_, action, name, phase, period) in enumerate(stops):
        lines.append("let last = length(time) - 1")
        if action == "read":
            for summer in [summer for summer in SUMMERS if phase_of(summer) == phase]:
                # a decision high puts the threshold below the candidate
                lines += [f"let decided = v({summer}_q)[last] gt {vdd / 2:.6g}",
                          f"let high_{name}_{summer} = decided * candidate_{name}_{summer} + (1 - decided) * high_{name}_{summer}",
                          f"let low_{name}_{summer} = decided * low_{name}_{summer} + (1 - decided) * candidate_{name}_{summer}",
                          f"let candidate_{name}_{summer} = (low_{name}_{summer} + high_{name}_{summer}) / 2"]
            following = pads_after(name, phase, period, order)
            if following:
                for threshold, (_, _, pair) in THRESHOLDS.items():
                    summer = pair[0] if following == "even" else pair[1]
                    lines.append(f"alter vpad_{threshold} dc = $&candidate_{name}_{summer}")
        elif action == "codes":
            lines += [f"alter {source} dc = {level:g}" for source, level in window_levels(codes[name], vdd).items()]
        else:
            lines += [f"alter vpad_{threshold} dc = {pads[name][threshold]:.9g}" for threshold in THRESHOLDS]
        if index == len(stops) - 1:
            lines += ["delete all", "resume"]
            break
        lines += ["delete all", f"stop when time > {stops[index + 1][0]:.6g}", "resume"]
    lines += ["wrdata offset.txt " + " ".join(saved_vectors())]
    # bounds printed in microvolts from the centre, since echo keeps six digits
    for name in bisected:
        for summer in SUMMERS:
            centre = pads[name][THRESHOLD_OF[summer]]
            for key in ("low", "high"):
                lines += [f"let x = 1e6 * ({key}_{name}_{summer} - {centre:.9g})",
                          f"echo \"bisection_{key}_{name}_{summer}_uv = $&x\""]
    lines += ["echo escarp deck done", ".endc", ".end"]
    return lines


# measurement

def pin_edges(t, clock, vdd):
    return crossings(t, clock, vdd / 2, "rise")


def pin_edge(edges, period, phase):
    """The slicer clock edge that a source edge gives, within 80 ps of it."""
    source = edge(period, phase)
    found = edges[(edges > source) & (edges < source + 80e-12)]
    if len(found) != 1:
        raise OffsetError(f"no single {phase} clock edge within 80 ps of {1e9 * source:.3f} ns")
    return float(found[0])


def bisect_record(decisions, window):
    """Candidates and final bracket of a bisection of the pad threshold from its decisions, starting
    from the middle of window (low, high). A decision high puts the threshold below its candidate."""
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
        raise OffsetError(f"the threshold lies outside {1e3 * (window[0] - window[1]) / 2:+.1f} to "
                          f"{1e3 * (window[1] - window[0]) / 2:+.1f} mV of the nominal one")
    return candidates, low, high


def line_fit(pads, differences):
    """Slope and intercept of the summer output against the pad over a bisection's samples, and the
    largest distance of a sample from the line."""
    pads, differences = np.asarray(pads, dtype=float), np.asarray(differences, dtype=float)
    if pads.size < 3 or np.ptp(pads) <= 0:
        raise OffsetError("a gain needs three or more samples at two or more pads")
    gain, intercept = (float(value) for value in np.polyfit(pads, differences, 1))
    if not gain > 0:
        raise OffsetError(f"the summer output does not rise with the pad (gain {gain:.3g})")
    return gain, intercept, float(np.max(np.abs(differences - (gain * pads + intercept))))


def signed_code(levels):
    """Signed value of sign-and-magnitude bits, magnitude LSB first, sign last."""
    magnitude = sum(int(bit) << index for index, bit in enumerate(levels[:-1]))
    return -magnitude if levels[-1] else magnitude


class Window:
    """One measurement transient's record: its waveform, printed values, clock edges and schedule."""

    def __init__(self, name, folder, text, vdd):
        try:
            self.wave = read_wrdata(Path(folder) / "offset.txt", saved_vectors())
        except (OSError, WaveformError) as error:
            raise OffsetError(f"waveform of {folder}: {error}")
        self.name, self.vdd, self.t = name, vdd, self.wave["time"]
        self.printed = spice.values(text)
        self.edges = {phase: pin_edges(self.t, self.wave[f"v(clk_{phase})"], vdd) for phase in ("even", "odd")}
        self.plan = schedule((name,))

    def value(self, net, instant):
        return float(sample(self.t, self.wave[f"v({net})"], [instant])[0])

    def level(self, net, instant):
        found = decided(self.value(net, instant), self.vdd)
        if found is None:
            raise OffsetError(f"{net} is undecided at {1e9 * instant:.3f} ns in the {self.name} window")
        return found

    def clock(self, summer, period):
        return pin_edge(self.edges[phase_of(summer)], period, phase_of(summer))

    def before(self, summer, period):
        """Summer output just ahead of its slicer's clock edge."""
        instant = self.clock(summer, period) - 2e-12
        return self.value(f"{summer}_p", instant) - self.value(f"{summer}_n", instant)

    def pad_at(self, summer, period):
        return self.value(f"pad_{THRESHOLD_OF[summer]}", self.clock(summer, period) - 2e-12)

    def decision(self, summer, period):
        """A bisection decision, read as the deck read it. One still resolving at the read came from a
        candidate within the slicer's metastable window of its threshold, so either outcome brackets
        the threshold; it is counted."""
        found = self.value(f"{summer}_q", edge(period, phase_of(summer)) + READ_LAG)
        return found > self.vdd / 2, abs(found - self.vdd / 2) < 0.3 * self.vdd


def measure(windows, bench, passes):
    """Offsets of every slicer of one seed at the slicer input (mV, with the sign of a threshold shift)
    from the measurement runs {window: (folder, printed text)} and the passes' outcomes {pass: {summer:
    ...}}, and the runs' own checks. Each window's offset is the pad threshold less its target: the
    slicer's own reference on the window's operating code, moved at an outer code by the steps that the
    code stands for (the calibration difference, twice it for the error summers), at the pad and
    through the summer's gain."""
    vdd = bench.vdd
    missing = [name for name in PASSES if name not in passes or set(passes[name]) != set(SUMMERS)]
    if missing:
        raise OffsetError(f"no outcome of the {', '.join(missing)} pass for every summer")
    absent = [name for name in MEASURED if name not in windows]
    if absent:
        raise OffsetError(f"no measurement run of the {', '.join(absent)} window")
    records = {name: Window(name, *windows[name], vdd) for name in MEASURED}
    if "zero" not in BISECTED:
        raise OffsetError("the zero window must be bisected")

    results = {}
    for summer in SUMMERS:
        phase, threshold = phase_of(summer), THRESHOLD_OF[summer]
        reference = THRESHOLDS[threshold][0]
        row = {"search_failed": any(passes[name][summer]["failed"] for name in PASSES)}
        searched = {name: passes[name][summer]["trim"] for name in PASSES}
        for name in PASSES:
            row[f"trim_{name}"] = searched[name]

        # each window with its code and trim, the short open
        readings = {}
        for name, (code, trim) in MEASURED.items():
            record, entry = records[name], records[name].plan[name]
            instant = record.clock(summer, entry["held"][0])
            if summer_code(record.level, summer, instant) != pass_code(code, summer, bench.outer) or record.level("c_cal", instant):
                raise OffsetError(f"{summer} is not at its {code} code with the short open in period {entry['held'][0]}")
            applied = summer_trim(record.level, summer, instant)
            if applied != searched[trim]:
                raise OffsetError(f"{summer} in the {name} window applies trim {applied}, not the {searched[trim]} "
                                  f"that the {trim} pass found")
            last = record.before(summer, entry["held"][-1])
            drift = abs(last - record.before(summer, entry["held"][-2]))
            if drift > SETTLED + abs(last) / 20:
                raise OffsetError(f"the output of {summer} in the {name} window still moves by {1e3 * drift:.2f} mV a period")
            row[f"{name}_drift_mv"] = 1e3 * drift
            readings[name] = record.value(reference, instant)
            row[f"{name}_reference_mv"] = 1e3 * (readings[name] - bench.references[name][reference])

        # bisected windows: the pad threshold, the summer's gain there, and its output on the threshold
        output_at_threshold = None
        for name in BISECTED:
            record = records[name]
            code = MEASURED[name][0]
            periods = record.plan[name][phase]
            pads = [record.pad_at(summer, period) for period in periods]
            read = [record.decision(summer, period) for period in periods]
            decisions = [decided for decided, _ in read]
            row[f"{name}_marginal"] = sum(int(marginal) for _, marginal in read)
            centre = bench.pads[name][threshold]
            candidates, low, high = bisect_record(decisions, (centre - WINDOWS[name], centre + WINDOWS[name]))
            # the pad follows its candidate but for the preamp's gate leakage through the 48 ohm source
            if max(abs(pad - candidate) for pad, candidate in zip(pads, candidates)) > 5e-6:
                raise OffsetError(f"the pad of {summer} did not follow its bisection in the {name} window")
            for key, bound in (("low", low), ("high", high)):
                tag = f"bisection_{key}_{name}_{summer}_uv"
                if tag not in record.printed:
                    raise OffsetError(f"the deck printed no {key} bound for {summer} in the {name} window")
                if abs(record.printed[tag] - 1e6 * (bound - centre)) > 0.01:
                    raise OffsetError(f"the {key} bound of {summer} in the {name} window in the deck differs from its decisions")
            gain, intercept, scatter = line_fit(pads, [record.before(summer, period) for period in periods])
            found = (low + high) / 2
            up, down = bench.differences[name][reference]
            target = readings[name] + {"zero": 0.0, "plus": up, "minus": -down}[code]
            row[f"{name}_gain"] = gain
            row[f"{name}_pad_mv"] = 1e3 * (found - target)
            row[f"{name}_mv"] = gain * row[f"{name}_pad_mv"]
            # from the nominal receiver's threshold at the window's code
            row[f"{name}_nominal_mv"] = 1e3 * gain * (found - bench.references[name][reference]
                                                      - bench.thresholds[(summer, code)][0])
            row[f"{name}_resolution_mv"] = 1e3 * gain * (high - low) / 2
            row[f"{name}_scatter_mv"] = 1e3 * scatter
            if name == "zero":
                output_at_threshold = gain * found + intercept

        # under each pass's short, trims zero, at its sign vote
        for name in PASSES:
            row[f"untrimmed_{name}_mv"] = 1e3 * (output_at_threshold - passes[name][summer]["short"])
        results[summer] = row
    return results


# runs

class Bench:
    def __init__(self, header, netlist, folder, rtl=RTL, hand=False):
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
        self.outer = outer_codes()
        self.calibration = calibration_codes()
        self.centres = pass_centres()

    def run(self, deck, folder, name, minutes=30):
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        return spice.run(deck, folder, name, minutes=minutes, env=spice.init_folder(folder) if self.hand else None)

    def nominal(self):
        """Thresholds, gains, calibration shifts and trim range of the receiver without mismatch."""
        folder = self.folder / "nominal"
        self.references, self.differences = {}, {}
        for name, (code, _) in MEASURED.items():
            self.references[name], self.differences[name] = references_of(self.run(reference_deck(
                self.header, self.netlist, self.cells, operating_references(self.codes[code], self.calibration),
                target_steps(self.calibration[1]), self.vdd), folder, f"references_{name}"))
        text = self.run(nominal_deck(self.header, self.netlist, self.cells, self.codes, self.references, self.vdd,
                                     self.outer, self.calibration, self.centres), folder, "nominal")
        self.thresholds, self.shifts, self.trim = nominal_figures(folder, text)
        # each pad sits on its preamp's nominal threshold in each window, the mean of its two summers'
        self.pads = {name: {threshold: self.references[name][reference]
                            + np.mean([self.thresholds[(summer, code)][0] for summer in pair])
                            for threshold, (reference, _, pair) in THRESHOLDS.items()}
                     for name, (code, _) in MEASURED.items()}

    def stepped(self, make, folder, name):
        """A transient at the corner's largest step, run again at the next one if it stops with
        'timestep too small'; one that fails otherwise runs once more with ngspice's own operating
        point sequence. make(step, stepped_sources) gives the deck; the step used and the log."""
        tried = 0
        for step in self.steps:
            for stepped_sources in (True, False):
                label = name if tried == 0 else f"{name}_{tried}"
                tried += 1
                try:
                    return step, self.run(make(step, stepped_sources), folder, label, minutes=60)
                except spice.SimulationError as error:
                    if "timestep too small" in str(error).lower():
                        if step == self.steps[-1]:
                            raise
                        break
                    if not stepped_sources:
                        raise
        raise OffsetError("no time step to try")

    def seed(self, seed):
        """Offsets of one mismatch sample; seed 0 runs the receiver without mismatch."""
        folder = self.folder / (f"seed_{seed}" if seed else "no_mismatch")
        folder.mkdir(parents=True, exist_ok=True)
        shifts = mismatch(seed, self.cells) if seed else {}
        passes, steps = {}, []
        for name in PASSES:
            where = folder / f"pass_{name}"
            vvp = compile_logic(where, self.rtl, {summer: pass_code(name, summer, self.outer) for summer in SUMMERS},
                                self.calibration[2])
            references = pass_references(name, self.calibration, self.centres)
            step, _ = self.stepped(lambda step, sources: pass_deck(self.header, self.netlist, self.cells, references, vvp,
                                                                   self.vdd, self.pads["zero"], shifts, step, sources),
                                   where, "pass")
            passes[name] = measure_pass(where, name, self)
            steps.append(step)
        trims = {summer: {name: passes[name][summer]["trim"] for name in PASSES} for summer in SUMMERS}
        codes = {name: window_codes(name, self.outer, trims) for name in MEASURED}
        # each window in a transient of its own, from the operating point of its references
        windows, measure_steps = {}, []
        for name in MEASURED:
            where = folder / f"measure_{name}"
            operating = operating_references(self.codes[MEASURED[name][0]], self.calibration)
            step, text = self.stepped(lambda step, sources: measure_deck(
                self.header, self.netlist, self.cells, operating, self.vdd, self.pads, shifts, codes, step, sources,
                (name,)), where, "measure")
            windows[name] = (where, text)
            measure_steps.append(step)
        results = measure(windows, self, passes)
        for row in results.values():
            row["step_ps"] = 1e12 * min(measure_steps)
            row["pass_step_ps"] = 1e12 * min(steps)
        return results


COLUMNS = [("trim_zero", "trim 0", "{:+d}"), ("trim_plus", "trim +", "{:+d}"), ("trim_minus", "trim -", "{:+d}"),
           ("untrimmed_zero_mv", "untrimmed", "{:+.2f}"), ("zero_mv", "zero code", "{:+.2f}"),
           ("plus_mv", "+outer", "{:+.2f}"), ("minus_mv", "-outer", "{:+.2f}"),
           ("zero_pad_mv", "zero pad", "{:+.3f}"), ("plus_pad_mv", "+outer pad", "{:+.3f}"),
           ("minus_pad_mv", "-outer pad", "{:+.3f}"), ("zero_reference_mv", "ref error", "{:+.3f}"),
           ("zero_gain", "gain", "{:.2f}"), ("step_ps", "step ps", "{:.0f}")]


def table(results):
    """Each seed's offsets at the slicer input in mV, one line a slicer, never 'name = value'."""
    lines = ["offsets in mV with the sign of a threshold shift, from the slicer's own reference at the zero code",
             "and from that reference moved by the calibration difference (twice it for the error slicers) at",
             "the outer codes (+-64 data, +-128 error), at the slicer input and at the pad, every slicer in",
             "every window; the figures take each slicer where the byte operates it. 'ref error' that",
             "reference's error at the pad in the zero window",
             "seed  slicer " + " ".join(f"{title:>10s}" for _, title, _ in COLUMNS)]
    for seed, rows in results.items():
        for summer, row in rows.items():
            cells = [form.format(int(row[key]) if key.startswith("trim") else float(row[key])) for key, _, form in COLUMNS]
            lines.append(f"{seed:>4}  {summer:6s} " + " ".join(f"{cell:>10s}" for cell in cells))
    return lines


def trim_margins(trim, shifts):
    """Untrimmed offset that each pass can still take out, the worse side, for each summer and pass
    (V at the slicer input): the full-scale trims less the output that the pass's own calibration
    leaves beyond the zero pass's."""
    margins = {}
    for summer, (up, down) in trim.items():
        for name in PASSES:
            shift = shifts[(summer, name)]
            margins[(summer, name)] = min(max(up, down) + shift, -min(up, down) - shift)
    return margins


def summary(results, trim, shifts):
    """The bench's figures from the offsets of every seed and the nominal trim range."""
    rows = [row for rows in results.values() for row in rows.values()]
    if not rows:
        raise OffsetError("no seed gave offsets")
    figures = {}

    def worst(key, zero, outer, used=True):
        """The worst |key| over the windows where each summer operates (or, used False, where it
        does not), at the zero code, the outer codes or both."""
        found = [abs(row[key.format(name)]) for rows_of_seed in results.values() for summer, row in rows_of_seed.items()
                 for name in PRODUCT if (name in OPERATING[summer]) == used
                 and ((name == "zero" and zero) or (name != "zero" and outer))]
        return max(found) if found else float("nan")

    figures["offset_mv"] = worst("{}_mv", True, True)
    figures["offset_zero_mv"] = worst("{}_mv", True, False)
    figures["offset_outer_mv"] = worst("{}_mv", False, True)
    figures["offset_pad_mv"] = worst("{}_pad_mv", True, True)
    figures["offset_zero_pad_mv"] = worst("{}_pad_mv", True, False)
    figures["offset_outer_pad_mv"] = worst("{}_pad_mv", False, True)
    figures["offset_data_outer_mv"] = max(abs(row[f"{name}_mv"]) for rows_of_seed in results.values()
                                          for summer, row in rows_of_seed.items() if kind_of(summer) == "data"
                                          for name in OPERATING[summer] if name != "zero")
    figures["offset_error_outer_mv"] = max(abs(row[f"{name}_mv"]) for rows_of_seed in results.values()
                                           for summer, row in rows_of_seed.items() if kind_of(summer) == "error"
                                           for name in OPERATING[summer] if name != "zero")
    figures["offset_unused_mv"] = worst("{}_mv", True, True, used=False)
    figures["offset_nominal_mv"] = worst("{}_nominal_mv", True, True)
    extra = [name for name in MEASURED if name not in PRODUCT]
    if extra:
        figures["offset_outer_zero_trim_mv"] = max(abs(row[f"{name}_mv"]) for row in rows for name in extra)
    figures["reference_error_mv"] = max(abs(row[f"{name}_reference_mv"]) for row in rows for name in MEASURED)
    untrimmed = np.array([row["untrimmed_zero_mv"] for row in rows])
    figures["untrimmed_sigma_mv"] = float(np.std(untrimmed, ddof=1)) if untrimmed.size > 1 else float("nan")
    figures["untrimmed_mean_mv"] = float(np.mean(untrimmed))
    margins = trim_margins(trim, shifts)
    figures["trim_range_zero_mv"] = 1e3 * min(margin for (_, name), margin in margins.items() if name == "zero")
    figures["trim_range_outer_mv"] = 1e3 * min(margin for (_, name), margin in margins.items() if name != "zero")
    figures["trim_range_zero_sigma"] = figures["trim_range_zero_mv"] / figures["untrimmed_sigma_mv"]
    figures["trim_range_outer_sigma"] = figures["trim_range_outer_mv"] / figures["untrimmed_sigma_mv"]
    figures["trim_range_sigma"] = min(figures["trim_range_zero_sigma"], figures["trim_range_outer_sigma"])
    steps = {summer: 1e3 * (abs(up) + abs(down)) / (2 * TRIM_CODES) for summer, (up, down) in trim.items()}
    figures["trim_step_mv"] = float(np.mean(list(steps.values())))
    figures["outer_shift_mv"] = 1e3 * max(abs(shift) for (_, name), shift in shifts.items() if name != "zero")
    figures["residual_zero_steps"] = max(abs(row["zero_mv"]) / steps[summer]
                                         for rows in results.values() for summer, row in rows.items())
    figures["seeds"] = len(results)
    figures["sigma_one_fin_mv"] = 1e3 * SIGMA_ONE_FIN
    figures["search_failures"] = sum(int(row["search_failed"]) for row in rows)
    figures["marginal_decisions"] = sum(row.get(f"{name}_marginal", 0) for row in rows for name in BISECTED)
    figures["hold_drift_mv"] = max(row[f"{name}_drift_mv"] for row in rows for name in MEASURED)
    figures["resolution_mv"] = max(row[f"{name}_resolution_mv"] for row in rows for name in BISECTED)
    figures["scatter_mv"] = max(row[f"{name}_scatter_mv"] for row in rows for name in BISECTED)
    return figures


def nominal_summary(bench):
    """The nominal receiver's pad threshold at each outer code where the summer operates against its
    target, the steps that the code stands for (mV at the summer output, the worst summer, and the
    worst of every summer at both signs), the pad thresholds of each kind at its outer codes, and the
    calibration difference at the pad."""
    errors, used, pad = [], [], {"data": [], "error": []}
    for summer in SUMMERS:
        reference = THRESHOLDS[THRESHOLD_OF[summer]][0]
        for name in ("plus", "minus"):
            up, down = bench.differences[name][reference]
            offset, gain = bench.thresholds[(summer, name)]
            error = abs(1e3 * gain * (offset - (up if name == "plus" else -down)))
            errors.append(error)
            if name in OPERATING[summer]:
                used.append(error)
            pad[kind_of(summer)].append(1e3 * abs(offset))
    mid = bench.differences["zero"][THRESHOLDS["mid"][0]]
    return {"outer_code_error_mv": max(used), "outer_code_error_all_mv": max(errors),
            "nominal_data_outer_pad_min_mv": min(pad["data"]), "nominal_data_outer_pad_max_mv": max(pad["data"]),
            "nominal_error_outer_pad_min_mv": min(pad["error"]), "nominal_error_outer_pad_max_mv": max(pad["error"]),
            "calibration_difference_pad_mv": 1e3 * (mid[0] + mid[1]) / 2,
            "calibration_code": bench.calibration[0], "calibration_difference": bench.calibration[1],
            "calibration_nudge": bench.calibration[2], "calibration_plus_code": bench.centres["plus"],
            "calibration_minus_code": bench.centres["minus"]}


# figures that the sign-off rows read; each must be a finite number
REQUIRED = ("offset_mv", "seeds", "sigma_one_fin_mv", "trim_range_sigma")


def bench_run(header, netlist, folder, rtl, seeds, jobs, hand=False, reference_run=False):
    started = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    bench = Bench(header, netlist, folder, rtl, hand)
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
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - started
    mismatched = {seed: rows for seed, rows in results.items() if seed}
    figures = summary(mismatched, bench.trim, bench.shifts) if mismatched else {}
    figures["seeds"] = len(mismatched)
    figures["sigma_one_fin_mv"] = 1e3 * SIGMA_ONE_FIN
    figures.update(nominal_summary(bench))
    if 0 in results:
        rows = results[0].values()
        figures["no_mismatch_offset_mv"] = max(abs(row[f"{name}_mv"]) for summer, row in results[0].items()
                                               for name in OPERATING[summer])
    figures["failures"] = len(failures)
    figures["cpu_seconds"] = cpu
    figures["cpu_seconds_per_seed"] = cpu / max(len(runs), 1)
    return figures, table(results), failures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m escarp.offset")
    parser.add_argument("--corner", help="hand run at a locked corner, without the sign-off tool")
    parser.add_argument("--out", default=None)
    parser.add_argument("--rtl", default=str(RTL), help="offset_cal source")
    parser.add_argument("--seeds", type=int, default=len(SEEDS), help="how many of the fixed seeds to run")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at a time")
    parser.add_argument("--no-mismatch", action="store_true", help="also run the receiver without mismatch")
    arguments = parser.parse_args(argv)
    if not 1 <= arguments.seeds <= len(SEEDS):
        raise SystemExit(f"offset: --seeds must lie between 1 and {len(SEEDS)}")
    hand = bool(arguments.corner)
    if hand:
        folder = Path(arguments.out or ROOT / "build" / "offset" / arguments.corner).resolve()
        header, netlist = spice.hand_folder(folder, arguments.corner, CELLS)
    else:
        header, netlist, folder = spice.signoff_inputs("offset")
    try:
        figures, lines, failures = bench_run(header, netlist, folder, arguments.rtl, SEEDS[:arguments.seeds],
                                             arguments.jobs, hand, arguments.no_mismatch)
    except (spice.SimulationError, OffsetError, WaveformError, ValueError, SystemExit) as error:
        raise SystemExit(f"offset: {error}")
    print("\n".join(lines))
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
