"""Parameters of the byte model at one corner, from the block benches: python3 -m escarp.params --corner tt

Writes build/model/params_CORNER.txt, or with --case the small file tests/cases/model_params_CORNER.txt
that the logic bench reads. Every line is `name index value`, followed by the bench run it came from.
"""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

from escarp import cascade, crossed, spice, waveform

ROOT = spice.ROOT

BENCHES = ["rx_summer", "rx_preamp", "rx_vref", "rx_slicer", "dfe_loop", "rx_strobe", "rx_clkdiv", "driver"]
UI_PS = 125.0
PULSE_STEP_PS = 5.0
PULSE_UI_BEFORE = 2          # UI of the pulse kept ahead of its rise
PULSE_UI_LENGTH = 14
COARSE, FINE = 10, 32
SHAPE_COARSE = 5            # the coarse code whose fine curve the model takes
# the fine codes of that curve that the model measures; it interpolates the others, which moves no
# code by more than 0.29 and 0.20 ps against the bench's whole curve at its 2 ps steps at tt and ss
# (spans of 34 and 45 ps), where every fourth code moved them by 0.31 and 0.18 ps. One code either
# side of the middle code takes the strobe cut's scan from 15 windows to 13.
SHAPE_FINES = (0, 7, 16, 24, 31)
PHASES = ("even", "odd")

# What the model reads from each block bench, beside the strobe's delay table
MODEL_FIGURES = {
    "rx_summer": ["thr_step_zero_v", "thr_full_scale_v", "summer_tau_s"],
    "rx_preamp": ["gain_thr_mid", "trim_range_pad_v", "dfe_h1_step_pad_v", "offset_sigma_pad_v"],
    "rx_vref": ["vref_min", "vref_max"],
    "rx_slicer": ["slicer_delay_20mv"],
    "dfe_loop": ["dfe_loop_time"],
    "rx_strobe": ["wake_time"],
    "rx_clkdiv": ["clkdiv_delay", "clkdiv_start_a"],
    "driver": ["level0", "level1", "level2", "level3"],
}

# Assumptions of the model, not bench figures; a rate or margin from the model states them.
ASSUMED = [
    ("noise_mv", 0, 0.5, "assumed: random noise at each slicer input, rms, referred to the pad"),
    ("jitter_ps", 0, 0.5, "assumed: random jitter of each sampling edge, rms"),
    ("threshold_gain_sigma", 0, 0.03, "assumed: gain error of each threshold DAC, one sigma"),
]


class ParameterError(RuntimeError):
    pass


class StrobeSettlingError(ParameterError):
    """The strobe deck's clocks still move over its last edges."""


def figure(figures, name, source):
    if name not in figures:
        raise ParameterError(f"{source} printed no {name}")
    value = figures[name]
    if not np.isfinite(value):
        raise ParameterError(f"{source} printed {name} = {value}")
    return float(value)


def strobe_delays(text):
    """Each phase's delay (ps) by code, {phase: {(coarse, fine): delay}}, from the rx_strobe bench's
    'code COARSE FINE EVEN ODD' lines, or from the model's cut of it, whose phases scan codes of their
    own ('even code COARSE FINE DELAY' and 'odd code ...' lines): a code that one phase lacks is then
    the other phase's delay there less the phases' mean difference at the codes that both measured."""
    found = {phase: {} for phase in PHASES}
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["code"]:
            phases, numbers = PHASES, words[1:]
        elif words[:2] in (["even", "code"], ["odd", "code"]):
            phases, numbers = (words[0],), words[2:]
        else:
            continue
        if len(numbers) != 2 + len(phases):
            raise ParameterError(f"garbled strobe line {line!r}")
        try:
            coarse, fine = int(numbers[0]), int(numbers[1])
            delays = [float(number) for number in numbers[2:]]
        except ValueError as error:
            raise ParameterError(f"garbled strobe line {line!r}") from error
        # a window whose edge the bench did not find reads as a delay of -1 s
        if not (0 <= coarse <= COARSE and 0 <= fine < FINE) or not all(np.isfinite(delays)) or min(delays) <= 0:
            raise ParameterError(f"strobe line out of range {line!r}")
        for phase, delay in zip(phases, delays):
            found[phase][(coarse, fine)] = delay
    even, odd = (found[phase] for phase in PHASES)
    if set(even) != set(odd):
        shared = set(even) & set(odd)
        if not shared:
            raise ParameterError("the rx_strobe run's phases share no code, so one phase's delays cannot fill the other's")
        difference = float(np.mean([odd[code] - even[code] for code in shared]))
        for code in set(odd) - set(even):
            even[code] = odd[code] - difference
        for code in set(even) - set(odd):
            odd[code] = even[code] + difference
    return found


def strobe_table(text, fines=None):
    """Each phase's delay (ps) by code from the rx_strobe bench's lines (strobe_delays): fine 0 and 31
    at every coarse code, and the fine curve of coarse SHAPE_COARSE as a fraction of its span at every
    fine code: measured at each, or with fines (such as SHAPE_FINES, for the model bench's cut of the
    scan) measured at those and interpolated between them."""
    measured = strobe_delays(text)
    table = {}
    for phase in PHASES:
        delays = measured[phase]
        try:
            low = [delays[(coarse, 0)] for coarse in range(COARSE + 1)]
            high = [delays[(coarse, FINE - 1)] for coarse in range(COARSE + 1)]
            taken = tuple(range(FINE)) if fines is None else tuple(fines)
            sweep = np.interp(np.arange(FINE), taken, [delays[(SHAPE_COARSE, fine)] for fine in taken])
        except KeyError as error:
            raise ParameterError(f"the rx_strobe bench printed no delay at code {error.args[0]}") from None
        if sweep[-1] <= sweep[0]:
            raise ParameterError(f"the {phase} fine sweep at coarse {SHAPE_COARSE} does not grow")
        shape = [float((value - sweep[0]) / (sweep[-1] - sweep[0])) for value in sweep]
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


