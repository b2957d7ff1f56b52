"""Energy per bit from supply voltages and currents."""

import numpy as np


def energy_per_bit(t, supplies, start, stop, symbols):
    """Energy that the supplies deliver over [start, stop], divided by 2 bits x symbols.

    supplies is a list of (volts, current) arrays on the time base t, the current being the one
    delivered out of the supply's positive terminal into the circuit. ngspice's i(vsource) is
    positive into the positive terminal, so the caller passes -i(vsource). symbols counts the
    PAM4 symbols of one path only: counting both paths' bits would halve the figure.
    """
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or t.size < 2 or np.any(np.diff(t) <= 0):
        raise ValueError("time base is too short or does not increase")
    if not supplies:
        raise ValueError("no supplies")
    if isinstance(symbols, bool) or not isinstance(symbols, (int, np.integer)) or symbols <= 0:
        raise ValueError(f"symbol count {symbols!r} is not a positive whole number")
    if not (t[0] <= start < stop <= t[-1]):
        raise ValueError(f"window {start!r} to {stop!r} s is empty or outside the record")
    power = np.zeros_like(t)
    for volts, current in supplies:
        volts = np.asarray(volts, dtype=float)
        current = np.asarray(current, dtype=float)
        if volts.shape != t.shape or current.shape != t.shape:
            raise ValueError("a supply's arrays do not match the time base")
        power += volts * current
    if not np.all(np.isfinite(power)):
        raise ValueError("a supply value is not finite")
    inside = (t > start) & (t < stop)
    times = np.concatenate([[start], t[inside], [stop]])
    energy = np.trapezoid(np.interp(times, t, power), times)
    # a zero or negative total means a current was passed with the wrong sign or not saved
    if energy <= 0:
        raise ValueError(f"supplies deliver {energy:.4g} J over the window")
    return float(energy / (2 * symbols))
