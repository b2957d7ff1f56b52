"""Summer DAC curves from operating points: python3 -m escarp.summer, or --corner NAME for a hand run.

The summer sits behind the real middle rx_preamp and rx_vref, biased from rx_bias and loaded by its
slicer held in precharge, with every code port behind a register output and the DFE inputs behind the
SR latch's output resistance. For each seed a start run finds the pad level where the preamp's inputs
are equal and the node voltages at the top code of each band of codes, and a run for each band alters
the code sources and takes an operating point at every code of it from those voltages.
"""

import argparse
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from escarp import lane, offset, spice

ROOT = spice.ROOT
CELLS = ["rx_bias", "rx_vref", "rx_preamp", "rx_summer", "rx_slicer"]
SEEDS = offset.SEEDS
SIGMA_ONE_FIN = offset.SIGMA_ONE_FIN
REFERENCE_CODE = 128      # the middle reference, as the preamp bench sets it at tt
GAIN_STEP = 1e-3          # pad step either side of the operating point for the summer's gain
DFE_LEVELS = (0, 1, 2, 3)  # the other phase's previous symbol, thermometer on d0 to d2

# each DAC: its code ports, how many magnitude bits, whether it has a sign, its full code
DACS = {
    "threshold": (("t0", "t1", "t2", "t3", "t4", "t5", "t6", "t7"), "ts", 255),
    "trim": (("r0", "r1", "r2", "r3"), "rs", 15),
    "weight": (("w0", "w1", "w2", "w3", "w4"), None, 31),
}
DFE_PORTS = ("d0", "d1", "d2")

# each DAC's sum nodes inside rx_summer: the bit sources' common drain behind the sign switches or
# the DFE pairs, and the diode of its common-mode copy
SUM_NODES = {
    "threshold": ("thrsum", "pthr"),
    "trim": ("trimsum", "ptrim"),
    "weight": ("dfetail", "pdfe"),
}

# the threshold DAC's bit sources and those of its common-mode copy, bit 0 first: each source's drain
# behind its bit switch and its source on its degeneration resistor
BIT_SOURCES = {
    "threshold": tuple((f"thrbit{bit}", f"thrfoot{bit}") for bit in range(8)),
    "copy": tuple((f"replicabit{bit}", f"replicafoot{bit}") for bit in range(8)),
}

# the SR latch's output resistance at tt (Npq1 655 ohm, the Nq1 and Nq2 stack 618 ohm), behind which every
# DFE input is held at DC
LATCH_OHMS = 650

POINT = re.compile(r"^point (\w+) (-?\d+) ([b0-3]) (.*)$", re.M)
VDS_LINE = re.compile(r"^vds (-?\d+) (.*)$", re.M)
GAIN_LINE = re.compile(r"^gain_point (-1|0|1) (.*)$", re.M)


class SummerError(RuntimeError):
    pass


# codes

def code_levels(dac, code):
    """{port: 0 or 1} of one DAC's ports at a sign-magnitude code."""
    ports, sign, full = DACS[dac]
    if sign is None and code < 0 or abs(code) > full:
        raise SummerError(f"{dac} code {code} out of range")
    levels = dict(zip(ports, lane.bits(abs(code), len(ports))))
    if sign is not None:
        levels[sign] = int(code < 0)
    return levels


def dfe_levels(level):
    """{port: 0 or 1} of the DFE inputs: level None holds each pair balanced (both inputs high),
    level L puts the thermometer of a previous symbol L on d0 to d2."""
    levels = {}
    for index, port in enumerate(DFE_PORTS):
        high = 1 if level is None else int(level > index)
        levels[port] = high
        levels[port + "b"] = 1 if level is None else 1 - high
    return levels


def sweep_points(dacs=tuple(DACS)):
    """(dac, code, DFE level or None) of every operating point of one run: threshold and trim with
    the DFE inputs balanced, the weight at each DFE level."""
    points = [(dac, code, None) for dac, low in (("threshold", -255), ("trim", -15)) if dac in dacs
              for code in range(low, -low + 1)]
    if "weight" in dacs:
        points += [("weight", code, level) for level in DFE_LEVELS for code in range(32)]
    return points


