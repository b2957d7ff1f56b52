import re
from pathlib import Path

import pytest

from escarp import params

ROOT = Path(__file__).resolve().parent.parent
BENCHES = sorted((ROOT / "benches").glob("*.sp"))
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


def cards(text):
    """The element cards of a deck ahead of its control block, its title left out and subcircuit bodies
    included."""
    return [line for line in text.split(".control")[0].split("\n")[1:] if line and line[0] not in "*.+"]


# R27: the slicers of these benches are clocked as in the slice, by the even clock's driver of rx_strobe
# from a copy of the delay line's last tap, into the even clock's loads of rx_slice
@pytest.mark.parametrize("name", ["rx_slicer.sp", "dfe_loop.sp"])
def test_slicer_benches_clock_through_the_slice_driver(name):
    text = (ROOT / "benches" / name).read_text()
    found = cards(text)
    assert not [card for card in found if card[0].upper() in "BEFGH"]
    assert [card.split()[1:3] for card in found if card.split()[-1] == "rx_strobe_driver"] == [["tap15", "clk"]]
    assert [card.split()[1:3] for card in found if card.split()[-1] == "strobe_tap"] == [["tap14", "tap15"]]
    assert params.STROBE_TAP in text and ".include ../circuits/rx_strobe.sp" in text
    slicers = [card for card in found if card.split()[-1].startswith("wire_factor") and card.split()[-2] == "rx_slicer"]
    assert sum(card.split()[3] == "clk" for card in slicers) == 4
    assert sum(card.split()[-1] == "rx_deser4" and card.split()[2] == "clk" for card in found) == 4
    assert sum(card.split()[-1] == "rx_clkdiv" and card.split()[1] == "clk" for card in found) == 1
    assert "Cr_clk clk vss {3f*cfactor*wire_factor}" in found or "Cr_clk clk 0 {3f*cfactor*wire_factor}" in found
    # nothing but the driver drives the clock: no source or resistor onto it
    assert not [card for card in found if card[0] in "VvIiRr" and "clk" in card.split()[1:3]]


def test_summers_of_the_dfe_loop_bias_from_rx_bias():
    found = cards((ROOT / "benches" / "dfe_loop.sp").read_text())
    assert [card for card in found if card.split()[-1] == "rx_bias"] == ["Xbias high nbias vdd 0 rx_bias"]
    assert not [card for card in found if card[0] in "Ii"]


def test_rx_strobe_ends_each_phase_in_its_clock_driver():
    """rx_strobe instantiates rx_strobe_driver once a phase from the last coarse tap onto its clock, and
    the driver holds the 4-fin inverter and the 16-fin driver that the phases held before."""
    text = re.sub(r"\n\+", " ", (ROOT / "circuits" / "rx_strobe.sp").read_text())
    bodies = dict(re.findall(r"(?ms)^\.subckt (\S+)[^\n]*\n(.*?)^\.ends", text))
    assert sorted(bodies) == ["rx_strobe", "rx_strobe_driver"]
    strobe = cards("*\n" + bodies["rx_strobe"])
    assert [card for card in strobe if card.split()[-1] == "rx_strobe_driver"] == [
        "Xeven_driver even_tap15 clk_even vdd vss rx_strobe_driver", "Xodd_driver odd_tap15 clk_odd vdd vss rx_strobe_driver"]
    assert not [card for card in strobe if "tap16" in card or card.split()[0].startswith(("Nclk_", "Cw_clk_"))]
    driver = [card.split("$")[0].split() for card in cards("*\n" + bodies["rx_strobe_driver"])]
    devices = {card[0]: (card[1:5], card[5], card[7]) for card in driver if card[0].startswith("N")}
    assert devices == {"Ntap16_p": (["tap16", "in", "vdd", "vdd"], "pmos_lvt", "nfin=4"),
                       "Ntap16_n": (["tap16", "in", "vss", "vss"], "nmos_lvt", "nfin=4"),
                       "Nclk_p": (["clk", "tap16", "vdd", "vdd"], "pmos_lvt", "nfin=16"),
                       "Nclk_n": (["clk", "tap16", "vss", "vss"], "nmos_lvt", "nfin=16")}
    assert sorted(card[1] for card in driver if card[0].startswith("C")) == ["clk", "tap16"]
