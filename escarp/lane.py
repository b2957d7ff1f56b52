"""The lane bench: both paths of the slice in transistors through the channel, in decks run two at a time."""

import argparse
import multiprocessing
import os
import re
import resource
import signal
import sys
import time
from pathlib import Path

import numpy as np

from escarp import logic, params, spice, training
from escarp.codes import DATA_SUMMERS, SUMMERS, CodesError, load_codes
from escarp.spice import SimulationError
from escarp.compare import align
from escarp.dram import cursors, train, write_figures
from escarp.energy import energy_per_bit
from escarp.eye import eye_height_width
from escarp.pattern import gray_levels, prbs7, prbs11, segment_streams
from escarp.waveform import crossings, read_wrdata, sample

ROOT = spice.ROOT
LEAF_CELLS = ["tx_clkbuf", "tx_ser4", "tx_predrv", "tx_driver", "rx_term", "rx_vref", "rx_bias", "rx_preamp",
              "rx_summer", "rx_slicer", "rx_deser4", "rx_strobe", "rx_clkdiv"]

# Every bench edge starts on one of two instants a UI (100 ps and 37.5 ps past the UI boundary), so
# that all sources share their breakpoints. ngspice cuts the step to a tenth and the integration
# order to one at every PWL corner, and unaligned sources cost a third of the lane's time points.
UI = 125e-12
WORD = 4 * UI
CLOCK_START = 100e-12
DATA_SETUP = 62.5e-12
EDGE = 25e-12
WARMUP = 16
COMPARED = 256            # each phase sees all 127 positions of the PRBS7
READ_START = 1.1e-9
RESET_RELEASE = 2.0e-9
AGGRESSOR_SEEDS = (0x35, 0x4B2)   # PRBS11 states, so the crosstalk is not the victim's own pattern
# code name, rx_slice port prefix and reference node of each threshold's reference
REFERENCES = {"vref": "v", "vref_low": "vl", "vref_high": "vh", "vref_err": "ve"}
# the calibration reference (rx_slice ports vc0 to vc7, node vcal): the byte holds it on the middle code
# outside offset calibration, and with the short open it loads only the short devices
CALIBRATION = ("vcal", "vc", 128)
COARSE, FINE = 10, 5        # thermometer coarse cells and binary fine bits of each phase's sampling delay
CODE_OHMS = 5e3             # a small register output holding a static code or enable


# codes

def bits(value, count, signed=False):
    """Code bits, LSB first, and a sign bit for sign-magnitude codes."""
    magnitude = abs(int(value)) if signed else int(value)
    if magnitude >= 2 ** count or (not signed and value < 0):
        raise SystemExit(f"lane: code {value} does not fit {count} bits")
    word = [(magnitude >> index) & 1 for index in range(count)]
    return word + ([int(value < 0)] if signed else [])


def code_ports(codes):
    """rx_slice code ports in port order, each (port, bit)."""
    def named(prefix, values):
        return [(f"{prefix}{index}", bit) for index, bit in enumerate(values)]

    def signed(prefix, values):
        return named(prefix, values[:-1]) + [(f"{prefix}s", values[-1])]

    ports = []
    for key, prefix in REFERENCES.items():
        ports += named(prefix, bits(codes[key], 8))
    ports += named(CALIBRATION[1], bits(CALIBRATION[2], 8))
    for phase in ("even", "odd"):
        delay = codes[f"strobe_{phase}"]
        ports += [(f"{phase}_coarse{index}", int(index <= delay["coarse"])) for index in range(1, COARSE + 1)]
        ports += named(f"{phase}_fine", bits(delay["fine"], FINE))
    for name in SUMMERS:
        summer = codes["summer"][name]
        ports += signed(f"{name}_t", bits(summer["threshold"], 8, signed=True))
        ports += signed(f"{name}_r", bits(summer["trim"], 4, signed=True))
        ports += named(f"{name}_w", bits(summer["weight"], 5))
    return ports


def held(port, bit):
    """A static control held by its own register output: the net and its cards."""
    net = f"c_{port}"
    rail = "code_high" if bit else "code_low"
    return net, [f"Rc_{port} {net} {rail} {CODE_OHMS:g}", f"Cc_{port} {net} 0 1f"]


def held_ports(ports):
    nets, cards = [], []
    for port, bit in ports:
        net, lines = held(port, bit)
        nets.append(net)
        cards += lines
    return nets, cards


# sources

def pwl(name, node, times_values, card_width=6):
    pairs = [f"{t:.6g} {v:.6g}" for t, v in times_values]
    lines = [f"{name} {node} 0 PWL("]
    for start in range(0, len(pairs), card_width):
        lines.append("+ " + " ".join(pairs[start:start + card_width]))
    lines.append("+ )")
    return "\n".join(lines)


def stepped(values, start, period, edge, low, high):
    """PWL points of a stream of 0/1 or level values, each held for one period, edges of `edge`."""
    points = [(0.0, values[0])]
    for index in range(1, len(values)):
        if values[index] != values[index - 1]:
            change = start + index * period
            points += [(change, values[index - 1]), (change + edge, values[index])]
    return [(t, low + (high - low) * v) for t, v in points]


