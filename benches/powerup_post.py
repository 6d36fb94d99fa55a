import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from kilonotch.waves import P1_END, P2_END, T, read_wrdata  # noqa: E402

SINK_TOL = 0.01    # sinks within 1 % of their final current
CM_TOL = 0.010     # output common mode within 10 mV of its final level
DRIFT_CYCLES = 10  # drift over the run's last cycles


def settled_at(times, x, final, tol):
    """The first sample time from which |x - final| stays within tol (0 if always)."""
    out = np.abs(x - final) > tol
    if not out.any():
        return 0.0
    last = np.nonzero(out)[0][-1]
    if last + 1 >= len(x):
        raise ValueError("not settled by the run's end")
    return float(times[last + 1])


def settle(times, x, final, tol, n_reset):
    """Settled within reset if it holds to reset's last sample; otherwise over the whole run."""
    if abs(x[n_reset - 1] - final) <= tol:
        return settled_at(times[:n_reset], x[:n_reset], final, tol)
    return settled_at(times, x, final, tol)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    names = ["vdd", "rst_int", "vbn", "is1", "is2", "cm1", "cm2", "ist"]
    t, w = read_wrdata(folder / "powerup.txt", names)
    ncyc = int(round(t[-1] / T))
    cycles = np.arange(ncyc)
    # the ends of p1 and p2 of every cycle, in time order
    at = np.sort(np.concatenate([cycles * T + P1_END, cycles * T + P2_END]))
    sample = {k: np.interp(at, t, w[k]) for k in names}
    vdd = float(w["vdd"][-1])
    ramp_end = float(t[np.argmax(w["vdd"] >= 0.999 * vdd)])
    low = (w["rst_int"] < vdd / 2) & (t > ramp_end)
    if not low.any():
        raise ValueError("rst_int was never released")
    release = float(t[np.argmax(low)])
    n_reset = int(np.searchsorted(at, release))
    sink_t, cm_t, dip, shift = [], [], [], []
    for k in ("1", "2"):
        i = sample["is" + k]
        cm = sample["cm" + k]
        fin_i, fin_cm = i[-1], cm[-1]
        sink_t.append(settle(at, i, fin_i, SINK_TOL * fin_i, n_reset))
        cm_t.append(settle(at, cm, fin_cm, CM_TOL, n_reset))
        dip.append(100 * np.max(np.abs(i[n_reset:] - fin_i)) / fin_i)
        shift.append(100 * (i[n_reset - 1] - fin_i) / fin_i)
        back = i[-1 - 2 * DRIFT_CYCLES]
        print(f"a{k}_sink_ua = {1e6 * fin_i:.3f}")
        print(f"a{k}_out_cm_v = {fin_cm:.4f}")
        print(f"a{k}_sink_us = {1e6 * sink_t[-1]:.3f}")
        print(f"a{k}_cm_us = {1e6 * cm_t[-1]:.3f}")
        print(f"sink_drift_pct = {100 * abs(fin_i - back) / fin_i:.4f}")
    print(f"sink_settle_us = {1e6 * max(sink_t):.3f}")
    print(f"cm_settle_us = {1e6 * max(cm_t):.3f}")
    print(f"powerup_us = {1e6 * max(sink_t + cm_t):.3f}")
    print(f"sink_reset_shift_pct = {max(shift, key=abs):.3f}")
    print(f"release_dip_pct = {max(dip):.2f}")
    print(f"ramp_end_us = {1e6 * ramp_end:.3f}")
    print(f"reset_release_us = {1e6 * release:.3f}")
    print(f"vbn_final_v = {sample['vbn'][-1]:.4f}")
    print(f"startup_end_ua = {1e6 * sample['ist'][-1]:.4f}")
    print(f"startup_peak_ua = {1e6 * np.max(sample['ist']):.2f}")


if __name__ == "__main__":
    main()
