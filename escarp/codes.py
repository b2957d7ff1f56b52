"""Bench search of the lane's codes at one corner: python3 -m escarp.codes --corner tt.

The reference, thresholds and DFE weights are searched on a DC bench of the receiver's front end and
one summer, each against a target from the read path's own settled levels and cascade pulse response.
"""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from escarp import spice
from escarp.waveform import crossings, read_wrdata, sample
from escarp import cascade, lane

ROOT = spice.ROOT
CODES = ROOT / "benches" / "lane_codes.toml"
SUMMERS = ["e0", "e1", "e2", "ee", "o0", "o1", "o2", "oe"]
VERNIER = 6                 # summer threshold codes searched each side of zero, past one reference step


class SearchError(RuntimeError):
    pass


def code_bits(value, count):
    magnitude = abs(int(value))
    if magnitude >= 2 ** count:
        raise SearchError(f"code {value} does not fit {count} bits")
    return [(magnitude >> index) & 1 for index in range(count)]


def search_deck(header, vddq, vref, threshold, weight, dfe):
    """Bench POD driver swept over the pad range into the front end and one summer, at DC."""
    def tie(bit):
        return "hi" if bit else "lo"

    nets = {"inp": "pre_p", "inn": "pre_n", "outp": "sum_p", "outn": "sum_n", "nbias": "nbias", "vdd": "vdd", "vss": "0"}
    for index, bit in enumerate(code_bits(threshold, 8)):
        nets[f"t{index}"] = tie(bit)
    nets["ts"] = tie(threshold < 0)
    for index in range(4):
        nets[f"r{index}"] = "lo"
    nets["rs"] = "lo"
    for index, bit in enumerate(code_bits(weight, 5)):
        nets[f"w{index}"] = tie(bit)
    for index in range(3):
        nets[f"d{index}"], nets[f"d{index}b"] = "dfe", "dfeb"
    vref_nets = {f"c{index}": tie(bit) for index, bit in enumerate(code_bits(vref, 8))}
    vref_nets |= {"vref": "vref", "vddq": "vddq", "vss": "0"}
    circuits = ROOT / "circuits"
    sweep = f"dc vdrv 0 {vddq:.6g} {vddq / 700:.6g}"
    lines = [
        "* ESCARP code search: pad to one summer at DC",
        *[f".include {circuits / name}.sp" for name in ("rx_term", "rx_vref", "rx_bias", "rx_preamp", "rx_summer", "rx_slicer")],
        "Vdd vdd 0 {vdd}", "Vddq vddq 0 {vddq}", "Vhi hi 0 {vdd}", "Vlo lo 0 0",
        f"Vdfe dfe 0 {'{vdd}' if dfe else '0'}", f"Vdfeb dfeb 0 {'0' if dfe else '{vdd}'}",
        "Vdrv drv 0 0", "Rdrv drv pad 48", "Cpad pad 0 200f",
        cascade.instance("term", circuits / "rx_term.sp", {"pad": "pad", "en": "hi", "vddq": "vddq", "vss": "0"}),
        cascade.instance("vref", circuits / "rx_vref.sp", vref_nets),
        cascade.instance("bias", circuits / "rx_bias.sp", {"en": "hi", "nbias": "nbias", "vdd": "vdd", "vss": "0"}),
        cascade.instance("pre", circuits / "rx_preamp.sp", {"pad": "pad", "vref": "vref", "cal": "lo", "outp": "pre_p",
                                                           "outn": "pre_n", "nbias": "nbias", "vdd": "vdd", "vss": "0"}),
        cascade.instance("sum", circuits / "rx_summer.sp", nets),
        cascade.instance("slc", circuits / "rx_slicer.sp", {"inp": "sum_p", "inn": "sum_n", "clk": "lo", "q": "q",
                                                           "qb": "qb", "vdd": "vdd", "vss": "0"}),
        ".options noopiter rshunt=1e10",
        ".control", "set wr_singlescale", "set wr_vecnames", sweep,
        "let out = v(sum_p) - v(sum_n)", "wrdata sweep.txt v(pad) out",
    ]
    if dfe is not None:
        lines += ["alter vdfe dc = 0", "alter vdfeb dc = " + str(spice.parameters(header)["vdd"]), sweep,
                  "let out = v(sum_p) - v(sum_n)", "wrdata sweep_low.txt v(pad) out"]
    lines += ["echo escarp deck done", ".endc", header.rstrip("\n"), ".end"]
    return "\n".join(lines) + "\n"


