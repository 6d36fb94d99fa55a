import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from kilonotch import loop  # noqa: E402
from kilonotch.measure import stf_error_db  # noqa: E402
from kilonotch.waves import T, cm_excursion, per_cycle, read_wrdata, reset_release_cycle  # noqa: E402

FS = 20e6
F_TONE = 5.05e6
KEEP = 96
BIT_AT = 20e-9
STATE_AT = 22e-9
V1_ROW, V2_ROW = 0.38, 0.50      # signoff/kilonotch.toml, states_v1 and states_v2
VCM = 0.9


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    names = ["clk", "rst_int", "dout", "amp", "v1", "v2", "cm1", "cm2"]
    t, w = read_wrdata(folder / "overload.txt", names)
    vdd = float(np.max(w["clk"]))
    first = reset_release_cycle(t, w["rst_int"], vdd) + 1
    a_over, a_norm = w["amp"][0], w["amp"][-1]
    nsw = int(round(t[np.argmax(w["amp"] < (a_over + a_norm) / 2)] / T))
    last = int((t[-1] - STATE_AT) // T)
    cycles = np.arange(first, last + 1)
    if last - nsw < KEEP or nsw <= first:
        raise ValueError(f"cycles {first}..{last} with the step at {nsw}: too short for {KEEP}")
    s1 = per_cycle(t, w["v1"], cycles, STATE_AT)
    s2 = per_cycle(t, w["v2"], cycles, STATE_AT)
    out = (np.abs(s1) > V1_ROW) | (np.abs(s2) > V2_ROW)
    after = out & (cycles >= nsw)
    if after[-1]:
        raise ValueError(f"v1 or v2 still out of range at cycle {last}: no recovery")
    recovery = int(cycles[after][-1] + 1 - nsw) if after.any() else 0
    keep = cycles[-KEEP:]
    if keep[0] < nsw + recovery:
        raise ValueError(f"the last {KEEP} cycles start at {keep[0]}, before the recovery "
                         f"at {nsw + recovery}")
    bits = np.where(per_cycle(t, w["dout"], keep, BIT_AT) > vdd / 2, 1.0, -1.0)
    amp_fs = 2.0 * a_norm / loop.FS_VOLTS
    err = stf_error_db(bits, F_TONE / FS, amp_fs, n0=int(keep[0]))
    # the measurement's own spread: the ideal loop, the -6 dBFS tone alone, the same cycles
    n = np.arange(keep[-1] + 1)
    ideal, _, _ = loop.run_loop(amp_fs * np.sin(2 * np.pi * F_TONE * n * T))
    ref = stf_error_db(ideal[-KEEP:], F_TONE / FS, amp_fs, n0=int(keep[0]))
    print(f"note: ideal loop, -6 dBFS alone, cycles {keep[0]}..{keep[-1]}: stf error {ref:+.3f} dB")
    print(f"overload_cycles = {nsw - first}")
    print(f"v1_peak = {np.max(np.abs(s1)):.4f}")
    print(f"v2_peak = {np.max(np.abs(s2)):.4f}")
    print(f"recovery_cycles = {recovery}")
    print(f"stf_err_db = {err:.4f}")
    # output common modes from reset release to the end: printed only, no row
    for k in (1, 2):
        dev, peak = cm_excursion(t, w[f"cm{k}"], np.arange(first, last + 1), VCM)
        print(f"cm{k}_dev_mv = {1000 * dev:.2f}")
        print(f"cm{k}_dev_peak_mv = {1000 * peak:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print(f"overload_post: {error}", file=sys.stderr)
        sys.exit(1)
