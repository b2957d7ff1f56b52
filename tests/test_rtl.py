"""Icarus unit benches of the byte logic, each against its own reference."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from escarp.pattern import gray_levels, level_bits, prbs7, segment_streams

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
BENCHES = ROOT / "tb"
DONE = re.compile(r"^bench done: checks = (\d+) failures = (\d+)$", re.M)


def simulate(tmp_path, bench, *plusargs, timeout=300):
    """Compile one bench with every RTL file and run it; returns its output and check counts."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    program = tmp_path / f"{bench}.vvp"
    sources = sorted(str(path) for path in RTL.glob("*.sv"))
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(program), "-s", bench,
                               str(BENCHES / f"{bench}.sv"), *sources], capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    run = subprocess.run(["vvp", "-n", str(program), *plusargs], capture_output=True, text=True,
                         timeout=timeout, cwd=tmp_path)
    output = run.stdout + run.stderr
    found = DONE.search(output)
    assert run.returncode == 0 and found, f"{bench} did not finish:\n{output[-3000:]}"
    return output, int(found.group(1)), int(found.group(2))


def passed(output, checks, failures, least):
    failed = [line for line in output.splitlines() if line.startswith("FAIL")]
    assert failures == 0 and not failed, "\n".join(failed)
    assert checks >= least, f"only {checks} checks ran"


def words_of(bits):
    """Hex words, bit 0 of each word the first bit."""
    lines = []
    for start in range(0, len(bits) - 31, 32):
        value = sum(bit << index for index, bit in enumerate(bits[start:start + 32]))
        lines.append(f"{value:08x}")
    return "\n".join(lines) + "\n"


def test_prbs(tmp_path):
    sequence = prbs7(32 * 70)
    (tmp_path / "reference.hex").write_text(words_of(sequence[:32 * 64]))
    (tmp_path / "shifted.hex").write_text(words_of(sequence[5:5 + 32 * 64]))
    output, checks, failures = simulate(tmp_path, "tb_prbs", f"+reference={tmp_path / 'reference.hex'}",
                                        f"+shifted={tmp_path / 'shifted.hex'}", "+words=20")
    passed(output, checks, failures, 30)


def test_bench_report_missing_fails(tmp_path):
    """A bench that stops before its last line is a failure, not a pass."""
    (tmp_path / "reference.hex").write_text("")
    with pytest.raises(AssertionError):
        simulate(tmp_path, "tb_prbs", "+words=20")


def test_tx_gearbox(tmp_path):
    levels = gray_levels(prbs7(2 * 16 * 40, seed=0x35))
    (tmp_path / "words.hex").write_text(words_of(level_bits(levels)))
    msb, lsb = segment_streams(levels)
    (tmp_path / "streams.bin").write_text("".join(f"{m}{l}\n" for m, l in zip(msb, lsb)))
    output, checks, failures = simulate(tmp_path, "tb_tx_gearbox", f"+words={tmp_path / 'words.hex'}",
                                        f"+streams={tmp_path / 'streams.bin'}", "+count=40")
    passed(output, checks, failures, 3)