# Both aggressors of the read path step by one level at this instant, once the victim's step has
# settled inside its pulse window, so that one transient gives the victim's pulse and the crosstalk.
AGGRESSOR_STEP = 2.3e-9
# Fine DC sweep of the bench driver for the transfer from pad to summer output, half a level beyond
# levels 0 and 3; 0.5 mV at the pad a point, over which the transfer is straight to well under a
# millivolt at the summer output.
TRANSFER_STEP = 1e-3
# The model's transient of the read path at steps of up to 2 ps, where the bench takes 1 ps, and its
# operating points by source stepping alone (SOLVER); --proof runs it both ways (READ_STEP_FULL).
READ_STEP, READ_STEP_FULL = 2e-12, 1e-12
# Source stepping alone, without ngspice's gmin stepping, as in the offset bench: each operating point
# in about a sixth of the CPU time, within 0.01 % at the summer deck's crossings at tt.
SOLVER = ".options noopiter gminsteps=0"


def read_path_deck(header, vddq, step=READ_STEP):
    """The read-path step bench of escarp/cascade.py with both aggressors' near ends stepped by a level
    at AGGRESSOR_STEP, a fine DC sweep from pad to summer output written to transfer.txt, and its
    transient at steps of up to step; a bench whose aggressor or transient lines have changed fails."""
    deck = cascade.read_path_deck(header, vddq)
    level = vddq / 3
    source = (f"Vagg aggdrive vq pwl(0 0 {AGGRESSOR_STEP:g} 0 {AGGRESSOR_STEP + cascade.EDGE:g} {{vddq/3}})\n")
    sweep = (f"dc vlevel {-1.5 * level:.6g} {2.5 * level:.6g} {TRANSFER_STEP:g}\n"
             "let vsumdc = v(sum_p) - v(sum_n)\n"
             "wrdata transfer.txt v(pad) vsumdc\n")
    tran = f"tran 1p {cascade.STOP:g} 0 1p\n"
    cuts = [("Ragg0 agg1near vq 48\n", "Ragg0 agg1near aggdrive 48\n" + source),
            ("Ragg2 agg2near vq 48\n", "Ragg2 agg2near aggdrive 48\n"),
            (tran, "set wr_singlescale\nset wr_vecnames\n" + sweep + f"tran 1p {cascade.STOP:g} 0 {step:g}\n")]
    if step != READ_STEP_FULL:
        cuts.append((".control\n", SOLVER + "\n.control\n"))
    for old, new in cuts:
        if deck.count(old) != 1:
            raise ParameterError(f"the read path bench has changed: no single {old.strip()!r}")
        deck = deck.replace(old, new)
    return deck


def linearised(value, pad, out):
    """The pad voltage whose settled summer output is value: the read path's summer output taken back
    through its own DC transfer (pad, out), so that the pulse response sums linearly ahead of the
    summer's compression. A transfer that does not rise everywhere, or an output outside it, fails."""
    pad, out, value = (np.asarray(array, dtype=float) for array in (pad, out, value))
    if pad.ndim != 1 or pad.shape != out.shape or pad.size < 10 or not np.all(np.diff(pad) > 0):
        raise ParameterError("the pad-to-summer transfer is empty or its pad voltage does not rise")
    if not np.all(np.diff(out) > 0):
        raise ParameterError("the pad-to-summer transfer does not rise everywhere, so it has no inverse")
    if value.min() < out[0] or value.max() > out[-1]:
        raise ParameterError(f"the summer output {1e3 * value.min():.1f} to {1e3 * value.max():.1f} mV leaves its "
                             f"DC transfer {1e3 * out[0]:.1f} to {1e3 * out[-1]:.1f} mV")
    return np.interp(value, out, pad)


def crosstalk_window(time, pulse, step=PULSE_STEP_PS * 1e-12):
    """An aggressor's crosstalk pulse from its own source edge for PULSE_UI_LENGTH UI on a grid of step."""
    grid = step * np.arange(int(round(PULSE_UI_LENGTH * UI_PS * 1e-12 / step)))
    if grid[-1] > time[-1]:
        raise ParameterError("the step record ends before the crosstalk window")
    return np.interp(grid, time, pulse)


def read_path(corner, folder, header=None, step=READ_STEP):
    """Pad levels, gain, linearised pulse response, crosstalk and pad delay of channel, termination,
    preamp and summer (the read path step bench of escarp/cascade.py with its aggressors stepped),
    referred to the pad. The summer output is taken back through the bench's own DC transfer from
    pad to summer output, so that the pulses sum linearly ahead of the compression, which the model
    applies at each slicer from the summers' transfer at their codes."""
    header = header or spice.corner_header(corner)
    vddq = float(spice.parameters(header).get("vddq", "0.7"))
    read_folder = Path(folder) / "read_path"
    read_folder.mkdir(parents=True, exist_ok=True)
    log = spice.run(read_path_deck(header, vddq, step), read_folder, "read_path", 60, spice.init_folder(read_folder))
    read = spice.values(log)
    source = f"read path step bench at {corner} (escarp.cascade with its aggressors stepped, {shown_path(read_folder)})"
    pads = [figure(read, f"pad_level{k}", source) for k in range(4)]
    outs = [figure(read, f"summer_level{k}", source) for k in range(4)]
    gain = (outs[2] - outs[1]) / (pads[2] - pads[1])
    transfer = waveform.read_wrdata(read_folder / "transfer.txt", ["v(pad)", "vsumdc"], scale="v-sweep")
    record = waveform.read_wrdata(read_folder / "read_step.txt", ["v(pad)", "vsum"])
    equivalent = linearised(record["vsum"], transfer["v(pad)"], transfer["vsumdc"])
    time, pulse = cascade.pulse_from_step(record["time"], equivalent, cascade.STEP_START)
    start, values = pulse_window(time, pulse)
    if cascade.STEP_START + start + PULSE_UI_LENGTH * UI_PS * 1e-12 > AGGRESSOR_STEP:
        raise ParameterError("the victim's pulse window reaches the aggressors' step")
    time, step = cascade.pulse_from_step(record["time"], equivalent, AGGRESSOR_STEP)
    # both aggressors stepped together, each coupled alike to the victim between them
    crosstalk = crosstalk_window(time, step / 2)
    pad = record["v(pad)"]
    after = record["time"] >= cascade.STEP_START
    settled = np.interp(AGGRESSOR_STEP, record["time"], pad)
    middle = (pad[after][0] + settled) / 2
    pad_delay = crossing_time(record["time"][after], pad[after], middle) - cascade.STEP_START
    return pads, gain, start, values, crosstalk, pad_delay, source


