"""The logic bench: the byte's RTL closed around its real-number model in Verilator, six cases, and
the reset test in Icarus: python3 -m escarp.logic"""

import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES_FOLDER = ROOT / "tests" / "cases"
# case, parameter file; the last case must end in failed, which the bench itself checks
CASES = [
    ("typical", "model_params_tt.txt"),
    ("slow", "model_params_ss.txt"),
    ("slow_doubled", "model_params_ss_doubled.txt"),
    ("lanes_most_of_ui", "model_params_tt.txt"),
    ("strobe_half_ui", "model_params_tt.txt"),
    ("offset_beyond_trim", "model_params_tt.txt"),
]
# packages first, in the order they import each other
MODEL = ["model_pkg.sv", "channel.sv", "far_end.sv", "strobe_receiver.sv", "summer_slicer.sv", "deserialiser.sv",
         "clock_divider.sv", "rx_slice_model.sv", "write_path.sv"]
CASE_MINUTES = 10
DONE = re.compile(r"^bench done: checks = (\d+) failures = (\d+)\s*$", re.M)
TRAINING = re.compile(r"^training_us = ([0-9.]+)\s*$", re.M)
UNKNOWN = re.compile(r"^reset_unknown_outputs = (\d+)\s*$", re.M)


class LogicError(RuntimeError):
    pass


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise LogicError(f"{name} is not installed")
    return path


def sources():
    files = [ROOT / "model" / name for name in MODEL] + sorted((ROOT / "rtl").glob("*.sv"))
    files.append(ROOT / "tb" / "tb_byte.sv")
    missing = [str(path) for path in files if not path.is_file()]
    if missing:
        raise LogicError(f"missing sources: {', '.join(missing)}")
    return files


def build(folder):
    """Verilate and compile the byte bench; returns the program. Only the evaluation code is optimised,
    and only lightly (-Og): that makes the runs about six times faster than without, while -O1 or
    optimising the rest would add a quarter of a minute or more to the build for little. Loops are
    not unrolled, which cuts the C++ from 19.6 to 13.1 MB and the build from about 79 to 51 to 57 CPU
    seconds, with the same training output and its run as fast. The C++ is not split (--output-split 0):
    one translation unit at -Og in place of a fast and a slow one, each behind a precompiled header of
    its own, took the C++ compiles from 24.1 to 20.2 CPU seconds and the build from 28.0 to 24.0, with
    the same training output. Without Verilator's comments in it (--no-decoration) the C++ is 9.0 MB
    in place of 13.1 and the build took 28.0 and 28.9 CPU seconds against 30.6 and 29.6."""
    folder = Path(folder)
    objects = folder / "obj"
    if objects.exists():
        shutil.rmtree(objects)
    command = [tool("verilator"), "--binary", "--timing", "-j", "1", "-Wno-fatal", "-Wno-lint", "-Wno-style",
               "--top-module", "tb_byte", "-Mdir", str(objects), "-o", "tb_byte", "--output-split", "0", "--no-decoration",
               "-MAKEFLAGS", "OPT_FAST=-Og OPT_SLOW=-O0 OPT_GLOBAL=-O0", "--unroll-count", "1", "--unroll-stmts", "1",
               *[str(path) for path in sources()]]
    done = subprocess.run(command, capture_output=True, text=True, cwd=folder)
    (folder / "build.log").write_text(done.stdout + done.stderr)
    program = objects / "tb_byte"
    if done.returncode != 0 or not program.is_file():
        errors = [line for line in (done.stdout + done.stderr).splitlines() if "%Error" in line or "error:" in line]
        raise LogicError(f"the byte bench did not build: {errors[0] if errors else 'see ' + str(folder / 'build.log')}")
    return program


