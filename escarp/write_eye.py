"""Breakdown of the write eye at the DRAM load, from the lane's write path run alone."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from escarp import lane, spice
from escarp.dram import write_figures
from escarp.levels import levels_from_log, rlm
from escarp.pattern import segment_streams
from escarp.waveform import crossings, read_wrdata, sample

PROBES = ["v(xtx.msb)", "v(xtx.lsb)", "v(xtx.pu_n_msb1)", "v(xtx.pd_msb1)", "v(xtx.pu_n_lsb)", "v(xtx.pd_lsb)"]
RECEIVER = ("xwterm ", "xwpre ", "Rwvref ")
TAPS = range(2, 6)
CROSSTALK = range(-5, 5)
LOAD = 48.0


# runs

def write_cards(levels, vdd, vddq, aggressors, receiver):
    cards = lane.write_path(levels, vdd, vddq, aggressors)
    return cards if receiver else [card for card in cards if not card.startswith(RECEIVER)]


def pulse_run(header, netlist, folder, vdd, vddq, receiver=True):
    """The lane's pulse run and training, with or without the disabled receiver on the pad."""
    if receiver:
        return lane.write_cursors(header, netlist, folder, vdd, vddq)
    levels = lane.pulse_levels()
    cards = lane.deck_head("* ESCARP write path pulse response, no receiver on the pad", header, netlist)
    cards += lane.supplies() + write_cards(levels, vdd, vddq, [[0] * len(levels)] * 2, False)
    stop = lane.CLOCK_START + len(levels) * lane.UI + 1e-9
    cards += lane.control(["v(wfar)"], stop, "pulse.txt")
    spice.run("\n".join(cards) + "\n", folder, "pulse")
    return lane.pulse_figures(folder)


def write_run(header, netlist, folder, receiver=True):
    """The lane's write path alone: its pulse run and training, its patterns, header and control."""
    folder.mkdir(parents=True, exist_ok=True)
    values = spice.parameters(Path(header).read_text())
    vdd, vddq = float(values["vdd"]), float(values["vddq"])
    pulse = pulse_run(header, netlist, folder, vdd, vddq, receiver)
    write, _, aggressors = lane.patterns()
    vectors = ["v(wfar)", "v(wpad)"] + (PROBES if receiver else [])
    cards = lane.deck_head("* ESCARP write path alone", header, netlist) + lane.supplies()
    cards += write_cards(write, vdd, vddq, aggressors, receiver)
    stop = lane.READ_START + (lane.WARMUP + lane.COMPARED + 16) * lane.UI + 2.0e-9
    cards += lane.control(vectors, stop, "write.txt")
    spice.run("\n".join(cards) + "\n", folder, "write", minutes=60)
    return pulse, read_wrdata(folder / "write.txt", vectors), vdd, vddq


def driver_run(header, circuits, folder):
    """benches/driver.sp at the corner of header, with the cells of circuits, as the sign-off tool runs it."""
    deck = (spice.ROOT / "benches" / "driver.sp").read_text().split("\n")
    cards = [deck[0], f'.include "{header}"']
    cards += [f'.include "{Path(circuits) / name}.sp"' for name in ("tx_predrv", "tx_driver")]
    for card in deck[1:]:
        if card.startswith((".param", ".include")):
            continue
        cards.append("echo escarp deck done\n.endc" if card.strip() == ".endc" else card)
    return spice.values(spice.run("\n".join(cards) + "\n", folder, "driver"))


# measurements

