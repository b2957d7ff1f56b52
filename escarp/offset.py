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

# The byte's three calibration passes in its order, at threshold codes zero, +OUTER_CODE and
# -OUTER_CODE. A summer at the zero code gets the first pass's trim and one at an outer code the trim
# of the pass at its sign.
PASSES = ("zero", "plus", "minus")

# threshold: its reference code and node, its preamp, and its two summers
THRESHOLDS = {
    "low": ("vref_low", "pre_low", ("e0", "o0")),
    "mid": ("vref", "pre", ("e1", "o1")),
    "high": ("vref_high", "pre_high", ("e2", "o2")),
    "err": ("vref_err", "pre_err", ("ee", "oe")),
}
THRESHOLD_OF = {summer: name for name, (_, _, pair) in THRESHOLDS.items() for summer in pair}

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

# After the passes the short opens and each summer is read in these windows, in this order, each
# with the code of a pass and the trim of a pass: the byte applies each pass's trim at that pass's
# code. A window with the zero-code trim at an outer code, MEASURED["plus_zero_trim"] = ("plus",
# "zero"), would show the threshold DACs' own mismatch.
MEASURED = {"zero": ("zero", "zero"), "plus": ("plus", "plus"), "minus": ("minus", "minus")}
PRODUCT = ("zero", "plus", "minus")

# Each slicer's pad threshold is found by bisection in each window, with its pad held through a whole
# period before each decision: the decisions of a phase are read READ_LAG after its clock source edge,
# once a slow decision has latched, and the pads take that phase's next candidates then. The two
# slicers of a preamp share its pad, so the even slicers are bisected first and the odd ones after
# them. A window left out of BISECTED is read with every pad on its nominal threshold, from the
# change of each summer's output since the zero code, the slicer's own offset taken as the same; at
# the outer codes that misses the bisection by up to 4 mV at tt, since the trims move the summer's
# output common mode and the slicer's offset with it.
READ_LAG = 130e-12
BISECTED = ("zero", "plus", "minus")
WINDOWS = {"zero": 4e-3, "plus": 10e-3, "minus": 10e-3}       # each side of the nominal threshold
STEPS = {"zero": 7, "plus": 8, "minus": 8}
# Periods held in a window before its first reading. The last two are compared, and a summer output
# that moves by more than SETTLED and a twentieth of itself is refused: with the DFE weights at zero
# the other phase's decisions, when they disagree, bridge the summer outputs through the DFE pairs. The
# zero window follows the opening of the short and the threshold DACs' switch from -OUTER_CODE, whose
# half-unit bias lines take about a nanosecond to recover.
HOLD = {name: 4 if name == "zero" else 3 for name in MEASURED}
SETTLED = 0.5e-3

# The largest time step of each process corner. A transient that stops with 'timestep too small',
# after singular-matrix warnings at the devices' thermal nodes while a slicer regenerates, runs again
# with the next one. At ff seed 1 stopped at 0.25 ns with 5 ps and at 11.5 ns with 4 ps.
STEPS_TRIED = {"tt": (5e-12, 4e-12, 3e-12), "ss": (5e-12, 4e-12, 3e-12), "ff": (3e-12, 2e-12)}


class OffsetError(RuntimeError):
    pass


