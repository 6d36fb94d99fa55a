import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from kilonotch.measure import stf_error_db  # noqa: E402
from kilonotch.waves import T, cm_excursion, per_cycle, read_wrdata, reset_release_cycle  # noqa: E402

FS = 20e6
F_TONE = 5.05e6
AMPLITUDE_FS = 0.5        # -6 dBFS: 0.25 V differential against a full scale of 0.5 V
SKIP, KEEP = 16, 256
BIT_AT = 20e-9            # within each cycle: mid p1, the bit held by the SR latch
STATE_AT = 22e-9          # within each cycle: end of p1
VCM = 0.9


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    names = ["clk", "rst_int", "dout", "v1", "v2", "cm1", "cm2", "ocm1", "ocm2"]
    t, w = read_wrdata(folder / "modulator.txt", names)
    vdd = float(np.max(w["clk"]))
    if t[-1] < (SKIP + KEEP) * T - 1e-9:
        raise ValueError(f"the run ends at {t[-1]:.3e} s, before {SKIP + KEEP} cycles")
    cycles = np.arange(SKIP, SKIP + KEEP)
    bits = np.where(per_cycle(t, w["dout"], cycles, BIT_AT) > vdd / 2, 1.0, -1.0)
    err = stf_error_db(bits, F_TONE / FS, AMPLITUDE_FS, n0=SKIP)
    s1 = per_cycle(t, w["v1"], cycles, STATE_AT)
    s2 = per_cycle(t, w["v2"], cycles, STATE_AT)
    released = reset_release_cycle(t, w["rst_int"], vdd) + 1
    print(f"stf_err_db = {err:.4f}")
    print(f"v1_max = {np.max(np.abs(s1)):.4f}")
    print(f"v2_max = {np.max(np.abs(s2)):.4f}")
    print(f"ones_fraction = {np.mean(bits > 0):.4f}")
    print(f"sum1_cm_v = {per_cycle(t, w['cm1'], released, STATE_AT):.4f}")
    print(f"sum2_cm_v = {per_cycle(t, w['cm2'], released, STATE_AT):.4f}")
    # output common modes from reset release to the end: printed only, no row
    last = int(t[-1] // T)
    for k in (1, 2):
        dev, peak = cm_excursion(t, w[f"ocm{k}"], np.arange(released, last + 1), VCM)
        print(f"cm{k}_dev_mv = {1000 * dev:.2f}")
        print(f"cm{k}_dev_peak_mv = {1000 * peak:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print(f"modulator_post: {error}", file=sys.stderr)
        sys.exit(1)