def fit_samples(samples, sent, aggressors, index):
    """Least-squares parts of the sampled write eye.

    samples[i] belongs to symbol index[i] of sent. The model is a mean for each level, the pre-cursor
    and post-cursors 1 to 5 of the sent levels, a step for each driver segment that switches at the
    symbol's own edge and at the next one, and cursors of each aggressor at -5 to +4 symbols.
    The lane's aggressors send the victim's PRBS7 moved by 12 and 23 symbols, so their cursors also
    take up the victim's own cursors 7 to 27. The ranges are chosen so that no two columns coincide.
    """
    samples = np.asarray(samples, dtype=float)
    sent = np.asarray(sent)
    index = np.asarray(index)
    if samples.ndim != 1 or samples.shape != index.shape or not np.all(np.isfinite(samples)):
        raise ValueError("samples and indices differ in shape or a sample is not finite")
    if index.min() < max(TAPS) + 1 or index.max() + max(CROSSTALK) + 1 >= len(sent):
        raise ValueError("the sent pattern does not cover every cursor of the fit")
    if any(len(pattern) != len(sent) for pattern in aggressors):
        raise ValueError("an aggressor pattern differs in length from the sent one")
    msb, lsb = (np.array(stream) for stream in segment_streams(list(sent)))

    def switched(n):
        return 2.0 * (msb[n] != msb[n - 1]) + 1.0 * (lsb[n] != lsb[n - 1])

    columns = {f"level{level}": (sent[index] == level) * 1.0 for level in range(4)}
    columns["h-1"] = sent[index + 1] - 1.5
    columns["h1"] = sent[index - 1] - 1.5
    for k in TAPS:
        columns[f"h{k}"] = sent[index - k] - 1.5
    columns["own_edge"] = switched(index)
    columns["next_edge"] = switched(index + 1)
    for number, pattern in enumerate(aggressors):
        pattern = np.asarray(pattern)
        for k in CROSSTALK:
            columns[f"a{number + 1}_{k}"] = pattern[index - k] - 1.5
    matrix = np.array(list(columns.values())).T
    solution, _, rank, _ = np.linalg.lstsq(matrix, samples, rcond=None)
    if rank < matrix.shape[1]:
        raise ValueError("the pattern cannot separate every part of the fit")
    parts = dict(zip(columns, (float(value) for value in solution)))
    # each part as it moved these samples: half its range, the most it can close an eye from one side
    names = list(columns)
    for part, chosen in (("isi", lambda name: name == "h-1" or name in {f"h{k}" for k in TAPS}),
                         ("edges", lambda name: name.endswith("_edge")),
                         ("crosstalk", lambda name: name.startswith("a"))):
        picked = [names.index(name) for name in names if chosen(name)]
        moved = matrix[:, picked] @ solution[picked]
        parts[f"{part}_swing"] = float(0.5 * (moved.max() - moved.min()))
    residual = samples - matrix @ solution
    parts["residual_rms"] = float(np.sqrt(np.mean(residual ** 2)))
    parts["residual_peak"] = float(np.abs(residual).max())
    return parts


def edge_phases(t, v, level, ui, reference):
    """Rising and falling crossings of level, each as an offset from the nearest boundary of the UI
    grid through reference, with the boundary's index."""
    found = {}
    for direction in ("rise", "fall"):
        times = crossings(t, v, level, direction)
        if times.size == 0:
            raise ValueError(f"no {direction} crossing of {level:.4g} V")
        boundary = np.round((times - reference) / ui).astype(int)
        found[direction] = (times - reference - boundary * ui, boundary)
    return found