# The strobe and the slicers' sampling instant in the slice. The rx_strobe bench drives its pads
# with ideal 40 ps edges and loads its clocks with inverters standing in for the slicers and
# deserialisers; in the slice each clock drives four StrongARM slicers and four deserialisers, and
# the pads see the read driver's edges over the strobe lines. At ss the clock came 7.4 ps later with
# the slice's loads than with the bench's stand-ins (this deck at one code, run both ways), and its
# 20-80 % rise took 23.5 ps against the bench's 11.4 ps; in all the clock comes 8.4, 11.4 and 7.3 ps
# later at tt, ss and ff than the bench's table at the model's 5 ps steps gives at the same code.
# The strobe deck gives the strobe's own line delay and each phase's pad-to-clock delay in the slice
# at REFERENCE_CODE; the model adds that delay less the bench's at the same code to every code of
# the bench's table.
# the slicer bank's routes at rx_slice's own wire factor, the doubled view that the lane signs off; the
# margins' views set it over
WIRE_PARAM = ".param wire_factor=2"
REFERENCE_CODE = (5, 16)     # the rx_strobe bench's middle code, held through its wake and pause
STROBE_START = 1.1e-9        # the lane's read start; the strobe's edges are at the symbols' centres
# The clocks settle slowly after the cold start, by about 0.01 ps a symbol at its end: over 36 symbols
# and their last 8 edges the deck's delays come within 0.26 ps at tt and ss of those over 48 symbols
# and their last 12 (the earlier deck's records at both corners, cut after the run). --proof runs
# both (STROBE_FULL).
STROBE_SYMBOLS = 36
STROBE_KEPT = 8              # the last edges of each phase, past the clocks' settling
# At two crossings (ss at 0 C, and ff with slow passives) the clocks start later after the cold start
# and still moved by 18 and 5.8 ps over the last 8 edges of 36 symbols, about halving the rest each
# edge (model bench runs of make crossed); such a deck runs again over twice the symbols.
STROBE_LONGER = 2
STROBE_FULL = (48, 12)
STROBE_STEP = 3e-12          # the lane's main step
CODE_OHMS = 5e3              # a register output holding a static code, as in the lane


def pwl_card(name, node, points):
    pairs = " ".join(f"{t:.6g} {v:.6g}" for t, v in points)
    return f"{name} {node} 0 PWL({pairs})"


def strobe_points(count, high):
    """The lane's true strobe leg: high through the first symbol's centre, then a level each UI from
    the symbols' centres with 25 ps edges, falling first."""
    points = [(0.0, high)]
    for k in range(1, count):
        change = STROBE_START + UI_PS * 1e-12 / 2 + k * UI_PS * 1e-12
        points += [(change, high * ((k - 1) % 2 == 0)), (change + cascade.EDGE, high * (k % 2 == 0))]
    return points


def held_code(port, bit):
    return f"R{port} {port} {'code_high' if bit else 'code_low'} {CODE_OHMS:g}\nC{port} {port} 0 1f"


def strobe_deck(header, vddq, code=REFERENCE_CODE, symbols=STROBE_SYMBOLS):
    """The strobe pair from the read driver over its lines into rx_strobe at one code for both phases,
    with rx_bias, the divider and each clock's four slicers and four deserialisers and their routes
    as the slice has them; strobe.txt holds the pads and both clocks."""
    circuits = ROOT / "circuits"
    coarse, fine = code
    ports = []
    for phase in PHASES:
        ports += [(f"{phase}_coarse{k}", int(k <= coarse)) for k in range(1, COARSE + 1)]
        ports += [(f"{phase}_fine{k}", (fine >> k) & 1) for k in range(5)]
    stop = STROBE_START + symbols * UI_PS * 1e-12
    points = strobe_points(symbols, vddq)
    lines = ["ESCARP strobe in the slice: read driver over the strobe lines into rx_strobe and the slice's clock loads",
             *[f".include {circuits / name}.sp" for name in ("rx_strobe", "rx_bias", "rx_clkdiv", "rx_slicer", "rx_deser4")],
             f".include {ROOT / 'benches' / 'channel.sp'}",
             ".param vdd=0.7 vddq=0.7 rfactor=1 cfactor=1", WIRE_PARAM,
             "Vdd vdd 0 PWL(0 0 50p {vdd})", "Vhigh code_high 0 PWL(0 0 50p {vdd})", "Vlow code_low 0 0",
             "* slicer inputs held at the summers' common mode with 20 mV between them",
             "Vinp inp 0 {0.64*vdd+0.01}", "Vinn inn 0 {0.64*vdd-0.01}",
             "* each leg from 48 ohm with its 200 fF near pad, over a copy of the victim line",
             pwl_card("Vdqsp", "dqsp_src", points),
             pwl_card("Vdqsn", "dqsn_src", [(t, vddq - v) for t, v in points]),
             "Rdqsp dqsp_src dqsp_near 48", "Rdqsn dqsn_src dqsn_near 48",
             "Cdqsp_near dqsp_near 0 200f", "Cdqsn_near dqsn_near 0 200f",
             "Xlp dqsp_near dqs_p 0 line", "Xln dqsn_near dqs_n 0 line", "Cdqsp dqs_p 0 200f", "Cdqsn dqs_n 0 200f",
             *[held_code(port, bit) for port, bit in ports + [("en", 1)]],
             "Vrst rst_src 0 PWL(0 {vdd} 2n {vdd} 2.02n 0)", "Rrst rst_src rst 1k",
             "Xbias en nbias vdd 0 rx_bias",
             "Xstrobe dqs_p dqs_n en " + " ".join(port for port, _ in ports) + " nbias clk_even clk_odd vdd 0 rx_strobe",
             "Cr_clk_even clk_even 0 {3f*cfactor*wire_factor}", "Cr_clk_odd clk_odd 0 {3f*cfactor*wire_factor}",
             "Xdiv clk_even rst clk1g vdd 0 rx_clkdiv"]
    for phase, clock in (("e", "clk_even"), ("o", "clk_odd")):
        for k in range(4):
            name = f"{phase}{k}"
            lines += [f"Xk{name} inp inn {clock} {name}_q {name}_qb vdd 0 rx_slicer",
                      f"Xd{name} {name}_q {clock} clk1g {name}_q0 {name}_q1 {name}_q2 {name}_q3 vdd 0 rx_deser4",
                      f"Cr_{name}_q {name}_q 0 {{1f*cfactor*wire_factor}}", f"Cr_{name}_qb {name}_qb 0 {{1f*cfactor*wire_factor}}"]
    lines += [".options method=gear noopiter rshunt=1e10 reltol=2e-3 trtol=10 itl4=40 klu",
              f".tran {STROBE_STEP:.3g} {stop:.6g} uic", ".control", "set wr_singlescale", "set wr_vecnames",
              "save v(dqs_p) v(dqs_n) v(clk_even) v(clk_odd)", "run",
              "wrdata strobe.txt v(dqs_p) v(dqs_n) v(clk_even) v(clk_odd)", "echo escarp deck done", ".endc", "",
              header.rstrip("\n"), ".end"]
    return "\n".join(lines) + "\n"


