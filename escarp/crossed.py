"""Block benches at the crossed corners, outside CI: python3 -m escarp.crossed [--jobs N]

Each block's shortest bench runs at the three locked corners and at four crossings of them, with the
crossing's settings after the locked corner's header, and the table of its budget figures is written
to doc/crossed_corners.rst. The model bench then runs at each crossing, and what the byte trained
there, or how it failed, is tabled after the benches.
"""

import argparse
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

from escarp import sparams, spice

ROOT = spice.ROOT
TABLE = ROOT / "doc" / "crossed_corners.rst"

# name: (locked corner, settings that cross it)
CORNERS = {
    "tt": ("tt", {}),
    "ss": ("ss", {}),
    "ff": ("ff", {}),
    "ss cold": ("ss", {"temp": 0}),
    "ff hot, low supply": ("ff", {"temp": 105, "vdd": 0.665, "vddq": 0.665}),
    "ss, fast passives": ("ss", {"rfactor": 0.8, "cfactor": 0.8}),
    "ff, slow passives": ("ff", {"rfactor": 1.2, "cfactor": 1.2}),
}

# bench: [(figure, scale, unit, least, greatest)], each the block's budget from the architecture
BUDGETS = {
    "tx_ser": [("slot_margin", 1e12, "ps", 0, None), ("q_edge", 1e12, "ps", None, 25),
               ("fall_lag_msb_ps", 1, "ps", None, None), ("fall_lag_lsb_ps", 1, "ps", None, None),
               ("failures", 1, "", None, 0)],
    "driver": [("rlm", 1, "", 0.90, None)],
    "driver_off": [("off_current", 1e9, "nA", None, 1000)],
    "rx_term": [("switch_share", 100, "%", None, 10), ("term_ohm_low", 1, "ohm", None, None),
                ("term_ohm_high", 1, "ohm", None, None), ("off_leak_max_ua", 1, "uA", None, None),
                ("failures", 1, "", None, 0)],
    "rx_vref": [("vref_min", 1e3, "mV", None, 400), ("vref_max", 1e3, "mV", 650, None),
                ("vref_step_max", 1e3, "mV", None, 1.0)],
    "rx_bias": [("settle_time", 1e9, "ns", None, 20)],
    "rx_preamp": [("product_gain_thr_low", 1, "", 2.5, None), ("product_gain_thr_mid", 1, "", 2.5, None),
                  ("product_gain_thr_high", 1, "", 2.5, None), ("preamp_bw_hz_low", 1e-9, "GHz", 12, None),
                  ("trim_range_sigma", 1, "sigma", 4.5, None), ("failures", 1, "", None, 0)],
    "rx_summer": [("summer_tau_s", 1e12, "ps", None, 12), ("failures", 1, "", None, 0)],
    "dfe_loop": [("dfe_loop_time", 1e12, "ps", None, 90), ("failures", 1, "", None, 0)],
    "rx_slicer": [("decision_delay_20mv", 1e12, "ps", None, 40)],
    "rx_deser4": [("deser_errors", 1, "", None, 0)],
    "rx_strobe": [("even_range_ps", 1, "ps", 210, None), ("odd_range_ps", 1, "ps", 210, None),
                  ("even_fine_step_max_ps", 1, "ps", None, 2), ("odd_fine_step_max_ps", 1, "ps", None, 2),
                  ("even_backward_steps", 1, "", None, 0), ("odd_backward_steps", 1, "", None, 0)],
    "rx_clkdiv": [("failures", 1, "", None, 0), ("clkdiv_delay", 1e12, "ps", 35, 125)],
}

FATAL = spice.FATAL
POST = {"driver": [sys.executable, "-m", "escarp.levels"]}


def header(corner):
    """The header of a crossing: its locked corner's models with the crossing's settings."""
    locked, crossing = CORNERS[corner]
    return spice.corner_header(locked, crossing)


def reread(bench, corner, folder):
    """Figures of a finished run from its log, for --reuse."""
    log = folder / "run.log"
    if not log.is_file():
        return {}, "no run log"
    text = log.read_text()
    faults = [line.strip() for line in text.split("\n") if FATAL.search(line)]
    if faults:
        return {}, faults[0]
    figures = spice.values(text)
    if bench in POST:
        post = subprocess.run(POST[bench] + [str(log)], cwd=ROOT, capture_output=True, text=True)
        if post.returncode != 0:
            return figures, f"post script: {(post.stdout + post.stderr).strip()[-200:]}"
        figures.update(spice.values(post.stdout))
    return figures, ""


