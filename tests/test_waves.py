import numpy as np
import pytest

from kilonotch.waves import P1_END, P2_END, T, cm_excursion, per_cycle, read_wrdata, reset_release_cycle


def _write(path, t, columns):
    data = np.column_stack([c for v in columns for c in (t, v)])
    np.savetxt(path, data)


def test_read_and_sample(tmp_path):
    t = np.linspace(0, 10 * T, 2001)
    ramp = t / T                     # equals the cycle count
    _write(tmp_path / "w.txt", t, [ramp, 2 * ramp])
    tt, w = read_wrdata(tmp_path / "w.txt", ["a", "b"])
    assert np.allclose(tt, t)
    assert np.allclose(per_cycle(tt, w["b"], [1, 2, 3], 0.5 * T), [3.0, 5.0, 7.0])


def test_wrong_column_count(tmp_path):
    t = np.linspace(0, T, 11)
    _write(tmp_path / "w.txt", t, [t])
    with pytest.raises(ValueError, match="expected 2 vectors"):
        read_wrdata(tmp_path / "w.txt", ["a", "b"])


def test_reset_release_cycle():
    t = np.linspace(0, 20 * T, 4001)
    rst = np.where((t > 2e-9) & (t < 8 * T + 26e-9), 1.8, 0.0)
    assert reset_release_cycle(t, rst, 1.8) == 8


def test_reset_that_never_ran():
    t = np.linspace(0, 20 * T, 401)
    with pytest.raises(ValueError, match="reset sequence did not run"):
        reset_release_cycle(t, np.zeros_like(t), 1.8)


def test_cm_excursion():
    t = np.linspace(0, 10 * T, 10001)
    cm = np.full_like(t, 0.9)
    cm[np.argmin(abs(t - (4 * T + P2_END)))] = 0.93     # a sample at the end of p2
    cm[np.argmin(abs(t - (6 * T + 10e-9)))] = 0.85      # mid p1: instantaneous only
    cm[np.argmin(abs(t - (0.5 * T)))] = 1.5             # before the first cycle judged
    sampled, peak = cm_excursion(t, cm, np.arange(2, 10), 0.9)
    assert sampled == pytest.approx(0.03)
    assert peak == pytest.approx(0.05)
    assert P1_END < T / 2 < P2_END < T
