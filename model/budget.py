"""Read-eye and power budget of the slice at one corner: python3 model/budget.py --corner tt"""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from escarp import spice  # noqa: E402
from escarp.cascade import ASSUMED_DFE_ERROR, CascadeError, read_eye  # noqa: E402

BIT_RATE = 16e9
SPEC_EYE = 0.040
SPEC_ENERGY = 1.5e-12

# First-cut power of the parts that this bench does not run, mW at tt; --power NAME=MW replaces a row
GIVEN_POWER = {
    "driver": ("Driver with far-end termination, average of four levels", 3.1),
    "transmit_logic": ("Predrivers, serialisers, quarter-rate clock buffers", 2.5),
    "reference": ("Four reference ladders", 0.03),
    "slicers": ("Slicers, latches, deserialisers", 1.5),
    "strobe": ("Strobe receiver, delay trims, clock buffers, divider", 2.5),
}


class BudgetError(RuntimeError):
    pass


def energy_per_bit(power_mw, bit_rate=BIT_RATE):
    """Joules a bit from rows of milliwatts at one path's bit rate."""
    if not power_mw:
        raise BudgetError("no power rows")
    for name, value in power_mw.items():
        if not np.isfinite(value) or value < 0:
            raise BudgetError(f"power row {name} is {value!r}")
    return sum(power_mw.values()) * 1e-3 / bit_rate


def budget(header, folder, given_power, dfe_error):
    figures, rows, current, vdd, vddq = read_eye(header, folder, dfe_error)
    power = {"term": ("Read termination from VDDQ (bench)", 1e3 * vddq * current["term"]),
             "preamp": ("Four preamps (bench)", 4e3 * vdd * current["preamp"]),
             "summers": ("Eight summers (bench)", 4e3 * vdd * current["summer"]),
             "bias": ("Receiver bias (bench)", 1e3 * vdd * current["bias"])}
    for key, (label, value) in GIVEN_POWER.items():
        power[key] = (f"{label} (given)", given_power.get(key, value))
    figures["power_w"] = sum(v for _, v in power.values()) * 1e-3
    figures["energy_per_bit"] = energy_per_bit({key: value for key, (_, value) in power.items()})
    return figures, rows, power


def print_budget(figures, rows, power, corner):
    print(f"Read eye budget, {corner}: pulse responses from a schematic transient, eyes from their cursors")
    table = [
        ("Level spacing at the pad (DC)", f"{1e3 * figures['level_spacing']:.1f} mV"),
        ("Pad pulse h0, h1, sum of the other cursors, over the level step",
         f"{figures['pad_h0']:.3f}, {figures['pad_h1']:.3f}, {figures['pad_rest']:.3f}"),
        ("Summer pulse h0, h1, sum of the other cursors, over the level step times gain",
         f"{figures['summer_h0']:.3f}, {figures['summer_h1']:.3f}, {figures['summer_rest']:.3f}"),
        ("PRBS7 eye at the pad, one-tap DFE (channel with its loads)", f"{1e3 * figures['pad_eye']:.1f} mV"),
        ("Smallest PRBS7 eye referred to the pad, channel, preamp and summer, one-tap DFE",
         f"{1e3 * figures['pad_referred_eye']:.1f} mV"),
        ("Crosstalk at the sampling instant, both aggressors, both sides of the eye",
         f"{1e3 * figures['crosstalk']:.1f} mV"),
        ("Preamp x summer gain around the low, centre and high thresholds, each on its own preamp",
         f"{figures['gain_low']:.2f}, {figures['gain_centre']:.2f}, {figures['gain_high']:.2f}"),
        ("DFE settling error at sampling (assumed)", f"{1e3 * figures['dfe_error']:.1f} mV"),
        ("Smallest eye at the summer output", f"{1e3 * figures['summer_eye']:.1f} mV (specification "
                                               f"{1e3 * SPEC_EYE:.0f} mV)"),
        ("Eye width at the summer output, before crosstalk", f"{figures['summer_eye_width_ui']:.2f} UI"),
    ]
    width = max(len(label) for label, _ in table)
    for label, value in table:
        print(f"  {label:<{width}}  {value}")
    print(f"Power budget, {corner}: bench rows from the schematic's settled levels")
    width = max(len(label) for label, _ in power.values())
    for label, value in power.values():
        print(f"  {label:<{width}}  {value:6.2f} mW  {value * 1e-3 / BIT_RATE * 1e12:.3f} pJ/bit")
    print(f"  {'Total':<{width}}  {figures['power_w'] * 1e3:6.2f} mW  {figures['energy_per_bit'] * 1e12:.3f} pJ/bit "
          f"(specification {SPEC_ENERGY * 1e12:.1f})")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for name, row in rows.items():
        print(f"{name}_instant = {row['instant']:.6g}")


def parse_power(items):
    given = {}
    for item in items:
        match = re.fullmatch(r"(\w+)=([-+0-9.eE]+)", item)
        if not match or match.group(1) not in GIVEN_POWER:
            raise BudgetError(f"--power {item!r} is not NAME=MW with NAME one of {', '.join(GIVEN_POWER)}")
        given[match.group(1)] = float(match.group(2))
    return given


def main(argv=None):
    parser = argparse.ArgumentParser(description="Read-eye and power budget of the slice at one corner")
    choice = parser.add_mutually_exclusive_group(required=True)
    choice.add_argument("--corner", help="a locked corner: tt, ss or ff")
    choice.add_argument("--header", help="a corner header file (models, .temp, .param lines)")
    parser.add_argument("--folder", default=None, help="run folder, default /tmp/escarp_budget_CORNER")
    parser.add_argument("--power", action="append", default=[], help="NAME=MW for a given power row")
    parser.add_argument("--dfe-error", type=float, default=ASSUMED_DFE_ERROR, help="volts at the summer output")
    args = parser.parse_args(argv)
    if args.header:
        path = Path(args.header)
        if not path.is_file():
            raise BudgetError(f"no header {path}")
        header, corner = path.read_text(), path.stem
    else:
        header, corner = spice.corner_header(args.corner), args.corner
    folder = Path(args.folder or f"/tmp/escarp_budget_{corner}")
    try:
        figures, rows, power = budget(header, folder, parse_power(args.power), args.dfe_error)
    except (CascadeError, spice.SimulationError) as error:
        raise SystemExit(f"budget: {error}")
    print_budget(figures, rows, power, corner)
    return 0


if __name__ == "__main__":
    sys.exit(main())