def run(bench, corner, folder):
    """Figures of one bench at one corner, and an error text when it did not finish."""
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "run.sp"
    deck.write_text(sparams.bench_deck(ROOT / "benches" / f"{bench}.sp", header(corner)))
    environment = dict(os.environ, OPENBLAS_NUM_THREADS="1", **spice.init_folder(folder))
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment, capture_output=True,
                              text=True, timeout=3600)
    except subprocess.TimeoutExpired:
        return {}, "ran past an hour"
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    faults = [line.strip() for line in log.split("\n") if FATAL.search(line)]
    if done.returncode != 0 or faults:
        return {}, faults[0] if faults else f"ngspice exit {done.returncode}"
    figures = spice.values(log)
    if bench in POST:
        post = subprocess.run(POST[bench] + [str(folder / "run.log")], cwd=ROOT, capture_output=True, text=True)
        if post.returncode != 0:
            return figures, f"post script: {(post.stdout + post.stderr).strip()[-200:]}"
        figures.update(spice.values(post.stdout))
    return figures, ""


# the model bench's figures that the training table shows
TRAINING_FIGURES = [("model_eye_height_mv", "smallest model eye (mV)"),
                    ("model_lane_margin_mv", "smallest model margin (mV)")]


def training_line(folder):
    """The byte bench's 'training:' line of a model bench run, or ''."""
    log = folder / "logic" / "training" / "run.log"
    if not log.is_file():
        return ""
    lines = [line.strip() for line in log.read_text().split("\n") if line.startswith("training:")]
    return lines[-1] if lines else ""


def model_result(folder, code, text):
    """(figures, training line, error) of a model bench run from its exit code and output."""
    figures = spice.values(text)
    error = ""
    if code != 0:
        stated = [line.strip() for line in text.split("\n") if line.startswith("model:")]
        error = stated[-1] if stated else f"exit {code}"
    return figures, training_line(folder), error


def train(corner, folder):
    """The model bench at a crossing: its figures, the byte's training line and an error text."""
    locked, _ = CORNERS[corner]
    folder.mkdir(parents=True, exist_ok=True)
    command = [sys.executable, "-m", "escarp.model", "--corner", locked, "--crossing", corner, "--out", str(folder)]
    environment = dict(os.environ, OPENBLAS_NUM_THREADS="1")
    try:
        done = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True, timeout=3600)
    except subprocess.TimeoutExpired:
        return {}, "", "ran past an hour"
    text = done.stdout + done.stderr
    (folder / "model.log").write_text(f"exit {done.returncode}\n" + text)
    return model_result(folder, done.returncode, text)


def retrain(corner, folder):
    """A finished model bench run at a crossing from its log, for --reuse."""
    log = folder / "model.log"
    if not log.is_file():
        return {}, "", "no model bench log"
    first, _, text = log.read_text().partition("\n")
    if not first.startswith("exit "):
        return {}, "", f"{log} starts with no exit code"
    return model_result(folder, int(first.split()[1]), text)


def training_table(results):
    """The rst lines of the training table, and its failures."""
    lines = ["", "Training on the model at the crossings", "--------------------------------------", "",
             "The model bench (``python3 -m escarp.model --corner C --crossing NAME``) at each crossing: its",
             "block benches, the model's parameters from them, and the byte trained on the model.", "",
             ".. list-table::", "   :header-rows: 1", "", "   * - Crossing", "     - Training"]
    lines += [f"     - {label}" for _, label in TRAINING_FIGURES]
    failures = []
    for corner, (figures, trained, error) in results.items():
        said = trained or "no training line"
        if error:
            said += f"; the bench failed: {error}"
            failures.append(f"training at {corner}: {said}")
        elif "failed 0" not in trained:
            failures.append(f"training at {corner}: {said}")
        lines += [f"   * - {corner}", f"     - {said}"]
        lines += [f"     - {figures[name]:.4g}" if name in figures else "     - none" for name, _ in TRAINING_FIGURES]
    return lines, failures


