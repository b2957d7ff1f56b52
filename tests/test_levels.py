import subprocess
import sys
from pathlib import Path

import pytest

from escarp.levels import levels_from_log, main, rlm

ROOT = Path(__file__).resolve().parent.parent


def test_even_levels():
    assert rlm([0.35, 0.467, 0.583, 0.70]) == pytest.approx(1.0, abs=0.01)


def test_compressed_top():
    # Vmid 0.511, ES2 = 0.064 / 0.154, so 2 - 3 ES2 = 0.7532
    assert rlm([0.357, 0.468, 0.575, 0.665]) == pytest.approx(0.7532, abs=1e-4)


@pytest.mark.parametrize("levels, expected", [
    ([0.35, 0.49, 0.5833, 0.70], 0.6),         # 3 ES1
    ([0.35, 0.42, 0.5833, 0.70], 0.2),         # 2 - 3 ES1
    ([0.35, 0.4667, 0.56, 0.70], 0.6),         # 3 ES2
    ([0.35, 0.4667, 0.63, 0.70], 0.2),         # 2 - 3 ES2
])
def test_each_term_can_be_the_worst(levels, expected):
    assert rlm(levels) == pytest.approx(expected, abs=1e-3)


@pytest.mark.parametrize("levels", [
    [0.35, 0.467, 0.583], [0.35, 0.467, 0.583, 0.7, 0.8], [0.70, 0.583, 0.467, 0.35],
    [0.5, 0.5, 0.5, 0.5], [0.35, float("nan"), 0.583, 0.7], [0.35, "x", 0.583, 0.7]])
def test_bad_levels_raise(levels):
    with pytest.raises(ValueError):
        rlm(levels)


LOG = """Circuit: driver
level0 = 1.000000e-01
level0              =  3.500000e-01 from=  1.000000e-09 to=  2.000000e-09
level1 = 4.670000e-01
 level2 = 5.830000e-01
level3 = 7.000000e-01
level10 = 9.9
"""


def test_last_of_each_level_is_read():
    assert levels_from_log(LOG) == [0.35, 0.467, 0.583, 0.70]


def test_command_prints_rlm(tmp_path, capsys):
    log = tmp_path / "run.log"
    log.write_text(LOG)
    assert main([str(log)]) == 0
    assert capsys.readouterr().out.strip() == "rlm = 0.994286"


@pytest.mark.parametrize("text", [LOG.replace("level3", "levelx"), LOG + "level2 = 5.8x3\n",
                                  LOG + "level1 = failed\n", LOG + "level1 =\nlevel2 = 0.5\n"])
def test_command_fails_on_missing_or_garbled_level(tmp_path, text):
    log = tmp_path / "run.log"
    log.write_text(text)
    assert main([str(log)]) != 0


def test_command_fails_on_missing_log(tmp_path):
    assert main([str(tmp_path / "none.log")]) != 0


def test_module_runs(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(LOG.replace("4.670000e-01", "4.200000e-01"))
    done = subprocess.run([sys.executable, "-m", "escarp.levels", str(log)], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 0
    assert done.stdout.strip() == "rlm = 0.2"
    failed = subprocess.run([sys.executable, "-m", "escarp.levels", str(tmp_path / "none.log")],
                            cwd=ROOT, capture_output=True, text=True)
    assert failed.returncode != 0
