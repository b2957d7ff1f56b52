import re
from pathlib import Path

import pytest

BENCHES = sorted((Path(__file__).resolve().parent.parent / "benches").glob("*.sp"))
CORNER = re.compile(r"(?im)^\s*\.(param\b.*\b(vdd|vddq|rfactor|cfactor)\s*=|temp\b)")


# The sign-off tool puts the corner's header first, so a default in the deck would win over it.
@pytest.mark.parametrize("bench", BENCHES, ids=lambda path: path.name)
def test_no_bench_sets_its_own_corner(bench):
    assert not CORNER.search(bench.read_text())


def test_the_check_finds_a_default_supply(tmp_path):
    for text in (".param vdd=0.7 vddq=0.7\n", ".PARAM rfactor = 1\n", ".temp 25\n", ".param x=1 cfactor=1\n"):
        assert CORNER.search(text)
    for text in (".param vstep={vddq/6}\n", "Vdd vdd 0 {vdd}\n", ".param vddx=1\n"):
        assert not CORNER.search(text)