def crossing(path):
    """Pad voltage at which the summer output passes zero going up; +-inf when it never does."""
    record = read_wrdata(path, ["v(pad)", "out"], scale="v-sweep")
    pad, out = record["v(pad)"], record["out"]
    order = np.argsort(pad)
    pad, out = pad[order], out[order]
    if out[0] > 0:
        return -np.inf
    if out[-1] < 0:
        return np.inf
    index = int(np.nonzero(out >= 0)[0][0])
    return float(np.interp(0.0, out[index - 1:index + 1], pad[index - 1:index + 1]))


class Bench:
    def __init__(self, header, folder):
        self.header = header
        self.vddq = float(spice.parameters(header)["vddq"])
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.environment = spice.init_folder(self.folder)
        self.runs = 0

    def threshold(self, vref, threshold, weight=0, dfe=None):
        """Pad threshold, or (high, low) thresholds with the DFE pairs all up and all down."""
        self.runs += 1
        spice.run(search_deck(self.header, self.vddq, vref, threshold, weight, dfe), self.folder, "search",
                  env=self.environment)
        high = crossing(self.folder / "sweep.txt")
        if dfe is None:
            return high
        return high, crossing(self.folder / "sweep_low.txt")

    def levels(self):
        """Settled pad levels 0..3 of the bench POD driver into the termination."""
        deck = search_deck(self.header, self.vddq, 128, 0, 0, None)
        deck = deck.replace(f"dc vdrv 0 {self.vddq:.6g} {self.vddq / 700:.6g}",
                            f"dc vdrv 0 {self.vddq * 1.001:.6g} {self.vddq / 3:.6g}")
        spice.run(deck, self.folder, "levels", env=self.environment)
        record = read_wrdata(self.folder / "sweep.txt", ["v(pad)", "out"], scale="v-sweep")
        if record["v(pad)"].size != 4:
            raise SearchError(f"the level sweep gave {record['v(pad)'].size} points, not 4")
        return np.sort(record["v(pad)"])


# sampling delay

# The strobe runs from STROBE_START and leaves out one high pulse at MARKER (a symbol index), so that
# each phase's clock leaves out one rising edge too. The edge after each gap gives the whole delay,
# however many strobe periods it spans.
STROBE_START = 0.5e-9
MARKER = 16
STROBE_SYMBOLS = 32


def strobe_pattern():
    """Strobe p level for each symbol: high on even symbols but for the marker pair."""
    return [int(index % 2 == 0 and index not in (MARKER, MARKER + 1)) for index in range(STROBE_SYMBOLS)]


def gap_delay(t, clock, vdd, source_edge, period):
    """Delay from the first source edge after the marker to the clock's first rising edge after its
    longest interval between rising edges."""
    edges = crossings(t, clock, vdd / 2, "rise")
    edges = edges[edges > STROBE_START + MARKER * lane.UI / 2]     # past the start-up edges
    if len(edges) < 4:
        raise SearchError("the clock has fewer than four rising edges")
    intervals = np.diff(edges)
    longest = int(np.argmax(intervals))
    if intervals[longest] < 1.5 * period or np.sort(intervals)[-2] > 1.5 * period:
        raise SearchError("the clock shows no single missing edge")
    return float(edges[longest + 1] - source_edge)


def bias_deck(header):
    circuits = ROOT / "circuits"
    return "\n".join([
        "* ESCARP code search: receiver bias operating point", f".include {circuits / 'rx_bias.sp'}",
        "Vdd vdd 0 {vdd}", "Vcode_high code_high 0 {vdd}", "Renable enable code_high 5k",
        "xbias enable nbias vdd 0 rx_bias", ".options noopiter",
        ".control", "op", "let start_nbias = v(nbias)", "print start_nbias", "echo escarp deck done", ".endc", header.rstrip("\n"), ".end"]) + "\n"


