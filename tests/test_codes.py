import numpy as np
import pytest

from escarp import codes
from escarp.codes import bisect, crossing, nearest
from escarp.waveform import WaveformError


def sweep_file(path, pad, out):
    rows = [" v-sweep v(pad) out"] + [f" {index:.6e} {p:.9e} {o:.9e}" for index, (p, o) in enumerate(zip(pad, out))]
    path.write_text("\n".join(rows) + "\n")
    return path


def test_crossing_of_a_known_line(tmp_path):
    pad = np.linspace(0.35, 0.70, 351)
    out = 2.5 * (pad - 0.4321)
    assert crossing(sweep_file(tmp_path / "a.txt", pad, out)) == pytest.approx(0.4321, abs=1e-6)


def test_crossing_follows_the_sign_of_the_output(tmp_path):
    pad = np.linspace(0.35, 0.70, 351)
    rising = crossing(sweep_file(tmp_path / "r.txt", pad, pad - 0.6))
    assert rising == pytest.approx(0.6, abs=1e-6)
    assert crossing(sweep_file(tmp_path / "f.txt", pad, 0.6 - pad)) == -np.inf


def test_crossing_outside_the_sweep(tmp_path):
    pad = np.linspace(0.35, 0.70, 36)
    assert crossing(sweep_file(tmp_path / "low.txt", pad, pad - 0.9)) == np.inf
    assert crossing(sweep_file(tmp_path / "high.txt", pad, pad - 0.1)) == -np.inf


def test_crossing_refuses_a_garbled_or_missing_file(tmp_path):
    path = tmp_path / "g.txt"
    path.write_text(" v-sweep v(pad) out\n 0 0.35 nonsense\n 1 0.36 0.1\n")
    with pytest.raises(WaveformError):
        crossing(path)
    with pytest.raises(OSError):
        crossing(tmp_path / "absent.txt")
    transient = tmp_path / "t.txt"
    transient.write_text(" time v(pad) out\n 0 0.35 -0.1\n 1e-12 0.36 0.1\n")
    with pytest.raises(WaveformError):
        crossing(transient)


def test_bisect_finds_the_least_code_reaching_the_target():
    assert bisect(lambda code: 2 * code, -255, 255, 37) == 19
    assert bisect(lambda code: 2 * code, -255, 255, -37) == -18
    assert bisect(lambda code: code, 0, 31, 100) == 31


def test_nearest_picks_the_closer_of_two_codes():
    assert nearest(lambda code: 2.0 * code, 19, 37.2, -255, 255) == 19
    assert nearest(lambda code: 2.0 * code, 19, 36.8, -255, 255) == 18
    assert nearest(lambda code: 2.0 * code, 0, -5.0, 0, 31) == 0


class LinearStrobe:
    """Delay of each phase: a base, 24 ps a coarse cell and 1.5 ps a fine step (30 ps of fine range)."""
    def __init__(self, header, folder, base=(430e-12, 440e-12)):
        self.base = base
        self.runs = 0

    def delays(self, even, odd):
        self.runs += 1
        return tuple(base + 24e-12 * coarse + 1.5e-12 * fine for base, (coarse, fine) in zip(self.base, (even, odd)))


def test_strobe_centring_lands_on_an_odd_ui_after_the_edge(monkeypatch):
    monkeypatch.setattr(codes, "StrobeBench", LinearStrobe)
    instant = 330e-12
    found, runs = codes.centre_strobe("", None, instant)
    for side, phase in enumerate(("even", "odd")):
        delay = found[f"strobe_{phase}"]
        reached = LinearStrobe("", None).delays((delay["coarse"], delay["fine"]), (delay["coarse"], delay["fine"]))[side]
        target = delay["target_ps"] * 1e-12
        assert abs(reached - target) <= 1.5e-12
        turns = (target - instant + 62.5e-12) / 125e-12
        assert abs(turns - round(turns)) < 1e-6 and round(turns) % 2 == 1
        assert 430e-12 <= target <= 430e-12 + 24e-12 * 10 + 1.5e-12 * 31 + 10e-12
    assert runs < 20


def test_strobe_centring_fails_when_no_code_reaches_the_centre(monkeypatch):
    class Short(LinearStrobe):
        def delays(self, even, odd):
            return tuple(value * 0.1 + 0.5e-12 for value in super().delays(even, odd))
    monkeypatch.setattr(codes, "StrobeBench", Short)
    with pytest.raises(codes.SearchError):
        codes.centre_strobe("", None, 330e-12)


def lane_record(folder, shifts):
    """A lane's waveforms and eye records whose data eyes peak shifts[phase] after each clock edge."""
    t = np.arange(0, 4000) * 1e-12
    columns = {name: np.zeros_like(t) for name in codes.lane.lane_vectors()}
    for phase, shift in shifts.items():
        instants = np.arange(300e-12, 3500e-12, 250e-12)
        for rank in range(3):
            signs = np.where(np.arange(instants.size) % 3 == rank, 1.0, -1.0)
            difference = np.zeros_like(t)
            for instant, sign in zip(instants, signs):
                difference += sign * 0.1 * np.clip(1 - np.abs(t - instant - shift) / 60e-12, 0, None)
            columns[f"v(xrx.{phase}{rank}_p)"] = difference
            np.save(folder / f"eye_{phase}{rank}.npy", np.vstack([instants, signs > 0]))
    names = list(columns)
    rows = [" time " + " ".join(names)] + [f" {t[i]:.6e} " + " ".join(f"{columns[n][i]:.6e}" for n in names)
                                           for i in range(t.size)]
    (folder / "lane.txt").write_text("\n".join(rows) + "\n")


def test_lane_offsets_find_each_phase_eye_centre(tmp_path):
    lane_record(tmp_path, {"e": 12e-12, "o": -7e-12})
    found = codes.lane_offsets(tmp_path)
    assert found["even"][0] == pytest.approx(12e-12, abs=1.5e-12)
    assert found["odd"][0] == pytest.approx(-7e-12, abs=1.5e-12)
    assert found["even"][1] == pytest.approx(0.1, abs=0.01)


def test_lane_offsets_refuse_a_missing_record(tmp_path):
    with pytest.raises(OSError):
        codes.lane_offsets(tmp_path)