def strobe_timing(record, vdd, kept=STROBE_KEPT):
    """(strobe line delay, {phase: pad-to-clock delay}, clock 20-80 % rise) in s from the strobe deck's
    record: the pads' differential crossings after each source edge, and each phase's clock crossing
    vdd/2 after its own pad crossing (rising pads for the even clock, falling for the odd), over the
    last kept edges. A record with too few edges, or with a clock that does not follow its
    pads within one strobe period, fails."""
    time = record["time"]
    pads = record["v(dqs_p)"] - record["v(dqs_n)"]
    ui = UI_PS * 1e-12
    first = STROBE_START + ui / 2
    timing = {}
    line = []
    for phase, edge, clock, sense in (("even", "rise", "v(clk_even)", 2), ("odd", "fall", "v(clk_odd)", 1)):
        crossings = waveform.crossings(time, pads, 0.0, edge)
        # none comes before the first source edge but the lines' charging from a cold start
        crossings = crossings[crossings > first + ui]
        clocks = waveform.crossings(time, record[clock], vdd / 2, "rise")
        if crossings.size < kept + 2 or clocks.size < kept:
            raise ParameterError(f"the strobe deck has {crossings.size} {edge} pad crossings and {clocks.size} {phase} clocks")
        delays = []
        for clock_edge in clocks[-kept:]:
            # the clock follows its pad crossing by more than a strobe period at most codes
            before = crossings[crossings < clock_edge]
            if before.size < 3:
                raise ParameterError(f"the {phase} clock at {clock_edge:.4g} s has no pad crossing ahead of it")
            delays.append(clock_edge - before[-1])
        # the true leg falls at the odd source edges, so crossing j of this sense follows edge sense + 2j
        sources = first + ui * (sense + 2 * np.arange(crossings.size))
        line += list((crossings - sources)[-kept:])
        timing[phase] = np.array(delays)
    if np.ptp(line) > 3e-12:
        raise ParameterError("the strobe's pad crossings move by more than 3 ps against their source edges")
    line = float(np.mean(line))
    if not 0.2e-9 < line < 0.4e-9:
        raise ParameterError(f"the strobe's pad crossing lies {1e12 * line:.1f} ps after its source edge")
    period = 2 * ui
    # each delay is the whole delay less whole periods; the bench's table gives the whole periods
    delays = {phase: float(np.mean(values)) for phase, values in timing.items()}
    if any(np.ptp(values) > 3e-12 for values in timing.values()):
        raise StrobeSettlingError("the strobe deck's clocks move by more than 3 ps over its last edges")
    rising = waveform.crossings(time, record["v(clk_even)"], 0.2 * vdd, "rise")
    upper = waveform.crossings(time, record["v(clk_even)"], 0.8 * vdd, "rise")
    rise = float(np.mean([upper[upper > low][0] - low for low in rising[-kept:-1]]))
    if not 0 < rise < period / 4:
        raise ParameterError(f"the even clock rises in {1e12 * rise:.1f} ps")
    return line, delays, rise


def strobe_in_slice(corner, folder, header=None, symbols=STROBE_SYMBOLS, kept=STROBE_KEPT):
    """The strobe line delay, each phase's pad-to-clock delay modulo the strobe period at
    REFERENCE_CODE, and the clock's rise, from the strobe deck over symbols and its last kept edges;
    and the deck's source. A deck whose clocks have not settled over its last edges runs once more
    over STROBE_LONGER times the symbols, and fails if they still have not."""
    header = header or spice.corner_header(corner)
    values = spice.parameters(header)
    vdd, vddq = float(values.get("vdd", "0.7")), float(values.get("vddq", "0.7"))
    deck_folder = Path(folder) / "strobe_slice"
    deck_folder.mkdir(parents=True, exist_ok=True)
    counts = (symbols, STROBE_LONGER * symbols)
    for count in counts:
        spice.run(strobe_deck(header, vddq, symbols=count), deck_folder, "strobe_slice", 20, spice.init_folder(deck_folder))
        record = waveform.read_wrdata(deck_folder / "strobe.txt", ["v(dqs_p)", "v(dqs_n)", "v(clk_even)", "v(clk_odd)"])
        source = f"strobe deck at {corner} over {count} symbols (escarp/params.py, {shown_path(deck_folder)})"
        try:
            line, delays, rise = strobe_timing(record, vdd, kept)
        except StrobeSettlingError as error:
            if count == counts[-1]:
                raise StrobeSettlingError(f"{error}, over {count} symbols too") from None
            continue
        return line, delays, rise, source