def write_sources(levels, vdd):
    """Quarter-rate clocks and the eight serialiser inputs of the RTL 16:4 stage."""
    msb, lsb = segment_streams(levels)
    cards = []
    for index, phase in enumerate(("ck0", "ck90", "ck180", "ck270")):
        delay = CLOCK_START + index * UI
        cards.append(f"V{phase} {phase}_src 0 PULSE(0 {{vdd}} {delay:.6g} {EDGE:.6g} {EDGE:.6g} {WORD / 2 - EDGE:.6g} {WORD:.6g})")
        cards.append(f"R{phase} {phase}_src {phase}_in 50")
    for stream, name in ((msb, "m"), (lsb, "l")):
        for slot in range(4):
            word_bits = stream[slot::4]
            source = stepped(word_bits, CLOCK_START + DATA_SETUP, WORD, EDGE, 0.0, vdd)
            cards.append(pwl(f"V{name}{slot}", f"{name}{slot}_src", source))
            cards.append(f"R{name}{slot} {name}{slot}_src {name}{slot} 200")
    return cards


def pam4_driver(name, node, levels, vddq, start):
    """48 ohm POD bench driver: open-circuit voltage vddq*L/3, so level L lands at vddq*(1/2 + L/6)."""
    source = stepped(levels, start, UI, EDGE, 0.0, vddq / 3)
    return [pwl(f"V{name}", f"{name}_src", source), f"R{name} {name}_src {node} 48"]


# decks

def deck_head(title, header, netlist):
    return [title, f'.include "{header}"', f'.include "{netlist}"',
            f'.include "{ROOT}/circuits/tx_slice.sp"', f'.include "{ROOT}/circuits/rx_slice.sp"',
            f'.include "{ROOT}/benches/channel.sp"']


# Every supply ramps up in 50 ps, before the first clock edge. Switched on at full value from a cold
# start, the first few time steps met a device model far from any bias it was fitted at and stopped
# the tt lane at 32 ps ('timestep too small').
RAMP = 50e-12


def supplies(nodes=None):
    """The ramped supplies, all of them or those of the nodes named, and the low code level."""
    ramps = [("Vvdd_tx", "vdd_tx", "vdd"), ("Vvddq_tx", "vddq_tx", "vddq"), ("Vvdd_rx", "vdd_rx", "vdd"),
             ("Vvddq_rx", "vddq_rx", "vddq"), ("Vdram", "vdram", "vddq"), ("Vbench", "vbench", "vddq"),
             ("Vcode_high", "code_high", "vdd")]
    return [f"{name} {node} 0 PWL(0 0 {RAMP:.3g} {{{value}}})" for name, node, value in ramps
            if nodes is None or node in nodes] + ["Vcode_low code_low 0 0"]


# The two paths meet only at these nets, each held by an ideal source, so each deck has its own
# copy. The write pin's disabled receiver draws from the receiver's rails and the read pin's
# disabled driver from vddq_tx, so each rail's energy is summed over both decks.
WRITE_NODES = ("vdd_tx", "vddq_tx", "vdd_rx", "vddq_rx", "vdram", "vbench", "code_high")
READ_NODES = ("vddq_tx", "vdd_rx", "vddq_rx", "vbench", "code_high")
TRANSMIT_SUPPLIES = ("vvdd_tx", "vvddq_tx", "vdram")
RECEIVE_SUPPLIES = ("vvdd_rx", "vvddq_rx")


def write_path(levels, vdd, vddq, aggressors):
    """Transmitter, disabled receiver on its pin, channel, pads and the 48 ohm DRAM load."""
    cards = write_sources(levels, vdd)
    (oe, term, cal, pre_bias), held_cards = held_ports([("w_oe", 1), ("w_term", 0), ("w_cal", 1), ("w_bias", 0)])
    cards += held_cards
    cards += [f"xtx ck0_in ck90_in ck180_in ck270_in m0 m1 m2 m3 l0 l1 l2 l3 {oe} wpad vdd_tx vddq_tx 0 tx_slice",
              f"xwterm wpad {term} vddq_rx 0 rx_term",
              *[f"xwpre{index} wpad wvref wvref {cal} wpre{index}_p wpre{index}_n {pre_bias} vdd_rx 0 rx_preamp"
                for index in range(len(REFERENCES))],
              "Rwvref wvref vbench 1k",
              "Cwpad wpad 0 200f", "xwch wpad wfar wa1 wa1f wa2 wa2f 0 channel", "Cwfar wfar 0 200f",
              "Rdram wfar vdram 48"]
    for index, pattern in enumerate(aggressors):
        node = f"wa{index + 1}"
        cards += pam4_driver(f"wagg{index + 1}", node, pattern, vddq, CLOCK_START + 2 * UI)
        cards += [f"Cwa{index + 1} {node} 0 200f", f"Cwa{index + 1}f {node}f 0 200f", f"Rwa{index + 1}f {node}f vbench 48"]
    return cards


