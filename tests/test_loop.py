import numpy as np
import pytest

from kilonotch import loop

FS = 20e6
F_TONE = 5.05e6 / FS
N_RUN = 8192
PHASES = np.linspace(0.0, 2.0 * np.pi, 8, endpoint=False)
FREQS = [0.2475, 0.25, F_TONE, 0.255]


def peak_states(level_dbfs, n_run=N_RUN, freqs=FREQS, phases=PHASES):
    amp = loop.dbfs_to_fs(level_dbfs)
    v1m = v2m = 0.0
    for f in freqs:
        for ph in phases:
            _, v1, v2 = loop.run_loop(loop.tone(n_run, f, amp, ph))
            v1m = max(v1m, np.max(np.abs(v1)))
            v2m = max(v2m, np.max(np.abs(v2)))
    return v1m, v2m


def test_v2_bounded_to_0dbfs():
    # Proven bound 0.25 (1 + A) V; 0.50 V at 0 dBFS (margin: rounding only).
    for level in (-20.0, -6.0, -3.0, 0.0):
        _, v2m = peak_states(level)
        bound = 0.25 * (1.0 + loop.dbfs_to_fs(level))
        assert v2m <= bound + 1e-12, (level, v2m)
        assert v2m <= 0.50 + 1e-12


def test_v1_bounded_at_modulator_bench_level():
    # The modulator bench runs -6 dBFS: |v1| stays under the architecture's
    # 0.38 V with 0.03 V to spare (0.340 V found), and under 0.38 V at -3 dBFS.
    v1m, _ = peak_states(-6.0)
    assert v1m <= 0.35
    v1m, _ = peak_states(-3.0)
    assert v1m <= 0.38


def test_v1_bounded_by_half_volt_at_0dbfs():
    # v1[n] = -(v2[n+1] + v2[n]) / 2, so |v1| <= 0.5 V whenever |v2| <= 0.5 V.
    v1m, _ = peak_states(0.0)
    assert v1m <= 0.50
    assert 0.40 < v1m < 0.45      # the figure the loop gives (0.43 V)


@pytest.mark.xfail(strict=True, reason="architecture's |v1| <= 0.38 V does not hold at 0 dBFS: "
                                        "the ideal loop reaches 0.43 V (holds to about -3 dBFS)")
def test_v1_architecture_bound_at_0dbfs():
    v1m, _ = peak_states(0.0)
    assert v1m <= 0.38


def test_resonator_poles_and_ntf_zeros_at_plus_minus_j():
    poles = loop.resonator_poles()
    assert np.allclose(sorted(poles, key=lambda p: p.imag), [-1j, 1j], atol=1e-12)
    zeros = loop.ntf_zeros()
    assert np.allclose(np.abs(zeros), 1.0, atol=1e-12)
    assert np.allclose(np.abs(np.angle(zeros)), np.pi / 2, atol=1e-12)
    assert np.allclose(np.abs(loop.ntf(np.array([1j, -1j]))), 0.0, atol=1e-12)
    # With k = 2 the NTF is 1 + z^-2 and the STF -z^-2.
    z = np.exp(2j * np.pi * np.linspace(0.01, 0.49, 7))
    assert np.allclose(loop.ntf(z), 1.0 + z ** -2, atol=1e-12)
    assert np.allclose(loop.stf(z), -z ** -2, atol=1e-12)
    assert np.allclose(loop.ntf_poles(), [0.0, 0.0], atol=1e-7)


def test_stf_unity_at_5p05_mhz():
    assert loop.stf_mag(F_TONE) == pytest.approx(1.0, abs=1e-12)


def test_notch_moves_by_cd_error():
    # A relative error d in Cd/Ci2 moves the notch by 2 d / pi of fs/4
    # (architecture): one unit of 16 too many gives d = 1/16.
    d = 1.0 / 16.0
    poles = loop.resonator_poles(D=-2.0 * (1.0 + d))
    theta = np.max(np.angle(poles))
    err = theta / (np.pi / 2.0) - 1.0
    assert err == pytest.approx(2.0 * d / np.pi, rel=0.1)


def test_wrong_sign_diverges():
    # x = +2 with r = 1 (the plan before finding 1): R = x r = +2, resonator
    # poles at +-sqrt(3), and the states grow without bound.
    amp = loop.dbfs_to_fs(-6.0)
    assert np.allclose(sorted(np.abs(loop.resonator_poles(x=+2.0))), [np.sqrt(3)] * 2)
    _, _, v2 = loop.run_loop(loop.tone(200, F_TONE, amp), x=+2.0)
    assert np.nanmax(np.abs(v2)) > 1e3          # volts: far beyond any OTA swing
    _, _, v2 = loop.run_loop(np.zeros(60), x=+2.0)     # even from a reset, no input
    assert np.nanmax(np.abs(v2[:20])) > 5.0


def test_wrong_loop_sign_with_right_resonator_diverges():
    # x = +2, r = -1 keeps R = -2 (poles at +-j) but flips the feedback:
    # NTF = (z^2 + 1) / (z^2 + 1 + 0.5 k), poles outside the unit circle for
    # every quantizer gain k > 0 (the design review, finding 1).
    for k in (0.5, 1.0, 2.0, 4.0):
        assert np.allclose(np.abs(loop.ntf_poles(k=k, x=+2.0, r=-1.0)), np.sqrt(1 + 0.5 * k))
    amp = loop.dbfs_to_fs(-6.0)
    _, v1, v2 = loop.run_loop(loop.tone(400, F_TONE, amp), x=+2.0, r=-1.0)
    assert np.nanmax(np.abs(v2)) > 10.0         # volts, against 0.375 V with the right sign
    assert np.nanmax(np.abs(v1)) > 10.0


def test_right_sign_tracks_input():
    # The bits carry the input through STF = -z^-2: demodulating them at the
    # tone gives the input's amplitude within 0.1 dB (8192 cycles).
    amp = loop.dbfs_to_fs(-6.0)
    n = 8192
    bits, _, _ = loop.run_loop(loop.tone(n + 64, F_TONE, amp, 0.3))
    b = bits[64:]
    w = 0.5 * (1 - np.cos(2 * np.pi * np.arange(n) / n))
    c = 2 * np.sum(w * b * np.exp(-2j * np.pi * F_TONE * (np.arange(n) + 64))) / np.sum(w)
    assert 20 * np.log10(abs(c) / amp) == pytest.approx(0.0, abs=0.1)
    # phase of -z^-2: the bits lag the input by two cycles, inverted
    expected = amp * np.exp(1j * 0.3) * -np.exp(-2j * np.pi * F_TONE * 2)
    assert abs(c - expected) < 0.02 * amp