def strobe_deck(header, codes, nbias):
    """The lane's strobe pair through its lines into rx_strobe, loaded as in rx_slice, codes held."""
    circuits = ROOT / "circuits"
    ports, cards = lane.held_ports([port for port in lane.code_ports(codes) if "_coarse" in port[0] or "_fine" in port[0]])
    nets = dict(zip((port for port, _ in lane.code_ports(codes) if "_coarse" in port or "_fine" in port), ports))
    nets |= {"dqs_p": "dqs_p", "dqs_n": "dqs_n", "en": "enable", "nbias": "nbias", "clk_even": "clk_even",
             "clk_odd": "clk_odd", "vdd": "vdd", "vss": "0"}
    pattern = strobe_pattern()
    vddq = float(spice.parameters(header)["vddq"])
    lines = [
        "* ESCARP code search: strobe source to the slicer clocks",
        *[f".include {circuits / name}.sp" for name in ("rx_bias", "rx_strobe", "rx_slicer", "rx_deser4", "rx_clkdiv")],
        f".include {ROOT / 'benches' / 'channel.sp'}",
        "Vdd vdd 0 {vdd}", "Vcode_high code_high 0 {vdd}", "Vcode_low code_low 0 0", "Vcm cm 0 {vdd*0.65}",
        "Vcm_high cm_high 0 {vdd*0.65+0.03}", "Renable enable code_high 5k", "Rrst rst code_low 1k",
        *cards,
        lane.pwl("Vdqsp", "dqsp_src", lane.stepped(pattern, STROBE_START, lane.UI, lane.EDGE, 0.0, vddq)),
        lane.pwl("Vdqsn", "dqsn_src", lane.stepped([1 - level for level in pattern], STROBE_START, lane.UI,
                                                   lane.EDGE, 0.0, vddq)),
        "Rdqsp dqsp_src dqsp_near 48", "Rdqsn dqsn_src dqsn_near 48",
        "Cdqsp_near dqsp_near 0 200f", "Cdqsn_near dqsn_near 0 200f",
        "xlp dqsp_near dqs_p 0 line", "xln dqsn_near dqs_n 0 line", "Cdqsp dqs_p 0 200f", "Cdqsn dqs_n 0 200f",
        cascade.instance("bias", circuits / "rx_bias.sp", {"en": "enable", "nbias": "nbias", "vdd": "vdd", "vss": "0"}),
        cascade.instance("strobe", circuits / "rx_strobe.sp", nets),
        "xdivider clk_even rst clk1g vdd 0 rx_clkdiv",
        "Cr_clk_even clk_even 0 {3f*cfactor}", "Cr_clk_odd clk_odd 0 {3f*cfactor}",
    ]
    for phase in ("even", "odd"):
        for index in range(4):
            # a slicer with equal inputs would sit metastable and stall the solver
            lines += [f"xslicer_{phase}{index} cm_high cm clk_{phase} q_{phase}{index} qb_{phase}{index} vdd 0 rx_slicer",
                      f"xdeser_{phase}{index} q_{phase}{index} clk_{phase} clk1g w_{phase}{index}0 w_{phase}{index}1"
                      f" w_{phase}{index}2 w_{phase}{index}3 vdd 0 rx_deser4"]
    stop = STROBE_START + STROBE_SYMBOLS * lane.UI
    lines += [
        ".options method=gear noopiter rshunt=1e10 reltol=2e-3 klu",
        f".tran 5p {stop:g} uic", f".ic v(nbias)={nbias:.6g}",
        ".control", "run", "set wr_singlescale", "set wr_vecnames", "wrdata strobe.txt v(clk_even) v(clk_odd)",
        "echo escarp deck done", ".endc", header.rstrip("\n"), ".end",
    ]
    return "\n".join(lines) + "\n"


class StrobeBench:
    def __init__(self, header, folder):
        self.header = header
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.environment = spice.init_folder(self.folder)
        values = spice.values(spice.run(bias_deck(header), self.folder, "bias", env=self.environment))
        if "start_nbias" not in values:
            raise SearchError("the bias operating point printed no start_nbias")
        self.nbias = values["start_nbias"]
        self.vdd = float(spice.parameters(header)["vdd"])
        self.runs = 0

    def delays(self, even, odd):
        """Strobe source edge to each phase's clock edge, for (coarse, fine) codes of each phase."""
        self.runs += 1
        codes = {"strobe_even": {"coarse": even[0], "fine": even[1]}, "strobe_odd": {"coarse": odd[0], "fine": odd[1]}}
        codes |= {key: 0 for key in lane.REFERENCES}
        codes["summer"] = {name: {"threshold": 0, "trim": 0, "weight": 0} for name in SUMMERS}
        spice.run(strobe_deck(self.header, codes, self.nbias), self.folder, "strobe", env=self.environment)
        wave = read_wrdata(self.folder / "strobe.txt", ["v(clk_even)", "v(clk_odd)"])
        # the first rising and falling edges of p after the marker pair
        rising = STROBE_START + (MARKER + 2) * lane.UI
        return (gap_delay(wave["time"], wave["v(clk_even)"], self.vdd, rising, 2 * lane.UI),
                gap_delay(wave["time"], wave["v(clk_odd)"], self.vdd, rising + lane.UI, 2 * lane.UI))