def held_codes(codes):
    held = {"threshold": 0, "trim": 0, "weight": 0}
    if codes:
        unknown = set(codes) - set(held)
        if unknown:
            raise SummerError(f"no DAC named {', '.join(sorted(unknown))}")
        held.update({dac: int(code) for dac, code in codes.items()})
        for dac, code in held.items():
            code_levels(dac, code)
    return held


def point_levels(dac, code, level, held):
    """Every code and DFE port's level at one operating point."""
    levels = {}
    for name in DACS:
        levels.update(code_levels(name, code if name == dac else held[name]))
    levels.update(dfe_levels(level))
    return levels


# deck

def mismatch(seed, cells):
    """Threshold shift of every rx_summer device: 10 mV over the root of its fins, drawn in the
    netlist's order from a generator seeded with the seed."""
    if "rx_summer" not in cells or not cells["rx_summer"][1]:
        raise SummerError("the netlist has no rx_summer devices")
    generator = np.random.default_rng(seed)
    return {f"n.xsummer.{device}": float(generator.normal(0.0, SIGMA_ONE_FIN / np.sqrt(fins)))
            for device, fins in cells["rx_summer"][1]}


# Newton's relative tolerance of every operating point. At ngspice's 1e-3, threshold code -98 of seed 8
# at ff, started from code -111, settled 11 mV below the line through its neighbours at the summer output
# with the zero-current diodes pdfe and ptrim 15 mV high; from two other starts, or at 1e-4 from the same
# start, it lies on the line, and the other codes move by less than 0.1 uV.
SOLVER = ".options reltol=1e-4"


def circuit(header_text, netlist, cells, levels, pad):
    """The bench's cards, with the code and DFE sources at levels and the pad source at pad volts."""
    ports = cells.get("rx_summer", ([], []))[0]
    if not ports:
        raise SummerError("the netlist has no rx_summer")
    cards = ["ESCARP summer DAC curves at operating points", header_text.rstrip("\n"), SOLVER,
             f'.include "{netlist}"', "Vvdd vdd 0 {vdd}", "Vvddq vddq 0 {vddq}", "Vcode_high code_high 0 {vdd}", "Vcode_low code_low 0 0", ""]

    # bias and the middle reference from register outputs
    enable, lines = lane.held("en", 1)
    cards += lines + [offset.instance_line("xbias", "rx_bias", cells, {"en": enable, "nbias": "nbias", "vdd": "vdd",
                                                                       "vss": "0"})]
    nets = {"vref": "vref", "vddq": "vddq", "vss": "0"}
    for index, bit in enumerate(lane.bits(REFERENCE_CODE, 8)):
        nets[f"c{index}"], lines = lane.held(f"vref{index}", bit)
        cards += lines
    cards.append(offset.instance_line("xvref", "rx_vref", cells, nets))

    # pad behind 48 ohm into the preamp, its route to the two summers it drives in the slice
    cal, lines = lane.held("cal", 0)
    cards += lines + [f"Vpad pad_source 0 dc {pad:.9g}", "Rpad pad_source pad 48",
                      offset.instance_line("xpre", "rx_preamp", cells, {
                          "pad": "pad", "vref": "vref", "vcal": "vref", "cal": cal, "outp": "inp", "outn": "inn",
                          "nbias": "nbias", "vdd": "vdd", "vss": "0"}),
                      "Cr_inp inp 0 {2f*cfactor}", "Cr_inn inn 0 {2f*cfactor}"]

    # code ports behind register outputs, DFE inputs behind the latch's output resistance
    nets = {"inp": "inp", "inn": "inn", "outp": "outp", "outn": "outn", "nbias": "nbias", "vdd": "vdd", "vss": "0"}
    for port, bit in levels.items():
        ohms = LATCH_OHMS if port.startswith("d") else lane.CODE_OHMS
        cards += [f"Vcode_{port} code_{port} 0 dc {{vdd*{bit}}}", f"Rc_{port} code_{port} c_{port} {ohms:g}",
                  f"Cc_{port} c_{port} 0 1f"]
        nets[port] = f"c_{port}"
    cards.append(offset.instance_line("xsummer", "rx_summer", cells, nets))
    cards += ["Vclk_level clk_level 0 dc 0", f"Rclk clk_level clk {lane.CODE_OHMS:g}",
              offset.instance_line("xslicer", "rx_slicer", cells, {"inp": "outp", "inn": "outn", "clk": "clk",
                                                                  "q": "q", "qb": "qb", "vdd": "vdd", "vss": "0"})]
    return cards