def whole_delay(delay, bench_ps, period_ps=2 * UI_PS):
    """A pad-to-clock delay known modulo the strobe period (ps), as the whole delay nearest the bench's."""
    return delay + period_ps * round((bench_ps - delay) / period_ps)


# The slicer's sampling instant against its clock. A StrongARM integrates its input from the moment
# its tail turns on until it regenerates, so it decides on the summer output some picoseconds after
# its clock crosses vdd/2, where the lane measures its eye. The aperture deck toggles the pad of one
# preamp and two summers once each clock period, at a swept time; one summer feeds a clocked slicer,
# the other one whose clock is held low, which gives the summer output's crossing free of kickback.
# The sampling instant is where the decision flips from the new value to the old, against that
# crossing. The clock is the slice's even clock (clock_cards): a ramp into a copy of the delay line's
# last tap, rx_strobe's clock driver, and the loads that rx_slice puts on that clock. The toggles step
# by 1 ps, so each sense steps by 2 ps and the two senses' steps lie 1 ps apart; that moved the
# instant by 0.5 ps at tt and ss against steps of 0.5 ps (the earlier deck's records with every other
# toggle of each sense). --proof runs both (APERTURE_STEP_FULL). In the CI run of ecc498c, over
# offsets of -2 to 16 ps, the decisions flipped between offsets of 0 and 2 ps at tt, 2 and 4 ps at ff,
# and at ss between -2 and 0 ps, on the sweep's first toggle of each sense, so the sweep now runs from
# -6 ps and ends at 10 ps, 6 ps past the latest flip; a flip outside it fails the deck.
APERTURE_FROM, APERTURE_TO, APERTURE_STEP = -6e-12, 10e-12, 1e-12
APERTURE_STEP_FULL = 0.5e-12
APERTURE_LEAD = 4            # clock periods ahead of the sweep
APERTURE_PAD_MV = 15.0       # the pad's step either side of the reference, about 65 mV at the summer
APERTURE_GUESS = 18e-12      # pad to summer-output crossing, to place the sweep; measured in the deck

# The last tap of the strobe's delay line, copied from rx_strobe: the 2-fin inverter of tap 15 with the
# second leg of coarse cell 10, off as at every code below 10, and their wire loads. The slicer and DFE
# loop benches hold the same text. A copy and not a resistor for the tap's output impedance, so that
# the clock driver's input has an inverter's edge into the tap's own load.
STROBE_TAP = """.subckt strobe_tap in tap vdd vss
Ntap_p tap in vdd vdd pmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Ntap_n tap in vss vss nmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nswitch tap code plate vss nmos_lvt l=20n nfin=7 asej=5.11e-15 adej=5.11e-15 psej=3.78e-07 pdej=3.78e-07
Nhold plate code vdd vdd pmos_lvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Ncap vdd plate vdd vdd pmos_lvt l=20n nfin=28 asej=2.044e-14 adej=2.044e-14 psej=1.512e-06 pdej=1.512e-06
Rcode code vss 5k
Ccode code vss 1f
Cw_tap tap vss {0.15f*cfactor}
Cw_plate plate vss {0.15f*cfactor}
.ends"""
# The ramp into the copied tap, 0 to 100 %: 9.6 ps from 20 to 80 %, where the line's last taps take 8
# to 13 ps at tt and ss (the strobe deck at code 5/16).
TAP_RAMP = 16e-12
# The clock deck's clocks: its delay from the ramp is taken at the last, and the others must agree
CLOCK_DECK_CLOCKS = 3
CLOCK_FIRST = 0.5e-9         # the first clock instant of the clock and aperture decks
CLOCK_SPREAD = 1e-12         # most that the clock deck's delays may move from clock to clock


def clock_cards(driver_delay, instants, held):
    """The slice's even clock on node clk, crossing vdd/2 near the periodic instants when driver_delay
    (s) is the delay from each ramp's middle to that crossing: the ramp from 50 ohm into STROBE_TAP,
    rx_strobe_driver, the divider held in reset, the route, and held slicers at 20 mV from the summers'
    common mode through their 6 kohm outputs, each with its deserialiser. The deck adds the slicer under
    test and its deserialiser, if any, so that the clock carries four of each as in rx_slice."""
    period, ui = 2 * UI_PS * 1e-12, UI_PS * 1e-12
    delay = instants[0] - driver_delay - TAP_RAMP / 2
    cards = ["* the slice's even clock: a ramp into the copy of the delay line's last tap, rx_strobe's",
             "* clock driver and the even clock's four slicers, four deserialisers, divider and route",
             STROBE_TAP,
             f"Vtap tap_src 0 PULSE({{vdd}} 0 {delay:.6g} {TAP_RAMP:g} {TAP_RAMP:g} {ui - TAP_RAMP:.6g} {period:.6g})",
             "Rtap tap_src tap14 50", "Xtap tap14 tap15 vdd 0 strobe_tap", "Xdriver tap15 clk vdd 0 rx_strobe_driver",
             "Cr_clk clk 0 {3f*cfactor*wire_factor}", "Rrst hi rst 5k", "Xdiv clk rst clk1g_div vdd 0 rx_clkdiv",
             "Vkp kp 0 {0.64*vdd+0.01}", "Vkn kn 0 {0.64*vdd-0.01}"]
    for k in range(held):
        cards += [f"Rkp{k} kp kp{k} {{6k*rfactor}}", f"Rkn{k} kn kn{k} {{6k*rfactor}}",
                  f"Xslc_k{k} kp{k} kn{k} clk k{k}_q k{k}_qb vdd 0 rx_slicer",
                  f"Xdes_k{k} k{k}_q clk clk1g k{k}_q0 k{k}_q1 k{k}_q2 k{k}_q3 vdd 0 rx_deser4",
                  f"Cr_k{k}_q k{k}_q 0 {{1f*cfactor*wire_factor}}", f"Cr_k{k}_qb k{k}_qb 0 {{1f*cfactor*wire_factor}}"]
    return cards


