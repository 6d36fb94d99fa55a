import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from kilonotch.measure import ringdown_fit  # noqa: E402
from kilonotch.waves import T, per_cycle, read_wrdata, reset_release_cycle  # noqa: E402

SAMPLE_AT = 22e-9         # within each cycle: 3 to 4 ns before clk falls (end of p1)
KICK_STEP_V = -0.25 * 0.5  # Cb0/Ci1 = 2/8 units, vrefp - vrefn = 0.5 V
FIT_FROM = 4               # cycles after the kick (design review, findings 6 and 9)
R = 1.0                    # r = Cr/Ci1, the loop equation's coefficient of v2 in v1


def first_rise(t, v, level, after=0.0):
    above = (v > level) & (t > after)
    if not above.any():
        raise ValueError("an expected edge never came")
    return t[np.argmax(above)]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    t, w = read_wrdata(folder / "ringdown.txt", ["clk", "rst_int", "kick", "v1", "v2", "cm1", "cm2"])
    vdd = float(np.max(w["clk"]))
    cycles = np.arange(int(t[-1] // T))
    v1 = per_cycle(t, w["v1"], cycles, SAMPLE_AT)
    v2 = per_cycle(t, w["v2"], cycles, SAMPLE_AT)
    # kn_ctrl launches kick just after clk falls; the p2 latch passes it, and the
    # charge is taken in the p1 of the next cycle.
    t_kick = first_rise(t, w["kick"], vdd / 2)
    kick_cycle = int(np.floor(t_kick / T)) + 1
    released = reset_release_cycle(t, w["rst_int"], vdd) + 1
    fit = ringdown_fit(v2[kick_cycle + FIT_FROM:])
    first = released + 1
    if kick_cycle - first < 3:
        raise ValueError(f"too few cycles between reset (cycle {first}) and the kick (cycle {kick_cycle})")
    pre = np.arange(first, kick_cycle - 1)
    drift = float(np.mean(v1[pre + 1] - v1[pre] - R * v2[pre]))
    step = v1[kick_cycle] - v1[kick_cycle - 1] - R * v2[kick_cycle - 1] - drift
    print(f"notch_err_pct = {fit.notch_err_pct:.4f}")
    print(f"pole_radius = {fit.radius:.5f}")
    print(f"kick_ratio = {step / KICK_STEP_V:.4f}")
    print(f"kick_cycle = {kick_cycle}")
    print(f"sum1_cm_v = {per_cycle(t, w['cm1'], released, SAMPLE_AT):.4f}")
    print(f"sum2_cm_v = {per_cycle(t, w['cm2'], released, SAMPLE_AT):.4f}")
    print(f"ring_amplitude_v = {fit.amplitude:.4f}")
    print(f"fit_residual_mv = {1e3 * fit.residual_rms:.4f}")
    print(f"a1_drift_mv = {1e3 * drift:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print(f"ringdown_post: {error}", file=sys.stderr)
        sys.exit(1)
