import numpy as np
import pytest

from kilonotch import budget

FS = 20e6


@pytest.mark.parametrize("eps", [1e-4, -1e-4, 1e-3, -1e-3])
def test_d_error_moves_notch_by_fs_eps_over_4pi(eps):
    # the source paper, section "Filter structure": D = -2 + eps, R = -2
    notch_pct, radius = budget.notch_radius(D=-2.0 + eps)
    shift_hz = notch_pct / 100.0 * FS / 4.0
    assert shift_hz == pytest.approx(-FS * eps / (4.0 * np.pi), rel=2e-3)
    assert radius == pytest.approx(np.sqrt(1.0 + eps), rel=1e-12)


def test_ktc_line_of_cx_by_hand():
    # Cx at 50 fF units, 85 C: Cx = 16 x 50 = 800 fF a side, Ci1/Ca0 = 400/100 = 4.
    # Input per coulomb: Ci1 |z-1| / (Ca0 Cx) = 4 x 1.41421 / 800e-15 = 7.0711e12 V/C.
    # A side: 2 kT Cx g^2 = 2 x 4.94479e-21 x 800e-15 x 5.0000e25 = 3.9558e-7 V^2,
    # both sides 7.9117e-7 V^2, in 200 kHz of 10 MHz (x 0.02) 1.58233e-8 V^2;
    # against 0.125 V^2 (0.5 V amplitude): 1.26587e-7, -68.98 dBFS.
    lines = {name: p for name, _, p in budget.ktc_lines(50e-15)}
    assert lines["Cx"] == pytest.approx(1.58233e-8, rel=1e-4)
    assert budget.dbfs(lines["Cx"]) == pytest.approx(-68.98, abs=0.01)


def test_ota_held_line_by_hand():
    # A1 held, Cx samples, at 50 fF units, 85 C: Ci1 400 fF, Cp1 880 fF (measured),
    # beta_h = 400/1280 = 0.3125; load 120 + 800 (Cx) + 400 x 880 / 1280 = 1195 fF.
    # kT gamma nf = 4.94479e-21 x 2/3 x 2.80769 = 9.25564e-21;
    # var(v_o) = 9.25564e-21 / (2 x 0.3125 x 1195e-15) = 1.23925e-8 V^2 a side,
    # charge Cx^2 var = 7.93119e-33 C^2. The sides are opposite, so the difference
    # has 4 x that: 4 x 7.93119e-33 x (7.0711e12)^2 x 0.02 = 3.17248e-8 V^2, -65.96 dBFS.
    lines = dict(budget.ota_lines(50e-15))
    assert lines["A1 held, Cx samples"] == pytest.approx(3.17248e-8, rel=1e-4)
    assert budget.dbfs(lines["A1 held, Cx samples"]) == pytest.approx(-65.96, abs=0.01)
