"""Running ngspice decks at a corner, the way the sign-off tool does."""

import os
import resource
import re
import subprocess
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "escarp.limits.toml"


class SimulationError(RuntimeError):
    pass


def corners():
    with open(LIMITS, "rb") as handle:
        return {corner["name"]: corner for corner in tomllib.load(handle)["corner"]}


def corner_header(name, crossing=None):
    """Models, temperature and parameters of a locked corner, for runs outside the sign-off tool, with
    a crossing's settings (temp, vdd, vddq, rfactor, cfactor) in place of the locked ones."""
    table = corners()
    if name not in table:
        raise SimulationError(f"no corner {name!r} in {LIMITS.name}")
    corner = table[name]
    settings = {"temp": corner["temp"], "vdd": corner["vdd"], **corner.get("params", {})}
    unknown = sorted(set(crossing or {}) - set(settings))
    if unknown:
        raise SimulationError(f"a crossing of {name} sets {', '.join(unknown)}, which the corner has not")
    settings.update(crossing or {})
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7"
    lines = [f".include {kit}/models/ngspice/7nm_{corner['process'].upper()}.pm", ".option seed=1",
             f".temp {settings.pop('temp')}"]
    lines += [f".param {key}={value}" for key, value in settings.items()]
    return "\n".join(lines) + "\n"


def init_folder(folder):
    """A .spiceinit for hand runs; under the sign-off tool its own is used."""
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7"
    (folder / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
        f"osdi {kit}/models/osdi/bsimcmg.osdi\n")
    return {"SPICE_USERINIT_DIR": str(folder)}


def hand_folder(folder, corner, cells, circuits=None):
    """Writes a locked corner's header, the leaf cells' netlist and a .spiceinit into folder, for a
    bench run outside the sign-off tool. Returns the header and netlist paths."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(corner_header(corner))
    netlist = folder / "cells.spice"
    netlist.write_text("\n".join((Path(circuits or ROOT / "circuits") / f"{cell}.sp").read_text() for cell in cells))
    init_folder(folder)
    return header, netlist


def signoff_inputs(program, *more):
    """The header, netlist and run folder that the sign-off tool gives a command bench, then the
    value of each further variable named in more."""
    try:
        paths = [Path(os.environ[name]) for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")]
        return (*paths, *(os.environ[name] for name in more))
    except KeyError as error:
        raise SystemExit(f"{program}: {error.args[0]} is not set; give --corner for a hand run")


def parameters(header_text):
    """The .param values of a header, later lines winning."""
    values = {}
    for name, value in re.findall(r"(?im)^\.param\s+(\w+)\s*=\s*([^\s]+)", header_text):
        values[name.lower()] = value
    return values


# A 'singular matrix' warning is left out: ngspice prints it for the internal drain and thermal nodes
# of the BSIM-CMG devices while it steps gmin at the operating point, and recovers. A transient that
# does not recover ends with 'timestep too small', which stays fatal.
FATAL = re.compile(r"(?im)^\s*(error|fatal)\b(?!\s*=)|simulation\(s\) aborted|timestep too small|"
                   r"no such vector|unable to open|^\s*too (few|many) parameters|is not a valid .* line|"
                   r"undefined parameter")


def run(deck_text, folder, name="run", minutes=30, env=None):
    """Write and run one deck in folder. The deck's last control line must echo 'escarp deck done'."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text)
    environment = dict(os.environ, OPENBLAS_NUM_THREADS="1")
    if env:
        environment.update(env)
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                              capture_output=True, text=True, timeout=minutes * 60)
    except FileNotFoundError as error:
        raise SimulationError("ngspice is not installed") from error
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{deck} ran past {minutes} minutes") from error
    text = done.stdout + done.stderr
    log.write_text(text)
    # ngspice can abort a transient and still exit 0, so the deck's own last line is the proof
    faults = [line.strip() for line in text.split("\n") if FATAL.search(line)]
    if done.returncode != 0 or faults or "escarp deck done" not in text:
        reason = faults[0] if faults else f"exit code {done.returncode}" if done.returncode else "no completion line"
        raise SimulationError(f"{deck} failed: {reason} (log {log})")
    return text


def values(text):
    """Every 'name = number' line of a log, the last one winning."""
    found = {}
    for name, number in re.findall(r"(?m)^\s*(\w+)\s*=\s*([-+0-9.eE]+)(?:\s|$)", text):
        try:
            found[name] = float(number)
        except ValueError:
            continue
    return found


def cpu_seconds():
    """User and system CPU seconds of this process and of every child it has waited for, their own
    children included: the figure that each bench prints as its CPU time."""
    return sum(usage.ru_utime + usage.ru_stime for usage in (resource.getrusage(resource.RUSAGE_SELF),
                                                             resource.getrusage(resource.RUSAGE_CHILDREN)))