def mismatch_alters(shifts):
    return [f"alter @{device}[delvtrand] = {value:.6e}" for device, value in shifts.items()]


# Bands of code magnitude, each started from the operating point at its top code: from one start a sign,
# Newton converged only within 10 to 100 codes of it and the rest fell back to gmin stepping, and
# threshold bands of 64 and 128 codes still left most of them to it at ss.
BANDS = {"threshold": tuple(range(15, 256, 16)), "trim": (15,), "weight": (7, 15, 31)}


def group_of(point):
    """Points that share every rail-to-rail net, a DAC's sign or the weight's DFE level, and a band of
    code magnitude."""
    dac, code, level = point
    band = next(top for top in BANDS[dac] if abs(code) <= top)
    side = level if dac == "weight" else "minus" if code < 0 else "plus"
    return f"{dac}_{side}_{band}"


def groups(points):
    found = {}
    for point in points:
        found.setdefault(group_of(point), []).append(point)
    return found


def alter_lines(old, new, vdd):
    return [f"alter vcode_{port} dc = {vdd * bit:g}" for port, bit in new.items() if old.get(port) != bit]


def supply_volts(header_text):
    try:
        vdd = float(spice.parameters(header_text).get("vdd", "nan"))
    except ValueError:
        vdd = float("nan")
    if not np.isfinite(vdd):
        raise SummerError("the header sets no vdd")
    return vdd


def probe_lines(probes):
    record = ["let out_mv = 1e3*(v(outp) - v(outn))", "let in_mv = 1e3*(v(inp) - v(inn))",
              *[f"let node_{node} = 1e3*v(xsummer.{node})" for node in probes]]
    return record, "$&in_mv $&out_mv " + " ".join(f"$&node_{node}" for node in probes)


PROBES = sorted({node for nodes in SUM_NODES.values() for node in nodes})


def vds_lines():
    """The threshold point's extra record: each bit source's drain-source voltage in mV, the
    threshold's sources then the copy's, bit 0 first."""
    record, fields = [], []
    for group, sources in BIT_SOURCES.items():
        for bit, (drain, source) in enumerate(sources):
            record.append(f"let vds_{group}{bit} = 1e3*(v(xsummer.{drain}) - v(xsummer.{source}))")
            fields.append(f"$&vds_{group}{bit}")
    return record, " ".join(fields)


# Each operating point starts from node voltages of its own group. From zero every point fell back to
# gmin stepping at about 260 Newton iterations, and so did every point whose sign inverters or DFE
# inputs stood at the other rail from its start values, where the others take about ten.
def start_deck(header_text, netlist, cells, shifts, held, starts):
    """Full operating points: the pad level where the preamp's inputs are equal, the summer's gain
    around it at the held codes, then at each group's first point every node voltage."""
    vdd = supply_volts(header_text)
    levels = point_levels("threshold", held["threshold"], None, held)
    record, fields = probe_lines(PROBES)
    control = [".control", "set noaskquit", "set width=300", *mismatch_alters(shifts), "op", "let level = v(vref)",
               "set pad_level = $&level", "destroy all"]
    for side in (-1, 1, 0):
        control += [f"let level = $pad_level + {side * GAIN_STEP:g}", "set pad_now = $&level",
                    "alter vpad dc = $pad_now", "op", *record,
                    "let common_in = (v(inp) + v(inn))/2", "let common_out = (v(outp) + v(outn))/2",
                    "let supply = -1e3*i(vvdd)",
                    f"echo \"gain_point {side} $pad_now {fields} $&common_in $&common_out $&supply\"", "destroy all"]
    for name, point in starts.items():
        now = point_levels(*point, held)
        control += alter_lines(levels, now, vdd) + ["op", f"echo \"nodes_begin {name}\"", "print all",
                                                    f"echo \"nodes_end {name}\"", "destroy all"]
        levels = now
    control += ["echo \"escarp deck done\"", ".endc", ".end"]
    cards = circuit(header_text, netlist, cells, point_levels("threshold", held["threshold"], None, held), 0.5)
    return "\n".join(cards + [""] + control) + "\n"