def parse_case(text):
    """Checks, failures and training time (None for a case that must fail) of one case's output."""
    found = DONE.findall(text)
    if len(found) != 1:
        raise LogicError("the case printed no single 'bench done' line")
    checks, failures = (int(value) for value in found[0])
    if checks == 0:
        raise LogicError("the case ran no check")
    listed = len(re.findall(r"^FAIL ", text, re.M))
    if listed != failures:
        raise LogicError(f"the case counted {failures} failures but listed {listed}")
    training = TRAINING.findall(text)
    if len(training) > 1:
        raise LogicError("the case printed more than one training time")
    return checks, failures, float(training[0]) if training else None


def parse_reset(text):
    found = UNKNOWN.findall(text)
    if len(found) != 1 or not re.search(r"^bench done: checks = \d+ failures = \d+\s*$", text, re.M):
        raise LogicError("the reset test printed no single reset_unknown_outputs line and end")
    return int(found[0])


def run_case(program, name, parameters, folder):
    folder = Path(folder) / name
    folder.mkdir(parents=True, exist_ok=True)
    if not parameters.is_file():
        raise LogicError(f"case {name}: no parameter file {parameters}")
    try:
        done = subprocess.run([str(program), f"+case={name}", f"+params={parameters}"], capture_output=True,
                              text=True, cwd=folder, timeout=60 * CASE_MINUTES)
    except subprocess.TimeoutExpired:
        raise LogicError(f"case {name} ran past {CASE_MINUTES} minutes") from None
    text = done.stdout + done.stderr
    (folder / "run.log").write_text(text)
    if done.returncode != 0:
        raise LogicError(f"case {name} stopped with exit code {done.returncode} (log {folder / 'run.log'})")
    try:
        return parse_case(text)
    except LogicError as error:
        raise LogicError(f"case {name}: {error} (log {folder / 'run.log'})") from None


def reset_test(folder):
    folder = Path(folder) / "reset"
    folder.mkdir(parents=True, exist_ok=True)
    program = folder / "tb_reset.vvp"
    compiled = subprocess.run([tool("iverilog"), "-g2012", "-o", str(program), "-s", "tb_reset",
                               str(ROOT / "tb" / "tb_reset.sv"), *sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise LogicError(f"the reset test did not build: {compiled.stderr.strip()[-300:]}")
    done = subprocess.run([tool("vvp"), "-n", str(program)], capture_output=True, text=True, timeout=600)
    text = done.stdout + done.stderr
    (folder / "run.log").write_text(text)
    if done.returncode != 0:
        raise LogicError(f"the reset test stopped with exit code {done.returncode}")
    return parse_reset(text)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m escarp.logic")
    parser.add_argument("--out", default=None)
    parser.add_argument("--case", action="append", help="only these cases")
    arguments = parser.parse_args(argv)
    folder = Path(arguments.out or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    cases = [case for case in CASES if not arguments.case or case[0] in arguments.case]
    if not cases:
        raise SystemExit(f"logic: no case among {arguments.case}")
    started = time.process_time() + resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    try:
        unknown = reset_test(folder)
        program = build(folder)
        with ThreadPoolExecutor(max_workers=2) as pool:
            futures = [(name, pool.submit(run_case, program, name, CASES_FOLDER / parameters, folder))
                       for name, parameters in cases]
            results = [(name, future.result()) for name, future in futures]
    except (LogicError, OSError, subprocess.SubprocessError) as error:
        raise SystemExit(f"logic: {error}")
    failures = 0
    for name, (checks, failed, training_us) in results:
        failures += failed
        shown = f", training {training_us:.3f} us" if training_us is not None else ""
        print(f"case {name}: {checks} checks, {failed} failed{shown}")
    typical = dict(results).get("typical")
    print(f"failures = {failures}")
    print(f"cases = {len(results)}")
    print(f"reset_unknown_outputs = {unknown}")
    if typical and typical[2] is not None:
        print(f"training_us = {typical[2]:.3f}")
    print(f"cpu_seconds = {time.process_time() + resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - started:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