def clock_deck(header):
    """The slice's even clock alone with its four slicers held, over CLOCK_DECK_CLOCKS periods with each
    ramp's middle at CLOCK_FIRST + k periods; its record clock.txt holds the clock."""
    circuits = ROOT / "circuits"
    period = 2 * UI_PS * 1e-12
    instants = [CLOCK_FIRST + period * k for k in range(CLOCK_DECK_CLOCKS)]
    lines = ["ESCARP slice clock: the copied last tap of the strobe's delay line, its clock driver and the even clock's loads",
             *[f".include {circuits / name}.sp" for name in ("rx_strobe", "rx_clkdiv", "rx_slicer", "rx_deser4")],
             ".param vdd=0.7 vddq=0.7 rfactor=1 cfactor=1", WIRE_PARAM,
             "Vdd vdd 0 {vdd}", "Vhi hi 0 {vdd}", "Vclk1g clk1g 0 0",
             *clock_cards(0.0, instants, 4),
             ".options method=gear noopiter rshunt=1e10 reltol=1e-3 klu",
             f".tran 0.5p {instants[-1] + period:.6g} 0 2p", ".control", "set wr_singlescale", "set wr_vecnames",
             "save v(clk)", "run", "wrdata clock.txt v(clk)", "echo escarp deck done", ".endc", "",
             header.rstrip("\n"), ".end"]
    return "\n".join(lines) + "\n", np.array(instants)


def clock_rise(time, clock, vdd, edges):
    """The clock's mean 20-80 % rise (s) over its rising edges that cross vdd/2 at edges; an edge
    without both crossings within a quarter period before and after fails."""
    low = waveform.crossings(time, clock, 0.2 * vdd, "rise")
    high = waveform.crossings(time, clock, 0.8 * vdd, "rise")
    quarter = UI_PS * 1e-12 / 2
    rises = []
    for edge in edges:
        before, after = low[(low <= edge) & (low > edge - quarter)], high[(high >= edge) & (high < edge + quarter)]
        if before.size == 0 or after.size == 0:
            raise ParameterError(f"the clock's edge at {edge:.4g} s has no 20-80 % rise within a quarter period")
        rises.append(after[0] - before[-1])
    return float(np.mean(rises))


def clock_timing(record, instants, vdd):
    """(delay, 20-80 % rise) in s of the clock deck's record: each clock's vdd/2 crossing after its
    ramp's middle at instants, the delay taken at the last; a clock missing within half a period, or
    delays that move by more than CLOCK_SPREAD, fail."""
    time, clock = record["time"], record["v(clk)"]
    edges = waveform.crossings(time, clock, vdd / 2, "rise")
    delays = []
    for instant in instants:
        after = edges[(edges > instant) & (edges < instant + UI_PS * 1e-12)]
        if after.size != 1:
            raise ParameterError(f"the clock deck has {after.size} rising clocks within half a period of {instant:.4g} s")
        delays.append(after[0] - instant)
    if np.ptp(delays) > CLOCK_SPREAD:
        raise ParameterError(f"the clock deck's delays move by {1e12 * np.ptp(delays):.2f} ps from clock to clock")
    return delays[-1], clock_rise(time, clock, vdd, np.array(delays) + instants)


def aperture_deck(header, vddq, driver_delay, step=APERTURE_STEP):
    """The aperture deck at the corner, whose record aperture.txt holds the clock, the pad, both
    summers' outputs and the clocked slicer's output; with the clock instants and the offsets swept.
    Each ramp of the clock comes driver_delay (s, from the clock deck) ahead of its clock instant."""
    circuits = ROOT / "circuits"
    period, ui = 2 * UI_PS * 1e-12, UI_PS * 1e-12
    offsets = np.arange(APERTURE_FROM, APERTURE_TO + step / 2, step)
    count = APERTURE_LEAD + offsets.size
    clocks = [CLOCK_FIRST + period * k for k in range(count)]
    reference = 0.75 * vddq
    step = APERTURE_PAD_MV * 1e-3
    pad_points, level = [(0.0, reference - step)], -1.0
    for k, instant in enumerate(clocks):
        offset = offsets[k - APERTURE_LEAD] if k >= APERTURE_LEAD else -60e-12
        change = instant - APERTURE_GUESS + offset - cascade.EDGE / 2
        pad_points += [(change, reference + level * step), (change + cascade.EDGE, reference - level * step)]
        level = -level
    zeros = " ".join(["lo"] * 19)
    lines = ["ESCARP slicer aperture: the pad of a preamp and two summers toggled against the clock of one slicer",
             *[f".include {circuits / name}.sp" for name in ("rx_bias", "rx_preamp", "rx_summer", "rx_slicer", "rx_deser4",
                                                              "rx_strobe", "rx_clkdiv")],
             ".param vdd=0.7 vddq=0.7 rfactor=1 cfactor=1", WIRE_PARAM,
             "Vdd vdd 0 {vdd}", "Vhi hi 0 {vdd}", "Vlo lo 0 0", "Ven en 0 {vdd}",
             *clock_cards(driver_delay, clocks, 3),
             "Vclk1g clk1g 0 0",
             "* the pad from the channel's 24 ohm with its 200 fF, toggled once each clock period",
             pwl_card("Vpad", "pad_src", pad_points), "Rpad pad_src pad 24", "Cpad pad 0 200f",
             f"Vref vref 0 {reference:.6g}",
             "Xbias en nbias vdd 0 rx_bias",
             "Xpre pad vref vref lo pre_p pre_n nbias vdd 0 rx_preamp",
             "Cr_pre_p pre_p 0 {2f*cfactor*wire_factor}", "Cr_pre_n pre_n 0 {2f*cfactor*wire_factor}",
             f"Xsum_a pre_p pre_n a_p a_n {zeros} lo hi lo hi lo hi nbias vdd 0 rx_summer",
             f"Xsum_b pre_p pre_n b_p b_n {zeros} lo hi lo hi lo hi nbias vdd 0 rx_summer",
             "Xslc_a a_p a_n clk a_q a_qb vdd 0 rx_slicer",
             "Xdes_a a_q clk clk1g a_q0 a_q1 a_q2 a_q3 vdd 0 rx_deser4",
             "Xslc_b b_p b_n lo b_q b_qb vdd 0 rx_slicer",
             *[f"Cr_{net} {net} 0 {{1f*cfactor*wire_factor}}" for net in ("a_q", "a_qb", "b_q", "b_qb")],
             ".options method=gear noopiter rshunt=1e10 reltol=1e-3 klu",
             f".tran 0.5p {clocks[-1] + period:.6g} 0 2p", ".control", "set wr_singlescale", "set wr_vecnames",
             "save v(clk) v(a_p) v(a_n) v(b_p) v(b_n) v(a_q) v(pad)", "run",
             "wrdata aperture.txt v(clk) v(a_p) v(a_n) v(b_p) v(b_n) v(a_q) v(pad)",
             "echo escarp deck done", ".endc", "", header.rstrip("\n"), ".end"]
    return "\n".join(lines) + "\n", np.array(clocks), offsets