def centre_strobe(header, folder, summer_instant):
    """Codes that put each phase's clock edge on the eye centre at the summer outputs, an odd number of
    UI after the strobe edge's own symbol (which keeps the lane's phase order), the odd multiple taken
    nearest the middle of the range. Both phases are searched together, each run giving both delays."""
    bench = StrobeBench(header, folder)
    top = 2 ** lane.FINE - 1
    middle = 2 ** (lane.FINE - 1)
    first = bench.delays((0, 0), (0, 0))
    last = bench.delays((lane.COARSE, top), (lane.COARSE, top))
    targets = []
    for side, phase in enumerate(("even", "odd")):
        low, high = first[side], last[side]
        choices = [summer_instant - lane.UI / 2 + k * lane.UI for k in range(1, 12, 2)]
        inside = [target for target in choices if low <= target <= high]
        if not inside:
            raise SearchError(f"no {phase} delay between {1e12 * low:.0f} and {1e12 * high:.0f} ps reaches the eye"
                              f" centre at {1e12 * summer_instant:.0f} ps")
        targets.append(min(inside, key=lambda value: abs(value - (low + high) / 2)))

    def search_both(codes_for, low, high):
        """Least code of each phase whose delay reaches its target, both bisected in the same runs."""
        lows, highs = [low, low], [high, high]
        while lows[0] < highs[0] or lows[1] < highs[1]:
            middles = [(lows[side] + highs[side]) // 2 for side in range(2)]
            delays = bench.delays(*codes_for(middles))
            for side in range(2):
                if lows[side] < highs[side]:
                    if delays[side] >= targets[side]:
                        highs[side] = middles[side]
                    else:
                        lows[side] = middles[side] + 1
        return lows

    # the coarse code whose middle fine code lies nearest below the target, then the fine code
    coarse = search_both(lambda codes: ((codes[0], middle), (codes[1], middle)), 0, lane.COARSE)
    below = bench.delays((max(coarse[0] - 1, 0), middle), (max(coarse[1] - 1, 0), middle))
    at = bench.delays((coarse[0], middle), (coarse[1], middle))
    coarse = [coarse[side] - 1 if coarse[side] > 0 and abs(below[side] - targets[side]) < abs(at[side] - targets[side])
              else coarse[side] for side in range(2)]
    fine = search_both(lambda codes: ((coarse[0], codes[0]), (coarse[1], codes[1])), 0, top)
    reached = bench.delays((coarse[0], fine[0]), (coarse[1], fine[1]))
    codes = {}
    for side, phase in enumerate(("even", "odd")):
        codes[f"strobe_{phase}"] = {"coarse": coarse[side], "fine": fine[side],
                                    "target_ps": round(1e12 * targets[side], 1),
                                    "reached_ps": round(1e12 * reached[side], 1)}
    return codes, bench.runs


def lane_offsets(folder, span=40e-12, step=1e-12):
    """Each phase's sampling offset that maximises the smallest decision margin of its three data
    slicers, from a lane run's own waveforms and eye records (escarp.lane writes both)."""
    wave = read_wrdata(Path(folder) / "lane.txt", lane.lane_vectors())
    offsets = {}
    for phase in ("e", "o"):
        best = None
        for offset in np.arange(-span, span + step / 2, step):
            worst = np.inf
            for rank in range(3):
                name = f"{phase}{rank}"
                record = np.load(Path(folder) / f"eye_{name}.npy")
                instants, above = record[0], record[1].astype(bool)
                if not above.any() or above.all():
                    raise SearchError(f"the eye record of {name} has symbols on one side only")
                difference = wave[f"v(xrx.{name}_p)"] - wave[f"v(xrx.{name}_n)"]
                values = sample(wave["time"], difference, instants + offset)
                worst = min(worst, values[above].min(), -values[~above].max())
            if best is None or worst > best[1]:
                best = (float(offset), float(worst))
        offsets["even" if phase == "e" else "odd"] = best
    return offsets


def centre_on_lane(header, folder, lane_folder, codes):
    """Move each phase's sampling delay by its offset on the lane's own eye, as a training scan of the
    delay would: the nearest coarse code whose fine range holds the new delay, then its fine code."""
    bench = StrobeBench(header, folder)
    top = 2 ** lane.FINE - 1
    offsets = lane_offsets(lane_folder)
    current = {phase: (codes[f"strobe_{phase}"]["coarse"], codes[f"strobe_{phase}"]["fine"]) for phase in ("even", "odd")}
    now = bench.delays(current["even"], current["odd"])
    for side, phase in enumerate(("even", "odd")):
        offset, margin = offsets[phase]
        target = now[side] + offset

        def delay(code):
            pair = dict(current)
            pair[phase] = code
            return bench.delays(pair["even"], pair["odd"])[side]

        coarse = current[phase][0]
        for candidate in (coarse, coarse + 1, coarse - 1):
            if 0 <= candidate <= lane.COARSE and delay((candidate, 0)) <= target <= delay((candidate, top)):
                fine = bisect(lambda code: delay((candidate, code)), 0, top, target)
                fine = nearest(lambda code: delay((candidate, code)), fine, target, 0, top)
                break
        else:
            raise SearchError(f"no {phase} code near coarse {coarse} reaches {1e12 * target:.1f} ps")
        current[phase] = (candidate, fine)
        entry = codes[f"strobe_{phase}"]
        entry["coarse"], entry["fine"] = candidate, fine
        entry["lane_offset_ps"] = round(1e12 * offset, 1)
        entry["lane_margin_mv"] = round(1e3 * margin, 1)
    return codes


def bisect(function, low, high, target):
    """Least whole code in [low, high] whose increasing function reaches target."""
    while low < high:
        middle = (low + high) // 2
        if function(middle) >= target:
            high = middle
        else:
            low = middle + 1
    return low


def nearest(function, code, target, low, high):
    """Of code and code - 1, the one whose value lies nearer the target."""
    if code > low and abs(function(code - 1) - target) < abs(function(code) - target):
        return code - 1
    return min(code, high)


def search(header, folder):
    """Each threshold's reference at its target with the summer at code zero, then the summer's
    vernier and DFE weight; every threshold is the midpoint of its DFE-up and DFE-down crossings."""
    bench = Bench(header, folder)
    levels = bench.levels()
    figures, rows, _, _, _ = cascade.read_eye(header, bench.folder / "cascade")
    h0 = figures["summer_h0"] * figures["level_spacing"]
    h1 = figures["summer_h1"] * figures["level_spacing"]
    # the thresholds sit between the levels as sampled, a main cursor apart, not between settled levels
    centre = (levels[1] + levels[2]) / 2
    targets = {"0": ("vref_low", centre - h0), "1": ("vref", centre), "2": ("vref_high", centre + h0),
               "e": ("vref_err", centre + 1.5 * h0)}

    def place(name, reference, target):
        """Reference code, vernier and weight of one threshold, on a bench of its own."""
        own = Bench(header, bench.folder / f"threshold_{name}")
        weight = 8
        for _ in range(2):
            def by_reference(code):
                high, low = own.threshold(code, 0, weight, dfe=True)
                return (high + low) / 2
            vref = nearest(by_reference, bisect(by_reference, 0, 255, target), target, 0, 255)

            def by_vernier(code):
                high, low = own.threshold(vref, code, weight, dfe=True)
                return (high + low) / 2
            threshold = nearest(by_vernier, bisect(by_vernier, -VERNIER, VERNIER, target), target, -VERNIER, VERNIER)

            def shift(code):
                high, low = own.threshold(vref, threshold, code, dfe=True)
                return high - low
            weight = nearest(shift, bisect(shift, 0, 31, 3 * h1), 3 * h1, 0, 31)
        high, low = own.threshold(vref, threshold, weight, dfe=True)
        summer = {"threshold": threshold, "trim": 0, "weight": weight, "target_mv": round(1e3 * target, 2),
                  "reached_mv": round(1e3 * (high + low) / 2, 2), "dfe_shift_mv": round(1e3 * (high - low), 2)}
        return vref, summer, own.runs

    # the strobe and the four thresholds are independent searches, one ngspice run each at a time
    with ThreadPoolExecutor(max_workers=len(targets) + 1) as pool:
        strobe = pool.submit(centre_strobe, header, bench.folder / "strobe", rows["summer"]["instant"])
        placed = {name: pool.submit(place, name, reference, target) for name, (reference, target) in targets.items()}
        codes, runs = strobe.result()
        codes["summer"] = {}
        for name, (reference, _) in targets.items():
            vref, summer, count = placed[name].result()
            codes[reference] = vref
            runs += count
            for phase in "eo":
                codes["summer"][f"{phase}{name}"] = dict(summer)
    return codes, levels, h0, h1, bench.runs + runs


def write(codes, levels, h0, h1, corner, path=CODES):
    lines = [
        f"# Lane codes at {corner}: generated by python3 -m escarp.codes --corner {corner}; do not edit.",
        "# A bench search of the receiver at the corner, standing in for training until the logic exists.",
        "# Each threshold has its own reference and preamp: the middle reference at the centre between the",
        "# settled levels 1 and 2, each outer one a main cursor h0 from it (midway between its own levels as",
        "# sampled), the error reference on level 3 as sampled. Each reference is found with its summer at",
        "# code zero, then the summer's vernier and DFE weight, the weight moving the threshold by h1 a level",
        "# step of the previous symbol. h0, h1 and the eye centre come from the cascade pulse response",
        "# (escarp/cascade.py); each threshold is the midpoint of its crossings with the DFE pairs all up and",
        "# all down, on a DC bench of rx_term, rx_vref, rx_bias, rx_preamp, rx_summer and rx_slicer. Each",
        "# phase's sampling delay puts its clock edge on the eye centre at the summer outputs an odd number of",
        "# UI after its own strobe edge, measured on rx_strobe with its lines and real clock loads. Trims are",
        "# zero, since the lane has no mismatch.",
        f"# settled pad levels {', '.join(f'{1e3 * level:.1f}' for level in levels)} mV, h0 {1e3 * h0:.2f} mV"
        f" and h1 {1e3 * h1:.2f} mV a level step at the pad",
    ]
    lines += [f"{key} = {codes[key]}" for key in ("vref", "vref_low", "vref_high", "vref_err")]
    for phase in ("even", "odd"):
        delay = codes[f"strobe_{phase}"]
        lines += ["", f"[strobe_{phase}]"] + [f"{key} = {value}" for key, value in delay.items()]
    for name in SUMMERS:
        summer = codes["summer"][name]
        lines += ["", f"[summer.{name}]"] + [f"{key} = {value}" for key, value in summer.items()]
    path.write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m escarp.codes")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder", default=None)
    parser.add_argument("--from-lane", default=None, metavar="FOLDER",
                        help="only move the fine sampling-delay codes of the codes file onto the eye of this lane run")
    arguments = parser.parse_args(argv)
    folder = Path(arguments.folder or ROOT / "build" / "codes" / arguments.corner)
    header = spice.corner_header(arguments.corner)
    try:
        if arguments.from_lane:
            codes = lane.load_codes()
            codes = centre_on_lane(header, folder / "lane_centre", arguments.from_lane, codes)
            text = CODES.read_text()
            for phase in ("even", "odd"):
                old = text[text.index(f"[strobe_{phase}]"):]
                old = old[:old.index("\n\n")]
                text = text.replace(old, "\n".join([f"[strobe_{phase}]"] + [f"{key} = {value}" for key, value
                                                                                in codes[f"strobe_{phase}"].items()]))
            note = (f"# The sampling-delay codes were then moved onto the eye of a lane run at {arguments.corner} by\n"
                    f"# python3 -m escarp.codes --corner {arguments.corner} --from-lane FOLDER.\n")
            head, _, rest = text.partition("vref = ")
            CODES.write_text(head + note + "vref = " + rest)
            print(f"codes: fine codes moved onto the lane's eye, written to {CODES.relative_to(ROOT)}")
            return 0
        codes, levels, h0, h1, runs = search(header, folder)
    except (spice.SimulationError, SearchError, cascade.CascadeError, ValueError, OSError) as error:
        raise SystemExit(f"codes: {error}")
    write(codes, levels, h0, h1, arguments.corner)
    print(f"codes: {runs} searches, written to {CODES.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
