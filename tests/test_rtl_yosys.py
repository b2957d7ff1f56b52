"""Every RTL module elaborates in yosys (read_slang) with no latch and no problem found by check."""

import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
MODULES = ["escarp_byte", "tx_gearbox", "rx_gearbox", "prbs_gen", "prbs_check", "offset_cal", "lms",
           "strobe_train", "word_align", "train_seq", "regs", "reset_sync"]


def test_every_module_has_its_file():
    files = {path.stem for path in (ROOT / "rtl").glob("*.sv")}
    assert files == set(MODULES)


@pytest.mark.parametrize("module", MODULES)
def test_module_elaborates_without_latches(module):
    if shutil.which("yosys") is None:
        pytest.fail("yosys is not installed")
    sources = " ".join(sorted(str(path) for path in (ROOT / "rtl").glob("*.sv")))
    script = (f"read_slang --top {module} {sources}; hierarchy -check -top {module}; proc; flatten; opt_clean; "
              "select -assert-none t:$dlatch t:$adlatch t:$dlatchsr t:$sr; check -assert")
    run = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True, timeout=600)
    assert run.returncode == 0, (run.stdout + run.stderr)[-3000:]