NODE_LINE = re.compile(r"^([\w.]+) = ([-+0-9.eE]+)\s*$", re.M)


def start_values(text, names):
    """The pad level of the operating input and each group's node voltages from a start run."""
    found = {}
    for name in names:
        match = re.search(rf"^nodes_begin {name}\n(.*?)^nodes_end {name}$", text, re.M | re.S)
        nodes = NODE_LINE.findall(match.group(1)) if match else []
        if not nodes:
            raise SummerError(f"the start run printed no node voltages for {name}")
        found[name] = nodes
    pad = re.search(r"^gain_point 0 (\S+)", text, re.M)
    if not pad:
        raise SummerError("the start run printed no operating input")
    return float(pad.group(1)), found


def deck(header_text, netlist, cells, shifts, points, held, pad, start, nodes):
    """One group's points, each an operating point from the node voltages at its start point."""
    vdd = supply_volts(header_text)
    levels = point_levels(*start, held)
    cards = circuit(header_text, netlist, cells, levels, pad)
    cards += [f".nodeset v({node})={value}" for node, value in nodes]
    record, fields = probe_lines(PROBES)
    vds_record, vds_fields = vds_lines()
    control = [".control", "set noaskquit", *mismatch_alters(shifts)]
    for dac, code, level in points:
        now = point_levels(dac, code, level, held)
        control += alter_lines(levels, now, vdd)
        levels = now
        control += ["op", *record, f"echo \"point {dac} {code} {'b' if level is None else level} {fields}\""]
        if dac == "threshold":
            control += [*vds_record, f"echo \"vds {code} {vds_fields}\""]
        control += ["destroy all"]
    control += ["echo \"escarp deck done\"", ".endc", ".end"]
    return "\n".join(cards + [""] + control) + "\n"


# reading a run

def numbers(text, count, what):
    words = text.split()
    try:
        values = [float(word) for word in words]
    except ValueError:
        raise SummerError(f"garbled {what} line: {text!r}") from None
    if len(values) != count or not all(np.isfinite(values)):
        raise SummerError(f"garbled {what} line: {text!r}")
    return values


def read_run(text, probes, points):
    """The operating point, gain and every code's output from one run's log. A missing, repeated or
    garbled line fails."""
    if "escarp deck done" not in text:
        raise SummerError("the run did not finish")
    sides = {}
    for side, rest in GAIN_LINE.findall(text):
        if side in sides:
            raise SummerError(f"two gain lines at side {side}")
        sides[side] = numbers(rest, 3 + len(probes) + 3, "gain")
    if sorted(sides) != ["-1", "0", "1"]:
        raise SummerError("the run printed no gain lines at the operating point")
    low, high, centre = sides["-1"], sides["1"], sides["0"]
    if not high[1] > low[1]:
        raise SummerError("the summer input does not rise with the pad")
    gain = (high[2] - low[2]) / (high[1] - low[1])
    if not gain > 0:
        raise SummerError(f"the summer gain at the operating point is {gain:.3g}")
    operating = {"pad_v": centre[0], "input_mv": centre[1], "output_mv": centre[2],
                 "input_common_v": centre[-3], "output_common_v": centre[-2], "supply_ma": centre[-1]}
    found = {}
    for dac, code, level, rest in POINT.findall(text):
        key = (dac, int(code), None if level == "b" else int(level))
        if key in found:
            raise SummerError(f"two lines for {dac} code {code}")
        found[key] = numbers(rest, 2 + len(probes), "point")
    missing = [key for key in points if key not in found]
    if missing or len(found) != len(points):
        raise SummerError(f"the run printed {len(found)} of {len(points)} codes")
    return gain, operating, found


