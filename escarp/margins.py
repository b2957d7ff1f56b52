"""Margins at the estimated and the doubled wire loads of the slicer bank: python3 -m escarp.margins"""

import argparse
import re
import subprocess
import sys
import textwrap
import tomllib
from pathlib import Path

import numpy as np

from escarp import cascade, crossed, lane, params, spice, training
from escarp import codes as slice_codes
from escarp.codes import DATA_SUMMERS, load_codes

ROOT = spice.ROOT
TABLE = ROOT / "doc" / "margins.rst"
PLOTS = ROOT / "doc" / "plots"
RUNS = ROOT / "build" / "margins"
VIEWS = {"estimated": 1, "doubled": 2}
MARKER = ".. Everything below this line is written by python3 -m escarp.margins."

# bench: [(figure, label, scale, unit)]
BENCH_FIGURES = {
    "dfe_loop": [("dfe_loop_time", "DFE loop, strobe edge to settled summer output", 1e12, "ps")],
    "rx_slicer": [("slicer_delay_20mv", "Slicer delay at 20 mV, clock to latch output", 1e12, "ps")],
    "rx_summer": [("summer_tau_s", "Summer output time constant", 1e12, "ps")],
}


class MarginError(RuntimeError):
    pass


# runs

def view_header(corner, factor):
    """A locked corner's header with the slicer bank's wire factor, which a bench passes to its blocks."""
    return spice.corner_header(corner) + f".param wire_factor={factor:g}\n"


def bench_figures(bench, corner, factor, folder, reuse=False):
    """One block bench as it stands, at the corner and the wire factor, or its earlier run's log under
    folder with reuse: {figure: value}."""
    if reuse:
        figures, error = crossed.reread(bench, corner, Path(folder) / bench)
        if error:
            raise MarginError(f"{bench} at {corner}, wire factor {factor:g}: {error} in {Path(folder) / bench}")
    else:
        try:
            figures, _, _ = training.run_bench(bench, view_header(corner, factor), None, folder, full=True)
        except training.ModelError as error:
            raise MarginError(f"{bench} at {corner}, wire factor {factor:g}: {error}") from None
    missing = [name for name, *_ in BENCH_FIGURES[bench] if name not in figures]
    if missing:
        raise MarginError(f"the {bench} bench at {corner}, wire factor {factor:g}, printed no {', '.join(missing)}")
    return figures


# The model's strobe and aperture decks hold the slice's routes and blocks at rx_slice's own wire
# factor; a view passes its factor to every summer and slicer and puts it in every route card (Cr_).
BLOCK_CARD = re.compile(r"(?im)^(X\S+ .* (?:rx_summer|rx_slicer))[ \t]*$")
ROUTE_CARD = re.compile(r"(?im)^(Cr_\S+ \S+ \S+ \{[^}]*\*cfactor)\*wire_factor\}[ \t]*$")


def view_deck(deck, factor):
    """A deck of the model's with the slicer bank's wire loads at factor; a deck with no block fails."""
    blocks = len(BLOCK_CARD.findall(deck))
    if not blocks:
        raise MarginError("the deck holds no summer or slicer to pass the wire factor to")
    deck = BLOCK_CARD.sub(lambda match: f"{match.group(1)} wire_factor={factor:g}", deck)
    return ROUTE_CARD.sub(lambda match: f"{match.group(1)}*{factor:g}}}", deck)


def view_aperture(corner, factor, folder):
    """The slicer's aperture delay (s) in one view: the model's clock and aperture decks with the bank's
    loads at factor, and the clock's 20-80 % rise in the aperture deck."""
    header = spice.corner_header(corner)
    folder = Path(folder)
    instant, _, rise, _, _ = params.aperture(corner, folder, header, view=lambda deck: view_deck(deck, factor))
    (folder / "aperture.out").write_text(f"aperture_s = {instant:.6g}\nrise_s = {rise:.6g}\n")
    return instant, rise