def stream_timing(t, v, level, ui):
    """(falling minus rising crossing, spread of the four slot widths) of a serialiser output, in s.

    Slot k runs from the boundary with index k mod 4 to the next; its width is UI plus the change of
    the mean crossing offset between the two boundaries.
    """
    rising = crossings(t, v, level, "rise")
    if rising.size < 8:
        raise ValueError("too few rising edges on the stream")
    phases = edge_phases(t, v, level, ui, float(rising[len(rising) // 2]))
    lag = float(np.mean(phases["fall"][0]) - np.mean(phases["rise"][0]))
    offsets = np.concatenate([phases["rise"][0] - np.mean(phases["rise"][0]), phases["fall"][0] - np.mean(phases["fall"][0])])
    boundaries = np.concatenate([phases["rise"][1], phases["fall"][1]]) % 4
    if set(boundaries.tolist()) != {0, 1, 2, 3}:
        raise ValueError("a slot boundary of the stream never switches")
    means = [float(np.mean(offsets[boundaries == slot])) for slot in range(4)]
    widths = [ui + means[(slot + 1) % 4] - means[slot] for slot in range(4)]
    return lag, max(widths) - min(widths)


def gate_gap(t, first, second, level, first_edge, second_edge, window):
    """Mean time from each crossing of level by first (first_edge) to the next crossing by second
    (second_edge) within window; positive when second follows first."""
    starts = crossings(t, first, level, first_edge)
    ends = crossings(t, second, level, second_edge)
    gaps = []
    for start in starts:
        near = ends[np.abs(ends - start) <= window]
        if near.size:
            gaps.append(float(near[np.argmin(np.abs(near - start))] - start))
    if not gaps:
        raise ValueError("no gate edge pairs within the window")
    return float(np.mean(gaps))


def breakdown(header, netlist, circuits, folder):
    """Every figure of the table at the corner of header."""
    pulse, wave, vdd, vddq = write_run(header, netlist, folder / "write")
    write, _, aggressors = lane.patterns()
    cursor, training = pulse
    t = wave["time"]
    origin = cursor.time + training.offset - lane.PULSE_AT * lane.UI
    figures, instants = write_figures(t, wave["v(wfar)"], write, origin, training, lane.WARMUP, lane.COMPARED, lane.UI)
    index = np.arange(lane.WARMUP, lane.WARMUP + lane.COMPARED)
    parts = fit_samples(sample(t, wave["v(wfar)"], instants), write, aggressors, index)
    figures["train_eye_mv"] = 1e3 * training.eye
    figures["isi_mv"] = 1e3 * parts["isi_swing"]
    figures["edge_step_mv"] = 1e3 * parts["own_edge"]
    figures["next_edge_step_mv"] = 1e3 * parts["next_edge"]
    figures["edges_mv"] = 1e3 * parts["edges_swing"]
    figures["crosstalk_mv"] = 1e3 * parts["crosstalk_swing"]
    figures["residual_rms_mv"] = 1e3 * parts["residual_rms"]
    figures["fit_h1_mv"] = 1e3 * parts["h1"]

    for stream in ("msb", "lsb"):
        lag, spread = stream_timing(t, wave[f"v(xtx.{stream})"], vdd / 2, lane.UI)
        figures[f"{stream}_fall_lag_ps"] = 1e12 * lag
        figures[f"{stream}_slot_spread_ps"] = 1e12 * spread
    for segment in ("msb1", "lsb"):
        pu, pd = wave[f"v(xtx.pu_n_{segment})"], wave[f"v(xtx.pd_{segment})"]
        figures[f"{segment}_gap_up_ps"] = 1e12 * gate_gap(t, pd, pu, vddq / 2, "fall", "fall", 40e-12)
        figures[f"{segment}_gap_down_ps"] = 1e12 * gate_gap(t, pu, pd, vddq / 2, "rise", "rise", 40e-12)

    bare, bare_wave, _, _ = write_run(header, netlist, folder / "bare", receiver=False)
    bare_figures, _ = write_figures(bare_wave["time"], bare_wave["v(wfar)"], write, bare[0].time + bare[1].offset -
                                    lane.PULSE_AT * lane.UI, bare[1], lane.WARMUP, lane.COMPARED, lane.UI)
    figures["bare_eye_mv"] = bare_figures["write_eye_mv"]
    figures["bare_h0_mv"] = bare_figures["write_h0_mv"]

    driver = driver_run(header, circuits, folder / "driver")
    levels = levels_from_log("\n".join(f"level{k} = {driver[f'level{k}']}" for k in range(4)))
    figures["level_step_mv"] = 1e3 * (levels[3] - levels[0]) / 3
    figures["source_ohm"] = LOAD * levels[0] / (vddq - levels[0])
    figures["rlm"] = rlm(levels)
    figures["edge_rise_ps"] = 1e12 * driver["edge_rise"]
    figures["edge_fall_ps"] = 1e12 * driver["edge_fall"]
    figures["energy_step_fj"] = 1e15 * 0.5 * (driver["energy_rise"] + driver["energy_fall"])
    return figures


# table

ROWS = [
    ("Settled level step at the pad", "level_step_mv", "mV", "driver bench"),
    ("Source impedance, level 0", "source_ohm", "ohm", "driver bench"),
    ("Pad edge, 20-80 %, rise and fall", ("edge_rise_ps", "edge_fall_ps"), "ps", "driver bench"),
    ("Predriver gap, pull-down off to pull-up on", ("msb1_gap_up_ps", "lsb_gap_up_ps"), "ps", "write run, MSB and LSB"),
    ("Predriver gap, pull-up off to pull-down on", ("msb1_gap_down_ps", "lsb_gap_down_ps"), "ps", "write run, MSB and LSB"),
    ("Serialiser falling edge after rising edge", ("msb_fall_lag_ps", "lsb_fall_lag_ps"), "ps", "write run, MSB and LSB"),
    ("Serialiser slot widths, largest less smallest", ("msb_slot_spread_ps", "lsb_slot_spread_ps"), "ps", "write run, MSB and LSB"),
    ("Level step at the sampling instant (h0)", "write_h0_mv", "mV", "write run, training"),
    ("First post-cursor (h1)", "write_h1_mv", "mV", "write run, training"),
    ("Residual ISI, h-1 and h2 to h5, one side", "isi_mv", "mV", "write run, fit"),
    ("Step for each segment switching at the symbol's edge, next edge", ("edge_step_mv", "next_edge_step_mv"), "mV", "write run, fit"),
    ("Transition-dependent part, one side", "edges_mv", "mV", "write run, fit"),
    ("Crosstalk, one side", "crosstalk_mv", "mV", "write run, fit"),
    ("Rest of the fit, rms", "residual_rms_mv", "mV", "write run, fit"),
    ("Smallest eye after the tap, training burst without aggressors", "train_eye_mv", "mV", "write run, training"),
    ("Smallest eye after the tap, PRBS7 with aggressors", "write_eye_mv", "mV", "write run"),
    ("Symbol errors", ("write_errors", "write_symbols"), "of", "write run"),
    ("Level step at the sampling instant, no receiver on the pad", "bare_h0_mv", "mV", "write run without rx_term and rx_preamp"),
    ("Smallest eye, no receiver on the pad", "bare_eye_mv", "mV", "write run without rx_term and rx_preamp"),
]


def cell(figures, key, unit):
    if isinstance(key, tuple):
        first, second = (figures[name] for name in key)
        if unit == "of":
            return f"{first:.0f} of {second:.0f}"
        return f"{first:.1f} / {second:.1f}"
    return f"{figures[key]:.1f}"


def table(results):
    """An RST grid table of the rows, one column for each corner in results (name to figures)."""
    rows = []
    for label, key, unit, run in ROWS:
        rows.append([f"{label} ({unit})" if unit != "of" else label, *[cell(figures, key, unit) for figures in results.values()], run])
    header = ["Part", *results, "Run"]
    widths = [max(len(str(row[column])) for row in [header, *rows]) for column in range(len(header))]
    rule = "+" + "+".join("-" * (width + 2) for width in widths) + "+"

    def line(values):
        return "|" + "|".join(f" {str(value):{width}} " for value, width in zip(values, widths)) + "|"

    lines = [rule, line(header), rule.replace("-", "=")]
    for row in rows:
        lines += [line(row), rule]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m escarp.write_eye")
    parser.add_argument("--corner", action="append", required=True, help="a locked corner, once for each")
    parser.add_argument("--circuits", default=str(spice.ROOT / "circuits"), help="folder of the leaf cells")
    parser.add_argument("--out", default=str(spice.ROOT / "build" / "write_eye"))
    arguments = parser.parse_args(argv)
    results = {}
    for corner in arguments.corner:
        folder = Path(arguments.out).resolve() / corner
        header, netlist = spice.hand_folder(folder, corner, lane.LEAF_CELLS, arguments.circuits)
        os.environ.update(spice.init_folder(folder))
        try:
            results[corner] = breakdown(header, netlist, arguments.circuits, folder)
        except (spice.SimulationError, ValueError, KeyError) as error:
            raise SystemExit(f"write_eye: {corner}: {error}")
    print(table(results))
    return 0


if __name__ == "__main__":
    sys.exit(main())