def sampling_instant(record, clocks, offsets, vdd):
    """The slicer's sampling instant after its clock crossing (s), and the pad-to-summer delay: for each
    swept clock, the kickback-free summer output's crossing against the clock crossing and whether the
    slicer took the new value. Taken on rising and falling toggles apart, the instant is midway between
    the latest crossing decided new and the earliest decided old, averaged over the two senses. A
    sweep whose decisions are not all new before and all old after, or which holds no flip, fails."""
    time = record["time"]
    clock_edges = waveform.crossings(time, record["v(clk)"], vdd / 2, "rise")
    free = record["v(b_p)"] - record["v(b_n)"]
    flips, delays = [], []
    for sense, edge in ((1, "rise"), (-1, "fall")):
        summer = waveform.crossings(time, free, 0.0, edge)
        middle = (record["v(pad)"].max() + record["v(pad)"].min()) / 2
        pads = waveform.crossings(time, record["v(pad)"] - middle, 0.0, edge)
        rows = []
        for k, instant in enumerate(clocks[APERTURE_LEAD:], APERTURE_LEAD):
            # toggle k goes up when k is even
            if (1 if k % 2 == 0 else -1) != sense:
                continue
            clock = clock_edges[np.argmin(np.abs(clock_edges - instant))]
            near = summer[np.abs(summer - clock) < 60e-12]
            if near.size != 1:
                raise ParameterError(f"the aperture deck's summer crosses {near.size} times near the clock at {clock:.4g} s")
            before = pads[pads < near[0]]
            if before.size == 0:
                raise ParameterError(f"the aperture deck's pad has no {edge} crossing ahead of its summer's at {near[0]:.4g} s")
            pad = before[-1]
            decided = waveform.sample(time, record["v(a_q)"], [clock + 80e-12])[0] > vdd / 2
            rows.append((near[0] - clock, decided == (sense > 0)))
            delays.append(near[0] - pad)
        rows.sort()
        taken = [new for _, new in rows]
        flip = taken.index(False) if False in taken else len(taken)
        if flip == 0 or flip == len(taken) or any(taken[flip:]) or not all(taken[:flip]):
            raise ParameterError(f"the slicer's decisions on {edge} toggles do not flip once over the sweep: {taken}")
        flips.append((rows[flip - 1][0] + rows[flip][0]) / 2)
    return float(np.mean(flips)), float(np.mean(delays))


# At ff the aperture deck found no operating point (gmin and source stepping and the transient
# operating point failed, last at the copied tap's output) on a deck that had solved in an earlier
# run with only its routes' loads changed; with every node shunted by 1 Gohm in place of 10 Gohm it
# solved (a hand run of the deck). A deck that fails runs once more so; 0.7 nA a node moves no figure
# that the model reads beyond its tolerance.
RETRY_SHUNT = ("rshunt=1e10", "rshunt=1e9")


def run_retried(deck, folder, name):
    """Runs a clock or aperture deck, and once more with RETRY_SHUNT's shunt if it fails; the source
    says which ran."""
    try:
        spice.run(deck, folder, name, 20, spice.init_folder(folder))
        return ""
    except spice.SimulationError as first:
        if RETRY_SHUNT[0] not in deck:
            raise
        try:
            spice.run(deck.replace(RETRY_SHUNT[0], RETRY_SHUNT[1]), folder, name, 20, spice.init_folder(folder))
        except spice.SimulationError as second:
            raise spice.SimulationError(f"{first}; again with {RETRY_SHUNT[1]}: {second}") from None
        said = (str(first).splitlines() or [""])[0][:120]
        return f", run again with {RETRY_SHUNT[1]} after: {said}"