def read_path(levels, vddq, codes, aggressors, wire_factor=None):
    """Bench POD driver and centred strobe through the channel into the receiver, a disabled driver on its
    pin. wire_factor scales the slicer bank's wire loads; without it rx_slice keeps its own, the doubled ones."""
    cards = pam4_driver("rdrv", "rnear", levels, vddq, READ_START)
    cards += ["Crnear rnear 0 200f", "xrch rnear rpad ra1 ra1f ra2 ra2f 0 channel", "Crpad rpad 0 200f"]
    for index, pattern in enumerate(aggressors):
        node = f"ra{index + 1}"
        cards += pam4_driver(f"ragg{index + 1}", node, pattern, vddq, READ_START)
        cards += [f"Cra{index + 1} {node} 0 200f", f"Cra{index + 1}f {node}f 0 200f", f"Rra{index + 1}f {node}f vbench 48"]
    # strobe edges at the centres of the symbols, rising at the even ones
    count = len(levels)
    strobe = [(index % 2 == 0) * 1 for index in range(count)]
    half = READ_START + UI / 2
    cards.append(pwl("Vdqsp", "dqsp_src", stepped(strobe, half, UI, EDGE, 0.0, vddq)))
    cards.append(pwl("Vdqsn", "dqsn_src", stepped([1 - s for s in strobe], half, UI, EDGE, 0.0, vddq)))
    cards += ["Rdqsp dqsp_src dqsp_near 48", "Rdqsn dqsn_src dqsn_near 48",
              "Cdqsp_near dqsp_near 0 200f", "Cdqsn_near dqsn_near 0 200f",
              "xlp dqsp_near dqs_p 0 line", "xln dqsn_near dqs_n 0 line",
              "Cdqsp dqs_p 0 200f", "Cdqsn dqs_n 0 200f"]
    cards.append(f"Vrst rst_src 0 PWL(0 {{vdd}} {RESET_RELEASE:.6g} {{vdd}} {RESET_RELEASE + 20e-12:.6g} 0)")
    cards.append("Rrst rst_src rst 1k")
    outputs = [f"{name}_q{index}" for name in SUMMERS for index in range(4)]
    (enable, cal), held_cards = held_ports([("r_en", 1), ("r_cal", 0)])
    code_nets, code_cards = held_ports(code_ports(codes))
    cards += held_cards + code_cards
    ports = ["rpad", "dqs_p", "dqs_n", enable, cal, "rst", *code_nets, *outputs, "clk1g", "vdd_rx", "vddq_rx", "0"]
    cards.append("xrx " + " ".join(ports[:12]))
    slice_card = "+ rx_slice" if wire_factor is None else f"+ rx_slice wire_factor={wire_factor:g}"
    cards += ["+ " + " ".join(ports[start:start + 12]) for start in range(12, len(ports), 12)] + [slice_card]
    # the same pin's driver, held off
    (data, oe), held_cards = held_ports([("r_data", 0), ("r_oe", 0)])
    cards += held_cards
    for segment in range(3):
        cards.append(f"xrpre{segment} {data} {oe} rpu{segment} rpd{segment} vddq_tx 0 tx_predrv")
        cards.append(f"xrdrv{segment} rpu{segment} rpd{segment} rpad vddq_tx 0 tx_driver")
    return cards


# With steps of up to 5 ps the main run stopped ('timestep too small') at ff after a singular matrix at
# a device's internal node, near 2.3, 4.5 or 5 ns whatever the solver, tolerance or integration
# method; with 4 ps it stopped at ff at 23.3 ns. 3 ps ran the whole ff lane through, and 2 ps every
# corner. A run that stops is run again at 2 ps, and the lane prints the step it used.
MAIN_STEP = 3e-12
FALLBACK_STEP = 2e-12


def control(vectors, stop, data, start=(), step=5e-12):
    """Transient from a cold start: dynamic nodes keep no DC operating point, so every node starts at
    zero but for the long time constants given in start."""
    cards = [".options method=gear noopiter rshunt=1e10 reltol=2e-3 trtol=10 itl4=40 klu", f".tran {step:.3g} {stop:.6g} uic"]
    cards += [f".ic v({node})={volts:.6g}" for node, volts in start]
    # only the written vectors are kept in memory
    return cards + [".control", "set wr_singlescale", "set wr_vecnames", "save " + " ".join(vectors), "run",
                    f"wrdata {data} " + " ".join(vectors),
                    "echo escarp deck done", ".endc", ".end"]


def front_end_start(header, netlist, folder, codes):
    """Settled reference and bias from their own operating point: the reference ladder's decoupling
    takes about 100 ns to charge, far longer than the lane."""
    enable, enable_cards = held("en", 1)
    cards = ["* ESCARP lane: reference and bias operating point", f'.include "{header}"', f'.include "{netlist}"',
             "Vvdd vdd 0 {vdd}", "Vvddq vddq 0 {vddq}", "Vcode_high code_high 0 {vdd}", "Vcode_low code_low 0 0",
             *enable_cards, f"xbias {enable} nbias vdd 0 rx_bias"]
    for key, prefix in REFERENCES.items():
        ties, held_cards = held_ports([(f"{prefix}{index}", bit) for index, bit in enumerate(bits(codes[key], 8))])
        cards += held_cards + [f"x{key} {' '.join(ties)} {key} vddq 0 rx_vref"]
    key, prefix, code = CALIBRATION
    ties, held_cards = held_ports([(f"{prefix}{index}", bit) for index, bit in enumerate(bits(code, 8))])
    cards += held_cards + [f"x{key} {' '.join(ties)} {key} vddq 0 rx_vref"]
    started = [*REFERENCES, key]
    cards += [".options noopiter", ".control", "op", "let start_nbias = v(nbias)", "print start_nbias"]
    cards += [line for key in started for line in (f"let start_{key} = v({key})", f"print start_{key}")]
    cards += ["echo escarp deck done", ".endc", ".end"]
    values = spice.values(spice.run("\n".join(cards) + "\n", folder, "start"))
    try:
        return [(f"xrx.{key}", values[f"start_{key}"]) for key in started] + [("xrx.nbias", values["start_nbias"])]
    except KeyError as error:
        raise SimulationError(f"the reference operating point printed no {error.args[0]}")


# write path pulse response

PULSE_AT = 24


TRAINING = 48 + 16


def pulse_levels():
    """Level 0 around one level-1 symbol, a run of level 3, then a PRBS7 burst on which the DRAM bench
    receiver trains its sampling instant, its tap and its three references."""
    levels = [0] * 48 + [3] * 16 + gray_levels(prbs7(2 * 136))
    levels[PULSE_AT] = 1
    return levels