def read_vds(text, codes):
    """Each threshold code's bit-source drain-source voltages from a run's log: {code: array}, the
    threshold's sources then the copy's, bit 0 first. A missing, repeated or garbled line fails."""
    count = sum(len(sources) for sources in BIT_SOURCES.values())
    found = {}
    for code, rest in VDS_LINE.findall(text):
        if int(code) in found:
            raise SummerError(f"two source voltage lines for threshold code {code}")
        found[int(code)] = np.array(numbers(rest, count, "source voltage"))
    missing = sorted(set(codes) - set(found))
    if missing or len(found) != len(set(codes)):
        raise SummerError(f"the run printed source voltages for {len(found)} of {len(set(codes))} threshold codes")
    return found


def source_vds_min(vds):
    """The least drain-source voltage of any threshold bit source and of any copy source that is on,
    over the codes of {code: array} from read_vds: {"threshold": mV, "copy": mV}. A source whose bit
    is off has its switch open and counts for nothing; code zero turns none on."""
    least = {}
    for code, values in vds.items():
        on = lane.bits(abs(code), 8)
        for index, group in enumerate(BIT_SOURCES):
            taken = [values[8 * index + bit] for bit in range(8) if on[bit]]
            if taken:
                least[group] = min(least.get(group, np.inf), min(taken))
    if sorted(least) != sorted(BIT_SOURCES):
        raise SummerError("no threshold code turns a bit source on")
    return {group: float(value) for group, value in least.items()}


def curves(gain, operating, found, probes, dacs=tuple(DACS)):
    """The dict that dac_curves returns."""
    result = {"gain": gain, "operating_point": operating}
    for dac, (_, sign, full) in ((dac, DACS[dac]) for dac in dacs):
        codes = np.arange(-full if sign else 0, full + 1)
        if dac == "weight":
            output = np.array([[found[(dac, code, level)][1] for code in codes] for level in DFE_LEVELS])
        else:
            output = np.array([found[(dac, code, None)][1] for code in codes])
        result[dac] = (codes, output)
        nodes = {}
        for node in SUM_NODES[dac]:
            column = 2 + probes.index(node)
            nodes[node] = min(values[column] for (name, code, _), values in found.items()
                              if name == dac and abs(code) == full)
        result[f"{dac}_sum_nodes_mv"] = nodes
    return result