def verdict(value, least, greatest):
    if value is None:
        return "no figure"
    if least is not None and value < least:
        return "miss"
    if greatest is not None and value > greatest:
        return "miss"
    return ""


def commit():
    """The checkout's commit, marked when its files differ from it."""
    def git(*words):
        done = subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True)
        if done.returncode != 0:
            raise SystemExit(f"crossed: git {' '.join(words)} failed: {done.stderr.strip()}")
        return done.stdout.strip()
    return git("rev-parse", "--short", "HEAD") + (" with uncommitted changes" if git("status", "--porcelain", "--untracked-files=no") else "")


def table(results, made_at="an unnamed commit"):
    names = list(CORNERS)
    lines = ["Crossed corners", "===============", "",
             "Generated by ``python3 -m escarp.crossed`` (``make crossed``); do not edit. Each block bench ran",
             f"in ngspice at the locked corners and at four crossings of them, on the schematic of {made_at}.",
             "A figure outside its budget is marked, and a run that printed no figure says so. A crossing",
             "is a locked corner with some of its settings changed:", ""]
    for name, (locked, crossing) in CORNERS.items():
        if crossing:
            changed = ", ".join(f"{key} {value}" for key, value in crossing.items())
            lines.append(f"- {name}: the {locked} corner with {changed}")
    lines += ["", ".. list-table::", "   :header-rows: 1", "",
              "   * - Bench", "     - Figure", "     - Budget"] + [f"     - {name}" for name in names]
    misses = []
    for bench, budgets in BUDGETS.items():
        for figure, scale, unit, least, greatest in budgets:
            limit = " to ".join(f"{bound:g}" for bound in (least, greatest) if bound is not None)
            if least is None and greatest is None:
                limit = f"none ({unit})" if unit else "none"
            else:
                limit = (f"at least {least:g}" if greatest is None else f"at most {greatest:g}" if least is None
                         else limit) + (f" {unit}" if unit else "")
            lines += [f"   * - {bench}", f"     - {figure}", f"     - {limit}"]
            for corner in names:
                figures, error = results[(bench, corner)]
                value = figures.get(figure)
                shown = None if value is None else value * scale
                mark = verdict(shown, least, greatest)
                if mark:
                    misses.append(f"{bench} {figure} at {corner}: {mark}" + (f" ({error})" if error else ""))
                lines.append(f"     - {'' if shown is None else f'{shown:.4g}'}{' (' + mark + ')' if mark else ''}")
    return "\n".join(lines) + "\n", misses


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m escarp.crossed")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--bench", action="append", help="only these benches (the table is not written)")
    parser.add_argument("--reuse", action="store_true", help="read the logs of the last runs instead of running")
    parser.add_argument("--no-training", action="store_true", help="leave out the model bench at the crossings")
    arguments = parser.parse_args(argv)
    benches = arguments.bench or list(BUDGETS)
    for bench in benches:
        if bench not in BUDGETS:
            raise SystemExit(f"crossed: no bench {bench}")
    folder = ROOT / "build" / "crossed"
    jobs = [(bench, corner) for bench in benches for corner in CORNERS]
    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        futures = {job: pool.submit(reread if arguments.reuse else run, job[0], job[1],
                                    folder / job[0] / job[1].replace(" ", "_").replace(",", "")) for job in jobs}
        results = {job: future.result() for job, future in futures.items()}
    for (bench, corner), (figures, error) in results.items():
        if error:
            print(f"crossed: {bench} at {corner}: {error}")
    if arguments.bench:
        for (bench, corner), (figures, _) in results.items():
            print(bench, corner, {name: figures.get(name) for name, *_ in BUDGETS[bench]})
        return 0
    text, misses = table(results, commit())
    if not arguments.no_training:
        crossings = [corner for corner, (_, crossing) in CORNERS.items() if crossing]
        with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
            futures = {corner: pool.submit(retrain if arguments.reuse else train, corner,
                                           folder / "model" / corner.replace(" ", "_").replace(",", ""))
                       for corner in crossings}
            trained = {corner: future.result() for corner, future in futures.items()}
        lines, failures = training_table(trained)
        text += "\n".join(lines) + "\n"
        misses += failures
    TABLE.write_text(text)
    for miss in misses:
        print(f"crossed: {miss}")
    print(f"crossed: {len(misses)} figures missed or missing, table in {TABLE.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