def pulse_deck(header, netlist, folder, vdd, vddq):
    levels = pulse_levels()
    cards = deck_head("* ESCARP write path pulse response and reference training", header, netlist)
    cards += supplies(WRITE_NODES) + write_path(levels, vdd, vddq, [[0] * len(levels)] * 2)
    stop = CLOCK_START + len(levels) * UI + 1e-9
    cards += control(["v(wfar)"], stop, "pulse.txt")
    spice.run("\n".join(cards) + "\n", folder, "pulse")


def write_cursors(header, netlist, folder, vdd, vddq):
    pulse_deck(header, netlist, folder, vdd, vddq)
    return pulse_figures(folder)


def pulse_figures(folder):
    """The lone pulse's main cursor gives the coarse instant, and the burst trains the rest, as a DRAM
    trains its DFE. Taken from the lone pulse, the tap came out about a quarter low."""
    levels = pulse_levels()
    wave = read_wrdata(folder / "pulse.txt", ["v(wfar)"])
    t, v = wave["time"], wave["v(wfar)"]
    launch = CLOCK_START + PULSE_AT * UI
    baseline = float(sample(t, v, [launch])[0])
    window = (t >= launch - 4 * UI) & (t <= launch + 20 * UI)
    cursor = cursors(t[window], v[window], UI, launch, baseline)
    burst = np.arange(TRAINING + 8, len(levels))
    offsets = 1e-12 * np.arange(-50, 51)
    training = train(t, v, np.array(levels)[burst], cursor.time + (burst[0] - PULSE_AT) * UI, UI, offsets)
    return cursor, training


# main lane

def patterns():
    total = WARMUP + COMPARED + 40
    write = gray_levels(prbs7(2 * total))
    read = gray_levels(prbs7(2 * total))
    aggressors = [gray_levels(prbs11(2 * total, seed=seed)) for seed in AGGRESSOR_SEEDS]
    return write, read, aggressors


# The read path can run as several decks at once, each on its share of the compared symbols after its
# own warm-up on the symbols sent just before them. Deck k starts the read stream and the aggressors at
# symbol k times the share, an even symbol, so each clock phase keeps its symbols. A deck that starts
# cold has its strobe clocks about 1 ps off for its first compared symbols, as the first deck has, and
# two decks moved slicer eyes by up to 2.4 mV at tt against one. The lane runs one unless told.
READ_DECKS = 1


def read_share(decks):
    """Compared symbols of each read deck."""
    if decks < 1 or COMPARED % (2 * decks):
        raise ValueError(f"{COMPARED} compared symbols do not split into {decks} read decks of whole symbol pairs")
    return COMPARED // decks


def read_deck_patterns(read, aggressors, index, decks):
    """The read stream and the aggressors of read deck index: its warm-up and its share of the
    compared symbols, with the symbols that follow them as the whole stream has them."""
    first = index * read_share(decks)
    count = WARMUP + read_share(decks) + 40
    if index < 0 or first + count > len(read):
        raise ValueError(f"no read deck {index} of {decks} in {len(read)} symbols")
    return read[first:first + count], [pattern[first:first + count] for pattern in aggressors]


def read_stop(decks):
    return READ_START + (WARMUP + read_share(decks) + 16) * UI + 2.0e-9


def energy_window(symbols):
    """The window over which the supplies' energy is taken, after warm-up and eight more symbols."""
    start = READ_START + (WARMUP + 8) * UI
    return start, start + symbols * UI


# The write record is read up to the end of the energy window and the last sampling instant, which
# lies about 34.9 ns in at tt. Sampling past the record's end fails.
WRITE_STOP = energy_window(COMPARED)[1] + 4 * UI


def write_vectors():
    return ["v(wfar)", "v(wpad)"] + [f"i({source})" for source in (*TRANSMIT_SUPPLIES, *RECEIVE_SUPPLIES)]


def read_vectors():
    names = ["v(xrx.clk_even)", "v(xrx.clk_odd)", "v(clk1g)", "v(rpad)"]
    names += [f"v(xrx.{name}_p)" for name in DATA_SUMMERS] + [f"v(xrx.{name}_n)" for name in DATA_SUMMERS]
    names += [f"v(xrx.{name}_q)" for name in DATA_SUMMERS]
    names += [f"v({name}_q{index})" for name in DATA_SUMMERS for index in range(4)]
    return names + [f"i({source})" for source in (*RECEIVE_SUPPLIES, "vvddq_tx")]


def write_deck(header, netlist, folder, vdd, vddq, write, aggressors):
    """The pulse deck, then the write path's main deck: (step used, CPU seconds of the main deck)."""
    pulse_deck(header, netlist, folder, vdd, vddq)
    cards = deck_head("* ESCARP lane: write path", header, netlist) + supplies(WRITE_NODES)
    cards += write_path(write, vdd, vddq, aggressors)
    before = children_seconds()
    step = main_run(cards, write_vectors(), WRITE_STOP, [], folder, "write")
    return step, children_seconds() - before


def read_deck(header, netlist, folder, vddq, codes, read, aggressors, wire_factor, start, index, decks):
    """Read deck index of decks: (step used, CPU seconds)."""
    levels, others = read_deck_patterns(read, aggressors, index, decks)
    cards = deck_head(f"* ESCARP lane: read path, deck {index}", header, netlist) + supplies(READ_NODES)
    cards += read_path(levels, vddq, codes, others, wire_factor)
    before = children_seconds()
    step = main_run(cards, read_vectors(), read_stop(decks), start, folder, f"read{index}")
    return step, children_seconds() - before