def outer_code(path=BYTE_RTL):
    """The byte's outer calibration code, from its RTL."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise OffsetError(f"{path}: {error}")
    found = re.search(r"parameter\s+logic\s*\[7:0\]\s*OUTER_CODE\s*=\s*8'd(\d+)", text)
    if not found:
        raise OffsetError(f"{path} gives no OUTER_CODE")
    return int(found.group(1))


def reference_codes(path=LMS_RTL):
    """Reference codes while the byte calibrates, before any training: the LMS's starting level
    estimates put each data reference midway between its two levels, rounded up, and the error
    reference on level 0."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise OffsetError(f"{path}: {error}")
    found = re.search(r"LEVEL_START\s*=\s*\{\s*8'd(\d+)\s*,\s*8'd(\d+)\s*,\s*8'd(\d+)\s*,\s*8'd(\d+)\s*\}", text)
    if not found:
        raise OffsetError(f"{path} gives no LEVEL_START")
    levels = [int(value) for value in reversed(found.groups())]
    return {"vref_low": (levels[0] + levels[1] + 1) // 2, "vref": (levels[1] + levels[2] + 1) // 2,
            "vref_high": (levels[2] + levels[3] + 1) // 2, "vref_err": levels[0]}


def process_of(header_text):
    """The process corner of a header, from its model file."""
    found = re.search(r"7nm_(TT|SS|FF)\.pm", header_text, re.IGNORECASE)
    if not found:
        raise OffsetError("the header names no 7nm_TT, 7nm_SS or 7nm_FF model file")
    return found.group(1).lower()


def pass_code(name, outer):
    """Signed threshold code of a calibration pass."""
    return {"zero": 0, "plus": outer, "minus": -outer}[name]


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


def pass_start(index):
    """Logic clock at which a pass's threshold code is applied and its start is given."""
    return START_CLOCK + index * PASS_CLOCKS


def vote_periods(index):
    """Periods whose decisions each step of a pass votes on, sign first."""
    first = pass_start(index) + 1 + SETTLE + 1
    return [list(range(first + step * STEP_CLOCKS, first + step * STEP_CLOCKS + VOTES)) for step in range(5)]


def pass_end(index):
    """Logic clock at which a pass's last step is decided."""
    return pass_start(index) + 1 + 5 * STEP_CLOCKS


CAL_END = pass_start(len(PASSES))      # the short opens and the measurement codes apply


def schedule():
    """Periods of each measurement window: the logic clock that applies it, the periods held, and the
    even and odd bisection periods of a bisected window."""
    plan, switch = {}, CAL_END
    for name in MEASURED:
        held = list(range(switch + 2, switch + 2 + HOLD[name]))
        even = odd = []
        if name in BISECTED:
            even = list(range(held[-1] + 1, held[-1] + 1 + STEPS[name]))
            odd = list(range(even[-1] + 1, even[-1] + 1 + STEPS[name]))
        last = odd[-1] if odd else held[-1]
        plan[name] = {"switch": switch, "held": held, "even": even, "odd": odd, "last": last}
        switch = last
    return plan


def stop_time():
    return edge(schedule()[list(MEASURED)[-1]]["last"], "odd") + READ_LAG + 50e-12


# netlist and mismatch

def subcircuits(text):
    """Each subcircuit of a netlist: its ports and its devices as (name, fins)."""
    text = re.sub(r"\n\+", " ", text)
    found = {}
    for match in re.finditer(r"(?ims)^\s*\.subckt\s+(\S+)([^\n]*)\n(.*?)^\s*\.ends\b", text):
        name, ports, body = match.group(1).lower(), match.group(2).split("$")[0], match.group(3)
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
    """Every mismatched block of the bench as (instance, cell), in a fixed order."""
    placed = [(f"x{reference}", "rx_vref") for reference, _, _ in THRESHOLDS.values()]
    placed += [(f"x{preamp}", "rx_preamp") for _, preamp, _ in THRESHOLDS.values()]
    placed += [(f"xs{name}", "rx_summer") for name in SUMMERS]
    placed += [(f"xk{name}", "rx_slicer") for name in SUMMERS]
    return placed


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


def receiver(cells, codes, cal_source, threshold_source, trim_source):
    """References, preamps, summers and slicers wired as in rx_slice, each preamp's pad input on its
    own bench source. The sources name the driven level behind the calibration port and behind each
    summer's threshold and trim ports."""
    cards = list(CLOCK_BUFFER)
    enable, held = register("en", "code_high")
    cards += held + [instance_line("xbias", "rx_bias", cells, {"en": enable, "nbias": "nbias", "vdd": "vdd", "vss": "0"})]
    cal, held = register("cal", cal_source)
    cards += held
    for name, (reference, preamp, _) in THRESHOLDS.items():
        nets = {"vref": reference, "vddq": "vddq", "vss": "0"}
        for index, bit in enumerate(lane.bits(codes[reference], 8)):
            nets[f"c{index}"], held = register(f"{reference}{index}", "code_high" if bit else "code_low")
            cards += held
        cards.append(instance_line(f"x{reference}", "rx_vref", cells, nets))
        cards += [f"Rpad_{name} pad_source_{name} pad_{name} 48", f"Cpad_{name} pad_{name} 0 200f"]
        cards.append(instance_line(f"x{preamp}", "rx_preamp", cells, {
            "pad": f"pad_{name}", "vref": reference, "cal": cal, "outp": f"{preamp}_p", "outn": f"{preamp}_n",
            "nbias": "nbias", "vdd": "vdd", "vss": "0"}))
        cards += [f"Cr_{preamp}_p {preamp}_p 0 {{2f*cfactor}}", f"Cr_{preamp}_n {preamp}_n 0 {{2f*cfactor}}"]

    for summer in SUMMERS:
        other = "o" if summer[0] == "e" else "e"
        preamp = THRESHOLDS[THRESHOLD_OF[summer]][1]
        nets = {"inp": f"{preamp}_p", "inn": f"{preamp}_n", "outp": f"{summer}_p", "outn": f"{summer}_n",
                "nbias": "nbias", "vdd": "vdd", "vss": "0"}
        for port in THRESHOLD_PORTS:
            nets[port], held = register(f"{summer}_{port}", threshold_source(port))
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


def reference_deck(header, netlist, cells, codes):
    """Operating point of the references and the bias without mismatch."""
    cards = head("* ESCARP offset bench: reference operating point", header, netlist) + supplies()
    enable, held = register("en", "code_high")
    cards += held + [instance_line("xbias", "rx_bias", cells, {"en": enable, "nbias": "nbias", "vdd": "vdd", "vss": "0"})]
    for reference, _, _ in THRESHOLDS.values():
        nets = {"vref": reference, "vddq": "vddq", "vss": "0"}
        for index, bit in enumerate(lane.bits(codes[reference], 8)):
            nets[f"c{index}"], held = register(f"{reference}{index}", "code_high" if bit else "code_low")
            cards += held
        cards.append(instance_line(f"x{reference}", "rx_vref", cells, nets))
    cards += [".options noopiter", ".control", "op"]
    for reference, _, _ in THRESHOLDS.values():
        cards += [f"let x = v({reference})", f"echo \"nominal_{reference} = $&x\""]
    cards += ["echo escarp deck done", ".endc", ".end"]
    return "\n".join(cards) + "\n"


def references_of(text):
    values = spice.values(text)
    missing = [reference for reference, _, _ in THRESHOLDS.values() if f"nominal_{reference}" not in values]
    if missing:
        raise OffsetError(f"the reference operating point printed no {', '.join(missing)}")
    return {reference: values[f"nominal_{reference}"] for reference, _, _ in THRESHOLDS.values()}


# nominal receiver

def sweeps(outer):
    """A common offset swept on every pad from its reference at each pass's code, around where the
    nominal threshold lies (about 0.19 mV a code at tt); the crossing is taken from a cubic through the
    four nearest points."""
    reach = 0.4e-3 * outer + 1e-3
    return {"zero": (-2e-3, 2e-3, 0.5e-3), "plus": (1e-3, reach, 0.5e-3), "minus": (-reach, -1e-3, 0.5e-3)}


def code_levels(code, vdd):
    """Level of each threshold port for a signed code."""
    return {port: vdd * bit for port, bit in zip(THRESHOLD_PORTS, lane.bits(code, 8, signed=True))}


def nominal_deck(header, netlist, cells, codes, references, vdd, outer):
    """The receiver without mismatch at DC: each summer's pad threshold and gain at each pass's code,
    and the summer outputs under the calibration short at each code and with the trim at full scale."""
    cards = head("* ESCARP offset bench: receiver without mismatch at DC, thresholds and trim range", header, netlist)
    cards += supplies()
    cards += ["Vsweep sweep 0 dc 0", "Vcal_level cal_level 0 dc 0", "Vtrim_level trim_level 0 dc 0",
              "Vtrim_sign trim_sign 0 dc 0"]
    cards += [f"Vthr_{port} thr_{port} 0 dc 0" for port in THRESHOLD_PORTS]
    cards += [f"Vpad_{name} pad_source_{name} sweep dc {references[reference]:.9g}"
              for name, (reference, _, _) in THRESHOLDS.items()]
    cards += ["Vclk_even clock_source_even 0 0", "Vclk_odd clock_source_odd 0 0"]
    cards += receiver(cells, codes, "cal_level", lambda port: f"thr_{port}",
                      lambda summer, port: "trim_sign" if port == "rs" else "trim_level")
    names = [f"s_{summer}" for summer in SUMMERS]
    cards += [".options noopiter", ".control", "set wr_singlescale", "set wr_vecnames"]
    for name, span in sweeps(outer).items():
        cards += [f"alter vthr_{port} dc = {level:g}" for port, level in code_levels(pass_code(name, outer), vdd).items()]
        cards += ["dc vsweep {:g} {:g} {:g}".format(*span)]
        cards += [f"let s_{summer} = v({summer}_p) - v({summer}_n)" for summer in SUMMERS]
        cards += [f"wrdata nominal_{name}.txt v(sweep) " + " ".join(names)]
    cards += [f"alter vcal_level dc = {vdd:g}"]
    shorted = [(f"short_{name}", name, 0, 0) for name in PASSES] + [("trim_up", "zero", vdd, vdd),
                                                                     ("trim_down", "zero", vdd, 0)]
    for tag, name, level, sign in shorted:
        cards += [f"alter vthr_{port} dc = {value:g}" for port, value in code_levels(pass_code(name, outer), vdd).items()]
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


# calibration transient

def wrapper(outer):
    """Bench wrapper of offset_cal for d_cosim: the byte's three passes and its choice of threshold code
    and trim for each summer. Icarus passes at most 32 bits a port, and the ports reach SPICE in
    declaration order, inputs first, each vector MSB first."""
    count = len(SUMMERS)
    return f"""`timescale 1ps/1ps
module offset_cal_bench (input logic [{count + 5}:0] bench_in, output logic [{count + 3}:0] bench_status,
                         output logic [8:0] bench_threshold, output logic [{count - 1}:0] bench_sign,
                         output logic [{4 * count - 1}:0] bench_magnitude);
  localparam logic [7:0] OUTER = 8'd{outer};
  logic clk, rst_n, start;
  logic [2:0] select, selected;
  logic [1:0] pass, code_of, trim_of;
  logic [{count - 1}:0] decision;
  assign {{clk, rst_n, start, select, decision}} = bench_in;

  logic offset_start, active, entered, done, failed, cal_busy, cal_done, cal_failed;
  logic [{count - 1}:0] cal_sign, slicer_failed, flagged;
  logic [{count - 1}:0][3:0] cal_magnitude;
  logic [2:0][{count - 1}:0] stored_sign;
  logic [2:0][{count - 1}:0][3:0] stored_magnitude;

  offset_cal #(.SLICERS({count}), .VOTES({VOTES}), .HIGH_SIGN(1'b{HIGH_SIGN}), .SETTLE({SETTLE})) calibration (
    .clk(clk), .rst_n(rst_n), .start(offset_start), .decision(decision), .trim_sign(cal_sign),
    .trim_magnitude(cal_magnitude), .busy(cal_busy), .done(cal_done), .failed(cal_failed),
    .slicer_failed(slicer_failed));

  // passes as the training sequencer runs them, each stored when its done is seen
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      offset_start <= 1'b0;
      active <= 1'b0;
      entered <= 1'b0;
      done <= 1'b0;
      failed <= 1'b0;
      flagged <= '0;
      pass <= 2'd0;
      selected <= 3'd0;
      stored_sign <= '0;
      stored_magnitude <= '0;
    end else begin
      offset_start <= 1'b0;
      selected <= (select[1:0] == 2'd3) ? 3'd0 : select;
      if (active)
        entered <= 1'b1;
      if (start && !active && !done) begin
        active <= 1'b1;
        entered <= 1'b0;
        pass <= 2'd0;
        offset_start <= 1'b1;
      end else if (active && entered && cal_done) begin
        stored_sign[pass] <= cal_sign;
        stored_magnitude[pass] <= cal_magnitude;
        flagged <= flagged | slicer_failed;
        failed <= failed | cal_failed;
        entered <= 1'b0;
        if (pass == 2'd2) begin
          active <= 1'b0;
          done <= 1'b1;
        end else begin
          pass <= pass + 2'd1;
          offset_start <= 1'b1;
        end
      end
    end

  // the pass's code while calibrating; after it the selected code with the trim that the byte
  // applies there, or with the zero-code trim when select[2] is set
  assign code_of = active ? pass : selected[1:0];
  assign trim_of = selected[2] ? 2'd0 : selected[1:0];
  assign bench_threshold = (code_of == 2'd1) ? {{1'b0, OUTER}} : (code_of == 2'd2) ? {{1'b1, OUTER}} : 9'd0;
  assign bench_sign = active ? cal_sign : stored_sign[trim_of];
  assign bench_magnitude = active ? cal_magnitude : stored_magnitude[trim_of];
  assign bench_status = {{active, done, failed, active, flagged}};
endmodule
"""


def logic_inputs():
    """Analog nets ahead of the wrapper's input, in d_cosim's order."""
    return (["logic_source", "reset_source", "start_source", "select_source_2", "select_source_1", "select_source_0"]
            + [f"{summer}_q" for summer in reversed(SUMMERS)])


def logic_outputs():
    """Analog nets behind the wrapper's outputs, in d_cosim's order."""
    reverse = list(reversed(SUMMERS))
    return (["level_busy", "level_done", "level_failed", "level_cal"] + [f"level_failed_{summer}" for summer in reverse]
            + ["thr_ts"] + [f"thr_t{index}" for index in range(7, -1, -1)]
            + [f"trim_{summer}_s" for summer in reverse]
            + [f"trim_{summer}_{bit}" for summer in reverse for bit in (3, 2, 1, 0)])


def compile_logic(folder, rtl, outer):
    folder = Path(folder)
    if not Path(rtl).is_file():
        raise OffsetError(f"{rtl} is missing")
    (folder / "offset_cal_bench.sv").write_text(wrapper(outer))
    try:
        done = subprocess.run(["iverilog", "-g2012", "-o", "offset_cal.vvp", "offset_cal_bench.sv", str(rtl)],
                              cwd=folder, capture_output=True, text=True, timeout=120)
    except FileNotFoundError as error:
        raise OffsetError("iverilog is not installed") from error
    if done.returncode != 0 or not (folder / "offset_cal.vvp").is_file():
        raise OffsetError(f"iverilog failed on {rtl}: {(done.stdout + done.stderr).strip()[:400]}")
    return folder / "offset_cal.vvp"


def saved_vectors():
    names = [f"v(pad_{name})" for name in THRESHOLDS] + ["v(clk_even)", "v(clk_odd)", "v(c_cal)"]
    names += [f"v({summer}_{side})" for summer in SUMMERS for side in ("p", "n", "q")]
    names += [f"v({net})" for net in logic_outputs()]
    names += [f"v({reference})" for reference, _, _ in THRESHOLDS.values()]
    return names


def calibration_deck(header, netlist, cells, codes, vvp, vdd, pads, shifts, step=STEPS_TRIED["tt"][0]):
    """One seed: the byte's three trim passes of offset_cal under the calibration short, then each
    slicer's pad threshold by bisection at the zero and outer codes, each with the trim that the byte
    applies there."""
    cards = head("* ESCARP offset bench: trim search of offset_cal and residual offsets of the eight slicers",
                 header, netlist) + supplies()
    cards += [f"Vpad_{name} pad_source_{name} 0 dc {pads['zero'][name]:.9g}" for name in THRESHOLDS]
    for phase in ("even", "odd"):
        cards.append(f"Vclk_{phase} clock_source_{phase} 0 PULSE(0 {{vdd}} {edge(0, phase):.6g} {EDGE:g} {EDGE:g}"
                     f" {PERIOD / 2 - EDGE:.6g} {PERIOD:.6g})")
    cards += receiver(cells, codes, "level_cal", lambda port: f"thr_{port}",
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
        "Vselect_2 select_source_2 0 dc 0", "Vselect_1 select_source_1 0 dc 0", "Vselect_0 select_source_0 0 dc 0",
        "aconvert [" + " ".join(logic_inputs()) + "] [" + " ".join(digital_in) + "] to_logic",
        f".model to_logic adc_bridge in_low={vdd / 2:.6g} in_high={vdd / 2:.6g} rise_delay=1e-12 fall_delay=1e-12",
        "alogic [" + " ".join(digital_in) + "] [" + " ".join(digital_out) + "] calibration_logic",
        f'.model calibration_logic d_cosim simulation="ivlng" sim_args=["{vvp}"] delay=1e-12',
        "aback [" + " ".join(digital_out) + "] [" + " ".join(logic_outputs()) + "] from_logic",
        f".model from_logic dac_bridge out_low=0 out_high={vdd:.6g} out_undef={vdd / 2:.6g} t_rise={EDGE:g} t_fall={EDGE:g}",
        # Gear integration stopped at ff near 4.7 ns with 4 ps and with 3 ps. Trapezoidal runs there, and at
        # tt it gives gear's trims and pad thresholds and its summer outputs within 0.2 mV.
        ".options method=trap rshunt=1e10 reltol=1e-3 klu",
    ]
    cards += control(vdd, pads, shifts, step)
    return "\n".join(cards) + "\n"


def events():
    """(instant, action, window, phase, period) of every stop of the transient, in time order: a
    bisection read of one phase, the select of the next window, or the pads onto the next window's
    nominal thresholds."""
    plan, found, order = schedule(), [], list(MEASURED)
    for index, name in enumerate(order):
        entry = plan[name]
        for phase in ("even", "odd"):
            found += [(edge(period, phase) + READ_LAG, "read", name, phase, period) for period in entry[phase]]
        if index + 1 < len(order):
            following = order[index + 1]
            found.append((edge(entry["last"], "even") + READ_LAG, "select", following, "even", entry["last"]))
            found.append((edge(entry["last"], "odd") + READ_LAG, "pads", following, "odd", entry["last"]))
    found.sort(key=lambda event: (event[0], event[1] != "read"))
    return found


def pads_after(name, phase, period):
    """Whose candidates the pads take after a bisection read: the same phase's until its last step, then
    the odd slicers' first, and none after the odd slicers' last step."""
    periods = schedule()[name][phase]
    if period != periods[-1]:
        return phase
    return "odd" if phase == "even" else None


def select_levels(name, vdd):
    """Levels of the select inputs of a window: the code's pass in the two low bits, and the high bit
    set for an outer code read with the zero-code trim."""
    code, trim = MEASURED[name]
    word = PASSES.index(code) | (4 if trim != code else 0)
    return {f"vselect_{bit}": vdd * ((word >> bit) & 1) for bit in (2, 1, 0)}


def control(vdd, pads, shifts, step):
    """The transient with the pad bisection run inside it: at each read the decisions of one phase move
    its slicers' bounds, and each pad takes the next candidate of its slicer in that phase."""
    # XSPICE would lower trtol to 1 for the whole circuit, which triples the time points
    lines = [".control", "set xtrtol=7", "set wr_singlescale", "set wr_vecnames", "save " + " ".join(saved_vectors())]
    lines += alters(shifts)
    for name in BISECTED:
        for summer in SUMMERS:
            centre = pads[MEASURED[name][0]][THRESHOLD_OF[summer]]
            lines += [f"let low_{name}_{summer} = {centre - WINDOWS[name]:.9g}",
                      f"let high_{name}_{summer} = {centre + WINDOWS[name]:.9g}",
                      f"let candidate_{name}_{summer} = {centre:.9g}"]
    stops = events()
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
            following = pads_after(name, phase, period)
            if following:
                for threshold, (_, _, pair) in THRESHOLDS.items():
                    summer = pair[0] if following == "even" else pair[1]
                    lines.append(f"alter vpad_{threshold} dc = $&candidate_{name}_{summer}")
        elif action == "select":
            lines += [f"alter {source} dc = {level:g}" for source, level in select_levels(name, vdd).items()]
        else:
            lines += [f"alter vpad_{threshold} dc = {pads[MEASURED[name][0]][threshold]:.9g}" for threshold in THRESHOLDS]
        if index == len(stops) - 1:
            lines += ["delete all", "resume"]
            break
        lines += ["delete all", f"stop when time > {stops[index + 1][0]:.6g}", "resume"]
    lines += ["wrdata offset.txt " + " ".join(saved_vectors())]
    # bounds printed in microvolts from the centre, since echo keeps six digits
    for name in BISECTED:
        for summer in SUMMERS:
            centre = pads[MEASURED[name][0]][THRESHOLD_OF[summer]]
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


def measure(folder, text, bench):
    """Offsets of every slicer of one run at the slicer input (mV, with the sign of a threshold shift),
    and the run's own checks."""
    vdd = bench.vdd
    try:
        wave = read_wrdata(Path(folder) / "offset.txt", saved_vectors())
    except (OSError, WaveformError) as error:
        raise OffsetError(f"waveform of {folder}: {error}")
    printed = spice.values(text)
    t = wave["time"]
    edges = {phase: pin_edges(t, wave[f"v(clk_{phase})"], vdd) for phase in ("even", "odd")}
    plan = schedule()

    def value(net, instant):
        return float(sample(t, wave[f"v({net})"], [instant])[0])

    def level(net, instant):
        found = value(net, instant)
        if abs(found - vdd / 2) < 0.3 * vdd:
            raise OffsetError(f"{net} is undecided at {1e9 * instant:.3f} ns ({found:.3f} V)")
        return found > vdd / 2

    def before(summer, period):
        """Summer output just ahead of its slicer's clock edge."""
        instant = pin_edge(edges[phase_of(summer)], period, phase_of(summer)) - 2e-12
        return value(f"{summer}_p", instant) - value(f"{summer}_n", instant)

    def pad_at(summer, period):
        return value(f"pad_{THRESHOLD_OF[summer]}", pin_edge(edges[phase_of(summer)], period, phase_of(summer)) - 2e-12)

    def decision(summer, period):
        """A bisection decision, read as the deck read it. One still resolving at the read came from a
        candidate within the slicer's metastable window of its threshold, so either outcome brackets
        the threshold; it is counted."""
        found = value(f"{summer}_q", edge(period, phase_of(summer)) + READ_LAG)
        return found > vdd / 2, abs(found - vdd / 2) < 0.3 * vdd

    def code_at(instant):
        return signed_code([level(f"thr_t{index}", instant) for index in range(8)] + [level("thr_ts", instant)])

    def trim_at(summer, instant):
        return signed_code([level(f"trim_{summer}_{bit}", instant) for bit in range(4)] + [level(f"trim_{summer}_s", instant)])

    # the three passes under the short, each at its code
    for index, name in enumerate(PASSES):
        first = edge(vote_periods(index)[0][0])
        if code_at(first) != pass_code(name, bench.outer) or not level("c_cal", first):
            raise OffsetError(f"pass {index} does not run at its {name} code under the calibration short")
    ended = logic_edge(CAL_END) + 150e-12
    if not level("level_done", ended) or level("level_busy", ended) or level("c_cal", ended + 100e-12):
        raise OffsetError(f"the three passes have not finished by logic clock {CAL_END}")

    results = {}
    for summer in SUMMERS:
        phase, threshold = phase_of(summer), THRESHOLD_OF[summer]
        reference = THRESHOLDS[threshold][0]
        row = {"search_failed": level(f"level_failed_{summer}", ended)}
        searched = {name: trim_at(summer, logic_edge(pass_end(index)) + 150e-12) for index, name in enumerate(PASSES)}
        for index, name in enumerate(PASSES):
            if trim_at(summer, edge(vote_periods(index)[0][0], phase)) != 0:
                raise OffsetError(f"the trim of {summer} is not zero at the sign vote of pass {index}")

        # each window with its code and trim
        readings = {}
        for name, (code, trim) in MEASURED.items():
            entry = plan[name]
            instant = pin_edge(edges[phase], entry["held"][0], phase)
            if code_at(instant) != pass_code(code, bench.outer) or level("c_cal", instant):
                raise OffsetError(f"{summer} is not at its {code} code with the short open in period {entry['held'][0]}")
            applied = trim_at(summer, instant)
            if applied != searched[trim]:
                raise OffsetError(f"{summer} in the {name} window applies trim {applied}, not the {searched[trim]} "
                                  f"that the {trim} pass found")
            last = before(summer, entry["held"][-1])
            drift = abs(last - before(summer, entry["held"][-2]))
            if drift > SETTLED + abs(last) / 20:
                raise OffsetError(f"the output of {summer} in the {name} window still moves by {1e3 * drift:.2f} mV a period")
            row[f"{name}_drift_mv"] = 1e3 * drift
            readings[name] = entry["held"][-1]
            row[f"{name}_reference_mv"] = 1e3 * (value(reference, instant) - bench.references[reference])
        for name in PASSES:
            row[f"trim_{name}"] = searched[name]

        # bisected windows: the pad threshold, the summer's gain there, and its output on the threshold
        output_at_threshold = None
        for name in BISECTED:
            code = MEASURED[name][0]
            periods = plan[name][phase]
            pads = [pad_at(summer, period) for period in periods]
            read = [decision(summer, period) for period in periods]
            decisions = [decided for decided, _ in read]
            row[f"{name}_marginal"] = sum(int(marginal) for _, marginal in read)
            centre = bench.pads[code][threshold]
            candidates, low, high = bisect_record(decisions, (centre - WINDOWS[name], centre + WINDOWS[name]))
            # the pad follows its candidate but for the preamp's gate leakage through the 48 ohm source
            if max(abs(pad - candidate) for pad, candidate in zip(pads, candidates)) > 5e-6:
                raise OffsetError(f"the pad of {summer} did not follow its bisection in the {name} window")
            for key, bound in (("low", low), ("high", high)):
                tag = f"bisection_{key}_{name}_{summer}_uv"
                if tag not in printed:
                    raise OffsetError(f"the deck printed no {key} bound for {summer} in the {name} window")
                if abs(printed[tag] - 1e6 * (bound - centre)) > 0.01:
                    raise OffsetError(f"the {key} bound of {summer} in the {name} window in the deck differs from its decisions")
            gain, intercept, scatter = line_fit(pads, [before(summer, period) for period in periods])
            found = (low + high) / 2
            nominal = bench.references[reference] + bench.thresholds[(summer, code)][0]
            row[f"{name}_gain"] = gain
            row[f"{name}_pad_mv"] = 1e3 * (found - nominal)
            row[f"{name}_mv"] = gain * row[f"{name}_pad_mv"]
            row[f"{name}_resolution_mv"] = 1e3 * gain * (high - low) / 2
            row[f"{name}_scatter_mv"] = 1e3 * scatter
            if name == "zero":
                output_at_threshold = gain * found + intercept
        if output_at_threshold is None:
            raise OffsetError("the zero window must be bisected")

        # The slicer decides on the summer output plus its own offset, which the bisection gives. A
        # window held with its pads on the nominal thresholds gives the offset there from the summer
        # output, and the shift of the pass's own threshold code is added back for its offset from the
        # balance that the pass searched for under the short.
        for name, (code, trim) in MEASURED.items():
            threshold_offset, gain = bench.thresholds[(summer, code)]
            nominal = bench.references[reference] + threshold_offset
            held = output_at_threshold - (before(summer, readings[name]) + gain * (nominal - pad_at(summer, readings[name])))
            row[f"{name}_held_mv"] = 1e3 * held
            if name not in BISECTED:
                row[f"{name}_gain"] = gain
                row[f"{name}_mv"] = 1e3 * held
                row[f"{name}_pad_mv"] = 1e3 * held / gain
            row[f"{name}_own_mv"] = row[f"{name}_mv"] - row[f"{name}_gain"] * row[f"{name}_reference_mv"]
            if code == trim:
                row[f"{name}_balance_mv"] = row[f"{name}_own_mv"] + 1e3 * row[f"{name}_gain"] * threshold_offset

        # under the short, trims zero, at each pass's sign vote
        for index, name in enumerate(PASSES):
            row[f"untrimmed_{name}_mv"] = 1e3 * (output_at_threshold - before(summer, vote_periods(index)[0][0]))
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
        self.outer = outer_code()

    def run(self, deck, folder, name, minutes=30):
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        return spice.run(deck, folder, name, minutes=minutes, env=spice.init_folder(folder) if self.hand else None)

    def nominal(self):
        """Thresholds, gains, outer-code shifts and trim range of the receiver without mismatch."""
        folder = self.folder / "nominal"
        self.references = references = references_of(self.run(reference_deck(self.header, self.netlist, self.cells,
                                                                                self.codes), folder, "references"))
        text = self.run(nominal_deck(self.header, self.netlist, self.cells, self.codes, references, self.vdd, self.outer),
                        folder, "nominal")
        self.thresholds, self.shifts, self.trim = nominal_figures(folder, text)
        # each pad sits on its preamp's nominal threshold, the mean of its two summers'
        self.pads = {name: {threshold: references[reference] + np.mean([self.thresholds[(summer, name)][0] for summer in pair])
                            for threshold, (reference, _, pair) in THRESHOLDS.items()} for name in PASSES}

    def seed(self, seed):
        """Offsets of one mismatch sample; seed 0 runs the receiver without mismatch."""
        folder = self.folder / (f"seed_{seed}" if seed else "no_mismatch")
        folder.mkdir(parents=True, exist_ok=True)
        shifts = mismatch(seed, self.cells) if seed else {}
        vvp = compile_logic(folder, self.rtl, self.outer)
        for attempt, step in enumerate(self.steps):
            deck = calibration_deck(self.header, self.netlist, self.cells, self.codes, vvp, self.vdd, self.pads, shifts, step)
            try:
                text = self.run(deck, folder, "calibration" if attempt == 0 else f"calibration_{attempt}", minutes=60)
                break
            except spice.SimulationError as error:
                if "timestep too small" not in str(error).lower() or attempt == len(self.steps) - 1:
                    raise
        results = measure(folder, text, self)
        for row in results.values():
            row["step_ps"] = 1e12 * step
        return results


COLUMNS = [("trim_zero", "trim 0", "{:+d}"), ("trim_plus", "trim +", "{:+d}"), ("trim_minus", "trim -", "{:+d}"),
           ("untrimmed_zero_mv", "untrimmed", "{:+.2f}"), ("zero_mv", "zero code", "{:+.2f}"),
           ("plus_mv", "+outer", "{:+.2f}"), ("minus_mv", "-outer", "{:+.2f}"),
           ("zero_own_mv", "zero own", "{:+.2f}"), ("zero_reference_mv", "ref error", "{:+.3f}"),
           ("zero_pad_mv", "zero pad", "{:+.3f}"), ("zero_gain", "gain", "{:.2f}"), ("step_ps", "step ps", "{:.0f}")]


def table(results):
    """Each seed's offsets at the slicer input in mV, one line a slicer, never 'name = value'."""
    lines = ["offsets at the slicer input in mV with the sign of a threshold shift, from the nominal threshold;",
             "'own' from the seed's own reference, 'ref error' that reference at the pad in mV",
             "seed  slicer " + " ".join(f"{title:>10s}" for _, title, _ in COLUMNS)]
    for seed, rows in results.items():
        for summer, row in rows.items():
            cells = [form.format(int(row[key]) if key.startswith("trim") else float(row[key])) for key, _, form in COLUMNS]
            lines.append(f"{seed:>4}  {summer:6s} " + " ".join(f"{cell:>10s}" for cell in cells))
    return lines


def trim_margins(trim, shifts):
    """Untrimmed offset that each pass can still take out, the worse side, for each summer and pass
    (V at the slicer input): the full-scale trims less the output that the pass's own code adds."""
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
    outer = [name for name in PRODUCT if name != "zero"]
    figures = {}
    zero = [abs(row["zero_mv"]) for row in rows]
    far = [abs(row[f"{name}_mv"]) for row in rows for name in outer]
    figures["offset_mv"] = max(zero + far)
    figures["offset_zero_mv"] = max(zero)
    figures["offset_outer_mv"] = max(far)
    figures["offset_pad_mv"] = max(abs(row[f"{name}_pad_mv"]) for row in rows for name in PRODUCT)
    figures["offset_own_zero_mv"] = max(abs(row["zero_own_mv"]) for row in rows)
    figures["offset_own_outer_mv"] = max(abs(row[f"{name}_own_mv"]) for row in rows for name in outer)
    figures["offset_balance_outer_mv"] = max(abs(row[f"{name}_balance_mv"]) for row in rows for name in outer)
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
    figures["residual_zero_steps"] = max(abs(row["zero_own_mv"]) / steps[summer]
                                         for rows in results.values() for summer, row in rows.items())
    figures["seeds"] = len(results)
    figures["sigma_one_fin_mv"] = 1e3 * SIGMA_ONE_FIN
    figures["search_failures"] = sum(int(row["search_failed"]) for row in rows)
    figures["marginal_decisions"] = sum(row.get(f"{name}_marginal", 0) for row in rows for name in BISECTED)
    figures["hold_drift_mv"] = max(row[f"{name}_drift_mv"] for row in rows for name in MEASURED)
    figures["resolution_mv"] = max(row[f"{name}_resolution_mv"] for row in rows for name in BISECTED)
    figures["scatter_mv"] = max(row[f"{name}_scatter_mv"] for row in rows for name in BISECTED)
    return figures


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
    if 0 in results:
        rows = results[0].values()
        figures["no_mismatch_offset_mv"] = max(abs(row[f"{name}_mv"]) for row in rows for name in PRODUCT)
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
