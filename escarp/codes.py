"""Bench search of the lane's codes at one corner: python3 -m escarp.codes --corner tt.

The reference, thresholds and DFE weights are searched on a DC bench of the receiver's front end and
one summer, each against a target from the read path's own settled levels and cascade pulse response.
"""

import argparse
import sys
from pathlib import Path

import numpy as np

from escarp import spice
from escarp.waveform import read_wrdata
from escarp import cascade

ROOT = spice.ROOT
CODES = ROOT / "benches" / "lane_codes.toml"
SUMMERS = ["e0", "e1", "e2", "ee", "o0", "o1", "o2", "oe"]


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
    bench = Bench(header, folder)
    levels = bench.levels()
    figures, _, _, _, _ = cascade.read_eye(header, bench.folder / "cascade")
    h0 = figures["summer_h0"] * figures["level_spacing"]
    h1 = figures["summer_h1"] * figures["level_spacing"]
    # the thresholds sit between the levels as sampled, a main cursor apart, not between settled levels
    centre = (levels[1] + levels[2]) / 2
    targets = {"0": centre - h0, "1": centre, "2": centre + h0, "e": centre + 1.5 * h0}

    def middle(code):
        return bench.threshold(code, 0)

    vref = nearest(middle, bisect(middle, 0, 255, centre), centre, 0, 255)

    codes = {"vref": vref, "summer": {}}
    for name, target in targets.items():
        weight = 8
        for _ in range(2):
            def place(code):
                high, low = bench.threshold(vref, code, weight, dfe=True)
                return (high + low) / 2
            threshold = 0 if name == "1" else nearest(place, bisect(place, -255, 255, target), target, -255, 255)

            def shift(code):
                high, low = bench.threshold(vref, threshold, code, dfe=True)
                return high - low
            weight = nearest(shift, bisect(shift, 0, 31, 3 * h1), 3 * h1, 0, 31)
        high, low = bench.threshold(vref, threshold, weight, dfe=True)
        for phase in "eo":
            codes["summer"][f"{phase}{name}"] = {"threshold": threshold, "trim": 0, "weight": weight,
                                                  "target_mv": round(1e3 * target, 2),
                                                  "reached_mv": round(1e3 * (high + low) / 2, 2),
                                                  "dfe_shift_mv": round(1e3 * (high - low), 2)}
    return codes, levels, h0, h1, bench.runs


def write(codes, levels, h0, h1, corner, strobe, path=CODES):
    lines = [
        f"# Lane codes at {corner}: generated by python3 -m escarp.codes --corner {corner}"
        f" --strobe {strobe[0]} {strobe[1]}; do not edit.",
        "# vref, thresholds and DFE weights come from a DC search on rx_term, rx_vref, rx_bias, rx_preamp,",
        "# rx_summer and rx_slicer: vref at the centre between the settled levels 1 and 2, each outer",
        "# threshold a main cursor h0 from it (midway between its own levels as sampled), the error summers",
        "# on level 3 as sampled, and each DFE weight moving its threshold by h1 a level step of the previous",
        "# symbol; h0 and h1 come from the cascade pulse response of escarp/cascade.py. Each threshold is the",
        "# midpoint of its crossings with the DFE pairs all up and all down.",
        "# Trims are zero, since the lane has no mismatch. The strobe delay codes are given on the command",
        "# line, from the eye centre of the lane at this corner.",
        f"# settled pad levels {', '.join(f'{1e3 * level:.1f}' for level in levels)} mV, h0 {1e3 * h0:.2f} mV"
        f" and h1 {1e3 * h1:.2f} mV a level step at the pad",
        f"vref = {codes['vref']}",
        f"strobe_even = {strobe[0]}",
        f"strobe_odd = {strobe[1]}",
    ]
    for name in SUMMERS:
        summer = codes["summer"][name]
        lines += ["", f"[summer.{name}]"] + [f"{key} = {value}" for key, value in summer.items()]
    path.write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m escarp.codes")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--strobe", nargs=2, type=int, default=[16, 16], metavar=("EVEN", "ODD"))
    parser.add_argument("--folder", default=None)
    arguments = parser.parse_args(argv)
    for code in arguments.strobe:
        if not 0 <= code <= 31:
            raise SystemExit(f"codes: strobe code {code} is outside 0..31")
    folder = Path(arguments.folder or ROOT / "build" / "codes" / arguments.corner)
    try:
        codes, levels, h0, h1, runs = search(spice.corner_header(arguments.corner), folder)
    except (spice.SimulationError, SearchError, cascade.CascadeError, ValueError) as error:
        raise SystemExit(f"codes: {error}")
    write(codes, levels, h0, h1, arguments.corner, arguments.strobe)
    print(f"codes: {runs} searches, written to {CODES.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