def reread_aperture(folder):
    """The aperture and rise (s) that an earlier view_aperture wrote in folder."""
    path = Path(folder) / "aperture.out"
    found = spice.values(path.read_text()) if path.is_file() else {}
    if "aperture_s" not in found or "rise_s" not in found:
        raise MarginError(f"no aperture of an earlier run in {path}")
    return found["aperture_s"], found["rise_s"]


def run_folder(runs, corner, view):
    return Path(runs) / f"{corner}_{view}"


def lane_run(corner, view, runs):
    """The lane at the corner in one view: the doubled view trains its codes on the model, and the
    estimated view runs on those codes, so the two differ by the wire loads alone. Where the byte's
    training ends failed, the lane slice's codes of that run are taken as they stand (untrained_codes)."""
    folder = run_folder(runs, corner, view)
    command = [sys.executable, "-m", "escarp.lane", "--corner", corner, "--out", str(folder)]
    codes, parameter_file = model_files(runs, corner)
    if view == "estimated":
        command += ["--wire-factor", f"{VIEWS[view]:g}", "--codes", str(codes), "--params", str(parameter_file)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    text = done.stdout + done.stderr
    folder.mkdir(parents=True, exist_ok=True)
    if done.returncode != 0 and view == "doubled" and "training on the model failed: training ended in failed" in text:
        print(f"margins: {corner}: {text.strip()}; the lane runs on the lane slice's codes of that run")
        model = untrained_codes(corner, runs)
        done = subprocess.run(command + ["--codes", str(codes), "--params", str(parameter_file)], cwd=ROOT,
                              capture_output=True, text=True)
        text = f"{text.strip()}\n" + done.stdout + done.stderr + "".join(f"{name} = {value:.6g}\n"
                                                                       for name, value in model.items())
    (folder / "lane.out").write_text(text)
    if done.returncode != 0:
        raise MarginError(f"the lane at {corner}, {view} view, failed: {text.strip()[-300:]}")


def untrained_codes(corner, runs):
    """After a training that ended failed in the doubled view's lane: the lane slice's codes as that run
    printed them, written where a trained codes file would be, and the model's figures at the summer
    outputs on them, from the run's own samples."""
    folder = run_folder(runs, corner, "doubled")
    log = folder / "model" / "logic" / "training" / "run.log"
    text = log.read_text()
    codes, parameter_file = model_files(runs, corner)
    command = f"python3 -m escarp.margins --corner {corner}"
    codes.write_text(slice_codes.codes_text(
        slice_codes.trained_codes(text), corner, command,
        f"Model parameters in {parameter_file.name} beside it. The byte's training ended failed; these are the "
        "lane slice's codes as it ended."))
    header = (folder / "header.spice").read_text()
    samples = training.read_samples((log.parent / "samples.txt").read_text())
    tables = training.summer_transfers(header, folder / "cells.spice", load_codes(codes), samples, folder / "model")
    figures = training.eye_figures(samples, tables)
    figures["model_training_failed"] = 1.0
    return figures


def model_files(runs, corner):
    """The codes and the model parameter file of the doubled view's training, which both views use."""
    model = run_folder(runs, corner, "doubled") / "model"
    return model / f"lane_codes_{corner}.toml", model / f"params_{corner}.txt"


def lane_figures(runs, corner, view, aperture):
    """A finished lane run's figures, its eyes and margins measured again from its record at the
    decision instant, aperture (s) after each clock crossing; the model's figures are those that the
    doubled view's run printed."""
    folder = run_folder(runs, corner, view)
    printed_path = folder / "lane.out"
    if not printed_path.is_file():
        raise MarginError(f"no lane run at {corner} in the {view} view ({printed_path})")
    printed = spice.values(printed_path.read_text())
    for name in ("read_errors", "write_errors", "read_symbols", "write_symbols"):
        if name not in printed:
            raise MarginError(f"the lane at {corner}, {view} view, printed no {name} ({printed_path})")
    header = spice.parameters((folder / "header.spice").read_text())
    vdd, vddq = float(header["vdd"]), float(header["vddq"])
    write, read, _ = lane.patterns()
    measured = lane.measure(folder, lane.records(folder), write, read, lane.pulse_figures(folder), vdd, vddq, aperture)
    figures = {**printed, **measured}
    model = spice.values((run_folder(runs, corner, "doubled") / "lane.out").read_text()).get("model_eye_height_mv")
    if model is None:
        raise MarginError(f"the lane at {corner}, doubled view, printed no model_eye_height_mv")
    figures["model_eye_height_mv"] = model
    figures["model_eye_error_pct"] = lane.model_error_pct(model, figures["eye_height_mv"])
    return figures


# the model's eye against the sampling-delay code

def delay_ps(table, phase, coarse, fine):
    """Pad crossing to clock in the slice at a code (ps), as the model takes it."""
    low, high = table[f"strobe_{phase}_low_ps"][coarse], table[f"strobe_{phase}_high_ps"][coarse]
    return low + table[f"strobe_{phase}_shape"][fine] * (high - low) + table[f"strobe_{phase}_slice_ps"][0]


def pulse_record(table):
    """The model's one-level pulse response at the pad (time from its source edge in s, mV)."""
    values = np.array([table["pulse_mv"][k] for k in sorted(table["pulse_mv"])])
    start, step = table["pulse_start_ps"][0], table["pulse_step_ps"][0]
    if values.size < 3 or not step > 0:
        raise MarginError("the parameter file holds no pulse response")
    return 1e-12 * (start + step * np.arange(values.size)), values


def eye_at(time, pulse, instant, weight):
    """Smallest PRBS7 eye (mV at the pad) sampled at instant after a symbol's source edge, the
    largest cursor decided and the next one less the DFE's weight (mV)."""
    values, _ = cascade.cursors(time, pulse, instant, lane.UI)
    main = int(np.argmax(values))
    values = values.copy()
    if main + 1 < values.size:
        values[main + 1] -= weight
    return cascade.prbs7_eye(values, main, first_tap=False)


def bathtub(table, phase, trained):
    """The model's eye at each sampling-delay code of one phase: rows of (coarse, fine, delay ps, eye
    mV at the pad). The DFE's weight is the first post-cursor at the trained code's instant, since a
    trained weight does not follow the code."""
    time, pulse = pulse_record(table)

    def instant(coarse, fine):
        # the strobe leaves its source half a UI after the data, crosses its pads, then the slice's
        # delay and the slicer's aperture; the eye repeats every UI
        seconds = 1e-12 * (lane.UI * 1e12 / 2 + table["strobe_pad_delay_ps"][0] + delay_ps(table, phase, coarse, fine)
                           + table["aperture_ps"][0])
        peak = time[int(np.argmax(pulse))]
        return peak + ((seconds - peak + lane.UI / 2) % lane.UI) - lane.UI / 2

    values, _ = cascade.cursors(time, pulse, instant(*trained), lane.UI)
    main = int(np.argmax(values))
    weight = values[main + 1] if main + 1 < values.size else 0.0
    rows = []
    for coarse in range(len(table[f"strobe_{phase}_low_ps"])):
        for fine in range(len(table[f"strobe_{phase}_shape"])):
            rows.append((coarse, fine, delay_ps(table, phase, coarse, fine), eye_at(time, pulse, instant(coarse, fine), weight)))
    return rows


# table

def change(estimated, doubled):
    return doubled - estimated


def lane_rows(corner):
    """The locked lane rows at a corner: (figure, least, greatest, unit)."""
    with open(spice.LIMITS, "rb") as handle:
        specs = tomllib.load(handle)["spec"]
    rows = []
    for spec in specs:
        figure = spec.get("figure", "")
        if figure.startswith("lane.") and corner in spec.get("corners", [corner]):
            rows.append((figure.split(".", 1)[1], spec.get("min"), spec.get("max"), spec.get("unit", "")))
    if not rows:
        raise MarginError(f"no lane row at {corner} in {spice.LIMITS.name}")
    return rows


def met(figures, rows):
    """Each lane row with its value and whether it is met; a figure the run did not give fails."""
    found = []
    for name, least, greatest, unit in rows:
        value = figures.get(name)
        good = value is not None and (least is None or value >= least) and (greatest is None or value <= greatest)
        found.append((name, value, least, greatest, unit, good))
    return found


def table_rows(views, benches):
    """(label, unit, estimated, doubled) rows of one corner."""
    estimated, doubled = views["estimated"], views["doubled"]
    rows = []
    for name in DATA_SUMMERS:
        rows.append((f"Decision margin, slicer {name}", "mV", estimated[f"margin_{name}_mv"], doubled[f"margin_{name}_mv"]))
    for name in DATA_SUMMERS:
        rows.append((f"Eye height, summer {name}", "mV", estimated[f"eye_{name}_mv"], doubled[f"eye_{name}_mv"]))
    for name in DATA_SUMMERS:
        rows.append((f"Eye width, summer {name}", "UI", estimated[f"eye_{name}_ui"], doubled[f"eye_{name}_ui"]))
    rows += [("Smallest eye height", "mV", estimated["eye_height_mv"], doubled["eye_height_mv"]),
             ("Smallest eye width", "UI", estimated["eye_width_ui"], doubled["eye_width_ui"]),
             ("Least margin share of its own eye", "", estimated["margin_share_min"], doubled["margin_share_min"]),
             ("Smallest eye height at the clock's 50 % crossing", "mV", estimated["eye_height_crossing_mv"],
              doubled["eye_height_crossing_mv"]),
             ("Smallest eye width at the clock's 50 % crossing", "UI", estimated["eye_width_crossing_ui"],
              doubled["eye_width_crossing_ui"]),
             ("Least decision margin at the clock's 50 % crossing", "mV",
              min(estimated[f"margin_{name}_crossing_mv"] for name in DATA_SUMMERS),
              min(doubled[f"margin_{name}_crossing_mv"] for name in DATA_SUMMERS)),
             ("Model's smallest eye height (model)", "mV", estimated["model_eye_height_mv"], doubled["model_eye_height_mv"]),
             ("Model against the lane's smallest eye", "%", estimated["model_eye_error_pct"], doubled["model_eye_error_pct"]),
             ("Read symbol errors", "", estimated["read_errors"], doubled["read_errors"]),
             ("Write symbol errors", "", estimated["write_errors"], doubled["write_errors"])]
    for bench, figures in BENCH_FIGURES.items():
        for name, label, scale, unit in figures:
            rows.append((f"{label} ({bench} bench)", unit, scale * benches[bench]["estimated"][name],
                         scale * benches[bench]["doubled"][name]))
    return rows


def shown(value, unit):
    if value is None:
        return "none"
    if unit == "symbols":
        return f"{value:.0f}"
    if unit in ("UI", ""):
        return f"{value:.3f}" if not float(value).is_integer() else f"{value:.0f}"
    return f"{value:.1f}" if unit in ("mV", "%") else f"{value:.2f}"


def moved_most(rows):
    """The margin or eye height that changed most, as (label, estimated, doubled)."""
    candidates = [(label, estimated, doubled) for label, unit, estimated, doubled in rows
                  if unit == "mV" and label.startswith(("Decision margin, slicer", "Eye height, summer"))]
    if not candidates:
        raise MarginError("no margin or eye to compare")
    return max(candidates, key=lambda row: abs(row[2] - row[1]))


def generated(results, missing, command):
    """The generated part of the margins document."""
    lines = [MARKER, "",
             f"Generated by ``{command}`` (``make margins``); do not edit below the line above.",
             "Both views are lane runs of the schematic (every block of the data path in transistors, pre-layout),",
             "in ngspice with steps of up to 3 ps, on the codes that the model trained at the corner in the doubled",
             "view. Eyes and margins are read at each slicer's decision instant, its clock's 50 % crossing plus",
             "the aperture delay that the model's aperture deck gives in that view, unless a row says otherwise.",
             "The model rows are the model's figures, from block benches in the doubled view, so both views show",
             "the same model. The bench rows are each block bench as it stands, at the corner, in each view.", ""]
    ran = ", ".join(results) if results else "none"
    lines += [f"Corners that ran: {ran}. Corners that did not run: {', '.join(missing) if missing else 'none'}.", ""]
    for corner, (rows, checks, apertures, model_aperture, symbols, failure) in results.items():
        title = f"Corner {corner}"
        (estimated, estimated_rise), (doubled, doubled_rise) = apertures["estimated"], apertures["doubled"]
        lines += [title, "-" * len(title), ""]
        lines += [textwrap.fill(
                  f"The decision instant is {1e12 * estimated:.2f} ps after the clock's crossing with the estimated loads "
                  f"and {1e12 * doubled:.2f} ps with the doubled ones, from the model's aperture deck with the bank's "
                  f"loads of each view, the clock rising in {1e12 * estimated_rise:.1f} and {1e12 * doubled_rise:.1f} ps "
                  f"(20-80 %) through the slice's clock driver in that deck. The model's own parameter file, whose decks keep "
                  f"the routes at their estimate, gives {1e12 * model_aperture:.2f} ps. The read path compared "
                  f"{symbols[0]:.0f} symbols in the estimated view and {symbols[1]:.0f} in the doubled view.", 100), ""]
        if failure:
            lines += [textwrap.fill(
                f"The byte's training on the model at {corner} in the doubled view did not end in done (the lane "
                f"printed '{failure}'), so both views ran on the lane slice's codes as that training left them, and the "
                "model's rows are its eyes on those codes. The lane bench under sign-off stops at that failure.", 100), ""]
        lines += [".. list-table::", "   :header-rows: 1", "",
                  "   * - Figure", "     - Unit", "     - Estimated loads", "     - Doubled loads", "     - Change"]
        for label, unit, estimated, doubled in rows:
            lines += [f"   * - {label}", f"     - {unit}", f"     - {shown(estimated, unit)}",
                      f"     - {shown(doubled, unit)}", f"     - {shown(change(estimated, doubled), unit)}"]
        label, estimated, doubled = moved_most(rows)
        lines += ["", textwrap.fill(f"The largest move is the {label[0].lower() + label[1:]}, {estimated:.1f} mV with "
                                    f"the estimated loads against {doubled:.1f} mV doubled.", 100), ""]
        lines += ["Lane rows of the specification in the doubled view:", "",
                  ".. list-table::", "   :header-rows: 1", "",
                  "   * - Figure", "     - Value", "     - Limit", "     - Met"]
        for name, value, least, greatest, unit, good in checks:
            limit = " and ".join(text for text in (f"at least {least:g}" if least is not None else "",
                                                    f"at most {greatest:g}" if greatest is not None else "") if text)
            lines += [f"   * - {name}", f"     - {shown(value, unit)}", f"     - {limit} {unit}".rstrip(),
                      f"     - {'yes' if good else 'no'}"]
        lines.append("")
    return "\n".join(lines)


def write_document(text, path=TABLE):
    """Replaces the generated part of the document, keeping the written part above the marker."""
    path = Path(path)
    if not path.is_file() or MARKER not in path.read_text():
        raise MarginError(f"{path} has no line {MARKER!r} to write below")
    kept = path.read_text().split(MARKER, 1)[0]
    path.write_text(kept + text)


# plots

def bathtub_points(corner, runs, views):
    """For each phase: the model's eye at the summers at each code (pad eye times the model's gain) as
    rows of (coarse, fine, delay ps, eye mV), the trained code, its delay, and each view's lane eye
    (the smallest of the phase's three)."""
    codes_path, parameter_file = model_files(runs, corner)
    table = params.read(parameter_file)
    codes = load_codes(codes_path)
    gain = table["gain"][0]
    phases = {}
    for phase, letter in (("even", "e"), ("odd", "o")):
        trained = (codes[f"strobe_{phase}"]["coarse"], codes[f"strobe_{phase}"]["fine"])
        rows = [(coarse, fine, delay, gain * eye) for coarse, fine, delay, eye in bathtub(table, phase, trained)]
        lane_eyes = {view: min(figures[f"eye_{letter}{k}_mv"] for k in range(3)) for view, figures in views.items()}
        phases[phase] = (rows, trained, delay_ps(table, phase, *trained), lane_eyes)
    return phases


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m escarp.margins")
    parser.add_argument("--corner", action="append", choices=sorted(spice.corners()),
                        help="corners to run, ss unless given")
    parser.add_argument("--reuse", action="store_true", help="take the lane runs under --runs instead of running them")
    parser.add_argument("--runs", default=str(RUNS), metavar="FOLDER")
    arguments = parser.parse_args(argv)
    corners = arguments.corner or ["ss"]
    runs = Path(arguments.runs).resolve()
    command = "python3 -m escarp.margins " + " ".join(f"--corner {corner}" for corner in corners)
    results = {}
    try:
        for corner in corners:
            if not arguments.reuse:
                for view in ("doubled", "estimated"):
                    lane_run(corner, view, runs)
            apertures = {}
            for view, factor in VIEWS.items():
                folder = runs / f"{corner}_decks_{view}"
                apertures[view] = reread_aperture(folder) if arguments.reuse else view_aperture(corner, factor, folder)
            views = {view: lane_figures(runs, corner, view, apertures[view][0]) for view in VIEWS}
            model_aperture = lane.aperture_from(model_files(runs, corner)[1])
            benches = {bench: {view: bench_figures(bench, corner, factor, runs / f"{corner}_benches_{view}",
                                                   arguments.reuse)
                               for view, factor in VIEWS.items()} for bench in BENCH_FIGURES}
            rows = table_rows(views, benches)
            checks = met(views["doubled"], lane_rows(corner))
            symbols = (views["estimated"]["read_symbols"], views["doubled"]["read_symbols"])
            printed = (run_folder(runs, corner, "doubled") / "lane.out").read_text()
            failure = re.search(r"training on the model failed: ([^\n]*)", printed)
            results[corner] = (rows, checks, apertures, model_aperture, symbols, failure.group(1) if failure else None)
            lane_plots(corner, runs, views)
            for name, value, _, _, _, good in checks:
                if not good:
                    print(f"margins: {corner}, doubled view: {name} = {value} is not met")
    except (MarginError, ValueError, OSError, KeyError, spice.SimulationError) as error:
        raise SystemExit(f"margins: {error}")
    missing = [corner for corner in sorted(spice.corners()) if corner not in results]
    write_document(generated(results, missing, command))
    print(f"margins: {', '.join(results)} written to {TABLE.relative_to(ROOT)}")
    return 0


def lane_plots(corner, runs, views):
    from escarp import plots

    PLOTS.mkdir(parents=True, exist_ok=True)
    # the read eye at the corner where the specification holds it
    if corner == "ss":
        folder = run_folder(runs, corner, "doubled")
        plots.read_eye(folder, lane.joined(lane.records(folder)[1])[0], PLOTS / f"read_eye_{corner}_doubled.png")
    plots.bathtub(bathtub_points(corner, runs, views), corner, PLOTS / f"bathtub_{corner}.png")


if __name__ == "__main__":
    sys.exit(main())