READ_RECORD = re.compile(r"read(\d+)\.txt")


def read_records(folder):
    """The numbers of the read decks' records in a run folder."""
    return sorted(int(found.group(1)) for path in Path(folder).glob("read*.txt")
                  if (found := READ_RECORD.fullmatch(path.name)))


def records(folder):
    """The write record and the read decks' records of a finished lane run, from read0.txt on; a gap
    in their numbers fails."""
    numbers = read_records(folder)
    if not numbers or numbers != list(range(len(numbers))):
        raise ValueError(f"{folder} holds no read decks' records numbered from read0.txt")
    return (read_wrdata(Path(folder) / "write.txt", write_vectors()),
            [read_wrdata(Path(folder) / f"read{index}.txt", read_vectors()) for index in numbers])


def children_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


class Decks:
    """Work run in a child process of its own, the decks of one path. A child's CPU counts in the
    lane's only once it is joined, so the training's own count takes none of the write decks' CPU
    while both run."""

    def __init__(self, name, work, *arguments):
        context = multiprocessing.get_context("fork")
        self.results, sender = context.Pipe(duplex=False)
        self.process = context.Process(target=self.child, args=(sender, work, arguments), name=name)
        self.process.start()
        sender.close()

    @staticmethod
    def child(sender, work, arguments):
        # a process group of its own, so that stopping the child stops its ngspice too
        os.setpgrp()
        try:
            sender.send(("done", work(*arguments)))
        except Exception as error:
            sender.send(("failed", f"{type(error).__name__}: {error}"))

    def join(self):
        try:
            outcome, value = self.results.recv()
        except EOFError:
            outcome, value = "failed", "its process ended without a result"
        self.process.join()
        if outcome != "done":
            raise SimulationError(f"{self.process.name}: {value} (exit code {self.process.exitcode})")
        return value

    def stop(self):
        if self.process.is_alive():
            try:
                os.killpg(self.process.pid, signal.SIGTERM)
            except ProcessLookupError:
                self.process.terminate()
        self.process.join()


def read_decisions(wave, vdd):
    """Symbols from the deserialisers, oldest first: each 1 GHz word holds four even and four odd symbols."""
    t = wave["time"]
    # skip words whose oldest symbol left the bench driver within the warm-up
    settled = READ_START + WARMUP * UI + 1.9e-9
    edges = [edge for edge in crossings(t, wave["v(clk1g)"], vdd / 2, "rise") if edge > max(RESET_RELEASE, settled)]
    if not edges:
        raise ValueError("the 1 GHz clock never rose after the divider's reset")
    received = []
    for edge in edges:
        instant = edge + 300e-12
        if instant >= t[-1]:
            break
        word = {}
        for name in DATA_SUMMERS:
            word[name] = [int(sample(t, wave[f"v({name}_q{index})"], [instant])[0] > vdd / 2) for index in range(4)]
        for index in range(4):
            for phase in "oe":
                received.append(sum(word[f"{phase}{k}"][index] for k in range(3)))
    return received, edges[0]


def slicer_decisions(wave, vdd):
    """Every clock edge of both phases with the level its three data slicers decided."""
    t = wave["time"]
    found = []
    for phase, clock in (("e", "v(xrx.clk_even)"), ("o", "v(xrx.clk_odd)")):
        for edge in crossings(t, wave[clock], vdd / 2, "rise"):
            if edge < READ_START or edge + 110e-12 >= t[-1]:
                continue
            level = sum(int(sample(t, wave[f"v(xrx.{phase}{k}_q)"], [edge + 110e-12])[0] > vdd / 2) for k in range(3))
            found.append((edge, phase, level))
    found.sort()
    return found


# The model's aperture deck gives about 4 to 10 ps over the corners and views; an aperture outside
# this range is a garbled parameter file or a unit slip, not a slicer.
APERTURE_RANGE = (1e-12, UI / 4)
PARAMETERS_NOTE = re.compile(r"^# Model parameters in (\S+) beside it\.\s*$", re.M)


def aperture_from(parameter_file):
    """The slicer's aperture delay (s) from the aperture_ps row of a model parameter file."""
    path = Path(parameter_file)
    if not path.is_file():
        raise ValueError(f"no model parameter file {path} for the slicer's aperture")
    try:
        row = params.read(path).get("aperture_ps")
    except params.ParameterError as error:
        raise ValueError(str(error)) from None
    if row is None or list(row) != [0]:
        raise ValueError(f"{path} holds no single aperture_ps row")
    aperture = 1e-12 * row[0]
    if not APERTURE_RANGE[0] < aperture < APERTURE_RANGE[1]:
        raise ValueError(f"{path} gives an aperture of {row[0]:g} ps, outside {1e12 * APERTURE_RANGE[0]:g} to "
                         f"{1e12 * APERTURE_RANGE[1]:g} ps")
    return aperture


def parameters_beside(codes_path):
    """The model parameter file that a codes file names as lying beside it."""
    text = Path(codes_path).read_text()
    found = PARAMETERS_NOTE.findall(text)
    if len(found) != 1:
        raise ValueError(f"{codes_path} names no model parameter file beside it")
    return Path(codes_path).parent / found[0]


def slicer_eye(t, difference, edges, above, aperture):
    """(eye height, width in UI, margin) of one slicer at its decision instants, each its clock's
    50 % crossing plus the aperture delay."""
    instants = np.asarray(edges, dtype=float) + aperture
    height, width = eye_height_width(t, difference, instants, above, UI, 1e-12)
    values = sample(t, difference, instants)
    margin = min(values[above].min(), -values[~above].max())
    return height, width, margin


