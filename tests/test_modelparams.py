import json
import math
from pathlib import Path

import pytest

from kilonotch import modelparams

CASE = Path(__file__).parent / "cases" / "modelparams_figures.json"


@pytest.fixture
def figures():
    return json.loads(CASE.read_text())


def test_ratios_gains_settling_offsets(figures):
    p = modelparams.params(figures, 85.0)
    # Ca0/Cr = Cb0/Cr = 2/8 of the unit map, times the measured Cr/Ci1
    assert p["ca1"] == pytest.approx(0.25 * 0.996)
    assert p["cb1"] == pytest.approx(0.25 * 0.996)
    assert (p["cr1"], p["cx2"], p["cd2"]) == (0.996, 2.002, 1.998)
    assert (p["cp1"], p["cp2"], p["vclip"]) == (1.4, 1.3, 1.7)
    # the worse of A1 and A2 at each level
    assert [p[f"ga{k}"] for k in range(5)] == [68.5, 68.8, 68.0, 66.1, 59.0]
    assert [p[f"gsw{k}"] for k in range(5)] == [0.0, 0.2, 0.4, 0.6, 0.8]
    # tau 2.5 ns over a 20 ns p1: exp(-8)
    assert p["es1"] == p["es2"] == pytest.approx(3.3546e-4, rel=1e-4)
    # A2: 0.8 V x 230 uA / 200 uA; A1 at its beta, 1/(1 + 1.4 + 2 x 0.249 + 0.996),
    # against A2's 1/(1 + 1.3 + 2.002 + 1.998)
    assert p["vsl2"] == pytest.approx(0.92)
    assert p["vsl1"] == pytest.approx(0.92 * 3.894 / 6.3)
    # trips at v2 = +2 mV: comp = (v2 - 0.002 > 0)
    assert p["vos"] == pytest.approx(-0.002)
    # OTA offsets in volts, each its own sign
    assert (p["os1"], p["os2"]) == (pytest.approx(1.5e-3), pytest.approx(-0.5e-3))


def test_noise_by_hand(figures):
    n = modelparams.noise(figures, 85.0)
    # kT/C on v1: 4 kT (Ca0 + Cb0 + Cr + top1 30 fF) / Ci1^2 at 358.15 K,
    # 4 x 4.94479e-21 x 894e-15 / (576e-15)^2 = 5.3297e-8 V^2
    assert n["sn1_ktc"] == pytest.approx(230.861e-6, rel=1e-4)
    # on v2: Cx + Cd + top2 50 fF = 2354 fF
    assert n["sn2_ktc"] == pytest.approx(374.615e-6, rel=1e-4)
    # the one OTA term, 100 uV on v1, comes back as it went in
    assert n["sn1_ota"] == pytest.approx(100e-6)
    assert n["sn2_ota"] == 0.0
    assert n["sn1"] == pytest.approx(math.hypot(230.861e-6, 100e-6), rel=1e-4)
    # 100 uV on v1 is 400 uV at the input (Ci1/Ca0 = 4); 0.02 of it in band, against 0.125 V^2
    assert n["noise_ota_dbfs"] == pytest.approx(-75.918, abs=1e-3)
    total = 10 ** (n["noise_ktc_dbfs"] / 10) + 10 ** (n["noise_ota_dbfs"] / 10)
    assert n["noise_dbfs"] == pytest.approx(10 * math.log10(total))


def test_slew_onset_by_hand():
    # half the tail steered by a 0.4 V step: the pair is fully steered at 0.8 V
    assert modelparams.slew_onset(-0.4, 460.0, 115.0) == pytest.approx(0.8)
    # the same pair at half the step steers half the current: the onset stays
    assert modelparams.slew_onset(0.2, 460.0, 57.5) == pytest.approx(0.8)
    for bad in ((0.4, 460.0, 0.0), (0.4, float("nan"), 115.0), (0.4, -460.0, 115.0),
                (0.0, 460.0, 115.0), (0.4, 460.0, -115.0)):
        with pytest.raises(ValueError):
            modelparams.slew_onset(*bad)


@pytest.mark.parametrize("key, value", [("settle.tau_ns", 0.0), ("settle.pair_steer_lin_ua", 0.0),
                                        ("settle.pair_tail_ua", -460.0), ("settle.step_v", "nan")])
def test_settling_figures_must_be_positive(figures, key, value):
    figures[key] = value
    with pytest.raises(ValueError):
        modelparams.params(figures, 27.0)


def test_missing_or_bad_figure_fails(figures):
    del figures["ota_swing.cp2"]
    with pytest.raises(KeyError):
        modelparams.params(figures, 27.0)
    figures["ota_swing.cp2"] = float("nan")
    with pytest.raises(ValueError):
        modelparams.params(figures, 27.0)