def deser_stream(levels, errors, bubbles, pairing):
    """Deserialiser words a 1 GHz cycle (summers e0 e1 e2 ee o0 o1 o2 oe, q0 the oldest) from a
    symbol stream: the even phase samples symbols 8c + 2j, the odd phase 8c + 2j + 1 (pairing 0),
    8c + 2j - 1 (pairing 1) or 8c + 2j + 3 (pairing 2). A bubble symbol is sliced 0 1 0."""
    odd_offset = {0: 1, 1: -1, 2: 3}[pairing]
    words = []
    for cycle in range(2, (len(levels) - 16) // 8):
        word = 0
        for j in range(4):
            for phase, symbol in ((0, 8 * cycle + 2 * j), (4, 8 * cycle + 2 * j + odd_offset)):
                code = [int(levels[symbol] > rank) for rank in range(3)]
                if symbol in bubbles:
                    code = [0, 1, 0]
                for summer, bit in enumerate(code + [errors[symbol]]):
                    word |= bit << ((phase + summer) * 4 + j)
        words.append(word)
    return words


def symbol_lines(levels, errors, bubbles):
    """{error, bubble, level, b0, b1} of each symbol, a bubble decoding as one slicer up."""
    lines = []
    for index, level in enumerate(levels):
        decoded = 1 if index in bubbles else level
        b1, b0 = level_bits([decoded])
        lines.append(f"{errors[index]}{int(index in bubbles)}{decoded:02b}{b0}{b1}")
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("pairing", [0, 1, 2])
def test_rx_gearbox(tmp_path, pairing):
    levels = gray_levels(prbs7(2 * 8 * 130, seed=0x4b))
    errors = prbs7(len(levels), seed=0x2c)
    bubbles = {300, 301, 517, 734}
    words = deser_stream(levels, errors, bubbles, pairing)
    # each word's samples belong to cycles from 2 on
    shifted = levels[16:], errors[16:], {index - 16 for index in bubbles}
    (tmp_path / "deser.hex").write_text("".join(f"{word:08x}\n" for word in words))
    (tmp_path / "symbols.bin").write_text(symbol_lines(*shifted))
    output, checks, failures = simulate(tmp_path, "tb_rx_gearbox", f"+deser={tmp_path / 'deser.hex'}",
                                        f"+symbols={tmp_path / 'symbols.bin'}", f"+cycles={len(words)}",
                                        f"+pairing={pairing}")
    passed(output, checks, failures, 60)


def test_rx_gearbox_wrong_pairing_fails(tmp_path):
    """Words made with the odd phase one sample late do not decode as the stream with pairing 0."""
    levels = gray_levels(prbs7(2 * 8 * 130, seed=0x4b))
    errors = prbs7(len(levels), seed=0x2c)
    words = deser_stream(levels, errors, set(), 2)
    (tmp_path / "deser.hex").write_text("".join(f"{word:08x}\n" for word in words))
    (tmp_path / "symbols.bin").write_text(symbol_lines(levels[16:], errors[16:], set()))
    output, checks, failures = simulate(tmp_path, "tb_rx_gearbox", f"+deser={tmp_path / 'deser.hex'}",
                                        f"+symbols={tmp_path / 'symbols.bin'}", f"+cycles={len(words)}",
                                        "+pairing=0")
    assert failures > 0


@pytest.mark.parametrize("order", [0, 1])
def test_word_align(tmp_path, order):
    output, checks, failures = simulate(tmp_path, "tb_word_align", f"+order={order}", "+scenario=0")
    passed(output, checks, failures, 13)


@pytest.mark.parametrize("order", [0, 1])
def test_word_align_takes_a_marker_with_two_wrong_symbols(tmp_path, order):
    output, checks, failures = simulate(tmp_path, "tb_word_align", f"+order={order}", "+scenario=3")
    passed(output, checks, failures, 10)


@pytest.mark.parametrize("scenario", [1, 2, 4])
def test_word_align_failures(tmp_path, scenario):
    """No marker in one slice, a slice four words late, three wrong symbols in every second marker."""
    output, checks, failures = simulate(tmp_path, "tb_word_align", "+order=0", f"+scenario={scenario}")
    passed(output, checks, failures, 2)


def test_offset_cal(tmp_path):
    output, checks, failures = simulate(tmp_path, "tb_offset_cal")
    passed(output, checks, failures, 240)


def test_lms(tmp_path):
    output, checks, failures = simulate(tmp_path, "tb_lms")
    passed(output, checks, failures, 30)


def test_strobe_train(tmp_path):
    output, checks, failures = simulate(tmp_path, "tb_strobe_train")
    passed(output, checks, failures, 17)


def test_train_seq(tmp_path):
    output, checks, failures = simulate(tmp_path, "tb_train_seq")
    passed(output, checks, failures, 110)


def test_regs(tmp_path):
    output, checks, failures = simulate(tmp_path, "tb_regs")
    passed(output, checks, failures, 200)


def test_reset(tmp_path):
    output, checks, failures = simulate(tmp_path, "tb_reset")
    assert re.search(r"^output bits checked = (\d+)$", output, re.M)
    passed(output, checks, failures, 2)