def worst_eye(figures, instant=""):
    """The smallest height and the smallest width over the data slicers, each from its own slicer."""
    heights = [figures[f"eye_{name}{instant}_mv"] for name in DATA_SUMMERS]
    widths = [figures[f"eye_{name}{instant}_ui"] for name in DATA_SUMMERS]
    return min(heights), min(widths)


def joined(waves):
    """One record of several records end to end, each moved to start a nanosecond after the one
    before it ends, and the shift of each. An eye pools its samples from every read deck this way;
    no instant of an eye lies within half a UI of a record's ends."""
    parts, shifts, end = [], [], 0.0
    for wave in waves:
        shift = end - wave["time"][0] + (1e-9 if parts else 0.0)
        parts.append(wave["time"] + shift)
        shifts.append(shift)
        end = parts[-1][-1]
    record = {name: np.concatenate([wave[name] for wave in waves]) for name in waves[0] if name != "time"}
    return {"time": np.concatenate(parts), **record}, shifts


def read_figures(waves, read, vdd):
    """Errors, symbols compared and latency of the read decks' deserialiser words against the sent
    stream, and each data slicer's clock crossings and symbol sides in each deck."""
    figures = {"read_errors": 0, "read_symbols": 0, "read_latency": 0}
    chosen = {name: [] for name in DATA_SUMMERS}
    for index, wave in enumerate(waves):
        sent, _ = read_deck_patterns(read, [], index, len(waves))
        received, first_word = read_decisions(wave, vdd)
        # no symbol is decided before it is sent, and a word holds the eight symbols before its edge, so
        # the comparison starts at a sent symbol no later than the first one received
        start = max(0, int((first_word - READ_START) / UI) - 8)
        latency, errors, compared = align(sent[start:], received, 48)
        figures["read_errors"] += errors
        figures["read_symbols"] += compared
        figures["read_latency"] = max(figures["read_latency"], latency)

        # each slicer's clock crossings on the deck's share of the compared symbols
        edges = slicer_decisions(wave, vdd)
        first_sent = max(0, int((edges[0][0] - READ_START) / UI))
        offset, _, _ = align(sent[first_sent:], [level for _, _, level in edges], 48)
        offset -= first_sent
        for name in DATA_SUMMERS:
            phase, k = name[0], int(name[1])
            pairs = [(edge, sent[i - offset]) for i, (edge, which, _) in enumerate(edges)
                     if which == phase and WARMUP <= i - offset < len(sent)]
            pairs = pairs[:read_share(len(waves)) // 2]
            chosen[name].append((np.array([edge for edge, _ in pairs]), np.array([level > k for _, level in pairs])))
    return figures, chosen


RAIL_LEVELS = {"vvdd_tx": "vdd", "vvddq_tx": "vddq", "vdram": "vddq", "vvdd_rx": "vdd", "vvddq_rx": "vddq"}


def rail_energy(wave, names, symbols, levels):
    """Energy per bit that the named supplies of a record deliver over the energy window of symbols."""
    t = wave["time"]
    supplies = [(np.full_like(t, levels[RAIL_LEVELS[name]]), -wave[f"i({name})"]) for name in names]
    return energy_per_bit(t, supplies, *energy_window(symbols), symbols)


def energy_figures(write_wave, read_waves, vdd, vddq):
    """Energy per bit over the compared window, each rail summed over the decks that draw from it: all
    of it, the transmit part and the receive part. With equal shares the read decks' mean is their
    sum over all the compared symbols."""
    levels = {"vdd": vdd, "vddq": vddq}
    share = read_share(len(read_waves))
    write_all = rail_energy(write_wave, (*TRANSMIT_SUPPLIES, *RECEIVE_SUPPLIES), COMPARED, levels)
    write_transmit = rail_energy(write_wave, TRANSMIT_SUPPLIES, COMPARED, levels)
    read_all = np.mean([rail_energy(wave, (*RECEIVE_SUPPLIES, "vvddq_tx"), share, levels) for wave in read_waves])
    read_receive = np.mean([rail_energy(wave, RECEIVE_SUPPLIES, share, levels) for wave in read_waves])
    # the write pin's disabled receiver alone delivers almost nothing, or less than nothing as the pad
    # charges its rails through the open termination, so each path's part is taken as a difference
    return {"energy_pj_per_bit": 1e12 * (write_all + read_all),
            "energy_tx_pj_per_bit": 1e12 * (write_transmit + read_all - read_receive),
            "energy_rx_pj_per_bit": 1e12 * (write_all - write_transmit + read_receive)}


def measure(folder, records, write, read, pulse, vdd, vddq, aperture):
    """The lane's figures from the write record and the read decks' records. Each eye and margin is
    read at its slicer's decision instant, its clock's 50 % crossing plus aperture (s); the same
    figures at the crossing carry the suffix _crossing."""
    if aperture is None or not APERTURE_RANGE[0] < aperture < APERTURE_RANGE[1]:
        raise ValueError(f"no slicer aperture to place the decision instant ({aperture!r})")
    write_wave, read_waves = records
    if not read_waves:
        raise ValueError("no read deck's record")
    figures = {}
    cursor, training = pulse

    # write path: sampled at the trained instant, decided with the trained tap and references
    origin = cursor.time + training.offset - PULSE_AT * UI
    written, instants = write_figures(write_wave["time"], write_wave["v(wfar)"], write, origin, training, WARMUP,
                                      COMPARED, UI)
    np.save(folder / "write_instants.npy", instants)
    figures.update(written)

    # read path: deserialiser words against the sent stream
    read_found, chosen = read_figures(read_waves, read, vdd)
    figures.update(read_found)

    # read eye at the summer outputs, pooled over the read decks
    pooled, shifts = joined(read_waves)
    figures["aperture_ps"] = 1e12 * aperture
    for name in DATA_SUMMERS:
        for wave, (edges, _) in zip(read_waves, chosen[name]):
            if edges.size == 0 or edges[-1] + aperture + UI / 2 > wave["time"][-1]:
                raise ValueError(f"slicer {name}'s compared symbols run past the end of a read deck")
        crossings_at = np.concatenate([edges + shift for (edges, _), shift in zip(chosen[name], shifts)])
        above = np.concatenate([sides for _, sides in chosen[name]])
        difference = pooled[f"v(xrx.{name}_p)"] - pooled[f"v(xrx.{name}_n)"]
        for suffix, delay in (("", aperture), ("_crossing", 0.0)):
            height, width, margin = slicer_eye(pooled["time"], difference, crossings_at, above, delay)
            figures[f"margin_{name}{suffix}_mv"] = 1e3 * margin
            figures[f"eye_{name}{suffix}_mv"] = 1e3 * height
            figures[f"eye_{name}{suffix}_ui"] = width
        np.save(folder / f"eye_{name}.npy", np.vstack([crossings_at + aperture, above]))
    for suffix in ("", "_crossing"):
        height, width = worst_eye(figures, suffix)
        figures[f"eye_height{suffix}_mv"] = height
        figures[f"eye_width{suffix}_ui"] = width
        figures[f"margin_share_min{suffix}"] = margin_share(
            [(figures[f"margin_{name}{suffix}_mv"], figures[f"eye_{name}{suffix}_mv"]) for name in DATA_SUMMERS])

    figures.update(energy_figures(write_wave, read_waves, vdd, vddq))
    return figures


def trained_codes(corner, header_text, netlist, folder, command):
    """Training on the model at the lane's corner, as the model bench runs it: its figures, the CPU
    seconds of its parts and the codes file of the slice that the logic trained there."""
    try:
        figures, seconds, _, codes_file = training.run(corner, header_text, netlist, folder, command)
    except (training.ModelError, CodesError, params.ParameterError, logic.LogicError, SimulationError,
            OSError) as error:
        raise SimulationError(f"training on the model failed: {error}") from None
    return figures, seconds, codes_file


def model_error_pct(model_eye_mv, lane_eye_mv):
    """The model's smallest eye height against the transistors', in percent of the transistors'; an
    eye that the transistors shut gives inf."""
    if lane_eye_mv <= 0:
        return float("inf")
    return 100.0 * abs(model_eye_mv - lane_eye_mv) / lane_eye_mv


def slicer_errors_pct(model_eyes, lane_eyes):
    """Each data slicer's model eye height against the same slicer's lane eye, in percent of the
    lane's, and the worst of them as (slicer, percent); a slicer missing on either side fails."""
    if sorted(model_eyes) != sorted(DATA_SUMMERS) or sorted(lane_eyes) != sorted(DATA_SUMMERS):
        raise ValueError("model and lane eyes must name every data slicer")
    errors = {name: model_error_pct(model_eyes[name], lane_eyes[name]) for name in DATA_SUMMERS}
    worst = max(DATA_SUMMERS, key=lambda name: errors[name])
    return errors, (worst, errors[worst])


def margin_share(pairs):
    """The least share of its own eye height that a slicer keeps as margin, from (margin, eye height)
    pairs: 0.5 for a threshold on the eye's centre, 0 or less on its edge or outside a shut eye."""
    if not pairs:
        raise ValueError("no slicer margins")
    return min(margin / eye if eye > 0 else -float("inf") for margin, eye in pairs)


def run(header, netlist, folder, codes_path=None, corner=None, wire_factor=None, parameter_file=None,
        read_decks=READ_DECKS):
    """The lane at a corner. Without a codes file the codes are trained on the model at the corner
    first, and the model's figures are printed beside the transistors'. The slicers' aperture comes
    from parameter_file, or else from the model parameter file beside the codes file."""
    folder.mkdir(parents=True, exist_ok=True)
    header_text = Path(header).read_text()
    if not Path(netlist).is_file():
        raise SystemExit(f"lane: netlist {netlist} is missing")
    cells = Path(netlist).read_text().lower()
    absent = [cell for cell in LEAF_CELLS if f".subckt {cell} " not in cells]
    if absent:
        raise SystemExit(f"lane: the netlist lacks {', '.join(absent)}")
    values = spice.parameters(header_text)
    try:
        vdd, vddq = float(values["vdd"]), float(values["vddq"])
    except (KeyError, ValueError):
        raise SystemExit(f"lane: header {header} gives no vdd or vddq")
    if codes_path is None and corner is None:
        raise SystemExit("lane: no corner to train the codes at")
    # an earlier run's read records would join this run's
    for number in read_records(folder):
        (folder / f"read{number}.txt").unlink()
    started, wall = spice.cpu_seconds(), time.monotonic()
    write, read, aggressors = patterns()

    # the write decks need no trained codes, so they run beside the training
    writing = Decks("the write path's decks", write_deck, header, netlist, folder, vdd, vddq, write, aggressors)
    reading = []
    try:
        model_figures = {}
        if codes_path is None:
            model_figures, model_seconds, codes_path = trained_codes(
                corner, header_text, netlist, folder / "model", f"the lane bench at {corner} (python3 -m escarp.lane)")
        codes = load_codes(codes_path)
        aperture = aperture_from(parameter_file or parameters_beside(codes_path))
        start = front_end_start(header, netlist, folder, codes)

        # two decks at a time: the first read deck beside the write decks, any others after them
        def reader(index):
            return Decks(f"read deck {index}", read_deck, header, netlist, folder, vddq, codes, read, aggressors,
                         wire_factor, start, index, read_decks)
        reading.append(reader(0))
        write_step, write_seconds = writing.join()
        reading += [reader(index) for index in range(1, read_decks)]
        read_runs = [deck.join() for deck in reading]
    except BaseException:
        for deck in (writing, *reading):
            deck.stop()
        raise
    figures = measure(folder, records(folder), write, read, pulse_figures(folder), vdd, vddq, aperture)
    # the finest step that any main deck needed
    figures["main_step_ps"] = 1e12 * min(write_step, *(step for step, _ in read_runs))
    figures["cpu_seconds"] = spice.cpu_seconds() - started
    figures["cpu_seconds_wall"] = time.monotonic() - wall
    figures["cpu_seconds_transistors"] = figures["cpu_seconds"] - (model_seconds["total"] if model_figures else 0.0)
    figures["cpu_seconds_write_deck"] = write_seconds
    figures["cpu_seconds_read_decks"] = sum(seconds for _, seconds in read_runs)
    if model_figures:
        for name, value in model_figures.items():
            figures[name if name.startswith("model_") else f"model_{name}"] = value
        figures["cpu_seconds_model"] = model_seconds["total"]
        figures["model_eye_error_pct"] = model_error_pct(model_figures["model_eye_height_mv"], figures["eye_height_mv"])
        errors, (_, percent) = slicer_errors_pct(
            {name: model_figures[f"model_eye_{name}_mv"] for name in DATA_SUMMERS},
            {name: figures[f"eye_{name}_mv"] for name in DATA_SUMMERS})
        for name, value in errors.items():
            figures[f"model_eye_error_{name}_pct"] = value
        figures["model_eye_error_worst_slicer_pct"] = percent
    main_seconds = figures["cpu_seconds_write_deck"] + figures["cpu_seconds_read_decks"]
    figures["cpu_seconds_per_bit"] = main_seconds / (2 * 2 * (WARMUP + COMPARED))
    return figures


def main_run(cards, vectors, stop, start, folder, name, steps=(MAIN_STEP, FALLBACK_STEP), minutes=(45, 65)):
    """Runs a main deck at the first step; a solver stop ('timestep too small') is run again at the
    next one, and any other failure, or a stop at the last step, is raised. Returns the step used."""
    for index, (step, limit) in enumerate(zip(steps, minutes)):
        deck = cards + control(vectors, stop, f"{name}.txt", start, step)
        try:
            spice.run("\n".join(deck) + "\n", folder, name, minutes=limit)
            return step
        except SimulationError as error:
            if "timestep too small" not in str(error).lower() or index == len(steps) - 1:
                raise
            (folder / f"{name}.log").rename(folder / f"{name}_{1e12 * step:g}ps.log")
            print(f"lane: the {name} deck stopped at {1e12 * step:g} ps steps ({error}); running it at "
                  f"{1e12 * steps[index + 1]:g} ps", file=sys.stderr)
    raise SimulationError(f"lane: no step was given for the {name} deck")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m escarp.lane")
    parser.add_argument("--corner", help="hand run at a locked corner, without the sign-off tool")
    parser.add_argument("--out", default=None)
    parser.add_argument("--codes", default=None, metavar="FILE",
                        help="codes file of a hand run; without it the codes are trained on the model at the corner")
    parser.add_argument("--params", default=None, metavar="FILE",
                        help="model parameter file whose aperture_ps places the decision instant; without it the "
                        "one that the codes file names beside it")
    parser.add_argument("--wire-factor", type=float, default=None, metavar="FACTOR",
                        help="the slicer bank's wire loads against the estimated ones (1 for the estimated view); "
                        "without it rx_slice's own doubled loads, the sign-off view")
    parser.add_argument("--read-decks", type=int, default=READ_DECKS, metavar="COUNT",
                        help="read decks run two at a time, each on its share of the compared symbols after its own "
                        f"warm-up (default {READ_DECKS})")
    arguments = parser.parse_args(argv)
    try:
        read_share(arguments.read_decks)
    except ValueError as error:
        raise SystemExit(f"lane: {error}")
    if arguments.wire_factor is not None and not arguments.wire_factor > 0:
        raise SystemExit(f"lane: wire factor {arguments.wire_factor} is not positive")
    codes_path = None
    corner = arguments.corner
    if arguments.corner:
        folder = Path(arguments.out or ROOT / "build" / "lane" / arguments.corner).resolve()
        header, netlist = spice.hand_folder(folder, arguments.corner, LEAF_CELLS)
        os.environ.update(spice.init_folder(folder))
        if arguments.codes:
            codes_path = Path(arguments.codes).resolve()
    else:
        header, netlist, folder, corner = spice.signoff_inputs("lane", "SIGNOFF_CORNER")
    try:
        parameter_file = Path(arguments.params).resolve() if arguments.params else None
        figures = run(header, netlist, folder, codes_path, corner, arguments.wire_factor, parameter_file,
                      arguments.read_decks)
    except (spice.SimulationError, ValueError) as error:
        raise SystemExit(f"lane: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
