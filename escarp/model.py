"""The model bench: block benches at the corner, the model's parameters, the byte trained on the model
with the real logic, and the lane slice's eye at its summer outputs from the summers' DC transfer at
the trained codes: python3 -m escarp.model --corner tt"""

import argparse
import os
import sys
from pathlib import Path

from escarp import logic, params, spice, training, waveform
from escarp.codes import LANE_SLICE, CodesError, load_codes
from escarp.crossed import CORNERS as CROSSINGS


def crossing_settings(corner, name):
    """The settings of a crossing of a locked corner from the crossed-corner table, none without a name."""
    if name is None:
        return None
    locked, settings = CROSSINGS.get(name, (None, None))
    if locked is None:
        raise SystemExit(f"model: no crossing {name!r}; the crossings are {', '.join(repr(key) for key in CROSSINGS)}")
    if locked != corner:
        raise SystemExit(f"model: the crossing {name!r} crosses {locked}, not {corner}")
    return settings


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m escarp.model")
    parser.add_argument("--corner", help="hand run at a locked corner, without the sign-off tool")
    parser.add_argument("--out", default=None)
    parser.add_argument("--proof", action="store_true",
                        help="run each cut bench and the bench as it stands at --corner and compare what the model reads")
    parser.add_argument("--reuse", default=None, metavar="FOLDER",
                        help="with --proof, read the benches as they stand from an earlier proof's FOLDER where it holds their logs")
    parser.add_argument("--crossing", default=None, metavar="NAME",
                        help="with --corner, a crossing of that corner from escarp.crossed's table, e.g. 'ss cold'")
    parser.add_argument("--codes", default=None, metavar="FILE",
                        help="a lane codes file that the lane slice takes after training, for its eye on those codes")
    arguments = parser.parse_args(argv)
    if arguments.proof:
        if not arguments.corner:
            raise SystemExit("model: --proof needs --corner")
        folder = Path(arguments.out or spice.ROOT / "build" / "model" / "proof" / arguments.corner).resolve()
        try:
            print("\n".join(training.proof(arguments.corner, folder, reuse=arguments.reuse)))
        except (training.ModelError, params.ParameterError, spice.SimulationError, waveform.WaveformError,
                OSError) as error:
            raise SystemExit(f"model: {error}")
        return 0
    if arguments.crossing and not arguments.corner:
        raise SystemExit("model: --crossing needs --corner")
    if arguments.corner:
        corner = arguments.corner
        folder = Path(arguments.out or spice.ROOT / "build" / "model" / "bench" / corner).resolve()
        try:
            header_text = spice.corner_header(corner, crossing_settings(corner, arguments.crossing))
        except spice.SimulationError as error:
            raise SystemExit(f"model: {error}")
        netlist = None
        command = f"python3 -m escarp.model --corner {corner}"
        if arguments.crossing:
            command += f" --crossing '{arguments.crossing}'"
    else:
        try:
            header_text = Path(os.environ["SIGNOFF_HEADER"]).read_text()
            netlist = Path(os.environ["SIGNOFF_NETLIST"])
            folder = Path(os.environ["SIGNOFF_DIR"])
            corner = os.environ["SIGNOFF_CORNER"]
        except (KeyError, OSError) as error:
            raise SystemExit(f"model: no {error}; give --corner for a hand run")
        command = f"signoff bench model at {corner} (python3 -m escarp.model)"

    codes = None
    if arguments.codes:
        try:
            codes = load_codes(Path(arguments.codes))
        except CodesError as error:
            raise SystemExit(f"model: {error}")
        command += f" --codes {arguments.codes}"
    try:
        figures, seconds, parameter_file, codes_file = training.run(corner, header_text, netlist, folder, command, codes)
    except (training.ModelError, CodesError, params.ParameterError, logic.LogicError, spice.SimulationError,
            OSError) as error:
        raise SystemExit(f"model: {error}")
    except Exception as error:       # a crash of a measurement fails the bench as well
        raise SystemExit(f"model: {type(error).__name__}: {error}")

    for name, value in figures.items():
        print(f"{name} = {value:g}")
    for name, value in seconds.items():
        print(f"cpu_seconds_{name} = {value:.1f}")
    if codes is not None:
        print(f"model: the eye figures are on the codes of {arguments.codes}")
    if codes_file is None:
        print(f"model: parameters in {parameter_file}; training on the model failed, so no codes file was written")
        return 1
    print(f"model: parameters in {parameter_file}, slice {LANE_SLICE}'s codes in {codes_file}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