def aperture(corner, folder, header=None, step=APERTURE_STEP, view=None):
    """The slicer's sampling instant after its clock crossing, the pad-to-summer delay, the clock's
    20-80 % rise in the aperture deck, the clock's delay from its ramp in the clock deck (all in s),
    and the source. view, if given, makes each deck's text over (the margins' wire-load views)."""
    header = header or spice.corner_header(corner)
    values = spice.parameters(header)
    vdd, vddq = float(values.get("vdd", "0.7")), float(values.get("vddq", "0.7"))
    view = view or (lambda deck: deck)
    clock_folder = Path(folder) / "clock"
    clock_folder.mkdir(parents=True, exist_ok=True)
    deck, instants = clock_deck(header)
    clock_retry = run_retried(view(deck), clock_folder, "clock")
    driver_delay, _ = clock_timing(waveform.read_wrdata(clock_folder / "clock.txt", ["v(clk)"]), instants, vdd)
    deck_folder = Path(folder) / "aperture"
    deck_folder.mkdir(parents=True, exist_ok=True)
    deck, clocks, offsets = aperture_deck(header, vddq, driver_delay, step)
    aperture_retry = run_retried(view(deck), deck_folder, "aperture")
    record = waveform.read_wrdata(deck_folder / "aperture.txt",
                                  ["v(clk)", "v(a_p)", "v(a_n)", "v(b_p)", "v(b_n)", "v(a_q)", "v(pad)"])
    instant, delay = sampling_instant(record, clocks, offsets, vdd)
    edges = waveform.crossings(record["time"], record["v(clk)"], vdd / 2, "rise")
    swept = [edges[np.argmin(np.abs(edges - instant))] for instant in clocks[APERTURE_LEAD:]]
    rise = clock_rise(record["time"], record["v(clk)"], vdd, swept)
    return instant, delay, rise, driver_delay, (f"aperture deck at {corner} (escarp/params.py, {shown_path(deck_folder)})"
                                                + clock_retry + aperture_retry)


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
            how = "python3 -m escarp.params"
        if error:
            raise ParameterError(f"{bench} bench at {corner}: {error}")
        text = (run_folder / "run.log").read_text()
        shown = shown_path(run_folder)
        results[bench] = (figures, text, f"{bench} bench at {corner} ({how}, {shown})")
    return results


def parameters(corner, folder, reuse=None, runs=None, header=None, shape_fines=None, lap=None):
    """(name, index, value, source) of every model parameter at the corner. runs, the block benches'
    results as bench_runs gives them, and header, the corner's, may come from the caller; shape_fines
    are the fine codes that the strobe bench's run measured at SHAPE_COARSE, if not all; lap, if
    given, is called with each read-path deck's name once it has run."""
    lap = lap or (lambda name: None)
    runs = runs if runs is not None else bench_runs(corner, Path(folder), reuse)
    if header is None:
        vddq = float(spice.corners()[corner]["params"]["vddq"])
        vddq_source = f"corner {corner} of signoff/escarp.limits.toml"
    else:
        vddq = float(spice.parameters(header)["vddq"])
        vddq_source = f"the header of corner {corner}"
    rows = [("vddq", 0, vddq, vddq_source)]

    pads, gain, start, pulse, crosstalk, pad_delay, read_source = read_path(corner, Path(folder) / "read_path", header)
    lap("read_path")
    rows += [("level_mv", k, 1e3 * value, read_source + ", settled pad level") for k, value in enumerate(pads)]
    rows.append(("gain", 0, gain, read_source + ", summer output over pad between levels 1 and 2"))
    rows.append(("pad_delay_ps", 0, 1e12 * pad_delay, read_source + ", bench source to pad midpoint"))
    rows.append(("pulse_start_ps", 0, 1e12 * start, read_source + ", one-level pulse from the source edge"))
    rows.append(("pulse_step_ps", 0, PULSE_STEP_PS, "grid of the pulse response and the crosstalk"))
    rows += [("pulse_mv", k, 1e3 * value, read_source + ", summer output taken back through its DC transfer")
             for k, value in enumerate(pulse)]
    rows += [("crosstalk_mv", k, 1e3 * value, read_source + ", one aggressor's one-level pulse from its source edge, "
              "half of both stepped together, summer output taken back through its DC transfer")
             for k, value in enumerate(crosstalk)]
    strobe, strobe_text, strobe_bench = runs["rx_strobe"]
    table = strobe_table(strobe_text, shape_fines)
    line, slice_delays, rise, slice_source = strobe_in_slice(corner, Path(folder) / "read_path", header)
    lap("strobe_slice")
    rows.append(("strobe_pad_delay_ps", 0, 1e12 * line,
                 slice_source + ", strobe source edge to its pads' crossing over its lines"))
    coarse, fine = REFERENCE_CODE
    for phase in PHASES:
        low, high, shape = table[phase]
        bench = low[coarse] + shape[fine] * (high[coarse] - low[coarse])
        whole = whole_delay(1e12 * slice_delays[phase], bench)
        rows.append((f"strobe_{phase}_slice_ps", 0, whole - bench,
                     slice_source + f", pad crossing to clock in the slice at code {coarse}/{fine}, "
                     f"{whole:.2f} ps, less the rx_strobe bench's {bench:.2f} ps there"))
    instant, summer_delay, clock_rise_s, _, aperture_source = aperture(corner, Path(folder) / "read_path", header)
    lap("aperture")
    rows.append(("aperture_ps", 0, 1e12 * instant,
                 aperture_source + f", slicer decision against its clock crossing, clock rising in "
                 f"{1e12 * clock_rise_s:.1f} ps (20-80 %) through the slice's clock driver against the strobe "
                 f"deck's {1e12 * rise:.1f} ps, pad to summer output {1e12 * summer_delay:.1f} ps"))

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

    strobe_source = strobe_bench
    for phase, (low_codes, high_codes, shape) in table.items():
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
    parser = argparse.ArgumentParser(prog="python3 -m escarp.params")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default=None)
    parser.add_argument("--case", action="store_true", help="write tests/cases/model_params_CORNER.txt")
    parser.add_argument("--reuse", default=None, metavar="FOLDER",
                        help="read bench logs from FOLDER/BENCH/CORNER/run.log where they exist")
    arguments = parser.parse_args(argv)
    corner = arguments.corner
    folder = ROOT / "build" / "model" / corner
    command = f"python3 -m escarp.params --corner {corner}" + (" --case" if arguments.case else "")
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
