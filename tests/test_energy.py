import numpy as np
import pytest

from escarp.energy import energy_per_bit

T = np.linspace(0, 20e-9, 21)
VDD = np.full(T.size, 0.7)


def test_constant_current():
    supplies = [(VDD, np.full(T.size, 10e-3))]
    # 0.7 V x 10 mA x 10 ns over 80 symbols of one path, two bits each
    assert energy_per_bit(T, supplies, 5e-9, 15e-9, 80) == pytest.approx(70e-12 / 160, rel=1e-9)


def test_supplies_add():
    supplies = [(VDD, np.full(T.size, 10e-3)), (np.full(T.size, 0.5), np.full(T.size, 4e-3))]
    assert energy_per_bit(T, supplies, 5e-9, 15e-9, 80) == pytest.approx(90e-12 / 160, rel=1e-9)


def test_window_between_samples():
    supplies = [(VDD, T * 1e6)]
    # 0.7 V x 1 mA/ns ramp from 2.5 to 7.5 ns is 17.5 pJ
    assert energy_per_bit(T, supplies, 2.5e-9, 7.5e-9, 10) == pytest.approx(17.5e-12 / 20, rel=1e-9)


def test_ngspice_sign_unswapped_raises():
    with pytest.raises(ValueError):
        energy_per_bit(T, [(VDD, np.full(T.size, -10e-3))], 5e-9, 15e-9, 80)


@pytest.mark.parametrize("start, stop, symbols", [
    (15e-9, 5e-9, 80), (5e-9, 5e-9, 80), (5e-9, 15e-9, 0), (5e-9, 15e-9, -3), (5e-9, 15e-9, 2.5),
    (-1e-9, 15e-9, 80), (5e-9, 21e-9, 80), (np.nan, 15e-9, 80)])
def test_bad_window_or_count_raises(start, stop, symbols):
    with pytest.raises(ValueError):
        energy_per_bit(T, [(VDD, np.full(T.size, 10e-3))], start, stop, symbols)


@pytest.mark.parametrize("supplies", [
    [], [(VDD, np.zeros(T.size))], [(VDD[:-1], np.full(T.size - 1, 1e-3))],
    [(VDD, np.full(T.size, np.nan))]])
def test_garbled_supplies_raise(supplies):
    with pytest.raises(ValueError):
        energy_per_bit(T, supplies, 5e-9, 15e-9, 80)