def dac_curves(header_text, netlist_path, folder, seed=None, codes=None, dacs=tuple(DACS)):
    """Each DAC's curve from operating points: {"threshold", "trim", "weight": (codes, output mV)},
    the output the summer's differential output at the operating input (the pad at the middle
    reference, so the preamp's inputs are equal). The weight's output has a row for each DFE level 0
    to 3 (the other phase's previous symbol on d0 to d2). Each DAC is swept with the others at codes
    ({dac: code}, zero by default) and, for threshold and trim, the DFE pairs balanced with both
    inputs high. Also "gain", the summer's small-signal differential gain there, "operating_point",
    and each DAC's least sum-node voltages at full code, and with the threshold swept
    "threshold_source_vds_mv", the least drain-source voltage of its bit sources and of its copy's
    sources that are on at any code. seed None is the nominal circuit, else every
    rx_summer device gets its threshold shift of that seed. dacs names the DACs swept, all by default."""
    unknown = sorted(set(dacs) - set(DACS))
    if unknown or not dacs:
        raise SummerError(f"no DAC to sweep in {', '.join(unknown) or 'an empty list'}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist_path = Path(netlist_path).resolve()
    cells = {name: ([port for port in ports if port.lower() != "params:"], devices)
             for name, (ports, devices) in offset.subcircuits(netlist_path.read_text()).items()}
    missing = [cell for cell in CELLS if cell not in cells]
    if missing:
        raise SummerError(f"the netlist has no {', '.join(missing)}")
    shifts = {} if seed is None else mismatch(seed, cells)
    points = sweep_points(dacs)
    held = held_codes(codes)
    name = "nominal" if seed is None else f"seed{seed}"
    environment = spice.init_folder(folder)
    parts = groups(points)
    starts = {group: max(members, key=lambda point: abs(point[1])) for group, members in parts.items()}
    logs = [spice.run(start_deck(header_text, netlist_path, cells, shifts, held, starts), folder,
                      name=f"{name}_start", minutes=5, env=environment)]
    pad, nodes = start_values(logs[0], starts)
    for group, members in parts.items():
        logs.append(spice.run(deck(header_text, netlist_path, cells, shifts, members, held, pad, starts[group],
                                   nodes[group]),
                              folder, name=f"{name}_{group}", minutes=10, env=environment))
    text = "\n".join(logs)
    gain, operating, found = read_run(text, PROBES, points)
    result = curves(gain, operating, found, PROBES, dacs)
    if "threshold" in dacs:
        result["threshold_source_vds_mv"] = source_vds_min(
            read_vds(text, [code for dac, code, _ in points if dac == "threshold"]))
    return result


# measurements

def steps(codes, output):
    """Each step between neighbouring codes of a curve, in the curve's own direction (the sign of its
    whole span), so that a backward step is negative."""
    codes = np.asarray(codes)
    output = np.asarray(output, dtype=float)
    if output.ndim != 1 or output.size < 2 or output.size != codes.size or np.any(np.diff(codes) != 1):
        raise SummerError("a curve needs one output for each of two or more consecutive codes")
    if not np.all(np.isfinite(output)):
        raise SummerError("a curve holds a value that is not finite")
    span = output[-1] - output[0]
    if span == 0:
        raise SummerError("a curve with no span has no direction")
    return np.diff(output) * np.sign(span)


def step_figures(codes, output):
    """Largest and smallest step (in the curve's direction) and the count of backward steps."""
    taken = steps(codes, output)
    return {"step_max": float(taken.max()), "step_min": float(taken.min()), "backward": int(np.sum(taken < 0))}


def worst(rows):
    """Over runs of one DAC's figures: the largest step_max, the smallest step_min and sum node, and the
    sum of backward steps."""
    if not rows:
        raise SummerError("no runs to take the worst of")
    return {"step_max": max(row["step_max"] for row in rows), "step_min": min(row["step_min"] for row in rows),
            "backward": sum(row["backward"] for row in rows), "sum_node": min(row["sum_node"] for row in rows)}


def least_source_vds(results):
    """Over runs: the least drain-source voltage of the threshold's bit sources and of its copy's,
    {"threshold": mV, "copy": mV}, each from whichever run holds it."""
    rows = [result["threshold_source_vds_mv"] for result in results]
    if not rows:
        raise SummerError("no runs to take the least source voltage of")
    return {group: min(row[group] for row in rows) for group in BIT_SOURCES}


def run_figures(result):
    """Each DAC's step figures over every curve it has, at the summer output and referred to its
    input through the gain, and its least sum node at full code."""
    figures = {}
    for dac in (dac for dac in DACS if dac in result):
        codes, output = result[dac]
        rows = [step_figures(codes, curve) for curve in np.atleast_2d(output)]
        figures[dac] = {"step_max": max(row["step_max"] for row in rows),
                        "step_min": min(row["step_min"] for row in rows),
                        "backward": sum(row["backward"] for row in rows),
                        "sum_node": min(result[f"{dac}_sum_nodes_mv"].values())}
    return figures


def bench_run(header, netlist, folder, seeds, jobs, dacs=tuple(DACS)):
    started = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    header_text = Path(header).read_text()
    runs = [None] + list(seeds)
    results, failures = {}, []
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {seed: pool.submit(dac_curves, header_text, netlist, folder, seed, None, dacs) for seed in runs}
        for seed, future in futures.items():
            try:
                results[seed] = future.result()
            except (spice.SimulationError, SummerError, offset.OffsetError, OSError) as error:
                failures.append(f"{'nominal' if seed is None else f'seed {seed}'}: {error}")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - started
    figures = {}
    if None in results:
        nominal = results[None]
        figures["summer_gain"] = nominal["gain"]
        for dac in dacs:
            codes, output = nominal[dac]
            span = np.atleast_2d(output)
            figures[f"summer_{dac}_full_scale_mv"] = float(np.max(np.abs(span[:, -1] - span[:, 0]))) / 2
    per_run = {seed: run_figures(result) for seed, result in results.items()}
    for dac in dacs:
        rows = [figure[dac] for figure in per_run.values()]
        if rows:
            taken = worst(rows)
            gain = min(result["gain"] for result in results.values())
            figures[f"summer_{dac}_step_max_mv"] = taken["step_max"]
            figures[f"summer_{dac}_step_min_mv"] = taken["step_min"]
            figures[f"summer_{dac}_step_max_input_mv"] = taken["step_max"] / gain
            figures[f"summer_{dac}_backward_steps"] = taken["backward"]
            figures[f"summer_{dac}_sum_node_min_mv"] = taken["sum_node"]
    if "threshold" in dacs and results:
        least = least_source_vds(list(results.values()))
        figures["summer_threshold_source_vds_min_mv"] = least["threshold"]
        figures["summer_threshold_copy_source_vds_min_mv"] = least["copy"]
    if per_run:
        figures["summer_backward_steps"] = sum(figures[f"summer_{dac}_backward_steps"] for dac in dacs)
        figures["summer_sum_node_min_mv"] = min(figures[f"summer_{dac}_sum_node_min_mv"] for dac in dacs)
    figures["seeds"] = len([seed for seed in results if seed is not None])
    figures["sigma_one_fin_mv"] = 1e3 * SIGMA_ONE_FIN
    figures["failures"] = len(failures)
    figures["cpu_seconds"] = cpu
    return figures, failures


REQUIRED = ("summer_backward_steps", "summer_sum_node_min_mv", "cpu_seconds")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m escarp.summer")
    parser.add_argument("--corner", help="hand run at a locked corner, without the sign-off tool")
    parser.add_argument("--out", default=None)
    parser.add_argument("--seeds", type=int, default=len(SEEDS), help="how many of the fixed seeds to run")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at a time")
    parser.add_argument("--dacs", default=",".join(DACS), help="the DACs swept, comma-separated")
    arguments = parser.parse_args(argv)
    dacs = tuple(name for name in arguments.dacs.split(",") if name)
    if not dacs or any(name not in DACS for name in dacs):
        raise SystemExit(f"summer: --dacs takes names from {', '.join(DACS)}")
    if not 0 <= arguments.seeds <= len(SEEDS):
        raise SystemExit(f"summer: --seeds must lie between 0 and {len(SEEDS)}")
    if arguments.corner:
        folder = Path(arguments.out or ROOT / "build" / "summer" / arguments.corner).resolve()
        header, netlist = spice.hand_folder(folder, arguments.corner, CELLS)
    else:
        header, netlist, folder = spice.signoff_inputs("summer")
    figures, failures = bench_run(header, netlist, folder, SEEDS[:arguments.seeds], arguments.jobs, dacs)
    for name, number in figures.items():
        print(f"{name} = {number:.6g}")
    if failures:
        raise SystemExit("summer: " + "; ".join(failures))
    unread = [name for name in REQUIRED if name not in figures or not np.isfinite(figures[name])]
    if unread:
        raise SystemExit(f"summer: no finite figure for {', '.join(unread)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
